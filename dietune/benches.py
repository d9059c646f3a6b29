"""Command benches that search over codes: the trim procedure and the tuning range."""

import re
import sys

from . import measure, trim
from .sim import Filter, SimulationError

RANGE_LOW_HZ = 600e3
HIGHEST_CODE = trim.CODES - 1
HIGHEST_Q_CODE = 31

# the bias distributor's code switches and code inverters sit in triode by design, so the
# headroom figure leaves them out (names as in the bias cell)
TRIODE_DEVICES = re.compile(r"\.xbias\.x(fs\w*|qs\w*|sa|sb|if\w*|iq\w*)\.nsg13_hv_[np]mos$")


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
    kept = [(value, name) for name, value in margins.items() if not TRIODE_DEVICES.search(name)]
    if not kept:
        raise measure.MeasurementError("no saturated device among the margins")
    value, name = min(kept)
    return 1e3 * value, name


def run_trim(simulator):
    readings = Readings(simulator)
    code, f0, steps = trim.trim(readings.f0)
    for step_code, step_f0 in steps:
        print(f"reading: code {step_code} f0 {step_f0 / 1e3:.2f} kHz")
    return {
        "f0_error_pct": 100 * abs(f0 - trim.TARGET_HZ) / trim.TARGET_HZ,
        "q": readings.q(code),
        "bp_peak_db": readings.peak_db(code),
        "code": code,
        "f0_khz": f0 / 1e3,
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


BENCHES = {"trim": run_trim, "range": run_range}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dietune.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Filter())
    except (SimulationError, trim.TrimError, measure.MeasurementError, KeyError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
