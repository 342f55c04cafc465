"""Reference clock, plant and register bus around gyrel_ctrl, with the checks every case shares."""

import json
import os

import cocotb
from cocotb.triggers import Event, FallingEdge, Timer

from gyrel import rules
from gyrel.plant import Controls

FREF = 400e6
PERIOD_PS = 2500
HALF_PS = PERIOD_PS // 2
FDIV_HIGH_PS = 200

# Outputs are read 1 ps after the reference edge, once the registers have moved, and every fdiv
# edge is driven at least 1 ps after that. An edge the plant puts on the reference edge itself
# would otherwise race the sampling flops.
READ_PS = 1
FIRST_EDGE_PS = 2
LAST_EDGE_PS = PERIOD_PS - 1

STATES = ["POWER_UP", "BAND_SETTLE", "BAND_COUNT", "GAIN_SETTLE", "GAIN_COUNT",
          "TRIM", "PRESET", "ACQUIRE", "LOCKED", "FAILED"]
STATE = {name: code for code, name in enumerate(STATES)}

REGISTER = {"ratio": 0, "band": 1, "trim": 2, "k_low": 3, "k_high": 4,
            "control": 5, "status": 6, "gain": 7}

OUTPUTS = ["rdata", "band", "icp", "divsel", "hold", "presel", "pre", "en", "cp_en", "locked", "cal_fail"]
PRESET_LADDER = 3
# the gain counts by the presel each is taken at
GAIN_COUNTS = {0: "low", 2: "high", PRESET_LADDER: "ladder"}


def microseconds(cycles):
    return cycles * PERIOD_PS * 1e-6


def record_figure(name, value):
    """Add a figure to this run's results file, which the logic bench prints."""
    path = os.environ.get("GYREL_LOGIC_RESULTS")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as handle:
            figures = json.load(handle)
    figures[name] = value
    with open(path, "w") as handle:
        json.dump(figures, handle, indent=1, sort_keys=True)


def idle_inputs(dut):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.fdiv.value = 0
    dut.write.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0


class Loop:
    """Drives the reference and fdiv from a plant, one reference period at a time.

    Every cycle it checks that cp_en is never high while hold is and that each gain count runs on its
    own preset, and it repeats each band search, trim and acquisition preset the logic makes with the
    project's rules on the counts the logic measured.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.reset_cycle = None
        self.controls = None
        self.state = STATE["POWER_UP"]
        self.locked = False
        self.cal_fail = False
        self.lock_cycles = []
        self.unlock_cycles = []
        self.cal_fail_cycle = None
        self.transitions = []
        self.overlaps = 0
        self.searches = []
        self.trims = []
        self.presets = []
        self.mismatches = []
        self._band_counts = {}
        self._gain_counts = {}
        self._gain_drive_wrong = set()
        self._preset = None
        self._preset_wrong = False
        self._carried_fall = None
        self._last_rise = None
        self._watch = None
        self._task = None

    def start(self):
        self._task = cocotb.start_soon(self._run())

    # waiting

    async def run_until(self, predicate, cycles):
        """Run until predicate() holds or cycles have passed; returns predicate()."""
        event = Event()
        self._watch = (predicate, self.cycle + cycles, event)
        await event.wait()
        return predicate()

    async def run_for(self, cycles):
        await self.run_until(lambda: False, cycles)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run_for(cycles)
        self.dut.rst_n.value = 1
        self.reset_cycle = self.cycle
        self.lock_cycles.clear()
        self.unlock_cycles.clear()
        self.cal_fail_cycle = None

        # the logic leaves reset on the second reference edge after rst_n rises
        await self.run_for(3)

    def cycles_since_reset(self, cycle):
        return cycle - self.reset_cycle

    def entries(self, name, since=0):
        """Cycles at which the logic entered a state."""
        code = STATE[name]
        return [cycle for cycle, state in self.transitions if state == code and cycle >= since]

    # register bus, driven on the falling edge

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = REGISTER[name]
        dut.wdata.value = value
        dut.write.value = 1
        await FallingEdge(dut.clk)
        dut.write.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = REGISTER[name]
        await FallingEdge(dut.clk)
        return int(dut.rdata.value)

    # one reference period

    async def _run(self):
        dut = self.dut
        while True:
            dut.clk.value = 1
            await Timer(READ_PS, unit="ps")
            self._observe()
            edges = self.plant.step(self.controls)
            events = self._fdiv_events(edges)
            events.append((HALF_PS, dut.clk, 0))
            events.sort(key=lambda event: event[0])

            now = READ_PS
            for time, signal, value in events:
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                signal.value = value
            await Timer(PERIOD_PS - now, unit="ps")
            self.cycle += 1

    def _fdiv_events(self, edges):
        """Rising edges where the plant puts them, each followed by a falling edge before the next."""
        rises = []
        for time in edges:
            offset = min(max(round(time * 1e12), FIRST_EDGE_PS), LAST_EDGE_PS)
            if rises and offset <= rises[-1] + 1:
                raise ValueError(f"plant gave fdiv edges {rises[-1]} and {offset} ps apart in one period")
            rises.append(offset)

        fdiv = self.dut.fdiv
        events = []
        if self._carried_fall is not None:
            fall = self._carried_fall
            if rises and fall >= rises[0]:
                fall = (self._last_rise - PERIOD_PS + rises[0]) // 2
            events.append((max(fall, READ_PS), fdiv, 0))
            self._carried_fall = None

        for index, rise in enumerate(rises):
            events.append((rise, fdiv, 1))
            high = FDIV_HIGH_PS
            if index + 1 < len(rises):
                high = min(high, (rises[index + 1] - rise) // 2)
            fall = rise + high
            if fall < PERIOD_PS:
                events.append((fall, fdiv, 0))
            else:
                self._carried_fall = fall - PERIOD_PS
        self._last_rise = rises[-1] if rises else None
        return events

    def _observe(self):
        dut = self.dut
        self.controls = Controls(
            band=int(dut.band.value),
            icp=int(dut.icp.value),
            divsel=int(dut.divsel.value),
            hold=bool(int(dut.hold.value)),
            presel=int(dut.presel.value),
            en=bool(int(dut.en.value)),
            cp_en=bool(int(dut.cp_en.value)),
            pre=int(dut.pre.value),
        )
        if self.controls.hold and self.controls.cp_en:
            self.overlaps += 1

        locked = bool(int(dut.locked.value))
        if locked and not self.locked:
            self.lock_cycles.append(self.cycle)
        if self.locked and not locked:
            self.unlock_cycles.append(self.cycle)
        self.locked = locked

        cal_fail = bool(int(dut.cal_fail.value))
        if cal_fail and self.cal_fail_cycle is None:
            self.cal_fail_cycle = self.cycle
        self.cal_fail = cal_fail

        # A restart with both overrides set goes from one preset wait straight into the next, and
        # the write is still on the bus when the new state is read.
        state = int(dut.state.value)
        if state == self.state == STATE["PRESET"] and int(dut.restart.value):
            self._preset, self._preset_wrong = rules.PRESET_NO_GAIN, False

        # The outputs follow the state one cycle later
        if state == self.state == STATE["PRESET"] and not self._preset_wrong:
            if (self.controls.presel, self.controls.pre) != (PRESET_LADDER, self._preset):
                self._preset_wrong = True
                self.mismatches.append(f"preset wait at cycle {self.cycle} drove presel {self.controls.presel} "
                                       f"and pre {self.controls.pre}, not {PRESET_LADDER} and {self._preset}")
        # Each gain count runs at N = 8 on its own preset, and the ladder's at code 51
        if state == self.state == STATE["GAIN_COUNT"]:
            preset = int(dut.gain_preset.value)
            pre = rules.GAIN_LADDER_CODE if preset == PRESET_LADDER else self.controls.pre
            driven = (self.controls.presel, self.controls.pre, self.controls.divsel)
            if driven != (preset, pre, 0) and preset not in self._gain_drive_wrong:
                self._gain_drive_wrong.add(preset)
                self.mismatches.append(f"{GAIN_COUNTS.get(preset, preset)} gain count at cycle {self.cycle} drove "
                                       f"presel, pre and divsel {driven}, not {(preset, pre, 0)}")
        if state != self.state:
            self._transition(self.state, state)
            self.transitions.append((self.cycle, state))
            self.state = state
        if state in (STATE["BAND_COUNT"], STATE["GAIN_COUNT"]) and int(dut.timer.value) == 0:
            count = int(dut.count_next.value)
            if state == STATE["BAND_COUNT"]:
                self._band_counts[int(dut.trial.value)] = count
            else:
                self._gain_counts[GAIN_COUNTS[int(dut.gain_preset.value)]] = count

        if self._watch is not None:
            predicate, deadline, event = self._watch
            if predicate() or self.cycle >= deadline:
                self._watch = None
                event.set()

    def _transition(self, old, new):
        """Check a finished search or trim against the rules, on the counts the logic measured."""
        dut = self.dut
        if new == STATE["BAND_SETTLE"] and int(dut.measured.value) == 0:
            self._band_counts = {}
        if new == STATE["GAIN_SETTLE"] and old != STATE["GAIN_COUNT"]:
            self._gain_counts = {}
            self._gain_drive_wrong = set()

        if old == STATE["BAND_COUNT"] and new in (STATE["GAIN_SETTLE"], STATE["PRESET"]):
            chosen = int(dut.best_band.value)
            expected = rules.search_band(dict(self._band_counts))
            self.searches.append({"cycle": self.cycle, "counts": dict(self._band_counts),
                                  "band": chosen, "rule": expected})
            if chosen != expected:
                self.mismatches.append(f"search over {self._band_counts} chose band {chosen}, rule {expected}")

        if new == STATE["PRESET"]:
            self._check_preset(old)

        if old == STATE["TRIM"] and new == STATE["PRESET"]:
            self._check_trim()

    def _check_trim(self):
        """The pump code from the high and low counts."""
        dut = self.dut
        if set(self._gain_counts) != set(GAIN_COUNTS.values()):
            self.mismatches.append(f"trim without all three gain counts: {self._gain_counts}")
            return
        low, high = self._gain_counts["low"], self._gain_counts["high"]
        ratio = rules.ratio_from_divsel(int(dut.ratio.value))
        constant = int(dut.trim_constant.value)
        code = int(dut.code.value)
        expected = rules.trim_code(high - low, ratio, constant)
        self.trims.append({"cycle": self.cycle, "ratio": ratio, "constant": constant, "code": code, "rule": expected}
                          | self._gain_counts)
        if code != expected:
            self.mismatches.append(f"trim of dcount {high - low} at N = {ratio}, K = {constant} "
                                   f"gave {code}, rule {expected}")

    def _check_preset(self, old):
        """The code a preset wait starts with: predicted after a trim, kept after a first loss, else 21.
        A restart clears second_loss, so a restart straight into the preset is not taken for a loss."""
        dut = self.dut
        code = int(dut.pre.value)
        self._preset_wrong = False
        if old == STATE["TRIM"]:
            if set(self._gain_counts) != set(GAIN_COUNTS.values()):
                self._preset = code
                return
            low, ladder = self._gain_counts["low"], self._gain_counts["ladder"]
            ratio = rules.ratio_from_divsel(int(dut.ratio.value))
            expected = rules.predicted_preset(low, ladder, ratio)
            self.presets.append({"cycle": self.cycle, "ratio": ratio, "code": code, "rule": expected}
                                | self._gain_counts)
            source = f"counts {low} at the low preset and {ladder} at code {rules.GAIN_LADDER_CODE}, N = {ratio}"
        elif old in (STATE["ACQUIRE"], STATE["LOCKED"]) and int(dut.second_loss.value):
            expected, source = self._preset, "a loss"
        else:
            expected, source = rules.PRESET_NO_GAIN, "a calibration without gain counts"
        if code != expected:
            self.mismatches.append(f"preset after {source} gave code {code}, rule {expected}")
        self._preset = expected
