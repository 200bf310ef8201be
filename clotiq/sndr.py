"""SNDR of a coherent sine record, from the converter's output codes."""

import math

import numpy as np

from .records import RecordError

BITS = 4


def rising_edges(time, level, threshold):
    """Times at which a level crosses threshold going up, interpolated between points."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    above = level > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_instants(clock_edges, count, period, phase=0.5):
    """Read instants at `phase` of each of the last `count` whole clock periods."""
    edges = np.asarray(clock_edges, dtype=float)
    if edges.size < count + 1:
        raise RecordError(f"{edges.size} clock edges, {count + 1} needed for {count} samples")
    edges = edges[-(count + 1):]
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.05 * period):
        raise RecordError(f"clock periods from {spacing.min():.4g} to {spacing.max():.4g} s, {period:.4g} s expected")
    return edges[:-1] + phase * period


def settled_bits(time, levels, instants, swing, guard):
    """Logic level of every bit at every instant.

    Each bit must stay in the same outer quarter of its swing from guard
    before the instant to guard after it, or the code is still changing
    there and the record is refused.
    """
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants[0] - guard < time[0] or instants[-1] + guard > time[-1]:
        raise RecordError("read instants run past the ends of the record")

    first = np.searchsorted(time, instants - guard, side="left")
    last = np.searchsorted(time, instants + guard, side="right")
    bits = []
    for number, level in enumerate(levels):
        level = np.asarray(level, dtype=float)
        before = np.interp(instants - guard, time, level)
        after = np.interp(instants + guard, time, level)
        values = []
        for sample, instant in enumerate(instants):
            window = np.concatenate([[before[sample], after[sample]], level[first[sample]:last[sample]]])
            lowest, highest = window.min(), window.max()
            if lowest > 0.75 * swing:
                values.append(1)
            elif highest < 0.25 * swing:
                values.append(0)
            else:
                raise RecordError(f"bit {number} is not settled within {guard:.3g} s of {instant:.6g} s")
        bits.append(values)
    return np.array(bits, dtype=int)


def strongest_bin(values):
    """The bin below Nyquist, DC left out, that holds the most power."""
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    return int(np.argmax(power[1:]) + 1)


def sndr_db(codes, cycles):
    """SNDR of a coherent record of codes holding `cycles` whole periods of a sine.

    Codes become values in LSB about mid-scale, the mean is removed, and the
    power in the signal's own bin (no window) is compared with the power in
    every other bin.
    """
    codes = np.asarray(codes)
    count = codes.size
    if count < 8 or not 0 < cycles < count / 2:
        raise RecordError(f"{cycles} cycles in {count} samples is not a record to take an SNDR from")
    if math.gcd(cycles, count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples repeat the same input phases")
    if np.any((codes < 0) | (codes > 2**BITS - 1) | (codes != np.round(codes))):
        raise RecordError("codes outside 0 to 15")

    values = codes - (2**BITS - 1) / 2
    values = values - values.mean()
    power = np.abs(np.fft.fft(values)) ** 2 / count**2
    signal = power[cycles] + power[count - cycles]
    other = power.sum() - power[0] - signal
    if signal <= 0 or other <= 0:
        raise RecordError("no power in the signal bin or none outside it")
    return 10 * math.log10(signal / other)
