import math

import numpy as np

from measure.waveform import MeasureError

FIT_RANGE_A = (1e-6, 20e-3)    # the pass current from no load to twice full load


class FitError(MeasureError):
    pass


def ekv(v):
    """ln(1 + exp(v/2))^2, v in slope-scaled thermal voltages; the model's own interpolation."""
    half = np.asarray(v, dtype=float) / 2
    return np.where(half > 40, half * half, np.log1p(np.exp(np.minimum(half, 40))) ** 2)


def ekv_current(vsg, specific, slope, threshold, ut):
    return specific * ekv((vsg - threshold) / (slope * ut))


def _scale(vsg, current, slope, threshold, ut):
    """Best specific current for a slope and threshold, in the log sense, and the rms log error."""
    shape = np.log(ekv((vsg - threshold) / (slope * ut)))
    log_specific = np.mean(np.log(current) - shape)
    error = np.sqrt(np.mean((np.log(current) - shape - log_specific) ** 2))
    return math.exp(log_specific), error


def fit_ekv(vsg, current, ut):
    """Specific current, slope factor and threshold of an EKV fit to I(VSG) in FIT_RANGE_A.

    Returns (specific, slope, threshold, rms error of ln I).
    """
    vsg, current = np.asarray(vsg, dtype=float), np.asarray(current, dtype=float)
    if vsg.shape != current.shape:
        raise FitError("VSG and current differ in length")
    keep = (current >= FIT_RANGE_A[0]) & (current <= FIT_RANGE_A[1])
    if np.count_nonzero(keep) < 10:
        raise FitError(f"only {np.count_nonzero(keep)} points between {FIT_RANGE_A[0]:g} and {FIT_RANGE_A[1]:g} A")
    vsg, current = vsg[keep], current[keep]
    if np.any(np.diff(current[np.argsort(vsg)]) <= 0):
        raise FitError("the current does not rise with VSG")

    best = None
    slopes = np.linspace(1.0, 2.5, 61)
    thresholds = np.linspace(vsg.min() - 0.5, vsg.max(), 121)
    for _ in range(3):
        for slope in slopes:
            for threshold in thresholds:
                specific, error = _scale(vsg, current, slope, threshold, ut)
                if best is None or error < best[3]:
                    best = (specific, slope, threshold, error)
        slope_step = slopes[1] - slopes[0]
        threshold_step = thresholds[1] - thresholds[0]
        slopes = np.linspace(max(1.0, best[1] - 2 * slope_step), best[1] + 2 * slope_step, 21)
        thresholds = np.linspace(best[2] - 2 * threshold_step, best[2] + 2 * threshold_step, 21)
    return best


def channel_modulation(current_high, current_low, vsd_high, vsd_low):
    """lambda from the same gate sweep at two drain voltages, above 100 uA where the device saturates."""
    current_high, current_low = np.asarray(current_high, dtype=float), np.asarray(current_low, dtype=float)
    keep = current_low > 100e-6
    if not np.any(keep):
        raise FitError("no point of the sweep reaches 100 uA")
    ratio = float(np.median(current_high[keep] / current_low[keep]))
    if vsd_high <= vsd_low:
        raise FitError("the drain voltages are given in the wrong order")
    # (1 + l vh)/(1 + l vl) = ratio
    return max(0.0, (ratio - 1) / (vsd_high - ratio * vsd_low))


def adaptive_excess(steer, dead_zone):
    """The share of one pair's tail that its difference detector feeds to the other tail."""
    return np.clip(((2 + dead_zone) * np.abs(steer) - dead_zone) / 2, 0, 1)


def tail_ratio(error, slope, k_boost, dead_zone, ut):
    return 1 / (1 - k_boost * adaptive_excess(np.tanh(error / (2 * slope * ut)), dead_zone))


def fit_pair_slope(error, ratio, k_boost, dead_zone, ut):
    """Slope factor of the input pairs that gives the measured tail ratio at a small error."""
    if ratio <= 1:
        raise FitError(f"the tail does not rise with a {error * 1e3:g} mV error (ratio {ratio:.3f})")
    low, high = 1.0, 4.0
    if not tail_ratio(error, high, k_boost, dead_zone, ut) <= ratio <= tail_ratio(error, low, k_boost, dead_zone, ut):
        raise FitError(f"a tail ratio of {ratio:.3f} at {error * 1e3:g} mV needs a slope factor outside 1 to 4")
    for _ in range(60):
        middle = (low + high) / 2
        if tail_ratio(error, middle, k_boost, dead_zone, ut) > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def soft_limit(adapted, limit):
    return adapted / (1 + (adapted / limit) ** 4) ** 0.25


def fit_tail_limit(adapted, measured):
    """The headroom limit that turns the boosted tail the pairs ask for into the one measured."""
    if measured >= adapted:
        return 1.0
    return adapted / ((adapted / measured) ** 4 - 1) ** 0.25


def log_bisect(function, target, low, high, rising, steps=30):
    """x in [low, high] where function(x) meets target, halving in log; function is monotonic."""
    f_low, f_high = function(low), function(high)
    if not (min(f_low, f_high) <= target <= max(f_low, f_high)):
        raise FitError(f"the target {target:g} is outside {f_low:g} to {f_high:g} over {low:g} to {high:g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
