import os
import shutil

import pytest

from rawbit.runcost import CostError, bench_costs, config_costs, run_cost, tables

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
    text = tables([("rawbit", [("main", bench_costs(str(tmp_path)))])])
    assert "| rawbit | main | macro_fast | 1 | 16.0 | 20.0 | 4.60 |" in text
    assert "| rawbit | all | | 1 | 16.0 | | |" in text
    assert "| all | | |" not in text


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


# COMMAND BENCHES
def make_command_run(root, bench, run, text):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("flow.setup_slack_slow_ns = 1.2\n")
    with open(os.path.join(folder, "cost.txt"), "w") as handle:
        handle.write(text)


def test_command_bench_cost_beside_ngspice_runs(tmp_path):
    make_run(tmp_path, "wm", "tt", 1.0, 2.0, 50.0)
    make_command_run(tmp_path, "model", "tt", "cpu_s = 120.0\nelapsed_s = 90.0\npeak_mb = 4100.0\n")
    make_command_run(tmp_path, "model", "ss_cold", "cpu_s = 60.0\nelapsed_s = 150.0\npeak_mb = 300.0\n")
    costs = bench_costs(str(tmp_path))
    assert costs["model"] == [2, 180.0, 150.0, 4100.0]
    assert costs["wm"] == [1, 1.0, 2.0, 50.0]


def test_command_cost_missing_figure_fails(tmp_path):
    make_command_run(tmp_path, "flow", "tt", "cpu_s = 10.0\nelapsed_s = 12.0\n")
    with pytest.raises(CostError, match="no peak_mb"):
        bench_costs(str(tmp_path))


def test_command_cost_garbled_line_fails(tmp_path):
    make_command_run(tmp_path, "flow", "tt", "cpu_s = ten\nelapsed_s = 12.0\npeak_mb = 1.0\n")
    with pytest.raises(CostError, match="unparsed"):
        bench_costs(str(tmp_path))


def test_cost_runner_keeps_status_and_writes_figures(tmp_path):
    import subprocess
    import sys
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    status = subprocess.call([sys.executable, "-m", "rawbit.cost", "sh", "-c",
                              "i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done; exit 3"],
                             env=env, cwd=os.path.dirname(os.path.dirname(__file__)))
    assert status == 3
    from rawbit.runcost import command_cost
    cpu, elapsed, peak = command_cost(str(tmp_path / "cost.txt"))
    assert 0 < cpu <= elapsed * 1.5 + 0.05
    assert peak > 0


def test_cost_runner_without_run_folder_fails(tmp_path):
    import subprocess
    import sys
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    status = subprocess.call([sys.executable, "-m", "rawbit.cost", "true"], env=env,
                             cwd=os.path.dirname(os.path.dirname(__file__)))
    assert status != 0


# CONFIGURATIONS AND FAULTS
def make_fault_run(root, fault, bench, run, analysis):
    make_run(os.path.join(root, "faults", fault, "run"), bench, run, analysis, analysis, 10.0)


def test_faults_are_parts_of_their_configuration(tmp_path):
    make_run(tmp_path, "wm", "tt", 60.0, 61.0, 50.0)
    make_fault_run(tmp_path, "vg_small", "access_fast", "tt", 120.0)
    make_fault_run(tmp_path, "vg_small", "access_fast", "ss_cold", 180.0)
    os.makedirs(tmp_path / "faults" / "label_swap" / "run")
    make_fault_run(tmp_path, "clean-spec", "access_fast", "tt", 100.0)
    parts = config_costs(str(tmp_path))
    assert [part for part, _ in parts] == ["main", "clean copy, spec", "fault label_swap",
                                           "fault vg_small"]
    assert parts[3][1]["access_fast"] == [2, 300.0, 180.0, 10.0]
    assert parts[2][1] == {}
    assert parts[1][1]["access_fast"] == [1, 100.0, 100.0, 10.0]


def test_totals_per_configuration_and_overall(tmp_path):
    rawbit = tmp_path / "rawbit"
    slice_ = tmp_path / "slice"
    make_run(rawbit, "macro_fast", "tt", 600.0, 600.0, 4400.0)
    make_fault_run(rawbit, "vg_small", "access_fast", "tt", 120.0)
    make_run(slice_, "column_low", "s1", 30.0, 30.0, 1700.0)
    os.makedirs(slice_ / "faults" / "label_swap" / "run")
    text = tables([("rawbit", config_costs(str(rawbit))), ("slice", config_costs(str(slice_)))])
    assert "| rawbit | fault vg_small | access_fast | 1 | 2.0 | 2.0 | 0.01 |" in text
    assert "| rawbit | all | | 2 | 12.0 | | |" in text
    assert "| slice | fault label_swap | no bench run | 0 | 0.0 | | |" in text
    assert "| slice | all | | 1 | 0.5 | | |" in text
    assert text.splitlines()[-1] == "| all | | | 3 | 12.5 | | |"


def test_crashed_fault_run_fails(tmp_path):
    make_run(tmp_path, "wm", "tt", 1.0, 1.0, 1.0)
    folder = tmp_path / "faults" / "vg_small" / "run" / "spec" / "access_fast" / "tt"
    os.makedirs(folder)
    shutil.copy(os.path.join(CASES, "ngspice_crashed.log"), folder / "run.log")
    with pytest.raises(CostError, match="no analysis time"):
        config_costs(str(tmp_path))


def test_main_needs_a_folder():
    from rawbit.runcost import main
    with pytest.raises(SystemExit, match="usage"):
        main(["runcost"])
