"""Tests of the pole fit"""

import math

import numpy as np
import pytest

from pucsen import polefit


def response_of(freq, poles, zeros, gain=1e3):
    s = 2j * math.pi * freq
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * math.pi * pole))
    return value


@pytest.mark.parametrize("first, second", [(1e5, 2e8), (3e6, 1.5e7)])
def test_leading_poles_are_found(first, second):
    freq = np.logspace(3, 9.5, 300)
    response = response_of(freq, [first, second, 3e9], [5e8, 6e9])
    poles, error = polefit.leading_poles(freq, response)
    assert poles == pytest.approx([first, second], rel=1e-3)
    assert error < 1e-6


def test_doublet_is_passed_over():
    freq = np.logspace(3, 9.5, 300)
    response = response_of(freq, [1e4, 7e6, 2e8], [7.5e6, 5e9])
    poles, _ = polefit.leading_poles(freq, response)
    assert poles == pytest.approx([1e4, 2e8], rel=1e-3)


def test_too_few_points_fail():
    with pytest.raises(polefit.FitError):
        polefit.leading_poles([1e3, 1e4], [1.0, 0.5])
