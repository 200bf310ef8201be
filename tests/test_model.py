import dataclasses

import numpy as np
import pytest

from clotiq import linearity, model, sndr
from clotiq.records import RecordError

LSB = 0.016
LEVELS = 0.700 + (np.arange(15) - 7) * LSB
SLOPE = 2.5 * LSB / 1e-9
HIGH, LOW, TRIP = 1.4, 0.0, 0.35
GAIN = 50.0


def comparators(levels=LEVELS, tau_rise=1e-13, tau_fall=None, delay_rise=0.0, delay_fall=None, noise=0.0,
                gain_rise=GAIN, gain_fall=None):
    count = len(levels)
    tau_fall = tau_rise if tau_fall is None else tau_fall
    delay_fall = delay_rise if delay_fall is None else delay_fall
    gain_fall = gain_rise if gain_fall is None else gain_fall

    def each(value):
        return np.broadcast_to(value, count).astype(float)
    return model.Comparators(thresholds=np.array(levels, dtype=float), rail_slope=each(0.5), trip=each(TRIP),
                             floor=each(LOW), ceiling=each(HIGH), gain_rise=each(gain_rise),
                             gain_fall=each(gain_fall), tau_rise=each(tau_rise), tau_fall=each(tau_fall),
                             delay_rise=each(delay_rise), delay_fall=each(delay_fall), noise=each(noise))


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


# the comparator's node

def node_after(offsets, start, tau_rise=1e-9, tau_fall=3e-9, length=20e-9):
    """Integrate one lane of each comparator with x stepped to offsets[k]; returns its crossings.

    x creeps on by 1 uV a microsecond in the step's direction, which tells the
    node the input's direction and moves its target by nothing that shows.
    """
    parts = comparators(tau_rise=tau_rise, tau_fall=tau_fall)
    lanes = parts.lanes(np.arange(15))
    return model.integrate(lanes, np.zeros(15), np.full(15, length),
                           lambda times, which: offsets[which] * (1 + times), np.full(15, start))


@pytest.mark.parametrize("tau_rise, tau_fall", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_step_down_crosses_at_the_closed_form(tau_rise, tau_fall):
    # input held 20 mV above its transition: target TRIP - 1 V, node from HIGH with tau_rise
    _, (lane, time, falling) = node_after(np.full(15, 0.02), HIGH, tau_rise, tau_fall)
    assert np.array_equal(np.sort(lane), np.arange(15)) and np.all(falling)
    target = TRIP - GAIN * 0.02
    expected = tau_rise * np.log((HIGH - target) / (TRIP - target))
    assert time == pytest.approx(np.full(15, expected), rel=1e-3)


@pytest.mark.parametrize("tau_rise, tau_fall", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_step_up_crosses_at_the_closed_form(tau_rise, tau_fall):
    _, (lane, time, falling) = node_after(np.full(15, -0.02), LOW, tau_rise, tau_fall)
    assert not np.any(falling)
    target = TRIP + GAIN * 0.02
    assert time == pytest.approx(np.full(15, tau_fall * np.log(target / (target - TRIP))), rel=1e-3)


def candidate_lanes(taus):
    """Lanes for each comparator and falling time constant, laid out as the fit lays out its candidates."""
    count = len(taus) * 15
    rows = np.arange(count) % 15
    return model.Lanes(np.full(count, TRIP), np.full(count, GAIN), np.full(count, GAIN),
                       np.repeat(np.asarray(taus, dtype=float), 15), np.full(count, 1e-9), np.full(count, LOW),
                       np.full(count, HIGH)), rows


@pytest.mark.parametrize("order", [1, -1])
def test_lanes_that_share_their_input_keep_their_own_time_constants(order):
    taus = np.array([1e-9, 2e-9, 4e-9])[::order]
    lanes, rows = candidate_lanes(taus)
    offsets = 0.02 + 0.001 * np.arange(15)
    asked = []

    def offset_at(times, which):
        asked.append(np.unique(which).size)
        return offsets[rows[which]] * (1 + times)
    count = rows.size
    _, (lane, time, falling) = model.integrate(lanes, np.zeros(count), np.full(count, 20e-9), offset_at,
                                               np.full(count, HIGH), keys=rows)
    assert np.all(falling) and np.array_equal(np.sort(lane), np.arange(count))
    order_found = np.argsort(lane)
    target = TRIP - GAIN * offsets[rows]
    expected = np.repeat(taus, 15) * np.log((HIGH - target) / (TRIP - target))
    assert time[order_found] == pytest.approx(expected, rel=1e-3)
    # the input was asked for once a comparator, not once a lane
    assert max(asked) == 15

    _, (alone_lane, alone_time, _) = model.integrate(lanes, np.zeros(count), np.full(count, 20e-9), offset_at,
                                                     np.full(count, HIGH))
    assert np.array_equal(alone_time[np.argsort(alone_lane)], time[order_found])


def test_lanes_of_one_key_that_start_apart_are_integrated_apart():
    lanes, rows = candidate_lanes([1e-9, 2e-9])
    count = rows.size
    begin = np.where(np.arange(count) < 15, 0.0, 1e-9)
    _, (lane, time, _) = model.integrate(lanes, begin, np.full(count, 20e-9),
                                         lambda times, which: np.full(np.size(which), 0.02), np.full(count, HIGH),
                                         keys=rows)
    target = TRIP - GAIN * 0.02
    expected = np.repeat([1e-9, 2e-9], 15) * np.log((HIGH - target) / (TRIP - target)) + begin
    assert time[np.argsort(lane)] == pytest.approx(expected, rel=1e-3)


def test_a_crossing_past_the_first_block_of_steps_keeps_its_time():
    # 4096 steps of 25 ps for one lane run in blocks of 1024; tau puts the crossing near step 1700
    parts = comparators(tau_rise=60e-9)
    lanes = parts.lanes(np.arange(1))
    target = TRIP - GAIN * 0.02
    expected = 60e-9 * np.log((HIGH - target) / (TRIP - target))
    _, (_, time, falling) = model.integrate(lanes, np.zeros(1), np.full(1, 102.4e-9),
                                            lambda times, which: np.full(np.size(which), 0.02) * (1 + times),
                                            np.full(1, HIGH))
    assert falling.tolist() == [True]
    assert 1024 * 25e-12 < expected < 4096 * 25e-12
    assert time == pytest.approx([expected], rel=1e-3)


@pytest.mark.parametrize("until", [None, "falling", "falling then rising"])
def test_a_lane_stops_once_it_has_the_crossings_asked_for(until):
    # x steps from 20 mV above the transition to 20 mV below it at 10 ns
    tau_rise, tau_fall, turn, length = 2e-9, 3e-9, 10e-9, 40.96e-9
    lanes = comparators(tau_rise=tau_rise, tau_fall=tau_fall).lanes(np.arange(15))
    asked = []

    def offset_at(times, which):
        asked.append(np.max(times))
        return np.where(times < turn, 0.02 * (1 + times), -0.02 * (1 + times))
    _, (lane, time, falling) = model.integrate(lanes, np.zeros(15), np.full(15, length), offset_at,
                                               np.full(15, HIGH), until=until)
    down = TRIP - GAIN * 0.02
    fall_time = tau_rise * np.log((HIGH - down) / (TRIP - down))
    up = TRIP + GAIN * 0.02
    at_turn = max(LOW, down + (HIGH - down) * np.exp(-turn / tau_rise))
    rise_time = turn + tau_fall * np.log((up - at_turn) / (up - TRIP))
    for k in range(15):
        mine = time[lane == k]
        assert falling[lane == k][0] and mine[0] == pytest.approx(fall_time, abs=30e-12)
        if until != "falling":
            assert not falling[lane == k][1] and mine[1] == pytest.approx(rise_time, abs=30e-12)
    # 2048 steps of 20 ps run in blocks of 1024, and a lane that is done asks for no more input
    if until is None:
        assert max(asked) == pytest.approx(length)
    else:
        assert max(asked) < 25e-9


def test_an_unknown_stopping_rule_is_refused():
    lanes = comparators().lanes(np.arange(15))
    with pytest.raises(ValueError):
        model.integrate(lanes, np.zeros(15), np.full(15, 1e-9), lambda times, which: np.zeros(np.size(times)),
                        until="rising")


def ramp_closed_form(slope, gain_in, tau_in, gain_out, tau_out, rail):
    """Node's trip less the input's crossing on a ramp, from the closed form of a one-pole.

    Before the crossing the target sweeps linearly from the rail to TRIP over
    t1 = |rail - TRIP| / (gain_in * slope) with the first side's values, and
    the node lags it: v(0) = TRIP + sign * r tau (1 - exp(-t1/tau)). After it
    the target moves on at r = gain_out * slope, and
    v(t) = TRIP - sign * r t + sign * r tau + (v(0) - TRIP - sign * r tau) exp(-t/tau).
    """
    sign = 1.0 if rail > TRIP else -1.0
    rate_in = gain_in * slope
    start = TRIP + sign * rate_in * tau_in * (1 - np.exp(-abs(rail - TRIP) / rate_in / tau_in))
    rate = gain_out * slope

    def node(time):
        return TRIP - sign * rate * time + sign * rate * tau_out + (start - TRIP - sign * rate * tau_out) * np.exp(
            -time / tau_out)
    low, high = 0.0, 100 * tau_out
    for _ in range(200):
        middle = (low + high) / 2
        beyond = (node(middle) - TRIP) * sign <= 0
        low, high = (low, middle) if beyond else (middle, high)
    return low


@pytest.mark.parametrize("slope_lsb_ns", [2.5, 0.25, 0.00625])
@pytest.mark.parametrize("tau_rise, tau_fall, gain_rise, gain_fall", [(2e-9, 0.5e-9, 80.0, 30.0),
                                                                      (0.5e-9, 2e-9, 30.0, 80.0)])
def test_ramp_offset_matches_the_closed_form(slope_lsb_ns, tau_rise, tau_fall, gain_rise, gain_fall):
    slope = slope_lsb_ns * LSB / 1e-9
    parts = comparators(tau_rise=tau_rise, tau_fall=tau_fall, delay_rise=0.3e-9, delay_fall=0.1e-9,
                        gain_rise=gain_rise, gain_fall=gain_fall)
    rising = ramp_closed_form(slope, gain_rise, tau_rise, gain_rise, tau_rise, HIGH) + 0.3e-9
    falling = ramp_closed_form(slope, gain_fall, tau_fall, gain_fall, tau_fall, LOW) + 0.1e-9
    assert parts.ramp_offsets(slope, rising=True) == pytest.approx(np.full(15, rising), rel=2e-3)
    assert parts.ramp_offsets(slope, rising=False) == pytest.approx(np.full(15, falling), rel=2e-3)


def test_slow_ramp_lags_by_the_time_constant_and_delay():
    parts = comparators(tau_rise=2e-9, delay_rise=0.5e-9)
    slope = 0.025 * LSB / 4e-9
    assert parts.ramp_offsets(slope) == pytest.approx(np.full(15, 2.5e-9), rel=2e-3)


def crest(peak_lsb, width):
    """A parabola that passes comparator 15's transition by peak_lsb for `width`, from 3 LSB below."""
    time = np.arange(0, 200e-9, 10e-12)
    vin = LEVELS[-1] + peak_lsb * LSB * (1 - ((time - 100e-9) / (width / 2)) ** 2)
    return model.Trace(time=time, vin=np.maximum(vin, LEVELS[-1] - 3 * LSB))


def trips(parts, record):
    events = model.Converter(parts, None, model.Errors(ripple=False, noise=False)).events(record)
    return np.count_nonzero((events.comparator == 14) & events.rises)


def test_brief_crest_does_not_trip_a_slow_comparator():
    record = crest(1.0, 2e-9)
    vin = record.vin
    assert np.count_nonzero(vin > LEVELS[-1]) > 100          # a static comparator would trip for over 1 ns
    assert trips(comparators(tau_rise=3e-9), record) == 0
    assert trips(comparators(tau_rise=0.1e-9), record) == 1
    # the same comparator trips on a crest twice as long
    assert trips(comparators(tau_rise=3e-9), crest(1.0, 4e-9)) == 1


def trough(peak_lsb, width):
    """The crest above turned over about comparator 01's transition."""
    record = crest(peak_lsb, width)
    return model.Trace(time=record.time, vin=LEVELS[0] - (record.vin - LEVELS[-1]))


def pulses(parts, record, comparator):
    """How many times one comparator's output changes, and when."""
    events = model.Converter(parts, None, model.Errors(ripple=False, noise=False)).events(record)
    mine = events.comparator == comparator
    return np.count_nonzero(mine), events.time[mine]


@pytest.mark.parametrize("comparator, record", [(14, crest(1.0, 2e-9)), (0, trough(1.0, 2e-9))])
@pytest.mark.parametrize("tripping, releasing", [(0.5e-9, 3e-9), (3e-9, 0.5e-9)])
def test_pulse_shorter_than_the_delays_difference_never_reaches_the_output(comparator, record, tripping, releasing):
    # the node follows vin within 0.1 ns, so it is past the trip point for 2 ns
    delays = dict(delay_rise=tripping, delay_fall=releasing) if comparator == 14 else dict(
        delay_fall=tripping, delay_rise=releasing)
    count, times = pulses(comparators(tau_rise=0.1e-9, **delays), record, comparator)
    if tripping - releasing < 2e-9:
        assert count == 2
        assert times[1] - times[0] == pytest.approx(2e-9 - tripping + releasing, abs=0.1e-9)
    else:
        assert count == 0


@pytest.mark.parametrize("tau_rise, tau_fall", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_sine_offsets_follow_each_direction(tau_rise, tau_fall):
    parts = comparators(tau_rise=tau_rise, tau_fall=tau_fall, delay_rise=0.2e-9, delay_fall=0.6e-9)
    converter = model.Converter(parts, quiet_rail())
    rising, falling = converter.crossing_offsets(sine(parts, samples=256))
    slope = model.full_scale_sine(parts, 256, 51).frequency * 2 * np.pi * 8 * LSB
    # the middle comparator is crossed at the sine's peak slope
    assert rising[7] == pytest.approx(parts.ramp_offsets(slope, True)[7], rel=0.02)
    assert falling[7] == pytest.approx(parts.ramp_offsets(slope, False)[7], rel=0.02)
    assert np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))


def test_falling_delay_leaves_rising_codes_alone():
    late = comparators(tau_rise=1e-9, delay_rise=0.2e-9, delay_fall=1.5e-9)
    prompt = comparators(tau_rise=1e-9, delay_rise=0.2e-9, delay_fall=0.2e-9)
    record = sine(late)
    instants = np.arange(record.samples) / record.rate
    codes = model.Converter(late, quiet_rail()).codes(record)
    reference = model.Converter(prompt, quiet_rail()).codes(record)
    rising = (record.slope(instants) > 0) & (record.slope(instants - 6e-9) > 0)
    assert np.array_equal(codes[rising], reference[rising])
    # a late comparator reads a higher input, so codes never drop below
    assert np.all(codes >= reference)
    assert np.any(codes > reference)


def test_recorded_input_gives_the_codes_of_its_sine():
    parts = comparators(tau_rise=1.5e-9, tau_fall=2e-9, delay_rise=0.3e-9)
    record = sine(parts, samples=256)
    time = np.arange(256 * 100) * (1 / record.rate / 100)
    recorded = model.Waveform(samples=256, cycles=record.cycles, time=time, vin=record.value(time))
    converter = model.Converter(parts, quiet_rail())
    assert np.array_equal(converter.codes(recorded), converter.codes(record))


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
    {"tau_rise": np.zeros(15)},
    {"gain_fall": np.full(15, -50.0)},
    {"trip": np.full(15, 1.5)},
])
def test_missing_or_garbled_comparator_parameters_fail(change):
    arguments = dict(thresholds=LEVELS, rail_slope=np.full(15, 0.5), trip=np.full(15, TRIP), floor=np.zeros(15),
                     ceiling=np.full(15, HIGH), gain_rise=np.full(15, GAIN), gain_fall=np.full(15, GAIN),
                     tau_rise=np.full(15, 1e-9), tau_fall=np.full(15, 1e-9), delay_rise=np.zeros(15),
                     delay_fall=np.zeros(15), noise=np.zeros(15))
    arguments.update(change)
    with pytest.raises(RecordError):
        model.Comparators(**arguments)


@pytest.mark.parametrize("values", [np.zeros((14, 11)), np.full((15, 11), np.nan),
                                    np.tile(np.linspace(0, 1.4, 11), (15, 1))])
def test_garbled_transfer_fails(values):
    with pytest.raises(RecordError):
        model.Transfer(start=-0.01, step=2e-3, values=values)


def test_transfer_gives_its_gain_trip_and_rails():
    grid = np.arange(-0.05, 0.05 + 1e-5, 1e-4)
    values = np.clip(0.7 - 60 * grid - 400 * grid ** 2, 0.02, 1.38)
    transfer = model.Transfer(start=-0.05, step=1e-4, values=np.tile(values, (15, 1)))
    assert transfer.at_transition() == pytest.approx(np.full(15, 0.7), abs=1e-9)
    assert transfer.gain(2e-3) == pytest.approx(np.full(15, 60.0), rel=1e-3)
    floor, ceiling = transfer.rails
    assert floor == pytest.approx(np.full(15, 0.02)) and ceiling == pytest.approx(np.full(15, 1.38))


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


def test_recorded_rail_of_a_trace_moves_its_crossings():
    # comparator 08 on a rising ramp, with the rail 2 mV above its value at the transitions
    parts = comparators(tau_rise=1e-9, tau_fall=1e-9)
    parts.rails = np.full(15, 1.4)
    slope = 0.02 / 1e-9
    time = np.linspace(0, 60e-9, 6001)
    vin = LEVELS[7] - 0.3 + slope * time
    level = np.full(time.size, 1.4 + 2e-3)
    plain = model.Converter(parts, None, model.Errors(noise=False)).events(model.Trace(time, vin))
    railed = model.Converter(parts, None, model.Errors(noise=False)).events(model.Trace(time, vin, vrail=level))
    mine = lambda events: events.time[(events.comparator == 7) & events.rises][0]
    assert mine(railed) - mine(plain) == pytest.approx(parts.rail_slope[7] * 2e-3 / slope, abs=2e-12)


def test_garbled_recorded_rail_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(RecordError):
        model.Trace(time, np.full(11, 0.7), vrail=np.full(10, 1.4))
    with pytest.raises(RecordError):
        model.Trace(time, np.full(11, 0.7), vrail=np.where(time > 5e-9, np.nan, 1.4))


def test_rail_at_the_transitions_must_be_fifteen_finite_numbers():
    parts = comparators()
    with pytest.raises(RecordError):
        dataclasses.replace(parts, rails=np.full(14, 1.4))
    with pytest.raises(RecordError):
        dataclasses.replace(parts, rails=np.where(np.arange(15) == 3, np.inf, 1.4))
