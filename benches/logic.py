#!/usr/bin/env python3
"""Logic bench: gyrel_ctrl's cases on Icarus and Verilator around the plant, the reset test and lint."""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gyrel_ctrl.sv"
TB = ROOT / "tb"
TOP = "gyrel_ctrl"
SIMULATORS = ["icarus", "verilator"]
CORNERS = ["tt", "ss", "ff"]

# Every case the bench expects to see in each simulator's results. A case missing from the
# results counts as failed, as does one that fails.
CASES = [f"cold_start/corner={corner}" for corner in CORNERS] + [
    "pinned_low", "slip_after_lock", "band_gap", "ratio_change", "acquisition_timeout",
    "trim_rounding", "acquisition_preset", "registers", "dead_ring", "search_table",
] + [f"temperature_drift/calibrated={end}" for end in ("cold", "hot")]
RESET_CASE = "reset_unknown_inputs"
SIMULATION_TIMEOUT_S = 900


class BenchError(RuntimeError):
    pass


def lint():
    """Warnings from Verilator's lint with every warning enabled."""
    try:
        result = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        return ["verilator is not on PATH"]
    warnings = [line for line in result.stderr.splitlines() if line.startswith("%")]
    if result.returncode != 0 and not warnings:
        warnings = [f"verilator exited with {result.returncode}"]
    return warnings


def simulate(simulator, module, folder, testcase=None):
    """Build and run one test module in one simulator; runs in a child process of the bench."""
    sys.path[:0] = [str(ROOT / "model"), str(TB)]
    from cocotb_tools.runner import get_runner

    runner = get_runner(simulator)
    build_args = []
    if simulator == "verilator":
        build_args = ["--timing", "-Wno-fatal", "-CFLAGS", "-O0"]
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "build",
                 build_args=build_args, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel=TOP, test_module=module, test_dir=folder, build_dir=folder / "build",
                results_xml=str(folder / "results.xml"), testcase=testcase,
                extra_env={"GYREL_LOGIC_RESULTS": str(folder / "figures.json"),
                           "COCOTB_ANSI_OUTPUT": "0",
                           "COCOTB_REWRITE_ASSERTION_FILES": "test_*.py",
                           "PYTHONDONTWRITEBYTECODE": "1"},
                timescale=("1ps", "1ps"))


def start(simulator, module, folder, testcase=None):
    """Run one simulator in a child process, so that the simulators run side by side."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results.xml", "figures.json"):
        (folder / stale).unlink(missing_ok=True)
    command = [sys.executable, __file__, "--simulate", simulator, module, str(folder)]
    if testcase:
        command += ["--testcase", testcase]
    log = open(folder / "run.log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)


def outcomes(path):
    """Pass or fail of every test case in a cocotb results file, by name; None if there is no file."""
    if not path.exists():
        return None
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable results ({error})") from error
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        results[name] = results.get(name, True) and not failed
    return results


def failed_cases(expected, results):
    """Expected cases that failed or never ran, each with the reason."""
    failed = []
    for case in expected:
        matches = [passed for name, passed in (results or {}).items()
                   if name == case or name.startswith(case + "/")]
        if not matches:
            failed.append((case, "did not run"))
        elif not all(matches):
            failed.append((case, "failed"))
    return failed


def figures(folder):
    path = folder / "figures.json"
    if not path.exists():
        return {}
    with open(path) as handle:
        return json.load(handle)


def wait(process, name, folder):
    try:
        code = process.wait(timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        code = "a time-out"
    if code != 0:
        print(f"logic: {name} run ended with {code}, log in {folder / 'run.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", nargs=3, metavar=("SIMULATOR", "MODULE", "FOLDER"),
                        help=argparse.SUPPRESS)
    parser.add_argument("--testcase", help="run only these cases, comma separated")
    parser.add_argument("--simulator", choices=SIMULATORS, action="append",
                        help="run only this simulator")
    arguments = parser.parse_args()

    if arguments.simulate:
        simulator, module, folder = arguments.simulate
        simulate(simulator, module, Path(folder), arguments.testcase)
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    simulators = arguments.simulator or SIMULATORS
    started = time.time()

    warnings = lint()
    for warning in warnings:
        print(f"logic: lint: {warning}")

    runs = {simulator: start(simulator, "test_gyrel_ctrl", folder / simulator, arguments.testcase)
            for simulator in simulators}
    reset_folder = folder / "reset"
    runs["reset"] = start("icarus", "test_reset", reset_folder)

    for name, process in runs.items():
        wait(process, name, folder / name)

    # A simulator that leaves no results could not be run at all
    expected = CASES if not arguments.testcase else arguments.testcase.split(",")
    failures = 1 if warnings else 0
    broken = []
    for simulator in simulators:
        results = outcomes(folder / simulator / "results.xml")
        if results is None:
            broken.append(simulator)
        for case, reason in failed_cases(expected, results):
            failures += 1
            print(f"logic: {simulator}: {case} {reason}")

    reset_results = outcomes(reset_folder / "results.xml")
    reset_figures = figures(reset_folder)
    if reset_results is None:
        broken.append("icarus (reset test)")
    if failed_cases([RESET_CASE], reset_results) or "unknown_outputs" not in reset_figures:
        failures += 1
        print("logic: the reset test did not run to the end")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(expected) * len(simulators)}")
    print(f"failures = {failures}")
    if "unknown_outputs" in reset_figures:
        print(f"unknown_outputs = {reset_figures['unknown_outputs']}")
    icarus = figures(folder / "icarus")
    for name in sorted(icarus):
        if name.startswith(("cold_start_", "drift_")):
            print(f"{name} = {icarus[name]}")
    print(f"lint_warnings = {len(warnings)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"logic: wall {time.time() - started:.1f} s", file=sys.stderr)

    if broken:
        print(f"logic: no results from {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
