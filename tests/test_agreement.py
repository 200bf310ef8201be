import numpy as np
import pytest

from clotiq import agreement, characterise
from clotiq.records import RecordError

LSB = 0.016
LEVELS = 0.700 + (np.arange(15) - 7) * LSB


def test_rising_crossings_interpolate_between_points():
    vin = np.linspace(0.5, 0.9, 401)
    levels = [vin - 0.6123, vin - 0.8]
    assert characterise.rising_crossings(vin, levels, 0.0) == pytest.approx([0.6123, 0.8], abs=1e-9)


def test_a_level_that_never_rises_fails():
    vin = np.linspace(0.5, 0.9, 11)
    with pytest.raises(RecordError):
        characterise.rising_crossings(vin, [0.9 - vin], 0.0)


def test_windows_merge_when_transitions_crowd():
    spans = characterise.windows(np.array([0.600, 0.605, 0.700]))
    assert len(spans) == 2
    assert spans[0] == pytest.approx([0.595, 0.610])


def test_static_window_source_rises_and_holds_every_window():
    points, stop = characterise.window_source(LEVELS)
    values = [value for _, value in points]
    assert np.all(np.diff(values) >= 0)
    assert stop == pytest.approx(points[-1][0])
    for level in LEVELS:
        assert any(low <= level - characterise.WINDOW and level + characterise.WINDOW <= high
                   for (_, low), (_, high) in zip(points[:-1], points[1:]))


def test_window_ramp_dwells_at_the_step_about_each_level():
    points, stop = agreement.window_ramp(LEVELS, LSB)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) >= 0) and np.all(np.diff(values) >= 0)
    slopes = np.diff(values) / np.maximum(np.diff(times), 1e-18)
    slow = agreement.STEP * LSB / agreement.PERIOD
    for level in LEVELS:
        inside = np.nonzero((values[:-1] <= level) & (values[1:] >= level))[0]
        assert slopes[inside[0]] == pytest.approx(slow)
    assert stop > times[-1]


def test_converter_transitions_take_the_midpoint_of_the_step():
    vin = np.arange(40) * 0.01
    codes = np.minimum(np.arange(40) // 2, 15)
    found = agreement.converter_transitions(vin, codes)
    assert found[0] == pytest.approx(0.015)
    assert found[14] == pytest.approx(0.295)


def test_converter_transitions_fail_when_a_code_is_missing():
    vin = np.arange(40) * 0.01
    codes = np.where(np.arange(40) < 20, 0, 14)
    with pytest.raises(RecordError):
        agreement.converter_transitions(vin, codes)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_either_sign(order):
    model = LEVELS.copy()
    measured = LEVELS.copy()
    measured[3] += order * 0.10 * LSB
    measured[9] -= order * 0.12 * LSB
    worst, errors = agreement.worst_error(measured, model, LSB)
    assert worst == pytest.approx(0.12)
    assert errors[9] == pytest.approx(-order * 0.12)
