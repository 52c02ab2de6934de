import json
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "doc"))
import datasheet  # noqa: E402

CASE = os.path.join(HERE, "cases", "tailyield_record.md")
FILL = os.path.join(HERE, "cases", "tailyield_fill.md")


def test_failure_figure_and_table_from_the_yield_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "STAGE", str(tmp_path))
    figures, name, tailyield = datasheet.read_yield((CASE, FILL))
    lines = datasheet.yield_lines(figures, name, tailyield)
    assert (tmp_path / "model_failure.png").stat().st_size > 1000
    text = "\n".join(lines)
    assert "commit f8e6702 (2026-12-25)" in text and "tests/cases/tailyield_record.md" in text
    assert "| low | 0.95 | tt | -35.3 | 1 - 1.2e-33 | hold |" in text
    assert "| fast | 1.62 | ss_cold | at least -100.9 | not given: write not measured" in text
    assert "tests/cases/tailyield_fill.md" in text and "`make tails-fill` on the tree of commit 75d2c4c" in text
    assert "| low | 0.95 | fs_hot temp=0 | -16.2 |" in text


def test_a_garbled_record_stops_the_datasheet(tmp_path):
    path = tmp_path / "tails.md"
    path.write_text(open(CASE).read().replace("10/768 at 3.6", "10 of 768 at 3.6"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_yield((str(path),))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_yield((CASE, str(tmp_path / "missing.md")))


def test_a_model_file_of_another_model_is_refused(tmp_path):
    # the laws of the model before the C V / I terms, as the CI of 38dbf00 wrote them
    (tmp_path / "tt").mkdir()
    old = {"corner": "tt", "vddl": 1.8, "failure": None, "read_window_ns": {}, "points": {},
           "transistor": [], "access": {"t_row_ns": {"law": "c", "value": 1.0},
                                        "c_bitline_ff": {"law": "c", "value": 32.0}}}
    (tmp_path / "tt" / "model.json").write_text(json.dumps(old))
    with pytest.raises(datasheet.DatasheetError, match="not written by this model"):
        datasheet.load_models(str(tmp_path))
