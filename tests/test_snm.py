import math
import os

import pytest

from rawbit.snm import (MeasurementError, lobe_squares, main, read_sweep, snm_from_files,
                        write_bias_snm)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def inverter(threshold, supply=1.0, points=500, edge=0.002):
    """Transfer curve (x, y) of a sharp inverter that switches at threshold."""
    curve = []
    for index in range(points + 1):
        x = supply * index / points
        if x < threshold - edge / 2:
            y = supply
        elif x > threshold + edge / 2:
            y = 0.0
        else:
            y = supply * (threshold + edge / 2 - x) / edge
        curve.append((x, y))
    return curve


def mirrored(curve):
    return [(y, x) for x, y in curve]


def write_sweep(path, curve, forced_t):
    with open(path, "w") as handle:
        for index, (x, y) in enumerate(curve):
            sweep = index / (len(curve) - 1)
            handle.write(f" {sweep:.6e} {x:.6e} {sweep:.6e} {y:.6e}\n")


def write_biased_sweep(path, curve, dt, df):
    with open(path, "w") as handle:
        for index, (x, y) in enumerate(curve):
            sweep = index / (len(curve) - 1)
            handle.write(f" {sweep:.6e} {x:.6e} {sweep:.6e} {y:.6e}"
                         f" {sweep:.6e} {dt:.6e} {sweep:.6e} {df:.6e}\n")


def write_biases(folder, thresholds, vddm=0.95, levels=None):
    """Both biases' sweeps; thresholds maps a bias to the two inverters' switching points."""
    levels = levels or {"dt_high": (vddm, 0.0), "df_high": (0.0, vddm)}
    for name, (first, second) in thresholds.items():
        dt, df = levels[name]
        write_biased_sweep(folder / f"{name}_force_t.txt", inverter(first, vddm), dt, df)
        write_biased_sweep(folder / f"{name}_force_f.txt", mirrored(inverter(second, vddm)), dt, df)


# KNOWN ANSWERS
def test_symmetric_butterfly_is_half_the_supply():
    lobe_a, lobe_b = lobe_squares(inverter(0.5), mirrored(inverter(0.5)))
    assert lobe_a == pytest.approx(0.5, abs=0.005)
    assert lobe_b == pytest.approx(0.5, abs=0.005)


def test_skewed_thresholds_give_unequal_lobes():
    # y = f(x) switches at 0.4, x = g(y) at 0.5: lobes of 0.4 and 0.5
    lobe_a, lobe_b = lobe_squares(inverter(0.4), mirrored(inverter(0.5)))
    assert lobe_a == pytest.approx(0.4, abs=0.005)
    assert lobe_b == pytest.approx(0.5, abs=0.005)


def test_scales_with_supply_not_twice():
    lobe_a, _ = lobe_squares(inverter(0.95 / 2, 0.95), mirrored(inverter(0.95 / 2, 0.95)))
    assert lobe_a == pytest.approx(0.475, abs=0.005)
    assert abs(lobe_a - 0.95) > 0.2 and abs(lobe_a - 0.2375) > 0.1


def test_soft_inverters_known_square():
    # Two straight-line inverters of gain -3 through (0.5, 0.5), clipped to the rails.
    def soft(points=1000):
        curve = []
        for index in range(points + 1):
            x = index / points
            curve.append((x, min(1.0, max(0.0, 0.5 - 3 * (x - 0.5)))))
        return curve
    lobe_a, lobe_b = lobe_squares(soft(), mirrored(soft()))
    # Lower-left corner (a, (2 - a)/3) on x = 2 - 3y, upper-right on y = min(1, 2 - 3x):
    # the side is (1 - 2a)/3 on the sloped part, largest at a = 0, so 1/3.
    assert lobe_a == pytest.approx(1 / 3, abs=0.005)
    assert lobe_b == pytest.approx(1 / 3, abs=0.005)


# WORST OF TWO, BOTH ORDERS
def test_smaller_lobe_is_taken_in_either_order(tmp_path):
    for first, second, expected in ((0.4, 0.5, 0.4), (0.6, 0.5, 0.4)):
        force_t = tmp_path / f"t_{first}.txt"
        force_f = tmp_path / f"f_{first}.txt"
        write_sweep(force_t, inverter(first), True)
        write_sweep(force_f, mirrored(inverter(second)), False)
        snm, lobe_a, lobe_b = snm_from_files(str(force_t), str(force_f))
        assert snm == pytest.approx(expected, abs=0.005)
        assert snm == min(lobe_a, lobe_b)


# COLUMN-WRITE BIAS
def test_write_bias_known_lobes(tmp_path):
    write_biases(tmp_path, {"dt_high": (0.30, 0.40), "df_high": (0.45, 0.35)})
    found = write_bias_snm(str(tmp_path), 0.95)
    assert found["dt_high"][1:] == pytest.approx((0.30, 0.40), abs=0.005)
    assert found["df_high"][1:] == pytest.approx((0.45, 0.35), abs=0.005)
    assert found["dt_high"][0] == pytest.approx(0.30, abs=0.005)
    assert found["df_high"][0] == pytest.approx(0.35, abs=0.005)


def test_write_bias_takes_the_worse_polarity_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDDM_LO", "0.95")
    for worse, better, expected in (("dt_high", "df_high", 0.25), ("df_high", "dt_high", 0.25)):
        folder = tmp_path / worse
        folder.mkdir()
        write_biases(folder, {worse: (0.25, 0.45), better: (0.40, 0.50)})
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert main(["--write-bias"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["snm_mv"]) == pytest.approx(expected * 1000, abs=5)
        assert float(printed[f"snm_{worse}_mv"]) == pytest.approx(expected * 1000, abs=5)
        assert float(printed[f"snm_{better}_mv"]) == pytest.approx(400, abs=5)


def test_write_bias_with_both_lines_low_fails(tmp_path):
    # the hold bias instead of the write bias: the deck's alterparam did not take
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)},
                 levels={"dt_high": (0.0, 0.0), "df_high": (0.0, 0.95)})
    with pytest.raises(MeasurementError, match="DT and DF"):
        write_bias_snm(str(tmp_path), 0.95)


def test_write_bias_with_the_polarities_swapped_fails(tmp_path):
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)},
                 levels={"dt_high": (0.0, 0.95), "df_high": (0.95, 0.0)})
    with pytest.raises(MeasurementError, match="DT and DF"):
        write_bias_snm(str(tmp_path), 0.95)


def test_write_bias_at_another_supply_fails(tmp_path):
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)})
    with pytest.raises(MeasurementError, match="DT and DF"):
        write_bias_snm(str(tmp_path), 1.0)


def test_write_bias_missing_sweep_fails(tmp_path):
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)})
    (tmp_path / "df_high_force_f.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        write_bias_snm(str(tmp_path), 0.95)


def test_write_bias_sweep_without_its_write_lines_fails(tmp_path):
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)})
    write_sweep(tmp_path / "dt_high_force_t.txt", inverter(0.4, 0.95), True)
    with pytest.raises(MeasurementError, match="columns"):
        write_bias_snm(str(tmp_path), 0.95)


def test_write_bias_without_its_supply_fails(tmp_path, monkeypatch):
    write_biases(tmp_path, {"dt_high": (0.4, 0.4), "df_high": (0.4, 0.4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDM_LO", raising=False)
    assert main(["--write-bias"]) == 1
    monkeypatch.setenv("SIGNOFF_VDDM_LO", "0.95V")
    assert main(["--write-bias"]) == 1
    assert main(["--write-bias", "--other"]) == 1


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_sweep(str(tmp_path / "absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_sweep(os.path.join(CASES, "snm_garbled.txt"))


def test_short_file_fails():
    with pytest.raises(MeasurementError):
        read_sweep(os.path.join(CASES, "snm_short.txt"))


def test_nan_fails():
    with pytest.raises(MeasurementError):
        read_sweep(os.path.join(CASES, "snm_nan.txt"))
