"""Array yield per mode, supply and corner from the measured failure tails of doc/tails.md
and doc/tails-fill.md.

    python3 -m rawbit.tailyield RECORD [RECORD ...] doc/yield.md

Each tail's failure counts are fitted again by scaled-sigma sampling (rawbit.sss) and must
give the sigma and log10 P that the record prints; the mechanisms of a bit are combined
by rawbit.model (log10_p_bit, log10_array_loss). Only the supplies that the records hold
are reported: nothing is extrapolated to another VDDM. A tail that two records both hold
is an error.
"""

import math
import re
import sys

from rawbit import sss
from rawbit.model import (ARRAY_BITS, BIT_MECHANISMS, ModelError, log10_array_loss, log10_p_bit,
                          log10_tail, setting_mechanism)

TARGET_YIELD = 0.999
# The specification's VDDM range of each mode
MODE_RANGE_V = {"fast": (1.62, 1.98), "low": (0.95, 1.05)}
# The words of doc/tails.md's tail column, and the mechanism each one measures
TAIL_WORDS = {"both stacks of a bit": "read", "either direction": "write", "hold": "hold",
              "under the column-write bias": "hold_write_bias"}
# The mechanisms that a bench's run carries, for a run that failed or did not run
BENCH_MECHANISMS = {"read": ("read",), "write": ("write",), "hold": ("hold", "hold_write_bias")}
MECHANISM_WORDS = {"read": "read", "write": "write", "hold": "hold",
                   "hold_write_bias": "hold under the column-write bias"}
HEADER = "| bench | run | tail | sigma | log10 P | failures at each scale |"
SEPARATOR = "|---|---|---|---|---|---|"
SUPPLY_SETTINGS = ("vddm_lo", "vddm_hi")
# A refit's sigma against the record's two decimals, and log10 P against its one
SIGMA_ROUNDING = 0.0051
LOG10_ROUNDING = 0.051


class YieldError(Exception):
    pass


# READING THE RECORD
def parse_bench(text, where):
    """'read, low mode, VDDM 0.95 V, limit 100 ns' or 'write, VDDM 0.95 V':
    (kind, mode or None, VDDM)."""
    match = re.fullmatch(r"read, (fast|low) mode, VDDM ([0-9.]+) V, limit [0-9.]+ ns", text)
    if match:
        return "read", match.group(1), float(match.group(2))
    match = re.fullmatch(r"(write|hold), VDDM ([0-9.]+) V", text)
    if match:
        return match.group(1), None, float(match.group(2))
    raise YieldError(f"{where}: unparsed bench {text!r}")


def parse_run(text, where):
    """The corner and settings of a run: 'fs_hot temp=0.0' as the bench printed it, or
    'hold_tail_full+fs_hot+vddm_lo_0.95' as the run was named."""
    if "+" in text:
        parts = text.split("+")
        if len(parts) < 2 or not all(parts):
            raise YieldError(f"{where}: unparsed run {text!r}")
        corner, settings = parts[1], [part.rsplit("_", 1) for part in parts[2:]]
    else:
        parts = text.split()
        if not parts:
            raise YieldError(f"{where}: no run")
        corner, settings = parts[0], [part.split("=", 1) for part in parts[1:]]
    if not re.fullmatch(r"[a-z]+_[a-z]+|tt", corner):
        raise YieldError(f"{where}: unparsed corner {corner!r}")
    values = {}
    for setting in settings:
        if len(setting) != 2:
            raise YieldError(f"{where}: unparsed setting in {text!r}")
        try:
            values[setting[0]] = float(setting[1])
        except ValueError:
            raise YieldError(f"{where}: unparsed setting in {text!r}")
    return corner, values


def parse_counts(text, where):
    """'10/768 at 3.6, 31/512 at 4.5' as (scale, failures, trials)."""
    points = []
    for field in text.split(", "):
        match = re.fullmatch(r"(\d+)/(\d+) at ([0-9.]+)", field)
        if not match:
            raise YieldError(f"{where}: unparsed count {field!r}")
        points.append((float(match.group(3)), int(match.group(1)), int(match.group(2))))
    return points


def condition_of(corner, settings):
    """The corner and every setting but the supply, as the record names it."""
    rest = [f"{name}={value:g}" for name, value in sorted(settings.items())
            if name not in SUPPLY_SETTINGS]
    return " ".join([corner] + rest)


def measured_tail(fields, where):
    """A recorded tail: its mechanism, the refitted log10 P and whether it is a bound."""
    words, sigma_text, log_text, counts_text = fields[2], fields[3], fields[4], fields[5]
    if words not in TAIL_WORDS:
        raise YieldError(f"{where}: unparsed tail {words!r}")
    try:
        counts = parse_counts(counts_text, where)
        fitted = sss.fit(counts)
    except sss.TailError as error:
        raise YieldError(f"{where}: {error}")
    bound = re.fullmatch(r"at least ([0-9.]+) \(bound\)", sigma_text)
    if bound:
        if not fitted.bound or log_text != "-":
            raise YieldError(f"{where}: a bound on the record, but failures in the counts")
        recorded = float(bound.group(1))
    else:
        try:
            recorded = float(sigma_text)
        except ValueError:
            raise YieldError(f"{where}: unparsed sigma {sigma_text!r}")
        if fitted.bound:
            raise YieldError(f"{where}: a sigma on the record, but no failure in the counts")
    if abs(fitted.sigma - recorded) > SIGMA_ROUNDING:
        raise YieldError(f"{where}: the counts give {fitted.sigma:.3f} sigma, the record {recorded}")
    # the rate itself, or the bound's, from the sigma where it underflows
    # a fit's ln P(1) = alpha - gamma; a bound's P from its sigma
    log_p = (log10_tail(fitted.sigma, 1.0) if fitted.bound
             else (fitted.alpha - fitted.gamma) / math.log(10))
    if log_p < -300:
        raise YieldError(f"{where}: log10 P below -300 is not carried")
    if not bound:
        try:
            log_recorded = float(log_text)
        except ValueError:
            raise YieldError(f"{where}: unparsed log10 P {log_text!r}")
        if abs(log_p - log_recorded) > LOG10_ROUNDING:
            raise YieldError(f"{where}: the counts give log10 P {log_p:.2f}, the record {log_recorded}")
    return TAIL_WORDS[words], {"log10_p": log_p, "sigma": fitted.sigma, "bound": bool(bound)}


def parse_record(text, source="tails"):
    """doc/tails.md as (tree, entries): each entry a measured tail or a run that gave none."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "# Failure tails":
        raise YieldError(f"{source}: not a record of the failure tails (no '# Failure tails')")
    tree = re.search(r"on the tree of commit ([0-9a-f]{7,40}(?:-dirty)?) \((\d{4}-\d\d-\d\d)\)", text)
    if not tree:
        raise YieldError(f"{source}: no 'on the tree of commit ... (date)'")
    target = re.search(r"\(`(make [\w-]+)`\)", text)
    if not target:
        raise YieldError(f"{source}: no make target that wrote it ('(`make ...`)')")
    try:
        start = [line.strip() for line in lines].index(HEADER)
    except ValueError:
        raise YieldError(f"{source}: no table header {HEADER!r}")
    if start + 1 >= len(lines) or lines[start + 1].strip() != SEPARATOR:
        raise YieldError(f"{source}:{start + 2}: no table separator")
    entries, seen = [], set()
    for number, line in enumerate(lines[start + 2:], start + 3):
        where = f"{source}:{number}"
        line = line.strip()
        if not line:
            continue
        if not (line.startswith("| ") and line.endswith(" |")):
            raise YieldError(f"{where}: unparsed line {line!r}")
        fields = [field.strip() for field in line[1:-1].split("|")]
        if len(fields) != 6:
            raise YieldError(f"{where}: {len(fields)} columns, 6 expected")
        kind, mode, vddm = parse_bench(fields[0], where)
        corner, settings = parse_run(fields[1], where)
        for name in SUPPLY_SETTINGS:
            if name in settings and abs(settings[name] - vddm) > 1e-9:
                raise YieldError(f"{where}: the run's {name}={settings[name]:g} is not the bench's VDDM {vddm:g}")
        condition = condition_of(corner, settings)
        status = re.fullmatch(r"failed \(exit (\d+)\)|not run", fields[3])
        if status:
            if fields[2] != "-":
                raise YieldError(f"{where}: a run that gave no tail names one")
            mechanisms = {name: {"missing": fields[3]} for name in BENCH_MECHANISMS[kind]}
        else:
            name, tail = measured_tail(fields, where)
            if name not in BENCH_MECHANISMS[kind]:
                raise YieldError(f"{where}: a {kind} bench does not measure {name}")
            mechanisms = {name: tail}
        for name, tail in mechanisms.items():
            key = (name, mode, vddm, condition)
            if key in seen:
                raise YieldError(f"{where}: {name} at {condition}, VDDM {vddm:g} twice")
            seen.add(key)
            entries.append({"mechanism": name, "mode": mode, "vddm": vddm, "condition": condition,
                            "run": fields[1], **tail})
    if not entries:
        raise YieldError(f"{source}: no tail in the table")
    return {"commit": tree.group(1), "date": tree.group(2), "target": target.group(1)}, entries


# COMBINING
def modes_of(vddm):
    return [mode for mode, (low, high) in MODE_RANGE_V.items() if low - 1e-9 <= vddm <= high + 1e-9]


def array_figures(entries, bits=ARRAY_BITS):
    """Per mode, VDDM and condition: each mechanism's log10 P, and where all four were
    measured, log10 P_bit, log10 (1 - Y) and the mechanism that sets them. A read tail
    belongs to its mode; a write or hold tail to every mode whose range holds its VDDM."""
    groups = {}
    for entry in entries:
        modes = [entry["mode"]] if entry["mode"] else modes_of(entry["vddm"])
        if not modes:
            raise YieldError(f"{entry['mechanism']} at VDDM {entry['vddm']:g} V is in no mode's range")
        for mode in modes:
            group = groups.setdefault((mode, entry["vddm"], entry["condition"]), {})
            group[entry["mechanism"]] = entry
    figures = []
    for (mode, vddm, condition), parts in sorted(groups.items()):
        measured = {name: part["log10_p"] for name, part in parts.items() if "log10_p" in part}
        missing = {name: parts[name]["missing"] if name in parts else "not measured"
                   for name in BIT_MECHANISMS if name not in measured}
        row = {"mode": mode, "vddm": vddm, "condition": condition, "parts": parts,
               "measured": measured, "missing": missing, "complete": not missing}
        try:
            if measured:
                row["log10_p_bit"] = log10_p_bit(measured)
                row["log10_loss"] = log10_array_loss(row["log10_p_bit"], bits)
                row["sets"] = setting_mechanism(measured)
        except ModelError as error:
            raise YieldError(f"{mode} mode, VDDM {vddm:g} V, {condition}: {error}")
        figures.append(row)
    return figures


# THE DOCUMENT
def p_text(log_p):
    """A probability far below double precision, as mantissa and exponent."""
    exponent = math.floor(log_p)
    return f"{10 ** (log_p - exponent):.1f}e{exponent}"


def yield_text(log_loss):
    if log_loss > -6:
        return f"{1 - 10 ** log_loss:.6f}"
    return f"1 - {p_text(log_loss)}"


def mechanism_cell(part):
    if "missing" in part:
        return part["missing"]
    if part["bound"]:
        return f"below {p_text(part['log10_p'])} (bound)"
    return p_text(part["log10_p"])


def read_records(records):
    """Several records as (trees, entries): records is a list of (source, text); a tail
    at the same corner, temperature, VDDM and mechanism in two records is an error."""
    trees, entries, seen = [], [], {}
    for source, text in records:
        tree, found = parse_record(text, source)
        for entry in found:
            key = (entry["mechanism"], entry["mode"], entry["vddm"], entry["condition"])
            if key in seen:
                raise YieldError(f"{source}: {entry['mechanism']} at {entry['condition']}, VDDM "
                                 f"{entry['vddm']:g} is also in {seen[key]}")
            seen[key] = source
        trees.append({"source": source, "runs": sorted({entry["run"] for entry in found}), **tree})
        entries += found
    if not trees:
        raise YieldError("no record of the tails")
    return trees, entries


def record_names(trees):
    """'`make tails` on the tree of commit ... (date), recorded in ...' for each record."""
    names = []
    for tree in trees:
        names.append(f"`{tree['target']}` on the tree of commit {tree['commit']} ({tree['date']}), "
                     f"recorded in {tree['source']}")
    return "; ".join(names)


def document(records, bits=ARRAY_BITS):
    """The yield document from [(source, text), ...]: (text, figures, trees)."""
    trees, entries = read_records(records)
    figures = array_figures(entries, bits)
    need = math.log10(-math.expm1(math.log(TARGET_YIELD) / bits))
    lines = ["# Array yield from the measured tails", "",
             f"The failure probability of one bit and the yield of the array's {bits} bits, per "
             f"mode, supply and corner, from the failure tails of "
             + "; ".join(f"{tree['source']} (`{tree['target']}` on the tree of commit "
                         f"{tree['commit']}, {tree['date']}, runs {', '.join(tree['runs'])})"
                         for tree in trees)
             + ". Source: transistors, schematic leaves (the read benches with the "
             "extracted slice's bit line), scaled-sigma sampling; each tail's counts are fitted "
             "again here (rawbit.sss) and agree with the record's sigma. Generated by "
             "rawbit/tailyield.py (`make yield`); edit the script, not this file.", "",
             "A bit fails if its read (either stack against the mode's window), its write (either "
             "direction) or its hold (idle, or under the column-write bias) fails:", "",
             "    P_bit = min(1, P_read + P_write + P_hold + P_hold,wb)    (union bound)",
             f"    Y = (1 - P_bit)^{bits},  1 - Y = -expm1({bits} ln(1 - P_bit))", "",
             f"A yield of {TARGET_YIELD:.1%} needs P_bit below {p_text(need)}. A yield is given only "
             "where all four mechanisms were measured at the same corner, temperature and VDDM; "
             "elsewhere the row gives the measured mechanisms' sum, which P_bit can only exceed, "
             "and names what is missing.", "",
             "| Mode | VDDM (V) | Corner | P read | P write | P hold | P hold, write bias | "
             f"P_bit | Yield of {bits} bits | Set by |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in figures:
        cells = [mechanism_cell(row["parts"][name]) if name in row["parts"] else "not measured"
                 for name in BIT_MECHANISMS]
        if row["complete"]:
            p_bit, loss = p_text(row["log10_p_bit"]), yield_text(row["log10_loss"])
            sets = MECHANISM_WORDS[row["sets"]]
            if row["parts"][row["sets"]]["bound"]:
                sets += " (a bound)"
        else:
            p_bit = f"at least {p_text(row['log10_p_bit'])}" if row["measured"] else "-"
            loss = "not given: " + ", ".join(f"{MECHANISM_WORDS[name]} {why}"
                                             for name, why in row["missing"].items())
            sets = "-"
        lines.append(f"| {row['mode']} | {row['vddm']:.2f} | {row['condition']} | " + " | ".join(cells)
                     + f" | {p_bit} | {loss} | {sets} |")
    complete = [row for row in figures if row["complete"]]
    lines += ["", "Measured supplies: " + "; ".join(
        f"{mode} mode VDDM " + ", ".join(sorted({f"{row['vddm']:.2f} V" for row in figures if row["mode"] == mode}))
        for mode in MODE_RANGE_V if any(row["mode"] == mode for row in figures)) + ". Every other "
        "supply of each mode's range is not measured and is not extrapolated: it waits for tail "
        "runs at further VDDM steps.", ""]
    if complete:
        worst = max(complete, key=lambda row: row["log10_p_bit"])
        lines.append(f"Where all four were measured, the worst bit is at {worst['condition']} "
                     f"({worst['mode']} mode, VDDM {worst['vddm']:.2f} V): P_bit {p_text(worst['log10_p_bit'])}, "
                     f"set by {MECHANISM_WORDS[worst['sets']]}, yield {yield_text(worst['log10_loss'])}.")
        lines.append("")
    return "\n".join(lines), figures, trees


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        records = []
        for path in argv[:-1]:
            with open(path) as handle:
                records.append((path, handle.read()))
        text, _, _ = document(records)
    except (YieldError, OSError) as error:
        print(f"tailyield: {error}", file=sys.stderr)
        return 1
    with open(argv[-1], "w") as handle:
        handle.write(text)
    print(f"tailyield: wrote {argv[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
