"""Probit fit of comparator decisions"""

import math
from statistics import NormalDist

import numpy as np

ITERATIONS = 50
HALVINGS = 30


class FitError(Exception):
    pass


def normal_cdf(x):
    return 0.5 * np.vectorize(math.erfc)(-np.asarray(x, float) / math.sqrt(2))


def normal_pdf(x):
    x = np.asarray(x, float)
    return np.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def fit(levels, ones, counts):
    """Fit P(one) = Phi((level - threshold) / sigma) to decisions at each level.

    Returns threshold, sigma and their standard errors, all in the unit of the
    levels. Fails where the data cannot bracket a threshold."""
    levels, ones, counts = (np.asarray(values, float) for values in (levels, ones, counts))
    if not (levels.shape == ones.shape == counts.shape) or levels.ndim != 1 or len(levels) < 2:
        raise FitError("the fit needs at least two levels, each with its count of decisions and of ones")
    if np.any(counts < 1) or np.any(ones < 0) or np.any(ones > counts) or not np.all(np.isfinite(levels)):
        raise FitError("every level needs a finite input, at least one decision and 0 to all ones")
    fraction = ones / counts
    if np.all(ones == 0):
        raise FitError("every decision is a zero, so the levels all lie below the threshold")
    if np.all(ones == counts):
        raise FitError("every decision is a one, so the levels all lie above the threshold")
    if not (np.any(fraction < 0.5) and np.any(fraction > 0.5)):
        raise FitError("the levels all lie on one side of the threshold: no fraction of ones is below "
                       "0.5 and another above it")

    # start from a straight line through the clipped probits, then iterate reweighted least squares
    design = np.column_stack([np.ones_like(levels), levels])
    clipped = np.clip((ones + 0.5) / (counts + 1), 1e-6, 1 - 1e-6)
    probit = np.array([NormalDist().inv_cdf(value) for value in clipped])
    coefficients = np.linalg.lstsq(design, probit, rcond=None)[0]
    for _ in range(ITERATIONS):
        eta = design @ coefficients
        p = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        density = np.maximum(normal_pdf(eta), 1e-300)
        weight = counts * density ** 2 / (p * (1 - p))
        working = eta + (fraction - p) / density
        normal = design.T @ (weight[:, None] * design)
        try:
            update = np.linalg.solve(normal, design.T @ (weight * working))
        except np.linalg.LinAlgError:
            update = np.full(2, np.nan)
        if not np.all(np.isfinite(update)):
            raise FitError("the fit diverged: the levels split the decisions into all zeros and all "
                           "ones, so they lie too far apart for the noise")
        # halve the step while it lowers the likelihood (at most HALVINGS times)
        before = _likelihood(design, coefficients, ones, counts)
        for _ in range(HALVINGS):
            if _likelihood(design, update, ones, counts) >= before - 1e-9:
                break
            update = (update + coefficients) / 2
        step = np.max(np.abs(update - coefficients))
        coefficients = update
        if step < 1e-12 * max(1.0, np.max(np.abs(coefficients))):
            break
    else:
        raise FitError(f"the fit did not settle in {ITERATIONS} iterations")

    offset, slope = coefficients
    if slope <= 0:
        raise FitError("the fraction of ones falls with the input, so the decisions are inverted")
    try:
        covariance = np.linalg.inv(normal)
    except np.linalg.LinAlgError:
        covariance = np.full((2, 2), np.nan)
    if not np.all(np.isfinite(covariance)) or covariance[1, 1] <= 0:
        raise FitError("the fit has no finite sigma: the levels split the decisions into all zeros "
                       "below and all ones above, so they lie too far apart for the noise")
    threshold, sigma = -offset / slope, 1 / slope
    if not levels.min() <= threshold <= levels.max():
        raise FitError(f"the fitted threshold {threshold:.4g} lies outside the levels")
    gradient = np.array([-1 / slope, offset / slope ** 2])
    threshold_error = math.sqrt(gradient @ covariance @ gradient)
    sigma_error = math.sqrt(covariance[1, 1]) / slope ** 2
    return threshold, sigma, threshold_error, sigma_error


def _likelihood(design, coefficients, ones, counts):
    """Log-likelihood of the decisions under the probit line."""
    p = np.clip(normal_cdf(design @ coefficients), 1e-300, 1 - 1e-16)
    return float(np.sum(ones * np.log(p) + (counts - ones) * np.log1p(-p)))
