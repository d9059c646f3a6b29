"""The model bench: fit each block's law at this corner from block runs of the transistor netlist,
build the model filter from the fitted Verilog-A modules, and compare its f0 with the transistors'
at the range_low code, the trimmed code and code 511."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, law, measure, trim
from .sim import ROOT, Filter, SimulationError

MODULES = {"cccdba": "cccdba_va", "cccda": "cccda_va", "cccda_input": "cccda_input_va",
           "summer": "summer_va", "bias": "bias_va"}

PORTS = {
    "cccdba": "p n z w1 w2 pinv1 pinv2 ib vdd vss vmid",
    "cccda": "p n zp1 zp2 zp3 zp4 zp5 zp6 ib vdd vss vmid",
    "cccda_input": "n zp1 zp2 zp3 zp4 ib vdd vss vmid",
    "summer": "in out ib vdd vss vmid",
    "bias": "iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe if0a if0b iq ix0 is1 is2 is3 "
            "if0m im vdd vss",
}

# the f0 law is fitted over codes spread on a log scale; Q code 0 and each Q bit alone give the
# Q DAC's weights, and codes made of several bits check the fits
BIAS_F0_CODES = (0, 1, 3, 7, 15, 31, 63, 127, 255, 511)
BIAS_F0_CHECKS = (40, 87, 200)
BIAS_Q_CODES = (0, 1, 2, 4, 8, 16)
BIAS_Q_CHECKS = (12, 31)
# the ib pins of the blocks sit near this level at the nominal codes
BIAS_PIN_V = 1.4


def compile_modules(folder, source=ROOT / "model"):
    """OpenVAF each module into the run's folder; a missing compiler or a failed build fails."""
    compiler = shutil.which("openvaf")
    if not compiler:
        raise SimulationError("openvaf is not installed")
    built = {}
    for cell in MODULES:
        target = Path(folder) / f"{cell}.osdi"
        result = subprocess.run([compiler, str(source / f"{cell}.va"), "-o", str(target)],
                                capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not target.is_file():
            raise SimulationError(f"openvaf failed on {cell}.va: {result.stderr.strip()[-300:]}")
        built[cell] = target
    return built


class BlockRunner:
    """Runs a block deck (header, netlist, then the deck's own lines) in the bench's folder."""

    def __init__(self, simulator):
        self.simulator = simulator

    def __call__(self, name, body):
        text = "\n".join([f"* dietune model fit, {name}", f".include {self.simulator.header}",
                          f".include {self.simulator.netlist}", body, ".end", ""])
        self.simulator.run(name, text)
        return self.simulator.folder


def code_levels(prefix, code, bits, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(bits)]


def bias_points(f0_codes, q_codes):
    points = [(code, trim.NOMINAL_Q_CODE) for code in f0_codes]
    points += [(trim.NOMINAL_F0_CODE, qcode) for qcode in q_codes if qcode != trim.NOMINAL_Q_CODE]
    return points


def read_bias(log, points, pins=("if0a", "if0b", "iq", "ix0")):
    readings = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "bias":
            try:
                readings[(fields[1], int(fields[2]), int(fields[3]))] = float(fields[4])
            except ValueError:
                raise SimulationError(f"unparsed bias line: {line.strip()}") from None
    expected = {(pin, code, qcode) for code, qcode in points for pin in pins}
    if set(readings) != expected:
        raise SimulationError(f"the bias fit read {len(set(readings) & expected)} of {len(expected)} currents")
    return readings


def bias_law(readings, reference):
    """The bias law's parameters: the f0 DAC's gain as a quadratic in ln(code + 1) by least squares
    on the log of the current, and the Q DAC's units (1/32 of I_f0) at Q code 0 and each bit alone."""
    unit = reference / 88
    nominal_q = trim.NOMINAL_Q_CODE

    # the law is read on if0a, as the bias cell's block bench reads it, and holds for both outputs
    def f0_units(code):
        return readings[("if0a", code, nominal_q)] / unit

    def q_units(qcode):
        return 32 * readings[("iq", trim.NOMINAL_F0_CODE, qcode)] / readings[("if0a", trim.NOMINAL_F0_CODE, qcode)]

    codes = np.array(BIAS_F0_CODES, dtype=float)
    units = np.array([f0_units(code) for code in BIAS_F0_CODES])
    law.check_table(codes, units)
    if np.any(units <= 0):
        raise law.FitError("the f0 DAC gave a current that is not positive")
    logs = np.log(codes + 1)
    design = np.stack([np.ones_like(logs), logs, logs ** 2], axis=1)
    gains, *_ = np.linalg.lstsq(design, np.log(units / (codes + 1)), rcond=None)
    params = {f"gain_{index}": float(value) for index, value in enumerate(gains)}
    params["zero_q"] = q_units(0)
    for bit in range(5):
        params[f"weight_q_{bit}"] = q_units(1 << bit) - params["zero_q"]
    params["gain_fixed"] = readings[("ix0", trim.NOMINAL_F0_CODE, nominal_q)] / reference
    for name, value in params.items():
        if not math.isfinite(value) or (name.startswith("weight") and value <= 0):
            raise law.FitError(f"bias parameter {name} = {value!r} is out of its range")
    return params, f0_units, q_units


def law_f0_units(params, code):
    log = math.log(code + 1)
    return (code + 1) * math.exp(params["gain_0"] + params["gain_1"] * log + params["gain_2"] * log * log)


def law_q_units(params, qcode):
    return params["zero_q"] + sum(params[f"weight_q_{bit}"] for bit in range(5) if qcode >> bit & 1)


def fit_bias(simulate, vdd):
    """The bias law with each bit's weight, from operating points of the bias cell, its pins held
    near the level that the blocks' ib pins take; codes made of several bits check that the
    weights add up."""
    points = bias_points(BIAS_F0_CODES + BIAS_F0_CHECKS, BIAS_Q_CODES + BIAS_Q_CHECKS)
    lines = [f"vdd vdd 0 {vdd:g}", "iiref vdd iref 10u", "riref vdd iref 10meg",
             "xdut iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 0",
             "+ if0a if0b iq ix0 is1 is2 is3 vdd vdd vdd 0 bias"]
    lines += [f"vf{bit} f0c{bit} 0 dc 0" for bit in range(9)]
    lines += [f"vq{bit} qc{bit} 0 dc 0" for bit in range(5)]
    lines += [f"vload_{pin} {pin} 0 dc {BIAS_PIN_V:g}" for pin in ("if0a", "if0b", "iq", "ix0", "is1", "is2", "is3")]
    lines.append(".control")
    for code, qcode in points:
        lines += code_levels("f", code, 9, vdd) + code_levels("q", qcode, 5, vdd)
        lines.append("op")
        lines.append(f"let bias_iref_{code}_{qcode} = 10u + ({vdd:g} - v(iref)) / 10meg")
        lines.append(f'echo "bias iref {code} {qcode} $&bias_iref_{code}_{qcode}"')
        lines.append(f"let bias_level_{code}_{qcode} = v(iref)")
        lines.append(f'echo "bias level {code} {qcode} $&bias_level_{code}_{qcode}"')
        for pin in ("if0a", "if0b", "iq", "ix0"):
            # the load sources sink what the pins source, so ngspice reads it positive
            lines.append(f"let bias_{pin}_{code}_{qcode} = i(vload_{pin})")
            lines.append(f'echo "bias {pin} {code} {qcode} $&bias_{pin}_{code}_{qcode}"')
    lines.append(".endc")
    folder = simulate("bias_fit", "\n".join(lines))
    readings = read_bias((folder / "bias_fit.log").read_text(errors="replace"), points,
                         pins=("if0a", "if0b", "iq", "ix0", "iref", "level"))
    # the reference that reaches the cell is the source and the bench's leakage from vdd
    nominal = (trim.NOMINAL_F0_CODE, trim.NOMINAL_Q_CODE)
    params, f0_units, q_units = bias_law(readings, readings[("iref", *nominal)])
    params["iref_level"] = readings[("level", *nominal)]
    f0_error = max(abs(law_f0_units(params, code) / f0_units(code) - 1) for code in BIAS_F0_CODES + BIAS_F0_CHECKS)
    q_error = max(abs(law_q_units(params, qcode) / q_units(qcode) - 1) for qcode in BIAS_Q_CHECKS)
    return {"params": params, "errors": {"f0_law_error_pct": 100 * f0_error, "q_law_error_pct": 100 * q_error}}


def model_card(cell, params):
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))
    return f".model {cell}_fit {MODULES[cell]} ({values})"


def unmodelled_cells(netlist):
    """Subcircuits of the transistor netlist that have no module yet, as their text."""
    blocks, current = [], None
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            current = [line] if fields[1] not in MODULES else None
        elif current is not None:
            current.append(line)
            if keyword == ".ends":
                blocks.append("\n".join(current))
                current = None
    return blocks


def model_netlist(folder, built, fits, netlist=None):
    """The cells as wrappers of the fitted modules, under the transistor cells' names and ports.
    The loop's cells have no module yet, so they stay transistors from the netlist given."""
    lines = ["* dietune model cells, fitted at this corner", ".control"]
    lines += [f"pre_osdi {path}" for path in built.values()]
    lines.append(".endc")
    for cell in MODULES:
        lines.append(model_card(cell, fits[cell]["params"]))
        lines += [f".subckt {cell} {PORTS[cell]}", f"ncore {PORTS[cell]} {cell}_fit", ".ends"]
    if netlist is not None:
        lines += unmodelled_cells(netlist)
    path = Path(folder) / "model_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_blocks(simulate, vdd):
    from . import fit_cccda, fit_cccdba

    return {"cccdba": fit_cccdba.fit(simulate), "cccda": fit_cccda.fit_cccda(simulate),
            "cccda_input": fit_cccda.fit_cccda_input(simulate), "summer": fit_cccda.fit_summer(simulate),
            "bias": fit_bias(simulate, vdd)}


def supply_of(header):
    for line in Path(header).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0].lower() == ".param" and fields[1].lower() == "vdd":
            return float(fields[2])
    raise SimulationError(f"no .param vdd in {header}")


def worst_error(pairs):
    """The largest relative f0 error in per cent over (code, model, transistor) triples, with its code."""
    if not pairs:
        raise measure.MeasurementError("no code was compared")
    errors = [(100 * law.relative_error(model, transistor), code) for code, model, transistor in pairs]
    return max(errors)


def fitted_model(simulator):
    """The model filter fitted at the simulator's corner and sample, and the fits' errors."""
    folder = simulator.folder
    built = compile_modules(folder)
    fits = fit_blocks(BlockRunner(simulator), supply_of(simulator.header))
    figures = {}
    for cell, fit in fits.items():
        for name, value in fit["errors"].items():
            figures[f"fit_{cell}_{name}"] = value
    return Filter(folder, simulator.header, model_netlist(folder, built, fits, simulator.netlist)), figures


def run_model(simulator):
    model, figures = fitted_model(simulator)

    transistor = benches.Readings(simulator)
    trimmed, _, _ = trim.trim(transistor.f0)
    nominal_f0 = transistor.f0(trim.NOMINAL_F0_CODE)
    guess = round((trim.NOMINAL_F0_CODE + 1) * (benches.RANGE_LOW_HZ / nominal_f0) ** (1 / 0.7)) - 1
    low = benches.highest_code_at_most(transistor.f0, benches.RANGE_LOW_HZ, guess)

    modelled = benches.Readings(ModelFilter(model))
    pairs = []
    for case, code in (("range_low", low), ("trimmed", trimmed), ("top", benches.HIGHEST_CODE)):
        model_f0, transistor_f0 = modelled.f0(code), transistor.f0(code)
        figures[f"code_{case}"] = code
        figures[f"f0_model_khz_{case}"] = model_f0 / 1e3
        figures[f"f0_transistor_khz_{case}"] = transistor_f0 / 1e3
        figures[f"q_model_{case}"] = modelled.q(code)
        figures[f"q_transistor_{case}"] = transistor.q(code)
        pairs.append((code, model_f0, transistor_f0))
    error, code = worst_error(pairs)
    print(f"worst f0 error at f0 code {code}")
    # the model's THD against the transistors' is compared by the THD record, which takes it
    # before it chooses the netlist of its sweep; the row judges f0 alone
    figures["f0_error_pct"] = error
    figures["runs"] = simulator.runs + model.runs
    return figures


def response_sweep(model, name, cases, start, stop, points):
    """Band-pass responses of the model filter at many (f0 code, Q code) cases from one ngspice
    run, each case set by alterparam; returns {case: (freq, bp)}."""
    lines = ["isrc vmid iin dc 0 ac 1", ".control"]
    for index, (code, qcode) in enumerate(cases):
        lines += [f"alterparam f0code = {code}", f"alterparam qcode = {qcode}", "reset",
                  f"ac dec {points} {start:g} {stop:g}", f"wrdata {name}_{index}.txt i(vbp)", "destroy all"]
    lines.append(".endc")
    model.run(name, model.deck(f"dietune model sweep {name}", *cases[0], "\n".join(lines)))
    responses = {}
    for index, case in enumerate(cases):
        try:
            freq, vectors = measure.read_wrdata(model.folder / f"{name}_{index}.txt", {"names": ["bp"], "complex": True})
        except measure.MeasurementError as error:
            raise SimulationError(str(error)) from error
        responses[case] = (freq, vectors["bp"])
    return responses


def write_table(path, header, rows):
    lines = ["# " + " ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_sweep(simulator):
    """f0 and Q of the model at every f0 code (nominal Q code), and Q at every Q code at the code
    that the trim picks on the model; tables in the run's folder."""
    model, figures = fitted_model(simulator)
    cases = [(code, trim.NOMINAL_Q_CODE) for code in range(trim.CODES)]
    responses = response_sweep(model, "sweep_f0", cases, 2e3, 10e6, 60)
    rows = []
    for code, qcode in cases:
        freq, bp = responses[(code, qcode)]
        rows.append((code, measure.zero_phase_frequency(freq, bp), measure.q_from_bandwidth(freq, bp),
                     measure.peak_gain_db(bp)))
    write_table(model.folder / "sweep_f0.txt", ("code", "f0_hz", "q", "peak_db"), rows)
    f0 = np.array([row[1] for row in rows])
    trimmed, _, _ = trim.trim(lambda code: float(f0[code]))
    qcases = [(trimmed, qcode) for qcode in range(32)]
    # Q reaches several at Q code 0, so the pass band needs a fine sweep around f0
    qresponses = response_sweep(model, "sweep_q", qcases, 300e3, 3e6, 400)
    qrows = [(qcode, measure.zero_phase_frequency(*qresponses[(code, qcode)]),
              measure.q_from_bandwidth(*qresponses[(code, qcode)])) for code, qcode in qcases]
    write_table(model.folder / "sweep_q.txt", ("qcode", "f0_hz", "q"), qrows)
    figures.update({
        "f0_code0_khz": f0[0] / 1e3, "f0_nominal_khz": f0[trim.NOMINAL_F0_CODE] / 1e3,
        "f0_code511_khz": f0[-1] / 1e3, "f0_falls": int(np.sum(np.diff(f0) <= 0)),
        "q_least": min(row[2] for row in rows), "q_greatest": max(row[2] for row in rows),
        "trimmed_code": trimmed, "q_qcode0": qrows[0][2], "q_qcode12": qrows[trim.NOMINAL_Q_CODE][2],
        "q_qcode31": qrows[-1][2],
    })
    return figures


def run_spread(simulator):
    """The model's untrimmed f0 and Q at the nominal codes, for the spread over corners and samples."""
    model, figures = fitted_model(simulator)
    readings = benches.Readings(ModelFilter(model))
    figures["f0_untrimmed_khz"] = readings.f0(trim.NOMINAL_F0_CODE) / 1e3
    figures["q_untrimmed"] = readings.q(trim.NOMINAL_F0_CODE)
    return figures


THD_AMPLITUDES = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
THD_FREQUENCIES = (50e3, 100e3, 200e3, 300e3, 500e3)


def run_thd_record(simulator):
    """Low-pass THD against input amplitude and frequency at the trimmed code. The model takes
    the record where its THD at the thd bench's point is within a factor of 2 of the
    transistors'; otherwise the transistors take it."""
    model, figures = fitted_model(simulator)
    trimmed = benches.judged_codes(benches.Readings(simulator))["trimmed"]
    model_thd = benches.lowpass_thd(model, f"model_thd_{trimmed}", trimmed)["lp_thd_pct"]
    transistor_thd = benches.lowpass_thd(simulator, f"thd_{trimmed}", trimmed)["lp_thd_pct"]
    ratio = model_thd / transistor_thd
    source, netlist = ("model", model) if 0.5 <= ratio <= 2 else ("transistors", simulator)
    print(f"thd record taken on the {source}")
    rows = []
    for frequency in THD_FREQUENCIES:
        for amplitude in THD_AMPLITUDES:
            name = f"record_{source}_{frequency / 1e3:g}k_{amplitude * 1e6:g}u"
            result = benches.lowpass_thd(netlist, name, trimmed, frequency=frequency, amplitude=amplitude)
            rows.append((frequency, amplitude, result["lp_thd_pct"]))
    write_table(simulator.folder / "thd_record.txt", ("frequency_hz", "amplitude_a", "thd_pct"), rows)
    figures.update({"trimmed_code": trimmed, "thd_model_pct": model_thd, "thd_transistor_pct": transistor_thd,
                    "thd_ratio": ratio, "record_on_model": int(source == "model"),
                    "thd_greatest_pct": max(row[2] for row in rows)})
    return figures


class ModelFilter:
    """The model filter's ac runs under names of their own, beside the transistor runs."""

    def __init__(self, model):
        self.model = model

    def ac(self, f0code, qcode, **options):
        return self.model.ac(f0code, qcode, name=f"model_ac_{f0code}_{qcode}", **options)


BENCHES = {"model": run_model, "sweep": run_sweep, "spread": run_spread, "thd_record": run_thd_record}


def main(argv=None):
    return benches.command_main("dietune.model", BENCHES, argv, default="model", errors=(law.FitError,))


if __name__ == "__main__":
    sys.exit(main())
