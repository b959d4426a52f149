import math

import numpy as np
import pytest

from rufsar import measure


def test_best_fit_error_of_a_line_is_zero():
    x = np.linspace(-400, 400, 6)
    assert measure.best_fit_error(x, 0.9 * x + 3) == pytest.approx(0, abs=1e-9)


def test_best_fit_error_known_bump():
    # A bump of 1.2 LSB on one of six points: the line takes a sixth of it at that point
    x = np.linspace(-400, 400, 6)
    y = x.copy()
    y[2] += 1.2
    slope, intercept = np.polyfit(x, y, 1)
    expected = np.max(np.abs(y - slope * x - intercept))
    assert measure.best_fit_error(x, y) == pytest.approx(expected)
    assert 0.9 < measure.best_fit_error(x, y) < 1.1


def test_best_fit_error_sees_sign_and_scale_of_the_error():
    x = np.linspace(-400, 400, 6)
    bent = x + 0.002 * x**2 / 40
    assert measure.best_fit_error(x, bent) == pytest.approx(measure.best_fit_error(x, 2 * x - bent))
    assert measure.best_fit_error(x, x + 2 * (bent - x)) == pytest.approx(2 * measure.best_fit_error(x, bent))


@pytest.mark.parametrize("x, y", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [1, math.nan, 3]), ([2, 2, 2], [1, 2, 3]), ([], [])])
def test_best_fit_error_refuses_bad_input(x, y):
    with pytest.raises(measure.MeasureError):
        measure.best_fit_error(x, y)


def test_raw_and_code_values():
    assert measure.raw_value(1023) == -0.25
    assert measure.raw_value(1024) == 0.25
    assert measure.raw_value(2047) == 511.75
    assert measure.raw_value(0) == -511.75
    assert measure.code_value(512) == 0.5
    assert measure.code_value(511) == -0.5


@pytest.mark.parametrize("code", [-1, 2048, 3.5])
def test_raw_value_refuses_non_codes(code):
    with pytest.raises(measure.MeasureError):
        measure.raw_value(code)


@pytest.mark.parametrize("code", [-1, 1024])
def test_code_value_refuses_non_codes(code):
    with pytest.raises(measure.MeasureError):
        measure.code_value(code)


def test_average_of_a_pulse_train():
    # 10 uA pulses of 100 ns every 1 us on a 2 uA floor average to 3 uA
    times, level = [0.0], [2e-6]
    for start in np.arange(0, 6e-6, 1e-6):
        times += [start + 0.1e-6, start + 0.1e-6 + 1e-12, start + 0.2e-6, start + 0.2e-6 + 1e-12]
        level += [2e-6, 12e-6, 12e-6, 2e-6]
    times.append(6e-6)
    level.append(2e-6)
    assert measure.average(times, level, 0, 6e-6) == pytest.approx(3e-6, rel=1e-3)
    assert measure.average(times, level, 0.2e-6, 1.1e-6) == pytest.approx(2e-6, rel=1e-3)


def test_average_uses_the_window_edges():
    times = [0, 1, 2, 3]
    ramp = [0, 1, 2, 3]
    assert measure.average(times, ramp, 0.5, 2.5) == pytest.approx(1.5)


@pytest.mark.parametrize("times, level, window", [
    ([0, 1, 2], [1, 1, 1], (0, 3)),
    ([0, 2, 1], [1, 1, 1], (0, 1)),
    ([0, 1, 2], [1, math.inf, 1], (0, 2)),
    ([0, 1, 2], [1, 1], (0, 2)),
    ([0, 1, 2], [1, 1, 1], (1, 1)),
])
def test_average_refuses_bad_input(times, level, window):
    with pytest.raises(measure.MeasureError):
        measure.average(times, level, *window)


def test_worst_error_in_both_orders():
    reference = {9: 0.25, 8: -0.125}
    assert measure.worst_error({9: 0.25 + 0.3, 8: -0.125 - 0.1}, reference) == pytest.approx(0.3)
    assert measure.worst_error({9: 0.25 + 0.1, 8: -0.125 - 0.3}, reference) == pytest.approx(0.3)
    assert measure.worst_error({9: -0.25, 8: 0.125}, reference) == pytest.approx(0.5)


def test_worst_error_refuses_a_missing_code():
    with pytest.raises(measure.MeasureError):
        measure.worst_error({9: 0.0}, {9: 0.0, 8: 0.0})
    with pytest.raises(measure.MeasureError):
        measure.worst_error({}, {})
