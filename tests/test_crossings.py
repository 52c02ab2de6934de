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


# THE TREE THAT RAN
def entry(folder):
    return {"bench": "snm", "row": "hold_snm", "figure": "snm.snm_mv", "value": 212.5,
            "unit": "mV", "limit": "at least 150", "status": "met on the schematic",
            "sample": "7", "source": "schematic", "folder": folder, "process": "fs",
            "temp": 70.0, "vdd": 1.62, "vddm_hi": 1.62, "vddm_lo": 0.95}


def test_tree_record_read(tmp_path):
    path = write(tmp_path / "tree.txt", "commit a3b5bdc-dirty\ndate 2026-12-23\n")
    assert crossings.read_tree(path) == {"commit": "a3b5bdc-dirty", "date": "2026-12-23"}


def test_document_opens_with_both_runs_trees(tmp_path):
    output = tmp_path / "crossings.md"
    mode_change = {"errors": 0.0, "done": 1.0, "order": 0, "elapsed_s": 900.0, "size_mb": 4600.0,
                   "folder": "build/mode_change", "source": "extracted rk_slice",
                   "tree": {"commit": "1179391", "date": "2026-12-24"}}
    crossings.write_document([entry("build/crossings/snm+fs_hot+temp_70")], mode_change,
                             str(output), {"commit": "a3b5bdc-dirty", "date": "2026-12-23"})
    opening = " ".join(output.read_text().splitlines()[:5])
    assert "`make crossings` on commit a3b5bdc-dirty (2026-12-23)" in opening
    assert "`make mode-change` on commit 1179391 (2026-12-24)" in opening


def test_document_without_the_mode_change_says_so(tmp_path):
    output = tmp_path / "crossings.md"
    crossings.write_document([entry("build/crossings/snm+fs_hot+temp_70")], None, str(output),
                             {"commit": "a3b5bdc", "date": "2026-12-23"})
    opening = " ".join(output.read_text().splitlines()[:5])
    assert "`make crossings` on commit a3b5bdc (2026-12-23)" in opening
    assert "`make mode-change` has not run" in opening


def test_missing_tree_record_fails(tmp_path):
    with pytest.raises(crossings.GatherError, match="missing"):
        crossings.read_tree(str(tmp_path / "tree.txt"))


@pytest.mark.parametrize("text", [
    "",
    "commit \ndate 2026-12-23\n",
    "commit a3b5bdc\n",
    "commit a3b5bdc\ndate 23.12.2026\n",
    "commit a3b5bdc\ndate 2026-12-23\ndate 2026-12-24\n",
    "fatal: not a git repository\ndate 2026-12-23\n",
])
def test_garbled_tree_record_fails(tmp_path, text):
    with pytest.raises(crossings.GatherError, match="not a commit line"):
        crossings.read_tree(write(tmp_path / "tree.txt", text))


def test_mode_change_run_without_its_tree_record_fails(tmp_path):
    run = tmp_path / "mode_change" / "spec" / "mode_change" / "tt"
    run.mkdir(parents=True)
    write(run / "run.log", "errors = 0 (order 0)\ndone = 1\n"
          "Total elapsed time (seconds) = 900.1\nMaximum ngspice program size =   4600.0 MB\n")
    (tmp_path / "mode_change" / "netlists").mkdir()
    with pytest.raises(crossings.GatherError, match="tree.txt: missing"):
        crossings.gather_mode_change(str(tmp_path / "mode_change"))
    write(tmp_path / "mode_change" / "tree.txt", "commit 1179391\ndate 2026-12-24\n")
    found = crossings.gather_mode_change(str(tmp_path / "mode_change"))
    assert found["tree"] == {"commit": "1179391", "date": "2026-12-24"}
    assert found["errors"] == 0 and found["order"] == 0
