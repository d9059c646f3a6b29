import math

import numpy as np
import pytest

from dietune import curves


def test_flat_density_integrates_over_the_band():
    freq = np.logspace(3, 7, 81)
    cumulative = curves.cumulative_noise(freq, np.full_like(freq, 2e-12))
    assert cumulative[0] == 0
    assert cumulative[-1] == pytest.approx(2e-12 * math.sqrt(freq[-1] - freq[0]), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    freq = np.logspace(3, 6, 61)
    density = 50e-12 * np.sqrt(1e3 / freq)
    cumulative = curves.cumulative_noise(freq, density)
    assert cumulative[-1] == pytest.approx(50e-12 * math.sqrt(1e3 * math.log(1e3)), rel=1e-9)


def test_code_levels_are_the_bits_from_the_lowest():
    assert curves.code_levels(88) == [0, 0, 0, 1, 1, 0, 1, 0, 0]
    assert curves.code_levels(511) == [1] * 9


@pytest.mark.parametrize("tau", [0.2e-6, 1e-6])
def test_settling_of_a_decaying_disturbance(tau):
    frequency, step = 1e6, 10e-6
    time = np.arange(0, 30e-6, 2e-9)
    tone = np.sin(2 * math.pi * frequency * time)
    disturbance = np.where(time >= step, 0.5 * np.exp(-(time - step) / tau), 0.0)
    amplitude, settle = curves.settling(time, tone * (1 + disturbance), frequency, step, time[-1])
    assert amplitude == pytest.approx(1, rel=1e-3)
    # the envelope crosses 1% at tau ln 50, and the last excursion lies within half a period before it
    assert tau * math.log(50) - 0.5 / frequency <= settle <= tau * math.log(50)


def test_a_steady_tone_has_settled():
    time = np.arange(0, 20e-6, 5e-9)
    _, settle = curves.settling(time, 3 * np.sin(2 * math.pi * 1e6 * time) + 0.2, 1e6, 5e-6, time[-1])
    assert settle == 0


def test_the_harmonics_of_a_steady_output_are_not_a_departure():
    time = np.arange(0, 20e-6, 5e-9)
    phase = 2 * math.pi * 1e6 * time
    _, settle = curves.settling(time, np.sin(phase) + 0.03 * np.sin(3 * phase), 1e6, 5e-6, time[-1])
    assert settle == 0
