from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.netlist import probe, subckt_devices

CASES = Path(__file__).parent / "cases"


def test_pieces_and_continuations():
    devs = subckt_devices(CASES / "two_cells.spice", "bf_pre")
    assert [d[0] for d in devs] == ["X0", "X1", "X2", "X3"]
    assert devs[0][1] == ["A", "INP", "TAIL", "VSS"]
    assert devs[1][1] == ["TAIL", "INP", "A", "VSS"]
    assert devs[3][2] == "sky130_fd_pr__pfet_01v8"


def test_other_cell_is_not_read():
    devs = subckt_devices(CASES / "two_cells.spice", "bf_latch")
    assert [d[0] for d in devs] == ["XM1"]


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no .subckt bf_tap"):
        subckt_devices(CASES / "two_cells.spice", "bf_tap")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        subckt_devices(tmp_path / "none.spice", "bf_pre")


def test_probe_path():
    assert probe("xs16", "XM3", "sky130_fd_pr__nfet_01v8") == "@m.xs16.xm3.msky130_fd_pr__nfet_01v8"
