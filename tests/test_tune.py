import math

import numpy as np
import pytest

from dietune import tune
from dietune.measure import MeasurementError

SUPPLY = 1.2


def lines(code, count=1):
    return np.array([[SUPPLY * ((code >> bit) & 1)] * count for bit in range(tune.CODE_BITS)])


def test_code_lines_read_least_significant_first():
    values, settled = tune.codes(lines(341), SUPPLY)
    assert values[0] == 341 and settled[0]
    assert tune.code_of_levels(lines(6)[:, 0], SUPPLY) == 6


def test_a_line_between_levels_is_not_settled():
    record = lines(5, 3)
    record[1, 1] = 0.5 * SUPPLY
    _, settled = tune.codes(record, SUPPLY)
    assert list(settled) == [True, False, True]
    with pytest.raises(MeasurementError):
        tune.code_of_levels(record[:, 1], SUPPLY)


def test_wrong_number_of_code_lines_fails():
    with pytest.raises(MeasurementError):
        tune.codes(lines(3)[:8], SUPPLY)


def record(sequence, lock_index, step=1e-6):
    time = step * np.arange(len(sequence))
    bits = np.hstack([lines(code) for code in sequence])
    locked = np.where(np.arange(len(sequence)) >= lock_index, SUPPLY, 0.0)
    return time, bits, locked


@pytest.mark.parametrize("late", [[87, 88, 87, 87], [88, 87, 88, 88]])
def test_lock_figures_span_and_time(late):
    sequence = [256, 128, 64, 96, 80, 88, 84, 86, 87] + late * 6
    time, bits, locked = record(sequence, 9)
    figures = tune.lock_figures(time, bits, locked, SUPPLY)
    assert figures["lock_time_us"] == pytest.approx(9.0)
    assert figures["code_span"] == 1
    assert (figures["code_low"], figures["code_high"]) == (87, 88)
    assert figures["code"] == late[-1]


def test_lock_never_asserted_or_too_short_fails():
    sequence = [256, 128] + [87] * 30
    time, bits, locked = record(sequence, 40)
    with pytest.raises(MeasurementError):
        tune.lock_figures(time, bits, locked, SUPPLY)
    time, bits, locked = record(sequence, 20)
    with pytest.raises(MeasurementError):
        tune.lock_figures(time, bits, locked, SUPPLY)


def test_a_loop_that_never_locks_reports_where_its_code_wandered():
    sequence = [256, 128] + [126, 127, 128, 127] * 10
    time, bits, locked = record(sequence, 99)
    with pytest.raises(MeasurementError, match="codes 126 to 128 over its last 20 us"):
        tune.lock_figures(time, bits, locked, SUPPLY)


@pytest.mark.parametrize("first, second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_largest_tone_finds_the_larger_of_two(first, second):
    time = np.arange(0, 8e-6, 1e-9)
    values = first * np.sin(2 * math.pi * 1e6 * time) + second * np.cos(2 * math.pi * 16e6 * time) + 1e-6
    amplitude, frequency = tune.largest_tone(time, values, 0.5e6, 4e-6)
    assert amplitude == pytest.approx(max(first, second), rel=1e-2)
    assert frequency == (1e6 if first > second else 16e6)


def test_a_window_of_broken_periods_fails():
    time = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(MeasurementError):
        tune.largest_tone(time, np.zeros_like(time), 0.5e6, 3.3e-6)
    with pytest.raises(MeasurementError):
        tune.largest_tone(time, np.zeros_like(time), 0.5e6, 10e-6)


def pwl_points(line):
    values = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(line, time):
    times, levels = pwl_points(line)
    return float(np.interp(time, times, levels))


@pytest.mark.parametrize("code", [87, 422])
def test_frame_lines_follow_the_frame(code):
    lines = {line.split("[")[0].split("_", 1)[1]: line for line in tune.frame_lines(code, SUPPLY, 4e-6)}
    for bit in range(tune.CODE_BITS):
        assert level_at(lines[f"code{bit}"], 3e-6) == SUPPLY * ((code >> bit) & 1)
    step = tune.CLOCK_PERIOD
    for frame in range(4):
        start = frame * tune.FRAME
        assert level_at(lines["reset_m"], start + 5.5 * step) == SUPPLY
        assert level_at(lines["reset_m"], start + 6.5 * step) == 0
        assert level_at(lines["integrate"], start + 5.5 * step) == 0
        assert level_at(lines["integrate"], start + 6.5 * step) == SUPPLY
        assert level_at(lines["integrate"], start + 13.5 * step) == SUPPLY
        assert level_at(lines["integrate"], start + 14.5 * step) == 0
        assert level_at(lines["strobe"], start + 14.5 * step) == SUPPLY
        assert level_at(lines["strobe"], start + 15.5 * step) == 0
        assert level_at(lines["probe"], start + 8 * step) == SUPPLY * (frame % 2)


def test_clock_line_runs_at_16_mhz():
    times, levels = pwl_points(tune.clock_line(SUPPLY, 1e-6))
    rises = times[1:][(np.diff(levels) > 0)]
    assert len(rises) == 16
    assert np.allclose(np.diff(rises), tune.CLOCK_PERIOD)
