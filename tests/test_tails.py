import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "benches"))
from crossings import GatherError  # noqa: E402
import tails  # noqa: E402

HOLD = ("hold_tail_full fs_hot vddm_lo=0.95: scale_check=1, sigma=8.311, bound=0, log10_p_fail=-16.324, "
        "failures_s3=6, cells_s3=1000, failures_s10=436, cells_s10=1000, failures_s4=43, cells_s4=1000, "
        "sigma_write_bias=7.5, bound_write_bias=0, log10_p_fail_write_bias=-13.2, "
        "failures_write_bias_s3=9, cells_write_bias_s3=1000")
READ = ("read_tail_low_full ss_cold: scale_check=1, sigma=5.2, bound=0, log10_p_fail=-6.9, "
        "failures_s1p6=12, bits_s1p6=2048, failures_s2p7=90, bits_s2p7=1024 and 12 more")


def write_run(folder, name, status, text):
    with open(os.path.join(folder, f"{name}.status"), "w") as handle:
        handle.write(f"{status}\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text + "\nNot a sign-off.\n")


def test_counts_in_scale_order_with_both_hold_figures():
    where, figures = tails.parse_summary(HOLD, "hold_tail_full")
    assert where == "fs_hot vddm_lo=0.95"
    assert tails.scale_counts(figures, "", "cells") == [(3.0, 6, 1000), (4.0, 43, 1000), (10.0, 436, 1000)]
    assert tails.scale_counts(figures, "_write_bias", "cells") == [(3.0, 9, 1000)]


def test_fractional_scales_and_a_cut_line():
    _, figures = tails.parse_summary(READ, "read_tail_low_full")
    assert tails.scale_counts(figures, "", "bits") == [(1.6, 12, 2048), (2.7, 90, 1024)]


def test_document_lists_every_run_failures_too(tmp_path):
    with open(tmp_path / "tree.txt", "w") as handle:
        handle.write("commit abc1234\ndate 2026-12-24\n")
    write_run(tmp_path, "hold_tail_full+fs_hot+vddm_lo_0.95", 0, HOLD)
    write_run(tmp_path, "read_tail_low_full+ss_cold", 1, "read_tail_low_full: ngspice exit code -9")
    text = tails.document(str(tmp_path))
    assert "| 8.31 |" in text and "| 7.50 |" in text
    assert "failed (exit 1)" in text and "exit code -9" in text
    assert text.index("read_tail_low_full+ss_cold") < text.index("fs_hot vddm_lo=0.95")


@pytest.mark.parametrize("text", [
    HOLD.replace("sigma=8.311, ", ""),                  # no figure
    HOLD.replace("sigma=8.311", "sigma=eight"),          # garbled value
    HOLD.replace("cells_s4=1000", "cells_x4=1000"),      # a count without its trials
    "Not a sign-off.",                                   # exit 0 and no figures
])
def test_unreadable_runs_fail(tmp_path, text):
    with open(tmp_path / "tree.txt", "w") as handle:
        handle.write("commit abc1234\ndate 2026-12-24\n")
    write_run(tmp_path, "hold_tail_full+fs_hot", 0, text)
    with pytest.raises(GatherError):
        tails.document(str(tmp_path))


def test_missing_tree_fails(tmp_path):
    write_run(tmp_path, "hold_tail_full+fs_hot", 0, HOLD)
    with pytest.raises(GatherError):
        tails.document(str(tmp_path))


def test_expected_runs_without_a_status_are_listed_not_run(tmp_path):
    with open(tmp_path / "tree.txt", "w") as handle:
        handle.write("commit abc1234\ndate 2026-12-24\n")
    write_run(tmp_path, "hold_tail_full+fs_hot", 0, HOLD)
    text = tails.document(str(tmp_path), ["hold_tail_full+fs_hot", "write_tail_full+tt+vddm_lo_0.95"])
    assert "| write_tail_full+tt+vddm_lo_0.95 | - | not run |" in text
    assert text.count("not run") == 1
