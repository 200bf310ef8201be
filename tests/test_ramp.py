import numpy as np
import pytest

from clotiq import ramp


def test_clean_ramp():
    codes = np.repeat(np.arange(16), 16)
    assert ramp.codes_present(codes) == 16
    assert ramp.code_errors(codes) == 0


def test_step_down_and_skip_each_count():
    codes = [0, 0, 1, 2, 1, 2, 4, 4, 5]
    assert ramp.code_errors(codes) == 2
    assert ramp.codes_present(codes) == 5


def test_sparkle_counts_twice():
    codes = [7, 7, 15, 8, 8]
    assert ramp.code_errors(codes) == 2


def test_binary_codes_lsb_first():
    bits = np.array([[1.8, 0.0, 1.8], [0.0, 1.8, 1.8], [0.0, 0.0, 1.8], [0.0, 0.0, 1.8]])
    assert list(ramp.binary_codes(bits, 0.9)) == [1, 2, 15]


def test_binary_codes_swapped_order_differs():
    bits = np.array([[1.8], [0.0], [0.0], [0.0]])
    assert ramp.binary_codes(bits, 0.9)[0] == 1
    assert ramp.binary_codes(bits[::-1], 0.9)[0] == 8
