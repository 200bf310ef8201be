import numpy as np
import pytest

from clotiq import linearity
from clotiq.records import RecordError

# 15 transitions with known, unequal inner widths (in LSB of 16 mV)
WIDTHS = np.array([1.0, 0.6, 1.4, 1.0, 1.0, 0.8, 1.2, 1.0, 1.0, 1.0, 0.7, 1.0, 1.3, 1.0])
LSB = 0.016
FIRST = 0.588


def transitions(widths=WIDTHS):
    return FIRST + LSB * np.concatenate([[0.0], np.cumsum(widths)])


def converter(vin, edges):
    return np.searchsorted(edges, vin, side="right")


def sweep(step=0.05e-3, low=0.55, high=0.85):
    return np.arange(round((high - low) / step) + 1) * step + low


def known_dnl(widths=WIDTHS):
    lsb = widths.sum() / widths.size
    return widths / lsb - 1


def test_known_widths_rising():
    vin = sweep()
    result = linearity.from_histogram(vin, converter(vin, transitions()))
    assert result.dnl == pytest.approx(known_dnl(), abs=0.01)
    assert result.lsb == pytest.approx(LSB * WIDTHS.mean(), rel=0.005)
    assert result.transitions == pytest.approx(transitions(), abs=0.1e-3)


def test_known_widths_falling():
    vin = sweep()[::-1]
    result = linearity.from_histogram(vin, converter(vin, transitions()))
    assert result.dnl == pytest.approx(known_dnl(), abs=0.01)
    assert result.transitions == pytest.approx(transitions(), abs=0.1e-3)


def test_inl_endpoint_fit():
    vin = sweep()
    result = linearity.from_histogram(vin, converter(vin, transitions()))
    expected = np.concatenate([[0.0], np.cumsum(known_dnl())])
    assert result.inl == pytest.approx(expected, abs=0.02)
    assert result.inl[0] == pytest.approx(0, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0, abs=0.02)


def test_factor_of_two_in_widths_is_seen():
    # a converter whose code 3 is twice as wide must not read like the reference
    doubled = WIDTHS.copy()
    doubled[2] *= 2
    vin = sweep()
    result = linearity.from_histogram(vin, converter(vin, transitions(doubled)))
    assert result.dnl[2] == pytest.approx(known_dnl(doubled)[2], abs=0.01)
    assert result.dnl[2] > known_dnl()[2] + 0.5


def test_widths_stay_with_their_codes_in_both_orders():
    vin = sweep()
    rising = linearity.from_histogram(vin, converter(vin, transitions()))
    falling = linearity.from_histogram(vin[::-1], converter(vin[::-1], transitions()))
    assert np.argmin(rising.dnl) == np.argmin(falling.dnl) == 1
    assert np.argmax(rising.dnl) == np.argmax(falling.dnl) == 2


@pytest.mark.parametrize("widths, worst", [
    (np.array([0.45] + [1.0] * 12 + [1.3]), "low"),
    (np.array([1.3] + [1.0] * 12 + [0.45]), "low"),
    (np.array([1.6] + [1.0] * 12 + [0.8]), "high"),
    (np.array([0.8] + [1.0] * 12 + [1.6]), "high"),
])
def test_worst_dnl_either_sign_either_end(widths, worst):
    vin = sweep(high=0.90)
    result = linearity.from_histogram(vin, converter(vin, transitions(widths)))
    dnl = known_dnl(widths)
    expected = -dnl.min() if worst == "low" else dnl.max()
    assert result.worst_dnl == pytest.approx(expected, abs=0.01)


def test_missing_code_reads_minus_one():
    widths = WIDTHS.copy()
    widths[5] = 0.0
    vin = sweep()
    result = linearity.from_histogram(vin, converter(vin, transitions(widths)))
    assert result.dnl[5] == pytest.approx(-1.0)


def test_truncated_top_fails():
    vin = sweep()
    codes = converter(vin, transitions())
    for cut in (-2e-3, 0.04e-3):
        keep = vin < transitions()[-1] + cut
        with pytest.raises(RecordError):
            linearity.from_histogram(vin[keep], codes[keep])


def test_truncated_bottom_fails():
    vin = sweep()
    codes = converter(vin, transitions())
    keep = vin > transitions()[0] - 0.02e-3
    with pytest.raises(RecordError):
        linearity.from_histogram(vin[keep], codes[keep])


def test_uneven_input_fails():
    vin = sweep()
    codes = converter(vin, transitions())
    vin[100] += 0.03e-3
    with pytest.raises(RecordError):
        linearity.from_histogram(vin, codes)


def test_code_out_of_range_fails():
    vin = sweep()
    codes = converter(vin, transitions())
    codes[50] = 16
    with pytest.raises(RecordError):
        linearity.from_histogram(vin, codes)


def test_thermometer_codes_count_outputs():
    levels = np.array([[0.0, 1.8, 1.8], [0.0, 0.1, 1.8], [0.0, 0.0, 0.2]])
    assert list(linearity.thermometer_codes(levels, 0.9)) == [0, 1, 2]


def test_crossing_interpolates_both_orders():
    vin = np.linspace(0.6, 0.7, 101)
    level = np.clip((vin - 0.6437) * 1e3, 0, 1.8)
    assert linearity.crossings(vin, level, 0.9) == pytest.approx(0.6446, abs=1e-6)
    assert linearity.crossings(vin[::-1], level[::-1], 0.9) == pytest.approx(0.6446, abs=1e-6)


def test_crossing_outside_sweep_fails():
    vin = np.linspace(0.6, 0.7, 101)
    with pytest.raises(RecordError):
        linearity.crossings(vin, np.zeros_like(vin), 0.9)
