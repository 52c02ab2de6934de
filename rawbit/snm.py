"""Hold static noise margin from the forced-node sweeps of the butterfly."""

import math
import os
import sys

from rawbit.wrdata import read_columns


# Column-write biases of an unselected cell: DT and DF as fractions of VDDM
WRITE_BIASES = {"dt_high": (1.0, 0.0), "df_high": (0.0, 1.0)}
BIAS_TOLERANCE_V = 0.001


class MeasurementError(Exception):
    pass


def read_sweep(path, bias=None):
    """Rows of (v_t, v_f) from an ngspice wrdata file of v(t) and v(f).

    With bias = (DT, DF) in volts the file holds v(t) v(f) v(dt) v(df), and every row's
    write lines must sit at those levels.
    """
    if bias is None:
        return [(row[1], row[2]) for row in read_columns(path, 2, 10, MeasurementError)]
    rows = read_columns(path, 4, 10, MeasurementError)
    for row in rows:
        if abs(row[3] - bias[0]) > BIAS_TOLERANCE_V or abs(row[4] - bias[1]) > BIAS_TOLERANCE_V:
            raise MeasurementError(f"{path}: DT and DF at {row[3]:.4f} and {row[4]:.4f} V, "
                                   f"not {bias[0]:.4f} and {bias[1]:.4f} V")
    return [(row[1], row[2]) for row in rows]


def _rotated(points):
    """Points as (u, v) with u across and v along the slope-one diagonal, sorted by u."""
    rotated = [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    rotated.sort()
    return rotated


def _interpolate(curve, u):
    for (u0, v0), (u1, v1) in zip(curve, curve[1:]):
        if u0 <= u <= u1:
            if u1 == u0:
                return max(v0, v1)
            return v0 + (v1 - v0) * (u - u0) / (u1 - u0)
    return None


def lobe_squares(first, second, steps=2000):
    """Sides of the largest square in each lobe between two transfer curves.

    first and second are lists of (x, y) points of the two curves of the butterfly.
    Both curves are decreasing, so a square in a lobe has its lower-left and
    upper-right corners on the two curves, at the same u; its side is the v gap
    over the square root of two.
    """
    curve_a = _rotated(first)
    curve_b = _rotated(second)
    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if not high > low:
        raise MeasurementError("the two curves do not overlap")
    above = 0.0
    below = 0.0
    for index in range(steps + 1):
        u = low + (high - low) * index / steps
        va = _interpolate(curve_a, u)
        vb = _interpolate(curve_b, u)
        if va is None or vb is None:
            continue
        gap = va - vb
        above = max(above, gap)
        below = max(below, -gap)
    return above / math.sqrt(2), below / math.sqrt(2)


def snm_from_files(force_t, force_f, bias=None):
    """Smaller lobe, in volts. force_t: T swept, F read; force_f: F swept, T read."""
    first = read_sweep(force_t, bias)
    second = read_sweep(force_f, bias)
    lobe_a, lobe_b = lobe_squares(first, second)
    return min(lobe_a, lobe_b), lobe_a, lobe_b


def write_bias_snm(folder, vddm):
    """SNM, lobe a and lobe b of one cell under each column-write bias, in volts.

    The sweeps of bias NAME are NAME_force_t.txt and NAME_force_f.txt in folder.
    """
    found = {}
    for name, (dt, df) in WRITE_BIASES.items():
        found[name] = snm_from_files(os.path.join(folder, f"{name}_force_t.txt"),
                                     os.path.join(folder, f"{name}_force_f.txt"),
                                     bias=(dt * vddm, df * vddm))
    return found


def supply(name):
    text = os.environ.get(name)
    if not text:
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}")
    if not 0 < value < 5:
        raise MeasurementError(f"{name} = {value} V is no supply")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv == ["--write-bias"]:
            found = write_bias_snm(folder, supply("SIGNOFF_VDDM_LO"))
            for name, (snm, lobe_a, lobe_b) in found.items():
                print(f"snm_{name}_lobe_a_mv = {lobe_a * 1000:.2f}")
                print(f"snm_{name}_lobe_b_mv = {lobe_b * 1000:.2f}")
                print(f"snm_{name}_mv = {snm * 1000:.2f}")
            print(f"snm_mv = {min(snm for snm, _, _ in found.values()) * 1000:.2f}")
            return 0
        if argv:
            raise MeasurementError(f"unknown arguments {' '.join(argv)}")
        snm, lobe_a, lobe_b = snm_from_files(
            os.path.join(folder, "snm_force_t.txt"), os.path.join(folder, "snm_force_f.txt"))
    except MeasurementError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_lobe_a_mv = {lobe_a * 1000:.2f}")
    print(f"snm_lobe_b_mv = {lobe_b * 1000:.2f}")
    print(f"snm_mv = {snm * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
