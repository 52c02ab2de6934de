"""benches/lvlup_ratio.sp on a stand-in latch whose ratio is known: each instance draws its
own strength, which scales its NMOS and PMOS alike, so a latch's own ratio is exact and a
figure that mixes instances is off by their draws."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STANDIN = os.path.join(CASES, "lvlup_standin.spice")
KSET, KRESET = 3.0, 2.5         # the stand-in's ratios


def run_bench(tmp_path, deck, seed):
    """The bench as signoff runs it: its title, then the parameters and the cell, then the
    rest of the deck. Returns its printed figures."""
    lines = open(deck).read().splitlines()
    text = [lines[0], f".option seed={seed}", ".param vdd=1.98 vddm_hi=1.98 vddm_lo=0.95",
            f".include {STANDIN}"] + lines[1:] + [""]
    path = tmp_path / f"bench_{seed}.sp"
    path.write_text("\n".join(text))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in ("set_ratio", "reset_ratio", "ratio"):
        assert name in values, f"{name} not printed:\n{result.stdout}"
    return values


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_bench_reads_one_latch(tmp_path, seed):
    values = run_bench(tmp_path, os.path.join(ROOT, "benches", "lvlup_ratio.sp"), seed)
    assert values["set_ratio"] == pytest.approx(KSET, rel=1e-4)
    assert values["reset_ratio"] == pytest.approx(KRESET, rel=1e-4)
    assert values["ratio"] == pytest.approx(min(KSET, KRESET), rel=1e-4)


def test_four_latches_miss_the_ratio(tmp_path):
    """The deck before X3 took the two points from separate instances: on the same stand-in
    its figure carries the draws, so this known-answer test tells the two decks apart."""
    values = run_bench(tmp_path, os.path.join(CASES, "lvlup_ratio_four_latches.sp"), 1)
    assert values["set_ratio"] != pytest.approx(KSET, rel=0.01)
    assert values["reset_ratio"] != pytest.approx(KRESET, rel=0.01)
