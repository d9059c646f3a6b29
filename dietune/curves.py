"""Command benches of the datasheet's curves, each writing its table in its run folder."""

import math
import os
import sys

import numpy as np

from . import benches, measure, trim
from .benches import Readings
from .sim import SimulationError, printed

SOURCE_RESISTANCE = 100e3
SOURCE_CAPACITANCES = (1e-12, 2e-12, 5e-12, 10e-12)
OUTPUTS = {"lp": ("vlp", "ilp", 1.0), "bp": ("vbp", "ibp", 0.0), "hp": ("vhp", "ihp", 0.0),
           "bs": ("vbs", "ibs", 1.0), "ap": ("vap", "iap", 1.0)}
SWEEP_CODES = (0, 7, 31, 63, 87, 127, 191, 255, 319, 383, 447, 511)
RETUNE_CODE = 120


def trimmed_code(simulator):
    return benches.judged_codes(Readings(simulator))["trimmed"]


def write_table(simulator, name, columns, rows):
    path = simulator.folder / name
    np.savetxt(path, np.column_stack(rows), fmt="%.6e", header=" ".join(columns))
    print(f"table: {path}")


def read_columns(path, count, complex_values=False):
    """Value columns of a wrdata record as arrays, with its scale."""
    names = [f"v{index}" for index in range(count)]
    try:
        scale, vectors = measure.read_wrdata(path, {"names": names, "complex": complex_values})
    except measure.MeasurementError as error:
        raise SimulationError(str(error)) from error
    return scale, [vectors[name] for name in names]


# band-pass noise

def cumulative_noise(freq, density):
    """Noise in rms from the first frequency up to each one, from a density in units per root hertz.

    The power density is taken as a power of frequency between points, as ngspice takes it for
    its own total, so the last value can be checked against that total.
    """
    power = np.asarray(density, dtype=float) ** 2
    ratio = freq[1:] / freq[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-6
    safe = np.where(flat, 0.0, exponent + 1)
    pieces = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                      power[:-1] * freq[:-1] * (ratio ** safe - 1) / np.where(flat, 1.0, safe))
    return np.sqrt(np.concatenate([[0.0], np.cumsum(pieces)]))


def run_noise_density(simulator, start=1e3, stop=10e6):
    code = trimmed_code(simulator)
    # the bench's own sweep (20 points a decade), so that ngspice's total is the noise row's figure
    body = "\n".join([
        "isrc vmid iin dc 0 ac 1",
        "hprobe nbp 0 vbp 1",
        ".control",
        f"noise v(nbp) isrc dec 20 {start:g} {stop:g}",
        "setplot noise1",
        "wrdata noise_spectrum.txt onoise_spectrum",
        "setplot noise2",
        "let bp_noise_na = onoise_total * 1e9",
        'echo "bp_noise_na = $&bp_noise_na"',
        ".endc",
    ])
    log = simulator.run("noise_density", simulator.deck(
        f"dietune band-pass noise density, f0 code {code}", code, trim.NOMINAL_Q_CODE, body))
    total = printed(log, "bp_noise_na")
    freq, (density,) = read_columns(simulator.folder / "noise_spectrum.txt", 1)

    cumulative = cumulative_noise(freq, density)
    write_table(simulator, "curve_noise.txt", ["freq_hz", "density_a_rthz", "cumulative_a_rms"],
                [freq, density, cumulative])
    peak = int(np.argmax(density))
    return {
        "code": code,
        "bp_noise_na": total,
        "bp_noise_integral_na": 1e9 * cumulative[-1],
        "integral_difference_pct": 100 * (cumulative[-1] * 1e9 - total) / total,
        "density_1khz_pa": 1e12 * float(np.interp(math.log(1e3), np.log(freq), density)),
        "density_1mhz_pa": 1e12 * float(np.interp(math.log(1e6), np.log(freq), density)),
        "density_peak_pa": 1e12 * float(density[peak]),
        "density_peak_khz": freq[peak] / 1e3,
        "runs": simulator.runs,
    }


# input impedance and source capacitance

def run_impedance(simulator, start=10e3, stop=10e6, points=60):
    code = trimmed_code(simulator)
    lines = ["isrc vmid iin dc 0 ac 1", ".control"]
    for index, capacitance in enumerate(SOURCE_CAPACITANCES):
        lines += [f"alter csrc = {capacitance:g}",
                  f"ac dec {points} {start:g} {stop:g}",
                  f"wrdata impedance_{index}.txt v(iin) v(vmid) i(vbp)"]
    lines.append(".endc")
    simulator.run("impedance", simulator.deck(f"dietune input impedance, f0 code {code}", code,
                                              trim.NOMINAL_Q_CODE, "\n".join(lines)))
    figures = {"code": code}
    impedances, rows = [], []
    for index, capacitance in enumerate(SOURCE_CAPACITANCES):
        freq, (pin, mid, bp) = read_columns(simulator.folder / f"impedance_{index}.txt", 3, True)
        voltage = pin - mid
        # the Norton source delivers 1 A; its own R and C take their share before the pin
        source_admittance = 1 / SOURCE_RESISTANCE + 2j * math.pi * freq * capacitance
        pin_current = 1 - voltage * source_admittance
        impedances.append(voltage / pin_current)
        label = f"c{capacitance * 1e12:g}p"
        try:
            f0 = measure.zero_phase_frequency(freq, bp)
            q = measure.q_from_bandwidth(freq, bp)
            # against the current that reaches the pin, the source's own lag drops out
            pin_f0 = measure.zero_phase_frequency(freq, bp / pin_current)
        except measure.MeasurementError as error:
            raise SimulationError(f"source of {label}: {error}") from error
        peak = measure.peak_gain_db(bp)
        figures[f"f0_khz_{label}"] = f0 / 1e3
        figures[f"q_{label}"] = q
        figures[f"bp_peak_db_{label}"] = peak
        figures[f"pin_f0_khz_{label}"] = pin_f0 / 1e3
        rows.append((capacitance, f0, q, peak, pin_f0))
    impedance = impedances[0]
    spread = max(float(np.max(np.abs(other / impedance - 1))) for other in impedances[1:])
    write_table(simulator, "curve_impedance.txt", ["freq_hz", "zin_real_ohm", "zin_imag_ohm"],
                [freq, impedance.real, impedance.imag])
    write_table(simulator, "curve_source.txt", ["csrc_f", "f0_hz", "q", "bp_peak_db", "pin_f0_hz"],
                [np.array(column) for column in zip(*rows)])
    for frequency in (10e3, 100e3, 1e6, 10e6):
        magnitude = np.interp(math.log(frequency), np.log(freq), np.abs(impedance))
        figures[f"zin_ohm_{frequency / 1e3:g}k"] = float(magnitude)
    figures["zin_phase_deg_1000k"] = float(np.degrees(np.interp(math.log(1e6), np.log(freq),
                                                               np.angle(impedance))))
    figures["zin_spread_pct"] = 100 * spread
    figures["f0_shift_pct_c10p"] = 100 * (rows[-1][1] / rows[0][1] - 1)
    figures["runs"] = simulator.runs
    return figures


# output compliance

def run_compliance(simulator, level=10e-6, span=0.85, step=0.01, compliance=0.5, tolerance=0.01):
    code = trimmed_code(simulator)
    # the meter in series with each next stage becomes a DC offset, so the pin moves against
    # the load's own input, which stays near vmid
    lines = ["isrc vmid iin dc 0", ".control"]
    cases = []
    for polarity, current in (("pos", level), ("neg", -level)):
        lines.append(f"alter isrc dc = {current:g}")
        for name, (meter, pin, _) in OUTPUTS.items():
            record = f"compliance_{name}_{polarity}.txt"
            lines += [f"dc {meter} {-span:g} {span:g} {step:g}",
                      f"wrdata {record} v({pin}) v(vmid) i({meter})"]
            cases.append((name, polarity, current, record))
    lines.append(".endc")
    simulator.run("compliance", simulator.deck(f"dietune output compliance, f0 code {code}", code,
                                               trim.NOMINAL_Q_CODE, "\n".join(lines)))
    figures = {"code": code}
    columns, rows = [], []
    worst = 0.0
    for name, polarity, current, record in cases:
        _, (pin, mid, output) = read_columns(simulator.folder / record, 3)
        swing = pin - mid
        if np.any(np.diff(swing) <= 0):
            raise SimulationError(f"{name} pin voltage does not rise with its offset source")
        expected = OUTPUTS[name][2] * current
        error = output - expected
        centre = float(np.interp(0.0, swing, output))
        shift = (output - centre) / level
        inside = np.abs(swing) <= compliance
        case = f"{name}_{polarity}"
        figures[f"error_na_{case}"] = 1e9 * (centre - expected)
        figures[f"shift_pct_{case}"] = 100 * float(np.max(np.abs(shift[inside])))
        worst = max(worst, figures[f"shift_pct_{case}"])
        # widest span about vmid that keeps the current within tolerance of its value there
        bad = np.abs(shift) > tolerance
        below = swing[(swing < 0) & bad]
        above = swing[(swing > 0) & bad]
        figures[f"low_v_{case}"] = float(below.max()) if below.size else float(swing[0])
        figures[f"high_v_{case}"] = float(above.min()) if above.size else float(swing[-1])
        grid = np.linspace(-0.8, 0.8, 161)
        if not rows:
            rows.append(grid)
            columns.append("pin_minus_vmid_v")
        rows.append(np.interp(grid, swing, error, left=np.nan, right=np.nan))
        columns.append(f"error_a_{case}")
    write_table(simulator, "curve_compliance.txt", columns, rows)
    figures["shift_pct"] = worst
    figures["runs"] = simulator.runs
    return figures


# output compliance with a tone, the band-pass at f0 and the high-pass at 4 f0

TONE_CASES = (("bp", 1.0), ("hp", 4.0))
TONE_OFFSETS = (0.0, -0.5, 0.5)


def run_tone_compliance(simulator, amplitude=10e-6, settle=8e-6, periods=4, step=5e-9):
    readings = Readings(simulator)
    code = benches.judged_codes(readings)["trimmed"]
    f0 = readings.f0(code)
    lines = [".control"]
    cases = []
    for name, multiple in TONE_CASES:
        frequency = multiple * f0
        meter = OUTPUTS[name][0]
        stop = settle + periods / frequency
        for offset in TONE_OFFSETS:
            record = f"tone_{name}_{offset:+.1f}.txt"
            lines += [f"alter {meter} dc = {offset:g}",
                      f"alter @isrc[sin] = [ 0 {amplitude:g} {frequency:.9g} ]",
                      f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
                      f"wrdata {record} i({meter}) v({OUTPUTS[name][1]}) v(vmid)"]
            cases.append((name, offset, frequency, stop, record))
        lines.append(f"alter {meter} dc = 0")
    lines.append(".endc")
    body = f"isrc vmid iin dc 0 sin(0 {amplitude:g} {f0:.9g})\n" + "\n".join(lines)
    simulator.run("tone_compliance", simulator.deck(f"dietune output compliance with a tone, f0 code {code}",
                                                    code, trim.NOMINAL_Q_CODE, body))
    figures = {"code": code, "f0_khz": f0 / 1e3}
    centre = {}
    for name, offset, frequency, stop, record in cases:
        time, (output, pin, mid) = read_columns(simulator.folder / record, 3)
        tone, _ = steady_fit(time, output, frequency, (stop - periods / frequency, stop))
        swing = float(np.mean((pin - mid)[time >= settle]))
        if abs(swing - offset) > 0.05:
            raise SimulationError(f"{name} pin sits {swing:.3f} V from vmid, not {offset:+.1f} V")
        if offset == 0.0:
            centre[name] = tone
        figures[f"{name}_tone_ua_{'mid' if offset == 0 else ('low' if offset < 0 else 'high')}"] = 1e6 * tone
    for name, _ in TONE_CASES:
        for side in ("low", "high"):
            figures[f"{name}_tone_change_pct_{side}"] = 100 * (figures[f"{name}_tone_ua_{side}"] / 1e6
                                                               / centre[name] - 1)
    figures["tone_change_pct"] = max(abs(value) for key, value in figures.items() if "_tone_change_" in key)
    figures["runs"] = simulator.runs
    return figures


# supply rejection, output current per volt on vdd

def run_supply_rejection(simulator, multiples=(0.1, 1.0, 4.0)):
    readings = Readings(simulator)
    code = benches.judged_codes(readings)["trimmed"]
    f0 = readings.f0(code)
    meters = " ".join(f"i({meter})" for meter, _, _ in OUTPUTS.values())
    lines = ["isrc vmid iin dc 0", ".control", "alter @vsupply[acmag] = 1"]
    for index, multiple in enumerate(multiples):
        lines += [f"ac lin 1 {multiple * f0:.9g} {multiple * f0:.9g}", f"wrdata supply_{index}.txt {meters}"]
    lines.append(".endc")
    simulator.run("supply_rejection", simulator.deck(f"dietune supply rejection, f0 code {code}", code,
                                                     trim.NOMINAL_Q_CODE, "\n".join(lines)))
    figures = {"code": code, "f0_khz": f0 / 1e3}
    for index, multiple in enumerate(multiples):
        try:
            _, values = measure.read_wrdata(simulator.folder / f"supply_{index}.txt",
                                            {"names": list(OUTPUTS), "complex": True, "rows": 1})
        except measure.MeasurementError as error:
            raise SimulationError(str(error)) from error
        label = "100k" if multiple < 1 else ("f0" if multiple == 1 else "4f0")
        for name in OUTPUTS:
            figures[f"{name}_na_per_v_{label}"] = 1e9 * float(np.abs(values[name][0]))
    figures["worst_na_per_v"] = max(value for key, value in figures.items() if "_na_per_v_" in key)
    figures["runs"] = simulator.runs
    return figures


# mid-rail tolerance: trim, range and the top-code headroom with vmid moved from vdd/2

MIDRAIL_SHIFTS = (-0.15, -0.1, -0.05, 0.05, 0.1, 0.15)


def run_midrail(simulator, shifts=MIDRAIL_SHIFTS):
    figures = {}
    for shift in shifts:
        simulator.midshift = shift
        label = f"{'m' if shift < 0 else 'p'}{round(abs(shift) * 1e3):d}mv"
        readings = Readings(simulator)
        code, f0, _ = trim.trim(readings.f0)
        figures[f"trim_error_pct_{label}"] = 100 * abs(f0 - trim.TARGET_HZ) / trim.TARGET_HZ
        figures[f"q_{label}"] = readings.q(code)
        figures[f"bp_peak_db_{label}"] = readings.peak_db(code)
        figures[f"f0_high_khz_{label}"] = readings.f0(benches.HIGHEST_CODE) / 1e3
        headroom, device = benches.smallest_margin(simulator.margins(benches.HIGHEST_CODE, benches.HIGHEST_Q_CODE))
        figures[f"headroom_mv_{label}"] = headroom
        print(f"midrail {shift:+.2f} V: trimmed code {code}, headroom limited by {device}")
    simulator.midshift = 0.0
    figures["runs"] = simulator.runs
    return figures


# retune transient

def code_levels(code, bits=9):
    return [(code >> bit) & 1 for bit in range(bits)]


def steady_fit(time, values, frequency, window):
    """Sine, cosine and offset fitted over a window, as an amplitude and a function of time."""
    keep = (time >= window[0]) & (time <= window[1])
    if keep.sum() < 20:
        raise SimulationError("fewer than 20 points in a fit window")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis[keep], values[keep], rcond=None)
    return math.hypot(coefficients[0], coefficients[1]), basis @ coefficients


def settling(time, values, frequency, step_time, end, tolerance=0.01, periods=4):
    """Time after step_time until the output stays within tolerance of its new steady state.

    The steady state is the last period before end, repeated, so that the harmonics of a
    steady output do not count as a departure; the tolerance is a fraction of the fitted tone."""
    amplitude, _ = steady_fit(time, values, frequency, (end - periods / frequency, end))
    period = 1 / frequency
    start = end - period
    steady = np.interp(start + np.mod(time - start, period), time, values)
    after = (time >= step_time) & (time <= end)
    outside = np.abs(values - steady) > tolerance * amplitude
    late = time[after & outside]
    return amplitude, (float(late.max()) - step_time if late.size else 0.0)


def run_retune(simulator, frequency=1e6, amplitude=5e-6, first=10e-6, second=30e-6, stop=50e-6,
               step=5e-9, sample=20e-9):
    code = trimmed_code(simulator)
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = [f"isrc vmid iin dc 0 sin(0 {amplitude:g} {frequency:g})", ".control"]
    for bit, (old, new) in enumerate(zip(code_levels(code), code_levels(RETUNE_CODE))):
        if old == new:
            continue
        low, high = vdd * old, vdd * new
        points = [0, low, first, low, first + 1e-9, high, second, high, second + 1e-9, low]
        lines.append(f"alter @vf0c{bit}[pwl] = [ " + " ".join(f"{value:.9g}" for value in points) + " ]")
    lines += [f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
              "wrdata retune_record.txt i(vbp) i(vlp)",
              ".endc"]
    simulator.run("retune", simulator.deck(f"dietune retune, f0 code {code} to {RETUNE_CODE} and back",
                                           code, trim.NOMINAL_Q_CODE, "\n".join(lines)))
    time, (bp, lp) = read_columns(simulator.folder / "retune_record.txt", 2)
    figures = {"code": code, "retune_code": RETUNE_CODE}
    for name, values in (("bp", bp), ("lp", lp)):
        before, _ = steady_fit(time, values, frequency, (first - 4 / frequency, first))
        away, settle_away = settling(time, values, frequency, first, second)
        back, settle_back = settling(time, values, frequency, second, stop)
        figures[f"{name}_amplitude_ua_{code}"] = 1e6 * before
        figures[f"{name}_amplitude_ua_{RETUNE_CODE}"] = 1e6 * away
        figures[f"{name}_return_error_pct"] = 100 * (back / before - 1)
        figures[f"{name}_settle_away_us"] = 1e6 * settle_away
        figures[f"{name}_settle_back_us"] = 1e6 * settle_back
    figures["settle_us"] = max(value for key, value in figures.items() if "_settle_" in key)
    grid = np.arange(0, stop + sample / 2, sample)
    write_table(simulator, "curve_retune.txt", ["time_s", "bp_a", "lp_a"],
                [grid, np.interp(grid, time, bp), np.interp(grid, time, lp)])
    figures["runs"] = simulator.runs
    return figures


# gain and supply current over the f0 codes

def run_codes(simulator, start=1e3, stop=10e6, points=60):
    rows = []
    figures = {}
    for code in SWEEP_CODES:
        body = "\n".join([
            "isrc vmid iin dc 0 ac 1",
            ".control",
            "op",
            "let idd_ua = -i(vsupply) * 1e6",
            'echo "idd_ua = $&idd_ua"',
            f"ac dec {points} {start:g} {stop:g}",
            f"wrdata codes_{code}.txt i(vbp)",
            ".endc",
        ])
        log = simulator.run(f"codes_{code}", simulator.deck(f"dietune gain and supply, f0 code {code}", code,
                                                            trim.NOMINAL_Q_CODE, body))
        supply = printed(log, "idd_ua")
        freq, (bp,) = read_columns(simulator.folder / f"codes_{code}.txt", 1, True)
        peak = measure.peak_gain_db(bp)
        try:
            f0 = measure.zero_phase_frequency(freq, bp)
            q = measure.q_from_bandwidth(freq, bp)
        except measure.MeasurementError as error:
            print(f"note: code {code}: {error}")
            f0 = q = float("nan")
        rows.append((code, f0, q, peak, supply))
        figures[f"bp_peak_db_{code}"] = peak
        figures[f"idd_ua_{code}"] = supply
        if math.isfinite(f0):
            figures[f"f0_khz_{code}"] = f0 / 1e3
            figures[f"q_{code}"] = q
    write_table(simulator, "curve_codes.txt", ["code", "f0_hz", "q", "bp_peak_db", "idd_ua"],
                [np.array(column, dtype=float) for column in zip(*rows)])
    peaks = [row[3] for row in rows]
    figures["bp_peak_db_low"] = min(peaks)
    figures["bp_peak_db_high"] = max(peaks)
    figures["idd_ua_high"] = max(row[4] for row in rows)
    figures["runs"] = simulator.runs
    return figures


BENCHES = {"noise_density": run_noise_density, "impedance": run_impedance, "compliance": run_compliance,
           "tone_compliance": run_tone_compliance,
           "supply_rejection": run_supply_rejection, "midrail": run_midrail,
           "retune": run_retune, "codes": run_codes}


def main(argv=None):
    return benches.command_main("dietune.curves", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
