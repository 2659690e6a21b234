"""A Markdown table of rows against corners from signoff's spec/values.csv."""
import csv
import sys
from pathlib import Path

from measure.errors import MeasureError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MeasureError(f"{path}: header {reader.fieldnames}, expected {list(COLUMNS)}")
        records = []
        for n, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{n}: value {rec['value']!r} is not a number") from None
            records.append((rec["row"], rec["where"], value, rec["unit"], rec["netlist"]))
    if not records:
        raise MeasureError(f"{path}: no values")
    return records


def split_where(where):
    """(corner, statistic) of a values.csv 'where': 'tt', 'tt sample 3' or 'tt, sigma of 30 samples'."""
    corner, _, stat = where.partition(",")
    corner = corner.split()[0] if corner.split() else ""
    return corner, stat.strip()


def table(records, corners):
    cells = {}
    stats = {}
    units = {}
    views = {}
    for row, where, value, unit, netlist in records:
        corner, stat = split_where(where)
        cells.setdefault((row, corner), []).append(value)
        if stat:
            stats[(row, corner)] = stat
        units[row] = unit
        views.setdefault(row, set()).add(netlist)
    rows = list(dict.fromkeys(r[0] for r in records))
    lines = ["| row | unit | " + " | ".join(corners) + " | view |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        shown = []
        for corner in corners:
            vals = cells.get((row, corner))
            if not vals:
                shown.append("-")
            elif len(vals) == 1:
                stat = stats.get((row, corner))
                shown.append(f"{vals[0]:.4g}" + (f" ({stat})" if stat else ""))
            else:
                shown.append(f"{min(vals):.4g} .. {max(vals):.4g} ({len(vals)})")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(shown)
                     + f" | {', '.join(sorted(views[row]))} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.values_table VALUES.csv CORNER[,CORNER...]", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(read_values(argv[1]), argv[2].split(",")))
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
