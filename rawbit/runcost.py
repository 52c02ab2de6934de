"""CPU time and peak memory per bench, from the ngspice logs of signoff runs.

Each signoff output folder gives its own benches (spec/) and the benches of every planted
fault (faults/NAME/run/spec/). A command bench's run keeps cost.txt (rawbit.cost) in place
of one ngspice log."""

import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = +([0-9.eE+-]+)", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)", re.MULTILINE)
PEAK = re.compile(r"^Maximum ngspice program size = +([0-9.eE+-]+) MB", re.MULTILINE)
COST_NAMES = ("cpu_s", "elapsed_s", "peak_mb")


class CostError(Exception):
    pass


def run_cost(path):
    """(analysis seconds, elapsed seconds, peak MB) of one ngspice log."""
    if not os.path.isfile(path):
        raise CostError(f"missing log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures = []
    for name, pattern in (("analysis time", ANALYSIS), ("elapsed time", ELAPSED),
                          ("program size", PEAK)):
        found = pattern.findall(text)
        if not found:
            raise CostError(f"{path}: no {name} line")
        # A deck that runs twice (alterparam, reset) logs each run; the last line holds
        # the totals.
        figures.append(float(found[-1]))
    return tuple(figures)


def command_cost(path):
    """(CPU seconds, elapsed seconds, peak MB) of a command bench's cost.txt."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"(\w+) = ([0-9.eE+-]+)", line.strip())
            if not match or match.group(1) not in COST_NAMES:
                raise CostError(f"{path}: unparsed line {line.strip()!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in COST_NAMES if name not in figures]
    if missing:
        raise CostError(f"{path}: no {', '.join(missing)}")
    return tuple(figures[name] for name in COST_NAMES)


def bench_costs(folder):
    """{bench: [runs, analysis s, longest elapsed s, peak MB]} under folder/spec."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise CostError(f"no spec folder in {folder}")
    costs = {}
    for bench in sorted(os.listdir(spec)):
        runs = os.path.join(spec, bench)
        if not os.path.isdir(runs):
            continue
        for run in sorted(os.listdir(runs)):
            if not os.path.isdir(os.path.join(runs, run)):
                continue
            cost = os.path.join(runs, run, "cost.txt")
            if os.path.isfile(cost):
                analysis, elapsed, peak = command_cost(cost)
            else:
                analysis, elapsed, peak = run_cost(os.path.join(runs, run, "run.log"))
            entry = costs.setdefault(bench, [0, 0.0, 0.0, 0.0])
            entry[0] += 1
            entry[1] += analysis
            entry[2] = max(entry[2], elapsed)
            entry[3] = max(entry[3], peak)
    if not costs:
        raise CostError(f"no bench runs under {spec}")
    return costs


def config_costs(folder):
    """[(part, costs)] of one signoff output folder: its own benches, then each fault's.

    A fault that ran no bench (an LVS or logic fault) gives a part with no costs."""
    parts = [("main", bench_costs(folder))]
    faults = os.path.join(folder, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            run = os.path.join(faults, fault, "run")
            if not os.path.isdir(run):
                continue
            # signoff runs the checks that the faults must fail once more on a clean copy
            part = f"clean copy, {fault[6:]}" if fault.startswith("clean-") else f"fault {fault}"
            if os.path.isdir(os.path.join(run, "spec")):
                parts.append((part, bench_costs(run)))
            else:
                parts.append((part, {}))
    return parts


def tables(configs):
    """One table over [(configuration, [(part, costs)])], with a total for each
    configuration and one for all."""
    lines = ["| configuration | part | bench | runs | CPU, min | longest run, min | peak memory, GB |",
             "|---|---|---|---|---|---|---|"]
    grand_runs, grand = 0, 0.0
    for config, parts in configs:
        config_runs, config_total = 0, 0.0
        for part, costs in parts:
            if not costs:
                lines.append(f"| {config} | {part} | no bench run | 0 | 0.0 | | |")
                continue
            for bench, (runs, analysis, longest, peak) in sorted(costs.items()):
                lines.append(f"| {config} | {part} | {bench} | {runs} | {analysis / 60:.1f} "
                             f"| {longest / 60:.1f} | {peak / 1000:.2f} |")
                config_runs += runs
                config_total += analysis
        lines.append(f"| {config} | all | | {config_runs} | {config_total / 60:.1f} | | |")
        grand_runs += config_runs
        grand += config_total
    if len(configs) > 1:
        lines.append(f"| all | | | {grand_runs} | {grand / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m rawbit.runcost SIGNOFF_OUT_FOLDER...")
    try:
        configs = [(os.path.basename(os.path.normpath(folder)), config_costs(folder))
                   for folder in argv[1:]]
        print(tables(configs))
    except CostError as error:
        raise SystemExit(f"runcost: {error}")


if __name__ == "__main__":
    main(sys.argv)
