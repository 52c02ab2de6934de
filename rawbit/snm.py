"""Hold static noise margin from the two forced-node sweeps of the butterfly."""

import math
import os
import sys

from rawbit.wrdata import read_columns


class MeasurementError(Exception):
    pass


def read_sweep(path):
    """Rows of (v_t, v_f) from an ngspice wrdata file of v(t) and v(f)."""
    return [(row[1], row[2]) for row in read_columns(path, 2, 10, MeasurementError)]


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


def snm_from_files(force_t, force_f):
    """Smaller lobe, in volts. force_t: T swept, F read; force_f: F swept, T read."""
    first = read_sweep(force_t)
    second = read_sweep(force_f)
    lobe_a, lobe_b = lobe_squares(first, second)
    return min(lobe_a, lobe_b), lobe_a, lobe_b


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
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
