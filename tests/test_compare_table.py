import shutil
from pathlib import Path

import pytest

from measure.compare_table import cell_views, run_views, section, table
from measure.errors import MeasureError
from measure.values_table import read_values

CASES = Path(__file__).parent / "cases"
RUN = CASES / "compare_run"


def test_preamplifiers_side_by_side_under_each_corner():
    lines = table(read_values(RUN / "spec" / "values.csv"), ["tt", "ff_hot"]).splitlines()
    assert lines[0] == "| figure | unit | tt bf_pre | tt bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |"
    assert lines[2] == "| kickback at T16, tap capacitor as drawn | mV | 0.116 | 1.53 | 0.183 | 2.91 |"
    assert lines[5] == "| differential gain, latch as load | V/V | 3.47 | 4.96 | 3.58 | 3.54 |"


def test_corner_order_follows_the_call():
    lines = table(read_values(RUN / "spec" / "values.csv"), ["ff_hot", "tt"]).splitlines()
    assert lines[2] == "| kickback at T16, tap capacitor as drawn | mV | 0.183 | 2.91 | 0.116 | 1.53 |"


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="no value of frc_kick_tap at ss_cold"):
        table(read_values(RUN / "spec" / "values.csv"), ["tt", "ss_cold"])


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    text = (RUN / "spec" / "values.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in text if not line.startswith("rpair_f3db,tt")) + "\n")
    with pytest.raises(MeasureError, match="no value of rpair_f3db at tt"):
        table(read_values(values), ["tt"])


def test_views_from_the_run():
    assert run_views(RUN, ["tt", "ff_hot"]) == {"bf_tap": "extracted", "bf_pre": "extracted",
                                                "bf_latch": "extracted"}
    assert cell_views(CASES / "compare_cells_schematic.spice") == {
        "bf_tap": "schematic", "bf_pre": "schematic", "bf_latch": "schematic"}


def test_mixed_views_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(CASES / "compare_cells_schematic.spice", run / "spec" / "compare_ac" / "ff_hot" / "cells.spice")
    with pytest.raises(MeasureError, match="more than one view"):
        run_views(run, ["tt", "ff_hot"])


def test_missing_cells_netlist_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "compare_kick" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        section(run, ["tt", "ff_hot"], "x", "y")


def test_cell_missing_from_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* bf_pre\n.subckt bf_pre A B\n.ends\n")
    with pytest.raises(MeasureError, match="no netlist of bf_tap"):
        cell_views(path)


def test_section_names_its_run_and_views():
    text = section(RUN, ["tt"], "Drawn leaves extracted", "signoff sim x --out y")
    assert text.startswith("## Drawn leaves extracted\n\n`signoff sim x --out y`\n\n"
                           "Views: bf_tap extracted, bf_pre extracted, bf_latch extracted")
