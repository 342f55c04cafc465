#!/usr/bin/env python3
"""Cold start of gyrel_ctrl on Icarus around the plant, with one corner's measured parameters.

Run as a script with a parameter file and a work folder; cocotb loads the same file as its test module.
"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gyrel_ctrl.sv"
LOCK_TIMEOUT = 4000
HOLD_CYCLES = 400

try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None and os.environ.get("GYREL_PARAMETERS"):
    from gyrel.parameters import CornerParameters
    from gyrel.plant import Plant
    from harness import Loop, idle_inputs, microseconds

    @cocotb.test()
    async def cold_start_from_file(dut):
        parameters = CornerParameters.load(os.environ["GYREL_PARAMETERS"])
        idle_inputs(dut)
        loop = Loop(dut, Plant(parameters))
        loop.start()
        await loop.reset()
        assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), f"no lock within {LOCK_TIMEOUT} cycles"
        lock_us = microseconds(loop.cycles_since_reset(loop.lock_cycles[0]))
        band, code = int(loop.controls.band), int(loop.controls.icp)
        await loop.run_for(HOLD_CYCLES)
        assert loop.locked and not loop.unlock_cycles, f"lock did not hold for {HOLD_CYCLES} cycles"
        assert not loop.cal_fail and not loop.mismatches, "; ".join(loop.mismatches) or "cal_fail asserted"
        with open(os.environ["GYREL_COLD_START"], "w") as stream:
            json.dump({"lock_us": lock_us, "band": band, "code": code}, stream)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_coldstart.py PARAMETERS.json FOLDER")
    parameters, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "cold_start.json"
    result.unlink(missing_ok=True)
    sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tb"), str(Path(__file__).parent)]
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="gyrel_ctrl", build_dir=folder / "build", timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="gyrel_ctrl", test_module="model_coldstart", test_dir=Path(__file__).parent,
                build_dir=folder / "build", results_xml=str(folder / "results.xml"), timescale=("1ps", "1ps"),
                extra_env={"GYREL_PARAMETERS": str(parameters), "GYREL_COLD_START": str(result),
                           "COCOTB_ANSI_OUTPUT": "0"})
    if not result.exists():
        raise SystemExit("cold start: the case failed or wrote no result")
    found = json.loads(result.read_text())
    print(f"cold_start_band = {found['band']}")
    print(f"cold_start_code = {found['code']}")
    print(f"lock_us = {found['lock_us']:.4g}")


if __name__ == "__main__":
    main()
