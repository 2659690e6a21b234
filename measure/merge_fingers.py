"""Merge the parallel fingers of a Magic-extracted cell into one device each.

Magic extracts every gate of a multi-finger transistor as a device of its own, and the
drawn dummies (every terminal on one rail) as devices too. Fingers with the same gate,
body, length and model between the same two nets (in either orientation) become one
device with their total width, their count as nf and their summed junction areas and
perimeters, as in the schematic; shorted dummies, which carry no current and no charge,
are left out. Every other line (the wiring capacitances) is kept as it is.
"""
import re
import sys
from pathlib import Path

from measure.errors import MeasureError

_PARAM = re.compile(r"^(\w+)=(\S+)$")
# SPICE scale suffixes; Magic writes a junction over 1000 um (or um2) as, say, ps=2.14206k
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SUMMED = ("w", "ad", "as", "pd", "ps")


def _number(text, fields):
    """A SPICE number with an optional scale suffix."""
    m = _NUMBER.match(text)
    if not m:
        raise MeasureError(f"unreadable number {text!r} in: {' '.join(fields)}")
    unit = m.group(2).lower() if m.group(2) else None
    return float(m.group(1)) * _SCALE[unit]


def _device(fields):
    """(d, g, s, b, model, {param: float}) of an extracted fet line, or None."""
    model = next((i for i, t in enumerate(fields) if "fet_01v8" in t and "=" not in t), None)
    if model != 5:
        return None
    params = {}
    for t in fields[6:]:
        m = _PARAM.match(t)
        if not m:
            raise MeasureError(f"unreadable parameter {t!r} in: {' '.join(fields)}")
        params[m.group(1).lower()] = _number(m.group(2), fields)
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"no {key}= in: {' '.join(fields)}")
    d, g, s, b = fields[1:5]
    return d, g, s, b, fields[5], params


def merge(text):
    """The netlist text with its fingers merged; returns (text, fets before, fets after)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, groups, order = [], {}, []
    before = 0
    for line in joined:
        f = line.split()
        dev = _device(f) if f and f[0][:1] in "Xx" else None
        if dev is None:
            if f and f[0].lower().startswith(".ends"):
                out.extend(_write(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        d, g, s, b, model, p = dev
        if d == g == s == b:
            continue
        if s < d:
            d, s = s, d
            p = dict(p, ad=p.get("as", 0.0), **{"as": p.get("ad", 0.0)},
                     pd=p.get("ps", 0.0), ps=p.get("pd", 0.0))
        key = (d, g, s, b, model, round(p["l"], 6))
        if key not in groups:
            groups[key] = {k: 0.0 for k in _SUMMED} | {"nf": 0}
            order.append(key)
        acc = groups[key]
        for k in _SUMMED:
            acc[k] += p.get(k, 0.0)
        acc["nf"] += int(p.get("nf", 1))
    if groups:
        raise MeasureError("devices after the last .ends")
    after = sum(1 for ln in out if ln[:1] in "Xx" and "fet_01v8" in ln)
    return "\n".join(out) + "\n", before, after


def _write(groups, order):
    lines = []
    for i, key in enumerate(order):
        d, g, s, b, model, l = key
        a = groups[key]
        lines.append(f"XF{i} {d} {g} {s} {b} {model} ad={a['ad']:.6g} pd={a['pd']:.6g} "
                     f"as={a['as']:.6g} ps={a['ps']:.6g} w={a['w']:.6g} l={l:.6g} nf={a['nf']}")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.merge_fingers EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    src = Path(argv[1])
    try:
        if not src.is_file():
            raise MeasureError(f"{src}: no such file")
        text, before, after = merge(src.read_text())
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"{src.name}: {before} extracted fets, {after} after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
