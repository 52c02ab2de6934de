import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "doc"))
import datasheet  # noqa: E402


class OneRun:
    """A configuration whose every run is one folder holding the given cells.spice."""
    name = "rawbit"

    def __init__(self, folder):
        self.folder = folder

    def run_folder(self, bench, where):
        return self.folder


def cells(folder, lines):
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* The cells of this run\n" + "".join(f"* {line}\n" for line in lines))
    return OneRun(str(folder))


def row(bench):
    return {"name": f"{bench}_row", "figure": f"{bench}.figure"}


VALUE = [{"where": "tt", "netlist": "schematic"}]


def test_a_bench_with_no_label_fails(tmp_path):
    config = cells(tmp_path, ["rk_cell"])
    with pytest.raises(datasheet.DatasheetError, match="nosuch.*no source label"):
        datasheet.source(config, row("nosuch"), VALUE)


def test_the_latch_hold_bench_is_a_latch_with_kit_buffers(tmp_path):
    config = cells(tmp_path, ["rk_sense", "rk_lvlup", "sky130_fd_sc_hd__buf_1, extracted by Magic"])
    label = datasheet.source(config, row("lvlup_hold"), VALUE)
    assert label == "a schematic sense inverter and latch, schematic, loaded by extracted kit buffers"
    assert "array" not in label


def test_the_whole_array_with_the_drawn_slice(tmp_path):
    config = cells(tmp_path, ["rk_cell", "rk_slice, extracted by Magic", "sky130_fd_sc_hd__buf_1, extracted by Magic"])
    assert datasheet.source(config, row("access_low"), VALUE) == "extracted slice and kit buffers in a schematic array"


def test_a_schematic_cell_bench(tmp_path):
    config = cells(tmp_path, ["rk_cell"])
    assert datasheet.source(config, row("wm"), VALUE) == "schematic"
