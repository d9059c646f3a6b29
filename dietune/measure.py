"""Measurements of the biquad's responses: f0, Q, peak gain, shape against the ideal, THD."""

import math

import numpy as np

OUTPUTS = ("lp", "bp", "hp", "bs", "ap")


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file.

    Each vector takes a scale column and one value column, or two (real, imaginary)
    where complex is set. A record of fewer than two rows is refused unless rows names a
    smaller count (a single-frequency ac run). drop_repeats keeps the first of rows printed at
    the same time, for transients whose steps fall below the printed precision. Returns the
    scale and a dict of the named vectors.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    width = 3 if columns.get("complex") else 2
    names = columns["names"]
    if raw.shape[0] < columns.get("rows", 2) or raw.shape[1] != width * len(names):
        raise MeasurementError(f"{path}: {raw.shape[1]} columns, {width * len(names)} expected for {names}")
    if not np.all(np.isfinite(raw)):
        raise MeasurementError(f"{path}: values that are not finite")
    scale = raw[:, 0]
    for i in range(1, len(names)):
        if not np.array_equal(raw[:, width * i], scale):
            raise MeasurementError(f"{path}: vectors on different scales")
    if columns.get("drop_repeats"):
        keep = np.concatenate([[True], np.diff(scale) > 0])
        raw, scale = raw[keep], scale[keep]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale does not rise")
    vectors = {}
    for i, name in enumerate(names):
        if width == 3:
            vectors[name] = raw[:, 3 * i + 1] + 1j * raw[:, 3 * i + 2]
        else:
            vectors[name] = raw[:, 2 * i + 1]
    return scale, vectors


def ideal(freq, f0, q):
    """The ideal biquad of unity gain, with the band-pass in phase at f0."""
    s = 1j * np.asarray(freq) / f0
    d = s * s + s / q + 1
    lp = 1 / d
    bp = (s / q) / d
    return {"lp": lp, "bp": bp, "hp": 1 - bp - lp, "bs": 1 - bp, "ap": 1 - 2 * bp}


def _log_crossing(freq, y, index):
    x0, x1 = math.log(freq[index]), math.log(freq[index + 1])
    y0, y1 = y[index], y[index + 1]
    return math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))


def zero_phase_frequency(freq, bp):
    """Frequency where the band-pass phase falls through zero, with the output in phase.

    Only the pass band (within 6 dB of the peak) is searched, because the lag of the
    mirrors can turn the phase through zero again far above f0, where the output is small.
    """
    freq = np.asarray(freq, dtype=float)
    bp = np.asarray(bp)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("band-pass sweep too short or not rising in frequency")
    if not np.all(np.isfinite(bp)):
        raise MeasurementError("band-pass sweep holds values that are not finite")
    imag = bp.imag
    magnitude = np.abs(bp)
    passband = magnitude >= 0.5 * magnitude.max()
    falls = [i for i in range(len(freq) - 1)
             if imag[i] > 0 >= imag[i + 1] and passband[i] and passband[i + 1]]
    in_phase = [i for i in falls if bp.real[i] > 0 and bp.real[i + 1] > 0]
    if not in_phase:
        if np.median(bp.real[passband]) < 0:
            raise MeasurementError("band-pass is inverted: it crosses 180 degrees, not zero")
        raise MeasurementError("band-pass phase never crosses zero in the sweep")
    if len(in_phase) > 1:
        raise MeasurementError(f"band-pass phase crosses zero {len(in_phase)} times in the pass band")
    return _log_crossing(freq, imag, in_phase[0])


def q_from_bandwidth(freq, bp):
    """Q of the band-pass as f0 over its -3 dB bandwidth, f0 the geometric mean of the edges."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(bp))
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)
    below = [i for i in range(peak) if magnitude[i] < level <= magnitude[i + 1]]
    above = [i for i in range(peak, len(freq) - 1) if magnitude[i] >= level > magnitude[i + 1]]
    if not below or not above:
        raise MeasurementError("band-pass -3 dB edges lie outside the sweep")
    low = _log_crossing(freq, magnitude - level, below[-1])
    high = _log_crossing(freq, magnitude - level, above[0])
    return math.sqrt(low * high) / (high - low)


def peak_gain_db(bp):
    return 20 * math.log10(float(np.max(np.abs(bp))))


def check_signs(freq, responses):
    """Problems with the sign of each output at the low end of the sweep."""
    problems = []
    low = int(np.argmin(freq))
    expected = {"lp": 1.0, "bs": 1.0, "ap": 1.0, "hp": 0.0}
    for name, value in expected.items():
        if name not in responses:
            continue
        h = responses[name][low]
        if value and h.real < 0.5:
            problems.append(f"{name} reads {h.real:+.2f} at {freq[low]:.3g} Hz, +1 expected")
        if not value and abs(h) > 0.2:
            problems.append(f"{name} reads {abs(h):.2f} at {freq[low]:.3g} Hz, 0 expected")
    if "bp" in responses and responses["bp"][low].imag <= 0:
        problems.append("bp lags at the low end, a leading phase expected")
    return problems


def shape_error_pct(freq, responses, f0, q, span=4.0):
    """Worst complex error of the outputs against the ideal biquad, from f0/span to f0 span.

    The error is |H - H_ideal| in per cent of the input current. Returns the worst error
    and the output that gave it.
    """
    freq = np.asarray(freq, dtype=float)
    band = (freq >= f0 / span) & (freq <= f0 * span)
    if band.sum() < 5:
        raise MeasurementError("fewer than five points between f0/4 and 4 f0")
    reference = ideal(freq[band], f0, q)
    worst, worst_name = -1.0, None
    for name in OUTPUTS:
        if name not in responses:
            raise MeasurementError(f"output {name} missing")
        error = 100 * float(np.max(np.abs(responses[name][band] - reference[name])))
        if error > worst:
            worst, worst_name = error, name
    return worst, worst_name


def _resample(t, y, f, periods):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 10 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(y)):
        raise MeasurementError("transient record too short, not rising in time, or not finite")
    span = periods / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasurementError(f"record holds {(t[-1] - t[0]) * f:.2f} periods, {periods} needed")
    points = 64 * periods
    grid = t[-1] - span + span * np.arange(points) / points
    return np.interp(grid, t, y), points


def harmonics(t, y, f, periods, count=10):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    samples, points = _resample(t, y, f, periods)
    spectrum = np.fft.rfft(samples) / points * 2
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_pct(t, y, f, periods, count=10):
    amplitude = harmonics(t, y, f, periods, count)
    if amplitude[0] <= 0:
        raise MeasurementError("no fundamental in the record")
    return 100 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / float(amplitude[0])


def tone_amplitude(t, y, f, periods):
    return float(harmonics(t, y, f, periods, 1)[0])
