import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gyrel import rawfile
from gyrel.rawfile import RawFileError

DECK = Path(__file__).parent / "cases" / "rc_step.sp"
TAU = 1e-9


@pytest.fixture(params=["binary", "ascii"])
def raw(request, tmp_path):
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset filetype={request.param}\n")
    shutil.copy(DECK, tmp_path)
    subprocess.run(["ngspice", "-b", DECK.name, "-r", "out.raw"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    return tmp_path / "out.raw"


def plot_named(path, name):
    return next(plot for plot in rawfile.read(path) if plot.name == name)


def test_transient_matches_exponential(raw):
    plot = plot_named(raw, "Transient Analysis")
    t = plot.time
    assert t[-1] == pytest.approx(5e-9, rel=1e-9)
    assert np.max(np.abs(plot.vector("out") - (1 - np.exp(-t / TAU)))) < 1e-5
    assert np.max(np.abs(plot.vector("i(v1)") + np.exp(-t / TAU) / 1e3)) < 1e-8


def test_ac_is_complex_lowpass(raw):
    plot = plot_named(raw, "AC Analysis")
    assert plot.is_complex
    expected = 1 / (1 + 2j * np.pi * plot.scale * TAU)
    assert np.allclose(plot.vector("out"), expected, rtol=1e-9, atol=0)


def test_plots_and_names(raw):
    plots = rawfile.read(raw)
    assert sorted(plot.name for plot in plots) == ["AC Analysis", "Transient Analysis"]
    assert rawfile.read_last(raw).name == plots[-1].name

    plot = plot_named(raw, "Transient Analysis")
    assert np.array_equal(plot.vector("V(OUT)"), plot.vector("out"))
    assert np.array_equal(plot.vector("v1#branch"), plot.vector("I(V1)"))
    with pytest.raises(KeyError, match="'v\\(nowhere\\)'.*v\\(out\\)"):
        plot.vector("v(nowhere)")
    with pytest.raises(KeyError, match="not time"):
        plot_named(raw, "AC Analysis").time


def test_truncated_copy_raises(raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-200])
    with pytest.raises(RawFileError, match="cut.raw.*(cut short|holds)"):
        rawfile.read(cut)


@pytest.mark.parametrize("text, flipped, reason", [
    (b"No. Points", b"\xff\x00\xfe\x01Points", "not text"),
    (b"Flags: ", b"Flags: x", "unknown flags"),
    (b"Date:", b"Dtae:", "cannot parse header line"),
])
def test_garbled_header_raises(raw, tmp_path, text, flipped, reason):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(raw.read_bytes().replace(text, flipped, 1))
    with pytest.raises(RawFileError, match=f"garbled.raw: .*{reason}"):
        rawfile.read(garbled)


def test_block_cut_inside_raises(raw, tmp_path):
    data = raw.read_bytes()
    at = data.index(b"Title:", 1) - 100
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data[:at] + data[at + 24:])
    with pytest.raises(RawFileError, match="garbled.raw"):
        rawfile.read(garbled)


def test_missing_or_foreign_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="missing.raw"):
        rawfile.read(tmp_path / "missing.raw")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        rawfile.read(DECK)


def test_cut_transient(raw):
    plot = plot_named(raw, "Transient Analysis")
    cut = plot.until(2e-9)
    assert cut.time[-1] <= 2e-9 < plot.time[cut.points]
    assert np.array_equal(cut.vector("out"), plot.vector("out")[:cut.points])
    assert plot.until(1.0).points == plot.points
    with pytest.raises(ValueError, match="starts at"):
        plot.until(-1e-9)
    with pytest.raises(KeyError, match="not time"):
        plot_named(raw, "AC Analysis").until(1.0)
