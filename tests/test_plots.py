import struct
from pathlib import Path

import pytest

from measure import plot_benches, plot_model
from measure.errors import MeasureError
from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def png_size(path):
    head = Path(path).read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_wrdata_columns():
    d = read_wrdata(CASES / "wrdata_reg_step.txt", ["a_diff", "in_diff"], "time")
    assert len(d["time"]) == 61
    assert d["time"][10] == pytest.approx(5e-9)
    assert d["a_diff"][9] == pytest.approx(0.2e-3)
    assert d["a_diff"][10] == pytest.approx(1.2e-3)
    assert d["in_diff"][10] == pytest.approx(2e-3)


def test_wrdata_missing_column_fails():
    with pytest.raises(MeasureError, match="no column a_cmx"):
        read_wrdata(CASES / "wrdata_reg_step.txt", ["a_cmx"], "time")


def test_wrdata_wrong_scale_fails():
    with pytest.raises(MeasureError, match="first column"):
        read_wrdata(CASES / "wrdata_reg_step.txt", ["a_diff"], "frequency")


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time tap\n 0 1.2\n 1e-9 nan?\n")
    with pytest.raises(MeasureError, match="x.txt"):
        read_wrdata(path, ["tap"], "time")


def test_wrdata_nan_fails(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time tap\n 0 1.2\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_wrdata(path, ["tap"], "time")


def test_wrdata_time_going_back_fails(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time tap\n 2e-9 1.2\n 1e-9 1.3\n")
    with pytest.raises(MeasureError, match="does not increase"):
        read_wrdata(path, ["tap"], "time")


@pytest.mark.parametrize("kind, case", [
    ("preamp_ac", "wrdata_preamp_ac.txt"),
    ("reg_step", "wrdata_reg_step.txt"),
    ("startup", "wrdata_startup.txt"),
    ("kickback", "wrdata_kickback.txt"),
    ("kick_compare", "wrdata_kick_compare.txt"),
])
def test_bench_plot_is_a_small_png(tmp_path, kind, case):
    png = tmp_path / f"{kind}.png"
    plot_benches.KINDS[kind](CASES / case, png, f"{kind}, tt, test case")
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < 100_000


@pytest.mark.parametrize("kind", sorted(plot_benches.KINDS))
def test_bench_plot_missing_input_fails(tmp_path, kind):
    with pytest.raises(MeasureError, match="no such file"):
        plot_benches.KINDS[kind](tmp_path / "none.txt", tmp_path / "x.png", "x")
    assert not (tmp_path / "x.png").exists()


def test_bench_plot_wrong_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column"):
        plot_benches.kick_compare(CASES / "wrdata_kickback.txt", tmp_path / "x.png", "x")


def test_reg_step_window_without_samples_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time a_diff a_cm in_diff\n 0 0 1.3 0\n 1e-9 0 1.3 0\n")
    with pytest.raises(MeasureError, match="no samples"):
        plot_benches.reg_step(path, tmp_path / "x.png", "x")


@pytest.mark.parametrize("kind, case", [("linearity", "model_linearity.csv"),
                                        ("spectrum", "model_spectrum.csv")])
def test_model_plot_is_a_small_png(tmp_path, kind, case):
    png = tmp_path / f"{kind}.png"
    plot_model.KINDS[kind](CASES / case, png, f"{kind}, tt, model, test case")
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < 100_000


def test_model_columns():
    scale, d = plot_model.read_columns(CASES / "model_spectrum.csv", ("frequency", "bin"), ("dbfs",))
    assert scale == "frequency"
    assert d[15, 0] == pytest.approx(15 * 50e6 / 16)
    assert d[15, 1] == pytest.approx(-0.5)
    _, d = plot_model.read_columns(CASES / "model_linearity.csv", ("code",), ("dnl", "inl"))
    assert d[0].tolist() == pytest.approx([1, 0.0841, 0.0841 - d[:, 1].cumsum().mean()], abs=1e-4)


def test_spectrum_by_bin(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text("bin,dbfs\n0,-70\n1,-80\n2,-1\n")
    plot_model.spectrum(path, tmp_path / "s.png", "x")
    assert png_size(tmp_path / "s.png") == (800, 500)


@pytest.mark.parametrize("kind", sorted(plot_model.KINDS))
def test_model_plot_missing_input_fails(tmp_path, kind):
    with pytest.raises(MeasureError, match="no such file"):
        plot_model.KINDS[kind](tmp_path / "none.csv", tmp_path / "x.png", "x")
    assert not (tmp_path / "x.png").exists()


@pytest.mark.parametrize("text, message", [
    ("code,inl,dnl\n1,0,0\n2,0,0\n", "header"),
    ("code,dnl,inl\n1,0.1,0\n2,x,0\n", "could not convert"),
    ("code,dnl,inl\n1,0.1,0\n", "at least two rows"),
    ("code,dnl,inl\n2,0.1,0\n1,0.1,0\n", "does not increase"),
    ("code,dnl,inl\n1,0.1,0\n1.5,0.1,0\n", "not an integer"),
    ("code,dnl,inl\n1,0.1,0\n2,nan,0\n", "not finite"),
])
def test_linearity_garbled_fails(tmp_path, text, message):
    path = tmp_path / "l.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plot_model.linearity(path, tmp_path / "l.png", "x")


def test_spectrum_power_column_named_otherwise_fails(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text("frequency,power\n0,1e-7\n1e6,1\n")
    with pytest.raises(MeasureError, match="expected frequency,dbfs or bin,dbfs"):
        plot_model.spectrum(path, tmp_path / "s.png", "x")
