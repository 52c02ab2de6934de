"""The read checks and access measures of the access and column decks, on synthetic DO,
SQ and RE waveforms with known edges."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
CYCLE = 5e-9
WINDOW = 2                      # read window in cycles
RISE = 100e-12                  # RE edge, so RE crosses VDD/2 50 ps after it starts
EDGE = 20e-12                   # DO and SQ edges
PATTERN = [0, 1, 0, 1, 1, 0, 1, 0] * 2   # 5A5A, DO0 first


def read_times(count):
    """RE rise times, 40 ns apart, and the sampling edge at the end of each window."""
    starts = [20e-9 + 40e-9 * index for index in range(count)]
    return starts, [start + WINDOW * CYCLE for start in starts]


def pwl(levels, edges):
    """A PWL from levels[0]; the level changes to levels[k] at edges[k - 1] (None: no change)."""
    points = [(0.0, levels[0])]
    for when, level in zip(edges, levels[1:]):
        if when is None or level == points[-1][1]:
            continue
        points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, level)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def re_source(starts, samples):
    points = [(0.0, 0.0)]
    for start, sample in zip(starts, samples):
        points += [(start, 0.0), (start + RISE, VDD), (sample, VDD), (sample + RISE, 0.0)]
    return "vre re 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def run_deck(tmp_path, name, include, params, sources, stop, tmax=20e-12):
    lines = [f"* {name}", ".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items())]
    lines += sources + [f".include {os.path.join(ROOT, 'benches', 'inc', include)}",
                        f".tran 10p {stop:.6g} 0 {tmax:.6g}", ".end", ""]
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result, values


def figures(result, values, names):
    missing = [name for name in names if name not in values]
    assert not missing, f"no {missing}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}"
    return [values[name] for name in names]


# ACCESS DECKS: four reads of 16 bits, A5A5, 5A5A, A5A5, 5A5A
ACCESS_WORDS = [[1 - bit for bit in PATTERN], PATTERN, [1 - bit for bit in PATTERN], PATTERN]


def access_run(tmp_path, delays, words=ACCESS_WORDS, name="access", drop=None, pulses=4):
    """delays[read][bit]: time from RE's start to that DO edge (None: the bit never moves)."""
    starts, samples = read_times(4)
    params = {"vdd": VDD, "tc": CYCLE, "re": WINDOW, "tr": RISE}
    for index in range(4):
        params[f"t_re{index + 1}"] = starts[index]
        params[f"t_s{index + 1}"] = samples[index]
    sources = [re_source(starts[:pulses], samples[:pulses])]
    for bit in range(16):
        if bit == drop:
            continue
        levels = [0] + [words[read][bit] * VDD for read in range(4)]
        edges = [None if delays[read][bit] is None else starts[read] + delays[read][bit]
                 for read in range(4)]
        sources.append(f"vdo{bit} do{bit} 0 {pwl(levels, edges)}")
    return run_deck(tmp_path, name, "access_reads.spice", params, sources, samples[-1] + 5e-9)


ACCESS_FIGURES = ["read_errors", "access_word5_ns", "access_word3_ns", "access_word0_ns", "t_access_ns"]


def spread(latest):
    """Edges of one read, the latest at the given delay, the others earlier."""
    return [latest - 0.4e-9 + 0.4e-9 * bit / 15 for bit in range(16)]


def test_access_known_answer(tmp_path):
    delays = [spread(1.0e-9), spread(1.3e-9), spread(2.1e-9), spread(1.6e-9)]
    errors, word5, word3, word0, access = figures(*access_run(tmp_path, delays), ACCESS_FIGURES)
    assert errors == 0
    # RE crosses VDD/2 50 ps after it starts
    assert word5 == pytest.approx(1.25, abs=0.01)
    assert word3 == pytest.approx(2.05, abs=0.01)
    assert word0 == pytest.approx(1.55, abs=0.01)
    assert access == pytest.approx(2.05, abs=0.01)


@pytest.mark.parametrize("slowest", [1, 2, 3])
def test_access_keeps_the_slowest_read_in_each_place(tmp_path, slowest):
    delays = [spread(1.0e-9) for _ in range(4)]
    delays[slowest] = spread(3.0e-9)
    values = figures(*access_run(tmp_path, delays), ACCESS_FIGURES)
    assert values[-1] == pytest.approx(2.95, abs=0.01)
    assert sorted(values[1:4]) == pytest.approx([0.95, 0.95, 2.95], abs=0.01)


def test_access_latest_bit_sets_the_read(tmp_path):
    # one late bit of each direction, in the last read: a rising one, then a falling one
    for bit in (1, 2):
        delays = [spread(1.0e-9) for _ in range(4)]
        delays[3][bit] = 2.5e-9
        _, _, _, word0, access = figures(*access_run(tmp_path, delays, name=f"late{bit}"),
                                         ACCESS_FIGURES)
        assert word0 == pytest.approx(2.45, abs=0.01)
        assert access == pytest.approx(2.45, abs=0.01)


def test_access_bit_that_never_moves_gives_the_window_and_an_error(tmp_path):
    delays = [spread(1.0e-9) for _ in range(4)]
    delays[2][7] = None
    errors, _, word3, _, access = figures(*access_run(tmp_path, delays), ACCESS_FIGURES)
    # the stuck bit is wrong at read 3 only: it holds read 2's value, which read 4 wants
    assert errors == 1
    # a read that fails gives the whole window
    assert word3 == pytest.approx(WINDOW * CYCLE * 1e9)
    assert access == pytest.approx(WINDOW * CYCLE * 1e9)


@pytest.mark.parametrize("level", [0.55, 0.45])
def test_access_bit_stalled_at_mid_rail_is_wrong(tmp_path, level):
    """DO7 stops between 0.3 and 0.7 VDDL in read 3, which wants a 1 there: past VDDL/2 or
    not, the read is wrong and its figure the whole window. Read 4 wants a 0 and gets it."""
    delays = [spread(1.0e-9) for _ in range(4)]
    words = [list(word) for word in ACCESS_WORDS]
    assert words[2][7] == 1
    words[2][7] = level
    errors, word5, word3, word0, access = figures(*access_run(tmp_path, delays, words=words),
                                                  ACCESS_FIGURES)
    assert errors == 1
    assert word3 == pytest.approx(WINDOW * CYCLE * 1e9)
    assert access == pytest.approx(WINDOW * CYCLE * 1e9)
    assert [word5, word0] == pytest.approx([0.95, 0.95], abs=0.01)


@pytest.mark.parametrize("level", [0.75, 0.25])
def test_access_bits_past_the_thresholds_read(tmp_path, level):
    """The same bit at 0.75 VDDL reads 1; at 0.25 VDDL it is a 0, wrong in read 3."""
    delays = [spread(1.0e-9) for _ in range(4)]
    words = [list(word) for word in ACCESS_WORDS]
    words[2][7] = level
    errors, _, word3, _, _ = figures(*access_run(tmp_path, delays, words=words), ACCESS_FIGURES)
    if level > 0.5:
        assert errors == 0
        assert word3 == pytest.approx(0.95, abs=0.01)
    else:
        assert errors == 1
        assert word3 == pytest.approx(WINDOW * CYCLE * 1e9)


def test_access_errors_count_every_read(tmp_path):
    delays = [spread(1.0e-9) for _ in range(4)]
    for read in range(4):
        words = [list(word) for word in ACCESS_WORDS]
        words[read][0] = 1 - words[read][0]
        words[read][9] = 1 - words[read][9]
        errors = figures(*access_run(tmp_path, delays, words=words, name=f"wrong{read}"),
                         ACCESS_FIGURES)[0]
        assert errors == 2


def test_access_missing_output_fails(tmp_path):
    """With nothing driving DO4 the deck reads a node that floats: the run stops there."""
    delays = [spread(1.0e-9) for _ in range(4)]
    result, values = access_run(tmp_path, delays, drop=4)
    assert result.returncode != 0
    assert "check node do4" in result.stdout + result.stderr
    assert "t_access_ns" not in values


def test_access_missing_read_enable_fails(tmp_path):
    """Without a fourth RE pulse the fourth crossing, and the last read's figure with it, fail;
    the reads before it still measure."""
    delays = [spread(1.0e-9) for _ in range(4)]
    result, values = access_run(tmp_path, delays, pulses=3)
    output = result.stdout + result.stderr
    assert re.search(r"meas tran t_re_mid4 when v\(re\)=.*rise=4 failed", output), output[-3000:]
    assert "access_word0_ns" not in values and "t_access_ns" not in values
    assert values["access_word5_ns"] == pytest.approx(0.95, abs=0.01)
    assert values["access_word3_ns"] == pytest.approx(0.95, abs=0.01)


# COLUMN DECKS: five reads of one column, 0, 1, 0, 1, 0, on DO and on the sense lines
COLUMN_VALUES = [0, 1, 0, 1, 0]
COLUMN_FIGURES = ["read_errors", "access_rise_ns", "access_fall_ns", "access_rise_row0_ns",
                  "access_fall_row3_ns", "t_access_ns"]


def column_run(tmp_path, delays, name="column", values=COLUMN_VALUES, sense=None, slice_name="xslice",
               ramp=None, tmax=20e-12):
    """delays[read]: time from RE's start to the DO edge (None: DO never moves); the sense
    lines switch 0.5 ns earlier, with sense[read] = (sq1, sq0) levels where given. With
    ramp, DO is a B-source of time whose edges are straight ramps of that length, centred
    on each edge, so that they set no breakpoints and fall between time points."""
    starts, samples = read_times(5)
    vddm = 1.0
    params = {"vdd": VDD, "vddm": vddm, "tc": CYCLE, "re": WINDOW, "tr": RISE, "high_line": 0.7 * vddm,
              "low_line": 0.3 * vddm, "high_do": 0.7 * VDD, "low_do": 0.3 * VDD}
    for index in range(5):
        params[f"t_re{index + 1}"] = starts[index]
        params[f"t_s{index + 1}"] = samples[index]
    edges = [None if delay is None else start + delay for start, delay in zip(starts, delays)]
    sense_edges = [None if edge is None else edge - 0.5e-9 for edge in edges]
    sense = sense or [(value, 1 - value) for value in values]
    sq1 = pwl([0] + [level[0] * vddm for level in sense], sense_edges)
    sq0 = pwl([0] + [level[1] * vddm for level in sense], sense_edges)
    # DO starts high, so that read 1 falls to 0
    if ramp is None:
        do_source = f"vdo do 0 {pwl([VDD] + [value * VDD for value in values], edges)}"
    else:
        terms, level = [], 1
        for edge, value in zip(edges, values):
            if edge is not None and value != level:
                step = f"min(max((time-{edge:.6g})/{ramp:.6g}+0.5, 0), 1)"
                terms.append(("+" if value > level else "-") + step)
                level = value
        do_source = f"bdo do 0 V={VDD}*(1{''.join(terms)})"
    sources = [re_source(starts, samples), do_source,
               ".subckt sense_lines", f"vsq1 sq1 0 {sq1}", f"vsq0 sq0 0 {sq0}", ".ends",
               ".subckt column_lines", f"{slice_name} sense_lines", ".ends", "xcol column_lines"]
    return run_deck(tmp_path, name, "column_reads.spice", params, sources, samples[-1] + 5e-9, tmax)


def test_column_known_answer(tmp_path):
    delays = [1.0e-9, 1.2e-9, 1.7e-9, 2.3e-9, 1.4e-9]
    errors, rise, fall, rise0, fall3, access = figures(*column_run(tmp_path, delays), COLUMN_FIGURES)
    assert errors == 0
    assert [rise, fall, rise0, fall3] == pytest.approx([1.15, 1.65, 2.25, 1.35], abs=0.01)
    assert access == pytest.approx(2.25, abs=0.01)


def test_column_edge_placed_between_time_points(tmp_path):
    """DO edges of 1 ns ramps, with no breakpoint on them, at the access decks' TMAX of 0.5 ns:
    each read is timed where DO crosses VDDL/2, to within a picosecond, not to within the
    time step around the crossing (review X1)."""
    delays = [1.0e-9, 1.137e-9, 1.621e-9, 2.283e-9, 1.409e-9]
    errors, rise, fall, rise0, fall3, access = figures(
        *column_run(tmp_path, delays, ramp=1e-9, tmax=0.5e-9), COLUMN_FIGURES)
    assert errors == 0
    assert [rise, fall, rise0, fall3] == pytest.approx([1.087, 1.571, 2.233, 1.359], abs=0.001)
    assert access == pytest.approx(2.233, abs=0.001)


@pytest.mark.parametrize("slowest", [1, 2, 3, 4])
def test_column_keeps_the_slowest_read_in_each_place(tmp_path, slowest):
    delays = [1.0e-9] * 5
    delays[slowest] = 3.0e-9
    values = figures(*column_run(tmp_path, delays), COLUMN_FIGURES)
    assert values[slowest] == pytest.approx(2.95, abs=0.01)
    assert sorted(values[1:5]) == pytest.approx([0.95, 0.95, 0.95, 2.95], abs=0.01)
    assert values[-1] == pytest.approx(2.95, abs=0.01)


@pytest.mark.parametrize("stuck", [3, 4])
def test_column_read_that_never_moves_gives_the_window_and_errors(tmp_path, stuck):
    delays = [1.0e-9] * 5
    delays[stuck] = None
    values = figures(*column_run(tmp_path, delays), COLUMN_FIGURES)
    # DO, SQ1 and SQ0 all wrong at the stuck read, whose figure is the whole window
    assert values[0] == 3
    assert values[stuck] == pytest.approx(WINDOW * CYCLE * 1e9)
    # a read that opens with DO already at its value gives the whole window
    if stuck == 3:
        assert values[4] == pytest.approx(WINDOW * CYCLE * 1e9)
    assert values[-1] == pytest.approx(WINDOW * CYCLE * 1e9)


@pytest.mark.parametrize("read, level", [(1, 0.55), (2, 0.45), (3, 0.55), (4, 0.45)])
def test_column_do_stalled_at_mid_rail_is_wrong(tmp_path, read, level):
    """DO crosses VDDL/2 and stops short of 0.7 (a 1) or 0.3 VDDL (a 0): one error, and the
    read's figure is the whole window. The sense lines are right."""
    values = list(COLUMN_VALUES)
    values[read] = level
    sense = [(value, 1 - value) for value in COLUMN_VALUES]
    figures_ = figures(*column_run(tmp_path, [1.0e-9] * 5, values=values, sense=sense),
                       COLUMN_FIGURES)
    assert figures_[0] == 1
    assert figures_[read] == pytest.approx(WINDOW * CYCLE * 1e9)
    assert figures_[-1] == pytest.approx(WINDOW * CYCLE * 1e9)


def test_column_sense_lines_count(tmp_path):
    delays = [1.0e-9] * 5
    sense = [(value, 1 - value) for value in COLUMN_VALUES]
    sense[3] = (0, 0)           # neither line high in read 4: SQ1 wrong
    sense[4] = (1, 1)           # both high in read 5: SQ1 wrong
    errors = figures(*column_run(tmp_path, delays, sense=sense), COLUMN_FIGURES)[0]
    assert errors == 2


def test_column_missing_sense_line_fails(tmp_path):
    """With the slice under another name the sense-line probes find no vector: those measures
    and the error count fail, while DO still measures."""
    result, values = column_run(tmp_path, [1.0e-9] * 5, slice_name="xother")
    output = result.stdout + result.stderr
    for line in ("sq1", "sq0"):
        assert f"no such vector as v(xcol.xslice.{line})" in output, output[-3000:]
    assert "read_errors" not in values
    assert [values[f"do_{read}"] for read in range(1, 6)] == pytest.approx(
        [value * VDD for value in COLUMN_VALUES], abs=0.01)
