"""Error model of the converter: fifteen thresholds on a moving rail, sampled with skew and noise.

Comparator k decides at sample n on

    vin(t_n - tau_k) + e_kn  >  T_k + g_k * dvrail(t_n - tau_k)

where T_k is its static transition on the regulated rail, g_k its slope
against vrail, e_kn its input-referred noise (Gaussian, sigma_k) and tau_k
its aperture offset. The offset depends on the direction and slope s at
which the input crosses T_k,

    tau_k(s) = tau_ref,k * (s / s_ref) ** -alpha_k,

with alpha_k from offsets measured at two slopes. The rail moves with the
bank's static current I(vin) through the rail impedance above DC (the DC
part is already in T_k) and with the avdd tone through avdd-to-vrail:

    dvrail = IFFT[-(Z(f) - Z(0)) * FFT[I(vin)]] + a * |H(f_tone)| sin(2 pi f_tone t + arg H).

The thermometer code goes through the encoder's majority vote, 1-of-n and
OR tree, as in the RTL.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .records import RecordError

COMPARATORS = 15
BITS = 4
RATE = 250e6


@dataclass
class Comparators:
    thresholds: np.ndarray          # V
    rail_slope: np.ndarray          # V per V of vrail
    rising: np.ndarray              # s, aperture offset at the reference slope
    falling: np.ndarray             # s
    reference_slope: float          # V/s
    rising_exponent: np.ndarray     # alpha, rising
    falling_exponent: np.ndarray    # alpha, falling
    noise: np.ndarray               # V rms, input-referred (estimate)
    supply_slope: np.ndarray = None         # V per V of avdd, DC (kept, not used in records)
    temperature_slope: np.ndarray = None    # V/K (kept, not used in records)

    def __post_init__(self):
        for name in ("thresholds", "rail_slope", "rising", "falling", "rising_exponent",
                     "falling_exponent", "noise"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (COMPARATORS,) or not np.all(np.isfinite(value)):
                raise RecordError(f"comparator parameter {name} must be {COMPARATORS} finite numbers")
            setattr(self, name, value)
        if np.any(self.noise < 0):
            raise RecordError("negative noise")
        if not self.reference_slope > 0:
            raise RecordError("the aperture offsets need a positive reference slope")

    @property
    def lsb(self):
        return (self.thresholds[-1] - self.thresholds[0]) / (COMPARATORS - 1)

    def delays(self, slope, rising):
        """Aperture offsets at input slopes `slope` (V/s, one per comparator)."""
        ratio = np.maximum(np.abs(slope), 1e-3 * self.reference_slope) / self.reference_slope
        if rising:
            return self.rising * ratio ** -self.rising_exponent
        return self.falling * ratio ** -self.falling_exponent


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
    skew: bool = True       # aperture offsets; off: none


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

    def crossing_slope(self, level):
        """Slope at which the sine crosses each level (zero where it never does)."""
        reach = np.clip(self.amplitude ** 2 - (np.asarray(level) - self.centre) ** 2, 0, None)
        return 2 * np.pi * self.frequency * np.sqrt(reach)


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
    oversampling: int = 1
    tone: float = 0.0

    def __post_init__(self):
        if self.samples < 2 or not self.step > 0:
            raise RecordError("a ramp needs two samples and a rising step")

    @property
    def rising_slope(self):
        return self.step * self.rate

    def value(self, time):
        return self.start + self.rising_slope * np.asarray(time)

    def slope(self, time):
        return np.full(np.shape(time), self.rising_slope)

    def crossing_slope(self, level):
        return np.full(np.shape(level), self.rising_slope)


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
        if not self.errors.ripple or isinstance(record, Ramp):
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

    def decisions(self, record):
        """Thermometer bits[comparator, sample] for one record."""
        comparators = self.comparators
        levels = self.thresholds()
        instants = np.arange(record.samples) / record.rate
        period = record.samples / record.rate
        rail_time, deviation = self.rail_deviation(record)

        if self.errors.skew:
            slope = record.crossing_slope(levels)
            rising = comparators.delays(slope, True)
            falling = comparators.delays(slope, False)
        else:
            rising = falling = np.zeros(COMPARATORS)
        rng = np.random.default_rng(self.seed)

        bits = np.zeros((COMPARATORS, record.samples), bool)
        for k in range(COMPARATORS):
            # the direction is the input's at the instant the rising offset points to
            up = record.slope(instants - rising[k]) >= 0
            decide = instants - np.where(up, rising[k], falling[k])
            shift = comparators.rail_slope[k] * np.interp(np.mod(decide, period), rail_time, deviation,
                                                          period=period)
            vin = record.value(decide)
            if self.errors.noise:
                vin = vin + rng.normal(0.0, comparators.noise[k], record.samples)
            bits[k] = vin > levels[k] + shift
        return bits

    def codes(self, record):
        return encode(self.decisions(record))


def full_scale_sine(comparators, samples, cycles, tone=0.0, tone_cycles=0):
    """The sine bench's full scale: one LSB below the first transition to one LSB above the last."""
    levels = comparators.thresholds
    lsb = comparators.lsb
    return Sine(samples=samples, cycles=cycles, centre=(levels[0] + levels[-1]) / 2,
                amplitude=(2 ** BITS) / 2 * lsb, tone=tone, tone_cycles=tone_cycles)


def coherent_cycles(samples, fraction):
    """The odd cycle count nearest fraction * samples that shares no factor with samples."""
    target = int(round(fraction * samples))
    for offset in range(samples):
        for cycles in (target - offset, target + offset):
            if 0 < cycles < samples / 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise RecordError(f"no coherent cycle count near {fraction} of {samples}")
