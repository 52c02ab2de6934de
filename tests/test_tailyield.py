import math
import os

import pytest

from rawbit import tailyield
from rawbit.model import ModelError, log10_array_loss, log10_p_bit, setting_mechanism
from rawbit.tailyield import YieldError

CASE = os.path.join(os.path.dirname(__file__), "cases", "tailyield_record.md")
FILL = os.path.join(os.path.dirname(__file__), "cases", "tailyield_fill.md")


def record():
    with open(CASE) as handle:
        return handle.read()


def row_of(figures, mode, condition):
    [row] = [row for row in figures if row["mode"] == mode and row["condition"] == condition]
    return row


# COMBINATION
def test_bit_probability_is_the_sum_of_its_mechanisms():
    parts = {"read": -3.0, "write": math.log10(2e-3), "hold": -300.0}
    assert log10_p_bit(parts) == pytest.approx(math.log10(3e-3), abs=1e-12)
    assert setting_mechanism(parts) == "write"


def test_bit_probability_is_at_most_one():
    assert log10_p_bit({"read": math.log10(0.7), "write": math.log10(0.6)}) == 0.0


def test_array_loss_of_256_bits():
    p = 3e-3
    assert log10_array_loss(math.log10(p), 256) == pytest.approx(math.log10(1 - (1 - p) ** 256), abs=1e-12)
    assert 1 - 10 ** log10_array_loss(math.log10(p), 256) == pytest.approx(0.46340, abs=1e-5)


def test_array_loss_far_below_double_precision():
    assert log10_array_loss(-36.0, 256) == pytest.approx(math.log10(256) - 36.0, abs=1e-12)
    assert log10_array_loss(0.0, 256) == 0.0


@pytest.mark.parametrize("parts", [{}, {"read": 0.5}, {"read": float("nan")}, {"read": "-3"}])
def test_no_probability_fails(parts):
    with pytest.raises(ModelError):
        log10_p_bit(parts)


# THE RECORD
def test_complete_corner_gives_the_yield_and_its_mechanism():
    _, entries = tailyield.parse_record(record())
    tt = row_of(tailyield.array_figures(entries), "low", "tt")
    # the record's own log10 P: read -62.9, write -56.2, hold -35.3, hold under the bias -37.0
    by_hand = math.log10(10 ** -62.9 + 10 ** -56.2 + 10 ** -35.3 + 10 ** -37.0)
    assert tt["complete"] and tt["sets"] == "hold"
    assert tt["log10_p_bit"] == pytest.approx(by_hand, abs=0.06)
    assert tt["log10_loss"] == pytest.approx(math.log10(256) + tt["log10_p_bit"], abs=1e-9)


def test_incomplete_corners_give_no_yield_and_say_why():
    _, entries = tailyield.parse_record(record())
    figures = tailyield.array_figures(entries)
    sf = row_of(figures, "low", "sf_cold")
    assert not sf["complete"] and "log10_loss" in sf
    assert sf["missing"] == {"write": "not run", "hold": "failed (exit 1)",
                             "hold_write_bias": "failed (exit 1)"}
    fast = row_of(figures, "fast", "ss_cold")
    assert set(fast["missing"]) == {"write", "hold", "hold_write_bias"}
    # the read at fs, 0 C is not the write and hold at fs_hot
    assert row_of(figures, "low", "fs_hot temp=0")["missing"]["write"] == "not measured"
    text, _, trees = tailyield.document([("case", record())])
    assert [{key: tree[key] for key in ("commit", "date", "target")} for tree in trees] == [
        {"commit": "f8e6702", "date": "2026-12-25", "target": "make tails"}]
    assert "| low | 0.95 | tt |" in text and "| 1 - 1.2e-33 | hold |" in text
    assert "not given: write not run, hold failed (exit 1)" in text


def test_two_records_complete_a_corner_and_name_both_trees():
    with open(FILL) as handle:
        fill = handle.read()
    text, figures, trees = tailyield.document([("first", record()), ("fill", fill)])
    fs_cold = row_of(figures, "low", "fs_hot temp=0")
    # read from the first record (-28.3), write and hold from the second
    assert fs_cold["complete"] and fs_cold["sets"] == "hold"
    assert fs_cold["log10_p_bit"] == pytest.approx(
        math.log10(10 ** -28.3 + 10 ** -70.6 + 10 ** -16.4 + 10 ** -16.6), abs=0.06)
    assert [tree["target"] for tree in trees] == ["make tails", "make tails-fill"]
    assert "fill (`make tails-fill` on the tree of commit 75d2c4c" in text
    assert "`make tails-fill` on the tree of commit 75d2c4c (2026-12-25), recorded in fill" in \
        tailyield.record_names(trees)


def test_a_tail_in_two_records_fails():
    with pytest.raises(YieldError, match="also in first"):
        tailyield.document([("first", record()), ("again", record())])
    with pytest.raises(YieldError):
        tailyield.document([])


def test_a_bench_at_a_supply_of_no_mode_fails():
    text = record().replace("| write, VDDM 0.95 V | tt vddm_lo=0.95 |", "| write, VDDM 1.30 V | tt vddm_lo=1.30 |")
    _, entries = tailyield.parse_record(text)
    with pytest.raises(YieldError):
        tailyield.array_figures(entries)


@pytest.mark.parametrize("old, new", [
    ("10/768 at 3.6", "10 of 768 at 3.6"),                        # garbled count
    ("| 16.80 | -62.9 |", "| 15.80 | -62.9 |"),                   # sigma not the counts'
    ("| 16.80 | -62.9 |", "| 16.80 | -60.9 |"),                   # log10 P not the counts'
    ("| 16.80 |", "| sixteen |"),                                 # unparsed sigma
    ("either direction", "both directions"),                      # unknown tail
    ("| tt vddm_lo=0.95 | either direction", "| tt vddm_lo=1.00 | either direction"),  # supply
    ("| write, VDDM 0.95 V | tt", "| write at VDDM 0.95 V | tt"),  # unknown bench
    ("| bench | run | tail | sigma | log10 P | failures at each scale |\n", ""),  # no header
    ("on the tree of commit f8e6702 (2026-12-25)", "on the tree"),  # no tree
    ("# Failure tails", "# Tails"),                               # not the record
    ("(`make tails`)", "(make tails)"),                           # no make target
    ("| - | not run | - | - |", "| - | not run | - |"),           # a column short
    ("| - | not run | - | - |\n", "| - | not run | - | - |\nsee the log\n"),  # stray line
    ("| hold, VDDM 0.95 V | tt vddm_lo=0.95 | hold |", "| read, low mode, VDDM 0.95 V, limit 100 ns | tt | hold |"),
])
def test_garbled_record_fails(old, new):
    text = record()
    assert old in text
    with pytest.raises(YieldError):
        tailyield.parse_record(text.replace(old, new, 1))


def test_a_row_twice_fails():
    text = record()
    line = [line for line in text.splitlines() if "| tt | both stacks" in line][0]
    with pytest.raises(YieldError):
        tailyield.parse_record(text + line + "\n")


def test_an_empty_table_fails():
    text = record()
    head = text[:text.index("|---|---|---|---|---|---|") + len("|---|---|---|---|---|---|")]
    with pytest.raises(YieldError):
        tailyield.parse_record(head + "\n")


def test_missing_record_fails(tmp_path):
    assert tailyield.main([str(tmp_path / "tails.md"), str(tmp_path / "yield.md")]) == 1
    assert not (tmp_path / "yield.md").exists()


def test_command_writes_the_document(tmp_path):
    assert tailyield.main([CASE, FILL, str(tmp_path / "yield.md")]) == 0
    assert "tailyield_fill.md" in (tmp_path / "yield.md").read_text()
    assert tailyield.main([CASE, str(tmp_path / "yield.md")]) == 0
    assert (tmp_path / "yield.md").read_text().startswith("# Array yield from the measured tails")
