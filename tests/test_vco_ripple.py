"""The vco bench's reading of a ripple run: TIE, frequency, each period and the rejection."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from gyrel import edges  # noqa: E402

VDD = 0.7
RING_HZ = 6.4e9
STEP = 1 / (vco.RIPPLE_STEPS_PER_CYCLE[RING_HZ] * RING_HZ)


class Plot:
    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def ripple_plot(tie_amplitude, drift=0.0, delay=20e-12):
    """A ring whose edges move by tie_amplitude at 100 MHz, plus a linear frequency drift of drift
    (relative, over the run), with clkout a fixed delay later and vreg carrying a tenth of vdd's tone."""
    tstop = vco.RIPPLE_SETTLE_NS * 1e-9 + vco.RIPPLE_PERIODS / vco.RIPPLE_HZ + 0.2e-9
    time = np.arange(0.0, tstop, STEP)
    tone = np.sin(2 * np.pi * vco.RIPPLE_HZ * time)
    # phase in cycles: the ideal clock, the modulation and a slow drift of the frequency
    cycles = RING_HZ * (time + tie_amplitude * tone + drift * time**2 / (2 * tstop))
    clk_buf = VDD / 2 * (1 - np.cos(2 * np.pi * cycles))
    clkout = VDD / 2 * (1 - np.cos(2 * np.pi * RING_HZ * (time - delay + tie_amplitude * tone
                                                          + drift * (time - delay)**2 / (2 * tstop))))
    vectors = {"v(clk_buf)": clk_buf, "v(clkout)": clkout, "v(vdd)": VDD + 10e-3 * tone,
               "v(vreg)": 0.45 + 1e-3 * tone}
    return Plot(time, vectors)


def test_known_modulation():
    figures = vco.read_ripple({"vdd": VDD}, ripple_plot(1.5e-12))
    # an edge moved by 1.5 ps either way is 3 ps peak to peak, in each period and at both outputs
    assert figures["clk_buf"] == pytest.approx(3e-12, rel=0.03)
    assert figures["clkout"] == pytest.approx(3e-12, rel=0.03)
    assert figures["frequency"] == pytest.approx(RING_HZ, rel=1e-4)
    assert len(figures["periods"]) == vco.RIPPLE_PERIODS
    assert figures["periods"][0] == pytest.approx(figures["periods"][-1], rel=0.03)
    assert figures["rejection_db"] == pytest.approx(-20.0, abs=0.05)


def sharp_plot(tie_amplitude, frequency):
    """clk_buf and clkout at the 3.2 GHz lock point's step, with edges of about 13 ps (10 to 90 %) as
    the ring's buffers give, crossing vdd/2 below the middle of each edge, and moved by tie_amplitude
    at 100 MHz."""
    tstop = vco.RIPPLE_SETTLE_NS * 1e-9 + vco.RIPPLE_PERIODS / vco.RIPPLE_HZ + 0.2e-9
    time = np.arange(0.0, tstop, 1 / (vco.RIPPLE_STEPS_PER_CYCLE[3.2e9] * 3.2e9))
    tone = np.sin(2 * np.pi * vco.RIPPLE_HZ * time)
    sharpness = 2.2 / (2 * np.pi * frequency * 13e-12)
    clock = VDD / 2 * (1.3 + np.tanh(sharpness * np.sin(2 * np.pi * frequency * (time + tie_amplitude * tone))))
    vectors = {"v(clk_buf)": clock, "v(clkout)": clock, "v(vdd)": VDD + 10e-3 * tone, "v(vreg)": 0.45 + 1e-3 * tone}
    return Plot(time, vectors)


def test_sharp_edges_off_the_step_grid_read_flat():
    # The ring runs a little off the step grid, so each edge falls at another phase of the steps. At
    # 100 steps a cycle linear crossings read 0.13 ps here, the cubic's 0.035 ps.
    figures = vco.read_ripple({"vdd": VDD}, sharp_plot(0.0, 0.995 * 3.2e9))
    assert figures["clk_buf"] < 0.06e-12
    assert figures["clkout"] < 0.06e-12


def test_sharp_edges_read_the_modulation():
    frequency = 0.995 * 3.2e9
    figures = vco.read_ripple({"vdd": VDD}, sharp_plot(1.5e-12, frequency))

    # exact edges: each crossing solves t + a sin(w t) = (n + phase) / f, by fixed-point iteration
    phase = np.arcsin(np.arctanh(-0.3) / (2.2 / (2 * np.pi * frequency * 13e-12))) / (2 * np.pi)
    exact = (np.arange(int(30e-9 * frequency)) + phase) / frequency
    for _ in range(20):
        exact = (np.arange(exact.size) + phase) / frequency - 1.5e-12 * np.sin(2 * np.pi * vco.RIPPLE_HZ * exact)
    begin = vco.RIPPLE_SETTLE_NS * 1e-9
    window = exact[(exact >= begin) & (exact <= begin + vco.RIPPLE_PERIODS / vco.RIPPLE_HZ)]
    assert figures["clk_buf"] == pytest.approx(edges.tie_pp(window), abs=0.06e-12)
    assert figures["clk_buf"] > 3e-12


def test_twice_the_modulation_reads_twice():
    small = vco.read_ripple({"vdd": VDD}, ripple_plot(1.0e-12))["clk_buf"]
    large = vco.read_ripple({"vdd": VDD}, ripple_plot(2.0e-12))["clk_buf"]
    assert large / small == pytest.approx(2.0, rel=0.03)


def test_drift_adds_to_the_figure():
    steady = vco.read_ripple({"vdd": VDD}, ripple_plot(1.0e-12))
    drifting = vco.read_ripple({"vdd": VDD}, ripple_plot(1.0e-12, drift=2e-3))
    assert steady["clk_buf"] == pytest.approx(2e-12, rel=0.03)
    assert drifting["clk_buf"] > 1.2 * steady["clk_buf"]


def test_a_stopped_ring_fails():
    plot = ripple_plot(1.0e-12)
    plot.vectors["v(clk_buf)"] = np.full(plot.time.size, VDD)
    with pytest.raises(ValueError, match="never crosses"):
        vco.read_ripple({"vdd": VDD}, plot)


def test_a_run_cut_short_fails():
    plot = ripple_plot(1.0e-12)
    keep = plot.time < vco.RIPPLE_SETTLE_NS * 1e-9 + 0.5 / vco.RIPPLE_HZ
    short = Plot(plot.time[keep], {name: values[keep] for name, values in plot.vectors.items()})
    with pytest.raises((vco.SimulationFailed, ValueError)):
        vco.read_ripple({"vdd": VDD}, short)


# the ripple runs' lock point and printed figures

def band_curve(sensitivity, target, offset=-4e-3):
    """A band whose frequency rises by sensitivity times target per volt of vreg, with vreg sitting
    offset from 1.25 vctrl."""
    curve = []
    for vctrl in vco.LEVELS:
        point = vco.Point(3, vctrl, 0.0, 1e-9, 0.0)
        point.vreg = 1.25 * vctrl + offset
        point.frequency = target * (1 + sensitivity * (point.vreg - 0.45))
        curve.append(point)
    return curve


@pytest.mark.parametrize("offset", [-4e-3, 4e-3])
def test_lock_is_read_against_vreg(offset):
    # vreg read off its settled value moves the vctrl curve, not the ring's frequency against vreg.
    # Read against vctrl, S would come out 1.25 times too large.
    vctrl, sensitivity = vco.ripple_lock(band_curve(4.0, 3.2e9, offset), 3.2e9)
    assert vctrl == pytest.approx(0.45 / 1.25, abs=1e-6)
    assert sensitivity == pytest.approx(4.0, rel=1e-6)


def test_lock_of_a_faster_target_on_the_same_band():
    curve = band_curve(4.0, 3.2e9)
    vctrl, sensitivity = vco.ripple_lock(curve, 3.2e9 * (1 + 4.0 * 0.05))
    assert vctrl == pytest.approx(0.50 / 1.25, abs=1e-6)
    assert sensitivity == pytest.approx(4.0 / 1.2, rel=1e-6)


def test_lock_of_a_curve_with_a_missing_point_fails():
    curve = band_curve(4.0, 3.2e9)
    curve[2].vreg = float("nan")
    with pytest.raises(ValueError, match="missing point"):
        vco.ripple_lock(curve, 3.2e9)


def test_lock_out_of_the_band_fails():
    with pytest.raises(ValueError, match="does not reach"):
        vco.ripple_lock(band_curve(4.0, 3.2e9), 9.6e9)


def result(clk_buf, clkout, frequency):
    return {"clk_buf": clk_buf, "clkout": clkout, "frequency": frequency, "periods": [clk_buf, 0.9 * clk_buf],
            "rejection_db": -35.0}


@pytest.mark.parametrize("order", [(3.2e9, 6.4e9), (6.4e9, 3.2e9)])
def test_figures_take_the_worse_lock_point_at_each_output(order):
    # clk_buf is worse at 6.4 GHz and clkout at 3.2 GHz, in either order of the runs
    results = {3.2e9: result(1.4e-12, 2.2e-12, 3.18e9), 6.4e9: result(2.9e-12, 2.0e-12, 6.48e9)}
    results = {target: results[target] for target in order}
    figures = vco.ripple_figures(results, {3.2e9: (0.3341, 4.9), 6.4e9: (0.3445, 2.6)})
    assert figures["tie_pp_ps"] == pytest.approx(2.9)
    assert figures["tie_pp_clkout_ps"] == pytest.approx(2.2)
    assert figures["tie_pp_3g2_ps"] == pytest.approx(1.4)
    assert figures["tie_pp_clkout_6g4_ps"] == pytest.approx(2.0)
    assert figures["tie_first_period_3g2_ps"] == pytest.approx(1.4)
    assert figures["tie_last_period_3g2_ps"] == pytest.approx(1.26)
    assert figures["ring_3g2_ghz"] == pytest.approx(3.18)
    assert figures["ring_error_3g2_pct"] == pytest.approx(-0.625)
    assert figures["ring_error_6g4_pct"] == pytest.approx(1.25)
    assert figures["s_6g4_per_v"] == 2.6
    assert figures["ripple_vctrl_3g2_mv"] == pytest.approx(334.1)
    assert figures["vreg_ripple_6g4_db"] == -35.0
    # the run with the fewest steps a cycle: 50 at 6.4 GHz, read on a ring at 6.48 GHz
    assert figures["ripple_steps_per_cycle_min"] == pytest.approx(50 * 6.4 / 6.48)


def test_figures_without_a_lock_fail():
    with pytest.raises(KeyError):
        vco.ripple_figures({3.2e9: result(1.4e-12, 2.2e-12, 3.18e9)}, {})
