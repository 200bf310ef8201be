"""Drive gains, time constants and delays of the model's comparators, fitted to the transistors' ramps."""

from dataclasses import dataclass

import numpy as np

from . import characterise, model
from .records import RecordError

GAINS = np.geomspace(0.3, 40, 18)           # of the static gain, first search
TAUS = np.geomspace(0.3e-9, 200e-9, 30)     # s, first search
REFINE = np.geomspace(1 / 1.25, 1.25, 5)    # about the best, then again at half the span
LEAD = 10e-9                                # s of record ahead of each comparator's own stretch
ROUNDS = 2


@dataclass
class Fit:
    gain_rise: np.ndarray
    gain_fall: np.ndarray
    tau_rise: np.ndarray
    tau_fall: np.ndarray
    delay_rise: np.ndarray
    delay_fall: np.ndarray
    measured: dict          # (run name, rising): offsets, s
    fitted: dict            # (run name, rising): offsets that the model gives, s


@dataclass
class Node:
    """What the fit keeps fixed: each comparator's transition, trip point and rails."""
    thresholds: np.ndarray
    trip: np.ndarray
    floor: np.ndarray
    ceiling: np.ndarray
    static_gain: np.ndarray
    rail_slope: np.ndarray = None   # V per V of vrail
    rails: np.ndarray = None        # V, vrail at each static transition


def input_offsets(node, record, rows):
    """x of lanes `which` at `times` on a recorded run, less the threshold's move with the run's own rail.

    The block runs' rail sags by a few millivolts as the bank's current
    changes along a ramp, faster than the regulator follows. Without this
    term the fit would take that sag for dynamics.
    """
    levels = node.thresholds[rows]
    shifted = record.vrail is not None and node.rail_slope is not None

    def offsets(times, which):
        x = np.interp(times, record.time, record.vin) - levels[which]
        if shifted:
            deviation = np.interp(times, record.time, record.vrail) - node.rails[rows[which]]
            x = x - node.rail_slope[rows[which]] * deviation
        return x
    return offsets


def node_crossings(node, run, gain_rise, gain_fall, tau_rise, tau_fall, until=None):
    """The node's first downward and next upward trip crossing on a recorded run, less the input's.

    The parameters hold one value a lane: comparator k's lanes are k, k + 15,
    k + 30 and so on. Returns (rising, falling), nan where the node does not cross.
    With until "falling" only rising is sure to be found (integrate() says why).
    """
    count = len(tau_rise)
    rows = np.arange(count) % model.COMPARATORS
    lanes = model.Lanes(node.trip[rows], gain_rise, gain_fall, tau_rise, tau_fall, node.floor[rows],
                        node.ceiling[rows])
    begin = np.array([max(0.0, run.spans[row][0] - LEAD) for row in range(model.COMPARATORS)])[rows]
    stop = np.array([run.spans[row][1] for row in range(model.COMPARATORS)])[rows]
    offsets = input_offsets(node, run, rows)

    _, (lane, time, falling) = model.integrate(lanes, begin, stop - begin, offsets, keys=rows, until=until)
    rising = np.full(count, np.nan)
    after = np.full(count, np.nan)
    order = np.lexsort((time, lane))
    lane, time, falling = lane[order], time[order], falling[order]
    starts = np.searchsorted(lane, np.arange(count))
    stops = np.searchsorted(lane, np.arange(count), side="right")
    for index in range(count):
        times, down = time[starts[index]:stops[index]], falling[starts[index]:stops[index]]
        first = np.nonzero(down)[0]
        if first.size:
            rising[index] = times[first[0]]
            up = np.nonzero(~down[first[0]:])[0]
            if up.size:
                after[index] = times[first[0] + up[0]]
    inputs_up = np.array([run.inputs[row, True] for row in rows])
    inputs_down = np.array([run.inputs[row, False] for row in rows])
    return rising - inputs_up, after - inputs_down


CREST_MISS = 1e-9 ** 2        # s squared added to the cost for each crest period tripped unlike the transistors
# A full-scale sine crosses the end transitions at about half its peak slope,
# so an output's error at a crest weighs a quarter of one on the fastest ramp.
CREST_WEIGHT = 0.25


def crest_trips(node, crest, gain_rise, gain_fall, tau_rise, tau_fall):
    """When each lane of the crest run's comparators trips in each period, and when it turns back.

    Both are [lane, period]: the node's first trip crossing in the period
    and its next crossing the other way, nan where it does not trip. Lanes
    are laid out as in node_crossings; those of other comparators get nan.
    """
    count = len(tau_rise)
    rows = np.arange(count) % model.COMPARATORS
    ends = np.nonzero(np.isin(rows, list(characterise.CREST_COMPARATORS)))[0]
    lanes = model.Lanes(node.trip[rows], gain_rise, gain_fall, tau_rise, tau_fall, node.floor[rows],
                        node.ceiling[rows]).pick(ends)
    periods = np.asarray(crest.periods)
    offsets = input_offsets(node, crest, rows[ends])

    begin = np.zeros(ends.size)
    _, (lane, time, falling) = model.integrate(lanes, begin, np.full(ends.size, crest.time[-1]), offsets,
                                               keys=rows[ends])
    tripped = np.full((count, periods.size - 1), np.nan)
    released = np.full((count, periods.size - 1), np.nan)
    # the upper comparators trip as their node falls at a crest, the lower ones as it rises at a trough
    upper = np.array([characterise.CREST_COMPARATORS[row] for row in rows[ends]])
    wanted = np.where(upper[lane], falling, ~falling)
    for index in range(ends.size):
        mine = lane == index
        trips = np.sort(time[mine & wanted])
        first = characterise.first_in_periods(trips, periods)
        tripped[ends[index]] = first
        released[ends[index]] = characterise.next_after(time[mine & ~wanted], first)
    return tripped, released


def fit(node, runs, crest=None):
    """Drive gain, tau and delay for each comparator and direction, least squares over the runs' offsets.

    The delay is held at zero or more. With a crest run, each period in which
    comparator 01 or 15 trips unlike the transistors adds CREST_MISS to its
    cost, and each in which both trip adds the square of the output's error.
    """
    if len(runs) < 3:
        raise RecordError("the comparators' dynamics need three slopes")
    if crest is not None:
        observed = np.full((2, model.COMPARATORS, len(crest.periods) - 1), np.nan)
        for index in crest.edges:
            observed[0, index], observed[1, index] = crest.edges[index], crest.releases[index]
    comparators = model.COMPARATORS
    measured = {(run.name, rising): run.offsets(rising) for run in runs for rising in (True, False)}
    # residuals count as the input's move over them, so each run weighs as its slope squared
    slopes = np.array([run.slope for run in runs])
    weights = (slopes / slopes.max())[:, None, None] ** 2
    gain = {True: 2 * node.static_gain, False: 2 * node.static_gain}
    tau = {True: np.full(comparators, 5e-9), False: np.full(comparators, 5e-9)}
    held = {True: np.full(comparators, 1e-9), False: np.full(comparators, 1e-9)}

    def costs(rising, gains, taus):
        """Squared residuals about their mean, [candidate, comparator], for candidates[candidate, comparator]."""
        number = gains.shape[0]
        trial_gain, trial_tau = gains.reshape(-1), taus.reshape(-1)
        other_gain, other_tau = np.tile(gain[not rising], number), np.tile(tau[not rising], number)
        residuals = []
        # each lane stops once it has the crossing that this direction's residual needs
        for run in runs:
            if rising:
                up, down = node_crossings(node, run, trial_gain, other_gain, trial_tau, other_tau, "falling")
            else:
                up, down = node_crossings(node, run, other_gain, trial_gain, other_tau, trial_tau,
                                          "falling then rising")
            found = (up if rising else down).reshape(number, comparators)
            residuals.append(measured[run.name, rising][None, :] - found)
        residuals = np.array(residuals)
        delay = np.maximum(np.sum(weights * residuals, axis=0) / np.sum(weights), 0.0)
        cost = np.sum(weights * (residuals - delay) ** 2, axis=0)
        if crest is not None:
            if rising:
                trips = crest_trips(node, crest, trial_gain, other_gain, trial_tau, other_tau)
            else:
                trips = crest_trips(node, crest, other_gain, trial_gain, other_tau, trial_tau)
            ends = list(characterise.CREST_COMPARATORS)
            # An upper comparator's output rises at a crest and falls back, a lower one's the other way;
            # each edge takes the delay of its own direction, this one's candidate or the other's held value.
            trial = delay[:, ends]
            other = np.broadcast_to(held[not rising][ends], trial.shape)
            upper = np.array(list(characterise.CREST_COMPARATORS.values()))
            trip_delay = np.where(upper == rising, trial, other)
            back_delay = np.where(upper == rising, other, trial)
            trip, back = [times.reshape(number, comparators, -1)[:, ends] + lag[:, :, None]
                          for times, lag in zip(trips, (trip_delay, back_delay))]
            # a pulse shorter than the delays' difference never reaches the output
            swallowed = back <= trip
            trip[swallowed] = np.nan
            back[swallowed] = np.nan
            misses = np.sum(np.isfinite(trip) != np.isfinite(observed[0][None, ends]), axis=2)
            cost[:, ends] += CREST_MISS * misses
            for times, seen in zip((trip, back), observed):
                cost[:, ends] += CREST_WEIGHT * np.nansum((seen[None, ends] - times) ** 2, axis=2)
        return np.where(np.isfinite(cost), cost, np.inf), delay

    def search(rising, gains, taus):
        cost, delay = costs(rising, gains, taus)
        if np.any(np.all(np.isinf(cost), axis=0)):
            raise RecordError("no drive gain and time constant make a comparator's node cross on every run")
        pick = np.argmin(cost, axis=0)
        columns = np.arange(comparators)
        gain[rising], tau[rising] = gains[pick, columns], taus[pick, columns]
        held[rising] = delay[pick, columns]

    for _ in range(ROUNDS):
        for rising in (True, False):
            gains, taus = np.meshgrid(GAINS, TAUS, indexing="ij")
            search(rising, gains.reshape(-1, 1) * node.static_gain[None, :],
                   np.repeat(taus.reshape(-1, 1), comparators, axis=1))
            for spread in (REFINE, np.sqrt(REFINE), REFINE ** 0.25):
                gains, taus = np.meshgrid(spread, spread, indexing="ij")
                search(rising, gains.reshape(-1, 1) * gain[rising][None, :], taus.reshape(-1, 1) * tau[rising][None, :])

    delay, fitted = {}, {}
    crossings = [node_crossings(node, run, gain[True], gain[False], tau[True], tau[False]) for run in runs]
    for rising in (True, False):
        found = np.array([up if rising else down for up, down in crossings])
        residual = np.array([measured[run.name, rising] for run in runs]) - found
        delay[rising] = np.maximum(np.sum(weights[:, 0] * residual, axis=0) / np.sum(weights[:, 0]), 0.0)
        for run, offsets in zip(runs, found):
            fitted[run.name, rising] = offsets + delay[rising]
    for value in (*gain.values(), *tau.values(), *delay.values()):
        if not np.all(np.isfinite(value)):
            raise RecordError("a comparator's drive gain, time constant or delay could not be fitted")
    return Fit(gain_rise=gain[True], gain_fall=gain[False], tau_rise=tau[True], tau_fall=tau[False],
               delay_rise=delay[True], delay_fall=delay[False], measured=measured, fitted=fitted)
