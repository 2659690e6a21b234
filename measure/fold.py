"""Fold ratio of bf_pre from operating-point drain currents."""
import math
import re

from .errors import MeasureError

ROLES = ("M1", "M2", "M7")      # fold sources on A and AB, tail
_LINE = re.compile(r"^FOLD (\S+) (M1|M2|M7) (\S+)\s*$")


def fold_ratios(log: str, slices) -> dict:
    """{slice: the lesser fold source's current over the tail's} from lines
    'FOLD slice role id', one per device piece; pieces add by magnitude, since an
    extracted piece may name its source the drain."""
    cur = {s: {r: 0.0 for r in ROLES} for s in slices}
    seen = {s: set() for s in slices}
    for ln in log.splitlines():
        m = _LINE.match(ln.strip())
        if not m or m.group(1) not in cur:
            continue
        try:
            i = float(m.group(3))
        except ValueError:
            raise MeasureError(f"unreadable drain current in '{ln.strip()}'") from None
        if not math.isfinite(i):
            raise MeasureError(f"drain current not finite in '{ln.strip()}'")
        cur[m.group(1)][m.group(2)] += abs(i)
        seen[m.group(1)].add(m.group(2))
    out = {}
    for s in slices:
        missing = [r for r in ROLES if r not in seen[s]]
        if missing:
            raise MeasureError(f"{s}: no drain current of {', '.join(missing)}")
        if cur[s]["M7"] <= 0:
            raise MeasureError(f"{s}: the tail carries no current")
        out[s] = min(cur[s]["M1"], cur[s]["M2"]) / cur[s]["M7"]
    return out


def degenerated(gm, gmb, gds, r_s):
    """(transconductance, output resistance) of a source with r_s in its source lead:
    gm / (1 + (gm + gmb + gds) r_s) and ro (1 + (gm + gmb) r_s) + r_s."""
    if gm <= 0 or gds <= 0 or r_s < 0 or gmb < 0:
        raise MeasureError(f"degenerated source: gm {gm:.3g}, gmb {gmb:.3g}, gds {gds:.3g}, "
                           f"r_s {r_s:.3g} out of range")
    ro = 1 / gds
    return gm / (1 + (gm + gmb + gds) * r_s), ro * (1 + (gm + gmb) * r_s) + r_s
