"""Reading ngspice output: logs, ASCII rawfiles, printed figures."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import spice
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, what", [
    ("failed_unknown_subckt.log", "unknown subckt"),
    ("failed_timestep.log", "Timestep too small"),
])
def test_failed_simulation_log_raises(name, what):
    with pytest.raises(MeasureError, match="ngspice failed") as exc:
        spice.check_log((CASES / name).read_text())
    assert what.lower() in str(exc.value).lower()


def test_good_log_passes():
    spice.check_log((CASES / "good_run.log").read_text())


def test_figures_parse_and_require():
    text = "runtime: 12 s\nkick_mv = 1.25\ndelay_ns = 8.1e-01\nnote = nan\n"
    f = spice.parse_figures(text)
    assert f["kick_mv"] == pytest.approx(1.25)
    assert "runtime" not in f
    assert spice.require(f, ["delay_ns"])["delay_ns"] == pytest.approx(0.81)
    with pytest.raises(MeasureError, match="missing"):
        spice.require(f, ["offset_mv"])
    with pytest.raises(MeasureError, match="not a number"):
        spice.require(f, ["note"])


def test_missing_rawfile_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        spice.read_raw(tmp_path / "none.raw")


RC_DECK = """* an RC step
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
set filetype=ascii
tran 10p 10n
write {raw} v(out) v(in) i(V1)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    d = tmp_path_factory.mktemp("rc")
    (d / "rc.sp").write_text(RC_DECK.format(raw="rc.raw"))
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=d, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    spice.check_log(run.stdout + run.stderr)
    return d / "rc.raw"


def test_ascii_raw_roundtrip(rc_raw):
    data = spice.read_raw(rc_raw)
    t = spice.vector(data, "time")
    vout = spice.vector(data, "v(out)")
    # one time constant after the step: 1 - 1/e of 1 V
    v_tau = spice.sample_at(t, vout, [1.05e-9 + 1e-9])[0]
    assert v_tau == pytest.approx(1 - np.exp(-1), abs=0.02)
    # mean input current over the whole run is the charge CV over the run
    i = -spice.vector(data, "i(v1)")
    assert spice.mean_over(t, i, 0.0, 10e-9) == pytest.approx(1e-12 * 1.0 / 10e-9, rel=0.02)
    with pytest.raises(MeasureError, match="missing"):
        spice.vector(data, "v(nothere)")
    with pytest.raises(MeasureError, match="outside"):
        spice.sample_at(t, vout, [20e-9])


def test_cut_short_raw_raises(rc_raw, tmp_path):
    text = rc_raw.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: int(len(text) * 0.7)])
    with pytest.raises(MeasureError, match="cut short"):
        spice.read_raw(cut)
