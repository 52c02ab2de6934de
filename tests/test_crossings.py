import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "benches", "crossings.py"))
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

DECK = """* run at ss, 1.62 V, 70 C
.option seed=1 klu bypass=1
.temp 70
.param vdd=1.98
.param vddm_hi=1.62
.param vddm_lo=0.95
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, low mode, one column | at most 100 | 18.8 | ns | ss_cold vdd=1.98 | 18.8 | 18.8 | met on the schematic |
"""


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# KNOWN ANSWERS
def test_conditions_come_from_the_deck_not_the_corner_name(tmp_path):
    found = crossings.read_conditions(write(tmp_path / "run.sp", DECK))
    assert found == {"process": "ss", "temp": 70.0, "vdd": 1.98, "vddm_hi": 1.62,
                     "vddm_lo": 0.95}


def test_table_row_keyed_by_its_about_text(tmp_path):
    rows = crossings.read_table(write(tmp_path / "table.md", TABLE))
    row = rows["Read access, low mode, one column"]
    assert row["limit"] == "at most 100"
    assert row["where"] == "ss_cold vdd=1.98"
    assert row["status"].startswith("met")


# MISSING OR GARBLED INPUT
def test_deck_without_temperature_fails(tmp_path):
    deck = DECK.replace(".temp 70\n", "")
    with pytest.raises(crossings.GatherError, match="temp"):
        crossings.read_conditions(write(tmp_path / "run.sp", deck))


def test_table_with_a_short_line_fails(tmp_path):
    table = TABLE + "| Read access | at most 5 | 1.2 |\n"
    with pytest.raises(crossings.GatherError, match="unreadable"):
        crossings.read_table(write(tmp_path / "table.md", table))


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.GatherError, match="missing"):
        crossings.read_table(str(tmp_path / "table.md"))


def test_values_with_other_columns_fail(tmp_path):
    with pytest.raises(crossings.GatherError, match="unexpected columns"):
        crossings.read_values(write(tmp_path / "values.csv", "row,value\nwm,1\n"))


def test_missing_crossings_folder_fails(tmp_path):
    with pytest.raises(crossings.GatherError, match="make crossings"):
        crossings.gather_crossings(str(tmp_path / "none"), {})
