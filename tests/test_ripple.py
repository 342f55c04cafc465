import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from ripple import ripple_figures  # noqa: E402

VDD = 0.7
FREF = 400e6
FOUT = 6.4e9
FM = 100e6
START = 40e-9
WINDOW = (START, START + 60e-9)


def clock(t, frequency, delay):
    """A clock whose rising edges cross vdd/2 at k / frequency + delay(t)."""
    return VDD / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * frequency * (t - delay))))


def waves(tie_buf_ps, tie_out_ps, vctrl_mv, vreg_mv, step_ps=0.0):
    # uneven steps, as a transient gives them
    steps = np.random.default_rng(3).uniform(0.5e-12, 2e-12, 80000)
    t = np.cumsum(np.concatenate(([0], steps)))
    t = t[t < 110e-9]
    # A cosine over whole periods has no part along the fitted clock's slope, so tie_pp reads its full swing.
    ripple = np.cos(2 * np.pi * FM * t)
    # the tail of the ripple's own start, decaying from before the window
    step = step_ps * 1e-12 * np.exp(-np.maximum(t - START + 10e-9, 0) / 8e-9)
    return t, {
        "ref": clock(t, FREF, 0),
        "fdiv": clock(t, FREF, -3e-12 + 2e-12 * ripple),
        "clk_buf": clock(t, FOUT, tie_buf_ps / 2e12 * ripple + step),
        "clkout": clock(t, FOUT, 20e-12 + tie_out_ps / 2e12 * ripple),
        "vctrl": 0.35 + 2e3 * t + vctrl_mv * 1e-3 * np.sin(2 * np.pi * FM * t + 0.4)
                 + 1e-3 * np.cos(2 * np.pi * FREF * t),
        "vreg": 0.44 + vreg_mv * 1e-3 * np.cos(2 * np.pi * FM * t) + 0.5e-3 * np.sin(6 * np.pi * FM * t),
    }


@pytest.mark.parametrize("buf, out, vctrl, vreg", [(5.0, 7.0, 0.4, 0.1), (7.0, 5.0, 0.1, 0.4)])
def test_known_ripple(buf, out, vctrl, vreg):
    t, signals = waves(buf, out, vctrl, vreg)
    figures = ripple_figures(t, signals, WINDOW, VDD)
    assert figures["ripple_tie_pp_ps"] == pytest.approx(buf, rel=0.02)
    assert figures["ripple_tie_clkout_pp_ps"] == pytest.approx(out, rel=0.02)
    assert figures["ripple_vctrl_mv"] == pytest.approx(vctrl, rel=0.01)
    assert figures["ripple_vreg_mv"] == pytest.approx(vreg, rel=0.01)
    # fdiv 3 ps early with 2 ps of modulation
    assert figures["ripple_lock_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["ripple_static_offset_ps"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("step", [6.0, -6.0])
def test_decaying_step_taken_out(step):
    t, signals = waves(5.0, 7.0, 0.4, 0.1, step)
    figures = ripple_figures(t, signals, WINDOW, VDD)
    assert figures["ripple_tie_pp_ps"] == pytest.approx(5.0, rel=0.02)
    assert figures["ripple_tie_with_step_pp_ps"] > 5.5
    assert figures["ripple_step_ps"] == pytest.approx(step * np.exp(-10 / 8), rel=0.05)
    assert figures["ripple_step_tau_ns"] == pytest.approx(8.0, rel=0.05)


def test_garbled_input_raises():
    t, signals = waves(5.0, 7.0, 0.4, 0.1)
    with pytest.raises(ValueError, match="whole number"):
        ripple_figures(t, signals, (START, START + 55e-9), VDD)
    with pytest.raises(ValueError, match="no waveform for vreg"):
        ripple_figures(t, {name: wave for name, wave in signals.items() if name != "vreg"}, WINDOW, VDD)
    broken = dict(signals, vctrl=np.where(t > 70e-9, np.nan, signals["vctrl"]))
    with pytest.raises(ValueError, match="NaN"):
        ripple_figures(t, broken, WINDOW, VDD)
    with pytest.raises(ValueError, match="flat"):
        ripple_figures(t, dict(signals, vreg=np.full_like(t, 0.44)), WINDOW, VDD)
    with pytest.raises(ValueError, match="never crosses"):
        ripple_figures(t, dict(signals, clk_buf=np.zeros_like(t)), WINDOW, VDD)
    with pytest.raises(ValueError, match="points"):
        ripple_figures(t, dict(signals, clkout=signals["clkout"][:-5]), WINDOW, VDD)
