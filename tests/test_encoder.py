"""The encoder's self-checking Icarus bench, its figure parsing, and its SPICE."""
import subprocess
import sys
from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.logic import parse_figures

ROOT = Path(__file__).resolve().parent.parent


def test_encoder_bench_passes(tmp_path):
    run = subprocess.run([sys.executable, "benches/encoder_tb.py"], cwd=ROOT,
                         capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path),
                                                              "PATH": __import__("os").environ["PATH"]})
    assert run.returncode == 0, run.stdout + run.stderr
    f = parse_figures(run.stdout)
    assert f["failures"] == 0
    assert f["checks"] >= 500
    assert f["unknown_after_reset"] == 0


def test_encoder_bench_catches_a_broken_majority(tmp_path):
    """A slip in the bubble fix must show as failures (the bench can fail)."""
    rtl = (ROOT / "rtl/bf_encoder.sv").read_text()
    bad = rtl.replace("(t[k-1] & t[k+1])", "1'b0")
    assert bad != rtl
    (tmp_path / "bad.sv").write_text(bad)
    from measure.logic import run_encoder_bench
    f = run_encoder_bench(tmp_path / "bad.sv", ROOT / "benches/encoder_tb.sv", tmp_path)
    assert f["failures"] > 0


def test_missing_figure_line_raises():
    with pytest.raises(MeasureError, match="checks"):
        parse_figures("failures = 0\nunknown_after_reset = 0\n")


def test_synthesised_spice_ports():
    net = ROOT / "build/encoder/bf_encoder.spice"
    if not net.is_file():
        pytest.fail("build/encoder/bf_encoder.spice is missing: run make encoder")
    lines = net.read_text().splitlines()
    assert "generated" in lines[0].lower()
    sub = next(ln for ln in lines if ln.lower().startswith(".subckt"))
    ports = sub.split()[2:]
    assert ports[:4] == ["VPWR", "VGND", "clk", "rst_n"]
    assert ports[4:35] == [f"therm_{k}" for k in range(31)]
    assert ports[35:] == [f"d_{k}" for k in range(5)]
    cells = [ln.split()[-1] for ln in lines if ln.startswith("X")]
    assert cells.count("sky130_fd_sc_hd__dfrtp_1") == 5
    assert all(c.startswith("sky130_fd_sc_hd__") for c in cells)
