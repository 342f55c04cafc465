"""The pool of ngspice slots that the benches share."""

import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench  # noqa: E402


def test_slots_are_distinct_and_a_full_pool_waits(tmp_path):
    first = bench.take_slot(tmp_path, 2)
    second = bench.take_slot(tmp_path, 2)
    assert Path(first.name) != Path(second.name)

    taken = []
    waiter = threading.Thread(target=lambda: taken.append(bench.take_slot(tmp_path, 2)))
    waiter.start()
    time.sleep(3 * bench.SLOT_POLL_SECONDS)
    assert not taken, "a third run got a slot from a pool of two"
    second.close()
    waiter.join(timeout=5)
    assert taken and Path(taken[0].name) == Path(second.name)
    first.close()
    taken[0].close()


def test_a_child_holds_its_slot_until_it_ends(tmp_path):
    slot = bench.take_slot(tmp_path, 1)
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(1.0)"], pass_fds=(slot.fileno(),))
    slot.close()

    taken = []
    waiter = threading.Thread(target=lambda: taken.append(bench.take_slot(tmp_path, 1)))
    waiter.start()
    time.sleep(0.5)
    assert not taken, "the slot came back before its run ended"
    child.wait()
    waiter.join(timeout=5)
    assert taken
    taken[0].close()


def test_an_unwritable_pool_fails(tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    with pytest.raises(OSError):
        bench.take_slot(blocked / "slots", 1)


def test_the_pool_follows_the_affinity_mask():
    # one core from the mask, as taskset -c would leave it
    code = ("import os, sys; sys.path.insert(0, 'benches'); import bench; "
            "os.sched_setaffinity(0, {sorted(os.sched_getaffinity(0))[0]}); print(bench.usable_cores())")
    done = subprocess.run([sys.executable, "-c", code], cwd=Path(bench.ROOT), capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "1"
    assert bench.usable_cores() == len(os.sched_getaffinity(0))


def test_a_pool_sized_by_the_mask_holds_that_many(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "usable_cores", lambda: 2)
    held = [bench.take_slot(tmp_path), bench.take_slot(tmp_path)]
    taken = []
    waiter = threading.Thread(target=lambda: taken.append(bench.take_slot(tmp_path)))
    waiter.start()
    time.sleep(3 * bench.SLOT_POLL_SECONDS)
    assert not taken, "a third run got a slot from a mask of two cores"
    held[0].close()
    waiter.join(timeout=5)
    assert taken
    for slot in held[1:] + taken:
        slot.close()
