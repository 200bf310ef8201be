import numpy as np
import pytest

from clotiq import linearity, model, sndr
from clotiq.records import RecordError

LSB = 0.016
LEVELS = 0.700 + (np.arange(15) - 7) * LSB
SLOPE = 2.5 * LSB / 1e-9


def comparators(levels=LEVELS, rising=0.0, falling=0.0, exponent=0.0, noise=0.0):
    count = len(levels)
    return model.Comparators(thresholds=np.array(levels, dtype=float), rail_slope=np.full(count, 0.5),
                             rising=np.broadcast_to(rising, count).astype(float),
                             falling=np.broadcast_to(falling, count).astype(float),
                             reference_slope=SLOPE, rising_exponent=np.full(count, exponent),
                             falling_exponent=np.full(count, exponent), noise=np.full(count, noise))


def quiet_rail(impedance=0.0, supply=0.0):
    return model.Rail(vin=[0.5, 1.0], current=[0.0, 0.0], frequency=[1e3, 1e10],
                      impedance=[impedance, impedance], supply=[supply, supply])


def sine(parts, samples=4096, **tone):
    return model.full_scale_sine(parts, samples, model.coherent_cycles(samples, 0.2), **tone)


# ideal quantizer

def test_ideal_converter_matches_a_plain_quantizer():
    parts = comparators()
    record = sine(parts)
    codes = model.Converter(parts, quiet_rail()).codes(record)
    vin = record.value(np.arange(record.samples) / record.rate)
    plain = np.clip(np.floor((vin - LEVELS[0]) / LSB) + 1, 0, 15).astype(int)
    assert np.array_equal(codes, plain)
    assert sndr.sndr_db(codes, record.cycles) == pytest.approx(25.8, abs=0.3)


def test_ideal_converter_gives_the_256_sample_figure_of_the_sine_bench():
    parts = comparators()
    record = sine(parts, samples=256)
    assert record.cycles == 51
    assert sndr.sndr_db(model.Converter(parts, quiet_rail()).codes(record), 51) == pytest.approx(25.6, abs=0.1)


# static thresholds

@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_threshold_offset_gives_the_predicted_dnl(shift):
    levels = LEVELS.copy()
    levels[7] += shift * LSB
    parts = comparators(levels)
    codes = model.Converter(parts, quiet_rail()).codes(sine(parts, samples=2**15))
    result = linearity.from_sine_histogram(codes)
    # code 7 lies between transitions 7 and 8, code 8 between 8 and 9
    assert result.dnl[6] == pytest.approx(shift, abs=0.02)
    assert result.dnl[7] == pytest.approx(-shift, abs=0.02)
    assert result.worst_dnl == pytest.approx(abs(shift), abs=0.02)


def test_mismatch_off_spreads_the_thresholds_evenly():
    levels = LEVELS.copy()
    levels[3] += 0.4 * LSB
    converter = model.Converter(comparators(levels), quiet_rail()).with_errors(mismatch=False)
    assert np.allclose(converter.thresholds(), LEVELS)


# aperture offsets

def ramp_transitions(parts, record):
    codes = model.Converter(parts, quiet_rail()).codes(record)
    vin = record.value(np.arange(record.samples) / record.rate)
    return np.array([vin[np.argmax(codes >= code)] - record.step / 2 for code in range(1, 16)])


def test_aperture_offset_moves_a_transition_by_slope_times_offset():
    offsets = np.zeros(15)
    offsets[4] = 200e-12
    parts = comparators(rising=offsets)
    step = 0.01 * LSB
    record = model.Ramp(samples=20000, start=LEVELS[0] - LSB, step=step)
    found = ramp_transitions(parts, record)
    expected = LEVELS.copy()
    expected[4] += record.rising_slope * 200e-12
    assert np.allclose(found, expected, atol=step)


def test_aperture_offset_follows_its_slope_law():
    offsets = np.full(15, 1e-9)
    parts = comparators(rising=offsets, exponent=0.5)
    step = 0.025 * LSB     # 1/400 of the reference slope, so the offset grows to 20 ns
    record = model.Ramp(samples=8000, start=LEVELS[0] - LSB, step=step)
    assert record.rising_slope == pytest.approx(SLOPE / 400)
    shift = record.rising_slope * 20e-9
    assert np.allclose(ramp_transitions(parts, record) - LEVELS, shift, atol=step)


def test_falling_offsets_apply_when_the_input_falls():
    parts = comparators(rising=0.0, falling=np.full(15, 400e-12))
    converter = model.Converter(parts, quiet_rail())
    record = sine(parts)
    instants = np.arange(record.samples) / record.rate
    codes = converter.codes(record)
    prompt = converter.with_errors(skew=False).codes(record)
    falling = record.slope(instants) < 0
    assert np.array_equal(codes[~falling], prompt[~falling])
    # where the input falls, a late comparator reads a higher input, so codes never drop below the ideal ones
    assert np.all(codes[falling] >= prompt[falling])
    assert np.any(codes[falling] > prompt[falling])


# noise and rail

def test_noise_is_seeded_and_moves_codes():
    parts = comparators(noise=0.2 * LSB)
    record = sine(parts)
    first = model.Converter(parts, quiet_rail(), seed=3).codes(record)
    again = model.Converter(parts, quiet_rail(), seed=3).codes(record)
    quiet = model.Converter(parts, quiet_rail()).with_errors(noise=False).codes(record)
    assert np.array_equal(first, again)
    assert 0 < np.count_nonzero(first != quiet) < record.samples / 4


def test_supply_tone_moves_thresholds_by_rail_slope_times_rail_gain():
    parts = comparators()
    converter = model.Converter(parts, quiet_rail(supply=0.1))
    record = sine(parts, tone=20e-3, tone_cycles=16)
    time, deviation = converter.rail_deviation(record)
    assert np.ptp(deviation) == pytest.approx(2 * 20e-3 * 0.1, rel=1e-3)
    assert np.ptp(converter.with_errors(ripple=False).rail_deviation(record)[1]) == 0


def test_rail_sags_with_the_bank_current_above_dc_only():
    rail = model.Rail(vin=[0.5, 1.0], current=[0.0, 100e-6], frequency=[1e3, 1e5, 1e10],
                      impedance=[2.0, 12.0, 12.0], supply=[0.0, 0.0, 0.0])
    parts = comparators()
    record = sine(parts)
    time, deviation = model.Converter(parts, rail).rail_deviation(record)
    # current swings 2 * amplitude * 200 uA/V and the flat part above DC is 10 ohm
    swing = 2 * record.amplitude * 100e-6 / 0.5
    assert np.ptp(deviation) == pytest.approx(10.0 * swing, rel=0.05)
    assert np.corrcoef(deviation, record.value(time))[0, 1] < -0.99


# encoder

def test_encoder_counts_a_thermometer_code_and_removes_a_single_bubble():
    bits = np.zeros((15, 3), bool)
    bits[:6, 0] = True
    bits[:6, 1] = True
    bits[3, 1] = False          # a bubble inside the ones
    bits[:6, 2] = True
    bits[9, 2] = True           # a lone one above them
    assert list(model.encode(bits)) == [6, 6, 6]
    assert list(model.encode(np.ones((15, 1), bool))) == [15]
    assert list(model.encode(np.zeros((15, 1), bool))) == [0]


# worst picks, both orders

@pytest.mark.parametrize("sign", [1, -1])
def test_worst_dnl_takes_the_largest_magnitude_either_sign(sign):
    levels = LEVELS.copy()
    levels[4] += sign * 0.2 * LSB
    levels[10] -= sign * 0.35 * LSB
    parts = comparators(levels)
    result = linearity.from_sine_histogram(model.Converter(parts, quiet_rail()).codes(sine(parts, samples=2**15)))
    assert result.worst_dnl == pytest.approx(0.35, abs=0.02)


# refused parameters

@pytest.mark.parametrize("change", [
    {"thresholds": LEVELS[:14]},
    {"rail_slope": np.full(15, np.nan)},
    {"noise": np.full(15, -1e-3)},
    {"reference_slope": 0.0},
])
def test_missing_or_garbled_comparator_parameters_fail(change):
    arguments = dict(thresholds=LEVELS, rail_slope=np.full(15, 0.5), rising=np.zeros(15), falling=np.zeros(15),
                     reference_slope=SLOPE, rising_exponent=np.zeros(15), falling_exponent=np.zeros(15),
                     noise=np.zeros(15))
    arguments.update(change)
    with pytest.raises(RecordError):
        model.Comparators(**arguments)


def test_missing_comparator_parameter_fails():
    with pytest.raises(TypeError):
        model.Comparators(thresholds=LEVELS, rail_slope=np.full(15, 0.5))


@pytest.mark.parametrize("change", [
    {"frequency": [1e10, 1e3]},
    {"impedance": [1.0]},
    {"current": [0.0, np.inf]},
])
def test_garbled_rail_parameters_fail(change):
    arguments = dict(vin=[0.5, 1.0], current=[0.0, 0.0], frequency=[1e3, 1e10], impedance=[1.0, 1.0],
                     supply=[0.0, 0.0])
    arguments.update(change)
    with pytest.raises(RecordError):
        model.Rail(**arguments)


def test_incoherent_record_fails():
    with pytest.raises(RecordError):
        model.Sine(samples=4096, cycles=820, centre=0.7, amplitude=0.1)


def test_sine_histogram_refuses_a_record_that_misses_an_end_code():
    parts = comparators()
    record = model.Sine(samples=4096, cycles=819, centre=0.7, amplitude=5 * LSB)
    with pytest.raises(RecordError):
        linearity.from_sine_histogram(model.Converter(parts, quiet_rail()).codes(record))
