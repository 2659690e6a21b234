"""The ramp driver's stimulus and timing, without a simulation."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.kit import hd_cells

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ramp", ROOT / "benches" / "ramp.py")
ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp)


def pwl_points():
    f = ramp.pwl_vin().split()
    t = np.array([float(x.rstrip("n")) * 1e-9 for x in f[0::2]])
    v = np.array([float(x) for x in f[1::2]])
    return t, v


def test_staircase_covers_codes_1_to_30_four_samples_each():
    lv = ramp.vin_levels()
    assert lv.size == 128
    assert lv[0] < 0.92 and lv[-1] > 1.52
    ideal = np.floor((lv - 0.90) / 0.02).astype(int)
    counts = [(ideal == k).sum() for k in range(1, 31)]
    assert min(counts) == 4 and max(counts) == 4


def test_vin_steady_at_each_sampling_edge_and_steps_at_falling_edge():
    t, v = pwl_points()
    lv = ramp.vin_levels()
    for i in range(128):
        ts = ramp.t_sample(i)
        # steady from 1 ns before to 1 ns after the rising edge
        for dt in (-1e-9, 0.0, 1e-9):
            assert np.interp(ts + dt, t, v) == pytest.approx(lv[i], abs=1e-9)
    # every step is centred on a falling edge (half a period before a sample)
    steps = t[1::2][: 127]
    mids = (t[1::2] + t[2::2])[:127] / 2
    for i in range(1, 128):
        assert mids[i - 1] == pytest.approx(ramp.t_sample(i) - ramp.TCLK / 2, abs=1e-12)
    assert np.all(np.diff(t) >= 0)
    assert steps.size == 127


def test_read_instant_is_inside_the_latency_window():
    for i in (0, 64, 127):
        tr = ramp.t_read(i)
        # valid from edge i+1 (plus the clock tree and clock-to-Q) to edge i+2
        assert ramp.t_sample(i + 1) + 2e-9 < tr < ramp.t_sample(i + 2)


def test_kit_cells_copies_only_what_the_leaf_netlist_lacks(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n"
                   ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n"
                   ".subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n\n.ends\n")
    leaf = tmp_path / "cells.spice"
    leaf.write_text(".subckt bf_clk A B\nx1 A 0 0 1 1 B sky130_fd_sc_hd__clkbuf_16\n.ends\n"
                    ".subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X\n.ends\n")
    deck = "xq q 0 0 1 1 qb sky130_fd_sc_hd__inv_1\n"
    out = hd_cells(leaf, [deck], kit, tmp_path / "hd.spice")
    text = out.read_text()
    assert "__inv_1" in text and "__nand2_1" not in text and "__clkbuf_16" not in text
    enc = ROOT / "build/encoder/bf_encoder.spice"
    if not enc.is_file():
        pytest.fail("build/encoder/bf_encoder.spice is missing: run make encoder")
    # the real encoder uses cells this toy kit lacks: that is an error, named
    with pytest.raises(MeasureError, match="not found"):
        hd_cells(leaf, [enc.read_text()], kit, tmp_path / "hd.spice")
