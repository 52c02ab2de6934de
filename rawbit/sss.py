"""Scaled-sigma sampling: a rare failure rate from runs with the mismatch scaled up.

Sun, Li, Liu, Luo and Gu, "Fast Statistical Analysis of Rare Circuit Failure Events via
Scaled-Sigma Sampling for High-Dimensional Variation Space", IEEE Transactions on
Computer-Aided Design, vol. 34, no. 7, 2015, section III: with every mismatch sigma
multiplied by s, the failure rate follows

    log P(s) = alpha + beta log s - gamma / s**2

and the rate at the kit's own spread is P(1) = exp(alpha - gamma).
"""

import math
from statistics import NormalDist

NORMAL = NormalDist()

# Failures a scale must show to enter the fit, and the zero-count bound's level
LEAST_FAILURES = 1
ZERO_COUNT_EXPECTED = 3.0


class TailError(Exception):
    pass


def sigma_of(p_fail):
    """Equivalent sigma of a failure probability: the one-sided normal quantile."""
    if not (0 < p_fail < 1):
        raise TailError(f"a failure probability of {p_fail} has no equivalent sigma")
    return -NORMAL.inv_cdf(p_fail)


def p_of(sigma):
    return 0.5 * math.erfc(sigma / math.sqrt(2))


def checked(points):
    """(scale, failures, trials) triples, each a number of the right kind, scales distinct."""
    rows = []
    for point in points:
        if len(point) != 3:
            raise TailError(f"unparsed point {point!r}: scale, failures, trials")
        scale, failures, trials = point
        for name, value in (("scale", scale), ("failures", failures), ("trials", trials)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TailError(f"{name} {value!r} is not a number")
        if scale <= 0:
            raise TailError(f"scale {scale} is not positive")
        if failures != int(failures) or trials != int(trials):
            raise TailError(f"counts {failures} of {trials} are not whole")
        if trials < 1 or failures < 0 or failures > trials:
            raise TailError(f"{failures} failures in {trials} trials")
        rows.append((float(scale), int(failures), int(trials)))
    if len({scale for scale, _, _ in rows}) != len(rows):
        raise TailError("a scale appears twice")
    return sorted(rows)


def solve3(matrix, vector):
    """Gaussian elimination with partial pivoting, 3 by 3."""
    a = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(a[row][column]))
        if abs(a[pivot][column]) < 1e-300:
            raise TailError("the scales do not determine the fit")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, 3):
            factor = a[row][column] / a[column][column]
            for k in range(column, 4):
                a[row][k] -= factor * a[column][k]
    result = [0.0] * 3
    for row in (2, 1, 0):
        result[row] = (a[row][3] - sum(a[row][k] * result[k] for k in range(row + 1, 3))) / a[row][row]
    return result


class Tail:
    """The fitted tail or, where no scale failed, a bound on it."""

    def __init__(self, sigma, p_fail, bound, alpha=None, beta=None, gamma=None, used=()):
        self.sigma, self.p_fail, self.bound = sigma, p_fail, bound
        self.alpha, self.beta, self.gamma, self.used = alpha, beta, gamma, tuple(used)

    def describe(self):
        if self.bound:
            return f"at least {self.sigma:.2f} sigma (no failure at any scale)"
        return (f"{self.sigma:.2f} sigma, P = {self.p_fail:.3g} (alpha {self.alpha:.3f}, "
                f"beta {self.beta:.3f}, gamma {self.gamma:.3f}, scales {', '.join(f'{s:g}' for s in self.used)})")


def zero_bound(scale, trials):
    """No failure in trials draws at scale s: the rate there is below 3/N (95%), so the
    boundary lies at least s times the normal quantile of 1 - 3/N from the mean."""
    if trials <= ZERO_COUNT_EXPECTED:
        raise TailError(f"{trials} trials are too few for a bound")
    return scale * -NORMAL.inv_cdf(ZERO_COUNT_EXPECTED / trials)


def fit(points):
    """Weighted least squares of log P(s) on (1, log s, -1/s**2), each scale weighted by
    its failure count (the variance of a log count); three failing scales at least."""
    rows = checked(points)
    failing = [row for row in rows if row[1] >= LEAST_FAILURES]
    if not failing:
        scale, _, trials = rows[-1]
        sigma = zero_bound(scale, trials)
        return Tail(sigma, p_of(sigma), True)
    if rows[-1][1] == 0:
        raise TailError(f"no failure at the largest scale {rows[-1][0]:g} but some at smaller ones")
    if len(failing) < 3:
        raise TailError(f"{len(failing)} scales with failures; the fit needs three")
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for scale, failures, trials in failing:
        basis = (1.0, math.log(scale), -1.0 / scale ** 2)
        value = math.log(failures / trials)
        weight = failures
        for i in range(3):
            right[i] += weight * basis[i] * value
            for j in range(3):
                normal[i][j] += weight * basis[i] * basis[j]
    alpha, beta, gamma = solve3(normal, right)
    log_p = alpha - gamma
    if log_p >= 0:
        raise TailError(f"the fit gives P(1) = exp({log_p:.3f}), not a probability")
    # below about 1e-300 the rate underflows: solve the tail's asymptote in log space,
    # log Q(z) = -z**2 / 2 - log(z sqrt(2 pi))
    if log_p < -690:
        sigma = math.sqrt(-2 * log_p)
        for _ in range(20):
            sigma = math.sqrt(2 * (-log_p - math.log(sigma * math.sqrt(2 * math.pi))))
        return Tail(sigma, 0.0, False, alpha, beta, gamma, [row[0] for row in failing])
    p_fail = math.exp(log_p)
    return Tail(sigma_of(p_fail), p_fail, False, alpha, beta, gamma, [row[0] for row in failing])


def parse_counts(text, source="counts"):
    """Lines 'scale failures trials'; '#' starts a comment. Anything else fails."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise TailError(f"{source}:{number}: unparsed line {line!r}")
        try:
            scale = float(fields[0])
            failures, trials = int(fields[1]), int(fields[2])
        except ValueError:
            raise TailError(f"{source}:{number}: unparsed line {line!r}")
        points.append((scale, failures, trials))
    if not points:
        raise TailError(f"{source}: no counts")
    return points
