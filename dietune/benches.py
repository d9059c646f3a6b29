"""Command benches that search over codes, or that judge the filter at the code the trim picks."""

import math
import re
import sys

from . import measure, post, trim
from .sim import Filter, SimulationError

RANGE_LOW_HZ = 600e3
HIGHEST_CODE = trim.CODES - 1
HIGHEST_Q_CODE = 31

# the bias distributor's code switches and code inverters sit in triode by design, so the
# headroom figure leaves them out (names as in the bias cell)
TRIODE_DEVICES = re.compile(r"\.xbias\.x(fs\w*|qs\w*|sa|sb|sm|if\w*|iq\w*|ip\w*|pl\w*|ph\w*)\.nsg13_hv_[np]mos$")
# the loop's switches, comparator and detectors (the missing-clock detector sits at the top)
# are judged by their own block benches, so the filter's headroom reads the bias distributor
# alone of the loop
LOOP_DEVICES = re.compile(r"\.xloop\.(?!xbias\.)|\.xclock\.")


class Readings:
    """AC runs of the filter at the nominal Q code, one per f0 code, kept for the run."""

    def __init__(self, simulator, qcode=trim.NOMINAL_Q_CODE):
        self.simulator = simulator
        self.qcode = qcode
        self.responses = {}

    def response(self, code):
        if code not in self.responses:
            self.responses[code] = self.simulator.ac(code, self.qcode)
        return self.responses[code]

    def f0(self, code):
        freq, responses = self.response(code)
        return measure.zero_phase_frequency(freq, responses["bp"])

    def q(self, code):
        freq, responses = self.response(code)
        return measure.q_from_bandwidth(freq, responses["bp"])

    def peak_db(self, code):
        return measure.peak_gain_db(self.response(code)[1]["bp"])


def highest_code_at_most(f0_of, limit, guess, codes=trim.CODES):
    """Highest code whose f0 is at most limit, for an f0 that rises with the code; 0 where none is."""
    guess = min(max(guess, 0), codes - 1)
    if f0_of(guess) <= limit:
        low, high, stride = guess, None, 1
        while high is None:
            probe = min(low + stride, codes - 1)
            if probe == low:
                return low
            if f0_of(probe) <= limit:
                low, stride = probe, stride * 2
            else:
                high = probe
    else:
        high, low, stride = guess, None, 1
        while low is None:
            probe = max(high - stride, 0)
            if f0_of(probe) <= limit:
                low = probe
            elif probe == 0:
                return 0
            else:
                high, stride = probe, stride * 2
    while high - low > 1:
        middle = (low + high) // 2
        if f0_of(middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def smallest_margin(margins):
    """Smallest VDS - Vdsat in mV over the devices meant to be saturated, and its device."""
    kept = [(value, name) for name, value in margins.items()
            if not TRIODE_DEVICES.search(name) and not LOOP_DEVICES.search(name)]
    if not kept:
        raise measure.MeasurementError("no saturated device among the margins")
    value, name = min(kept)
    return 1e3 * value, name


def run_trim(simulator):
    readings = Readings(simulator)
    code, f0, steps = trim.trim(readings.f0)
    untrimmed = dict(steps)[trim.NOMINAL_F0_CODE]
    for step_code, step_f0 in steps:
        print(f"reading: code {step_code} f0 {step_f0 / 1e3:.2f} kHz")
    return {
        "f0_error_pct": 100 * abs(f0 - trim.TARGET_HZ) / trim.TARGET_HZ,
        "q": readings.q(code),
        "bp_peak_db": readings.peak_db(code),
        "code": code,
        "f0_khz": f0 / 1e3,
        "f0_untrimmed_khz": untrimmed / 1e3,
        "runs": simulator.runs,
    }


def run_range(simulator):
    readings = Readings(simulator)
    nominal_f0 = readings.f0(trim.NOMINAL_F0_CODE)
    # the local exponent falls from about 0.95 to 0.55 over the codes; 0.7 starts the search near
    guess = round((trim.NOMINAL_F0_CODE + 1) * (RANGE_LOW_HZ / nominal_f0) ** (1 / 0.7)) - 1
    low_code = highest_code_at_most(readings.f0, RANGE_LOW_HZ, guess)
    low_f0, next_f0 = readings.f0(low_code), readings.f0(low_code + 1)
    figures = {
        "f0_low_khz": low_f0 / 1e3,
        "f0_high_khz": readings.f0(HIGHEST_CODE) / 1e3,
        "q_low": readings.q(low_code),
        "q_high": readings.q(HIGHEST_CODE),
        "step_pct": 100 * (next_f0 - low_f0) / low_f0,
        "low_code": low_code,
    }
    margins = simulator.margins(HIGHEST_CODE, HIGHEST_Q_CODE)
    figures["headroom_mv"], device = smallest_margin(margins)
    print(f"headroom: smallest VDS - Vdsat at f0 code {HIGHEST_CODE}, Q code {HIGHEST_Q_CODE} in {device}")
    figures["runs"] = simulator.runs
    return figures


def worse(cases, name):
    """The case with the largest figure of that name, and the figure; a case without it fails."""
    if not cases:
        raise measure.MeasurementError("no case to judge")
    for case, figures in cases.items():
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise measure.MeasurementError(f"{name} missing or not finite at {case}")
    case = max(cases, key=lambda key: cases[key][name])
    return case, cases[case][name]


def judged_codes(readings):
    """The nominal f0 code and the code the trim procedure picks at this corner, at the nominal Q code."""
    code, f0, _ = trim.trim(readings.f0)
    print(f"trim: code {code}, f0 {f0 / 1e3:.2f} kHz")
    return {"nominal": trim.NOMINAL_F0_CODE, "trimmed": code}


def judge(cases, codes, name):
    """Print each case's figures, then the worse case's figure under the row's name."""
    figures = {}
    for case, values in cases.items():
        for key, value in values.items():
            figures[f"{key}_{case}"] = value
    case, value = worse(cases, name)
    print(f"worse case: {case}, f0 code {codes[case]}")
    figures[name] = value
    figures["trimmed_code"] = codes["trimmed"]
    return figures


def run_ac(simulator):
    readings = Readings(simulator)
    codes = judged_codes(readings)
    cases = {}
    for case, code in codes.items():
        freq, responses = readings.response(code)
        cases[case] = post.shape(freq, responses)
    return judge(cases, codes, "shape_error_pct")


THD_FREQUENCY = 200e3
THD_AMPLITUDE = 10e-6


def lowpass_thd(simulator, name, code, frequency=THD_FREQUENCY, amplitude=THD_AMPLITUDE, periods=2):
    """Low-pass THD and tone amplitude of a sine input at one f0 code and the nominal Q code."""
    # the natural response decays with Q/(pi f0), about 0.3 us, so 5 us of settling is ample;
    # then two periods of 200 kHz are read, with 10 ns steps (2 ns gave the same THD within
    # 0.1% of its value)
    source = f"isrc vmid iin dc 0 sin(0 {amplitude:g} {frequency:g})"
    stop = 4.9e-6 + periods / frequency + 0.1e-6
    time, vectors = simulator.transient(name, code, trim.NOMINAL_Q_CODE, source, stop=max(stop, 15e-6),
                                        step=10e-9, vectors=["lp"], start=4.9e-6)
    return {"lp_thd_pct": measure.thd_pct(time, vectors["lp"], frequency, periods),
            "lp_amplitude_ua": 1e6 * measure.tone_amplitude(time, vectors["lp"], frequency, periods)}


def run_thd(simulator):
    codes = judged_codes(Readings(simulator))
    cases = {case: lowpass_thd(simulator, f"thd_{code}", code) for case, code in codes.items()}
    return judge(cases, codes, "lp_thd_pct")


def run_noise(simulator):
    codes = judged_codes(Readings(simulator))
    cases = {case: {"bp_noise_na": simulator.noise(code, trim.NOMINAL_Q_CODE)} for case, code in codes.items()}
    return judge(cases, codes, "bp_noise_na")


def run_noise_paths(simulator):
    """Band-pass noise by top-level part at the nominal and the trimmed code, in nA rms, for
    the error budget; the parts add in power to the noise bench's figure."""
    codes = judged_codes(Readings(simulator))
    figures = {}
    for case, code in codes.items():
        parts = simulator.noise_paths(code, trim.NOMINAL_Q_CODE)
        for owner, power in sorted(parts.items()):
            figures[f"{owner}_na_{case}"] = math.sqrt(power)
        figures[f"bp_noise_na_{case}"] = math.sqrt(sum(parts.values()))
    figures["trimmed_code"] = codes["trimmed"]
    return figures


STEP_START = 2e-6
STEP_WINDOW = (10e-6, 12e-6)


def decay_time(f0, q):
    """Time constant of the envelope of a second-order response, Q/(pi f0)."""
    return q / (math.pi * f0)


def run_step(simulator, amplitude=5e-6):
    """Ringing at f0 code 511 and Q code 0 in the fixed window, and at the highest Q that the
    codes allow (f0 code 0, Q code 0) in a window scaled by the ratio of the envelope times.

    Each case is stepped by the same fraction of its f0 current (5 uA at code 511). At code 0
    the f0 current is 0.11 uA, and a 5 uA step there drives the loops far outside their
    class-AB range, which is a large-signal case and not the stability that this row judges.
    """
    cases, figures = {}, {}
    fast = (HIGHEST_CODE, 0)
    slow = (0, 0)
    freq, responses = simulator.ac(*fast)
    fast_tau = decay_time(measure.zero_phase_frequency(freq, responses["bp"]),
                          measure.q_from_bandwidth(freq, responses["bp"]))
    # Q reaches 20 to 200 here, so the pass band spans a few per cent of f0 or less and needs a fine sweep
    freq, responses = simulator.ac(*slow, start=2e3, stop=300e3, points=2000)
    slow_f0 = measure.zero_phase_frequency(freq, responses["bp"])
    slow_q = measure.q_from_bandwidth(freq, responses["bp"])
    scale = decay_time(slow_f0, slow_q) / fast_tau
    figures.update({"highest_q": slow_q, "highest_q_f0_khz": slow_f0 / 1e3, "window_scale": scale})
    for case, codes, stretch in (("fast", fast, 1.0), ("high_q", slow, scale)):
        # the quiet start, the window and the time step all scale, so each case holds as many points
        size = amplitude * (codes[0] + 1) / (HIGHEST_CODE + 1)
        start = STEP_START * stretch
        source = f"isrc vmid iin dc 0 pulse(0 {size:g} {start:g} 1n 1n 1 2)"
        window = tuple(start + stretch * (edge - STEP_START) for edge in STEP_WINDOW)
        time, vectors = simulator.transient(f"step_{codes[0]}_{codes[1]}", *codes, source,
                                            stop=window[1], step=5e-9 * stretch, vectors=["bp"])
        cases[case] = post.ringing(time, vectors["bp"], start, window)
    case, value = worse(cases, "ring_pct")
    for name, values in cases.items():
        for key, figure in values.items():
            figures[f"{key}_{name}"] = figure
    print(f"worse case: {case}")
    figures["ring_pct"] = value
    return figures


BENCHES = {"trim": run_trim, "range": run_range, "ac": run_ac, "thd": run_thd, "noise": run_noise,
           "step": run_step, "noise_paths": run_noise_paths}


def command_main(module, benches, argv=None, default=None, errors=()):
    """Run the command bench named in argv and print its figures as 'name = value' lines; a
    failed run prints its reason and exits 1."""
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if len(argv) == 1 else default if not argv else None
    if name not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[name](Filter())
    except (SimulationError, trim.TrimError, measure.MeasurementError, KeyError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


def main(argv=None):
    return command_main("dietune.benches", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
