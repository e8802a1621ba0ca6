"""Probit fit of comparator decisions, on synthetic decisions of known sigma"""

import math

import numpy as np
import pytest

from dahgm import probit


def synthetic(seed, sigma=600e-6, center=40e-6, decisions=1500, spread=1.5):
    """Decisions at +-spread sigma about the threshold, drawn with a fixed seed."""
    rng = np.random.default_rng(seed)
    levels = np.array([center - spread * sigma, center + spread * sigma])
    counts = np.array([decisions // 2, decisions - decisions // 2])
    chance = probit.normal_cdf((levels - center) / sigma)
    ones = rng.binomial(counts, chance)
    return levels, ones, counts


def test_sigma_within_its_stated_error_at_1500_decisions():
    levels, ones, counts = synthetic(seed=1)
    center, sigma, center_error, sigma_error = probit.fit(levels, ones, counts)
    print(center, sigma, center_error, sigma_error)
    assert abs(sigma - 600e-6) <= 2 * sigma_error
    assert abs(center - 40e-6) <= 2 * center_error


def test_stated_error_is_the_spread_of_the_fit():
    # 200 fixed seeds: about 68 % of the fits lie within one stated error, and the
    # stated error is near 4 % of sigma, as the architecture plans for 1,500 decisions
    inside, errors = 0, []
    for seed in range(200):
        _, sigma, _, error = probit.fit(*synthetic(seed=1000 + seed))
        inside += abs(sigma - 600e-6) <= error
        errors.append(error / 600e-6)
    print(inside, np.mean(errors))
    assert 0.58 <= inside / 200 <= 0.78
    assert 0.03 <= np.mean(errors) <= 0.05


def test_fit_recovers_a_known_curve_exactly():
    # fractions taken from the curve itself, with large counts: the fit returns the curve
    levels = np.array([-1e-3, -0.3e-3, 0.4e-3, 1.2e-3])
    counts = np.full(4, 10**8)
    ones = np.round(counts * probit.normal_cdf((levels - 0.1e-3) / 0.5e-3))
    center, sigma, _, _ = probit.fit(levels, ones, counts)
    assert center == pytest.approx(0.1e-3, abs=1e-8)
    assert sigma == pytest.approx(0.5e-3, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_level_order_does_not_matter(order):
    levels, ones, counts = synthetic(seed=5)
    forward = probit.fit(levels, ones, counts)
    mixed = probit.fit(levels[::order], ones[::order], counts[::order])
    assert mixed == pytest.approx(forward)


def test_levels_all_below_the_threshold_fail():
    with pytest.raises(probit.FitError, match="one side"):
        probit.fit([-2e-3, -1e-3], [300, 100], [750, 750])


def test_levels_all_above_the_threshold_fail():
    with pytest.raises(probit.FitError, match="one side"):
        probit.fit([1e-3, 2e-3], [500, 700], [750, 750])


def test_all_ones_fail():
    with pytest.raises(probit.FitError, match="every decision is a one"):
        probit.fit([-1e-3, 1e-3], [750, 750], [750, 750])


def test_all_zeros_fail():
    with pytest.raises(probit.FitError, match="every decision is a zero"):
        probit.fit([-1e-3, 1e-3], [0, 0], [750, 750])


def test_inverted_decisions_fail():
    with pytest.raises(probit.FitError, match="inverted"):
        probit.fit([-1e-3, 1e-3], [700, 50], [750, 750])


@pytest.mark.parametrize("levels, ones, counts", [
    ([1e-3], [3], [10]),                     # one level
    ([-1e-3, 1e-3], [3, 7], [10]),           # lengths differ
    ([-1e-3, 1e-3], [3, 11], [10, 10]),      # more ones than decisions
    ([-1e-3, 1e-3], [-1, 7], [10, 10]),      # negative count of ones
    ([-1e-3, 1e-3], [0, 0], [0, 10]),        # a level without decisions
    ([-1e-3, math.nan], [3, 7], [10, 10]),   # level not a number
])
def test_garbled_input_fails(levels, ones, counts):
    with pytest.raises(probit.FitError):
        probit.fit(levels, ones, counts)


def test_levels_that_split_the_decisions_cleanly_fail():
    with pytest.raises(probit.FitError):
        probit.fit([-1.6e-3, -0.5e-3, 0.5e-3, 1.6e-3], [0, 0, 5, 5], [5, 5, 5, 5])
