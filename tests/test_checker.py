"""The whole-macro pattern checker against a behavioural stand-in of the macro."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "tb", "rk_bench.so")


def run_loopback(deck, library, settings):
    assert os.path.isfile(library), "build the bench first: make tb"
    command = ["ngspice", "-b"]
    for name, value in settings.items():
        command += ["-D", f"{name}={value}"]
    command.append(deck)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    match = re.search(r"^errors_at_end\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    return float(match.group(1)), result.stdout


def loopback(**settings):
    return run_loopback("tests/cases/loopback.sp", LIBRARY, settings)


@pytest.mark.parametrize("mode", [0, 1])
def test_clean_stand_in_reads_no_error(mode):
    errors, stdout = loopback(mode=mode)
    assert errors == 0
    assert re.search(r"^errors = 0$", stdout, re.MULTILINE)


@pytest.mark.parametrize("mode", [0, 1])
def test_stuck_bit_counts_on_dout_and_the_sq_check(mode):
    # DO[5] stuck at 0: wrong in the 16 reads whose bit 5 is 1, and DO != SQ1 there too
    errors, _ = loopback(mode=mode, fault=1)
    assert errors == 32


def test_run_stopped_halfway_counts_every_missing_read():
    errors, _ = loopback(mode=0, half=1)
    assert errors == 16 * 16


# MODE CHANGE
def mode_loopback(**settings):
    library = os.path.join(ROOT, "build", "tb", "rk_mode_bench.so")
    return run_loopback("tests/cases/mode_loopback.sp", library, settings)[0]


def test_mode_change_in_order_reads_no_error():
    assert mode_loopback() == 0


def test_vddm_lowered_before_the_mode_counts():
    assert mode_loopback(order=1) == 16


def test_vddm_never_raised_counts_every_fast_read():
    assert mode_loopback(order=2) == 272


def test_mode_change_stuck_bit_counts():
    assert mode_loopback(fault=1) == 32
