"""CPU time and peak memory per bench, from the ngspice logs of one signoff run.

A command bench's run keeps cost.txt (rawbit.cost) in place of one ngspice log."""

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


def table(costs):
    lines = ["| bench | runs | CPU, min | longest run, min | peak memory, GB |",
             "|---|---|---|---|---|"]
    for bench, (runs, analysis, longest, peak) in sorted(costs.items()):
        lines.append(f"| {bench} | {runs} | {analysis / 60:.1f} | {longest / 60:.1f} "
                     f"| {peak / 1000:.2f} |")
    total = sum(entry[1] for entry in costs.values())
    lines.append(f"| all | {sum(entry[0] for entry in costs.values())} | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m rawbit.runcost SIGNOFF_OUT_FOLDER")
    try:
        print(table(bench_costs(argv[1])))
    except CostError as error:
        raise SystemExit(f"runcost: {error}")


if __name__ == "__main__":
    main(sys.argv)
