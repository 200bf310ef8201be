"""Error model of the converter: fifteen one-pole comparators on a moving rail, sampled by the encoder.

Comparator k sees the input less its static transition T_k and less the
threshold's move with the rail,

    x_k(t) = vin(t) - T_k - g_k * dvrail(t) - e_k(t),

where g_k is its slope against vrail and e_k its input-referred noise, a
Gaussian draw (sigma_k) held for each sample. Its first inverter's output v
is a one-pole node clamped to the rails,

    tau_k dv/dt = c_k - A_k x_k - v,    floor_k <= v <= ceiling_k,

where c_k is the first gain stage's trip point (the first inverter's output
at the static transition) and A_k the drive gain. A_k and tau_k each take
one value while the input rises (A_rise, tau_rise) and another while it
falls (A_fall, tau_fall). The
comparator's output changes a fixed delay d_rise,k or d_fall,k after v
crosses c_k, and the encoder samples that output.

The rail moves with the bank's static current I(vin) through the rail
impedance above DC (the DC part is already in T_k) and with the avdd tone
through avdd-to-vrail:

    dvrail = IFFT[-(Z(f) - Z(0)) * FFT[I(vin)]] + a * |H(f_tone)| sin(2 pi f_tone t + arg H).

The node is integrated exactly for an input that is linear in time over
each step. The thermometer code goes through the encoder's majority vote,
1-of-n and OR tree, as in the RTL.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .records import RecordError

COMPARATORS = 15
BITS = 4
RATE = 250e6
STEP = 20e-12           # s, longest integration step of a block run's window
FEWEST_STEPS = 16
MOST_STEPS = 4096
SUBSTEPS = 64           # integration steps a sample in a record
CHUNK = 128             # samples integrated as one lane
BLOCK = 2 ** 18         # lane steps prepared at once


@dataclass
class Transfer:
    """The first inverters' static transfer against x = vin - T_k, on one uniform grid."""
    start: float            # V, first grid point
    step: float             # V
    values: np.ndarray      # V, [comparator, point]

    def __post_init__(self):
        self.values = np.array(self.values, dtype=float)
        if self.values.ndim != 2 or self.values.shape[0] != COMPARATORS or self.values.shape[1] < 3:
            raise RecordError(f"the first inverters' transfer must be {COMPARATORS} rows of 3 points or more")
        if not np.all(np.isfinite(self.values)) or not self.step > 0 or not np.isfinite(self.start):
            raise RecordError("the first inverters' transfer is not finite on a rising grid")
        if np.any(self.values[:, 0] <= self.values[:, -1]):
            raise RecordError("a first inverter's output does not fall as its input rises")

    def offsets(self):
        return self.start + self.step * np.arange(self.values.shape[1])

    @property
    def rails(self):
        """The node's clamps: the transfer's ends, (floor, ceiling)."""
        return self.values[:, -1].copy(), self.values[:, 0].copy()

    def at_transition(self):
        """Value at x = 0, where the gain stage trips."""
        return np.array([np.interp(0.0, self.offsets(), row) for row in self.values])

    def gain(self, half_width):
        """Slope of each transfer at its transition, a straight line over x within half_width."""
        grid = self.offsets()
        near = np.abs(grid) <= half_width
        if np.count_nonzero(near) < 3:
            raise RecordError("too few transfer points about the transition for its gain")
        return np.array([-np.polyfit(grid[near], row[near], 1)[0] for row in self.values])


@dataclass
class Lanes:
    """Node parameters of each lane (a comparator over one stretch of time)."""
    trip: np.ndarray
    gain_rise: np.ndarray
    gain_fall: np.ndarray
    tau_rise: np.ndarray
    tau_fall: np.ndarray
    floor: np.ndarray
    ceiling: np.ndarray

    def pick(self, which):
        return Lanes(*(getattr(self, name)[which] for name in self.__dataclass_fields__))

    def target(self, x, rising):
        return self.trip - x * np.where(rising, self.gain_rise, self.gain_fall)

    def settled(self, x, rising):
        return np.clip(self.target(x, rising), self.floor, self.ceiling)


@dataclass
class Comparators:
    thresholds: np.ndarray          # V
    rail_slope: np.ndarray          # V per V of vrail
    trip: np.ndarray                # V of net first at T_k
    floor: np.ndarray               # V, node's clamps
    ceiling: np.ndarray
    gain_rise: np.ndarray           # V/V, drive gain while the input rises
    gain_fall: np.ndarray
    tau_rise: np.ndarray            # s
    tau_fall: np.ndarray
    delay_rise: np.ndarray          # s, node's trip to the sampled output
    delay_fall: np.ndarray
    noise: np.ndarray               # V rms, input-referred (estimate)
    static_gain: np.ndarray = None          # V/V, the recorded transfer's slope at T_k (kept, not used)
    supply_slope: np.ndarray = None         # V per V of avdd, DC (kept, not used in records)
    temperature_slope: np.ndarray = None    # V/K (kept, not used in records)
    rails: np.ndarray = None                # V, vrail at each static transition, for recorded rails

    NODE = ("trip", "floor", "ceiling", "gain_rise", "gain_fall", "tau_rise", "tau_fall")

    def __post_init__(self):
        for name in ("thresholds", "rail_slope", *self.NODE, "delay_rise", "delay_fall", "noise"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (COMPARATORS,) or not np.all(np.isfinite(value)):
                raise RecordError(f"comparator parameter {name} must be {COMPARATORS} finite numbers")
            setattr(self, name, value)
        if self.rails is not None:
            self.rails = np.asarray(self.rails, dtype=float)
            if self.rails.shape != (COMPARATORS,) or not np.all(np.isfinite(self.rails)):
                raise RecordError(f"the rail at the transitions must be {COMPARATORS} finite numbers")
        if np.any(self.noise < 0):
            raise RecordError("negative noise")
        for name in ("gain_rise", "gain_fall", "tau_rise", "tau_fall"):
            if np.any(getattr(self, name) <= 0):
                raise RecordError(f"a comparator's {name.replace('_', ' ')} is not positive")
        if np.any(self.trip >= self.ceiling) or np.any(self.trip <= self.floor):
            raise RecordError("a trip point lies outside its node's rails")

    @property
    def lsb(self):
        return (self.thresholds[-1] - self.thresholds[0]) / (COMPARATORS - 1)

    def lanes(self, rows):
        return Lanes(*(getattr(self, name)[rows] for name in ("trip", "gain_rise", "gain_fall", "tau_rise",
                                                               "tau_fall", "floor", "ceiling")))

    def ramp_offsets(self, slope, rising=True):
        """Output crossing less input crossing of T_k on a ramp of `slope` V/s, one slope per comparator."""
        slope = np.broadcast_to(np.abs(np.asarray(slope, dtype=float)), (COMPARATORS,)).copy()
        if np.any(slope <= 0):
            raise RecordError("a ramp needs a slope")
        crossing = ramp_crossings(self.lanes(np.arange(COMPARATORS)), slope, rising)
        return crossing + (self.delay_rise if rising else self.delay_fall)


def integrate(lanes, begin, length, offset_at, start=None, steps=None, keys=None, until=None):
    """The node of each lane from begin to begin + length.

    offset_at(times, which) gives x of lanes `which` at `times`. The node
    starts at `start`, or settled where that is None. Lanes with equal keys
    see the same x wherever they share begin and step, so x is taken once
    for each. With until "falling" a lane stops after its first falling
    crossing, and with "falling then rising" after the first rising one that
    follows it; its end is then the node where it stopped, and it may still
    give a crossing or two from the same block of steps. Returns the node
    at each lane's end and its trip crossings as (lane, time, node falling),
    in the order of their steps.
    """
    if until not in (None, "falling", "falling then rising"):
        raise ValueError(f"integrate: until is {until!r}")
    count = len(lanes.trip)
    # lanes of like length share a loop; above 256 steps the groups double
    if steps is None:
        steps = np.clip(np.ceil(length / STEP), FEWEST_STEPS, MOST_STEPS)
        steps = np.where(steps <= 256, FEWEST_STEPS * np.ceil(steps / FEWEST_STEPS),
                         2 ** np.ceil(np.log2(steps))).astype(int)
    end = np.zeros(count)
    found = ([], [], [])
    for group in np.unique(steps):
        which = np.nonzero(steps == group)[0]
        state = _Group(lanes.pick(which), which, begin[which], length[which] / group, keys)
        if start is not None:
            state.node = np.asarray(start, dtype=float)[which].copy()
        _integrate_group(state, group, offset_at, found, end, until)
    crossings = tuple(np.concatenate(part) if part else np.zeros(0, dtype=kind)
                      for part, kind in zip(found, (int, float, bool)))
    return end, crossings


class _Group:
    """The lanes of one step count that are still integrated, and the lanes whose x stands for theirs."""

    def __init__(self, lane, which, first, step, keys):
        self.lane, self.which, self.first, self.step = lane, which, first, step
        self.rise_decay = np.exp(-step / lane.tau_rise)
        self.fall_decay = np.exp(-step / lane.tau_fall)
        self.node = None
        self.seen_fall = np.zeros(which.size, bool)
        self.source = np.arange(which.size)
        if keys is not None:
            _, shared, inverse = np.unique(np.asarray(keys)[which], return_index=True, return_inverse=True)
            if (shared.size < which.size and np.all(first == first[shared][inverse])
                    and np.all(step == step[shared][inverse])):
                self.source = shared[inverse]
        self._sources()

    def _sources(self):
        """Number the lanes that x is taken on; the state that lives on them keeps to the same numbering."""
        self.own, self.map = np.unique(self.source, return_inverse=True)
        self.alone = self.own.size == self.source.size

    def spread(self, values):
        return values if self.alone else values[..., self.map]

    def keep(self, kept):
        """Drop every lane but `kept`; returns the rows of x and direction that the lanes left take x from."""
        before = self.own
        sources = self.source[kept]
        for name in ("which", "first", "step", "rise_decay", "fall_decay", "node", "above", "seen_fall"):
            setattr(self, name, getattr(self, name)[kept])
        self.lane = self.lane.pick(kept)
        # the first lane left of each group now stands for it
        _, leader, group = np.unique(sources, return_index=True, return_inverse=True)
        self.source = leader[group]
        self._sources()
        return np.searchsorted(before, sources[self.own])


def _integrate_group(state, group, offset_at, found, end, until):
    """integrate() for lanes with one step count; appends crossings to found and writes the end nodes.

    x, the direction and the node's targets are prepared for a block of
    steps at once, so that only the clamped update runs step by step.
    """
    lane = state.lane
    x = offset_at(state.first[state.own], state.which[state.own])
    rising = offset_at(state.first[state.own] + state.step[state.own], state.which[state.own]) >= x
    if state.node is None:
        state.node = lane.settled(state.spread(x), state.spread(rising))
    state.above = state.node > lane.trip
    low = 1
    while low <= group and state.which.size:
        lane, which, first, step = state.lane, state.which, state.first, state.step
        block = int(np.clip(BLOCK // which.size, 16, 1024))
        index = np.arange(low, min(low + block, group + 1))
        times = first[state.own][None, :] + index[:, None] * step[state.own][None, :]
        next_x = offset_at(times.ravel(), np.tile(which[state.own], index.size)).reshape(times.shape)
        last_x = np.vstack([x[None, :], next_x[:-1]])

        # a step that leaves x unchanged keeps the direction of the one before
        moved = (next_x > last_x) | (next_x < last_x)
        latest = np.maximum.accumulate(np.where(moved, np.arange(index.size)[:, None], -1), axis=0)
        turned = np.take_along_axis(next_x > last_x, np.maximum(latest, 0), axis=0)
        ahead = np.where(latest >= 0, turned, rising[None, :])

        up = state.spread(ahead)
        gain = np.where(up, lane.gain_rise, lane.gain_fall)
        target = lane.trip - state.spread(last_x) * gain
        next_target = lane.trip - state.spread(next_x) * gain
        lag = np.where(up, lane.tau_rise, lane.tau_fall) * (next_target - target) / step
        settle = next_target - lag
        decay = np.where(up, state.rise_decay, state.fall_decay)

        node = state.node
        carried = node
        nodes = np.empty_like(target)
        for row in range(index.size):
            value = nodes[row]
            np.subtract(node, target[row], out=value)
            value += lag[row]
            value *= decay[row]
            value += settle[row]
            np.maximum(value, lane.floor, out=value)
            np.minimum(value, lane.ceiling, out=value)
            node = value

        now_above = nodes > lane.trip
        was_above = np.vstack([state.above[None, :], now_above[:-1]])
        rows, columns = np.nonzero(now_above != was_above)
        falling = was_above[rows, columns]
        if rows.size:
            before = np.where(rows > 0, nodes[np.maximum(rows - 1, 0), columns], carried[columns])
            after = nodes[rows, columns]
            fraction = (before - lane.trip[columns]) / (before - after)
            time = first[columns] + (index[rows] - 1) * step[columns]
            found[0].append(which[columns])
            found[1].append(time + fraction * step[columns])
            found[2].append(falling)
        state.node, state.above = node.copy(), now_above[-1]
        x, rising = next_x[-1], ahead[-1]
        low = index[-1] + 1

        if until is not None and rows.size:
            done = _finished(state, rows, columns, falling, until)
            if np.any(done):
                end[state.which[done]] = state.node[done]
                kept = state.keep(~done)
                x, rising = x[kept], rising[kept]
    end[state.which] = state.node


def _finished(state, rows, columns, falling, until):
    """Which lanes have given the crossings that `until` asks for; notes each lane's first falling crossing."""
    count = state.which.size
    first_fall = np.full(count, np.iinfo(int).max)
    np.minimum.at(first_fall, columns[falling], rows[falling])
    first_fall[state.seen_fall] = -1
    state.seen_fall |= first_fall < np.iinfo(int).max
    if until == "falling":
        return state.seen_fall.copy()
    last_rise = np.full(count, -2)
    np.maximum.at(last_rise, columns[~falling], rows[~falling])
    return state.seen_fall & (last_rise > first_fall)


def ramp_crossings(lanes, slope, rising):
    """Node's trip less the input's crossing of T_k on ramps that start with the node on its rail.

    The ramp is integrated in two parts that meet where the input crosses,
    so that the crossing's own steps are short however slow the ramp.
    """
    rows = len(lanes.trip)
    gain = lanes.gain_rise if rising else lanes.gain_fall
    tau = lanes.tau_rise if rising else lanes.tau_fall
    rail_in = lanes.ceiling - lanes.trip if rising else lanes.trip - lanes.floor
    rail_out = lanes.trip - lanes.floor if rising else lanes.ceiling - lanes.trip
    sign = 1.0 if rising else -1.0

    def offsets(times, which):
        return sign * slope[which] * times

    before = 1.2 * rail_in / gain / slope
    end, _ = integrate(lanes, -before, before, offsets)
    after = 2 * rail_out / gain / slope + 30 * tau
    _, (lane, time, falling) = integrate(lanes, np.zeros(rows), after, offsets, end)
    found = np.full(rows, np.nan)
    wanted = falling == rising
    order = np.argsort(-time[wanted])
    found[lane[wanted][order]] = time[wanted][order]
    if np.any(np.isnan(found)):
        raise RecordError("a comparator does not trip on a ramp through its whole swing")
    return found


def periodic_lookup(values, spacing, times):
    """Linear interpolation of one period of values on a uniform grid that starts at 0."""
    position = np.mod(np.asarray(times) / spacing, values.size)
    index = position.astype(int) % values.size
    fraction = position - np.floor(position)
    return values[index] * (1 - fraction) + values[(index + 1) % values.size] * fraction


@dataclass
class Rail:
    vin: np.ndarray             # V, grid of the bank's static current
    current: np.ndarray         # A
    frequency: np.ndarray       # Hz
    impedance: np.ndarray       # ohm, complex
    supply: np.ndarray          # V/V, complex, avdd to vrail

    def __post_init__(self):
        self.vin = np.asarray(self.vin, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.impedance = np.asarray(self.impedance, dtype=complex)
        self.supply = np.asarray(self.supply, dtype=complex)
        if self.vin.size < 2 or self.vin.shape != self.current.shape or np.any(np.diff(self.vin) <= 0):
            raise RecordError("the bank's current needs a rising vin grid of equal length")
        if (self.frequency.size < 2 or self.frequency.shape != self.impedance.shape
                or self.frequency.shape != self.supply.shape or np.any(np.diff(self.frequency) <= 0)):
            raise RecordError("the rail's responses need one rising frequency grid")
        for name in ("current", "impedance", "supply"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise RecordError(f"rail parameter {name} is not finite")

    def response(self, name, frequency):
        """A response at any frequency, interpolated on a log scale and held past the ends."""
        values = getattr(self, name)
        where = np.log10(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        grid = np.log10(self.frequency)
        return np.interp(where, grid, values.real) + 1j * np.interp(where, grid, values.imag)


@dataclass
class Errors:
    """Which error terms a record carries."""
    mismatch: bool = True   # static transitions as measured; off: evenly spread between the ends
    ripple: bool = True     # rail from the bank's current and the avdd tone
    noise: bool = True
    skew: bool = True       # comparator dynamics; off: each compares the input at the sampling instant


@dataclass
class Sine:
    samples: int
    cycles: int
    centre: float               # V
    amplitude: float            # V
    tone: float = 0.0           # V peak on avdd
    tone_cycles: int = 0        # tone periods in the record
    phase: float = 0.0          # rad, of the sine at the first sample
    tone_phase: float = 0.0     # rad, of the tone at the first sample
    rate: float = RATE
    oversampling: int = 16
    periodic = True

    def __post_init__(self):
        if math.gcd(self.cycles, self.samples) != 1 or not 0 < self.cycles < self.samples / 2:
            raise RecordError(f"{self.cycles} cycles in {self.samples} samples is not a coherent record")
        if self.tone and not 0 < self.tone_cycles < self.samples / 2:
            raise RecordError("the tone needs a whole number of periods in the record")

    @property
    def frequency(self):
        return self.cycles * self.rate / self.samples

    @property
    def tone_frequency(self):
        return self.tone_cycles * self.rate / self.samples

    def value(self, time):
        return self.centre + self.amplitude * np.sin(2 * np.pi * self.frequency * time + self.phase)

    def slope(self, time):
        return 2 * np.pi * self.frequency * self.amplitude * np.cos(2 * np.pi * self.frequency * time + self.phase)


@dataclass
class Waveform:
    """A recorded input over one record period, repeated; time from the first sampling instant."""
    samples: int
    cycles: int
    time: np.ndarray            # s
    vin: np.ndarray             # V
    tone: float = 0.0
    tone_cycles: int = 0
    tone_phase: float = 0.0
    rate: float = RATE
    oversampling: int = 16
    periodic = True

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.vin = np.asarray(self.vin, dtype=float)
        period = self.samples / self.rate
        if (self.time.size < 2 * self.samples or self.time.shape != self.vin.shape
                or np.any(np.diff(self.time) <= 0) or self.time[0] < 0 or self.time[-1] >= period):
            raise RecordError("a recorded input needs rising times within one record period, "
                              "two points a sample or more")
        if not np.all(np.isfinite(self.vin)):
            raise RecordError("the recorded input is not finite")
        if math.gcd(self.cycles, self.samples) != 1 or not 0 < self.cycles < self.samples / 2:
            raise RecordError(f"{self.cycles} cycles in {self.samples} samples is not a coherent record")
        self.spacing = period / (self.samples * self.RESAMPLED)
        self.uniform = np.interp(np.arange(self.samples * self.RESAMPLED) * self.spacing, self.time, self.vin,
                                 period=period)

    RESAMPLED = 400             # points a sample, 10 ps at 250 MS/s

    @property
    def tone_frequency(self):
        return self.tone_cycles * self.rate / self.samples

    def value(self, time):
        return periodic_lookup(self.uniform, self.spacing, time)


@dataclass
class Ramp:
    """A rising ramp, sampled at the converter's rate from its first sample on.

    It is not periodic, so the rail's deviation is taken as zero: at the slow
    slopes that a ramp test uses, the rail sits at its DC value, which the
    static transitions already hold.
    """
    samples: int
    start: float                # V at the first sample
    step: float                 # V a sample
    rate: float = RATE
    oversampling: int = 16
    tone: float = 0.0
    periodic = False

    def __post_init__(self):
        if self.samples < 2 or not self.step > 0:
            raise RecordError("a ramp needs two samples and a rising step")

    @property
    def rising_slope(self):
        return self.step * self.rate

    def value(self, time):
        return self.start + self.rising_slope * np.asarray(time)


@dataclass
class Trace:
    """A recorded input, not repeated, from time 0 to its last point; held past the ends."""
    time: np.ndarray            # s
    vin: np.ndarray             # V
    rate: float = RATE
    oversampling: int = 16
    tone: float = 0.0
    vrail: np.ndarray = None    # V, the rail as the transistors had it
    periodic = False

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.vin = np.asarray(self.vin, dtype=float)
        if self.time.size < 2 or self.time.shape != self.vin.shape or np.any(np.diff(self.time) <= 0):
            raise RecordError("a recorded input needs rising times and one value at each")
        if not np.all(np.isfinite(self.vin)):
            raise RecordError("the recorded input is not finite")
        if self.vrail is not None:
            self.vrail = np.asarray(self.vrail, dtype=float)
            if self.vrail.shape != self.time.shape or not np.all(np.isfinite(self.vrail)):
                raise RecordError("a recorded rail needs one finite value at each time")
        self.samples = int(math.ceil(self.time[-1] * self.rate))

    def value(self, time):
        return np.interp(time, self.time, self.vin)


def swallow_short_pulses(comparator, node_time, output_time, rises):
    """Drop each pair of output changes that the delays put out of order.

    The two directions have their own delays, so a node pulse shorter than
    their difference would come out with its edges swapped and leave the
    output stuck until the next change. The chain cannot pass such a pulse,
    so both edges are dropped.
    """
    order = np.lexsort((node_time, comparator))
    comparator, output_time, rises = comparator[order], output_time[order], rises[order]
    keep = np.ones(order.size, bool)
    for k in np.unique(comparator):
        mine = list(np.nonzero(comparator == k)[0])
        kept = []
        for index in mine:
            if kept and output_time[index] <= output_time[kept[-1]]:
                keep[kept.pop()] = False
                keep[index] = False
            else:
                kept.append(index)
    return comparator[keep], output_time[keep], rises[keep]


def encode(thermometer):
    """The encoder's majority vote, 1-of-n stage and OR tree, on bits[comparator, sample]."""
    bits = np.asarray(thermometer, dtype=bool)
    if bits.shape[0] != COMPARATORS:
        raise RecordError(f"{bits.shape[0]} thermometer bits, {COMPARATORS} expected")
    samples = bits.shape[1]
    padded = np.vstack([np.ones(samples, bool), bits, np.zeros(samples, bool)])
    voted = np.zeros((COMPARATORS + 1, samples), bool)
    for index in range(COMPARATORS):
        a, b, c = padded[index], padded[index + 1], padded[index + 2]
        voted[index] = (a & b) | (b & c) | (a & c)
    one_hot = voted[:-1] & ~voted[1:]
    codes = np.zeros(samples, dtype=int)
    for index in range(COMPARATORS):
        codes |= np.where(one_hot[index], index + 1, 0)
    return codes


@dataclass
class Events:
    """Output changes of every comparator over a record, and the input crossings they answer."""
    comparator: np.ndarray      # index of the comparator
    time: np.ndarray            # s, output change at the sampled output
    rises: np.ndarray           # output goes to 1, the input having risen through T_k
    initial: np.ndarray         # output of each comparator before its first change


class Converter:
    def __init__(self, comparators, rail, errors=None, seed=1):
        self.comparators = comparators
        self.rail = rail
        self.errors = errors or Errors()
        self.seed = seed

    def with_errors(self, **terms):
        return Converter(self.comparators, self.rail, replace(self.errors, **terms), self.seed)

    def thresholds(self):
        levels = self.comparators.thresholds
        if self.errors.mismatch:
            return levels
        return np.linspace(levels[0], levels[-1], COMPARATORS)

    def rail_deviation(self, record):
        """dvrail over one record period on a grid `oversampling` times finer than the samples."""
        points = record.samples * record.oversampling
        time = np.arange(points) / (record.rate * record.oversampling)
        if not self.errors.ripple or not record.periodic:
            return time, np.zeros(points)
        current = np.interp(record.value(time), self.rail.vin, self.rail.current)
        spectrum = np.fft.rfft(current - current.mean())
        frequency = np.fft.rfftfreq(points, 1 / (record.rate * record.oversampling))
        dc = self.rail.response("impedance", self.rail.frequency[0])
        deviation = np.fft.irfft(-(self.rail.response("impedance", frequency) - dc) * spectrum, points)
        if record.tone:
            gain = self.rail.response("supply", record.tone_frequency)
            deviation += record.tone * abs(gain) * np.sin(2 * np.pi * record.tone_frequency * time
                                                           + record.tone_phase + np.angle(gain))
        return time, deviation

    def offset_function(self, record):
        """x_k(t) without noise, for comparator rows at times, and the window grid it was sampled on."""
        levels = self.thresholds()
        slopes = self.comparators.rail_slope
        grid, deviation = self.rail_deviation(record)
        spacing = grid[1] - grid[0]

        recorded = getattr(record, "vrail", None) is not None and self.comparators.rails is not None

        def offsets(times, rows):
            shift = 0.0
            if self.errors.ripple and record.periodic:
                shift = slopes[rows] * periodic_lookup(deviation, spacing, times)
            elif self.errors.ripple and recorded:
                shift = slopes[rows] * (np.interp(times, record.time, record.vrail) - self.comparators.rails[rows])
            return record.value(times) - levels[rows] - shift
        return offsets, grid

    def events(self, record):
        """Every output change of the fifteen comparators over one record.

        The record is cut into chunks that are integrated side by side, each
        from f at its start. A second pass starts each chunk where the one
        before it ended; the node forgets its start within a few tau, far
        inside a chunk, so two passes settle every chunk.
        """
        comparators = self.comparators
        offsets, _ = self.offset_function(record)
        period = record.samples / record.rate
        chunk = min(CHUNK, record.samples)
        chunks = int(math.ceil(record.samples / chunk))
        rows = np.tile(np.arange(COMPARATORS), chunks)
        begin = np.repeat(np.arange(chunks) * chunk / record.rate, COMPARATORS)
        length = np.full(rows.size, chunk / record.rate)
        steps = np.full(rows.size, chunk * SUBSTEPS)

        noise = None
        if self.errors.noise:
            rng = np.random.default_rng(self.seed)
            noise = rng.normal(0.0, 1.0, (COMPARATORS, chunks * chunk)) * comparators.noise[:, None]

        def lane_offsets(times, which):
            x = offsets(times, rows[which])
            if noise is not None:
                held = np.minimum((times * record.rate).astype(int), chunks * chunk - 1) % (chunks * chunk)
                x = x - noise[rows[which], held]
            return x

        lanes = comparators.lanes(rows)
        everything = np.arange(rows.size)
        first = lane_offsets(begin, everything)
        start = lanes.settled(first, lane_offsets(begin + 1 / (record.rate * SUBSTEPS), everything) >= first)
        previous = np.arange(rows.size) - COMPARATORS
        if record.periodic:
            previous %= rows.size
        linked = np.nonzero(previous >= 0)[0]
        end, crossings = integrate(lanes, begin, length, lane_offsets, start, steps)
        for _ in range(3):
            carried = start.copy()
            carried[linked] = end[previous[linked]]
            again = np.nonzero(np.abs(carried - start) > 1e-6)[0]
            if again.size == 0:
                break
            start[again] = carried[again]
            redo_end, redo = integrate(lanes.pick(again), begin[again], length[again],
                                       lambda times, which: lane_offsets(times, again[which]), start[again],
                                       steps[again])
            end[again] = redo_end
            keep = ~np.isin(crossings[0], again)
            crossings = tuple(np.concatenate([old[keep], new if index else again[new]])
                              for index, (old, new) in enumerate(zip(crossings, redo)))

        window, time, falling = crossings
        inside = time < (period if record.periodic else np.inf)
        window, time, falling = window[inside], time[inside], falling[inside]
        delay = np.where(falling, comparators.delay_rise[rows[window]], comparators.delay_fall[rows[window]])
        initial = start[:COMPARATORS] < comparators.trip
        comparator, time, rises = swallow_short_pulses(rows[window], time, time + delay, falling)
        return Events(comparator=comparator, time=time, rises=rises, initial=initial)

    def decisions(self, record):
        """Thermometer bits[comparator, sample] for one record."""
        instants = np.arange(record.samples) / record.rate
        if not self.errors.skew:
            offsets, _ = self.offset_function(record)
            rng = np.random.default_rng(self.seed)
            bits = np.zeros((COMPARATORS, record.samples), bool)
            for k in range(COMPARATORS):
                x = offsets(instants, np.full(record.samples, k))
                if self.errors.noise:
                    x = x + rng.normal(0.0, self.comparators.noise[k], record.samples)
                bits[k] = x > 0
            return bits

        events = self.events(record)
        period = record.samples / record.rate
        bits = np.zeros((COMPARATORS, record.samples), bool)
        for k in range(COMPARATORS):
            mine = events.comparator == k
            times = events.time[mine]
            if record.periodic:
                times = np.mod(times, period)
            order = np.argsort(times, kind="stable")
            times, states = times[order], events.rises[mine][order]
            if times.size == 0:
                bits[k] = events.initial[k]
                continue
            index = np.searchsorted(times, instants, side="right") - 1
            before = states[-1] if record.periodic else events.initial[k]
            bits[k] = np.where(index >= 0, states[np.maximum(index, 0)], before)
        return bits

    def codes(self, record):
        return encode(self.decisions(record))

    def crossing_offsets(self, record):
        """Mean output change less the input's crossing of T_k, rising and falling, over a record."""
        quiet = self.with_errors(noise=False, ripple=False)
        events = quiet.events(record)
        offsets, grid = quiet.offset_function(record)
        found = {True: np.full(COMPARATORS, np.nan), False: np.full(COMPARATORS, np.nan)}
        for k in range(COMPARATORS):
            x = offsets(grid, np.full(grid.size, k))
            for rises in (True, False):
                step = np.nonzero((x[:-1] <= 0) & (x[1:] > 0) if rises else (x[:-1] > 0) & (x[1:] <= 0))[0]
                if step.size == 0:
                    continue
                inputs = grid[step] + x[step] / (x[step] - x[step + 1]) * (grid[1] - grid[0])
                outputs = events.time[(events.comparator == k) & (events.rises == rises)]
                if outputs.size == 0:
                    continue
                if record.periodic:
                    period = record.samples / record.rate
                    outputs = np.mod(outputs, period)
                    outputs = np.concatenate([outputs, outputs + period])
                outputs = np.sort(outputs)
                index = np.searchsorted(outputs, inputs)
                keep = index < outputs.size
                if np.any(keep):
                    found[rises][k] = float(np.mean(outputs[index[keep]] - inputs[keep]))
        return found[True], found[False]


def full_scale_sine(comparators, samples, cycles, tone=0.0, tone_cycles=0, fraction=1.0):
    """The sine bench's full scale, one LSB below the first transition to one LSB above the last, or a fraction of it."""
    levels = comparators.thresholds
    lsb = comparators.lsb
    return Sine(samples=samples, cycles=cycles, centre=(levels[0] + levels[-1]) / 2,
                amplitude=fraction * (2 ** BITS) / 2 * lsb, tone=tone, tone_cycles=tone_cycles)


def coherent_cycles(samples, fraction):
    """The odd cycle count nearest fraction * samples that shares no factor with samples."""
    target = int(round(fraction * samples))
    for offset in range(samples):
        for cycles in (target - offset, target + offset):
            if 0 < cycles < samples / 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise RecordError(f"no coherent cycle count near {fraction} of {samples}")
