import os
import shutil

import pytest

from rawbit import celltail
from rawbit.celltail import (BIASES, LOBE_FLOOR, CellTailError, check_seed, deck_seed,
                             deck_snm, hold_failed, hold_snm, main, scale_name, scale_ratio,
                             seeded_head, write_bias_snm, write_failed, write_margins)
from rawbit.modelbench import LEAVES, BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDM = 0.95

# The synthetic cases, in tests/cases:
# celltail_write.txt, six cells (WLW at which T crosses mid-rail, write 1 then write 0):
#   0: 0.60 and 0.50 V; 1: never written 1; 2: never written 0; 3: written 1 only in the
#   hold at VDDM; 4: high before the first ramp, written 0 at 0.40 V; 5: 0.30 and 0.94 V.
# celltail_hold_BIAS_force_T|F.txt, five cells of sharp inverters switching at (a, b),
# lobes about min(a, VDDM - b) with T low and min(VDDM - a, b) with T high:
#   0: 0.475, 0.475 everywhere; 1: T-low lobe gone in every bias; 2: DF high loses it;
#   3: DT high loses it; 4: hold 0.475, 0.475, DT high 0.25, 0.475, DF high 0.475, 0.20;
#   5: under DF high both nodes stay high whatever the other does (curves meet at a corner).


# SEEDS
def test_seeds_distinct_per_deck_and_scale_and_sample():
    seen = set()
    for sample in (1, 2, 3, 1999):
        for scale in range(9):
            for deck in range(100):
                seen.add(deck_seed(sample, scale, deck))
        seen.add(check_seed(sample))
        seen.add(check_seed(sample, other=True))
    assert len(seen) == 4 * (9 * 100 + 2)


def test_seed_follows_the_sample():
    assert deck_seed(2, 1, 3) == 2103
    assert deck_seed(3, 1, 3) != deck_seed(2, 1, 3)


@pytest.mark.parametrize("scale, deck", [(9, 0), (0, 100), (-1, 0), (0, -1)])
def test_seed_range_is_kept(scale, deck):
    with pytest.raises(CellTailError):
        deck_seed(1, scale, deck)


def test_deck_seed_comes_before_the_header(tmp_path):
    # ngspice keeps the first .option seed of a deck
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {leaf} a\n.ends\n" for leaf in LEAVES))
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    lines = seeded_head("title", env, 4321, 3.5)
    seed = lines.index(".option seed=4321")
    header = lines.index(f".include {env['header']}")
    assert seed < header
    assert lines.index(".param mismatch_factor=3.5") > header
    assert ".param MC_MM_SWITCH=1" in lines


def test_scale_names():
    assert scale_name(4) == "s4"
    assert scale_name(4.5) == "s4p5"


# SCALE CHECK
NOMINAL = [0.1] * 8
LOW = [0.1 + offset for offset in (0.01, -0.03, 0.002, 0.02, 0.0, -0.01, 0.005, 0.015)]


def doubled(values):
    return [0.1 + 2 * (value - 0.1) for value in values]


def test_scale_check_known_ratio():
    other = [value + 0.004 for value in LOW]
    device, low, high, check = scale_ratio(NOMINAL, LOW, doubled(LOW), 3, 6, other)
    assert device == 1
    assert low == pytest.approx(-0.03) and high == pytest.approx(-0.06)
    assert check == pytest.approx(1.0)
    # the same offsets at twice the scale ratio read half
    assert scale_ratio(NOMINAL, LOW, doubled(LOW), 3, 12, other)[3] == pytest.approx(0.5)


def test_scale_check_fails_without_mismatch_or_seed():
    with pytest.raises(CellTailError, match="mismatch is off"):
        scale_ratio(NOMINAL, NOMINAL, NOMINAL, 3, 6, NOMINAL)
    with pytest.raises(CellTailError, match="seed"):
        scale_ratio(NOMINAL, LOW, doubled(LOW), 3, 6, LOW)


# WRITE
def write_case():
    return write_margins(os.path.join(CASES, "celltail_write.txt"), 6, VDDM)


def test_write_known_margins():
    margins = write_case()
    assert margins[0][0] == pytest.approx(0.35, abs=0.002)
    assert margins[0][1] == pytest.approx(0.45, abs=0.002)
    assert margins[1][0] is None
    assert margins[2][0] == pytest.approx(0.40, abs=0.002) and margins[2][1] is None
    assert margins[3][0] == 0 and margins[3][1] == pytest.approx(0.45, abs=0.002)
    assert margins[4] == (VDDM, pytest.approx(0.55, abs=0.002))
    assert margins[5][0] == pytest.approx(0.65, abs=0.002)
    assert margins[5][1] == pytest.approx(0.01, abs=0.002)


def test_write_known_count():
    failed = [write_failed(pair) for pair in write_case()]
    assert failed == [False, True, True, True, False, False]


def test_write_fails_on_either_direction_and_at_zero():
    assert write_failed((None, 0.3)) and write_failed((0.3, None))
    assert write_failed((0.0, 0.3)) and write_failed((0.3, 0.0))
    assert write_failed((-0.01, 0.3))
    assert not write_failed((0.001, 0.3))


def corrupted(tmp_path, name, change):
    source = os.path.join(CASES, name)
    with open(source) as handle:
        lines = handle.read().splitlines(keepends=True)
    path = tmp_path / name
    path.write_text("".join(change(lines)))
    return str(path)


def test_write_missing_short_or_garbled_file_fails(tmp_path):
    with pytest.raises((CellTailError, BenchError)):
        write_margins(str(tmp_path / "none.txt"), 6, VDDM)
    short = corrupted(tmp_path, "celltail_write.txt", lambda lines: lines[:60])
    with pytest.raises((CellTailError, BenchError)):
        write_margins(short, 6, VDDM)
    garbled = corrupted(tmp_path, "celltail_write.txt",
                        lambda lines: lines[:70] + [lines[70].replace("e", "x", 3)] + lines[71:])
    with pytest.raises((CellTailError, BenchError)):
        write_margins(garbled, 6, VDDM)
    with pytest.raises((CellTailError, BenchError)):
        write_margins(os.path.join(CASES, "celltail_write.txt"), 5, VDDM)


def test_write_file_with_wlw_short_of_vddm_fails(tmp_path):
    def lower(lines):
        out = []
        for line in lines:
            fields = line.split()
            fields[1] = f"{float(fields[1]) * 0.9:.6e}"
            out.append(" " + " ".join(fields) + "\n")
        return out
    with pytest.raises(CellTailError, match="WLW"):
        write_margins(corrupted(tmp_path, "celltail_write.txt", lower), 6, VDDM)


def test_write_node_far_outside_the_rails_fails(tmp_path):
    def jump(lines):
        fields = lines[40].split()
        fields[9] = "5.000000e+00"
        return lines[:40] + [" " + " ".join(fields) + "\n"] + lines[41:]
    with pytest.raises(CellTailError, match="rails"):
        write_margins(corrupted(tmp_path, "celltail_write.txt", jump), 6, VDDM)


# HOLD
def hold_case(folder=CASES, name="celltail_hold"):
    return deck_snm(folder, name, 6, VDDM)


def sharp(value, lobe):
    """A lobe of sharp inverters, less up to one 38 mV edge of each curve."""
    return lobe - 0.04 <= value <= lobe + 0.001


def test_hold_known_lobes():
    cells = hold_case()
    assert sharp(hold_snm(cells[0]), 0.475)
    assert cells[1]["hold"][0] == 0 and sharp(cells[1]["hold"][1], 0.475)
    # the worse polarity, DF high in cell 4 and a vanished lobe in cells 2 and 3
    assert sharp(write_bias_snm(cells[4]), 0.20)
    assert sharp(min(cells[4]["dt_high"]), 0.25)
    assert write_bias_snm(cells[2]) == 0 and write_bias_snm(cells[3]) == 0
    assert sharp(hold_snm(cells[2]), 0.40)
    assert sharp(hold_snm(cells[3]), 0.45)


def test_hold_known_count():
    failed = [hold_failed(cell) for cell in hold_case()]
    assert [hold for hold, _ in failed] == [False, True, False, False, False, False]
    assert [bias for _, bias in failed] == [False, True, True, True, False, True]


def test_curves_meeting_at_a_corner_have_no_lobe():
    cell = hold_case()[5]
    assert cell["df_high"] == (0.0, 0.0)
    assert sharp(hold_snm(cell), 0.475)


def lobes(hold, dt_high, df_high):
    return {"hold": hold, "dt_high": dt_high, "df_high": df_high}


def test_worse_polarity_in_both_orders():
    one = lobes((0.3, 0.3), (0.25, 0.4), (0.4, 0.1))
    other = lobes((0.3, 0.3), (0.4, 0.1), (0.25, 0.4))
    assert write_bias_snm(one) == write_bias_snm(other) == 0.1
    assert hold_failed(lobes((0.3, 0.3), (0.3, 0.3), (0.0, 0.3))) == (False, True)
    assert hold_failed(lobes((0.3, 0.3), (0.0, 0.3), (0.3, 0.3))) == (False, True)


def test_lobe_below_the_floor_has_vanished():
    # where the curves meet at a rail's corner they differ by microvolts
    assert hold_failed(lobes((2e-6, 0.4), (0.3, 0.3), (0.3, 0.3))) == (True, False)
    assert hold_failed(lobes((0.4, 0.0), (0.3, 0.3), (0.3, 0.3))) == (True, False)
    assert hold_failed(lobes((2 * LOBE_FLOOR, 0.4), (0.3, 0.3), (0.3, 0.3))) == (False, False)


def copy_hold(tmp_path):
    for bias in BIASES:
        for forced in ("t", "f"):
            name = f"celltail_hold_{bias}_force_{forced}.txt"
            shutil.copy(os.path.join(CASES, name), tmp_path / name)


def test_hold_missing_or_garbled_file_fails(tmp_path):
    copy_hold(tmp_path)
    os.remove(tmp_path / "celltail_hold_df_high_force_f.txt")
    with pytest.raises((CellTailError, BenchError)):
        hold_case(str(tmp_path))
    garbled = corrupted(tmp_path, "celltail_hold_df_high_force_f.txt",
                        lambda lines: lines[:20] + [lines[20][:-40] + "\n"] + lines[21:])
    assert os.path.isfile(garbled)
    with pytest.raises((CellTailError, BenchError)):
        hold_case(str(tmp_path))
    nan = corrupted(tmp_path, "celltail_hold_df_high_force_f.txt",
                    lambda lines: lines[:20] + [lines[20].replace("e-01", "e-01", 1)[:-14] + " nan\n"]
                    + lines[21:])
    assert os.path.isfile(nan)
    with pytest.raises((CellTailError, BenchError)):
        hold_case(str(tmp_path))


def test_hold_forcing_that_does_not_hold_its_node_fails(tmp_path):
    copy_hold(tmp_path)

    def loose(lines):
        # cell 0's forced T drifts 10 mV off the ramp in one row
        fields = lines[25].split()
        fields[9] = f"{float(fields[9]) + 0.01:.6e}"
        return lines[:25] + [" " + " ".join(fields) + "\n"] + lines[26:]
    corrupted(tmp_path, "celltail_hold_hold_force_t.txt", loose)
    with pytest.raises(CellTailError, match="forced node"):
        hold_case(str(tmp_path))


def test_hold_bias_not_applied_fails(tmp_path):
    copy_hold(tmp_path)

    def low_dt(lines):
        out = []
        for line in lines:
            fields = line.split()
            fields[5] = "0.000000e+00"
            out.append(" " + " ".join(fields) + "\n")
        return out
    corrupted(tmp_path, "celltail_hold_dt_high_force_t.txt", low_dt)
    with pytest.raises(CellTailError, match="DT"):
        hold_case(str(tmp_path))


# COMMAND
def test_command_refuses_unknown_arguments():
    assert main(["read"]) == 2
    assert main(["write", "--fast"]) == 2
    assert main(["hold", "--seed"]) == 2
    assert main(["hold", "--full", "--full"]) == 2


def test_arguments():
    assert celltail.arguments(["write"]) == ("write", False, None)
    assert celltail.arguments(["hold", "--seed", "7", "--full"]) == ("hold", True, "7")


def test_seed_of_the_sample_or_the_option(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert celltail.sample_seed("1000") == 3
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert celltail.sample_seed("1000") == 1000
    with pytest.raises(CellTailError):
        celltail.sample_seed()
    with pytest.raises(CellTailError):
        celltail.sample_seed("x")
    with pytest.raises(CellTailError):
        celltail.sample_seed("3000000")


def test_command_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert main(["hold"]) == 1


def test_every_corner_has_three_scales_at_least():
    for bench, corners in celltail.SCALES.items():
        assert set(corners) == {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"}
        for scales in corners.values():
            assert len(scales) >= 3 and list(scales) == sorted(set(scales))
