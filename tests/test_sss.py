import math

import pytest

from rawbit.sss import TailError, fit, p_of, parse_counts, sigma_of, zero_bound


def gaussian_counts(threshold, scales, trials=10 ** 6):
    """Expected failures of x > threshold, x normal with sigma s, at each scale."""
    return [(scale, round(trials * p_of(threshold / scale)), trials) for scale in scales]


@pytest.mark.parametrize("threshold", [4.0, 5.0, 6.0])
def test_gaussian_tail_comes_back_within_factor_two(threshold):
    tail = fit(gaussian_counts(threshold, (1.5, 2.0, 2.5, 3.0)))
    assert not tail.bound
    assert 0.5 < tail.p_fail / p_of(threshold) < 2
    assert tail.sigma == pytest.approx(threshold, abs=0.1)


def test_tail_moves_with_its_threshold():
    lower = fit(gaussian_counts(4.5, (1.5, 2.0, 2.5, 3.0)))
    higher = fit(gaussian_counts(5.5, (1.5, 2.0, 2.5, 3.0)))
    assert higher.sigma - lower.sigma == pytest.approx(1.0, abs=0.1)
    assert lower.p_fail / higher.p_fail > 10


def test_order_of_points_does_not_matter():
    points = gaussian_counts(5.0, (1.5, 2.0, 2.5, 3.0))
    assert fit(points).sigma == pytest.approx(fit(points[::-1]).sigma, rel=1e-12)


def test_zero_count_gives_the_bound():
    tail = fit([(2.0, 0, 400), (3.0, 0, 400)])
    assert tail.bound
    assert tail.sigma == pytest.approx(3.0 * -math.sqrt(2) * _erfinv_neg(3 / 400), rel=1e-6)
    assert tail.sigma == pytest.approx(zero_bound(3.0, 400))


def _erfinv_neg(p):
    # inv_cdf(p) / sqrt(2), by bisection, independent of the module's quantile
    low, high = -40.0, 0.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < p:
            low = middle
        else:
            high = middle
    return low / math.sqrt(2)


def test_bound_grows_with_trials_and_scale():
    assert zero_bound(3.0, 4000) > zero_bound(3.0, 400)
    assert zero_bound(4.0, 400) > zero_bound(3.0, 400)


def test_sigma_of_known_points():
    assert sigma_of(p_of(5.0)) == pytest.approx(5.0, rel=1e-9)
    assert sigma_of(1.349898e-3) == pytest.approx(3.0, abs=1e-5)
    with pytest.raises(TailError):
        sigma_of(0.0)


def test_far_tail_does_not_underflow():
    # a tail near 40 sigma: exp(alpha - gamma) is below the smallest double
    tail = fit(gaussian_counts(40.0, (12.0, 15.0, 20.0, 25.0)))
    assert tail.sigma == pytest.approx(40.0, rel=0.05)


@pytest.mark.parametrize("text", ["2.0 5 100\n3.0 x 100\n", "2.0 5\n", "2.0 5 100 7\n", "", "# only\n"])
def test_garbled_counts_fail(text):
    with pytest.raises(TailError):
        fit(parse_counts(text))


@pytest.mark.parametrize("points", [
    [(2.0, 5, 100), (2.5, 12, 100), (3.0, 120, 100)],     # more failures than trials
    [(2.0, 5, 100), (2.0, 12, 100), (3.0, 20, 100)],      # a scale twice
    [(2.0, 5, 100), (2.5, 12.5, 100), (3.0, 20, 100)],    # a fraction of a failure
    [(2.0, 5, 100), (2.5, float("nan"), 100), (3.0, 20, 100)],
    [(-2.0, 5, 100), (2.5, 12, 100), (3.0, 20, 100)],
    [(2.0, 5, 100), (3.0, 20, 100)],                      # two failing scales only
    [(2.0, 5, 100), (2.5, 9, 100), (3.0, 0, 100)],        # none at the largest scale
])
def test_bad_points_fail(points):
    with pytest.raises(TailError):
        fit(points)
