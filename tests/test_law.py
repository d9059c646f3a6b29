import numpy as np
import pytest

from dietune import law

HALF = (1.5e-6, 0.038)
BIASES = np.array([0.11e-6, 0.5e-6, 1e-6, 3e-6, 10e-6, 20e-6, 40e-6, 58e-6])


def test_each_half_carries_its_bias_at_rest():
    assert law.half_current(0.0, 10e-6, *HALF) == pytest.approx(10e-6, rel=1e-12)
    assert law.terminal_current(0.0, 10e-6, HALF, HALF) == pytest.approx(0.0, abs=1e-18)


def test_resistance_is_the_slope_of_the_large_signal_law():
    step = 1e-6
    for bias in BIASES:
        slope = (law.terminal_current(step, bias, HALF, (2e-6, 0.036))
                 - law.terminal_current(-step, bias, HALF, (2e-6, 0.036))) / (2 * step)
        assert 1 / slope == pytest.approx(law.resistance(bias, HALF, (2e-6, 0.036)), rel=1e-6)


def test_resistance_falls_as_the_inverse_root_in_strong_inversion_and_the_inverse_in_weak():
    weak = law.resistance(np.array([1e-10, 2e-10]), HALF, HALF)
    strong = law.resistance(np.array([1e-3, 4e-3]), HALF, HALF)
    assert weak[0] / weak[1] == pytest.approx(2.0, rel=5e-3)
    assert strong[0] / strong[1] == pytest.approx(2.0, rel=0.05)


def test_fit_recovers_a_synthetic_table():
    i_spec, slope_vt, worst = law.fit_resistance(BIASES, law.resistance(BIASES, HALF, HALF))
    assert i_spec == pytest.approx(HALF[0], rel=1e-6)
    assert slope_vt == pytest.approx(HALF[1], rel=1e-6)
    assert worst < 1e-9


def test_fit_of_a_table_off_by_a_factor_of_two_does_not_return_the_true_law():
    i_spec, slope_vt, _ = law.fit_resistance(BIASES, 2 * law.resistance(BIASES, HALF, HALF))
    fitted = law.resistance(BIASES, (i_spec, slope_vt), (i_spec, slope_vt))
    truth = law.resistance(BIASES, HALF, HALF)
    assert np.all(fitted / truth == pytest.approx(2.0, rel=1e-6))


def test_sweep_fit_tells_the_halves_apart():
    voltages = np.linspace(-0.3, 0.3, 61)
    n_half, p_half = (1.2e-6, 0.040), (2.0e-6, 0.036)
    currents = law.terminal_current(voltages, 10e-6, n_half, p_half)
    fitted_n, fitted_p, worst = law.fit_sweep(voltages, currents, 10e-6, HALF)
    assert fitted_n == pytest.approx(n_half, rel=1e-6)
    assert fitted_p == pytest.approx(p_half, rel=1e-6)
    assert worst < 1e-9


@pytest.mark.parametrize("biases, values", [
    ([], []),
    ([1e-6, 2e-6], [1e4, 5e3]),
    ([1e-6, 2e-6, 3e-6], [1e4, float("nan"), 3e3]),
    ([1e-6, 2e-6, 3e-6], [1e4, 5e3]),
    ([1e-6, -2e-6, 3e-6], [1e4, 5e3, 3e3]),
])
def test_missing_or_garbled_tables_fail(biases, values):
    with pytest.raises(law.FitError):
        law.fit_resistance(biases, values)


def test_relative_error_of_a_missing_reference_fails():
    with pytest.raises(law.FitError):
        law.relative_error(1.0, 0.0)
    with pytest.raises(law.FitError):
        law.relative_error(float("nan"), 1.0)
