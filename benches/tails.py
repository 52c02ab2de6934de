"""Gather the runs of `make tails` into doc/tails.md (of `make tails-fill` into doc/tails-fill.md).

Usage: python3 benches/tails.py TAILS_DIR OUTPUT [EXPECTED_RUN ...]

An expected run with no status file in TAILS_DIR is listed as not run.
"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from crossings import GatherError, read_tree  # noqa: E402

BENCHES = {
    "read_tail_low_full": "read, low mode, VDDM 0.95 V, limit 100 ns",
    "read_tail_fast_full": "read, fast mode, VDDM 1.62 V, limit 5 ns",
    "write_tail_full": "write, VDDM 0.95 V",
    "hold_tail_full": "hold, VDDM 0.95 V",
}
# The figures of each tail: a suffix, its words, and the name of its trial count
TAILS = {
    "read_tail_low_full": [("", "both stacks of a bit", "bits")],
    "read_tail_fast_full": [("", "both stacks of a bit", "bits")],
    "write_tail_full": [("", "either direction", "cells")],
    "hold_tail_full": [("", "hold", "cells"), ("_write_bias", "under the column-write bias", "cells")],
}


def parse_summary(text, bench):
    """Figures of the line `BENCH WHERE: name=value, ...` that signoff sim prints."""
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (.+?): (.*)$", line)
        if not match:
            continue
        figures = {}
        for field in match.group(2).split(", "):
            field = re.sub(r" and \d+ more$", "", field)
            if "=" not in field:
                raise GatherError(f"{bench}: unparsed field {field!r}")
            name, value = field.split("=", 1)
            try:
                figures[name] = float(value)
            except ValueError:
                raise GatherError(f"{bench}: unparsed value {field!r}")
        return match.group(1), figures
    return None, None


def scale_counts(figures, suffix, trials_name):
    """(scale, failures, trials) of each scale that the run printed, lowest scale first."""
    counts = []
    for name, failures in figures.items():
        match = re.fullmatch(rf"failures{re.escape(suffix)}_s([0-9p.]+)", name)
        if not match:
            continue
        key = match.group(1)
        trials = figures.get(f"{trials_name}{suffix}_s{key}")
        if trials is None:
            raise GatherError(f"no {trials_name}{suffix}_s{key} beside {name}")
        counts.append((float(key.replace("p", ".")), int(failures), int(trials)))
    return sorted(counts)


def read_run(folder, name):
    status_path = os.path.join(folder, f"{name}.status")
    log_path = os.path.join(folder, f"{name}.log")
    with open(status_path) as handle:
        status = handle.read().strip()
    if not re.fullmatch(r"\d+", status):
        raise GatherError(f"{status_path}: not an exit status")
    bench = name.split("+")[0]
    if bench not in BENCHES:
        raise GatherError(f"{name}: no bench {bench} in the tails")
    if not os.path.isfile(log_path):
        raise GatherError(f"{log_path}: missing")
    with open(log_path) as handle:
        text = handle.read()
    where, figures = parse_summary(text, bench)
    run = {"name": name, "bench": bench, "status": int(status), "where": where, "tails": []}
    if figures is None:
        if int(status) == 0:
            raise GatherError(f"{log_path}: exit 0 but no figures")
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        causes = [line for line in lines if re.search(r"error|fail|not measured|exit code|time-out", line, re.IGNORECASE)]
        run["error"] = (causes or lines or ["no output"])[0]
        return run
    for suffix, words, trials_name in TAILS[bench]:
        if f"sigma{suffix}" not in figures:
            raise GatherError(f"{log_path}: no sigma{suffix}")
        run["tails"].append({"words": words, "sigma": figures[f"sigma{suffix}"],
                             "bound": figures.get(f"bound{suffix}", 0) == 1,
                             "log10_p": figures.get(f"log10_p_fail{suffix}"),
                             "counts": scale_counts(figures, suffix, trials_name)})
    return run


def document(folder, expected=()):
    tree = read_tree(os.path.join(folder, "tree.txt"))
    names = sorted(entry[:-len(".status")] for entry in os.listdir(folder) if entry.endswith(".status"))
    if not names:
        raise GatherError(f"{folder}: no runs")
    missing = sorted(set(expected) - set(names))
    runs = [read_run(folder, name) for name in names]
    order = list(BENCHES)
    runs.sort(key=lambda run: (order.index(run["bench"]), run["name"]))
    lines = ["# Failure tails", "",
             "The long sweeps of the read, write and hold tail benches "
             f"(`make {os.path.basename(os.path.normpath(folder))}`), one signoff "
             f"run per bench and corner, on the tree of commit {tree['commit']} ({tree['date']}). "
             "Each figure is the equivalent sigma of one bit (read) or one cell (write, hold) from "
             "the scaled-sigma fit of the failure counts at each mismatch scale; schematic leaves, "
             "with the extracted slice's bit line in the read benches. A failed run is listed with "
             "its last line. Generated by benches/tails.py; edit the script, not this file.", "",
             "| bench | run | tail | sigma | log10 P | failures at each scale |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        if "error" in run:
            lines.append(f"| {BENCHES[run['bench']]} | {run['name']} | - | failed (exit "
                         f"{run['status']}) | - | {run['error'].replace('|', '/')} |")
            continue
        for tail in run["tails"]:
            sigma = f"at least {tail['sigma']:.2f} (bound)" if tail["bound"] else f"{tail['sigma']:.2f}"
            log_p = "-" if tail["log10_p"] is None else f"{tail['log10_p']:.1f}"
            counts = ", ".join(f"{failures}/{trials} at {scale:g}" for scale, failures, trials in tail["counts"])
            lines.append(f"| {BENCHES[run['bench']]} | {run['where']} | {tail['words']} | {sigma} | "
                         f"{log_p} | {counts} |")
    for name in missing:
        bench = name.split("+")[0]
        if bench not in BENCHES:
            raise GatherError(f"{name}: no bench {bench} in the tails")
        lines.append(f"| {BENCHES[bench]} | {name} | - | not run | - | - |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        text = document(argv[0], argv[2:])
    except (GatherError, OSError) as error:
        print(f"tails: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
