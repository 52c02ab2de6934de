"""Read-path failure tail: rows of cells with their own mismatch, both stacks read, scaled-sigma fit."""

import argparse
import math
import os
import re
import sys

from rawbit import sss
from rawbit.modelbench import (AC_BIAS, COLUMNS, ROOT, ROW_WIRE, SPICEINIT, BenchError, crossing,
                               deck_head, environment, quad_wire_ff, read_columns,
                               read_windows_ns, results, run, spice_number)

# MODES
# The mode's bottom supply, the specification's read access limit (from RE at the
# periphery to latched data) and the transient's largest step: against half of it, the
# low mode's arrival times moved by 1 ns at most (3%) and its 30% of analysis time saved
MODES = {
    "low": {"vddm": 0.95, "limit_ns": 100.0, "tmax": 2e-9},
    "fast": {"vddm": 1.62, "limit_ns": 5.0, "tmax": 0.2e-9},
}
PHASES = ("WRITE_SETUP", "WRITE_PULSE", "WRITE_HOLD", "READ_SETUP", "READ_WINDOW", "READ_HOLD",
          "READ_RECOVER")
EDGE = 100e-12

# SCALE TABLE
# Mismatch scales per mode and corner (process, temperature), lowest first, for the read
# stacks at 0.84 um. The lowest is where some 5% of bits fail, the others 1.25, 1.67 and
# 2.5 times it, and the low scales get the most decks: with the CI's 512 bits that puts
# ten failures or so at each scale and spreads the scales wide, which steadies the fit's
# extrapolation to scale 1. From runs of this bench at ss and fs at 0 C (base seeds 1 and
# 2): no bit failed up to scale 2.7 at either, and at scale 3.4 to 4 one bit in 96 to 7 in
# 96, the slowest arrivals 69 to 109 ns. Above a scale of about 4 the cells' own write and
# hold tails (at VDDM 0.95 V, 8 to 15 sigma by the write and hold tail benches) begin to
# fail bits as well: a bit that was not written or lost its data counts as a failure
# ("missing" or "wrong"), so where the read path sits farther out than the cell (the fast
# mode, and tt and sf in the low mode) the figure is the bit's tail in this bench, a lower
# bound on the read path's own.
SCALES = {
    ("low", "ss", 0): (4.0, 5.0, 6.7, 10.0),
    ("low", "fs", 0): (3.6, 4.5, 6.0, 9.0),
    ("low", "tt", 27): (5.0, 6.3, 8.3, 12.5),
    ("low", "sf", 0): (5.0, 6.3, 8.3, 12.5),
    # ff and fs at 70 C (make tails-fill) take the scales of their nearest measured
    # corner, the fast NMOS of tt and sf and the slow NMOS of fs at 0 C, with no first
    # runs of their own; the record's counts show how each scale fell
    ("low", "ff", 70): (5.0, 6.3, 8.3, 12.5),
    ("low", "fs", 70): (3.6, 4.5, 6.0, 9.0),
    # fast, fs at 0 C: no failure at 5, 0 and 1 in 128 at 6.3, 5 and 6 in 96 at 8.3, 32
    # and 39 in 96 at 12.5
    ("fast", "ss", 0): (8.5, 10.5, 13.0, 17.0),
    ("fast", "fs", 0): (8.5, 10.5, 13.0, 17.0),
}
LEAST_FAILURES = 10

# Rows of 16 cells in one deck (1.09 GB of ngspice, about 0.8 MB a kit transistor: three
# rows would pass 1.5 GB), and decks per scale, lowest scale first, in CI (16 decks, 3.1
# to 4.0 CPU-minutes) and in the long sweep
DECK_ROWS = 2
DECKS = {"ci": (6, 4, 3, 3), "full": (24, 16, 12, 12)}
MOST_DECKS = 100

# Scale check: one cell-sized NMOS, its threshold offset at two scales and one seed
CHECK_DEVICE = "sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"
CHECK_TOLERANCE = 0.05


# CONTROLLER TIMING
def controller_cycles(mode):
    """Cycles of each phase in the mode, from the controller's parameters."""
    with open(os.path.join(ROOT, "rtl", "rk_ctrl.sv")) as handle:
        rtl = handle.read()
    cycles = {}
    for phase in PHASES:
        match = re.search(rf"\b{phase}_{mode.upper()}\s*=\s*(\d+)", rtl)
        if not match or int(match.group(1)) < 1:
            raise BenchError(f"no {phase}_{mode.upper()} in rtl/rk_ctrl.sv")
        cycles[phase] = int(match.group(1))
    return cycles


def timeline(mode):
    """Edges in seconds: read 1, precharge, write 0, precharge, read 2, as the controller
    orders them (PCB off a setup before RE, RE low a hold before PCB on)."""
    cycles = controller_cycles(mode)
    tc = read_windows_ns()[mode] * 1e-9 / cycles["READ_WINDOW"]
    times = {"tc": tc}
    now = tc
    for read, after in ((1, "write"), (2, "end")):
        if read == 2:
            # a precharged cycle between the write and the read
            now += tc
        times[f"pcb_off{read}"] = now
        times[f"open{read}"] = now + cycles["READ_SETUP"] * tc
        times[f"close{read}"] = times[f"open{read}"] + cycles["READ_WINDOW"] * tc
        times[f"pcb_on{read}"] = times[f"close{read}"] + cycles["READ_HOLD"] * tc
        now = times[f"pcb_on{read}"] + cycles["READ_RECOVER"] * tc
        if after == "write":
            times["wen_on"] = now
            times["wlw_on"] = now + cycles["WRITE_SETUP"] * tc
            times["wlw_off"] = times["wlw_on"] + cycles["WRITE_PULSE"] * tc
            times["wen_off"] = times["wlw_off"] + cycles["WRITE_HOLD"] * tc
            now = times["wen_off"]
    times["end"] = times["close2"] + 2 * EDGE
    return times


def pwl(edges, high, low=0.0, start_high=False):
    """A PWL source text that starts at one level and toggles at each edge."""
    level = high if start_high else low
    points = ["0", f"{level:g}"]
    for edge in edges:
        points += [f"{edge:.4e}", f"{level:g}"]
        level = low if level == high else high
        points += [f"{edge + EDGE:.4e}", f"{level:g}"]
    return "PWL(" + " ".join(points) + ")"


# SEEDS
def base_seed(env):
    """$SIGNOFF_SEED, or where signoff runs no samples, the seed its header sets."""
    if os.environ.get("SIGNOFF_SEED"):
        try:
            seed = int(os.environ["SIGNOFF_SEED"])
        except ValueError:
            raise BenchError(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']!r} is not a whole number")
    else:
        with open(env["header"]) as handle:
            match = re.search(r"^\.option\b.*\bseed=(\d+)", handle.read(), re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"{env['header']}: no seed")
        seed = int(match.group(1))
    if seed < 0:
        raise BenchError(f"seed {seed} is negative")
    return seed


def deck_seed(base, scale_index, deck_index):
    if not (0 <= scale_index < 10 and 0 <= deck_index < MOST_DECKS):
        raise BenchError(f"scale {scale_index}, deck {deck_index}: outside the seed plan")
    return 1000 * base + 100 * scale_index + deck_index


def seeded_head(title, env, seed, scale):
    """Deck head with its own seed and scale. ngspice keeps the first .option seed it reads
    and warns of the later ones, so the deck's seed stands before signoff's header; the
    scale follows the header, whose mismatch_factor=1 it replaces."""
    lines = deck_head(title, env, mismatch=True)
    lines.insert(1, f".option seed={seed}")
    lines.insert(3, f".param mismatch_factor={scale:g}")
    return lines


# SCALE AND SEED CHECK
def check_deck(env, seed, scales):
    """One device's threshold shift at scale 0 and at each scale, same seed."""
    lines = seeded_head("read tail: one device's threshold offset against the scale", env, seed, 1)
    lines += [f"xcheck d g 0 0 {CHECK_DEVICE}", "vd d 0 0.1", "vg g 0 1", "",
              ".control", "set num_threads=1"]
    vector = "@m.xcheck.msky130_fd_pr__nfet_01v8[delvto]"
    for index, scale in enumerate((0,) + tuple(scales)):
        lines += [f"alterparam mismatch_factor={scale:g}", "reset", "op",
                  f"let shift_{index} = {vector}", f"echo RESULT shift_{index} $&shift_{index}"]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def check_offsets(text, count, source):
    values = results(text, [f"shift_{index}" for index in range(count + 1)], source)
    return [values[f"shift_{index}"] - values["shift_0"] for index in range(1, count + 1)]


def scale_ratio(offsets, scales):
    """Offset ratio over scale ratio of the first and last scale."""
    if offsets[0] == 0:
        raise BenchError("no threshold offset at the first scale: mismatch is off")
    return (offsets[-1] / offsets[0]) / (scales[-1] / scales[0])


# BIT-LINE LOAD
def load_deck(env, vddm):
    """Capacitance of the drawn slice's QF, of one plain cell's, and of one bit of this bench
    (cell, precharge, sense), at the model bench's bias, without mismatch."""
    lines = deck_head("read tail: bit-line capacitance", env)
    lines += [f"vddl vddl 0 {env['vdd']}", f"vddm vddm 0 {vddm}", f"vbl bl 0 {AC_BIAS * vddm:.4g}",
              "vac_slice bl qs dc 0 ac 1",
              "xslice 0 0 0 0 0 0 0 0 vddm vddm vddm vddm vddl 0 0 do vddm qs dt df vddm vddl 0 rk_slice",
              "vac_cell bl qc dc 0 ac 1",
              "xcell 0 0 0 0 vddm qc vddm vddm 0 rk_cell",
              "vac_bit bl qb dc 0 ac 1",
              "xbit 0 0 0 0 vddm qb vddm vddm 0 rk_cell",
              "xpre vddl vddm qb vddm 0 rk_pre",
              "xsense vddm qb sq0 sq1 vddm 0 rk_sense",
              f".nodeset v(xcell.t)={vddm} v(xcell.f)=0 v(xbit.t)={vddm} v(xbit.f)=0",
              "", ".control", "set num_threads=1", "ac lin 1 100meg 100meg"]
    for name in ("slice", "cell", "bit"):
        lines += [f"let c_{name} = abs(imag(i(vac_{name}))) / (2 * pi * 1e8)",
                  f"echo RESULT c_{name} $&c_{name}"]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def rail_load_ff(text):
    """Capacitance to add on each rail of a bit: the model bench's bit line (drawn slice,
    12 plain cells, quad wire) less what the bit's own cell, precharge and sense carry."""
    values = results(text, ["c_slice", "c_cell", "c_bit"], "load")
    c_bitline = (values["c_slice"] + (COLUMNS - 4) * values["c_cell"]) * 1e15 + quad_wire_ff()
    added = c_bitline - values["c_bit"] * 1e15
    if not (0 < added < c_bitline):
        raise BenchError(f"load: bit line {c_bitline:.2f} fF, bit {values['c_bit'] * 1e15:.2f} fF")
    return c_bitline, added


def line_wire(path, name):
    """One named wire capacitor of a netlist, in farads."""
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == name:
                return spice_number(fields[3])
    raise BenchError(f"{path}: no {name}")


# TAIL DECK
def tail_deck(env, mode, scale, seed, rows, c_rail_ff, times):
    """Rows of 16 bits, each its own draw, on one RE buffer, read-bar fan-out and read NORs."""
    vdd, vddm = env["vdd"], MODES[mode]["vddm"]
    lines = seeded_head(f"read tail: {rows} rows of 16 bits, {mode} mode, scale {scale:g}", env,
                        seed, scale)
    read_bar_wire = line_wire("spice/rk_rowdec.spice", "cw_read_bar")
    wlw_wire = line_wire("spice/rk_column.spice", "cwq_wlw4")
    lines += [
        "* SUPPLIES AND STIMULUS",
        f"vddl vddl 0 {vdd}", f"vddm vddm 0 {vddm}",
        f"vre ire 0 {pwl([times['open1'], times['close1'], times['open2'], times['close2']], vdd)}",
        f"vpcb ipcb 0 {pwl([times['pcb_off1'], times['pcb_on1'], times['pcb_off2'], times['pcb_on2']], vdd)}",
        f"vwen wen 0 {pwl([times['wen_on'], times['wen_off']], vdd)}",
        "vwd wd 0 0",
        "* write_bar of the rows, active low on VDDM",
        f"vwb write_bar 0 {pwl([times['wlw_on'], times['wlw_off']], vddm, start_high=True)}",
        "",
        "* WRITE PATH WITHOUT MISMATCH",
        "* The write only sets the cells up for the second read. Its drivers serve a whole",
        "* column or row, and at the scaled spread they fail whole rows' writes (scale 3, ss",
        "* cold: one row's 16 cells left unwritten), so they keep the kit's nominal devices.",
        ".subckt quiet_wdrv wd wen dt df vddm vss mismatch_factor=0",
        "x wd wen dt df vddm vss rk_wdrv", ".ends",
        ".subckt quiet_wldrv a y vddm vss mismatch_factor=0",
        "x a y vddm vss rk_row_wldrv", ".ends", "",
        "* The kit buffers stand for the controller's drive of RE and PCB, shared by every bit;",
        "* at scale 17 (fast mode, ss_cold) the RE buffer's own draw held RE at 1.42 V, so they",
        "* keep the kit's nominal devices too.",
        ".subckt quiet_buf4 a y vpwr vgnd mismatch_factor=0",
        "x a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__buf_4", ".ends", "",
        "* READ PATH: RE BUFFER, READ_BAR AND THE 16 READ NORS",
        "xbre ire re vddl 0 quiet_buf4",
        "xfan re read_bar vddm 0 rk_row_fanout",
        f"cw_read_bar read_bar 0 {read_bar_wire:.4g}"]
    for row in range(rows):
        lines.append(f"xselect_{row} 0 read_bar read_select_{row} vddm 0 rk_row_readnor")
    for row in range(rows, 16):
        lines.append(f"xidle_{row} vddm read_bar idle_select_{row} vddm 0 rk_row_readnor")
    ics, saves = [], ["v(re)"]
    for row in range(rows):
        lines += ["", f"* ROW {row}",
                  f"xvg_{row} read_select_{row} vg_{row} vddm 0 rk_row_vgdrv",
                  f"xread_{row} read_select_{row} read_low_{row} vddm 0 rk_row_inv",
                  f"xwlr_{row} read_low_{row} wlr_{row} vddm 0 rk_row_wldrv",
                  f"xwlw_{row} write_bar wlw_{row} vddm 0 quiet_wldrv",
                  f"cw_vg_{row} vg_{row} 0 {COLUMNS * ROW_WIRE['vg']:.4g}",
                  f"cw_wlr_{row} wlr_{row} 0 {COLUMNS * ROW_WIRE['wlr']:.4g}",
                  f"cw_wlw_{row} wlw_{row} 0 {COLUMNS * wlw_wire:.4g}",
                  "* one buffer per 16 precharges and one write driver per 16 cells, as in the array",
                  f"xbpcb_{row} ipcb pcb_{row} vddl 0 quiet_buf4",
                  f"xwdrv_{row} wd wen dt_{row} df_{row} vddm 0 quiet_wdrv"]
        for column in range(COLUMNS):
            bit = row * COLUMNS + column
            lines += [f"xc_{bit} wlw_{row} wlr_{row} dt_{row} df_{row} qt_{bit} qf_{bit} vg_{row} vddm 0 rk_cell",
                      f"xp_{bit} pcb_{row} qt_{bit} qf_{bit} vddm 0 rk_pre",
                      f"xs_{bit} qt_{bit} qf_{bit} sq0_{bit} sq1_{bit} vddm 0 rk_sense",
                      f"xl_{bit} sq1_{bit} sq0_{bit} do_{bit} vddl 0 rk_lvlup",
                      f"xd_{bit} do_{bit} 0 0 vddl vddl nd_{bit} sky130_fd_sc_hd__buf_1",
                      f"ct_{bit} qt_{bit} 0 {c_rail_ff:.4g}f",
                      f"cf_{bit} qf_{bit} 0 {c_rail_ff:.4g}f"]
            # cells hold 1, rails precharged, latches hold 0
            ics += [f"v(xc_{bit}.t)={vddm}", f"v(xc_{bit}.f)=0", f"v(qt_{bit})={vddm}",
                    f"v(qf_{bit})={vddm}", f"v(xl_{bit}.latch_n)={vdd}", f"v(xl_{bit}.latch)=0"]
    bits = rows * COLUMNS
    lines.append("")
    for index in range(0, len(ics), 6):
        lines.append(".ic " + " ".join(ics[index:index + 6]))
    vectors = saves + [f"v(do_{bit})" for bit in range(bits)] + [f"v(xc_{bit}.t)" for bit in range(bits)]
    for index in range(0, len(vectors), 10):
        lines.append(".save " + " ".join(vectors[index:index + 10]))
    lines += ["", ".control", "set num_threads=1",
              f"tran 20p {times['end']:.4e} 0 {MODES[mode]['tmax']:.3g}",
              f"wrdata tail_{seed}.txt {' '.join(vectors)}",
              "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


# READS
REASONS = ("wrong", "missing", "slow")


def value_at(xs, ys, x):
    """y at x, linear between the points; None outside the waveform."""
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            span = xs[index] - xs[index - 1]
            if span == 0:
                return ys[index]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - xs[index - 1]) / span
    return None


def judge_read(xs, do, re_mid, opened, closed, previous, rising, vdd, limit_ns):
    """(time in ns or None, failure reason or None) of one read. previous is DO's value
    when the last window closed, or the latch's start value before read 1. DO is timed
    where it crosses VDDL/2, but holds the new value only past 0.7 VDDL (a 1) or below
    0.3 VDDL (a 0) when the window closes: a DO stalled between is wrong."""
    crossed = (lambda volts: volts > vdd / 2) if rising else (lambda volts: volts < vdd / 2)
    holds = (lambda volts: volts > 0.7 * vdd) if rising else (lambda volts: volts < 0.3 * vdd)
    at_open, at_close = value_at(xs, do, opened), value_at(xs, do, closed)
    if crossed(at_open):
        if not crossed(previous):
            # DO took the new value outside a read window
            return None, "wrong"
        # the last read left DO here already: only its data at the window's end is judged
        return None, None if holds(at_close) else "wrong"
    arrived = crossing(xs, do, vdd / 2, rising, start=opened)
    if arrived is None or arrived > closed:
        return None, "missing"
    if not holds(at_close):
        return None, "wrong"
    time_ns = (arrived - re_mid) * 1e9
    return time_ns, "slow" if time_ns > limit_ns else None


def read_bits(rows, bits, times, vdd, vddm, limit_ns):
    """Each bit's two reads from the waveform rows [time, RE, DO..., T...]: read 1 returns
    1 (QF falls, DO rises), read 2 returns 0 (QT falls, DO falls). A read fails when DO
    takes the new value outside its window, or is not past 0.7 VDDL (a 1) or below 0.3
    VDDL (a 0) when the window closes, as when it holds the old value or stalls between
    (wrong), has not crossed VDDL/2 by then (missing), or takes longer than the
    limit from RE at its buffer's output (slow). A bit fails on either read, and its time
    is the slower read's."""
    xs = [row[0] for row in rows]
    if xs[0] > 0 or xs[-1] < times["close2"]:
        raise BenchError(f"waveform from {xs[0]:.3e} to {xs[-1]:.3e} s misses a read window")
    re_wave = [row[1] for row in rows]
    re_mid = {}
    for read in (1, 2):
        re_mid[read] = crossing(xs, re_wave, vdd / 2, True, start=times[f"open{read}"])
        if re_mid[read] is None or re_mid[read] > times[f"close{read}"]:
            raise BenchError(f"RE never rose in read {read}")
    outcomes = []
    for bit in range(bits):
        do = [row[2 + bit] for row in rows]
        cell = [row[2 + bits + bit] for row in rows]
        # the latch starts from DO low (.ic)
        previous = 0.0
        reads = []
        for read, rising in ((1, True), (2, False)):
            opened, closed = times[f"open{read}"], times[f"close{read}"]
            reads.append(judge_read(xs, do, re_mid[read], opened, closed, previous, rising, vdd,
                                    limit_ns))
            previous = value_at(xs, do, closed)
        reasons = [reason for _, reason in reads if reason]
        reason = next((name for name in REASONS if name in reasons), None)
        measured = [time for time, _ in reads]
        # the cell's own state when each window opens, to tell a hold or write loss
        outcomes.append({"time_ns": None if None in measured else max(measured), "reason": reason,
                         "held": value_at(xs, cell, times["open1"]) > vddm / 2,
                         "written": value_at(xs, cell, times["open2"]) < vddm / 2})
    return outcomes


def parse_tail(path, bits, times, vdd, vddm, limit_ns):
    rows = read_columns(path, 1 + 2 * bits, least=20)
    return read_bits(rows, bits, times, vdd, vddm, limit_ns)


# SCALED-SIGMA SAMPLING
def scale_plan(mode):
    """The mode's scales at this run's process and temperature."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    try:
        temperature = round(float(os.environ.get("SIGNOFF_TEMP", "")))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {os.environ.get('SIGNOFF_TEMP')!r} is not a number")
    if (mode, process, temperature) not in SCALES:
        raise BenchError(f"no scales for the {mode} mode at process {process!r}, {temperature} C")
    return SCALES[(mode, process, temperature)]


def scale_name(scale):
    return f"{scale:g}".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(MODES), required=True)
    parser.add_argument("--full", action="store_true", help="the long sweep's decks per scale")
    arguments = parser.parse_args(argv)
    mode = arguments.mode
    prefix = f"read_tail_{mode}"
    try:
        env = environment()
        folder = env["dir"]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        scales = scale_plan(mode)
        decks = DECKS["full" if arguments.full else "ci"]
        if len(decks) != len(scales):
            raise BenchError(f"{len(scales)} scales and {len(decks)} deck counts")
        base = base_seed(env)
        vdd, vddm, limit_ns = env["vdd"], MODES[mode]["vddm"], MODES[mode]["limit_ns"]
        times = timeline(mode)

        # the scale check and a second seed, then the bit-line load
        offsets = check_offsets(run(folder, "check", check_deck(env, deck_seed(base, 0, 0), scales)),
                                len(scales), "check")
        other = check_offsets(run(folder, "check_seed", check_deck(env, deck_seed(base, 0, 1), scales[:1])),
                              1, "check_seed")
        ratio = scale_ratio([offsets[0], offsets[-1]], [scales[0], scales[-1]])
        print(f"* {prefix}: threshold offset of one 0.42/0.15 um nfet, seed {deck_seed(base, 0, 0)}:"
              f" {offsets[0] * 1e3:.2f} mV at scale {scales[0]:g}, {offsets[-1] * 1e3:.2f} mV at"
              f" {scales[-1]:g}; seed {deck_seed(base, 0, 1)}: {other[0] * 1e3:.2f} mV")
        print(f"scale_check = {ratio:.4f}")
        if abs(ratio - 1) > CHECK_TOLERANCE:
            raise BenchError(f"threshold offset ratio {ratio:.4f} of the scale ratio")
        if other[0] == offsets[0]:
            raise BenchError("a second seed drew the same threshold offset")
        c_bitline, c_rail = rail_load_ff(run(folder, "load", load_deck(env, vddm)))
        print(f"* {prefix}: bit line {c_bitline:.2f} fF (drawn slice, 12 plain cells, quad wire, AC at"
              f" {AC_BIAS:g} VDDM), {c_rail:.2f} fF added on each rail beside the bit's own devices")

        # the decks one after another: one run's memory at a time (CI runs two benches
        # of this configuration at once)
        counts = {s: {"bits": 0, "failures": 0, **{name: 0 for name in REASONS},
                      "unheld": 0, "unwritten": 0, "slowest": 0.0} for s in range(len(scales))}
        bits = DECK_ROWS * COLUMNS
        for s, scale in enumerate(scales):
            for d in range(decks[s]):
                seed = deck_seed(base, s, d)
                run(folder, f"tail_{seed}", tail_deck(env, mode, scale, seed, DECK_ROWS, c_rail, times))
                outcomes = parse_tail(os.path.join(folder, f"tail_{seed}.txt"), bits, times, vdd, vddm,
                                      limit_ns)
                count = counts[s]
                count["bits"] += bits
                for outcome in outcomes:
                    if outcome["reason"]:
                        count["failures"] += 1
                        count[outcome["reason"]] += 1
                    count["unheld"] += not outcome["held"]
                    count["unwritten"] += not outcome["written"]
                    if outcome["time_ns"] is not None:
                        count["slowest"] = max(count["slowest"], outcome["time_ns"])

        # the counts first, so that a fit that fails leaves them in the log
        for s, scale in enumerate(scales):
            count = counts[s]
            print(f"* scale {scale:g}: {count['failures']} of {count['bits']} bits failed ({count['slow']}"
                  f" slow, {count['wrong']} wrong, {count['missing']} missing); {count['unheld']} cells"
                  f" lost their 1 before read 1, {count['unwritten']} were not written 0; slowest"
                  f" arrival {count['slowest']:.2f} ns")
            if count["failures"] < LEAST_FAILURES:
                print(f"* scale {scale:g}: fewer than {LEAST_FAILURES} failures, a weak point of the fit")
        sys.stdout.flush()
        tail = sss.fit([(scales[s], counts[s]["failures"], counts[s]["bits"]) for s in range(len(scales))])
    except (BenchError, sss.TailError, OSError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    print(f"* {prefix}: {tail.describe()}")
    log10_p = (math.log10(tail.p_fail) if tail.bound or tail.p_fail > 0
               else (tail.alpha - tail.gamma) / math.log(10))
    print(f"sigma = {tail.sigma:.4f}")
    print(f"bound = {1 if tail.bound else 0}")
    print(f"log10_p_fail = {log10_p:.4f}")
    for s, scale in enumerate(scales):
        name = scale_name(scale)
        for figure in ("failures", "bits") + REASONS:
            print(f"{figure}_s{name} = {counts[s][figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
