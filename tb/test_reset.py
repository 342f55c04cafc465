"""Reset test: every input unknown or floating before and during reset, no unknown output after it."""

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from harness import HALF_PS, OUTPUTS, record_figure

INPUTS = {"clk": 1, "rst_n": 1, "fdiv": 1, "addr": 3, "wdata": 8, "write": 1}
# long enough for the first band count to reach the band output
CYCLES_AFTER = 200


def drive_all(dut, level, skip=()):
    for name, width in INPUTS.items():
        if name not in skip:
            getattr(dut, name).value = LogicArray(level * width)


def unknown(signal):
    return any(bit not in "01" for bit in str(signal.value).lower())


@cocotb.test()
async def reset_unknown_inputs(dut):
    # before reset: everything unknown, then floating
    drive_all(dut, "X")
    await Timer(3, unit="ns")
    drive_all(dut, "Z")
    await Timer(3, unit="ns")

    # reset asserted while every other input stays unknown or floating, with clk and fdiv
    # both moving between unknown and floating
    dut.rst_n.value = 0
    for level in "XZXZ":
        drive_all(dut, level, skip=("rst_n",))
        await Timer(2, unit="ns")

    # inputs become legal, clocks run, then reset is released
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    dut.clk.value = 0
    dut.fdiv.value = 0
    for _ in range(3):
        await Timer(HALF_PS, unit="ps")
        dut.clk.value = 1
        await Timer(HALF_PS, unit="ps")
        dut.clk.value = 0
    dut.rst_n.value = 1

    bad = set()
    for cycle in range(CYCLES_AFTER):
        dut.addr.value = cycle % 8
        for half in (1, 0):
            dut.fdiv.value = half
            await Timer(HALF_PS // 2, unit="ps")
            dut.fdiv.value = 1 - half
            await Timer(HALF_PS // 2, unit="ps")
            dut.clk.value = half
        for name in OUTPUTS:
            if unknown(getattr(dut, name)):
                bad.add(name)

    dut._log.info("outputs unknown after reset: %s", sorted(bad) or "none")
    record_figure("unknown_outputs", len(bad))
