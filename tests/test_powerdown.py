"""Power-down figures: averages, wake-up time and decisions, on waveforms with known answers."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import powerdown as pdn
from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wake", ROOT / "benches" / "wake.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)


def test_window_mean_of_a_pulse_train():
    # 1 uA for a tenth of each 10 ns cycle, on uneven steps: 0.1 uA mean
    t = np.sort(np.concatenate([np.arange(0, 101e-9, 1e-9), [0.5e-9, 33.3e-9]]))
    y = np.where((t % 10e-9) < 1e-9 - 1e-15, 1e-6, 0.0)
    grid = np.linspace(0, 100e-9, 200001)
    exact = np.mean(np.interp(grid, t, y))
    assert pdn.window_mean(t, y, 0, 100e-9) == pytest.approx(exact, rel=1e-3)
    assert pdn.window_mean(t, np.full_like(t, 2.0), 10e-9, 30e-9) == pytest.approx(2.0)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 1e-7, 11)
    with pytest.raises(MeasureError):
        pdn.window_mean(t, t, 0, 2e-7)
    with pytest.raises(MeasureError):
        pdn.window_mean(t, t, 5e-8, 5e-8)


@pytest.mark.parametrize("final", [3e-6, -3e-6])
def test_settle_time_of_an_exponential(final):
    # 1 % band of a first-order approach with tau = 0.5 us, from t0 = 20 ns: tau ln 100
    t0, tau = 20e-9, 0.5e-6
    t = np.linspace(0, 5e-6, 50001)
    y = np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))
    assert pdn.settle_time(t, y, final, t0) == pytest.approx(tau * np.log(100), rel=1e-3)
    # a band twice as wide settles ln 2 tau sooner
    assert pdn.settle_time(t, y, final, t0, band=0.02) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    # settled at 1 us, kicked out by 5 % from 2.0 to 2.2 us: settled at 2.2 us
    t = np.linspace(0, 4e-6, 4001)
    y = np.where(t < 1e-6, t / 1e-6, 1.0)
    y = np.where((t > 2.0e-6) & (t < 2.2e-6), 1.05, y)
    ts = pdn.settle_time(t, y, 1.0, 0.0)
    assert 2.199e-6 < ts < 2.201e-6
    # measured from t0
    assert pdn.settle_time(t, y, 1.0, 1e-6) == pytest.approx(ts - 1e-6)


def test_settle_time_unsettled_or_garbled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="still outside"):
        pdn.settle_time(t, 0.9 * np.ones_like(t), 1.0, 0.0)
    with pytest.raises(MeasureError):
        pdn.settle_time(t, np.ones_like(t), 0.0, 0.0)
    y = np.ones_like(t)
    y[50] = np.nan
    with pytest.raises(MeasureError):
        pdn.settle_time(t, y, 1.0, 0.0)


def clocked(n_edges, t_first=1e-6, level_p=1.8, level_n=0.0, t_stop=None):
    t_stop = t_stop or t_first + (n_edges - 1) * 10e-9 + 8e-9
    t = np.arange(0, t_stop, 0.05e-9)
    phase = (t - t_first) % 10e-9
    clk = np.where((t >= t_first - 1e-12) & (phase < 5e-9), 1.8, 0.0)
    clk[t < t_first - 1e-12] = 0.0
    # the latch's outputs reset high while CLK is low, and decide 1 ns after the edge
    high = (clk > 0.9) & (phase > 1e-9)
    dp = np.where(high, level_p, 1.8)
    dn = np.where(high, level_n, 1.8)
    return t, clk, dp, dn


def test_decisions_read_after_each_edge():
    t, clk, dp, dn = clocked(25)
    edges, d = pdn.decisions(t, clk, dp, dn, 0.9, 1.0e-6 + 45e-9)
    assert edges.size == 20
    assert edges[0] == pytest.approx(1.05e-6, abs=0.06e-9)
    assert np.all(d == pytest.approx(1.8))
    # the other decision reads negative
    t, clk, dp, dn = clocked(25, level_p=0.0, level_n=1.8)
    _, d = pdn.decisions(t, clk, dp, dn, 0.9, 0)
    assert np.all(d == pytest.approx(-1.8))


def test_decisions_too_few_edges_fail():
    t, clk, dp, dn = clocked(19)
    with pytest.raises(MeasureError, match="19 clock edges"):
        pdn.decisions(t, clk, dp, dn, 0.9, 0)
    t, clk, dp, dn = clocked(20, t_stop=1e-6 + 19 * 10e-9 + 1e-9)
    with pytest.raises(MeasureError):
        pdn.decisions(t, clk, dp, dn, 0.9, 0)


def test_final_values_parsed_or_missing():
    log = "noise\nFINAL 1.22 0.70 0.60 0.44 -4.6e-06 2.8e-06 0\nmore\n"
    f = wake.parse_final(log)
    assert f["v(t16)"] == pytest.approx(1.22) and f["i(vpt)"] == pytest.approx(-4.6e-6)
    with pytest.raises(MeasureError):
        wake.parse_final("FINAL 1.22 0.70 0.60\n")
    with pytest.raises(MeasureError):
        wake.parse_final(log + log)


def test_wake_times_take_each_line():
    final = {"i(vpt)": -4e-6, "i(vpf)": 3e-6, "v(vbs)": 0.4, "v(pd_bias)": 0.0}
    t = np.linspace(0, 8e-6, 8001)
    t0 = wake.T_PD

    def first_order(fin, tau):
        return np.where(t < t0, 0.0, fin * (1 - np.exp(-(t - t0) / tau)))
    data = {"time": t, "v(pd_bias)": np.where(t < t0, 1.8, 0.0),
            "i(vpt)": first_order(-4e-6, 0.2e-6), "i(vpf)": first_order(3e-6, 0.6e-6),
            "v(vbs)": first_order(0.4, 0.4e-6)}
    w = wake.wake_times(final, data, 1.8)
    assert w["fold"] == pytest.approx(0.6e-6 * np.log(100), rel=2e-3)
    assert w["tail"] == pytest.approx(0.2e-6 * np.log(100), rel=2e-3)
    # a bias that was never off is no wake-up
    on = dict(data, **{"i(vpf)": np.full_like(t, 3e-6)})
    with pytest.raises(MeasureError, match="not off"):
        wake.wake_times(final, on, 1.8)
    # a reference that is the beta multiplier's zero-current state
    with pytest.raises(MeasureError, match="no bias current"):
        wake.wake_times(dict(final, **{"i(vpt)": -6e-11}), data, 1.8)
    # PD_BIAS that never rose
    low = dict(data, **{"v(pd_bias)": np.zeros_like(t)})
    with pytest.raises(MeasureError, match="power-down"):
        wake.wake_times(final, low, 1.8)
