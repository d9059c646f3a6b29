import numpy as np
import pytest

from dietune import measure, post


def write_ac(folder, f0=1.0e6, q=1.0, flip_lp=False):
    freq = np.logspace(4, 7, 181)
    h = measure.ideal(freq, f0, q)
    if flip_lp:
        h["lp"] = -h["lp"]
    columns = []
    for name in post.OUTPUTS:
        columns += [freq, h[name].real, h[name].imag]
    np.savetxt(folder / "ac.txt", np.column_stack(columns))


def test_ac_of_ideal_response(tmp_path):
    write_ac(tmp_path, 0.93e6, 1.1)
    figures = post.ac(tmp_path)
    assert figures["shape_error_pct"] == pytest.approx(0, abs=0.5)
    assert figures["f0_khz"] == pytest.approx(930, rel=2e-3)
    assert figures["q"] == pytest.approx(1.1, rel=1e-2)
    assert figures["sign_errors"] == 0


def test_ac_with_flipped_low_pass(tmp_path):
    write_ac(tmp_path, flip_lp=True)
    figures = post.ac(tmp_path)
    assert figures["shape_error_pct"] > 150
    assert figures["sign_errors"] >= 1


def test_ac_without_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.ac(tmp_path)


def tone(t, amplitude, frequency=1e6):
    return amplitude * np.sin(2 * np.pi * frequency * t)


def write_tran(folder, amplitudes, idle_ua=900.0, small_signal=(1.0, 1.0, 1.0, 1.0)):
    t = np.linspace(0, 40e-6, 8001)
    on = t >= 25e-6
    supply = np.full_like(t, -idle_ua * 1e-6)
    rows = [t, supply]
    for amplitude in amplitudes:
        rows += [t, np.where(on, tone(t, amplitude), 0.0)]
    np.savetxt(folder / "tran.txt", np.column_stack(rows))
    columns = []
    for gain in small_signal:
        columns += [1e6, 0.0, -gain]
    np.savetxt(folder / "tran_ac.txt", np.array([columns]))


@pytest.mark.parametrize("spoiled", [0, 3])
def test_tran_picks_the_worst_tone(tmp_path, spoiled):
    amplitudes = [5e-6, 5e-6, 5e-6, 5e-6]
    amplitudes[spoiled] = 5e-6 * 10 ** (-1.5 / 20)
    amplitudes[3 - spoiled] = 5e-6 * 10 ** (0.5 / 20)
    write_tran(tmp_path, amplitudes)
    figures = post.tran(tmp_path)
    assert figures["tone_error_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(900, rel=1e-6)


@pytest.mark.parametrize("spoiled", [0, 3])
def test_startup_against_the_small_signal_response(tmp_path, spoiled):
    gains = [1.1, 0.9, 1.0, 1.05]
    amplitudes = [5e-6 * gain for gain in gains]
    amplitudes[spoiled] *= 10 ** (-2 / 20)
    amplitudes[3 - spoiled] *= 10 ** (0.5 / 20)
    write_tran(tmp_path, amplitudes, small_signal=gains)
    figures = post.tran(tmp_path)
    assert figures["startup_error_db"] == pytest.approx(2.0, abs=0.01)
    assert figures[f"{post.OUTPUTS[[0, 1, 2, 4][spoiled]]}_startup_db"] == pytest.approx(-2.0, abs=0.01)


def test_tran_without_its_small_signal_record_fails(tmp_path):
    write_tran(tmp_path, [5e-6] * 4)
    (tmp_path / "tran_ac.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        post.tran(tmp_path)


def test_tran_with_a_short_record_fails(tmp_path):
    t = np.linspace(0, 26e-6, 500)
    np.savetxt(tmp_path / "tran.txt", np.column_stack([t, t * 0] * 5))
    with pytest.raises(measure.MeasurementError):
        post.tran(tmp_path)


def write_step(folder, ring):
    t = np.linspace(0, 12e-6, 12001)
    after = t >= 2e-6
    response = np.where(after, 1e-6 * np.exp(-(t - 2e-6) / 0.3e-6) * np.sin(2 * np.pi * 2e6 * (t - 2e-6)), 0.0)
    response += 20e-9 * after + ring * np.sin(2 * np.pi * 2e6 * t) * (t >= 9e-6)
    np.savetxt(folder / "step.txt", np.column_stack([t, response]))


def test_step_ignores_a_settled_shift(tmp_path):
    write_step(tmp_path, 0.0)
    figures = post.step(tmp_path)
    assert figures["ring_pct"] < 1e-3
    assert figures["settled_shift_na"] == pytest.approx(20, rel=1e-2)


def test_step_sees_a_lasting_ring(tmp_path):
    write_step(tmp_path, 50e-9)
    first = post.step(tmp_path)["first_swing_ua"]
    assert post.step(tmp_path)["ring_pct"] == pytest.approx(100 * 0.05 / first, rel=1e-2)


def test_drift_of_known_responses(tmp_path):
    freq = np.logspace(5, 7, 121)
    for temperature, f0 in ((0, 1.1e6), (70, 0.88e6)):
        bp = measure.ideal(freq, f0, 1.0)["bp"]
        np.savetxt(tmp_path / f"drift_{temperature}.txt", np.column_stack([freq, bp.real, bp.imag]))
    assert post.drift(tmp_path)["f0_drift_pct"] == pytest.approx(20, rel=5e-3)


def test_unknown_bench_is_refused():
    assert post.main(["nothing"]) == 2
