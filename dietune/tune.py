"""The tune bench: the self-calibrating f0 loop from reset to lock, the filter at the code held,
the clock's tones at the outputs in tune mode, and the code that reaches the DAC without vddd."""

import math
import sys

import numpy as np

from . import benches, measure, trim
from .measure import MeasurementError

CODE_BITS = 9
FRAME = 1e-6
# the probe alternates every frame, so every tone of the loop lies on a multiple of half the frame rate
TONE_SPACING = 0.5 / FRAME
HOLD_AFTER_LOCK = 20e-6


def decided(levels, supply, low=0.2, high=0.8):
    """Logic levels as 0 or 1, with a mask of the points where every line is decided."""
    levels = np.asarray(levels, dtype=float)
    ones = levels > high * supply
    zeros = levels < low * supply
    return ones.astype(int), np.all(ones | zeros, axis=0)


def codes(bits, supply):
    """The code at every point of a record of the code lines (least significant first), and the
    mask of the points where no line is between levels."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    if bits.shape[0] != CODE_BITS:
        raise MeasurementError(f"{bits.shape[0]} code lines, {CODE_BITS} expected")
    ones, settled = decided(bits, supply)
    weights = 2 ** np.arange(CODE_BITS)
    return weights @ ones, settled


def lock_figures(time, bits, locked, supply, hold=HOLD_AFTER_LOCK):
    """Lock time, the code's span from the first assertion of locked to the end, and the last code."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record does not rise in time")
    values, settled = codes(bits, supply)
    flag = np.asarray(locked, dtype=float) > 0.5 * supply
    if not flag.any():
        raise MeasurementError("locked was never asserted")
    first = int(np.argmax(flag))
    if time[-1] - time[first] < hold:
        raise MeasurementError(f"the record ends {1e6 * (time[-1] - time[first]):.1f} us after lock, "
                               f"{1e6 * hold:.0f} us needed")
    after = settled & (np.arange(len(time)) >= first)
    if not after.any():
        raise MeasurementError("no settled code after lock")
    held = values[after]
    last = np.flatnonzero(settled)[-1]
    return {"lock_time_us": 1e6 * time[first], "code_span": int(held.max() - held.min()),
            "code_low": int(held.min()), "code_high": int(held.max()), "code": int(values[last]),
            "locked_at_end": int(flag[-1])}


def largest_tone(time, values, spacing, window, points_per_period=256):
    """Largest tone on a multiple of spacing, DC excluded, over the last window of the record,
    which must be a whole number of periods of spacing; returns its amplitude and frequency."""
    periods = window * spacing
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"a window of {window:g} s is not a whole number of {1 / spacing:g} s periods")
    periods = round(periods)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("transient record not rising in time, or not finite")
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasurementError("the record is shorter than the window")
    count = points_per_period * periods
    grid = time[-1] - window + window * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values))) / count * 2
    tones = spectrum[periods::periods]
    index = int(np.argmax(tones))
    return float(tones[index]), spacing * (index + 1)


def code_of_levels(levels, supply):
    """The code that a set of code lines (least significant first) carries at one point."""
    ones, settled = decided(np.asarray(levels, dtype=float)[:, None], supply)
    if not settled[0]:
        raise MeasurementError("a code line sits between levels")
    return int((2 ** np.arange(len(levels))) @ ones[:, 0])
