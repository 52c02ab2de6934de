import math
import os

import pytest

from rawbit.modelbench import (CHAIN_TIMES, LATCH_TIMES, LATCH_VDDL, MISMATCH_VDDM, SAMPLES,
                               BenchError, C_OX_FF_PER_UM2, access_error, gate_ff, parse_chain,
                               parse_latch, parse_mismatch, tmax_ps, turn_on_share)
from rawbit.snm import lobe_squares



# READ PATH TIMES
# Times in ns of one supply point; a reads 1 and b reads 0
CHAIN = {"tre": 1.00, "tsel": 1.10, "tvg": 1.30, "twl": 1.20, "tvg90": 1.25, "tvg10": 1.35,
         "twl10": 1.10, "twl90": 1.26, "tbla": 2.00, "tblb": 2.20,
         "tsqa": 2.10, "tsqb": 2.25, "tdoa": 2.50, "tdob": 2.40}


def chain_text(points):
    """The deck's RESULT lines, in seconds, for a list of times in ns per supply point."""
    lines = ["Circuit: model blocks", "tre_0               =  1.000000e-09"]
    for k, times in enumerate(points):
        for name in CHAIN_TIMES:
            lines.append(f"RESULT {name}_{k} {times[name] * 1e-9:.6e}")
    return "\n".join(lines) + "\n"


def swapped(times):
    """Column a's times given to column b and the reverse, and the VG and WLR edges swapped."""
    pairs = {"tbla": "tblb", "tsqa": "tsqb", "tdoa": "tdob", "tvg": "twl"}
    # VG falls where WLR rises: its 90% crossing is WLR's 10%
    pairs.update({b: a for a, b in pairs.items()})
    return {pairs.get(name, name): value for name, value in times.items()}


STATIC = [{"vddm": 1.8, "v_trip": 0.8}, {"vddm": 0.95, "v_trip": 0.4}]


def test_chain_known_terms():
    slow = {name: 10 * value for name, value in CHAIN.items()}
    blocks = parse_chain(chain_text([CHAIN, slow]), STATIC)
    assert blocks[0]["vddm"] == 1.8 and blocks[0]["v_trip"] == 0.8
    # row: the later of VG and WLR; bit line from there to the later trip
    assert blocks[0]["t_row_ns"] == pytest.approx(0.30)
    # select to RSEL, the driver from there; the edge is WLR's 10 to 90% over 0.8
    assert blocks[0]["t_select_ns"] == pytest.approx(0.10)
    assert blocks[0]["t_driver_ns"] == pytest.approx(0.20)
    assert blocks[0]["t_edge_ns"] == pytest.approx(0.16 / 0.8)
    assert blocks[0]["t_bitline_chain_ns"] == pytest.approx(0.90)
    # sense and latch: the longer of the two columns' own stages
    assert blocks[0]["t_sense_ns"] == pytest.approx(0.10)
    assert blocks[0]["t_lvlup_ns"] == pytest.approx(0.40)
    assert blocks[0]["t_chain_ns"] == pytest.approx(1.50)
    # each supply point keeps its own times
    assert blocks[1]["vddm"] == 0.95
    assert blocks[1]["t_row_ns"] == pytest.approx(3.0)
    assert blocks[1]["t_chain_ns"] == pytest.approx(15.0)


def test_chain_takes_the_later_direction_in_either_order():
    for times in (CHAIN, swapped(CHAIN)):
        block = parse_chain(chain_text([times]), STATIC[:1])[0]
        assert block["t_row_ns"] == pytest.approx(0.30)
        assert block["t_bitline_chain_ns"] == pytest.approx(0.90)
        assert block["t_sense_ns"] == pytest.approx(0.10)
        assert block["t_lvlup_ns"] == pytest.approx(0.40)
        assert block["t_chain_ns"] == pytest.approx(1.50)


def test_chain_missing_time_fails():
    text = chain_text([CHAIN]).replace("RESULT tdob_0", "tdob_0")
    with pytest.raises(BenchError, match="tdob_0"):
        parse_chain(text, STATIC[:1])


def test_chain_of_fewer_points_than_the_supplies_fails():
    with pytest.raises(BenchError):
        parse_chain(chain_text([CHAIN]), STATIC)


def test_chain_garbled_time_fails():
    # a failed measure's variable, as ngspice echoes it
    text = chain_text([CHAIN]).replace("RESULT tsqa_0 2.100000e-09", "RESULT tsqa_0 $&tsqa_0")
    with pytest.raises(BenchError, match="tsqa_0"):
        parse_chain(text, STATIC[:1])
    text = chain_text([CHAIN]).replace("RESULT tsqa_0 2.100000e-09", "RESULT tsqa_0 nan")
    with pytest.raises(BenchError, match="tsqa_0"):
        parse_chain(text, STATIC[:1])


def test_chain_edge_takes_the_slower_of_wlr_and_vg():
    slow_vg = dict(CHAIN, tvg90=1.20, tvg10=1.50)
    assert parse_chain(chain_text([slow_vg]), STATIC[:1])[0]["t_edge_ns"] == pytest.approx(0.30 / 0.8)


# LEVEL-UP LATCH
def latch_text(points):
    lines = []
    for k, rows in enumerate(points):
        for j, times in enumerate(rows):
            for name in LATCH_TIMES:
                lines.append(f"RESULT {name}_{k}_{j} {times[name] * 1e-9:.6e}")
    return "\n".join(lines) + "\n"


LATCH = {"tsqa": 3.0, "tdoa": 3.4, "tsqb": 3.1, "tdob": 3.8}


def test_latch_known_set_and_reset():
    other = {name: 2 * value for name, value in LATCH.items()}
    points = parse_latch(latch_text([[LATCH, other]]), STATIC[:1])
    assert [(p["vddm"], p["vddl"]) for p in points] == [(1.8, LATCH_VDDL[0]), (1.8, LATCH_VDDL[1])]
    assert points[0]["t_set_ns"] == pytest.approx(0.4)
    assert points[0]["t_reset_ns"] == pytest.approx(0.7)
    assert points[1]["t_reset_ns"] == pytest.approx(1.4)


def test_latch_missing_vddl_end_fails():
    with pytest.raises(BenchError, match="_0_1"):
        parse_latch(latch_text([[LATCH]]), STATIC[:1])


def test_tmax_is_50_ps_unless_the_run_is_long():
    assert tmax_ps(44.0) == 50
    assert tmax_ps(833.2) == 833


# TURN-ON
def test_turn_on_share_known_answer():
    # I ~ (g - 0.4)**2 for g > 0.4 on a 0 to 1 ramp: mean share (0.6)**3 / 3 / 0.36 = 0.2
    drive = [index / 1000 for index in range(1001)]
    currents = [max(g - 0.4, 0.0) ** 2 * 5e-5 for g in drive]
    assert turn_on_share(drive, currents, 1.0) == pytest.approx(0.2, rel=1e-4)
    # in either order, and a ramp that stops short fails
    assert turn_on_share(drive[::-1], currents[::-1], 1.0) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(BenchError):
        turn_on_share(drive[:900], currents[:900], 1.0)


# LOADS
GATES = """.subckt rk_lvlup SQ1 SQ0 DO VDDL VSS
XM3 LATCH LATCH_N VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1
XM5 LATCH_N SQ1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.2 nf=2
XM7 DO LATCH_N VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1
.ends"""


def test_gate_capacitance_known_answer():
    # the gate is the third node: XM5's drain on LATCH_N is no gate
    assert gate_ff(GATES, "LATCH_N") == pytest.approx((0.42 * 0.35 + 1.26 * 0.15) * C_OX_FF_PER_UM2)
    assert gate_ff(GATES, "SQ1") == pytest.approx(3.2 * 0.15 * C_OX_FF_PER_UM2)
    with pytest.raises(BenchError):
        gate_ff(GATES, "DO")


def test_gate_capacitance_lower_case_sizes():
    # signoff's schematic netlists write l= and w=, as xschem does
    lower = GATES.replace(" L=", " l=").replace(" W=", " w=")
    assert gate_ff(lower, "SQ1") == pytest.approx(3.2 * 0.15 * C_OX_FF_PER_UM2)
    with pytest.raises(BenchError):
        gate_ff(GATES.replace(" W=3.2", ""), "SQ1")


# CELL MISMATCH SAMPLES
# The deck's write timing: first ramp, second ramp, ramp length
TIMING = (100e-9, 2.5e-6, 2e-6)
STEP = 5e-9
CELLS = len(MISMATCH_VDDM) * SAMPLES


def inverter(threshold, supply, x):
    return supply if x < threshold else 0.0


def sample_values(n):
    """Known figures of cell n: lobes and write margins in mV (a and b, up and down
    unequal, the smaller one alternating), read currents in uA."""
    lobes = (150.0 + n, 300.0 + n) if n % 2 else (300.0 + n, 150.0 + n)
    margins = (200.0 + n, 350.0 + n) if n % 3 else (350.0 + n, 200.0 + n)
    return {"lobes": lobes, "margins": margins, "i_on": 10.0 + n, "i_off": 1e-4 * (1 + n)}


def butterfly(known, vddm, sweep=None):
    """(v_t, v_f) of T forced and of F forced: sharp inverters switching at the two lobes'
    sides, so that the lobes are those sides (their sum is below VDDM)."""
    sweep = sweep or [index * 0.005 for index in range(201)]
    lobe_a, lobe_b = (lobe / 1000 for lobe in known["lobes"])
    forced = [x * vddm for x in sweep]
    return ([(x, inverter(lobe_a, vddm, x)) for x in forced],
            [(inverter(lobe_b, vddm, x), x) for x in forced])


def lobes(known, vddm):
    return lobe_squares(*butterfly(known, vddm))


def write_vectors(path, scale, vectors):
    with open(path, "w") as handle:
        for index, x in enumerate(scale):
            handle.write(" ".join(f"{x:.9e} {vector[index]:.9e}" for vector in vectors) + "\n")


def write_mismatch(folder, values=sample_values, never_written=None, current_sign=-1):
    """The four wrdata files of the mismatch deck, from each cell's known figures."""
    sweep = [index * 0.005 for index in range(201)]
    first, second, ramp = TIMING
    times = [index * STEP for index in range(int((second + ramp + 100e-9) / STEP) + 1)]
    force_t, force_f, currents, wlw, node_t = [], [], [], [], []
    for s, vddm in enumerate(MISMATCH_VDDM):
        # WLW: the first ramp, back low, the second ramp
        points = [(0, 0), (first, 0), (first + ramp, vddm), (first + ramp + 50e-9, vddm),
                  (first + ramp + 60e-9, 0), (second, 0), (second + ramp, vddm), (times[-1], vddm)]
        wlw.append([piecewise(points, time) for time in times])
        for i in range(SAMPLES):
            n = s * SAMPLES + i
            known = values(n)
            first_curve, second_curve = butterfly(known, vddm, sweep)
            force_t += [list(column) for column in zip(*first_curve)]
            force_f += [list(column) for column in zip(*second_curve)]
            # the read currents move along the sweep as T is forced up; only its last
            # point (T at VDDM: QF's stack on, QT's off) holds the known figures, and the
            # first point (T at 0) holds neither those nor the two stacks swapped
            currents += [[current_sign * on_stack(known, x) * 1e-6 for x in sweep],
                         [current_sign * off_stack(known, x) * 1e-6 for x in sweep]]
            # T rises where WLW reaches VDDM minus the first margin, falls likewise on the second
            up, down = (margin / 1000 for margin in known["margins"])
            rise = first + ramp * (1 - up / vddm)
            fall = second + ramp * (1 - down / vddm)
            if n == never_written:
                rise = fall = times[-1] + 1
            edges = [(0, 0), (rise - 10e-9, 0), (rise + 10e-9, vddm), (fall - 10e-9, vddm),
                     (fall + 10e-9, 0), (times[-1] + 2, 0)]
            node_t.append([piecewise(edges, time) for time in times])
    write_vectors(folder / "mismatch_force_t.txt", sweep, force_t)
    write_vectors(folder / "mismatch_force_f.txt", sweep, force_f)
    write_vectors(folder / "mismatch_read.txt", sweep, currents)
    write_vectors(folder / "mismatch_write.txt", times, wlw + node_t)


def on_stack(known, x):
    """QF's stack current in uA with T forced to x of VDDM: i_on at x = 1, 2 i_off at 0."""
    return known["i_on"] * x + 2 * known["i_off"] * (1 - x)


def off_stack(known, x):
    """QT's stack current in uA with T forced to x of VDDM: i_off at x = 1, i_on / 2 at 0."""
    return known["i_off"] * x + known["i_on"] / 2 * (1 - x)


def piecewise(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


@pytest.fixture(scope="module")
def mismatch_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    write_mismatch(folder)
    return folder


def test_mismatch_known_figures(mismatch_folder):
    rows = parse_mismatch(str(mismatch_folder), TIMING)
    assert [row["vddm"] for row in rows] == list(MISMATCH_VDDM)
    for s, row in enumerate(rows):
        assert len(row["snm_mv"]) == len(row["wm_mv"]) == SAMPLES
        for i in range(SAMPLES):
            known = sample_values(s * SAMPLES + i)
            # within one sweep step of the drawn lobe, and the lobe routine's own answer
            # on this cell's columns
            vddm = MISMATCH_VDDM[s]
            assert row["snm_mv"][i] == pytest.approx(min(known["lobes"]), abs=5 * vddm)
            assert row["snm_mv"][i] == pytest.approx(min(lobes(known, vddm)) * 1000, abs=1e-6)
            assert row["wm_mv"][i] == pytest.approx(min(known["margins"]), abs=0.5)
            # the source's current flows out of the bit line: its sign is flipped; the
            # figures are the sweep's last point, T at VDDM
            assert row["i_on_ua"][i] == pytest.approx(known["i_on"], rel=1e-6)
            assert row["i_off_ua"][i] == pytest.approx(known["i_off"], rel=1e-6)
            assert row["i_on_ua"][i] == pytest.approx(on_stack(known, 1.0), rel=1e-6)
            assert row["i_off_ua"][i] == pytest.approx(off_stack(known, 1.0), rel=1e-6)


def test_mismatch_fixture_currents_move_along_the_sweep(mismatch_folder):
    """The fixture's first point (T at 0) differs from its last, stacks as they are or
    swapped, so a parser that read it would fail the figures above."""
    lines = (mismatch_folder / "mismatch_read.txt").read_text().splitlines()
    first, last = ([float(value) for value in line.split()] for line in (lines[0], lines[-1]))
    assert first[0] == 0.0 and last[0] == pytest.approx(1.0)
    # wrdata gives each vector its own scale column: cell n's QF current is column 4n + 1
    # and its QT current column 4n + 3
    for n in range(CELLS):
        on_first, off_first = -first[4 * n + 1], -first[4 * n + 3]
        on_last, off_last = -last[4 * n + 1], -last[4 * n + 3]
        for value in (on_first, off_first):
            assert value != pytest.approx(on_last, rel=0.01)
            assert value != pytest.approx(off_last, rel=0.01)


def test_mismatch_takes_the_worse_of_each_pair_in_either_order(mismatch_folder):
    rows = parse_mismatch(str(mismatch_folder), TIMING)
    orders = {"lobe": set(), "margin": set()}
    for s, row in enumerate(rows):
        for i in range(SAMPLES):
            known = sample_values(s * SAMPLES + i)
            orders["lobe"].add(known["lobes"][0] < known["lobes"][1])
            orders["margin"].add(known["margins"][0] < known["margins"][1])
            assert row["snm_mv"][i] < max(known["lobes"]) - 100
            assert row["wm_mv"][i] == pytest.approx(max(known["margins"]) - 150, abs=0.5)
    assert orders == {"lobe": {True, False}, "margin": {True, False}}


def test_mismatch_current_of_the_wrong_sign_fails(tmp_path):
    write_mismatch(tmp_path, current_sign=1)
    with pytest.raises(BenchError, match="wrong sign"):
        parse_mismatch(str(tmp_path), TIMING)


def test_mismatch_cell_never_written_fails(tmp_path):
    write_mismatch(tmp_path, never_written=SAMPLES + 3)
    with pytest.raises(BenchError, match=f"sample {SAMPLES + 3} .*never written"):
        parse_mismatch(str(tmp_path), TIMING)


def test_mismatch_missing_file_fails(tmp_path):
    write_mismatch(tmp_path)
    (tmp_path / "mismatch_read.txt").unlink()
    with pytest.raises(BenchError, match="missing"):
        parse_mismatch(str(tmp_path), TIMING)


def test_mismatch_garbled_file_fails(tmp_path):
    write_mismatch(tmp_path)
    path = tmp_path / "mismatch_force_f.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a number"):
        parse_mismatch(str(tmp_path), TIMING)


def test_mismatch_file_of_fewer_cells_fails(tmp_path):
    write_mismatch(tmp_path)
    path = tmp_path / "mismatch_write.txt"
    lines = [" ".join(line.split()[:-2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="columns"):
        parse_mismatch(str(tmp_path), TIMING)


# AGREEMENT WITH THE TRANSISTORS
def test_access_error_known_answer():
    assert access_error(1.1, 1.0) == pytest.approx(10.0)
    assert access_error(0.9, 1.0) == pytest.approx(10.0)
    assert access_error(2.0, 1.0) == pytest.approx(100.0)


def test_access_error_is_a_share_of_the_transistor_figure():
    # the model's and the transistors' figures swapped give another answer
    assert access_error(1.0, 1.25) == pytest.approx(20.0)
    assert access_error(1.25, 1.0) == pytest.approx(25.0)


@pytest.mark.parametrize("predicted, measured", [
    (1.0, 0.0), (1.0, -1.0), (-1.0, 1.0), (1.0, math.nan), (math.inf, 1.0), (None, 1.0),
    (1.0, "1.0")])
def test_access_error_of_no_time_fails(predicted, measured):
    with pytest.raises(BenchError):
        access_error(predicted, measured)
