import numpy as np
import pytest

from clotiq import characterise, fitting, model, model_bench
from clotiq.records import RecordError

LSB = 0.016
LEVELS = 0.700 + (np.arange(15) - 7) * LSB
TRIP, FLOOR, CEILING, STATIC_GAIN = 0.7, 0.0, 1.4, 100.0
TRUE = {"gain_rise": 2.0, "gain_fall": 5.0, "tau_rise": 8e-9, "tau_fall": 20e-9,
        "delay_rise": 0.8e-9, "delay_fall": 1.5e-9}


def node():
    each = np.full(15, 1.0)
    return fitting.Node(thresholds=LEVELS, trip=TRIP * each, floor=FLOOR * each, ceiling=CEILING * each,
                        static_gain=STATIC_GAIN * each)


def lanes(values):
    return model.Lanes(np.full(15, TRIP), np.full(15, values["gain_rise"] * STATIC_GAIN),
                       np.full(15, values["gain_fall"] * STATIC_GAIN), np.full(15, values["tau_rise"]),
                       np.full(15, values["tau_fall"]), np.full(15, FLOOR), np.full(15, CEILING))


def ramp_run(name, slope_lsb_ns, values=TRUE):
    """A ramp up over the whole scale and back, with outputs where the model with `values` puts them."""
    slope = slope_lsb_ns * LSB / 1e-9
    low, high = LEVELS[0] - 2 * LSB, LEVELS[-1] + 2 * LSB
    ramp = (high - low) / slope
    points = [(0, low), (20e-9, low), (20e-9 + ramp, high), (28e-9 + ramp, high), (28e-9 + 2 * ramp, low),
              (36e-9 + 2 * ramp, low)]
    time = np.linspace(0, points[-1][0], 20001)
    vin = np.interp(time, *zip(*points))
    inputs = {}
    for index, level in enumerate(LEVELS):
        inputs[index, True] = characterise.edge_times(time, vin, level, True)[0]
        inputs[index, False] = characterise.edge_times(time, vin, level, False)[0]
    run = characterise.Edges(name, slope, time, vin, [(18e-9, time[-1])] * 15, inputs, {})
    every = lanes(values)
    up, down = fitting.node_crossings(node(), run, every.gain_rise, every.gain_fall, every.tau_rise,
                                      every.tau_fall)
    for index in range(15):
        run.outputs[index, True] = inputs[index, True] + up[index] + values["delay_rise"]
        run.outputs[index, False] = inputs[index, False] + down[index] + values["delay_fall"]
    return run


@pytest.fixture(scope="module")
def runs():
    return [ramp_run("fast", 2.5), ramp_run("middle", 0.25), ramp_run("slow", 0.05)]


def test_fit_recovers_the_model_that_made_the_offsets(runs, monkeypatch):
    monkeypatch.setattr(fitting, "GAINS", np.geomspace(0.5, 8, 5))
    monkeypatch.setattr(fitting, "TAUS", np.geomspace(2e-9, 50e-9, 8))
    monkeypatch.setattr(fitting, "ROUNDS", 1)
    found = fitting.fit(node(), runs)
    for run in runs:
        for rising in (True, False):
            error = (found.fitted[run.name, rising] - found.measured[run.name, rising]) * run.slope / LSB
            assert np.max(np.abs(error)) < 0.02
    assert found.delay_rise == pytest.approx(np.full(15, TRUE["delay_rise"]), abs=0.1e-9)
    assert found.delay_fall == pytest.approx(np.full(15, TRUE["delay_fall"]), abs=0.2e-9)
    # rising and falling came out apart, each near its own value; the ramps start only 2 LSB from the end
    # comparators, which leaves their time constants loosely held
    assert found.tau_rise[1:-1] == pytest.approx(np.full(13, TRUE["tau_rise"]), rel=0.15)
    assert found.tau_fall[1:-1] == pytest.approx(np.full(13, TRUE["tau_fall"]), rel=0.15)


def test_offsets_grow_as_the_slope_falls(runs):
    fast, middle, slow = runs
    for rising in (True, False):
        assert np.all(fast.offsets(rising) < middle.offsets(rising))
        assert np.all(middle.offsets(rising) < slow.offsets(rising))


def test_two_slopes_are_refused(runs):
    with pytest.raises(RecordError):
        fitting.fit(node(), runs[:2])


def test_node_that_never_crosses_gives_nan(runs):
    # spans that end before the ramp reaches any transition
    fast = runs[0]
    cut = characterise.Edges(fast.name, fast.slope, fast.time, fast.vin, [(0.0, 21e-9)] * 15, fast.inputs, {})
    every = lanes(TRUE)
    up, down = fitting.node_crossings(node(), cut, every.gain_rise, every.gain_fall, every.tau_rise, every.tau_fall)
    assert np.all(np.isnan(up)) and np.all(np.isnan(down))


def test_triangles_pass_each_transition_both_ways():
    points, spans = characterise.triangle_points(LEVELS, LSB, 0.1 * LSB / 4e-9, 0.1 * LSB, 0.25 * LSB,
                                                 0.25 * LSB / 1e-9, 60e-9)
    time = np.array([point[0] for point in points])
    vin = np.array([point[1] for point in points])
    assert np.all(np.diff(time) > 0)
    for level, (start, stop) in zip(LEVELS, spans):
        inside = (time >= start) & (time <= stop)
        assert vin[inside].max() == pytest.approx(level + 0.25 * LSB)
        assert vin[inside].min() == pytest.approx(level - 0.25 * LSB)
        fine = np.linspace(start, stop, 2001)
        path = np.interp(fine, time, vin)
        assert characterise.edge_times(fine, path, level, True).size == 1
        assert characterise.edge_times(fine, path, level, False).size == 1


def test_crest_periods_pass_the_end_transitions_by_each_overdrive():
    overdrives = np.array([0.5, 1.0, 1.5])
    points, periods = characterise.crest_points(LEVELS[0], LEVELS[-1], LSB, overdrives)
    time = np.array([point[0] for point in points])
    vin = np.array([point[1] for point in points])
    # the source is raised for 50 ohm into 12 pF at 49.8 MHz, 3.5% at this frequency
    makeup = np.sqrt(1 + (2 * np.pi * characterise.CREST_FREQUENCY * 50 * 12e-12) ** 2)
    expected = ((7 + overdrives) * makeup - 7)
    high = characterise.crest_overdrives(time, vin, periods, LEVELS[-1], LSB, True)
    low = characterise.crest_overdrives(time, vin, periods, LEVELS[0], LSB, False)
    assert high == pytest.approx(expected, rel=1e-3)
    assert low == pytest.approx(expected, rel=1e-3)


def test_crest_overdrives_read_crest_and_trough_apart():
    time = np.linspace(0, 40e-9, 4001)
    vin = 0.7 + 0.1 * np.sin(2 * np.pi * time / 20e-9) + np.where(time < 20e-9, 0.01, -0.02) * (
        np.sin(2 * np.pi * time / 20e-9) < 0)
    high = characterise.crest_overdrives(time, vin, [0, 20e-9, 40e-9], 0.78, 0.01, True)
    low = characterise.crest_overdrives(time, vin, [0, 20e-9, 40e-9], 0.62, 0.01, False)
    assert high == pytest.approx([2.0, 2.0], abs=1e-3)
    assert low == pytest.approx([1.0, 4.0], abs=1e-3)
    with pytest.raises(RecordError):
        characterise.crest_overdrives(time, vin, [0, 20e-9, 30e-9, 30e-9], 0.78, 0.01, True)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_bounds_take_the_largest_quiet_and_the_smallest_tripping(order):
    overdrives = np.array([0.8, 0.9, 1.0, 1.1, 1.2])[::order]
    tripped = (overdrives >= 1.05)
    assert model_bench.trip_bounds(overdrives, tripped) == pytest.approx((1.0, 1.1))
    assert np.isnan(model_bench.trip_bounds(overdrives, np.zeros(5, bool))[1])


def test_crest_trips_time_each_period_that_trips():
    overdrives = np.array([0.2, 0.6, 1.5, 3.0])
    points, periods = characterise.crest_points(LEVELS[0], LEVELS[-1], LSB, overdrives)
    time = np.linspace(0, points[-1][0], 40001)
    vin = np.interp(time, *zip(*points))
    crest = characterise.Crest(time, vin, periods, {}, {}, {}, {})
    every = lanes(TRUE)
    found, back = fitting.crest_trips(node(), crest, every.gain_rise, every.gain_fall, every.tau_rise,
                                      every.tau_fall)
    # only the three comparators at each end are timed, and a bigger overdrive trips sooner
    timed = sorted(characterise.CREST_COMPARATORS)
    assert timed == [0, 1, 2, 12, 13, 14]
    assert np.all(np.isnan(found[3:12]))
    assert np.all(np.isfinite(found[[1, 2, 12, 13]]))
    for row in (0, 14):
        tripped = np.isfinite(found[row])
        assert not tripped[0] and tripped[-1]
        assert np.all(np.diff(tripped.astype(int)) >= 0)
        within = found[row][tripped] - np.asarray(periods[:-1])[tripped]
        assert np.all(np.diff(within) < 0)
        # each trip turns back later, and a bigger overdrive holds the output longer
        assert np.all(back[row][tripped] > found[row][tripped])
        assert np.all(np.diff(back[row][tripped] - found[row][tripped]) > 0)
        assert np.all(np.isnan(back[row][~tripped]))


def test_next_after_pairs_each_start_with_the_edge_that_follows():
    starts = np.array([1.0, np.nan, 5.0, 9.0])
    assert characterise.next_after([6.0, 2.0, 4.0], starts) == pytest.approx([2.0, np.nan, 6.0, np.nan], nan_ok=True)
    assert characterise.first_in_periods([3.5, 0.5, 2.5], [0, 1, 2, 3, 4]) == pytest.approx(
        [0.5, np.nan, 2.5, 3.5], nan_ok=True)


def test_run_rail_moves_each_crossing_by_rail_slope_times_sag_over_slope():
    # a sag held over the whole run lowers every transition by g * sag, so rising crossings come early
    run = ramp_run("sagged", 2.5)
    slope_rail, sag = 0.6, -3e-3
    each = np.full(15, 1.0)
    plain = node()
    railed = fitting.Node(thresholds=plain.thresholds, trip=plain.trip, floor=plain.floor, ceiling=plain.ceiling,
                          static_gain=plain.static_gain, rail_slope=slope_rail * each, rails=1.4 * each)
    sagged = characterise.Edges(run.name, run.slope, run.time, run.vin, run.spans, run.inputs, run.outputs,
                                np.full(run.time.size, 1.4 + sag))
    every = lanes(TRUE)
    arguments = (every.gain_rise, every.gain_fall, every.tau_rise, every.tau_fall)
    up, down = fitting.node_crossings(plain, sagged, *arguments)
    up_sagged, down_sagged = fitting.node_crossings(railed, sagged, *arguments)
    shift = slope_rail * sag / run.slope
    # the end comparators' nodes still move when the ramp turns 2 LSB past them
    assert (up_sagged - up)[1:-1] == pytest.approx(np.full(13, shift), abs=2e-12)
    assert (down_sagged - down)[1:-1] == pytest.approx(np.full(13, -shift), abs=2e-12)
