from pathlib import Path

import numpy as np
import pytest

from measure import slices
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases"


def search_log():
    return (CASES / "model_search.log").read_text()


def test_search_values_and_signs():
    f = slices.parse_search(search_log())
    # trip point = tap param + candidate; offset against the tap at the decision
    assert f["offset"][0] == pytest.approx(-0.1e-3, abs=1e-9)
    assert f["offset"][4] == pytest.approx(2.0e-3 - 0.1e-3, abs=1e-9)
    # a 2 mV higher trip point: the rising ramp reaches it 20 ps later, the falling earlier
    assert f["delay_rise"][4] == pytest.approx(0.3e-9 + 20e-12, abs=1e-15)
    assert f["delay_fall"][4] == pytest.approx(0.2e-9 - 20e-12, abs=1e-15)
    assert f["delay_rise"][6] == pytest.approx(0.5e-9, abs=1e-15)
    assert f["tap"][15] == pytest.approx(1.2201, abs=1e-9)


def test_search_at_the_end_of_its_range_fails():
    text = search_log().replace("SLICE 9 1.08 1.0801 0 ", "SLICE 9 1.08 1.0801 -0.031875 ")
    with pytest.raises(MeasureError, match="trip point of slice 9"):
        slices.parse_search(text)
    text = search_log().replace("SLICE 3 0.96 0.9601 0 3e-10", "SLICE 3 0.96 0.9601 0 1.8937e-09")
    with pytest.raises(MeasureError, match="rising delay of slice 3"):
        slices.parse_search(text)


def test_search_cut_short_fails():
    lines = search_log().splitlines()
    with pytest.raises(MeasureError, match="30 slice lines"):
        slices.parse_search("\n".join(ln for ln in lines if not ln.startswith("SLICE 12 ")))
    with pytest.raises(MeasureError, match="decisions"):
        slices.parse_search(search_log().replace("DECISIONS 8", "DECISIONS 7"))
    with pytest.raises(MeasureError, match="decisions"):
        slices.parse_search(search_log().replace("DECISIONS 8", ""))


def test_noise_referred_and_interpolated():
    taps = 0.90 + 0.02 * np.arange(1, 32)
    vn = slices.parse_noise((CASES / "model_noise.log").read_text(), taps)
    # slice 1: sqrt(1.8^2 + 0.4^2) mV over a gain of 3
    assert vn[0] == pytest.approx(np.hypot(1.8e-3, 0.4e-3) / 3.0, rel=1e-6)
    assert vn[30] == pytest.approx(np.hypot(1.8e-3, 0.4e-3) / 4.0, rel=1e-6)
    # slice 12 halfway between slices 8 and 16
    assert vn[11] == pytest.approx((vn[7] + vn[15]) / 2, rel=1e-9)


def test_noise_without_resistor_noise_or_a_slice_fails():
    text = (CASES / "model_noise.log").read_text()
    taps = 0.90 + 0.02 * np.arange(1, 32)
    with pytest.raises(MeasureError, match="no noise"):
        slices.parse_noise(text.replace("LADDER 1.01", "LADDER 0.01"), taps)
    with pytest.raises(MeasureError, match="noise of slices"):
        slices.parse_noise(text.replace("NOISE 16 ", "NOISE 17 "), taps)
    with pytest.raises(MeasureError, match="latch"):
        slices.parse_noise(text.replace("LATCH 0.0004", ""), taps)


def test_params_file_round_trip_and_garbled(tmp_path):
    f = slices.parse_search(search_log())
    p = slices.SliceParams(noise=np.full(31, 5e-4), **f)
    slices.write_params(tmp_path / "s.txt", p)
    q = slices.read_params(tmp_path / "s.txt")
    assert np.allclose(q.trip(), p.trip(), atol=1e-7)
    assert np.allclose(q.delay_rise, p.delay_rise, atol=1e-15)
    lines = (tmp_path / "s.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(MeasureError):
        slices.read_params(tmp_path / "short.txt")
    with pytest.raises(MeasureError):
        slices.read_params(tmp_path / "none.txt")


def test_search_deck_ramps_keep_their_order():
    # the ramps' PWL times must rise for every tap and any delay in the search's reach
    for k in (1, 16, 31):
        tp = 0.90 + 0.02 * k
        below, above = min(tp - slices.LOW, slices.SWING), min(slices.HIGH - tp, slices.SWING)
        reach = slices.DELAY_STEP * 2
        for dr, df in ((slices.DELAY_CENTRE - reach, slices.DELAY_CENTRE + reach),
                       (slices.DELAY_CENTRE + reach, slices.DELAY_CENTRE - reach)):
            e = slices.EDGES
            t = [e[1] + slices.T_MOVE + slices.T_EDGE / 2, e[2] + dr - below / slices.SLEW,
                 e[2] + dr + above / slices.SLEW, e[3] + df - above / slices.SLEW,
                 e[3] + df + below / slices.SLEW]
            assert all(b > a for a, b in zip(t, t[1:]))
    deck = slices.search_deck("h.spice", "n.spice", "c.spice")
    assert deck.count(" bf_slice\n") == 31 and "repeat 8" in deck


def test_search_clock_clears_the_synchroniser_before_e1():
    # two short pulses, then E1 and E2..E4 rising at their 50 % points, each high
    # until its falling edge half a period after the edge's own slot
    deck = slices.search_deck("h.spice", "n.spice", "c.spice")
    line = next(l for l in deck.splitlines() if l.startswith("vclk "))
    pts = line[line.index("pwl(") + 4:-1].split()
    t = np.array([float(x.rstrip("n")) * 1e-9 for x in pts[0::2]])
    v = [x != "0" for x in pts[1::2]]
    rises = [(t[i] + t[i + 1]) / 2 for i in range(len(v) - 1) if not v[i] and v[i + 1]]
    falls = [(t[i] + t[i + 1]) / 2 for i in range(len(v) - 1) if v[i] and not v[i + 1]]
    want = list(slices.FLUSH) + [slices.E1_RISE] + slices.EDGES[1:]
    assert rises == pytest.approx(want, abs=1e-15)
    assert falls[2:] == pytest.approx([e + slices.TCLK / 2 for e in slices.EDGES], abs=1e-15)
    assert len(rises) == 6 and all(b > a for a, b in zip(t, t[1:]))
    # the second clearing pulse ends well before E1 (the flops' clock-to-Q at ss_cold)
    assert falls[1] + 1e-9 < slices.E1_RISE
