"""Read tail bench: deck seeds and scales, the reads' judgement, the scale check."""

import os
import re

import pytest

from rawbit import readtail
from rawbit.modelbench import LEAVES, BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
READS = os.path.join(CASES, "readtail_reads.txt")

# The case file's windows (seconds), supplies and limit: six bits, RE at 50% 0.1 ns after
# each window opens
TIMES = {"open1": 2e-9, "close1": 12e-9, "open2": 22e-9, "close2": 32e-9}
VDD, VDDM, LIMIT_NS = 1.8, 1.62, 5.0


@pytest.fixture
def env(tmp_path):
    """A header with signoff's own seed and a netlist that holds every leaf."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=7 klu\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {leaf} a b\n.ends\n" for leaf in LEAVES))
    return {"header": str(header), "netlist": str(netlist), "vdd": 1.8, "dir": str(tmp_path)}


# SEEDS AND SCALES
def deck_settings(text):
    lines = text.splitlines()
    seeds = [(number, int(match.group(1))) for number, line in enumerate(lines)
             if (match := re.fullmatch(r"\.option seed=(\d+)", line))]
    scales = [(number, float(match.group(1))) for number, line in enumerate(lines)
              if (match := re.fullmatch(r"\.param mismatch_factor=(\S+)", line))]
    header = [number for number, line in enumerate(lines) if line.startswith(".include") and "header" in line]
    assert len(seeds) == 1 and len(scales) == 1 and len(header) == 1
    return seeds[0], scales[0], header[0]


def test_each_deck_and_scale_has_its_own_seed(env):
    times = readtail.timeline("fast")
    scales = (6.0, 7.5, 10.0, 14.0)
    seen = {}
    for s, scale in enumerate(scales):
        for d in range(3):
            text = readtail.tail_deck(env, "fast", scale, readtail.deck_seed(7, s, d), 1, 20.0, times)
            (seed_line, seed), (scale_line, drawn), header = deck_settings(text)
            # the deck's seed stands before signoff's header, whose own seed ngspice would
            # otherwise keep; the scale follows the header's mismatch_factor=1
            assert seed_line < header < scale_line
            assert drawn == scale
            assert seed not in seen
            seen[seed] = (s, d)
    assert len(seen) == len(scales) * 3


def test_seeds_of_two_samples_never_meet():
    first = {readtail.deck_seed(1, s, d) for s in range(10) for d in range(readtail.MOST_DECKS)}
    second = {readtail.deck_seed(2, s, d) for s in range(10) for d in range(readtail.MOST_DECKS)}
    assert len(first) == 10 * readtail.MOST_DECKS
    assert not first & second


def test_seed_plan_refuses_what_it_cannot_keep_apart():
    with pytest.raises(BenchError):
        readtail.deck_seed(1, 10, 0)
    with pytest.raises(BenchError):
        readtail.deck_seed(1, 0, readtail.MOST_DECKS)


def test_base_seed_from_signoff_or_its_header(env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert readtail.base_seed(env) == 3
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert readtail.base_seed(env) == 7
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(BenchError):
        readtail.base_seed(env)


# CONTROLLER ORDER
@pytest.mark.parametrize("mode", ["low", "fast"])
def test_phases_in_the_controller_order(mode):
    t = readtail.timeline(mode)
    for read in (1, 2):
        assert t[f"pcb_off{read}"] < t[f"open{read}"] < t[f"close{read}"] < t[f"pcb_on{read}"]
    assert t["pcb_on1"] < t["wen_on"] < t["wlw_on"] < t["wlw_off"] < t["wen_off"] < t["pcb_off2"]
    window = {"low": 125e-9, "fast": 10e-9}[mode]
    assert t["close1"] - t["open1"] == pytest.approx(window)


# READS
def test_known_reads():
    bits = readtail.parse_tail(READS, 6, TIMES, VDD, VDDM, LIMIT_NS)
    times = [bit["time_ns"] for bit in bits]
    reasons = [bit["reason"] for bit in bits]
    # pass with read 2 slower; read 1 over the limit; read 2 over it; read 2 never
    # arrives (its cell was not written); read 1 arrives and is lost; pass with read 1 slower
    assert reasons == [None, "slow", "slow", "missing", "wrong", None]
    assert times[0] == pytest.approx(3.0, abs=1e-6)
    assert times[1] == pytest.approx(6.0, abs=1e-6)
    assert times[2] == pytest.approx(7.0, abs=1e-6)
    assert times[3] is None and times[4] is None
    assert times[5] == pytest.approx(4.9, abs=1e-6)
    assert [bit["written"] for bit in bits] == [True, True, True, False, True, True]
    assert all(bit["held"] for bit in bits)


def test_a_tighter_limit_fails_the_slower_read_only():
    bits = readtail.parse_tail(READS, 6, TIMES, VDD, VDDM, 3.5)
    assert [bit["reason"] for bit in bits] == [None, "slow", "slow", "missing", "wrong", "slow"]


def test_data_taken_outside_a_window_is_wrong():
    rows = readtail.read_columns(READS, 13, least=20)
    # bit 0's DO falls between the windows, and bit 5's is high before read 1
    for row in rows:
        if row[0] > 15e-9:
            row[1 + 1] = 0.0
        if row[0] < 5e-9:
            row[1 + 6] = VDD
    bits = readtail.read_bits(rows, 6, TIMES, VDD, VDDM, LIMIT_NS)
    assert bits[0]["reason"] == "wrong" and bits[5]["reason"] == "wrong"
    assert [bit["reason"] for bit in bits[1:5]] == ["slow", "slow", "missing", "wrong"]


@pytest.mark.parametrize("read, level, reason", [
    (1, 0.55, "wrong"),      # rises past VDDL/2 and stalls: not a 1
    (1, 0.45, "missing"),    # stalls short of VDDL/2
    (1, 0.75, None),         # past 0.7 VDDL: a 1, timed at VDDL/2 as before
    (2, 0.45, "wrong"),      # falls past VDDL/2 and stalls: not a 0
    (2, 0.25, None),         # below 0.3 VDDL: a 0
])
def test_do_stalled_at_mid_rail_is_wrong(read, level, reason):
    """Bit 0 passes both reads in the case file; here its DO stops at a level through the
    rest of one window, as in a latch fight."""
    rows = readtail.read_columns(READS, 13, least=20)
    opened, closed = TIMES[f"open{read}"], TIMES[f"close{read}"]
    clamp = min if read == 1 else max
    for row in rows:
        if opened <= row[0] <= closed + 5e-9:
            row[2] = clamp(row[2], level * VDD)
    bits = readtail.read_bits(rows, 6, TIMES, VDD, VDDM, LIMIT_NS)
    assert bits[0]["reason"] == reason
    if reason is None:
        assert bits[0]["time_ns"] == pytest.approx(3.0, abs=1e-6)
    else:
        assert bits[0]["time_ns"] is None
    assert [bit["reason"] for bit in bits[1:]] == ["slow", "slow", "missing", "wrong", None]


def garbled(tmp_path, edit):
    with open(READS) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:5],
    lambda lines: [lines[0].replace("0.000000e+00", "x", 1)] + lines[1:],
    lambda lines: lines[:40] + [lines[40].replace("1.800000e+00", "nan", 1)] + lines[41:],
    lambda lines: [" ".join(line.split()[:-2]) for line in lines],
])
def test_garbled_reads_fail(tmp_path, edit):
    with pytest.raises(BenchError):
        readtail.parse_tail(garbled(tmp_path, edit), 6, TIMES, VDD, VDDM, LIMIT_NS)


def test_missing_reads_fail(tmp_path):
    with pytest.raises(BenchError):
        readtail.parse_tail(str(tmp_path / "none.txt"), 6, TIMES, VDD, VDDM, LIMIT_NS)


def test_a_waveform_that_stops_early_fails():
    with pytest.raises(BenchError):
        readtail.parse_tail(READS, 6, dict(TIMES, close2=40e-9), VDD, VDDM, LIMIT_NS)


# SCALE CHECK AND LOAD
def test_scale_ratio():
    assert readtail.scale_ratio([-0.102, -0.306], [1.0, 3.0]) == pytest.approx(1.0)
    # a draw that did not scale, or scaled twice over, is far from 1
    assert readtail.scale_ratio([-0.102, -0.102], [1.0, 3.0]) == pytest.approx(1 / 3)
    assert readtail.scale_ratio([-0.102, -0.612], [1.0, 3.0]) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        readtail.scale_ratio([0.0, 0.1], [1.0, 3.0])


def test_check_offsets_and_their_absence():
    text = "RESULT shift_0 0.062\nRESULT shift_1 -0.040\nRESULT shift_2 -0.244\n"
    offsets = readtail.check_offsets(text, 2, "check")
    assert offsets == pytest.approx([-0.102, -0.306])
    with pytest.raises(BenchError):
        readtail.check_offsets(text.replace("RESULT shift_2 -0.244\n", ""), 2, "check")
    with pytest.raises(BenchError):
        readtail.check_offsets(text.replace("-0.244", "-0.2x4"), 2, "check")


def test_rail_load():
    text = "RESULT c_slice 10e-15\nRESULT c_cell 1e-15\nRESULT c_bit 5e-15\n"
    bitline, added = readtail.rail_load_ff(text)
    # drawn slice, 12 plain cells and the quad wire estimate, less the bit's own devices
    assert bitline == pytest.approx(10 + 12 + readtail.quad_wire_ff())
    assert added == pytest.approx(bitline - 5)
    with pytest.raises(BenchError):
        readtail.rail_load_ff(text.replace("RESULT c_bit 5e-15\n", ""))


# SCALE TABLE
def test_scale_plan_by_process_and_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "fs")
    monkeypatch.setenv("SIGNOFF_TEMP", "0.0")
    assert readtail.scale_plan("low") == readtail.SCALES[("low", "fs", 0)]
    # fs at its locked 70 C has the low mode's scales (make tails-fill), not the fast mode's
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert readtail.scale_plan("low") == readtail.SCALES[("low", "fs", 70)]
    with pytest.raises(BenchError):
        readtail.scale_plan("fast")
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    with pytest.raises(BenchError):
        readtail.scale_plan("low")


def test_every_scale_table_fits_the_deck_plan():
    for scales in readtail.SCALES.values():
        assert list(scales) == sorted(scales) and len(set(scales)) == len(scales)
        for decks in readtail.DECKS.values():
            assert len(decks) == len(scales)
            assert max(decks) <= readtail.MOST_DECKS and len(scales) <= 10
