"""gyrel_ctrl around the z-domain plant and around fixed-frequency sources."""

import math
from pathlib import Path

import cocotb

from gyrel import rules
from harness import FREF, STATE, Loop, idle_inputs, microseconds, record_figure
from sources import BandTable, DeadRing, PumpDisabled, Watch, clamped, scaled

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

LOCK_TIMEOUT = 4000
WINDOW = 32
ACQUIRE_CYCLES = 32 * WINDOW
TWENTY_MHZ = 20_000_000

# A drift over 4000 reference cycles (10 us) is far slower than the loop and far faster than a tile
# heats. The phase error it leaves is the loop's tracking error of the frequency ramp, so it scales
# with the drift's rate and is some hundred times smaller over the milliseconds of a tile.
DRIFT_SETTLE = 200
DRIFT_CYCLES = 4000
DRIFT_HOLD = 400


def parameters(corner):
    from gyrel.parameters import CornerParameters
    return CornerParameters.load(CASES / f"parameters_{corner}.json")


def plant(corner_parameters):
    from gyrel.plant import Plant
    return Plant(corner_parameters)


async def start(dut, source):
    idle_inputs(dut)
    loop = Loop(dut, source)
    loop.start()
    await loop.reset()
    return loop


def check_shared(loop):
    for search in loop.searches:
        loop.dut._log.info("search at cycle %d: counts %s, band %d", search["cycle"], search["counts"], search["band"])
    for trim in loop.trims:
        loop.dut._log.info("trim at cycle %d: counts %d, %d and %d, N = %d, K = %d, code %d", trim["cycle"],
                           trim["low"], trim["high"], trim["ladder"], trim["ratio"], trim["constant"], trim["code"])
    loop.dut._log.info("locked at %s, dropped at %s, cal_fail at %s", loop.lock_cycles, loop.unlock_cycles,
                       loop.cal_fail_cycle)
    assert loop.overlaps == 0, f"cp_en was high with hold asserted in {loop.overlaps} cycles"
    assert not loop.mismatches, "; ".join(loop.mismatches)


def middle_counts(corner_parameters, ratio):
    middle = corner_parameters.preset_v[1]
    return {band: rules.band_count(corner_parameters.frequency(band, middle), ratio, FREF)
            for band in range(8)}


def table(ratio, low, high, ladder=None, chosen=3):
    """Band chosen counts exactly 32 at the middle preset, and low, high and ladder (high unless given)
    over 160 cycles at N = 8."""
    middle = ratio * int(FREF)
    ladder = high if ladder is None else ladder
    return {band: (low * TWENTY_MHZ, round(middle * 1.13 ** (band - chosen)), high * TWENTY_MHZ, ladder * TWENTY_MHZ)
            for band in range(8)}


async def start_in_band_3(dut):
    """A table source with the band forced to 3, so that each calibration skips the search."""
    source = BandTable(table(16, 300, 300))
    loop = await start(dut, source)
    await loop.write("band", 0x83)
    return source, loop


# 1. cold start at every corner

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def cold_start(dut, corner):
    loop_plant = plant(parameters(corner))
    loop = await start(dut, loop_plant)

    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), f"no lock within {LOCK_TIMEOUT} cycles"
    lock_us = microseconds(loop.cycles_since_reset(loop.lock_cycles[0]))
    record_figure(f"cold_start_{corner}_us", round(lock_us, 4))
    dut._log.info("%s: locked %.3f us after reset, band %d, code %d",
                  corner, lock_us, loop.controls.band, loop.controls.icp)

    await loop.run_for(400)
    assert loop.locked and not loop.unlock_cycles, "lock did not hold for 400 cycles"
    assert not loop.cal_fail
    error = loop_plant.frequency_hz / (16 * FREF) - 1
    assert abs(error) < 0.005, f"locked {error:.2%} off 6.4 GHz"
    check_shared(loop)


# 2. a loop pinned 2.5 % low

@cocotb.test()
async def pinned_low(dut):
    ceiling = 0.975 * 16 * FREF
    loop_plant = plant(clamped(parameters("tt"), ceiling))
    loop = await start(dut, loop_plant)

    assert await loop.run_until(lambda: loop.entries("ACQUIRE"), LOCK_TIMEOUT), "acquisition never started"
    released = loop.entries("ACQUIRE")[0]
    assert await loop.run_until(lambda: loop.entries("PRESET", since=released + 1),
                                ACQUIRE_CYCLES + 2 * WINDOW), "no loss reported"
    status = await loop.read("status")
    assert status & 0x20, f"status 0x{status:02x} does not report the loss"

    assert loop_plant.frequency_hz <= ceiling * 1.001
    assert not loop.locked
    for rise, fall in zip(loop.lock_cycles, loop.unlock_cycles):
        assert fall - rise <= 3 * WINDOW, f"locked stayed high for {fall - rise} cycles"
    assert len(loop.unlock_cycles) == len(loop.lock_cycles)
    check_shared(loop)


# 2b. a locked loop that starts to slip a cycle every 40 reference cycles

@cocotb.test()
async def slip_after_lock(dut):
    source = BandTable(table(16, 300, 400))
    loop = await start(dut, source)
    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), "no lock on the exact source"
    await loop.run_for(100)
    assert loop.locked

    # Every window still counts 31 or 32, so only the running difference can see this
    source.frequencies = {band: (low, round(middle * 0.975), high, ladder)
                          for band, (low, middle, high, ladder) in source.frequencies.items()}
    slowed = loop.cycle
    assert await loop.run_until(lambda: not loop.locked, 8 * WINDOW), "lock held with fdiv 2.5 % slow"
    assert loop.unlock_cycles[-1] - slowed <= 4 * WINDOW, \
        f"lock dropped {loop.unlock_cycles[-1] - slowed} cycles after fdiv slowed"
    assert await loop.read("status") & 0x30 == 0x20
    check_shared(loop)


# 3. a target that no band reaches at the middle preset

@cocotb.test()
async def band_gap(dut):
    base = parameters("tt")
    target = 16 * FREF
    middle = base.preset_v[1]
    frequencies = [base.frequency(band, middle) for band in range(8)]
    below = [band for band in range(7) if frequencies[band] < target <= frequencies[band + 1]]
    assert below, "the tt bands do not bracket 6.4 GHz at the middle preset"
    band = below[0]
    shifted = scaled(base, target / math.sqrt(frequencies[band] * frequencies[band + 1]))

    counts = middle_counts(shifted, 16)
    assert min(abs(count - 32) for count in counts.values()) >= 2, f"a band counts near 32: {counts}"
    reachable = [b for b in range(8)
                 if shifted.frequency(b, 0.25) <= target <= shifted.frequency(b, 0.45)]
    assert reachable, "no band reaches 6.4 GHz within 0.25 to 0.45 V"

    loop_plant = plant(shifted)
    loop = await start(dut, loop_plant)
    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), f"no lock; counts {counts}"
    await loop.run_for(200)

    chosen = loop.searches[0]["band"]
    assert chosen in reachable, f"band {chosen} chosen, reachable {reachable}"
    assert abs(loop.searches[0]["counts"][chosen] - 32) >= 2
    assert 0.25 <= loop_plant.vctrl <= 0.45, f"vctrl {loop_plant.vctrl:.3f} V"
    assert loop.locked and not loop.cal_fail
    check_shared(loop)


# 4. a ratio change while locked

@cocotb.test()
async def ratio_change(dut):
    loop_plant = plant(parameters("tt"))
    loop = await start(dut, loop_plant)
    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), "no first lock at N = 16"
    await loop.run_for(200)
    assert loop.locked and not loop.unlock_cycles

    await loop.write("ratio", 2)
    written = loop.cycle
    assert await loop.run_until(lambda: loop.lock_cycles[-1] > written, LOCK_TIMEOUT), "no lock at N = 12"

    assert loop.unlock_cycles and loop.unlock_cycles[-1] <= written + 2, "locked did not drop at the write"
    assert loop.entries("BAND_SETTLE", since=written), "the search did not restart"
    trims = [trim for trim in loop.trims if trim["cycle"] > written]
    assert trims and trims[0]["ratio"] == 12, "the trim did not restart at N = 12"
    await loop.run_for(200)
    assert loop.controls.divsel == 2 and loop.locked
    error = loop_plant.frequency_hz / (12 * FREF) - 1
    assert abs(error) < 0.005, f"locked {error:.2%} off 4.8 GHz"
    check_shared(loop)


# 5. an acquisition that can never lock

@cocotb.test()
async def acquisition_timeout(dut):
    base = parameters("tt")
    # The predicted preset starts the open loop within the lock test's 1.5 % at every ratio, so the
    # trim is overridden and the acquisition starts from code 21. The ratio whose chosen band sits
    # furthest off there is taken, so that the open loop cannot pass the lock test by chance.
    start_v = base.vdd * rules.ladder_fraction(rules.PRESET_NO_GAIN)
    offsets = {}
    for divsel in range(5):
        ratio = rules.ratio_from_divsel(divsel)
        band = rules.search_band(middle_counts(base, ratio))
        offsets[divsel] = base.frequency(band, start_v) / (ratio * FREF) - 1
    divsel = max(offsets, key=lambda key: abs(offsets[key]))
    assert abs(offsets[divsel]) >= 0.02, f"every ratio starts within 2 % of lock: {offsets}"

    loop = await start(dut, PumpDisabled(plant(base)))
    await loop.write("trim", 0x80 | 23)
    await loop.write("ratio", divsel)
    assert await loop.run_until(lambda: loop.cal_fail, 16000), "cal_fail never rose"

    acquire = loop.entries("ACQUIRE")
    presets = loop.entries("PRESET", since=acquire[0] + 1)
    assert presets[0] - acquire[0] == ACQUIRE_CYCLES, \
        f"first loss {presets[0] - acquire[0]} cycles after release, not {ACQUIRE_CYCLES}"
    searches = loop.entries("BAND_SETTLE", since=acquire[0])
    assert searches, "no new search after the losses"
    assert len([cycle for cycle in acquire if cycle < searches[0]]) == 2, "not two acquisitions before the search"
    assert len([cycle for cycle in acquire if cycle > searches[0]]) == 2
    assert loop.cal_fail_cycle > searches[0]
    assert not loop.lock_cycles, "locked rose"
    assert not loop.presets and loop.controls.pre == rules.PRESET_NO_GAIN

    status = await loop.read("status")
    assert status == 0x60 | STATE["FAILED"], f"status 0x{status:02x}"
    check_shared(loop)


# 6. trim rounding and saturation

TRIM_CASES = [
    # K, divsel, count low, count high, code
    (3, 0, 300, 360, 0),        # 24 / 60 = 0.4
    (1, 0, 300, 316, 1),        # 8 / 16 = 0.5 rounds up
    (1, 0, 300, 317, 0),        # 8 / 17 = 0.47
    (205, 1, 300, 400, 21),     # 2050 / 100 = 20.5 rounds up
    (309, 4, 300, 396, 52),     # 4944 / 96 = 51.5 rounds up
    (309, 4, 300, 415, 43),     # 4944 / 115 = 42.99
    (309, 4, 300, 320, 127),    # 247.2 saturates; a 7-bit wrap would give 119
    (4095, 4, 300, 301, 127),   # the largest product over the smallest gain
    (309, 4, 300, 300, 127),    # no gain
    (309, 4, 400, 300, 127),    # gain of the wrong sign
]
# The ladder count lies 100 above the low one in every trim case, so that a trim taken from it shows.
TRIM_LADDER_OFFSET = 100


@cocotb.test()
async def trim_rounding(dut):
    source, loop = await start_in_band_3(dut)
    failures = []
    for constant, divsel, low, high, code in TRIM_CASES:
        source.frequencies = table(rules.ratio_from_divsel(divsel), low, high, low + TRIM_LADDER_OFFSET)
        await loop.write("k_low", constant & 0xFF)
        await loop.write("k_high", constant >> 8)
        await loop.write("ratio", divsel)
        await loop.write("control", 1)
        done = len(loop.trims)
        assert await loop.run_until(lambda: len(loop.trims) > done, 800), "no trim"
        trim = loop.trims[-1]

        dcount = high - low
        gain = await loop.read("gain")
        readback = await loop.read("trim")
        got = (trim["code"], loop.controls.icp, readback, gain, trim["high"] - trim["low"])
        want = (code, code, code, min(max(dcount, 0), 255), dcount)
        if got != want:
            failures.append(f"K {constant}, N {rules.ratio_from_divsel(divsel)}, dcount {dcount}: "
                            f"code, icp, trim register, gain register, measured dcount {got}, expected {want}")
        assert not loop.entries("BAND_SETTLE"), "the band override did not skip the search"

    assert not failures, "; ".join(failures)
    check_shared(loop)


# 6b. acquisition preset from the gain counts

PRESET_CASES = [
    # divsel, count low, count high, count at code 51 (a count above 2047 reads 2047), code
    (4, 0, 1900, 2047, 14),     # both ends of the count range
    (0, 0, 1900, 2047, 11),
    (4, 100, 2300, 2300, 12),   # the ladder count saturates at 2047
    (4, 300, 400, 300, 21),     # no gain on the ladder, with gain between the presets
    (4, 0, 0, 0, 21),
    (4, 2300, 2300, 2300, 21),
    (4, 400, 300, 300, 21),     # gain of the wrong sign
    (4, 400, 500, 300, 21),     # the wrong sign on the ladder alone
    (4, 300, 290, 301, 63),     # far above the ladder, with no gain between the presets
    (0, 700, 790, 800, 0),      # far below it
    (0, 169, 220, 224, 1),      # exactly 64ths 64 after the half code is added
    (0, 170, 226, 231, 0),      # 63 of them
    (4, 157, 280, 283, 62),     # 4031 of them, one under code 63
    (4, 166, 282, 285, 63),     # 4032 of them
    (0, 162, 200, 205, 5),      # a negative offset floors, where truncation would give 6
    (0, 150, 345, 350, 10),     # the same counts at every ratio
    (1, 150, 345, 350, 18),
    (2, 150, 345, 350, 27),
    (3, 150, 345, 350, 35),
    (4, 150, 345, 350, 44),
]


@cocotb.test()
async def acquisition_preset(dut):
    source, loop = await start_in_band_3(dut)
    failures = []
    for divsel, low, high, ladder, code in PRESET_CASES:
        ratio = rules.ratio_from_divsel(divsel)
        source.frequencies = table(ratio, low, high, ladder)
        await loop.write("ratio", divsel)
        done = len(loop.presets)
        assert await loop.run_until(lambda: len(loop.presets) > done, 800), "no preset after the trim"
        await loop.run_for(2)
        preset = loop.presets[-1]

        rule = rules.predicted_preset(min(low, 2047), min(ladder, 2047), ratio)
        register = await loop.read("control")
        got = (preset["low"], preset["ladder"], preset["code"], loop.controls.pre, loop.controls.presel, register)
        want = (min(low, 2047), min(ladder, 2047), code, code, 3, code)
        if got != want or rule != code:
            failures.append(f"N {ratio}, counts {low}, {high} and {ladder}: low and ladder counts read, code, pre, "
                            f"presel, register 5 {got}, expected {want}, rule {rule}")
        assert loop.state == STATE["PRESET"], "the preset wait ended early"

    # with the trim overridden no gain is measured, and the ladder starts at code 21
    await loop.write("trim", 0x80 | 20)
    restarted = loop.cycle
    await loop.write("control", 1)
    assert await loop.run_until(lambda: loop.entries("ACQUIRE", since=restarted), 100)
    assert not loop.entries("GAIN_SETTLE", since=restarted)
    assert (loop.controls.pre, await loop.read("control")) == (rules.PRESET_NO_GAIN, rules.PRESET_NO_GAIN)

    assert not failures, "; ".join(failures)
    check_shared(loop)


# 7. registers

@cocotb.test()
async def registers(dut):
    source = BandTable(table(10, 300, 500))
    loop = await start(dut, source)

    reset_values = {"ratio": 0x04, "band": 0x04, "trim": 0x00, "k_low": 0x18, "k_high": 0x01,
                    "control": rules.PRESET_NO_GAIN, "status": 0x00, "gain": 0x00}
    for name, value in reset_values.items():
        got = await loop.read(name)
        assert got == value, f"{name} reads 0x{got:02x} after reset, not 0x{value:02x}"

    await loop.write("ratio", 7)
    assert await loop.read("ratio") == 4, "a ratio above N = 16 is not held at 16"
    await loop.write("ratio", 1)
    assert await loop.read("ratio") == 1
    await loop.write("k_low", 0x12)
    await loop.write("k_high", 0xF3)
    assert (await loop.read("k_low"), await loop.read("k_high")) == (0x12, 0x03)

    # K = 0x312 = 786 at N = 10 over dcount 200 gives 39.3
    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), "no lock on the exact source"
    assert await loop.read("status") == 0x10 | STATE["LOCKED"]
    assert await loop.read("band") == 0x03
    assert await loop.read("trim") == 39
    assert await loop.read("gain") == 200
    assert await loop.read("control") == rules.predicted_preset(300, 500, 10) == 0
    assert loop.controls.divsel == 1

    await loop.write("trim", 0x80 | 45)
    await loop.run_for(2)
    assert loop.controls.icp == 45 and await loop.read("trim") == 0x80 | 45
    await loop.write("trim", 45)
    await loop.run_for(2)
    assert loop.controls.icp == 39 and await loop.read("trim") == 39

    # Forcing band 5 moves fdiv off the reference, so lock is lost within a window
    await loop.write("band", 0x85)
    await loop.run_for(2)
    assert loop.controls.band == 5 and await loop.read("band") == 0x85
    assert await loop.run_until(lambda: not loop.locked, 2 * WINDOW), "lock held in the wrong band"
    assert await loop.read("status") & 0x30 == 0x20
    await loop.write("band", 0x05)
    await loop.run_for(2)
    assert loop.controls.band == 3 and await loop.read("band") == 0x03
    await loop.write("status", 0x20)
    assert await loop.read("status") & 0x20 == 0, "lost lock was not cleared"

    restarted = loop.cycle
    await loop.write("control", 1)
    assert await loop.read("control") == rules.PRESET_NO_GAIN, "the restart kept the old prediction"
    assert loop.entries("BAND_SETTLE", since=restarted), "control restart did not start a search"
    assert await loop.run_until(lambda: loop.lock_cycles[-1] > restarted, LOCK_TIMEOUT), "no lock after restart"

    # With both overrides the restart goes straight to the preset
    await loop.write("band", 0x83)
    await loop.write("trim", 0x80 | 20)
    restarted = loop.cycle
    await loop.write("control", 1)
    assert await loop.run_until(lambda: loop.entries("ACQUIRE", since=restarted), 100)
    assert not loop.entries("BAND_SETTLE", since=restarted) and not loop.entries("GAIN_SETTLE", since=restarted)
    assert loop.controls.icp == 20 and loop.controls.band == 3
    assert loop.controls.pre == rules.PRESET_NO_GAIN and await loop.read("control") == rules.PRESET_NO_GAIN
    check_shared(loop)


# 8. a ring dead in every band

@cocotb.test()
async def dead_ring(dut):
    loop = await start(dut, DeadRing(plant(parameters("tt"))))
    assert await loop.run_until(lambda: loop.cal_fail, 16000), "cal_fail never rose"
    await loop.run_for(100)
    assert loop.cal_fail and not loop.lock_cycles
    assert len(loop.searches) == 2, f"{len(loop.searches)} searches, not 2"
    assert all(trim["code"] == 127 for trim in loop.trims) and len(loop.trims) == 2
    assert await loop.read("status") == 0x60 | STATE["FAILED"]
    check_shared(loop)


# band search over exact sources: end bands and ties

SEARCH_CASES = [
    # counts at the middle preset for bands 0 to 7, band kept
    ([10, 12, 14, 16, 18, 20, 22, 24], 7),
    ([40, 44, 48, 52, 56, 60, 64, 68], 0),
    ([20, 23, 26, 29, 35, 38, 41, 44], 3),   # 29 and 35 are both 3 off: the lower band
    ([20, 23, 26, 29, 34, 38, 41, 44], 4),
    ([26, 28, 30, 31, 33, 37, 40, 44], 3),   # 31 and 33 tie again
]


@cocotb.test()
async def search_table(dut):
    source = BandTable(table(16, 300, 400))
    loop = await start(dut, source)
    failures = []
    for counts, band in SEARCH_CASES:
        source.frequencies = {b: (300 * TWENTY_MHZ, count * int(FREF) // 2, 400 * TWENTY_MHZ, 400 * TWENTY_MHZ)
                              for b, count in enumerate(counts)}
        await loop.write("control", 1)
        done = len(loop.searches)
        assert await loop.run_until(lambda: len(loop.searches) > done, 400), "no search"
        search = loop.searches[-1]
        if search["band"] != band or len(search["counts"]) > 4:
            failures.append(f"counts {counts}: band {search['band']} from {search['counts']}, expected {band}")
        for measured, count in search["counts"].items():
            if count != counts[measured]:
                failures.append(f"band {measured} counted {count}, source gives {counts[measured]}")
    assert not failures, "; ".join(failures)
    check_shared(loop)


# 9. temperature drift after lock at ff

@cocotb.test()
@cocotb.parametrize(calibrated=["cold", "hot"])
async def temperature_drift(dut, calibrated):
    from gyrel.drift import COLD_C, HOT_C, BandDrift, DriftPlant, LinearRamp
    drift = BandDrift(parameters("ff_cold"), parameters("ff_hot"))
    first_c, last_c = (COLD_C, HOT_C) if calibrated == "cold" else (HOT_C, COLD_C)
    loop_plant = DriftPlant(drift, first_c)
    watch = Watch(loop_plant)
    loop = await start(dut, watch)

    assert await loop.run_until(lambda: loop.locked, LOCK_TIMEOUT), f"no lock at {first_c:g} C"
    locked_at = loop.cycle
    band = loop.controls.band
    watch.keep()
    await loop.run_for(DRIFT_SETTLE)
    vctrl_first = loop_plant.vctrl

    loop_plant.temperature = LinearRamp(first_c, last_c, loop_plant.periods, DRIFT_CYCLES)
    drift_start = len(watch.readings)
    await loop.run_for(DRIFT_CYCLES + DRIFT_HOLD)
    assert loop_plant.temp_c == last_c
    vctrl_last = loop_plant.vctrl

    # phase error of each fdiv edge against its reference edge
    period = 1 / FREF
    errors = [edge if edge < period / 2 else edge - period
              for _, edges, _, _ in watch.readings[drift_start:] for edge in edges]
    worst_ps = max(abs(error) for error in errors) * 1e12
    vctrl = [reading[2] for reading in watch.readings]
    offsets = [reading[3] / (16 * FREF) - 1 for reading in watch.readings]
    name = f"drift_{calibrated}"
    record_figure(f"{name}_band", band)
    record_figure(f"{name}_vctrl_first_v", round(vctrl_first, 5))
    record_figure(f"{name}_vctrl_last_v", round(vctrl_last, 5))
    record_figure(f"{name}_phase_error_ps", round(worst_ps, 3))
    dut._log.info("%s: band %d, vctrl %.4f V at %g C and %.4f V at %g C (%.4f to %.4f V), worst phase error "
                  "%.2f ps, frequency %+.3f to %+.3f %%", calibrated, band, vctrl_first, first_c, vctrl_last,
                  last_c, min(vctrl), max(vctrl), worst_ps, 100 * min(offsets), 100 * max(offsets))

    assert loop.locked and loop.lock_cycles == [locked_at] and not loop.unlock_cycles, \
        f"locked rose at {loop.lock_cycles} and fell at {loop.unlock_cycles}"
    assert not loop.entries("PRESET", since=locked_at + 1), "a loss restarted the acquisition"
    assert await loop.read("status") & 0x20 == 0, "a loss of lock was counted"
    bands = {reading[0] for reading in watch.readings}
    assert bands == {band}, f"band moved from {band} to {sorted(bands)}"
    assert 0.25 <= min(vctrl) and max(vctrl) <= 0.45, f"vctrl ran over {min(vctrl):.4f} to {max(vctrl):.4f} V"
    assert max(abs(offset) for offset in offsets) * WINDOW < 1, \
        f"clkout ran {100 * min(offsets):+.3f} to {100 * max(offsets):+.3f} % off 6.4 GHz"
    check_shared(loop)
