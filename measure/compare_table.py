"""A Markdown table of bf_pre against the reference pair bf_rpair from a `make compare` run."""
import re
import sys
from pathlib import Path

from measure.errors import MeasureError
from measure.values_table import read_values, split_where

PREAMPS = (("frc", "bf_pre"), ("rpair", "bf_rpair"))
QUANTITIES = (
    ("kick_tap", "kickback at T16, tap capacitor as drawn"),
    ("kick_nocap", "kickback at T16, no tap capacitor"),
    ("kick_vin", "kickback at VIN, 50 ohm source"),
    ("gain", "differential gain, latch as load"),
    ("f3db", "-3 dB bandwidth"),
    ("gbw", "gain x bandwidth"),
    ("idd", "preamplifier supply current"),
    ("vout_cm", "output common mode"),
)
BENCHES = ("compare_kick", "compare_ac")
DRAWN = ("bf_tap", "bf_pre", "bf_latch")


def cell_views(cells_spice):
    """View of each drawn leaf in a run's cells.spice: 'extracted' or 'schematic'."""
    path = Path(cells_spice)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    views = {}
    for cell in DRAWN:
        if re.search(rf"^\* {cell}, extracted by ", text, re.M):
            views[cell] = "extracted"
        elif re.search(rf"^\.subckt {cell}\s", text, re.M | re.I):
            views[cell] = "schematic"
        else:
            raise MeasureError(f"{path}: no netlist of {cell}")
    return views


def run_views(run_dir, corners):
    """One view per drawn leaf over every bench and corner of the run."""
    seen = {}
    for bench in BENCHES:
        for corner in corners:
            for cell, view in cell_views(Path(run_dir) / "spec" / bench / corner / "cells.spice").items():
                seen.setdefault(cell, set()).add(view)
    mixed = [cell for cell, views in seen.items() if len(views) > 1]
    if mixed:
        raise MeasureError(f"{run_dir}: {', '.join(mixed)} simulated in more than one view")
    return {cell: views.pop() for cell, views in seen.items()}


def table(records, corners):
    values = {}
    units = {}
    for row, where, value, unit, _ in records:
        corner, stat = split_where(where)
        if stat:
            raise MeasureError(f"row {row} at {where}: a statistic, not one run")
        if (row, corner) in values:
            raise MeasureError(f"row {row} at {corner}: more than one value")
        values[(row, corner)] = value
        units[row] = unit
    head = "| figure | unit | " + " | ".join(f"{c} {name}" for c in corners for _, name in PREAMPS) + " |"
    lines = [head, "|---|---|" + "---:|" * (len(corners) * len(PREAMPS))]
    for quantity, label in QUANTITIES:
        cells = []
        unit = None
        for corner in corners:
            for prefix, _ in PREAMPS:
                row = f"{prefix}_{quantity}"
                if (row, corner) not in values:
                    raise MeasureError(f"no value of {row} at {corner}")
                if unit is not None and units[row] != unit:
                    raise MeasureError(f"{row}: unit {units[row]}, expected {unit}")
                unit = units[row]
                cells.append(f"{values[(row, corner)]:.3g}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def section(run_dir, corners, title, command):
    records = read_values(Path(run_dir) / "spec" / "values.csv")
    views = run_views(run_dir, corners)
    shown = ", ".join(f"{cell} {views[cell]}" for cell in DRAWN)
    return (f"## {title}\n\n`{command}`\n\nViews: {shown} (read from each run's cells.spice); "
            f"bf_rpair and the ladder with no tap capacitor are hand-written SPICE.\n\n"
            + table(records, corners))


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m measure.compare_table RUN_DIR CORNER[,CORNER...] TITLE COMMAND",
              file=sys.stderr)
        return 2
    try:
        sys.stdout.write(section(argv[1], argv[2].split(","), argv[3], argv[4]) + "\n")
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
