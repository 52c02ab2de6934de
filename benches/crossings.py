"""Gather the runs of `make crossings` and `make mode-change` into doc/crossings.md.

Usage: python3 benches/crossings.py CROSSINGS_DIR MODE_CHANGE_DIR OUTPUT
"""

import csv
import os
import re
import sys
import textwrap
import tomllib

CONFIGS = ["signoff/rawbit.toml", "signoff/slice.toml"]

BLOCKS = {
    "wm": "cell",
    "snm": "cell",
    "lvlup_hold": "level-up latch",
    "column_fast": "column, periphery, row decoder",
    "column_low": "column, periphery, row decoder",
}
BLOCK_ORDER = ["wm", "snm", "lvlup_hold", "column_fast", "column_low"]
# The deck parameter that sets VDDM; the cell benches have no logic rail
VDDM_PARAMETER = {"column_fast": "vddm_hi"}
NO_VDDL = {"wm", "snm"}


class GatherError(Exception):
    pass


def read_tree(path):
    """The commit and date of the tree that a make target ran, from its tree.txt."""
    if not os.path.isfile(path):
        raise GatherError(f"{path}: missing, so the tree that ran is unknown")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    found = dict(line.split(" ", 1) for line in lines if " " in line)
    if (len(lines) != 2 or set(found) != {"commit", "date"}
            or not re.fullmatch(r"[\w.+-]+", found["commit"])
            or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", found["date"])):
        raise GatherError(f"{path}: not a commit line and a date line")
    return found


def read_rows(config_paths):
    """Row name to (figure, about) from the configurations and what they include."""
    specs = []
    for config_path in config_paths:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
        specs += config.get("spec", [])
        if "include" in config:
            with open(config["include"], "rb") as handle:
                specs += tomllib.load(handle).get("spec", [])
    return {spec["name"]: (spec["figure"], spec["about"]) for spec in specs}


def read_table(path):
    """The rows of signoff's table.md, keyed by their 'about' text."""
    if not os.path.isfile(path):
        raise GatherError(f"{path}: missing")
    rows = {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst"):
        raise GatherError(f"{path}: not a signoff table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise GatherError(f"{path}: unreadable line {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        rows[about] = {"limit": limit, "unit": unit, "where": where, "status": status}
    return rows


def read_values(path):
    if not os.path.isfile(path):
        raise GatherError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise GatherError(f"{path}: unexpected columns {reader.fieldnames}")
        return list(reader)


def read_conditions(run_sp):
    """Process, temperature and supplies that signoff wrote into one run's deck."""
    with open(run_sp) as handle:
        text = handle.read()
    header = re.match(r"\* run at (\w+),", text)
    temp = re.search(r"^\.temp (\S+)$", text, re.M)
    params = dict(re.findall(r"^\.param (vdd|vddm_hi|vddm_lo)=(\S+)$", text, re.M))
    if not header or not temp or len(params) != 3:
        raise GatherError(f"{run_sp}: corner header, .temp or supply parameters missing")
    return {"process": header.group(1), "temp": float(temp.group(1)),
            **{name: float(value) for name, value in params.items()}}


def read_source(folder):
    """Schematic, or which cells signoff took from an extracted layout in this run."""
    netlists = os.path.join(folder, "netlists")
    if not os.path.isdir(netlists):
        raise GatherError(f"{netlists}: missing")
    extracted = sorted(entry[:-len(".spice")] for entry in os.listdir(netlists)
                       if entry.endswith(".spice") and not entry.endswith(".schematic.spice"))
    return "schematic" if not extracted else "extracted " + ", ".join(extracted)


def gather_run(folder, rows_by_name):
    name = os.path.basename(folder)
    bench = name.split("+")[0]
    if bench not in BLOCKS:
        raise GatherError(f"{folder}: unknown bench {bench}")
    spec = os.path.join(folder, "spec")
    table = read_table(os.path.join(spec, "table.md"))
    values = read_values(os.path.join(spec, "values.csv"))
    runs = sorted(os.listdir(os.path.join(spec, bench))) if os.path.isdir(
        os.path.join(spec, bench)) else []
    if not runs:
        raise GatherError(f"{folder}: no run of {bench}")
    # one crossing a folder: every sample's deck at the same conditions
    found = [read_conditions(os.path.join(spec, bench, run, "run.sp")) for run in runs]
    conditions = found[0]
    if any(other != conditions for other in found[1:]):
        raise GatherError(f"{folder}: runs at more than one crossing")

    source = read_source(folder)
    entries = []
    for row in dict.fromkeys(value["row"] for value in values):
        if row not in rows_by_name:
            raise GatherError(f"{folder}: row {row} is in no configuration")
        figure, about = rows_by_name[row]
        if about not in table:
            raise GatherError(f"{folder}: row {row} is missing from table.md")
        judged = table[about]
        worst = [value for value in values
                 if value["row"] == row and value["where"] == judged["where"]]
        if len(worst) != 1:
            raise GatherError(f"{folder}: no single value of {row} at {judged['where']}")
        sample = re.search(r"sample (\d+)$", judged["where"])
        entries.append({
            "bench": bench,
            "row": row,
            "figure": figure,
            "value": float(worst[0]["value"]),
            "unit": judged["unit"],
            "limit": judged["limit"],
            "status": judged["status"],
            "sample": sample.group(1) if sample else None,
            "source": source,
            "folder": folder,
            **conditions,
        })
    if not entries:
        raise GatherError(f"{folder}: no row was judged")
    return entries


def gather_crossings(directory, rows_by_name):
    if not os.path.isdir(directory):
        raise GatherError(f"{directory}: missing, run make crossings")
    folders = sorted(os.path.join(directory, entry) for entry in os.listdir(directory)
                     if os.path.isdir(os.path.join(directory, entry)))
    statuses = [entry for entry in os.listdir(directory) if entry.endswith(".status")]
    if not folders or len(statuses) != len(folders):
        raise GatherError(f"{directory}: {len(folders)} run folders, {len(statuses)} runs started")
    entries = []
    for folder in folders:
        entries += gather_run(folder, rows_by_name)
    return entries


def gather_mode_change(directory):
    """The mode-change run's figures, or None where it was not run."""
    log = os.path.join(directory, "spec", "mode_change", "tt", "run.log")
    if not os.path.isdir(directory):
        return None
    if not os.path.isfile(log):
        raise GatherError(f"{log}: missing")
    with open(log) as handle:
        text = handle.read()
    found = {}
    for figure in ("errors", "done"):
        match = re.search(rf"^{figure}\s+=\s+(\S+)", text, re.M)
        if not match:
            raise GatherError(f"{log}: no {figure}")
        found[figure] = float(match.group(1))
    order = re.search(r"^errors = \d+ \(order (\d)\)", text, re.M)
    elapsed = re.search(r"^Total elapsed time \(seconds\) = (\S+)", text, re.M)
    size = re.search(r"^Maximum ngspice program size =\s+(\S+) MB", text, re.M)
    if not order or not elapsed or not size:
        raise GatherError(f"{log}: checker line, elapsed time or program size missing")
    found.update(order=int(order.group(1)), elapsed_s=float(elapsed.group(1)),
                 size_mb=float(size.group(1)), folder=directory,
                 source=read_source(directory), tree=read_tree(os.path.join(directory, "tree.txt")))
    return found


def number(value):
    return f"{value:.4g}"


def write_document(entries, mode_change, output, tree):
    entries.sort(key=lambda entry: (BLOCK_ORDER.index(entry["bench"]), entry["process"],
                                    entry["temp"], entry[VDDM_PARAMETER.get(entry["bench"],
                                                                            "vddm_lo")],
                                    entry["vdd"], entry["row"]))
    missed = [entry for entry in entries if not entry["status"].startswith("met")]
    runs = len({entry["folder"] for entry in entries})
    ran = f"`make crossings` on commit {tree['commit']} ({tree['date']})"
    if mode_change is None:
        ran += " (`make mode-change` has not run in this build)"
    else:
        ran += (f" and `make mode-change` on commit {mode_change['tree']['commit']}"
                f" ({mode_change['tree']['date']})")
    lines = [
        "# Crossings",
        "",
        *textwrap.wrap(f"Generated by benches/crossings.py from the runs of {ran}; edit those, "
                       "not this file.", 88, break_on_hyphens=False, break_long_words=False),
        "",
        "We ran each block's shortest bench once at the crossings that the specification's",
        "ranges allow: every process corner at 0 and 70 C, and each mode at both ends of its",
        "VDDM range (fast 1.62 and 1.98 V, low 0.95 and 1.05 V) with VDDL at 1.62 and 1.98 V.",
        "The cell benches run at VDDM 0.95 V by their rows, so only process and temperature",
        "move there, and each figure is the lowest of the rows' 30 fixed-seed mismatch",
        "samples. The level-up latch's hold bench takes its VDDM from vddm_lo, which is set to",
        "both modes' ends. The column benches run without mismatch. The limit and the",
        "verdict are signoff's for that row. Each value names its source: schematic, or the",
        "cell that the run took from its extracted layout (the drawn column slice), the",
        "rest being schematic. The macro has no kit resistor or capacitor (its wire loads",
        "are plain capacitors), so the crossing of passives against transistors has",
        "nothing to move.",
        "",
        f"{runs} runs gave {len(entries)} figures, of which {len(missed)} missed their row.",
        "",
    ]
    if missed:
        lines += ["Missed:", ""]
        lines += [f"- {entry['row']} at {entry['process']}, {number(entry['temp'])} C: "
                  f"{number(entry['value'])} {entry['unit']} ({entry['limit']})"
                  for entry in missed]
        lines.append("")
    lines += [
        "| block | bench | process | temperature (C) | VDDM (V) | VDDL (V) | figure | value "
        "| limit | met | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        bench = entry["bench"]
        vddm = entry[VDDM_PARAMETER.get(bench, "vddm_lo")]
        vddl = "-" if bench in NO_VDDL else number(entry["vdd"])
        value = f"{number(entry['value'])} {entry['unit']}, {entry['source']}"
        if entry["sample"]:
            value += f", sample {entry['sample']}"
        met = "yes" if entry["status"].startswith("met") else f"no: {entry['status']}"
        lines.append(f"| {BLOCKS[bench]} | {bench} | {entry['process']} | "
                     f"{number(entry['temp'])} | {number(vddm)} | {vddl} | {entry['figure']} | "
                     f"{value} | {entry['limit']} {entry['unit']} | {met} | {entry['folder']} |")

    lines += ["", "## Mode change", ""]
    if mode_change is None:
        lines.append("The mode-change bench has not been run in this build (`make mode-change`).")
    else:
        lines += [
            "The whole macro under the controller, through d_cosim, at tt: fast-mode writes of",
            "every word at VDDM 1.8 V, the mode set low, VDDM lowered to 1.0 V while the",
            "controller idles, low-mode reads of every word, VDDM raised to 1.8 V, the mode set",
            "fast, and fast-mode reads of every word. The checker counts a bit error for a wrong",
            "DO, SQ1 or SQ0 line, 16 for a read missing or made at the other mode's VDDM, and 16",
            "if VDDM left the fast range while the controller was still in the fast mode",
            f"(order). Source: {mode_change['source']}.",
            "",
            "| corner | errors | reads done | order broken | elapsed (s) | memory (MB) | run |",
            "|---|---|---|---|---|---|---|",
            f"| tt | {number(mode_change['errors'])} | "
            f"{'yes' if mode_change['done'] > 0.5 else 'no'} | "
            f"{'yes' if mode_change['order'] else 'no'} | {mode_change['elapsed_s']:.0f} | "
            f"{mode_change['size_mb']:.0f} | {mode_change['folder']} |",
        ]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    crossings, mode_change, output = argv[1:]
    try:
        rows_by_name = read_rows(CONFIGS)
        entries = gather_crossings(crossings, rows_by_name)
        tree = read_tree(os.path.join(crossings, "tree.txt"))
        found = gather_mode_change(mode_change)
    except (GatherError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    write_document(entries, found, output, tree)
    print(f"crossings.py: {len(entries)} figures into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
