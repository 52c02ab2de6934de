"""Cell failure tails at low-mode VDDM: write and hold margins of many mismatched cells, by scaled-sigma sampling.

    python3 -m rawbit.celltail write|hold [--full] [--seed N]
"""

import csv
import math
import os
import sys

from rawbit import sss
from rawbit.modelbench import (SPICEINIT, BenchError, crossing, deck_head, environment,
                               interpolate, read_columns, run)
from rawbit.snm import MeasurementError, lobe_squares

# SCALES
# Mismatch scales per corner from first runs at VDDM 0.95 V, 80 to 200 cells a scale at
# every corner. Failed fractions, write: 1 to 5% at scale 6, 4 to 9% at 8, 11 to 30% at
# 10, 42 to 57% at 16; hold: 0 to 3% at 4, 4 to 21% at 6, 37 to 42% at 10. The margins
# spread less than one device's threshold (write 347 mV, 16 mV sd; hold 266 mV, 27 mV sd
# at scale 1), hence scales far above 2 to 5. The five corners differ less than the
# counts scatter, so they share one table. The fit is steadiest over a wide spread: on
# binomial counts of 200 cells a scale from tails like the measured ones, scales 5 to 8
# put the fitted sigma anywhere from 3 to 19, scales 4 to 16 within about 25% (design
# notes, Bench: cell tails from few scales). The smallest scale may show fewer than ten
# failures; the others show more.
SCALES = {
    "write": {corner: (6, 9, 13, 20) for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")},
    "hold": {corner: (4, 6, 10, 16) for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")},
}
# The long sweep adds a smaller scale, which its five times the cells can count
FULL_SCALES = {"write": 5, "hold": 3}

# Cells per deck: 16 kit FETs of about 0.8 MB each a cell, 1.3 GB a deck of 100, one deck
# at a time. A write deck costs a third more a cell (200 flips, each some ten Newton
# iterations a time point), so it holds fewer to keep a run near 3 CPU-minutes.
CELLS_PER_DECK = {"write": 75, "hold": 100}
DECKS = {"ci": 2, "full": 10}

# WRITE RAMPS
# wm.sp's slow ramp, which reads close to the DC flip point, then a hold at VDDM
RAMP_START = 100e-9
WRITE_RAMP = 10e-6
WRITE_HOLD = 1e-6
WRITE_TMAX = 50e-9

# BUTTERFLY RAMPS
# A forced node ramped over 1 ms reads the DC curve within 0.3 mV, where a DC sweep
# under ngbehavior=hs solves a full operating point at every step (6 to 8 times the
# Newton iterations). 80 steps of 12 mV move a lobe by 2 mV at most from 100 steps, and
# 100 steps by 1.2 mV from 200.
FORCE_RAMP = 1e-3
FORCE_POINTS = 80
# Where the two curves meet at a rail's corner they differ by the solver's tolerance
# (under 2 uV seen in a vanished lobe), and the smallest lobe left was 11 mV: a lobe
# under 1 mV has vanished.
LOBE_FLOOR = 1e-3
# lobe_squares' steps across the curves: 500 is within 0.2 mV of its 2,000 at a quarter
# of the time
LOBE_STEPS = 500
BIASES = {"hold": (0, 0, 0), "dt_high": (0, 1, 0), "df_high": (0, 0, 1)}

# Tolerances of a well-formed sweep, in volts
FORCE_TOLERANCE = 0.002
LEVEL_TOLERANCE = 0.002
RAIL_SLACK = 0.05
# A node leaves its rails by coupling at the edges and as it flips (0.4 V seen at scale
# 9); the kit's junctions keep it far inside a volt
WRITE_SLACK = 1.0


class CellTailError(Exception):
    pass


# SEEDS
def deck_seed(signoff_seed, scale_index, deck_index):
    """ngspice seed of one deck: distinct for every deck and scale of a sample."""
    if not 0 <= scale_index < 9 or not 0 <= deck_index < 100:
        raise CellTailError(f"scale {scale_index} or deck {deck_index} out of the seed's range")
    return 1000 * signoff_seed + 100 * scale_index + deck_index


def check_seed(signoff_seed, other=False):
    """The scale check's seeds, above every deck's: 1000 N + 900 and + 901."""
    return 1000 * signoff_seed + (901 if other else 900)


def seeded_head(title, env, seed, scale):
    """deck_head with the deck's own seed and mismatch scale.

    ngspice takes the first '.option seed' of a deck and warns of the others, so the
    deck's seed goes before the header's include, which holds signoff's.
    """
    lines = deck_head(title, env, mismatch=True)
    at = lines.index(f".include {env['header']}")
    lines[at:at] = [f".option seed={seed}"]
    return lines + [f".param mismatch_factor={scale:g}", ""]


def scale_name(scale):
    return f"s{scale:g}".replace(".", "p")


# SCALE CHECK
CHECK_DEVICES = 8


def check_deck(env, seed, scale):
    """Minimum NMOS of the cell's size, each its own draw: their threshold offsets."""
    lines = seeded_head(f"scale check at mismatch scale {scale:g}", env, seed, scale)
    lines += ["vd d 0 0.1", f"vg g 0 {env['vddm_lo']}"]
    for i in range(CHECK_DEVICES):
        lines.append(f"xn_{i} d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1")
    lines += ["", ".control", "op"]
    for i in range(CHECK_DEVICES):
        lines += [f"let delvto_{i} = @m.xn_{i}.msky130_fd_pr__nfet_01v8[delvto]",
                  f"echo RESULT delvto_{i} $&delvto_{i}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_values(text, source):
    values = []
    for i in range(CHECK_DEVICES):
        found = [line.split() for line in text.splitlines()
                 if line.startswith(f"RESULT delvto_{i} ")]
        if len(found) != 1 or len(found[0]) != 3:
            raise CellTailError(f"{source}: no single value for delvto_{i}")
        try:
            value = float(found[0][2])
        except ValueError:
            raise CellTailError(f"{source}: unparsed delvto_{i} {found[0][2]!r}")
        if not math.isfinite(value):
            raise CellTailError(f"{source}: delvto_{i} is not finite")
        values.append(value)
    return values


def scale_ratio(nominal, low, high, low_scale, high_scale, other):
    """ratio/expected of one device's offset at two scales; other is the same scale's
    draw at another seed, which must differ."""
    offsets_low = [value - base for value, base in zip(low, nominal)]
    offsets_high = [value - base for value, base in zip(high, nominal)]
    offsets_other = [value - base for value, base in zip(other, nominal)]
    device = max(range(len(offsets_low)), key=lambda i: abs(offsets_low[i]))
    if abs(offsets_low[device]) < 1e-4:
        raise CellTailError("no threshold offset at the lower scale: mismatch is off")
    if all(abs(a - b) < 1e-6 for a, b in zip(offsets_low, offsets_other)):
        raise CellTailError("two seeds drew the same offsets: the deck's seed is not used")
    ratio = offsets_high[device] / offsets_low[device]
    return device, offsets_low[device], offsets_high[device], ratio / (high_scale / low_scale)


def scale_check(env, folder, signoff_seed, low_scale, high_scale):
    seed = check_seed(signoff_seed)
    values = {}
    for name, scale, deck_seed_ in (("nominal", 0, seed), ("low", low_scale, seed),
                                    ("high", high_scale, seed),
                                    ("other", low_scale, check_seed(signoff_seed, other=True))):
        deck = f"scale_check_{name}"
        values[name] = check_values(run(folder, deck, check_deck(env, deck_seed_, scale)), deck)
    return scale_ratio(values["nominal"], values["low"], values["high"], low_scale, high_scale,
                       values["other"])


# WRITE DECK
def write_timing():
    """WLW ramp and hold of each direction: write 1 first, then write 0."""
    first = RAMP_START
    second = first + WRITE_RAMP + WRITE_HOLD + 200e-9
    return {"1": (first, first + WRITE_RAMP, first + WRITE_RAMP + WRITE_HOLD),
            "0": (second, second + WRITE_RAMP, second + WRITE_RAMP + WRITE_HOLD)}


def write_deck(env, scale, seed, count):
    """count cells from 0, written 1 on the first WLW ramp and 0 on the second, DT and DF
    as in benches/wm.sp, each ramp followed by a hold at VDDM."""
    vddm = env["vddm_lo"]
    timing = write_timing()
    start1, top1, end1 = timing["1"]
    start0, top0, end0 = timing["0"]
    lines = seeded_head(f"write_tail: {count} cells at mismatch scale {scale:g}", env, seed, scale)
    lines += ["* SUPPLIES AND COLUMN",
              f"vddm vddm 0 {vddm}", "vwlr wlr 0 0", f"vvg vg 0 {vddm}", f"vq q 0 {vddm}",
              f"vwlw wlw 0 PWL(0 0 {start1:.4g} 0 {top1:.4g} {vddm} {end1:.4g} {vddm}"
              f" {end1 + 10e-9:.4g} 0 {start0:.4g} 0 {top0:.4g} {vddm} {end0 + 10e-9:.4g} {vddm})",
              "* DT high for write 1, then DF high for write 0, each while WLW is low",
              f"vdt dt 0 PWL(0 0 40n 0 41n {vddm} {end1 + 50e-9:.4g} {vddm} {end1 + 51e-9:.4g} 0)",
              f"vdf df 0 PWL(0 0 {end1 + 100e-9:.4g} 0 {end1 + 101e-9:.4g} {vddm})", ""]
    ics = []
    for i in range(count):
        lines.append(f"xc_{i} wlw wlr dt df q q vg vddm 0 rk_cell")
        ics.append(f"v(xc_{i}.t)=0 v(xc_{i}.f)={vddm}")
    for index in range(0, len(ics), 6):
        lines.append(".ic " + " ".join(ics[index:index + 6]))
    nodes = " ".join(f"v(xc_{i}.t)" for i in range(count))
    lines += ["", f".save v(wlw) v(dt) v(df) {nodes}", "", ".control",
              f"tran {WRITE_TMAX:.4g} {end0 + 10e-9:.4g} 0 {WRITE_TMAX:.4g}",
              f"wrdata write.txt v(wlw) v(dt) v(df) {nodes}", "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def write_margins(path, count, vddm):
    """Per cell (margin write 1, margin write 0) in volts, None where not written."""
    rows = read_columns(path, 3 + count, least=100)
    times = [row[0] for row in rows]
    wlw = [row[1] for row in rows]
    timing = write_timing()
    end = timing["0"][2]
    if times[0] > 0 or times[-1] < end:
        raise CellTailError(f"{path}: runs from {times[0]:.3g} to {times[-1]:.3g} s, not to {end:.3g} s")
    for direction, (dt, df) in (("1", (vddm, 0.0)), ("0", (0.0, vddm))):
        start, top, stop = timing[direction]
        for when, level in ((start, 0.0), (top, vddm), (stop, vddm)):
            found = interpolate(times, wlw, when)
            if abs(found - level) > LEVEL_TOLERANCE:
                raise CellTailError(f"{path}: WLW at {found:.4f} V at {when:.3g} s, not {level:.4f} V")
        for column, level in ((2, dt), (3, df)):
            found = interpolate(times, [row[column] for row in rows], stop)
            if abs(found - level) > LEVEL_TOLERANCE:
                raise CellTailError(f"{path}: {'DT' if column == 2 else 'DF'} at {found:.4f} V "
                                    f"in write {direction}, not {level:.4f} V")
    margins = []
    for i in range(count):
        node = [row[4 + i] for row in rows]
        if min(node) < -WRITE_SLACK or max(node) > vddm + WRITE_SLACK:
            raise CellTailError(f"{path}: cell {i} leaves the rails ({min(node):.3f} to {max(node):.3f} V)")
        pair = []
        for direction, rising in (("1", True), ("0", False)):
            start, _, stop = timing[direction]
            pair.append(flip_margin(times, wlw, node, vddm, start, stop, rising))
        margins.append(tuple(pair))
    return margins


def flip_margin(times, wlw, node, vddm, start, stop, rising):
    """VDDM minus WLW where the node crosses mid-rail toward its new value; VDDM where it
    was there already, 0 where it crossed in the hold; None where it is not there at stop."""
    half = vddm / 2
    before = interpolate(times, node, start)
    after = interpolate(times, node, stop)
    if (after <= half) if rising else (after >= half):
        return None
    if (before > half) if rising else (before < half):
        return vddm
    when = crossing(times, node, half, rising, start=start)
    if when is None or when > stop:
        raise CellTailError("a node that ends written has no crossing in its window")
    return vddm - interpolate(times, wlw, when)


def write_failed(pair):
    """Margin at or below zero in either direction: not written before WLW reaches VDDM."""
    return any(margin is None or margin <= 0 for margin in pair)


# BUTTERFLY DECK
def hold_deck(env, scale, seed, count, name):
    """count cells; each bias forces T and then F of every cell with a slow ramp."""
    vddm = env["vddm_lo"]
    lines = seeded_head(f"hold_tail: {count} cells at mismatch scale {scale:g}", env, seed, scale)
    lines += ["* SUPPLIES AND BIAS",
              f"vddm vddm 0 {vddm}", "vwlw wlw 0 0", "vwlr wlr 0 0", f"vvg vg 0 {vddm}",
              f"vq q 0 {vddm}", "vdt dt 0 0", "vdf df 0 0", "",
              "* FORCING",
              "* A closed switch ties its node to the ramp; an open one leaves it to the cell.",
              f"vforce force 0 PWL(0 0 {FORCE_RAMP:.4g} {vddm})", "vsel_t sel_t 0 1", "vsel_f sel_f 0 0",
              ".model force_switch sw vt=0.5 vh=0 ron=1m roff=1t", ""]
    for i in range(count):
        lines += [f"xc_{i} wlw wlr dt df q q vg vddm 0 rk_cell",
                  f"st_{i} force xc_{i}.t sel_t 0 force_switch",
                  f"sf_{i} force xc_{i}.f sel_f 0 force_switch"]
    nodes = " ".join(f"v(xc_{i}.t) v(xc_{i}.f)" for i in range(count))
    step = FORCE_RAMP / FORCE_POINTS
    lines += ["", f".save v(force) v(wlw) v(dt) v(df) {nodes}", "", ".control"]
    for bias, (wlw, dt, df) in BIASES.items():
        lines += [f"* {bias.upper().replace('_', ' ')}", f"alter vwlw dc={wlw * vddm:g}",
                  f"alter vdt dc={dt * vddm:g}", f"alter vdf dc={df * vddm:g}"]
        for forced, (sel_t, sel_f) in (("t", (1, 0)), ("f", (0, 1))):
            lines += [f"alter vsel_t dc={sel_t}", f"alter vsel_f dc={sel_f}",
                      f"tran {step:.4g} {FORCE_RAMP:.4g} 0 {step:.4g}",
                      f"wrdata {name}_{bias}_force_{forced}.txt v(force) v(wlw) v(dt) v(df) {nodes}"]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def butterflies(folder, name, bias, count, vddm):
    """Per cell the two forced curves, as (v_t, v_f) points, of one bias."""
    levels = [level * vddm for level in BIASES[bias]]
    curves = {}
    for forced in ("t", "f"):
        path = os.path.join(folder, f"{name}_{bias}_force_{forced}.txt")
        rows = read_columns(path, 4 + 2 * count, least=FORCE_POINTS // 2)
        force = [row[1] for row in rows]
        if force[0] > FORCE_TOLERANCE or force[-1] < vddm - FORCE_TOLERANCE or any(
                later < earlier - FORCE_TOLERANCE for earlier, later in zip(force, force[1:])):
            raise CellTailError(f"{path}: the forcing ramp does not run from 0 to {vddm} V")
        for row in rows:
            for column, level, label in zip((2, 3, 4), levels, ("WLW", "DT", "DF")):
                if abs(row[column] - level) > LEVEL_TOLERANCE:
                    raise CellTailError(f"{path}: {label} at {row[column]:.4f} V, not {level:.4f} V")
        curves[forced] = []
        for i in range(count):
            points = [(row[5 + 2 * i], row[6 + 2 * i]) for row in rows]
            held = [t if forced == "t" else f for t, f in points]
            if any(abs(value - drive) > FORCE_TOLERANCE for value, drive in zip(held, force)):
                raise CellTailError(f"{path}: cell {i}'s forced node leaves the ramp")
            if any(not -RAIL_SLACK <= value <= vddm + RAIL_SLACK for point in points for value in point):
                raise CellTailError(f"{path}: cell {i} leaves the rails")
            curves[forced].append(points)
    return curves["t"], curves["f"]


def deck_snm(folder, name, count, vddm):
    """Per cell {bias: (lobe with T low, lobe with T high)} in volts.

    In lobe_squares' rotated frame the first lobe ('above') is the one on the T-low
    side and the second the T-high side; a vanished lobe is 0. A sweep that is not
    well formed (butterflies) fails the deck.
    """
    cells = [{} for _ in range(count)]
    for bias in BIASES:
        force_t, force_f = butterflies(folder, name, bias, count, vddm)
        for i in range(count):
            try:
                cells[i][bias] = lobe_squares(force_t[i], force_f[i], LOBE_STEPS)
            except MeasurementError:
                # well-formed curves that meet only at a corner: both nodes held at one
                # rail whatever the other does, a cell without a lobe
                cells[i][bias] = (0.0, 0.0)
    return cells


def hold_snm(cell):
    return min(cell["hold"])


def write_bias_snm(cell):
    """The worse of the two column-write polarities."""
    return min(min(cell["dt_high"]), min(cell["df_high"]))


def hold_failed(cell):
    """(hold fails, column-write bias fails) of one cell's lobes: the smaller lobe has
    vanished, in hold or under either polarity of the column-write bias."""
    return hold_snm(cell) < LOBE_FLOOR, write_bias_snm(cell) < LOBE_FLOOR


# TAIL
def fitted(points):
    """The tail of rawbit.sss.fit and its log10 P(1)."""
    tail = sss.fit(points)
    if tail.bound:
        return tail, math.log10(tail.p_fail)
    return tail, (tail.alpha - tail.gamma) / math.log(10)


def print_tail(label, points, suffix=""):
    tail, log10_p = fitted(points)
    print(f"* {label}: {tail.describe()}")
    print(f"sigma{suffix} = {tail.sigma:.3f}")
    print(f"bound{suffix} = {1 if tail.bound else 0}")
    print(f"log10_p_fail{suffix} = {log10_p:.3f}")
    for scale, failures, trials in points:
        print(f"failures{suffix}_{scale_name(scale)} = {failures}")
        print(f"cells{suffix}_{scale_name(scale)} = {trials}")


# RUN
def sample_seed(fixed=None):
    """The run's seed: the row's sample (SIGNOFF_SEED), or --seed for a bench without a row."""
    text = os.environ.get("SIGNOFF_SEED", "") or fixed or ""
    if not text:
        raise CellTailError("SIGNOFF_SEED is not set: the row's samples give each run its seed")
    try:
        seed = int(text)
    except ValueError:
        raise CellTailError(f"the seed is not a whole number: {text!r}")
    if not 0 <= seed < 2_000_000:
        raise CellTailError(f"seed {seed} is outside 0 to 2,000,000 (ngspice's seed is 32-bit)")
    return seed


def run_write(env, folder, seed, scales, decks, table):
    points = []
    for s, scale in enumerate(scales):
        failures = trials = 0
        for d in range(decks):
            name = f"write_{scale_name(scale)}_{d}"
            count = CELLS_PER_DECK["write"]
            run(folder, name, write_deck(env, scale, deck_seed(seed, s, d), count))
            path = os.path.join(folder, "write.txt")
            margins = write_margins(path, count, env["vddm_lo"])
            os.remove(path)
            for i, pair in enumerate(margins):
                failed = write_failed(pair)
                failures += failed
                trials += 1
                table.writerow([scale, d, i] + ["" if m is None else f"{m * 1000:.2f}" for m in pair]
                               + [int(failed)])
        points.append((scale, failures, trials))
    return points


def run_hold(env, folder, seed, scales, decks, table):
    hold, bias = [], []
    for s, scale in enumerate(scales):
        counts = [0, 0]
        trials = 0
        for d in range(decks):
            name = f"hold_{scale_name(scale)}_{d}"
            count = CELLS_PER_DECK["hold"]
            run(folder, name, hold_deck(env, scale, deck_seed(seed, s, d), count, name))
            cells = deck_snm(folder, name, count, env["vddm_lo"])
            for i, cell in enumerate(cells):
                failed = [int(flag) for flag in hold_failed(cell)]
                counts = [count + flag for count, flag in zip(counts, failed)]
                trials += 1
                table.writerow([scale, d, i] + [f"{cell[b][k] * 1000:.4f}" for b in BIASES for k in (0, 1)]
                               + failed)
            for bias_name in BIASES:
                for forced in ("t", "f"):
                    os.remove(os.path.join(folder, f"{name}_{bias_name}_force_{forced}.txt"))
        hold.append((scale, counts[0], trials))
        bias.append((scale, counts[1], trials))
    return hold, bias


HEADINGS = {
    "write": ["scale", "deck", "cell", "margin_write_1_mv", "margin_write_0_mv", "failed"],
    "hold": ["scale", "deck", "cell"] + [f"{b}_lobe_{side}_mv" for b in BIASES for side in ("t_low", "t_high")]
            + ["hold_failed", "write_bias_failed"],
}


def arguments(argv):
    """(bench, full, fixed seed) of write|hold [--full] [--seed N], or None."""
    if not argv or argv[0] not in SCALES:
        return None
    full, fixed, rest = False, None, list(argv[1:])
    while rest:
        option = rest.pop(0)
        if option == "--full" and not full:
            full = True
        elif option == "--seed" and fixed is None and rest:
            fixed = rest.pop(0)
        else:
            return None
    return argv[0], full, fixed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parsed = arguments(argv)
    if parsed is None:
        print("usage: python3 -m rawbit.celltail write|hold [--full] [--seed N]", file=sys.stderr)
        return 2
    bench, full, fixed = parsed
    decks = DECKS["full" if full else "ci"]
    prefix = f"{bench}_tail"
    try:
        env = environment()
        folder = env["dir"]
        seed = sample_seed(fixed)
        scales = SCALES[bench].get(env["corner"])
        if scales is None:
            raise CellTailError(f"no scales for corner {env['corner']}")
        if full:
            scales = (FULL_SCALES[bench],) + tuple(scales)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

        device, low, high, check = scale_check(env, folder, seed, scales[0], scales[-1])
        print(f"* scale check: device {device}'s threshold offset {low * 1000:.2f} mV at scale "
              f"{scales[0]:g} and {high * 1000:.2f} mV at {scales[-1]:g}")
        print(f"scale_check = {check:.4f}")
        if abs(check - 1) > 0.05:
            raise CellTailError(f"the threshold offset scales by {check:.4f} of the scale ratio")

        with open(os.path.join(folder, f"{bench}_cells.csv"), "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(HEADINGS[bench])
            if bench == "write":
                results = {"": run_write(env, folder, seed, scales, decks, table)}
            else:
                hold, bias = run_hold(env, folder, seed, scales, decks, table)
                results = {"": hold, "_write_bias": bias}
        print(f"* {prefix}: {CELLS_PER_DECK[bench] * decks} rk_cell samples a scale, schematic, VDDM "
              f"{env['vddm_lo']} V, corner {env['corner']}, seed {seed}")
        for suffix, points in results.items():
            print_tail(f"{bench}{suffix}", points, suffix)
    except (CellTailError, BenchError, sss.TailError, OSError, ValueError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
