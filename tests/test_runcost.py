import os
import shutil

import pytest

from rawbit.runcost import CostError, bench_costs, run_cost, table

CASES = os.path.join(os.path.dirname(__file__), "cases", "runcost_log")


def make_run(root, bench, run, analysis, elapsed, peak):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"Total analysis time (seconds) = {analysis}\n")
        handle.write(f"Total elapsed time (seconds) = {elapsed} \n")
        handle.write(f"Maximum ngspice program size =   {peak} MB.\n")


# KNOWN ANSWERS
def test_log_of_a_whole_macro_run():
    assert run_cost(os.path.join(CASES, "ngspice_end.log")) == (936.803, 956.120, 4570.598)


def test_runs_add_up_and_the_worst_is_kept_in_both_orders(tmp_path):
    make_run(tmp_path, "wm", "tt", 1.5, 2.0, 50.0)
    make_run(tmp_path, "wm", "ss_cold", 3.0, 4.0, 40.0)
    make_run(tmp_path, "snm", "a", 2.0, 9.0, 30.0)
    make_run(tmp_path, "snm", "b", 2.0, 3.0, 60.0)
    costs = bench_costs(str(tmp_path))
    assert costs["wm"] == [2, 4.5, 4.0, 50.0]
    assert costs["snm"] == [2, 4.0, 9.0, 60.0]


def test_table_in_minutes_and_gigabytes(tmp_path):
    make_run(tmp_path, "macro_fast", "tt", 960.0, 1200.0, 4600.0)
    text = table(bench_costs(str(tmp_path)))
    assert "| macro_fast | 1 | 16.0 | 20.0 | 4.60 |" in text
    assert "| all | 1 | 16.0 | | |" in text


# MISSING OR GARBLED INPUT
def test_crashed_run_fails():
    with pytest.raises(CostError, match="no analysis time"):
        run_cost(os.path.join(CASES, "ngspice_crashed.log"))


def test_missing_log_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "wm" / "tt")
    with pytest.raises(CostError, match="missing log"):
        bench_costs(str(tmp_path))


def test_crashed_run_among_good_ones_fails(tmp_path):
    make_run(tmp_path, "wm", "tt", 1.0, 1.0, 1.0)
    folder = tmp_path / "spec" / "wm" / "ss_cold"
    os.makedirs(folder)
    shutil.copy(os.path.join(CASES, "ngspice_crashed.log"), folder / "run.log")
    with pytest.raises(CostError):
        bench_costs(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(CostError, match="no spec folder"):
        bench_costs(str(tmp_path))
