import re
import shutil
import tomllib
from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.flow_report import (ROUTE_DRC, ROUTE_JSON, derate_pct, flow_figures,
                                 parse_timing, route_drc)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


def test_known_slacks_and_derate():
    t = parse_timing(case("flow_timing_slow.rpt"), "slow")
    assert t["setup_slack_ns"] == pytest.approx(3.920928)
    assert t["hold_slack_ns"] == pytest.approx(0.146258)
    assert t["period_ns"] == pytest.approx(10.0)
    assert derate_pct(t) == pytest.approx(5.0, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    t = parse_timing(case("flow_timing_fast.rpt"), "fast")
    assert t["hold_slack_ns"] == pytest.approx(-0.052)
    assert t["antenna_violations"] == 2


def test_derate_is_the_lesser_of_late_and_early():
    # fast case: late 6 %, early 4 %
    t = parse_timing(case("flow_timing_fast.rpt"), "fast")
    assert derate_pct(t) == pytest.approx(4.0, abs=1e-9)
    # the other order: late 4 %, early 6 %
    t.update(late_delay_ns=0.832, early_delay_ns=0.752)
    assert derate_pct(t) == pytest.approx(4.0, abs=1e-9)
    # no derate at all reads 0, a speed-up as negative
    t.update(late_delay_ns=0.8, early_delay_ns=0.8)
    assert derate_pct(t) == pytest.approx(0.0, abs=1e-9)
    t.update(late_delay_ns=0.76)
    assert derate_pct(t) == pytest.approx(-5.0, abs=1e-9)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="line 4 unparsed"):
        parse_timing(case("flow_timing_garbled.rpt"), "slow")


def test_missing_or_wrong_entries_fail():
    text = case("flow_timing_slow.rpt")
    with pytest.raises(MeasureError, match="no hold_slack_ns"):
        parse_timing(re.sub(r"^hold_slack_ns.*\n", "", text, flags=re.M), "slow")
    with pytest.raises(MeasureError, match="not a number"):
        parse_timing(text.replace("3.920928", "INF"), "slow")
    with pytest.raises(MeasureError, match="twice"):
        parse_timing(text + "setup_slack_ns = 1.0\n", "slow")
    with pytest.raises(MeasureError, match="not 'fast'"):
        parse_timing(text, "fast")
    with pytest.raises(MeasureError, match="no path delay"):
        parse_timing(text.replace("late_delay_plain_ns = 2.000000000", "late_delay_plain_ns = 0"), "slow")


def test_route_drc_counts_and_agrees():
    assert route_drc(case("flow_route.json"), case("flow_route_drc.rpt")) == 2
    assert route_drc('{"detailedroute__route__drc_errors": 0}', "") == 0
    with pytest.raises(MeasureError, match="metrics say 0"):
        route_drc('{"detailedroute__route__drc_errors": 0}', case("flow_route_drc.rpt"))
    with pytest.raises(MeasureError, match="no count"):
        route_drc('{"detailedroute__route__drc_errors__iter:0": 12}', "")
    with pytest.raises(MeasureError, match="unreadable"):
        route_drc('{"detailedroute__route__drc_errors": ', "")


def _work(tmp_path: Path) -> Path:
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"flow_timing_{corner}.rpt", tmp_path / f"timing_{corner}.rpt")
    for src, dst in (("flow_route.json", ROUTE_JSON), ("flow_route_drc.rpt", ROUTE_DRC)):
        (tmp_path / dst).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / src, tmp_path / dst)
    return tmp_path


def test_flow_figures(tmp_path):
    work = _work(tmp_path)
    # the two corners' antenna counts must agree: make them 2 and 2
    slow = (work / "timing_slow.rpt").read_text().replace("antenna_violations = 0",
                                                         "antenna_violations = 2")
    (work / "timing_slow.rpt").write_text(slow)
    f = flow_figures(work)
    assert f["route_violations"] == 4
    assert f["setup_slack_slow_ns"] == pytest.approx(3.920928)
    assert f["hold_slack_fast_ns"] == pytest.approx(-0.052)
    assert f["derate_pct"] == pytest.approx(4.0, abs=1e-9)
    assert f["period_ns"] == pytest.approx(10.0)


def test_flow_figures_fail_on_disagreement_or_missing_report(tmp_path):
    work = _work(tmp_path)
    with pytest.raises(MeasureError, match="disagree"):
        flow_figures(work)
    (work / "timing_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="timing_fast.rpt is missing"):
        flow_figures(work)


def test_sdc_input_window_matches_the_own_rows():
    sdc = (ROOT / "flow" / "bf_encoder.sdc").read_text()
    delays = dict(re.findall(r"^set_input_delay -clock clk -(max|min) ([\d.]+) \$therm$", sdc, re.M))
    assert set(delays) == {"max", "min"}
    config = tomllib.loads((ROOT / "signoff" / "binflash.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["sr_window_max"]["max"] == float(delays["max"])
    assert rows["sr_window_min"]["min"] == float(delays["min"])
