"""Code widths, DNL and INL by the histogram method, endpoint fit."""

from dataclasses import dataclass

import numpy as np

from .records import RecordError


@dataclass
class Linearity:
    counts: np.ndarray        # samples in each code, 0 to top
    lsb: float                # volts, endpoint fit
    transitions: np.ndarray   # volts, transitions 1 to top
    dnl: np.ndarray           # LSB, inner codes 1 to top - 1
    inl: np.ndarray           # LSB, transitions 1 to top

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def uniform_step(vin, tolerance=0.01):
    """Signed step of a uniformly spaced input record; raises if it is not uniform."""
    vin = np.asarray(vin, dtype=float)
    if vin.size < 3:
        raise RecordError(f"{vin.size} samples is no sweep")
    steps = np.diff(vin)
    step = float(np.median(steps))
    if step == 0 or np.any(np.abs(steps - step) > tolerance * abs(step)):
        raise RecordError("input samples are not uniformly spaced")
    return step


def from_histogram(vin, codes, bits=4, end_samples=2):
    """Histogram of a uniformly spaced record, rising or falling.

    The record must start below the first transition and end above the last
    one, with at least `end_samples` samples in each end code, so a record cut
    short fails instead of giving a narrow end code.
    """
    top = 2**bits - 1
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.shape != codes.shape:
        raise RecordError(f"{vin.size} inputs against {codes.size} codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > top:
        raise RecordError(f"codes outside 0 to {top}")
    codes = codes.astype(int)

    step = uniform_step(vin)
    if step < 0:
        vin, codes, step = vin[::-1], codes[::-1], -step

    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] < end_samples or counts[top] < end_samples:
        raise RecordError(f"end codes hold {counts[0]} and {counts[top]} samples, "
                          f"at least {end_samples} each needed: the record does not span the range")

    inner = counts[1:top]
    lsb = step * inner.sum() / (top - 1)
    if lsb <= 0:
        raise RecordError("no samples between the end transitions")

    # sample k stands for the interval centred on it
    edges = vin[0] - step / 2 + step * np.cumsum(counts)[:top]
    inl = (edges - edges[0]) / lsb - np.arange(top)
    dnl = inner * step / lsb - 1
    return Linearity(counts=counts, lsb=lsb, transitions=edges, dnl=dnl, inl=inl)


def thermometer_codes(levels, threshold):
    """Codes from comparator outputs: the count of outputs above threshold."""
    levels = np.asarray(levels, dtype=float)
    return (levels > threshold).sum(axis=0)


def crossings(vin, level, threshold):
    """Input at which one rising output first crosses threshold, interpolated."""
    vin = np.asarray(vin, dtype=float)
    level = np.asarray(level, dtype=float)
    if uniform_step(vin) < 0:
        vin, level = vin[::-1], level[::-1]
    above = level > threshold
    if above[0] or not above[-1]:
        raise RecordError("output does not cross from low to high inside the sweep")
    index = int(np.argmax(above))
    low, high = level[index - 1], level[index]
    return float(vin[index - 1] + (threshold - low) / (high - low) * (vin[index] - vin[index - 1]))


def from_sine_histogram(codes, bits=4):
    """Transitions, DNL and INL from the code density of a sine that overdrives both ends.

    A sine spends a share acos(-x)/pi of its samples below level x (in units
    of its amplitude), so transition k sits at -cos(pi * C_k / N), where C_k
    is the count of samples below code k. The LSB is the endpoint fit.
    """
    top = 2**bits - 1
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16 * (top + 1):
        raise RecordError(f"{codes.size} samples is too short a record for a code density")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > top:
        raise RecordError(f"codes outside 0 to {top}")
    counts = np.bincount(codes.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise RecordError("the sine does not reach both end codes")

    below = np.cumsum(counts)[:top]
    edges = -np.cos(np.pi * below / codes.size)
    lsb = (edges[-1] - edges[0]) / (top - 1)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(top)
    return Linearity(counts=counts, lsb=lsb, transitions=edges, dnl=dnl, inl=inl)
