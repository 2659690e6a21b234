from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.fold import fold_ratios
from measure.netlist import find_devices, subckt_devices

CASES = Path(__file__).parent / "cases"
SLICES = ("xs1", "xs31")


def log(m1, m2, m7, slice_="xs1"):
    # an extracted pfet piece with its source named the drain reads negative
    return "\n".join([f"FOLD {slice_} M1 {-m1:.6e}", f"FOLD {slice_} M2 {m2[0]:.6e}",
                      f"FOLD {slice_} M2 {m2[1]:.6e}", f"FOLD {slice_} M7 {m7:.6e}"])


def test_known_ratio_from_pieces():
    text = log(56e-6, (30e-6, 27e-6), 31e-6) + "\n" + log(40e-6, (20e-6, 21e-6), 20e-6, "xs31")
    r = fold_ratios(text, SLICES)
    assert r["xs1"] == pytest.approx(56 / 31, rel=1e-6)
    assert r["xs31"] == pytest.approx(2.0, rel=1e-6)


def test_lesser_fold_source_in_both_orders():
    a = fold_ratios(log(50e-6, (30e-6, 30e-6), 40e-6) + "\n" + log(60e-6, (30e-6, 30e-6), 40e-6, "xs31"),
                    SLICES)
    b = fold_ratios(log(60e-6, (25e-6, 25e-6), 40e-6) + "\n" + log(60e-6, (30e-6, 30e-6), 40e-6, "xs31"),
                    SLICES)
    assert a["xs1"] == pytest.approx(1.25) and b["xs1"] == pytest.approx(1.25)
    assert a["xs31"] == pytest.approx(1.5)


def test_missing_device_fails():
    text = log(56e-6, (30e-6, 27e-6), 31e-6).replace("FOLD xs1 M7", "FOLD xs1 M9")
    with pytest.raises(MeasureError, match="M7"):
        fold_ratios(text, ("xs1",))


def test_missing_slice_fails():
    with pytest.raises(MeasureError, match="xs31"):
        fold_ratios(log(56e-6, (30e-6, 27e-6), 31e-6), SLICES)


def test_garbled_current_fails():
    text = log(56e-6, (30e-6, 27e-6), 31e-6).replace("FOLD xs1 M1 -5.600000e-05", "FOLD xs1 M1 @m.xs1.xm1[id]")
    with pytest.raises(MeasureError, match="unreadable"):
        fold_ratios(text, ("xs1",))
    with pytest.raises(MeasureError, match="not finite"):
        fold_ratios(log(56e-6, (30e-6, 27e-6), 31e-6) + "\nFOLD xs1 M7 nan", ("xs1",))


def test_tail_without_current_fails():
    with pytest.raises(MeasureError, match="no current"):
        fold_ratios(log(56e-6, (30e-6, 27e-6), 0.0), ("xs1",))


def test_find_devices_schematic_and_extracted_pieces():
    devs = subckt_devices(CASES / "two_cells.spice", "bf_pre")
    # X0 names A the drain, X1 names it the source: both are pieces of the input device
    assert [d[0] for d in find_devices(devs, "nfet", "INP", "A")] == ["X0", "X1"]
    assert [d[0] for d in find_devices(devs, "pfet", "VBP", "A")] == ["X3"]
    # the kind tells an nfet from a pfet on the same nodes
    with pytest.raises(MeasureError, match="no pfet with gate INP"):
        find_devices(devs, "pfet", "INP", "A")
    with pytest.raises(MeasureError, match="no nfet with gate VBN and TAIL"):
        find_devices(devs, "nfet", "VBN", "TAIL")


def test_degenerated_source_known_values():
    from measure.fold import degenerated
    # no resistor: the device alone
    g, r = degenerated(0.5e-3, 0.1e-3, 2e-6, 0.0)
    assert g == pytest.approx(0.5e-3) and r == pytest.approx(500e3)
    # 2 kohm: gm / (1 + 1.202) and ro (1 + 1.2) + 2 k
    g, r = degenerated(0.5e-3, 0.1e-3, 2e-6, 2e3)
    assert g == pytest.approx(0.5e-3 / 2.204, rel=1e-9)
    assert r == pytest.approx(500e3 * 2.2 + 2e3, rel=1e-9)
    # gm and gmb swapped is a different device: not symmetric in them
    g2, _ = degenerated(0.1e-3, 0.5e-3, 2e-6, 2e3)
    assert g2 < g


def test_degenerated_source_rejects_garbage():
    from measure.fold import degenerated
    for args in ((0.0, 0.0, 1e-6, 1e3), (1e-3, 0.0, 0.0, 1e3), (1e-3, 0.0, 1e-6, -1.0)):
        with pytest.raises(MeasureError):
            degenerated(*args)
