import math
from pathlib import Path

import numpy as np
import pytest

from dietune import measure

CASES = Path(__file__).parent / "cases"


def sweep(f0=1.0e6, q=1.0, points=60):
    freq = np.logspace(4, 7, 3 * points + 1)
    return freq, measure.ideal(freq, f0, q)


def test_ideal_outputs_at_f0():
    h = measure.ideal(np.array([1.0e6]), 1.0e6, 1.0)
    assert h["bp"][0] == pytest.approx(1.0)
    assert h["lp"][0] == pytest.approx(-1j)
    assert h["hp"][0] == pytest.approx(1j)
    assert abs(h["bs"][0]) == pytest.approx(0.0, abs=1e-12)
    assert h["ap"][0] == pytest.approx(-1.0)


@pytest.mark.parametrize("f0", [0.55e6, 1.0e6, 1.93e6])
def test_zero_phase_frequency_of_known_response(f0):
    freq, h = sweep(f0)
    assert measure.zero_phase_frequency(freq, h["bp"]) == pytest.approx(f0, rel=2e-3)


def test_zero_phase_frequency_is_not_off_by_two():
    freq, h = sweep(1.0e6)
    found = measure.zero_phase_frequency(freq, h["bp"])
    assert abs(found / 2e6 - 1) > 0.4 and abs(found / 0.5e6 - 1) > 0.4


def test_inverted_band_pass_is_rejected():
    freq, h = sweep()
    with pytest.raises(measure.MeasurementError, match="inverted"):
        measure.zero_phase_frequency(freq, -h["bp"])


def test_band_pass_without_crossing_is_rejected():
    freq, h = sweep(f0=30e6)
    with pytest.raises(measure.MeasurementError, match="never crosses"):
        measure.zero_phase_frequency(freq, h["bp"])


def test_sweep_falling_in_frequency_is_rejected():
    freq, h = sweep()
    with pytest.raises(measure.MeasurementError):
        measure.zero_phase_frequency(freq[::-1], h["bp"][::-1])


@pytest.mark.parametrize("q", [0.6, 1.0, 2.5])
def test_q_from_bandwidth(q):
    freq, h = sweep(1.2e6, q, points=200)
    assert measure.q_from_bandwidth(freq, h["bp"]) == pytest.approx(q, rel=5e-3)


def test_q_edges_outside_sweep_fail():
    freq, h = sweep(1.0e6, 0.2)
    with pytest.raises(measure.MeasurementError):
        measure.q_from_bandwidth(freq[60:120], h["bp"][60:120])


def test_peak_gain():
    freq, h = sweep()
    assert measure.peak_gain_db(0.5 * h["bp"]) == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_shape_error_of_ideal_is_zero():
    freq, h = sweep()
    error, _ = measure.shape_error_pct(freq, h, 1.0e6, 1.0)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_sign_flipped_low_pass_gives_large_shape_error():
    freq, h = sweep()
    flipped = dict(h, lp=-h["lp"], hp=1 - h["bp"] + h["lp"])
    error, worst = measure.shape_error_pct(freq, flipped, 1.0e6, 1.0)
    assert error > 150
    assert measure.check_signs(freq, flipped)


@pytest.mark.parametrize("order", [("lp", "ap"), ("ap", "lp")])
def test_shape_error_picks_the_worst_output(order):
    freq, h = sweep()
    spoiled = dict(h)
    spoiled[order[0]] = h[order[0]] * 1.05
    spoiled[order[1]] = h[order[1]] * 1.02
    error, worst = measure.shape_error_pct(freq, spoiled, 1.0e6, 1.0)
    assert worst == order[0]
    expected = 5 * np.max(np.abs(h[order[0]][(freq >= 0.25e6) & (freq <= 4e6)]))
    assert error == pytest.approx(expected, rel=1e-6)


def test_signs_of_ideal_pass():
    freq, h = sweep()
    assert measure.check_signs(freq, h) == []


def test_thd_of_known_harmonics():
    t = np.linspace(0, 20e-6, 20001)
    y = 1e-5 * np.sin(2 * np.pi * 200e3 * t) + 3e-8 * np.sin(2 * np.pi * 400e3 * t) + 4e-8 * np.cos(2 * np.pi * 600e3 * t)
    assert measure.thd_pct(t, y, 200e3, 2) == pytest.approx(0.5, rel=1e-3)
    assert measure.tone_amplitude(t, y, 200e3, 2) == pytest.approx(1e-5, rel=1e-4)


def test_thd_record_too_short_fails():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(measure.MeasurementError):
        measure.thd_pct(t, np.sin(2 * np.pi * 200e3 * t), 200e3, 2)


def test_garbled_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "garbled_ac.txt", {"names": ["lp", "bp", "hp", "bs", "ap"], "complex": True})


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", {"names": ["bp"], "complex": True})


def test_wrdata_round_trip(tmp_path):
    freq, h = sweep()
    rows = np.column_stack([freq, h["bp"].real, h["bp"].imag, freq, h["lp"].real, h["lp"].imag])
    np.savetxt(tmp_path / "ac.txt", rows)
    scale, vectors = measure.read_wrdata(tmp_path / "ac.txt", {"names": ["bp", "lp"], "complex": True})
    assert np.allclose(vectors["lp"], h["lp"])
    assert np.allclose(scale, freq)


def test_crossing_far_outside_the_pass_band_is_ignored():
    # a lag that grows with frequency turns the phase through zero again near 4 MHz
    freq, h = sweep(1.0e6)
    lagged = h["bp"] * np.exp(-1j * 2.2 * (freq / 1e6) ** 0.5 * (freq > 2.5e6))
    assert measure.zero_phase_frequency(freq, lagged) == pytest.approx(1.0e6, rel=2e-3)


def test_repeated_times_are_dropped_only_when_asked(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1\n1e-9 2\n1e-9 2.5\n2e-9 3\n")
    with pytest.raises(measure.MeasurementError, match="scale does not rise"):
        measure.read_wrdata(path, {"names": ["x"]})
    time, vectors = measure.read_wrdata(path, {"names": ["x"], "drop_repeats": True})
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(vectors["x"]) == [1, 2, 3]
