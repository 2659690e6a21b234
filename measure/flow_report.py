import json
import re
from pathlib import Path

from .errors import MeasureError

CORNERS = ("slow", "fast")
TIMING_KEYS = ("period_ns", "setup_slack_ns", "hold_slack_ns", "late_delay_ns",
               "late_delay_plain_ns", "early_delay_ns", "early_delay_plain_ns",
               "antenna_violations")
DESIGN = Path("results/sky130hd/bf_encoder/base")
ROUTE_JSON = Path("logs/sky130hd/bf_encoder/base/5_2_route.json")
ROUTE_DRC = Path("reports/sky130hd/bf_encoder/base/5_route_drc.rpt")
DRC_METRIC = "detailedroute__route__drc_errors"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_timing(text: str, corner: str) -> dict:
    """Figures of one corner's report from flow/report.tcl; every line must parse."""
    seen = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise MeasureError(f"{corner} report, line {n} unparsed: {line!r}")
        name, value = m.groups()
        if name in seen:
            raise MeasureError(f"{corner} report: '{name}' given twice")
        seen[name] = value
    if seen.get("corner") != corner:
        raise MeasureError(f"report is for corner {seen.get('corner')!r}, not {corner!r}")
    out = {}
    for key in TIMING_KEYS:
        if key not in seen:
            raise MeasureError(f"{corner} report has no {key}")
        if not re.fullmatch(_NUMBER, seen[key]):
            raise MeasureError(f"{corner} report: {key} = {seen[key]!r} is not a number")
        out[key] = float(seen[key])
    for key in ("late_delay_plain_ns", "early_delay_plain_ns"):
        if out[key] <= 0:
            raise MeasureError(f"{corner} report: {key} = {out[key]} is no path delay")
    return out


def derate_pct(t: dict) -> float:
    """Derate applied, in %: the lesser of the late and early data-delay ratios."""
    late = (t["late_delay_ns"] / t["late_delay_plain_ns"] - 1.0) * 100.0
    early = (1.0 - t["early_delay_ns"] / t["early_delay_plain_ns"]) * 100.0
    return min(late, early)


def route_drc(metrics_text: str, report_text: str) -> int:
    """Detailed routing's last DRC count; its marker report must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as exc:
        raise MeasureError(f"route metrics unreadable: {exc}") from exc
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise MeasureError(f"route metrics have no count {DRC_METRIC}")
    markers = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if markers != count:
        raise MeasureError(f"route DRC: metrics say {count}, the marker report lists {markers}")
    return count


def _read(path: Path) -> str:
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def flow_figures(work) -> dict:
    """The encoder_flow figures from a finished run of flow/run.sh in work."""
    work = Path(work)
    timing = {c: parse_timing(_read(work / f"timing_{c}.rpt"), c) for c in CORNERS}
    for c in CORNERS:
        if not float(timing[c]["antenna_violations"]).is_integer():
            raise MeasureError(f"{c} report: antenna count {timing[c]['antenna_violations']}")
    antennas = {int(timing[c]["antenna_violations"]) for c in CORNERS}
    periods = {timing[c]["period_ns"] for c in CORNERS}
    if len(antennas) != 1 or len(periods) != 1:
        raise MeasureError(f"the corners' reports disagree on the design: antennas {antennas}, "
                           f"periods {periods}")
    drc = route_drc(_read(work / ROUTE_JSON), _read(work / ROUTE_DRC))
    return {
        "route_violations": drc + antennas.pop(),
        "setup_slack_slow_ns": timing["slow"]["setup_slack_ns"],
        "hold_slack_slow_ns": timing["slow"]["hold_slack_ns"],
        "setup_slack_fast_ns": timing["fast"]["setup_slack_ns"],
        "hold_slack_fast_ns": timing["fast"]["hold_slack_ns"],
        "derate_pct": min(derate_pct(timing[c]) for c in CORNERS),
        "period_ns": periods.pop(),
    }
