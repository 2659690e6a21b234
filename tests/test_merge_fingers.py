from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.merge_fingers import merge

CASES = Path(__file__).parent / "cases"


def fets(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx" and "fet_01v8" in ln]


def test_fingers_in_either_orientation_merge_and_dummies_go():
    text, before, after = merge((CASES / "two_cells.spice").read_text())
    assert (before, after) == (5, 3)
    pre = fets(text)[:2]
    assert pre[0][1:6] == ["A", "INP", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "w=10" in pre[0] and "nf=2" in pre[0] and "l=0.15" in pre[0]
    # the drain of the first piece is A (1.45 um2); the second piece named TAIL its drain
    assert "ad=1.45" in pre[0] and "as=0.8" in pre[0]
    assert pre[1][1:5] == ["A", "VBP", "VDD", "VDD"] and "w=11" in pre[1]
    assert "C0 A VSS 46.9f" in text


def test_existing_nf_counts():
    text, _, _ = merge((CASES / "two_cells.spice").read_text())
    latch = fets(text)[2]
    assert latch[1:4] == ["DN", "INP", "TAIL"] and "nf=4" in latch and "w=24" in latch


def test_different_lengths_stay_apart():
    text = (".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends\n")
    assert merge(text)[2] == 2


def test_missing_width_fails():
    with pytest.raises(MeasureError, match="no w="):
        merge(".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError, match="unreadable parameter"):
        merge(".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")


def test_scale_suffixes_are_read():
    # Magic writes a junction over 1000 um as ps=2.14206k
    text = (".subckt c D G S B\nX0 D G S B sky130_fd_pr__pfet_01v8 w=11 l=4 ad=3.19 as=3.19 "
            "pd=22.58 ps=2.14206k\nX1 S G D B sky130_fd_pr__pfet_01v8 w=11 l=4 ad=3.19 "
            "as=3.19 pd=22.58 ps=1.5u\n.ends\n")
    out, before, after = merge(text)
    assert (before, after) == (2, 1)
    dev = fets(out)[0]
    assert "w=22" in dev and "nf=2" in dev


def test_unknown_suffix_fails():
    text = ".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends\n"
    with pytest.raises(MeasureError, match="unreadable number"):
        merge(text)
