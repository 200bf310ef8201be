"""Conversion figures of a rising ramp, one code per clock."""

import numpy as np


def codes_present(codes):
    return int(np.unique(np.asarray(codes, dtype=int)).size)


def code_errors(codes):
    """Samples that step down, or up by more than one code, from the sample before."""
    steps = np.diff(np.asarray(codes, dtype=int))
    return int(np.count_nonzero((steps < 0) | (steps > 1)))


def binary_codes(bits, threshold):
    """Codes from output bit levels, least significant bit first."""
    bits = np.asarray(bits, dtype=float)
    weights = 2 ** np.arange(bits.shape[0])
    return ((bits > threshold).astype(int) * weights[:, None]).sum(axis=0)
