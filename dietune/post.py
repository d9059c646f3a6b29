"""Figures of the plain decks, computed from the records that each deck writes in its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

OUTPUTS = ["lp", "bp", "hp", "bs", "ap"]


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def ac(run):
    freq, responses = measure.read_wrdata(run / "ac.txt", {"names": OUTPUTS, "complex": True})
    return shape(freq, responses)


def shape(freq, responses):
    problems = measure.check_signs(freq, responses)
    f0 = measure.zero_phase_frequency(freq, responses["bp"])
    q = measure.q_from_bandwidth(freq, responses["bp"])
    error, worst = measure.shape_error_pct(freq, responses, f0, q)
    for problem in problems:
        print(f"sign: {problem}")
    print(f"worst output: {worst}")
    return {"shape_error_pct": error, "f0_khz": f0 / 1e3, "q": q,
            "bp_peak_db": measure.peak_gain_db(responses["bp"]), "sign_errors": len(problems)}


def thd(run, frequency=200e3, periods=2):
    time, vectors = measure.read_wrdata(run / "thd.txt", {"names": ["lp"]})
    return {"lp_thd_pct": measure.thd_pct(time, vectors["lp"], frequency, periods),
            "lp_amplitude_ua": 1e6 * measure.tone_amplitude(time, vectors["lp"], frequency, periods)}


def tran(run, frequency=1e6, periods=4, source_amplitude=5e-6, idle=(20e-6, 25e-6)):
    """Idle current, and each output's tone against the ideal biquad and against its own small-signal response.

    At 1 MHz the ideal biquad of f0 1 MHz and Q 1 has unity magnitude on every output, so the
    tone error is the tone against the source amplitude. The start-up error compares the tone
    after the supply ramp with the ac response of the same netlist, written after the transient.
    """
    names = ["supply", "lp", "bp", "hp", "ap"]
    time, vectors = measure.read_wrdata(run / "tran.txt", {"names": names})
    _, small_signal = measure.read_wrdata(run / "tran_ac.txt", {"names": names[1:], "complex": True, "rows": 1})
    window = (time >= idle[0]) & (time <= idle[1])
    if window.sum() < 10:
        raise measure.MeasurementError("idle window holds fewer than ten points")
    idle_current = -float(np.trapezoid(vectors["supply"][window], time[window]) / (idle[1] - idle[0]))
    figures = {"idd_ua": idle_current * 1e6}
    tone_worst = startup_worst = 0.0
    for name in names[1:]:
        amplitude = measure.tone_amplitude(time, vectors[name], frequency, periods)
        expected = abs(complex(small_signal[name][0])) * source_amplitude
        if amplitude <= 0 or expected <= 0:
            raise measure.MeasurementError(f"no tone at {name}")
        tone = 20 * math.log10(amplitude / source_amplitude)
        startup = 20 * math.log10(amplitude / expected)
        figures[f"{name}_tone_db"] = tone
        figures[f"{name}_startup_db"] = startup
        tone_worst = max(tone_worst, abs(tone))
        startup_worst = max(startup_worst, abs(startup))
    figures["tone_error_db"] = tone_worst
    figures["startup_error_db"] = startup_worst
    return figures


def step(run, start=2e-6, window=(10e-6, 12e-6)):
    time, vectors = measure.read_wrdata(run / "step.txt", {"names": ["bp"]})
    return ringing(time, vectors["bp"], start, window)


def ringing(time, bp, start, window):
    """Ringing left in the window as half its peak-to-peak, against the first swing.

    The band-pass settles a few nA away from its level before the step (its DC gain is not
    exactly zero), so the window is judged on its own swing, not against the old level.
    """
    time = np.asarray(time, dtype=float)
    bp = np.asarray(bp, dtype=float)
    before = time < start
    if before.sum() < 3 or time[-1] < window[1] * (1 - 1e-6):
        raise measure.MeasurementError("step record does not cover the quiet start and the ringing window")
    baseline = float(np.mean(bp[before]))
    first = float(np.max(np.abs(bp[(time >= start) & (time < window[0])] - baseline)))
    if first <= 0:
        raise measure.MeasurementError("band-pass output did not move after the step")
    late = bp[(time >= window[0]) & (time <= window[1])]
    if len(late) < 10:
        raise measure.MeasurementError("ringing window holds fewer than ten points")
    ring = (float(np.max(late)) - float(np.min(late))) / 2
    return {"ring_pct": 100 * ring / first, "first_swing_ua": first * 1e6,
            "settled_shift_na": 1e9 * (float(np.mean(late)) - baseline)}


def drift(run):
    f0 = {}
    for temperature in (0, 70):
        freq, responses = measure.read_wrdata(run / f"drift_{temperature}.txt", {"names": ["bp"], "complex": True})
        f0[temperature] = measure.zero_phase_frequency(freq, responses["bp"])
    return {"f0_drift_pct": 100 * abs(f0[0] - f0[70]) / f0[0],
            "f0_0c_khz": f0[0] / 1e3, "f0_70c_khz": f0[70] / 1e3}


BENCHES = {"ac": ac, "thd": thd, "tran": tran, "step": step, "drift": drift}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dietune.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder())
    except measure.MeasurementError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
