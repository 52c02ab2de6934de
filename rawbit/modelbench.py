"""Model bench: block simulations at the corner, the fit, and the model against a transistor read."""

import math
import os
import re
import subprocess
import sys

from rawbit.model import MODES, Model, ModelError, fit_access, fit_failure
from rawbit import wrdata
from rawbit.snm import MeasurementError, lobe_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Supplies of the block points and of the mismatch samples; the block decks also run at
# CHECK_VDDM, which no fit sees, to check the model between the two modes' supplies
BLOCK_VDDM = (0.95, 1.02, 1.1, 1.62, 1.8, 1.98)
CHECK_VDDM = 1.3
SUPPLIES = BLOCK_VDDM + (CHECK_VDDM,)
# The level-up latch runs at both ends of VDDL, since it sets the low mode's skew rows
LATCH_VDDL = (1.62, 1.98)
MISMATCH_VDDM = (0.95, 1.02, 1.1, 1.8)
SAMPLES = 20
COLUMNS = 16

# Wire estimates of a plain cell along its row (spice/rk_column.spice)
ROW_WIRE = {"vg": 2.9e-15, "wlr": 2.2e-15}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# RUNNING NGSPICE
def start(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return name, process, log


def finish(folder, job):
    name, process, log = job
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if code != 0:
        raise BenchError(f"{name}: ngspice exit code {code}")
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|fatal|timestep too small|aborted", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return text


def run(folder, name, text):
    return finish(folder, start(folder, name, text))


def results(text, names, source):
    """Values of the 'RESULT name value' lines that a deck echoes."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{source}: unparsed line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{source}: unparsed value in {line!r}")
        if not math.isfinite(value):
            raise BenchError(f"{source}: {fields[1]} is not finite")
        found[fields[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing[:5])}")
    return found


def read_columns(path, count, least=5):
    """Rows of an ngspice wrdata file of count vectors: the scale, then each value."""
    return wrdata.read_columns(path, count, least, BenchError)


def crossing(xs, ys, level, rising, start=None):
    """First x after start where y crosses level in the given direction, interpolated."""
    for index in range(1, len(xs)):
        if start is not None and xs[index] < start:
            continue
        y0, y1 = ys[index - 1], ys[index]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            return xs[index - 1] + (xs[index] - xs[index - 1]) * (level - y0) / (y1 - y0)
    return None


# DECKS
# Leaf cells that the blocks use; a configuration that lists only the drawn slice gets
# them from their xschem netlists, as the column decks do (benches/inc/leaves.spice)
LEAVES = ("rk_cell", "rk_pre", "rk_wdrv", "rk_sense", "rk_lvlup", "rk_row_inv",
          "rk_row_buffer", "rk_row_fanout", "rk_row_nand2", "rk_row_nor2", "rk_row_readnor",
          "rk_row_wldrv", "rk_row_vgdrv")


def leaf_includes(netlist):
    with open(netlist) as handle:
        listed = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    lines = []
    for leaf in LEAVES:
        if leaf in listed:
            continue
        path = os.path.join(ROOT, "build", "xschem", f"{leaf}.spice")
        if not os.path.isfile(path):
            raise BenchError(f"{leaf} is neither in {netlist} nor built at {path}")
        lines.append(f".include {path}")
    return lines


def deck_head(title, env, mismatch=False):
    lines = [f"* {title}", f".include {env['header']}"]
    if mismatch:
        # signoff's header leaves mismatch off for a row without samples: these cells
        # are the bench's own samples, each instance its own draw from the header's seed
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {env['netlist']}"] + leaf_includes(env["netlist"]) + [""]
    return lines


def slice_names(netlist):
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt rk_slice .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError(f"{netlist}: no rk_slice")
    flat = re.search(r"\bx0_t\b", body.group(0)) is not None
    join = "_" if flat else "."
    return {"t": f"x0{join}t", "f": f"x0{join}f", "latch": f"xlvlup{join}latch",
            "latch_n": f"xlvlup{join}latch_n"}, body.group(0)


def slice_wire_ff(body, net="QF"):
    """Extracted wire capacitance on one slice net, from the netlist's capacitors."""
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net in (fields[1], fields[2]):
            total += spice_number(fields[3])
    return total * 1e15


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError(f"unparsed SPICE number {text!r}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, None: 1.0}[match.group(2).lower() if match.group(2) else None]
    return float(match.group(1)) * scale


def wire_ff(source, name):
    """The capacitor NAME's wire estimate in fF, from spice/SOURCE."""
    path = os.path.join(ROOT, "spice", source)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == name:
                return spice_number(fields[3]) * 1e15
    raise BenchError(f"{path}: no {name}")


def read_bar_wire_ff():
    """The read_bar line's wire estimate."""
    return wire_ff("rk_rowdec.spice", "cw_read_bar")


def quad_wire_ff():
    """The column wire estimate over the quads."""
    return wire_ff("rk_column.spice", "cwq_qf")


def static_deck(env):
    """Read current with the VG driver, sense trip and bit-line capacitance, per VDDM."""
    lines = deck_head("model blocks: read stack with its VG driver, sense trip, bit-line C", env)
    # Every bit line follows frac x VDDM, a ramp slow enough to read as DC (the stacks'
    # currents and the sense inverter's transfer) while the cells keep their .ic states.
    # A further cell a supply reads its bit line held at VDDM while its WLR follows
    # gate x VDDM from 0 to 1: the stack's current against its gate drive (turn-on).
    lines += [f"vddl vddl 0 {env['vdd']}",
              f"vfrac frac 0 dc {AC_BIAS} PWL(0 1 {RAMP_START} 1 {RAMP_START + RAMP} {RAMP_LOW})",
              f"vgate gate 0 dc 1 PWL(0 0 {RAMP_START} 0 {RAMP_START + RAMP} 1)", ""]
    ics = []
    nodeset = []
    for k, vddm in enumerate(SUPPLIES):
        lines += [f"* VDDM {vddm} V", f"vddm_{k} vddm_{k} 0 {vddm}",
                  f"ebl_{k} bl_{k} 0 frac 0 {vddm}",
                  "* read stacks of a whole row, VG driver and WLR driver selected",
                  f"xvg_{k} vddm_{k} vg_{k} vddm_{k} 0 rk_row_vgdrv",
                  f"xwl_{k} 0 wlr_{k} vddm_{k} 0 rk_row_wldrv",
                  f"vm_{k} bl_{k} qf_{k} 0",
                  f"xr_{k}_0 0 wlr_{k} 0 0 bl_{k} qf_{k} vg_{k} vddm_{k} 0 rk_cell"]
        for column in range(1, COLUMNS):
            lines.append(f"xr_{k}_{column} 0 wlr_{k} 0 0 bl_{k} bl_{k} vg_{k} vddm_{k} 0 rk_cell")
        for column in range(COLUMNS):
            ics += [f"v(xr_{k}_{column}.t)={vddm}", f"v(xr_{k}_{column}.f)=0"]
        lines += ["* the slice's sense and bit line, and one plain cell's share of the bit line",
                  f"vac_{k} bl_{k} qs_{k} dc 0 ac 1",
                  f"xsl_{k} 0 0 0 0 0 0 0 0 vddm_{k} vddm_{k} vddm_{k} vddm_{k} vddl 0 0 do_{k}"
                  f" vddm_{k} qs_{k} dt_{k} df_{k} vddm_{k} vddl 0 rk_slice",
                  f"xdl_{k} do_{k} 0 0 vddl vddl ndl_{k} sky130_fd_sc_hd__buf_1",
                  f"vcc_{k} bl_{k} qc_{k} dc 0 ac 1",
                  f"xc_{k} 0 0 0 0 vddm_{k} qc_{k} vddm_{k} vddm_{k} 0 rk_cell",
                  "* the turn-on cell, with a VG driver of its own",
                  f"egate_{k} wg_{k} 0 gate 0 {vddm}",
                  f"xvo_{k} vddm_{k} vgo_{k} vddm_{k} 0 rk_row_vgdrv",
                  f"vmo_{k} vddm_{k} qo_{k} 0",
                  f"xo_{k} 0 wg_{k} 0 0 vddm_{k} qo_{k} vgo_{k} vddm_{k} 0 rk_cell", ""]
        ics += [f"v(xo_{k}.t)={vddm}", f"v(xo_{k}.f)=0"]
        nodeset += [f"v(xc_{k}.t)={vddm}", f"v(xc_{k}.f)=0"]
    for index in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[index:index + 8]))
    for index in range(0, len(nodeset), 8):
        lines.append(".nodeset " + " ".join(nodeset[index:index + 8]))
    currents = " ".join(f"i(vm_{k})" for k in range(len(SUPPLIES)))
    senses = " ".join(f"v(xsl_{k}.sq1)" for k in range(len(SUPPLIES)))
    probes = " ".join(f"i(vac_{k}) i(vcc_{k})" for k in range(len(SUPPLIES)))
    turn_on = " ".join(f"i(vmo_{k})" for k in range(len(SUPPLIES)))
    lines += [f".save v(frac) v(gate) {currents} {senses} {probes} {turn_on}", "", ".control",
              "set num_threads=1",
              "ac lin 1 100meg 100meg"]
    for k in range(len(SUPPLIES)):
        lines += [f"let cs_{k} = abs(imag(i(vac_{k}))) / (2 * pi * 1e8)",
                  f"let cc_{k} = abs(imag(i(vcc_{k}))) / (2 * pi * 1e8)",
                  f"echo RESULT cslice_{k} $&cs_{k}", f"echo RESULT ccell_{k} $&cc_{k}"]
    lines += [f"tran 0.5n {RAMP_START + RAMP} 0 1n",
              f"wrdata static_ramp.txt v(frac) {currents} {senses}",
              f"wrdata static_gate.txt v(gate) {turn_on}",
              "rusage", ".endc", ".end", ""]
    return "\n".join(lines)


AC_BIAS = 0.7
RAMP_START, RAMP, RAMP_LOW = 5e-9, 200e-9, 0.05


def parse_static(folder, text, slice_cells=4):
    count = len(SUPPLIES)
    names = [f"cslice_{k}" for k in range(count)] + [f"ccell_{k}" for k in range(count)]
    values = results(text, names, "static")
    ramp = read_columns(os.path.join(folder, "static_ramp.txt"), 1 + 2 * count, least=50)
    ramp = [row for row in ramp if row[0] >= RAMP_START]
    fractions = [row[1] for row in ramp]
    gate = read_columns(os.path.join(folder, "static_gate.txt"), 1 + count, least=50)
    gate = [row for row in gate if row[0] >= RAMP_START]
    points = []
    for k, vddm in enumerate(SUPPLIES):
        sq1 = [row[2 + count + k] for row in ramp]
        trip = crossing(fractions[::-1], sq1[::-1], vddm / 2, rising=False)
        if trip is None:
            raise BenchError(f"static: the sense output never crosses {vddm / 2} V at {vddm} V")
        v_trip = trip * vddm
        # I_read: the current that discharges the bit line from VDDM to the trip in the
        # same time as the stack does, the harmonic mean over the swing
        swing = sorted((row[1] * vddm, row[2 + k]) for row in ramp if row[1] * vddm >= v_trip)
        if len(swing) < 10:
            raise BenchError(f"static: too few read-current points at {vddm} V")
        if any(current <= 0 for _, current in swing):
            raise BenchError(f"static: no read current at {vddm} V")
        inverse = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2
                      for (v0, i0), (v1, i1) in zip(swing, swing[1:]))
        i_read = (swing[-1][0] - swing[0][0]) / inverse
        c_slice = values[f"cslice_{k}"] * 1e15
        c_cell = values[f"ccell_{k}"] * 1e15
        rest = (COLUMNS - slice_cells) * c_cell + quad_wire_ff()
        points.append({"vddm": vddm, "v_trip": v_trip, "i_read_ua": i_read * 1e6,
                       "f_on": turn_on_share([row[1] for row in gate], [row[2 + k] for row in gate], vddm),
                       "c_slice_ff": c_slice, "c_cell_ff": c_cell,
                       "c_bitline_ff": c_slice + rest, "c_rest_ff": rest})
    return points


def turn_on_share(drive, currents, vddm):
    """The mean of I(g) / I(1) over a gate drive g that ramps 0 to 1: the share of full
    current that the stack carries on average while its WLR ramps."""
    pairs = sorted(zip(drive, currents))
    if len(pairs) < 10 or pairs[0][0] > 0.01 or pairs[-1][0] < 0.99:
        raise BenchError(f"static: the turn-on ramp at {vddm} V does not span 0 to 1")
    full = pairs[-1][1]
    if not full > 0:
        raise BenchError(f"static: no read current at full WLR at {vddm} V")
    area = sum((g1 - g0) * (i0 + i1) / 2 for (g0, i0), (g1, i1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0]) / full


def chain_deck(env, static, names):
    """Read path per VDDM: RE buffer, row driver path, 16 cells on VG and WLR, two slices."""
    vdd = env["vdd"]
    lines = deck_head("model blocks: read path of one quad row, two columns reading 1 and 0", env)
    lines += [f"vddl vddl 0 {vdd}", f"vre ire 0 PWL(0 0 2n 0 2.1n {vdd})", ""]
    ics = []
    saves = []
    meas_lines = []
    for k, point in enumerate(static):
        vddm, trip = point["vddm"], point["v_trip"]
        lines += [f"* VDDM {vddm} V", f"vddm_{k} vddm_{k} 0 {vddm}",
                  f"xbre_{k} ire 0 0 vddl vddl re_{k} sky130_fd_sc_hd__buf_4",
                  f"xfan_{k} re_{k} rbar_{k} vddm_{k} 0 rk_row_fanout",
                  "* the selected row's read NOR and the 15 others on read_bar",
                  f"xsel_{k} 0 rbar_{k} rsel_{k} vddm_{k} 0 rk_row_readnor",
                  f"crb_{k} rbar_{k} 0 {read_bar_wire_ff():.4g}f"]
        for row in range(1, 16):
            lines.append(f"xnsel_{k}_{row} vddm_{k} rbar_{k} nsel_{k}_{row} vddm_{k} 0 rk_row_readnor")
        lines += [f"xvg_{k} rsel_{k} vg_{k} vddm_{k} 0 rk_row_vgdrv",
                  f"xrd_{k} rsel_{k} rlow_{k} vddm_{k} 0 rk_row_inv",
                  f"xwlr_{k} rlow_{k} wlr_{k} vddm_{k} 0 rk_row_wldrv",
                  f"cvgw_{k} vg_{k} 0 {COLUMNS * ROW_WIRE['vg']:.4g}",
                  f"cwlrw_{k} wlr_{k} 0 {COLUMNS * ROW_WIRE['wlr']:.4g}"]
        # The read row is a quad row, as in the access bench's first reads: the selected
        # cells are plain cells on each slice's bit lines, and the slices' own rows stay idle.
        for side in "ab":
            lines += [f"xs{side}_{k} 0 0 0 0 0 0 0 0 vddm_{k} vddm_{k} vddm_{k} vddm_{k} vddl 0 0"
                      f" do{side}_{k} qt{side}_{k} qf{side}_{k} dt{side}_{k} df{side}_{k}"
                      f" vddm_{k} vddl 0 rk_slice",
                      f"xsel{side}_{k} 0 wlr_{k} 0 0 qt{side}_{k} qf{side}_{k} vg_{k} vddm_{k} 0 rk_cell",
                      f"xdl{side}_{k} do{side}_{k} 0 0 vddl vddl ndl{side}_{k} sky130_fd_sc_hd__buf_1",
                      f"crt{side}_{k} qt{side}_{k} 0 {point['c_rest_ff'] - point['c_cell_ff']:.4g}f",
                      f"crf{side}_{k} qf{side}_{k} 0 {point['c_rest_ff'] - point['c_cell_ff']:.4g}f"]
            ics += [f"v(qt{side}_{k})={vddm}", f"v(qf{side}_{k})={vddm}"]
            for row in range(4):
                one = row % 2 == 0
                ics += [f"v(xs{side}_{k}.{names['t'].replace('x0', f'x{row}')})={vddm if one else 0}",
                        f"v(xs{side}_{k}.{names['f'].replace('x0', f'x{row}')})={0 if one else vddm}"]
        # a reads 1 (QF falls, DO rises), b reads 0 (QT falls, DO falls)
        ics += [f"v(xsela_{k}.t)={vddm}", f"v(xsela_{k}.f)=0",
                f"v(xselb_{k}.t)=0", f"v(xselb_{k}.f)={vddm}",
                f"v(xsa_{k}.{names['latch_n']})={vdd}", f"v(xsa_{k}.{names['latch']})=0",
                f"v(xsb_{k}.{names['latch_n']})=0", f"v(xsb_{k}.{names['latch']})={vdd}"]
        for column in range(1, COLUMNS - 1):
            lines += [f"xc_{k}_{column} 0 wlr_{k} 0 0 qt_{k}_{column} qf_{k}_{column} vg_{k} vddm_{k} 0 rk_cell",
                      f"ct_{k}_{column} qt_{k}_{column} 0 {point['c_bitline_ff']:.4g}f",
                      f"cf_{k}_{column} qf_{k}_{column} 0 {point['c_bitline_ff']:.4g}f"]
            one = column % 2 == 0
            ics += [f"v(xc_{k}_{column}.t)={vddm if one else 0}",
                    f"v(xc_{k}_{column}.f)={0 if one else vddm}",
                    f"v(qt_{k}_{column})={vddm}", f"v(qf_{k}_{column})={vddm}"]
        lines.append("")
        saves += [f"v(re_{k})", f"v(rsel_{k})", f"v(vg_{k})", f"v(wlr_{k})", f"v(qfa_{k})", f"v(qtb_{k})",
                  f"v(xsa_{k}.sq1)", f"v(xsb_{k}.sq0)", f"v(doa_{k})", f"v(dob_{k})"]
        half = vddm / 2
        meas_lines += [f"meas tran tre_{k} when v(re_{k})={vdd / 2} rise=1",
                     f"meas tran tsel_{k} when v(rsel_{k})={half} rise=1",
                     f"meas tran tvg_{k} when v(vg_{k})={half} fall=1",
                     f"meas tran twl_{k} when v(wlr_{k})={half} rise=1",
                     f"meas tran tvg90_{k} when v(vg_{k})={0.9 * vddm} fall=1",
                     f"meas tran tvg10_{k} when v(vg_{k})={0.1 * vddm} fall=1",
                     f"meas tran twl10_{k} when v(wlr_{k})={0.1 * vddm} rise=1",
                     f"meas tran twl90_{k} when v(wlr_{k})={0.9 * vddm} rise=1",
                     f"meas tran tbla_{k} when v(qfa_{k})={trip} fall=1",
                     f"meas tran tsqa_{k} when v(xsa_{k}.sq1)={half} rise=1",
                     f"meas tran tdoa_{k} when v(doa_{k})={vdd / 2} rise=1",
                     f"meas tran tblb_{k} when v(qtb_{k})={trip} fall=1",
                     f"meas tran tsqb_{k} when v(xsb_{k}.sq0)={half} rise=1",
                     f"meas tran tdob_{k} when v(dob_{k})={vdd / 2} fall=1"]
    for index in range(0, len(ics), 6):
        lines.append(".ic " + " ".join(ics[index:index + 6]))
    for index in range(0, len(saves), 10):
        lines.append(".save " + " ".join(saves[index:index + 10]))
    # The run ends well after the slowest point's bit line would reach 0 at its static
    # current: 8 times that, and 10 ns for the row, sense and latch
    slowest = max(point["c_bitline_ff"] * point["vddm"] / point["i_read_ua"] for point in static)
    stop = 2.1 + 8 * slowest + 10
    lines += ["", ".control", "set num_threads=1", f"tran 10p {stop:.1f}n 0 {tmax_ps(stop)}p"] + meas_lines
    for k in range(len(static)):
        for name in CHAIN_TIMES:
            lines.append(f"echo RESULT {name}_{k} $&{name}_{k}")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


CHAIN_TIMES = ("tre", "tsel", "tvg", "twl", "tvg90", "tvg10", "twl10", "twl90", "tbla", "tsqa",
               "tdoa", "tblb", "tsqb", "tdob")


def parse_chain(text, static):
    names = [f"{name}_{k}" for k in range(len(static)) for name in CHAIN_TIMES]
    values = results(text, names, "chain")
    blocks = []
    for k, point in enumerate(static):
        time = {name: values[f"{name}_{k}"] * 1e9 for name in CHAIN_TIMES}
        row_end = max(time["tvg"], time["twl"])
        sense = max(time["tsqa"] - time["tbla"], time["tsqb"] - time["tblb"])
        lvlup = max(time["tdoa"] - time["tsqa"], time["tdob"] - time["tsqb"])
        chain_total = max(time["tdoa"], time["tdob"]) - time["tre"]
        bitline = max(time["tbla"], time["tblb"]) - row_end
        # the gate drive's edge, 0 to 100% as a ramp: the slower of WLR's rise and VG's fall
        edge = max(time["twl90"] - time["twl10"], time["tvg10"] - time["tvg90"]) / 0.8
        blocks.append(dict(point, t_row_ns=row_end - time["tre"],
                           t_select_ns=time["tsel"] - time["tre"],
                           t_driver_ns=row_end - time["tsel"], t_edge_ns=edge,
                           t_sense_ns=sense, t_lvlup_ns=lvlup, t_bitline_chain_ns=bitline,
                           t_chain_ns=chain_total))
    return blocks


def tmax_ps(stop_ns):
    """TMAX 50 ps (at 0.5 ns the sense and DO edges were crossed in one or two steps), or a
    thousandth of a run that a far slower read path makes long (the VG driver fault)."""
    return max(50, round(stop_ns))


def latch_deck(env, blocks, names):
    """Level-up latch per VDDM and per VDDL end: the slice's own sense and rk_lvlup, with
    its wires, read by a plain cell through a VG driver onto the rest of the bit line, so
    that SQ has the read path's edge."""
    lines = deck_head("model blocks: the slice's sense and level-up latch at both ends of VDDL", env)
    ics, meas_lines, tags = [], [], []
    longest = 0.0
    for k, point in enumerate(blocks):
        vddm = point["vddm"]
        longest = max(longest, point["t_bitline_chain_ns"])
        rest = point["c_rest_ff"] - point["c_cell_ff"]
        lines += [f"* VDDM {vddm} V", f"vddm_{k} vddm_{k} 0 {vddm}",
                  f"vwlr_{k} wlr_{k} 0 PWL(0 0 1n 0 1.05n {vddm})",
                  f"xvg_{k} vddm_{k} vg_{k} vddm_{k} 0 rk_row_vgdrv"]
        for j, vddl in enumerate(LATCH_VDDL):
            tag = f"{k}_{j}"
            idle = f"0 0 0 0 0 0 0 0 vddm_{k} vddm_{k} vddm_{k} vddm_{k} vddl_{tag} 0 0"
            lines += [f"vddl_{tag} vddl_{tag} 0 {vddl}"]
            # a reads 1: QF falls, SQ1 sets the latch, DO rises; b reads 0: QT falls
            for side, one in (("a", True), ("b", False)):
                lines += [f"xs{side}_{tag} {idle} do{side}_{tag} qt{side}_{tag} qf{side}_{tag}"
                          f" dt{side}_{tag} df{side}_{tag} vddm_{k} vddl_{tag} 0 rk_slice",
                          f"xc{side}_{tag} 0 wlr_{k} 0 0 qt{side}_{tag} qf{side}_{tag} vg_{k}"
                          f" vddm_{k} 0 rk_cell",
                          f"crt{side}_{tag} qt{side}_{tag} 0 {rest:.4g}f",
                          f"crf{side}_{tag} qf{side}_{tag} 0 {rest:.4g}f",
                          f"xd{side}_{tag} do{side}_{tag} 0 0 vddl_{tag} vddl_{tag} nd{side}_{tag}"
                          f" sky130_fd_sc_hd__buf_1"]
                ics += [f"v(qt{side}_{tag})={vddm}", f"v(qf{side}_{tag})={vddm}",
                        f"v(xc{side}_{tag}.t)={vddm if one else 0}",
                        f"v(xc{side}_{tag}.f)={0 if one else vddm}"]
            ics += [f"v(xsa_{tag}.{names['latch_n']})={vddl}", f"v(xsa_{tag}.{names['latch']})=0",
                    f"v(xsb_{tag}.{names['latch_n']})=0", f"v(xsb_{tag}.{names['latch']})={vddl}"]
            meas_lines += [f"meas tran tsqa_{tag} when v(xsa_{tag}.sq1)={vddm / 2} rise=1",
                           f"meas tran tdoa_{tag} when v(doa_{tag})={vddl / 2} rise=1",
                           f"meas tran tsqb_{tag} when v(xsb_{tag}.sq0)={vddm / 2} rise=1",
                           f"meas tran tdob_{tag} when v(dob_{tag})={vddl / 2} fall=1"]
            tags.append(tag)
        lines.append("")
    start_ns = 1.0
    for index in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[index:index + 8]))
    saves = [f"v(xsa_{tag}.sq1) v(doa_{tag}) v(xsb_{tag}.sq0) v(dob_{tag})" for tag in tags]
    for index in range(0, len(saves), 4):
        lines.append(".save " + " ".join(saves[index:index + 4]))
    stop = start_ns + longest + 20
    lines += ["", ".control", "set num_threads=1", f"tran 10p {stop:.1f}n 0 {tmax_ps(stop)}p"] + meas_lines
    for tag in tags:
        for name in LATCH_TIMES:
            lines.append(f"echo RESULT {name}_{tag} $&{name}_{tag}")
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


LATCH_TIMES = ("tsqa", "tdoa", "tsqb", "tdob")


def parse_latch(text, static):
    """Per VDDM and VDDL: set (a, DO rises) and reset (b, DO falls), SQ at VDDM / 2 to DO
    at VDDL / 2."""
    names = [f"{name}_{k}_{j}" for k in range(len(static)) for j in range(len(LATCH_VDDL))
             for name in LATCH_TIMES]
    values = results(text, names, "latch")
    points = []
    for k, point in enumerate(static):
        for j, vddl in enumerate(LATCH_VDDL):
            time = {name: values[f"{name}_{k}_{j}"] * 1e9 for name in LATCH_TIMES}
            points.append({"vddm": point["vddm"], "vddl": vddl,
                           "t_set_ns": time["tdoa"] - time["tsqa"],
                           "t_reset_ns": time["tdob"] - time["tsqb"]})
    return points


# LOADS FROM THE NETLIST
# Gate oxide of the kit's 1.8 V devices: eps_ox / toxe, toxe 4.148 nm in the 01v8 models
C_OX_FF_PER_UM2 = 8.3


def leaf_text(netlist, name):
    """The .subckt NAME of the configuration's netlist, or of its xschem netlist."""
    for path in (netlist, os.path.join(ROOT, "build", "xschem", f"{name}.spice")):
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
        body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if body:
            return body.group(0)
    raise BenchError(f"no subcircuit {name} in {netlist} or build/xschem")


def gate_ff(body, node):
    """Gate-oxide capacitance on one node of a subcircuit: W * L * C_ox of each device
    whose gate it is (the device line's third node)."""
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xXmM" or fields[2] != node:
            continue
        size = {key.upper(): value for key, value in re.findall(r"\b([WLwl])=([0-9.]+)", line)}
        if "W" not in size or "L" not in size:
            raise BenchError(f"device {fields[0]}: no W or L")
        total += float(size["W"]) * float(size["L"]) * C_OX_FF_PER_UM2
    if total == 0:
        raise BenchError(f"no gate on {node}")
    return total


def loads_ff(netlist, names, body):
    """The C of each term's node, in fF (the bit line's comes from the static deck's AC);
    the slice's nodes add its extracted wire, none in a schematic slice."""
    cell = leaf_text(netlist, "rk_cell")
    lvlup = leaf_text(netlist, "rk_lvlup")
    latch_n = names["latch_n"].split(".")[-1] if "." in names["latch_n"] else names["latch_n"]
    return {
        # read NOR's load: the VG driver's and the row inverter's gates
        "c_select_ff": gate_ff(leaf_text(netlist, "rk_row_vgdrv"), "A")
                       + gate_ff(leaf_text(netlist, "rk_row_inv"), "A"),
        # WLR driver's load: 16 cells' two read-access gates and the row wire
        "c_wlr_ff": COLUMNS * (gate_ff(cell, "WLR") + ROW_WIRE["wlr"] * 1e15),
        # sense inverter's load: the level-up's set NMOS gate and the wire
        "c_sq_ff": gate_ff(lvlup, "SQ1") + slice_wire_ff(body, "sq1"),
        # latch node: the other latch inverter's and the DO inverter's gates and the wire
        "c_latch_ff": gate_ff(lvlup, "LATCH_N") + slice_wire_ff(body, latch_n),
    }


def mismatch_deck(env):
    """Cell samples: hold butterfly and read currents (DC), write margin both ways (ramps)."""
    ramp = 2e-6
    lines = deck_head("model blocks: cell mismatch samples", env, mismatch=True)
    lines += [".param r_t=1m r_f=1t", "vsweep sweep 0 0", "vvg vg 0 0", ""]
    first, second = 100e-9, 100e-9 + ramp + 400e-9
    ics = []
    for s, vddm in enumerate(MISMATCH_VDDM):
        lines += [f"* VDDM {vddm} V", f"vddm_{s} vddm_{s} 0 {vddm}",
                  f"eforce_{s} force_{s} 0 sweep 0 {vddm}", f"vwlr_{s} wlr_{s} 0 {vddm}",
                  f"vwlw_{s} wlw_{s} 0 PWL(0 0 {first} 0 {first + ramp} {vddm} {first + ramp + 50e-9} {vddm}"
                  f" {first + ramp + 60e-9} 0 {second} 0 {second + ramp} {vddm})",
                  "* write 1 on the first ramp, write 0 on the second",
                  f"vdt_{s} dt_{s} 0 PWL(0 0 40n 0 41n {vddm} {first + ramp + 150e-9} {vddm}"
                  f" {first + ramp + 151e-9} 0)",
                  f"vdf_{s} df_{s} 0 PWL(0 0 {first + ramp + 200e-9} 0 {first + ramp + 201e-9} {vddm})"]
        for i in range(SAMPLES):
            cell = f"x_{s}_{i}"
            lines += [f"{cell} wlw_{s} wlr_{s} dt_{s} df_{s} qt_{s}_{i} qf_{s}_{i} vg vddm_{s} 0 rk_cell",
                      f"vqt_{s}_{i} qt_{s}_{i} 0 {vddm}", f"vqf_{s}_{i} qf_{s}_{i} 0 {vddm}",
                      f"rt_{s}_{i} force_{s} {cell}.t {{r_t}}", f"rf_{s}_{i} force_{s} {cell}.f {{r_f}}"]
            ics += [f"v({cell}.t)=0", f"v({cell}.f)={vddm}"]
        lines.append("")
    for index in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[index:index + 8]))
    cells = [f"x_{s}_{i}" for s in range(len(MISMATCH_VDDM)) for i in range(SAMPLES)]
    nodes = " ".join(f"v({cell}.t) v({cell}.f)" for cell in cells)
    currents = " ".join(f"i(vqf_{cell[2:]}) i(vqt_{cell[2:]})" for cell in cells)
    wlw = " ".join(f"v(wlw_{s})" for s in range(len(MISMATCH_VDDM)))
    t_nodes = " ".join(f"v({cell}.t)" for cell in cells)
    lines += ["", ".control", "set num_threads=1", "dc vsweep 0 1 0.005",
              f"wrdata mismatch_force_t.txt {nodes}", f"wrdata mismatch_read.txt {currents}",
              "alterparam r_t=1t", "alterparam r_f=1m", "reset", "dc vsweep 0 1 0.005",
              f"wrdata mismatch_force_f.txt {nodes}",
              "alterparam r_f=1t", "reset", f"tran 2n {second + ramp + 100e-9} 0 5n",
              f"wrdata mismatch_write.txt {wlw} {t_nodes}", "rusage", ".endc", ".end", ""]
    return "\n".join(lines), (first, second, ramp)


def parse_mismatch(folder, timing):
    first, second, ramp = timing
    count = len(MISMATCH_VDDM) * SAMPLES
    force_t = read_columns(os.path.join(folder, "mismatch_force_t.txt"), 2 * count, least=10)
    force_f = read_columns(os.path.join(folder, "mismatch_force_f.txt"), 2 * count, least=10)
    currents = read_columns(os.path.join(folder, "mismatch_read.txt"), 2 * count, least=10)
    write = read_columns(os.path.join(folder, "mismatch_write.txt"),
                         len(MISMATCH_VDDM) + count, least=100)
    times = [row[0] for row in write]
    samples = []
    for s, vddm in enumerate(MISMATCH_VDDM):
        row = {"vddm": vddm, "wm_mv": [], "snm_mv": [], "i_on_ua": [], "i_off_ua": []}
        wlw = [line[1 + s] for line in write]
        for i in range(SAMPLES):
            n = s * SAMPLES + i
            butterfly_t = [(line[1 + 2 * n], line[2 + 2 * n]) for line in force_t]
            butterfly_f = [(line[1 + 2 * n], line[2 + 2 * n]) for line in force_f]
            try:
                lobe_a, lobe_b = lobe_squares(butterfly_t, butterfly_f)
            except MeasurementError as error:
                raise BenchError(f"mismatch: sample {n}: {error}")
            row["snm_mv"].append(min(lobe_a, lobe_b) * 1000)
            # the first sweep's last point has T forced to VDDM: QF's stack on, QT's off
            row["i_on_ua"].append(-currents[-1][1 + 2 * n] * 1e6)
            row["i_off_ua"].append(-currents[-1][2 + 2 * n] * 1e6)
            node_t = [line[1 + len(MISMATCH_VDDM) + n] for line in write]
            flips = []
            for rising, begin in ((True, first), (False, second)):
                when = crossing(times, node_t, vddm / 2, rising, start=begin)
                if when is None or when > begin + ramp:
                    raise BenchError(f"mismatch: sample {n} at {vddm} V was never written "
                                     f"{'1' if rising else '0'}")
                flips.append(interpolate(times, wlw, when))
            row["wm_mv"].append((vddm - max(flips)) * 1000)
        if min(row["i_on_ua"]) <= 0 or min(row["i_off_ua"]) <= 0:
            raise BenchError(f"mismatch: read current of the wrong sign at {vddm} V")
        samples.append(row)
    return samples


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            if xs[index] == xs[index - 1]:
                return ys[index]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    raise BenchError(f"time {x} outside the waveform")


def array_deck(env, mode):
    """The access bench's own deck, with the extracted slice from the netlist."""
    source = os.path.join(ROOT, "benches", f"access_{mode}.sp")
    with open(source) as handle:
        deck = handle.read().splitlines()
    lines = deck_head(f"model: transistor read of the whole array, {mode} mode", env)
    for line in deck[1:]:
        if line.strip().lower() == ".end":
            continue
        if "spice/rk_slice.spice" in line:
            continue
        lines.append(line.replace("$ROOT", ROOT))
    # batch run: ngspice evaluates the deck's param measures only outside a control run
    lines += [".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def measures(text, names, source):
    """Values of the deck's own measures, as ngspice prints them after a batch run."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} = {match.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return found


def access_error(predicted_ns, measured_ns):
    """The model's read access against the transistors', in percent of the transistors'."""
    for name, value in (("model", predicted_ns), ("transistor", measured_ns)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"{name} read access of {value} ns")
    return abs(predicted_ns - measured_ns) / measured_ns * 100


# CONTROLLER AND DECK CONSTANTS
def read_windows_ns():
    """RE high time per mode: the controller's read window in cycles of the access bench."""
    with open(os.path.join(ROOT, "rtl", "rk_ctrl.sv")) as handle:
        rtl = handle.read()
    with open(os.path.join(ROOT, "benches", "inc", "access.spice")) as handle:
        cycle = re.search(r"\btc=([0-9.]+)n\b", handle.read())
    if not cycle:
        raise BenchError("no cycle time tc in benches/inc/access.spice")
    windows = {}
    for mode in MODES:
        match = re.search(rf"READ_WINDOW_{mode.upper()}\s*=\s*(\d+)", rtl)
        if not match:
            raise BenchError(f"no READ_WINDOW_{mode.upper()} in rtl/rk_ctrl.sv")
        windows[mode] = int(match.group(1)) * float(cycle.group(1))
    return windows


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vddm_hi": "SIGNOFF_VDDM_HI",
             "vddm_lo": "SIGNOFF_VDDM_LO"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    env = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "vddm_hi", "vddm_lo"):
        env[key] = float(env[key])
    return env


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    fit_only = "--fit-only" in argv
    prefix = "model_fit" if fit_only else "model"
    try:
        env = environment()
        folder = env["dir"]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        names, body = slice_names(env["netlist"])

        # the cell samples run beside the static deck (3.6 GB at most, under a whole-array
        # read), then the read path (3.1 GB) and the latch (2.3 GB), each alone
        jobs = [start(folder, "static", static_deck(env))]
        if not fit_only:
            text, timing = mismatch_deck(env)
            jobs.append(start(folder, "mismatch", text))
        try:
            static = parse_static(folder, finish(folder, jobs[0]))
            samples = None
            if not fit_only:
                finish(folder, jobs[1])
                samples = parse_mismatch(folder, timing)
            blocks = parse_chain(run(folder, "chain", chain_deck(env, static, names)), static)
            latches = parse_latch(run(folder, "latch", latch_deck(env, blocks, names)), blocks)
        finally:
            for _, process, _ in jobs:
                if process.poll() is None:
                    process.kill()
                    process.wait()

        fitted = [block for block in blocks if block["vddm"] in BLOCK_VDDM]
        check = [block for block in blocks if block["vddm"] not in BLOCK_VDDM]
        loads = loads_ff(env["netlist"], names, body)
        model = Model(env["corner"], env["vdd"],
                      fit_access(fitted, [p for p in latches if p["vddm"] in BLOCK_VDDM], loads),
                      fit_failure(samples) if samples else None, read_windows_ns(),
                      {"blocks": fitted, "check": check, "latch": latches, "loads_ff": loads,
                       "mismatch": samples, "c_slice_wire_ff": slice_wire_ff(body)})
        vddm = {"fast": env["vddm_hi"], "low": env["vddm_lo"]}
        predicted = {mode: model.t_access_ns(mode, vddm[mode], env["vdd"]) for mode in MODES}

        if not fit_only:
            for mode in MODES:
                text = run(folder, f"array_{mode}", array_deck(env, mode))
                values = measures(text, ["t_access_ns", "read_errors"], f"array_{mode}")
                model.transistor.append({"mode": mode, "vddm": vddm[mode], "vddl": env["vdd"],
                                         "t_access_ns": values["t_access_ns"],
                                         "read_errors": values["read_errors"]})
        model.to_json(os.path.join(folder, f"{prefix}.json" if fit_only else "model.json"))
    except (BenchError, ModelError, OSError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    print(f"* {prefix}: figures of the Python model fitted from this corner's block simulations;"
          " tran_ figures are the bench's own transistor reads")
    for mode in MODES:
        print(f"t_access_{mode}_ns = {predicted[mode]:.4f}")
    for mode in MODES:
        for name, value in model.terms_ns(vddm[mode], env["vdd"]).items():
            print(f"{name}_{mode}_ns = {value:.4f}")
    print(f"* {prefix}: model against the chain deck's transistors at a VDDM no fit saw, and at"
          " each fitted one; signed, in percent of the chain's read path")
    for block in check + fitted:
        chain = block["t_chain_ns"]
        error = (model.t_access_ns("fast", block["vddm"], env["vdd"]) - chain) / chain * 100
        label = "check" if block in check else "fitted"
        supply = f"{block['vddm']:.2f}".replace(".", "v")
        print(f"chain_error_{label}_{supply}_pct = {error:.2f}")
    print(f"k_on = {model.access['k_on']():.3f}")
    if fit_only:
        return 0
    for read in model.transistor:
        mode = read["mode"]
        try:
            error = access_error(predicted[mode], read["t_access_ns"])
        except BenchError as problem:
            print(f"{prefix}: {mode} mode: {problem}", file=sys.stderr)
            return 1
        signed = (predicted[mode] - read["t_access_ns"]) / read["t_access_ns"] * 100
        print(f"tran_access_{mode}_ns = {read['t_access_ns']:.4f}")
        print(f"tran_read_errors_{mode} = {read['read_errors']:.0f}")
        print(f"access_error_{mode}_pct = {error:.2f}")
        print(f"access_error_signed_{mode}_pct = {signed:.2f}")
    for mode in MODES:
        logs = model.log10_p_fail_bit(mode, vddm[mode])
        for name in ("write", "hold", "read", "total"):
            print(f"log10_p_{name}_{mode} = {logs[name]:.2f}")
        print(f"log10_yield_loss_{mode} = {model.log10_yield_loss(mode, vddm[mode]):.2f}")
        try:
            lowest = model.lowest_vddm(mode, 0.999)
        except ModelError as error:
            print(f"{prefix}: {error}", file=sys.stderr)
            return 1
        print(f"lowest_vddm_{mode}_v = {lowest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
