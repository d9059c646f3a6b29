"""Fits of the Verilog-A models of X1 (cccda), X0 (cccda_input) and the summing mirror to their transistor cells."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import law

RSENSE = 10e3
SWEEP = 20e-6
SWEEP_STEP = 0.5e-6
OUTPUT_SWING = 0.5
LOW, HIGH = 1e3, 1e6
CTERM_FLOOR = 50e-15


@dataclass(frozen=True)
class Block:
    subckt: str
    module: str
    ports: tuple
    terminal: str
    outputs: tuple
    # +1 where an output delivers I_P - I_N (X1), -1 where it delivers I_N - I_P
    sign: int
    ratio: float
    biases: tuple
    # fitted over the whole range of bias, or at the one fixed bias
    tuned: bool


X1 = Block("cccda", "cccda_va", ("p", "n", "zp1", "zp2", "zp3", "zp4", "zp5", "zp6", "ib", "vdd", "vss", "vmid"),
           "p", ("zp2", "zp3", "zp4", "zp5", "zp6"), 1, 1.0,
           tuple(value * 1e-6 for value in (0.01, 0.03, 0.11, 0.3, 0.6, 1, 1.5, 2.2, 3, 4.7, 7, 10,
                                            14, 20, 27, 40, 58, 62)), True)
X0 = Block("cccda_input", "cccda_input_va", ("n", "zp1", "zp2", "zp3", "zp4", "ib", "vdd", "vss", "vmid"),
           "n", ("zp1", "zp2", "zp3", "zp4"), -1, 2.0, (8e-6, 10e-6, 12e-6), False)
SUMMER = Block("summer", "summer_va", ("in", "out", "ib", "vdd", "vss", "vmid"),
               "in", ("out",), -1, 2.5, (8e-6, 10e-6, 12e-6), False)
BLOCKS = {"cccda": X1, "cccda_input": X0, "summer": SUMMER}


def weight(block, bias):
    """X1's figures count most where the filter's nominal Q code runs it, 1 to 30 uA.

    Above 30 uA the loop runs out of headroom at the low supply (3.0 V, 70 C), where its
    resistance stops falling, so those biases count least."""
    if not block.tuned:
        return 1.0
    if 0.9e-6 <= bias <= 31e-6:
        return 1.0
    return 0.1 if bias > 31e-6 else 0.3


# decks

def deck_body(block, name):
    nodes = {port: port for port in block.ports}
    nodes.update({"vss": "0", "vdd": "vdd", "vmid": "vmid", "ib": "ib"})
    if block is X1:
        nodes.update({"n": "vmid", "zp1": "vmid"})
    lines = [
        "vdd vdd 0 {vdd}",
        "vmid vmid 0 {vdd/2}",
        "iib vdd ib dc 10u",
        f"iterm vmid {block.terminal} dc 0 ac 1",
        f"rterm {block.terminal} vmid 1g",
        f"xdut {' '.join(nodes[port] for port in block.ports)} {block.subckt}",
    ]
    lines += [f"v{output} {output} vmid 0" for output in block.outputs]
    meters = " ".join(f"i(v{output})" for output in block.outputs)
    first = block.outputs[0]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, bias in enumerate(block.biases):
        lines += [
            f"alter iib dc={bias:.6g}",
            f"dc iterm {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}",
            f"wrdata {name}_dc{index}.txt v({block.terminal},vmid) {meters}",
            f"ac dec 3 {LOW:g} {HIGH:g}",
            f"wrdata {name}_ac{index}.txt v({block.terminal}) {meters}",
            f"dc v{first} {-OUTPUT_SWING:g} {OUTPUT_SWING:g} 0.1",
            f"wrdata {name}_out{index}.txt i(v{first})",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def read_table(path, columns, scale):
    """A wrdata table whose scale must be the one asked for, so a failed analysis that left the
    previous plot behind is not read as this one."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise law.FitError(f"cannot read {path}: {error}") from error
    if table.shape != (len(scale), columns) or not np.all(np.isfinite(table)):
        raise law.FitError(f"{path}: {table.shape} values, {(len(scale), columns)} expected")
    if not np.allclose(table[:, 0], scale, rtol=1e-6, atol=1e-12):
        raise law.FitError(f"{path}: the scale is not the one asked for")
    return table


def measure(block, folder, name):
    """Figures of each bias from a run of deck_body: the terminal's sweep and impedance, the copies'
    transfer and the first output's conductance."""
    count = len(block.outputs)
    currents = np.linspace(-SWEEP, SWEEP, int(round(2 * SWEEP / SWEEP_STEP)) + 1)
    frequencies = np.array([1e3, 10 ** (3 + 1 / 3), 10 ** (3 + 2 / 3), 1e4, 10 ** (4 + 1 / 3),
                            10 ** (4 + 2 / 3), 1e5, 10 ** (5 + 1 / 3), 10 ** (5 + 2 / 3), 1e6])
    voltages = np.linspace(-OUTPUT_SWING, OUTPUT_SWING, 11)
    figures = []
    for index, bias in enumerate(block.biases):
        sweep = read_table(folder / f"{name}_dc{index}.txt", 2 + count, currents)
        ac = read_table(folder / f"{name}_ac{index}.txt", 3 + 2 * count, frequencies)
        output = read_table(folder / f"{name}_out{index}.txt", 2, voltages)
        impedance = ac[:, 1] + 1j * ac[:, 2]
        transfer = np.array([ac[:, 3 + 2 * k] + 1j * ac[:, 4 + 2 * k] for k in range(count)])
        middle = len(voltages) // 2
        figures.append({
            "bias": bias,
            "current": sweep[:, 0],
            "voltage": sweep[:, 1],
            "outputs": sweep[:, 2:].T,
            "impedance": impedance[[0, -1]],
            "transfer": transfer[:, [0, -1]],
            "conductance": -(output[middle + 1, 1] - output[middle - 1, 1]) / (voltages[middle + 1] - voltages[middle - 1]),
        })
    return figures


# the model's own equations, as the modules have them

def loop_bias(block, params, bias):
    return block.ratio * (1 + params.get("ratio_log", 0.0) * np.log(bias / 10e-6)) * bias


def halves(params):
    return (params["n_spec"], params["n_slope"]), (params["p_spec"], params["p_slope"])


def offset(params, loop):
    return params["offset_root"] * np.sqrt(loop / 1e-6) + params.get("offset_lin", 0.0) * loop


def core_voltage(current, loop, n_half, p_half):
    """Voltage above rest at which the law carries the terminal current, by bisection."""
    current = np.asarray(current, dtype=float)
    low, high = np.full(current.shape, -2.0), np.full(current.shape, 2.0)
    for _ in range(70):
        middle = (low + high) / 2
        above = law.terminal_current(middle, loop, n_half, p_half) > current
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def terminal_voltage(block, params, bias, current):
    loop = loop_bias(block, params, bias)
    n_half, p_half = halves(params)
    return core_voltage(current, loop, n_half, p_half) + offset(params, loop) + params["rseries"] * current


def terminal_resistance(block, params, bias):
    loop = loop_bias(block, params, bias)
    n_half, p_half = halves(params)
    return params["rseries"] + law.resistance(loop, n_half, p_half)


def half_currents(block, params, bias, current):
    loop = loop_bias(block, params, bias)
    n_half, p_half = halves(params)
    core = core_voltage(current, loop, n_half, p_half)
    return law.half_current(core, loop, *p_half), law.half_current(-core, loop, *n_half)


def copy_current(block, params, bias, current):
    """Each half's copy has its own gain, which drifts with the current that the half carries."""
    current_p, current_n = half_currents(block, params, bias, current)
    floor = 1e-18
    copy_p = params["gain_p"] * (1 + params["gain_p_log"] * np.log(np.maximum(current_p, floor) / 10e-6)) * current_p
    copy_n = params["gain_n"] * (1 + params["gain_n_log"] * np.log(np.maximum(current_n, floor) / 10e-6)) * current_n
    return block.sign * (copy_p - copy_n)


def copy_gain(block, params, bias, step=1e-9):
    return (copy_current(block, params, bias, np.array([step]))[0]
            - copy_current(block, params, bias, np.array([-step]))[0]) / (2 * step)


def lag_conductance(current, spec):
    """Conductance of a mirror node at current, with the law's shape and a slope of 1 V."""
    rest = law.ekv_inverse(current / spec)
    return spec * law.softplus(rest / 2) / (1 + np.exp(-rest / 2))


def copy_lag(block, params, bias):
    loop = loop_bias(block, params, bias)
    spec = params["lag_spec"]
    return params["lag_t0"] + params["lag_c"] * lag_conductance(10e-6, spec) / lag_conductance(loop, spec)


# fits

def fit_terminal(block, figures):
    spec, slope, _ = law.fit_resistance([f["bias"] * block.ratio for f in figures],
                                        [f["impedance"][0].real for f in figures])
    names = ["n_spec", "n_slope", "p_spec", "p_slope", "rseries", "offset_root"]
    start = [math.log(spec), math.log(slope), math.log(spec), math.log(slope), math.log(20.0), 0.0]
    lower = [math.log(1e-8), math.log(0.012), math.log(1e-8), math.log(0.012), math.log(1.0), -0.1]
    upper = [math.log(1e-3), math.log(0.08), math.log(1e-3), math.log(0.08), math.log(2e3), 0.1]
    if block.tuned:
        names += ["ratio_log", "offset_lin"]
        start += [0.0, 0.0]
        lower += [-0.1, -1e3]
        upper += [0.1, 1e3]

    def unpack(vector):
        params = dict(zip(names, vector))
        for key in ("n_spec", "n_slope", "p_spec", "p_slope", "rseries"):
            params[key] = math.exp(params[key])
        return params

    def residual(vector):
        params = unpack(vector)
        parts = []
        for figure in figures:
            bias, scale = figure["bias"], weight(block, figure["bias"])
            modelled = terminal_resistance(block, params, bias)
            parts.append([scale * math.log(modelled / figure["impedance"][0].real) / 0.002])
            span = np.ptp(figure["voltage"])
            picked = slice(None, None, 4)
            voltage = terminal_voltage(block, params, bias, figure["current"][picked])
            parts.append(0.5 * scale * (voltage - figure["voltage"][picked]) / (0.01 * span))
        return np.concatenate(parts)

    # the halves are told apart only by the sweeps' asymmetry, so the fit starts from either
    # half being the steeper one and keeps the better end
    best = None
    for tilt in (0.0, 0.3, -0.3):
        begin = list(start)
        begin[1] -= tilt
        begin[3] += tilt
        result = optimize.least_squares(residual, begin, bounds=(lower, upper), x_scale="jac", max_nfev=400)
        if np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise law.FitError("the terminal fit did not converge")
    params = unpack(best.x)
    params.setdefault("ratio_log", 0.0)
    params.setdefault("offset_lin", 0.0)
    return params


def fit_capacitance(block, figures):
    omega = 2 * math.pi * np.array([LOW, HIGH])
    values, weights = [], []
    for figure in figures:
        admittance = 1 / figure["impedance"]
        values.append((admittance[1].imag - admittance[0].imag) / (omega[1] - omega[0]))
        weights.append(weight(block, figure["bias"]))
    # the loop's inductive phase can read as no capacitance at all; the floor, below the pin's own
    # wiring, keeps the node from being purely algebraic, which stalled transients at their first step
    return max(float(np.average(values, weights=weights)), CTERM_FLOOR)


def fit_copies(block, params, figures):
    names = ["gain_p", "gain_n", "gain_p_log", "gain_n_log"]

    def residual(vector):
        trial = dict(params, **dict(zip(names, vector)))
        parts = []
        for figure in figures:
            scale = weight(block, figure["bias"])
            modelled = copy_current(block, trial, figure["bias"], figure["current"])
            measured = figure["outputs"].mean(axis=0)
            parts.append(scale * (modelled - measured) / SWEEP / 0.005)
            small = figure["transfer"][:, 0].real.mean()
            parts.append([2 * scale * (copy_gain(block, trial, figure["bias"]) - small) / 0.002])
        return np.concatenate(parts)

    result = optimize.least_squares(residual, [1.0, 1.0, 0.0, 0.0])
    return {name: float(value) for name, value in zip(names, result.x)}


def fit_conductance(block, params, figures):
    """Output conductance as (I_loop/10 uA)^early_exp 10 uA/early."""
    loops = np.array([loop_bias(block, params, f["bias"]) for f in figures])
    measured = np.array([max(f["conductance"], 1e-15) for f in figures])
    weights = np.array([weight(block, f["bias"]) for f in figures])
    if not block.tuned:
        return {"early": float(np.exp(np.average(np.log(loops / measured), weights=weights))), "early_exp": 1.0}
    slope, intercept = np.polyfit(np.log(loops / 10e-6), np.log(measured), 1, w=weights)
    return {"early": float(10e-6 / math.exp(intercept)), "early_exp": float(slope)}


def measured_lag(figure):
    """Time constant of the copies against the terminal voltage, from the phase at 1 MHz."""
    ratio = (figure["transfer"][:, 1] / figure["impedance"][1]) / (figure["transfer"][:, 0] / figure["impedance"][0])
    phase = -float(np.mean(np.unwrap(np.angle(ratio))))
    return phase, math.tan(phase) / (2 * math.pi * HIGH) if 0 < phase < 1.2 else None


def fit_lag(block, params, figures):
    rows = [(f["bias"], measured_lag(f)[1], weight(block, f["bias"])) for f in figures]
    rows = [row for row in rows if row[1] is not None]
    if len(rows) < 3:
        raise law.FitError(f"{block.subckt}: {len(rows)} biases with a usable lag, at least 3 are needed")
    biases, lags, weights = (np.array(column) for column in zip(*rows))
    if not block.tuned:
        trial = dict(params, lag_t0=0.0, lag_c=1.0, lag_spec=params["n_spec"])
        shape = np.array([copy_lag(block, trial, bias) for bias in biases])
        return {"lag_t0": 0.0, "lag_c": float(np.average(lags / shape, weights=weights)), "lag_spec": params["n_spec"]}

    def residual(vector):
        trial = dict(params, lag_t0=math.exp(vector[0]), lag_c=math.exp(vector[1]), lag_spec=math.exp(vector[2]))
        return weights * np.log(np.array([copy_lag(block, trial, bias) for bias in biases]) / lags)

    result = optimize.least_squares(residual, [math.log(1e-9), math.log(4e-9), math.log(1e-6)],
                                    bounds=([math.log(1e-13), math.log(1e-11), math.log(1e-9)],
                                            [math.log(1e-7), math.log(1e-6), math.log(1e-3)]))
    return {"lag_t0": math.exp(result.x[0]), "lag_c": math.exp(result.x[1]), "lag_spec": math.exp(result.x[2])}


def errors(block, params, figures):
    """Worst errors of the fitted equations against the transistor figures they were fitted to."""
    worst = {"resistance": 0.0, "sweep_voltage": 0.0, "sweep_output": 0.0, "lag_mrad": 0.0}
    for figure in figures:
        bias = figure["bias"]
        worst["resistance"] = max(worst["resistance"], law.relative_error(
            float(terminal_resistance(block, params, bias)), float(figure["impedance"][0].real)))
        voltage = terminal_voltage(block, params, bias, figure["current"])
        worst["sweep_voltage"] = max(worst["sweep_voltage"], float(np.max(np.abs(voltage - figure["voltage"]))))
        output = copy_current(block, params, bias, figure["current"])
        worst["sweep_output"] = max(worst["sweep_output"],
                                    float(np.max(np.abs(output - figure["outputs"]))) / SWEEP)
        phase, _ = measured_lag(figure)
        if phase < 1.2:
            modelled = math.atan(2 * math.pi * HIGH * copy_lag(block, params, bias))
            worst["lag_mrad"] = max(worst["lag_mrad"], 1e3 * abs(modelled - phase))
    return worst


def fit_block(block, simulate):
    name = f"fit_{block.subckt}"
    folder = Path(simulate(name, deck_body(block, name)))
    figures = measure(block, folder, name)
    params = {"rsense": RSENSE, "ratio": block.ratio}
    params.update(fit_terminal(block, figures))
    params["cterm"] = fit_capacitance(block, figures)
    params.update(fit_copies(block, params, figures))
    params.update(fit_conductance(block, params, figures))
    params.update(fit_lag(block, params, figures))
    return {"params": {key: float(value) for key, value in params.items()},
            "errors": errors(block, params, figures)}


def fit_cccda(simulate):
    return fit_block(X1, simulate)


def fit_cccda_input(simulate):
    return fit_block(X0, simulate)


def fit_summer(simulate):
    return fit_block(SUMMER, simulate)
