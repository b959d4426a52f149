"""Measurements on the converter's results: linearity, offsets, averaged current."""

import math

import numpy as np

MIDSCALE_RAW = 1023.5
MIDSCALE_CODE = 511.5


class MeasureError(ValueError):
    pass


def _finite(values, what, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{what} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def best_fit_residuals(inputs, values):
    """Distance of each value from the values' least-squares line, in the values' unit."""
    x = _finite(inputs, "best_fit_error inputs", 3)
    y = _finite(values, "best_fit_error values", 3)
    if x.size != y.size:
        raise MeasureError(f"{x.size} inputs against {y.size} values")
    if np.ptp(x) == 0:
        raise MeasureError("the inputs are all equal")
    slope, intercept = np.polyfit(x, y, 1)
    return y - (slope * x + intercept)


def best_fit_error(inputs, values):
    """Largest distance of the values from their least-squares line, in the values' unit."""
    return float(np.max(np.abs(best_fit_residuals(inputs, values))))


def raw_value(code_raw):
    """Uncorrected value of an 11-bit raw code in LSB from midscale."""
    if not 0 <= code_raw <= 2047 or code_raw != int(code_raw):
        raise MeasureError(f"raw code {code_raw} is not an 11-bit code")
    return (code_raw - MIDSCALE_RAW) / 2


def code_value(code):
    """Centre of a 10-bit output code in LSB from midscale."""
    if not 0 <= code <= 1023 or code != int(code):
        raise MeasureError(f"code {code} is not a 10-bit code")
    return code - MIDSCALE_CODE


def average(times, samples, start, stop):
    """Mean of a sampled waveform over [start, stop], by the trapezoid rule on its own time points."""
    t = _finite(times, "average times", 2)
    y = _finite(samples, "average samples", 2)
    if t.size != y.size:
        raise MeasureError(f"{t.size} times against {y.size} samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("the times are not in order")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    level = np.interp(grid, t, y)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def worst_error(measured, reference):
    """Largest |measured - reference| over the keys of reference, which measured must all have."""
    if not reference:
        raise MeasureError("no reference values")
    if missing := sorted(set(reference) - set(measured)):
        raise MeasureError(f"no measured value for {missing}")
    errors = [abs(measured[key] - reference[key]) for key in reference]
    if not all(map(math.isfinite, errors)):
        raise MeasureError("an error is not finite")
    return max(errors)
