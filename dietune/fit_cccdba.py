"""Fit of the CCCDBA's Verilog-A model (model/cccdba.va) to transistor-level runs of the block."""

import numpy as np
from scipy import optimize

from . import law
from .law import FitError, ekv_inverse, softplus
from .measure import MeasurementError
from .sim import SimulationError

BIASES = (0.11e-6, 1e-6, 3e-6, 10e-6, 27e-6, 58e-6)
SWEEP = 20e-6
SWEEP_STEP = 0.5e-6
FREQUENCIES = (1e3, 10e3, 100e3, 1e6)

TERMINAL_VECTORS = ["v(p)", "v(n)", "v(z)", "v(w1)", "v(vmid)", "i(vpmeter)", "i(vnmeter)",
                    "i(vzmeter)", "i(vinv1meter)", "i(vinv2meter)", "i(vw1meter)"]


def bench(instance="xdut p n z w1 w2 pinv1 pinv2 ib vdd 0 vmid cccdba"):
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        "vmidsource vmid 0 {vdd/2}",
        "iib vdd ib dc 10u",
        instance,
        "",
        "* z held at vmid, or driven for its admittance and the buffer transfer",
        "vzmeter z vmid dc 0 ac 0",
        "",
        "* terminal drives",
        "ip vmid pdrive dc 0 ac 0",
        "vpmeter pdrive p 0",
        "in vmid ndrive dc 0 ac 0",
        "vnmeter ndrive n 0",
        "iw vmid wdrive dc 0 ac 0",
        "vw1meter wdrive w1 0",
        "* rwload drops to 1 ohm to hold w1 for the z to w transfer",
        "rwload wdrive vmid 1e12",
        "",
        "* inverted copies held at vmid",
        "vinv1meter pinv1 vmid 0",
        "vinv2meter pinv2 vmid 0",
    ])


def control(name, biases=BIASES):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    vectors = " ".join(TERMINAL_VECTORS)
    sweep = f"{-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}"
    points = f"dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    for index, bias in enumerate(biases):
        lines += [
            "",
            f"* bias {bias * 1e6:g} uA",
            f"alter iib dc = {bias:g}",
            f"dc ip {sweep}",
            f"wrdata {name}_dc_p_{index}.txt {vectors}",
            f"dc in {sweep}",
            f"wrdata {name}_dc_n_{index}.txt {vectors}",
            f"dc iw {sweep}",
            f"wrdata {name}_dc_w_{index}.txt {vectors}",
            "alter ip acmag = 1",
            f"ac {points}",
            f"wrdata {name}_ac_p_{index}.txt {vectors}",
            "alter ip acmag = 0",
            "alter in acmag = 1",
            f"ac {points}",
            f"wrdata {name}_ac_n_{index}.txt {vectors}",
            "alter in acmag = 0",
            "alter iw acmag = 1",
            f"ac {points}",
            f"wrdata {name}_ac_w_{index}.txt {vectors}",
            "alter iw acmag = 0",
            "alter rwload = 1",
            "alter vzmeter acmag = 1",
            f"ac {points}",
            f"wrdata {name}_ac_z_{index}.txt {vectors}",
            "alter rwload = 1e12",
            f"ac {points}",
            f"wrdata {name}_ac_zo_{index}.txt {vectors}",
            "alter vzmeter acmag = 0",
        ]
    lines += [".endc"]
    return "\n".join(lines)


# reading the runs

def table(folder, name, tag, index, complex_values=False):
    path = folder / f"{name}_{tag}_{index}.txt"
    try:
        with open(path) as handle:
            columns = handle.readline().split()
        raw = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if not np.all(np.isfinite(raw)) or raw.shape[1] != len(columns):
        raise FitError(f"{path} holds a garbled table")
    vectors = {"scale": raw[:, 0]}
    if complex_values:
        if raw.shape[1] != 1 + 2 * len(TERMINAL_VECTORS):
            raise FitError(f"{path}: {raw.shape[1]} columns for {len(TERMINAL_VECTORS)} complex vectors")
        for position, vector in enumerate(TERMINAL_VECTORS):
            vectors[vector] = raw[:, 1 + 2 * position] + 1j * raw[:, 2 + 2 * position]
    else:
        if columns[1:] != TERMINAL_VECTORS:
            raise FitError(f"{path}: columns {columns[1:]}")
        for position, vector in enumerate(TERMINAL_VECTORS):
            vectors[vector] = raw[:, 1 + position]
    return vectors


def collect(folder, name, biases=BIASES):
    """Per bias, the dc sweeps and the small-signal figures at each frequency."""
    records = []
    for index, bias in enumerate(biases):
        sweep_p = table(folder, name, "dc_p", index)
        sweep_n = table(folder, name, "dc_n", index)
        sweep_w = table(folder, name, "dc_w", index)
        drive_p = table(folder, name, "ac_p", index, True)
        drive_n = table(folder, name, "ac_n", index, True)
        drive_w = table(folder, name, "ac_w", index, True)
        drive_z = table(folder, name, "ac_z", index, True)
        open_z = table(folder, name, "ac_zo", index, True)
        frequency = drive_p["scale"].real
        if len(frequency) != len(FREQUENCIES) or not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
            raise FitError(f"ac run at bias {bias:g} has frequencies {frequency}")
        records.append({
            "bias": bias,
            "frequency": frequency,
            "sweep": {
                "p": (sweep_p["i(vpmeter)"], sweep_p["v(p)"] - sweep_p["v(vmid)"],
                      {"z": sweep_p["i(vzmeter)"], "inv1": sweep_p["i(vinv1meter)"], "inv2": sweep_p["i(vinv2meter)"]}),
                "n": (sweep_n["i(vnmeter)"], sweep_n["v(n)"] - sweep_n["v(vmid)"], {"z": sweep_n["i(vzmeter)"]}),
                "w": (sweep_w["i(vw1meter)"], sweep_w["v(w1)"] - sweep_w["v(z)"], {}),
            },
            "impedance": {
                "p": drive_p["v(p)"] / drive_p["i(vpmeter)"],
                "n": drive_n["v(n)"] / drive_n["i(vnmeter)"],
                "w": drive_w["v(w1)"] / drive_w["i(vw1meter)"],
            },
            "transfer": {
                "pz": drive_p["i(vzmeter)"] / drive_p["i(vpmeter)"],
                "pinv1": -drive_p["i(vinv1meter)"] / drive_p["i(vpmeter)"],
                "pinv2": -drive_p["i(vinv2meter)"] / drive_p["i(vpmeter)"],
                "nz": -drive_n["i(vzmeter)"] / drive_n["i(vnmeter)"],
                "zw": -drive_z["i(vw1meter)"] / drive_z["v(z)"],
            },
            "admittance": {
                "z": -drive_z["i(vzmeter)"] / drive_z["v(z)"],
                "z_open": -open_z["i(vzmeter)"] / open_z["v(z)"],
            },
        })
    return records


# bias dependence shared by the model's parameters

REFERENCE = 10e-6


def log_bias(current):
    return np.log(np.maximum(np.asarray(current, dtype=float), 1e-15) / REFERENCE)


def mirror_speed(bias, i_spec):
    """gm of a mirror diode at bias, against its value at the reference current."""
    def conductance(current):
        rest = ekv_inverse(np.asarray(current, dtype=float) / i_spec)
        return softplus(rest / 2) / (1 + np.exp(-rest / 2))
    return conductance(bias) / conductance(REFERENCE)


def inversion(bias, i_spec):
    """q/(1 + q) of the normalised inversion charge q, 0 in weak and 1 in strong inversion."""
    charge = softplus(ekv_inverse(np.asarray(bias, dtype=float) / i_spec) / 2)
    return charge / (1 + charge)


def lag(bias, tau, i_spec):
    return tau / mirror_speed(bias, i_spec)


def offset(bias, offset_0, offset_1):
    return offset_0 + offset_1 * np.sqrt(np.asarray(bias, dtype=float) / REFERENCE)


# terminal law

def loop_bias(bias, terminal):
    """Rest current of each half, the pin current through the feed mirrors."""
    return terminal["gain_bias"] * bias * (1 + terminal["drift_bias"] * log_bias(bias))


def slope_scale(bias, terminal):
    level = log_bias(bias)
    return 1 + terminal["slope_drift_1"] * level + terminal["slope_drift_2"] * level ** 2


def half_pairs(bias, terminal):
    scale = slope_scale(bias, terminal)
    return (terminal["ispec_n"], terminal["slope_n"] * scale), (terminal["ispec_p"], terminal["slope_p"] * scale)


def halves(voltage, bias, terminal):
    """Currents of the N and P halves at a voltage above the terminal's rest."""
    n_half, p_half = half_pairs(bias, terminal)
    rest = loop_bias(bias, terminal)
    current_n = law.half_current(-np.asarray(voltage, dtype=float), rest, *n_half)
    current_p = law.half_current(voltage, rest, *p_half)
    return current_n, current_p


def inner_voltage(voltage, bias, terminal):
    return voltage - offset(bias, terminal["offset_0"], terminal["offset_1"])


def terminal_resistance(bias, terminal):
    n_half, p_half = half_pairs(bias, terminal)
    return law.resistance(loop_bias(bias, terminal), n_half, p_half)


TERMINAL_KEYS = ("ispec_n", "slope_n", "ispec_p", "slope_p", "slope_drift_1", "slope_drift_2",
                 "gain_bias", "drift_bias", "offset_0", "offset_1")


def fit_terminal(records, key, weight=30.0):
    """Law of one terminal from its sweeps and its resistance at 1 kHz. The resistance sets f0,
    so it is weighted well above the sweeps."""
    biases = np.array([record["bias"] for record in records])
    rests = []
    for record in records:
        current, voltage, _ = record["sweep"][key]
        rests.append(np.interp(0.0, current, voltage))
    design = np.column_stack([np.ones_like(biases), np.sqrt(biases / REFERENCE)])
    (offset_0, offset_1), *_ = np.linalg.lstsq(design, np.array(rests), rcond=None)

    resistances = np.array([record["impedance"][key][0].real for record in records])
    if np.any(resistances <= 0):
        raise FitError(f"the {key} terminal has a resistance that is not positive")
    i_spec, slope_vt, _ = law.fit_resistance(biases, resistances)

    def unpack(parameters):
        ispec_n, slope_n, ispec_p, slope_p = np.exp(parameters[:4])
        return {"ispec_n": ispec_n, "slope_n": slope_n, "ispec_p": ispec_p, "slope_p": slope_p,
                "slope_drift_1": 0.01 * parameters[4], "slope_drift_2": 0.01 * parameters[5],
                "gain_bias": np.exp(parameters[6]), "drift_bias": 0.01 * parameters[7],
                "offset_0": offset_0, "offset_1": offset_1}

    def residual(parameters):
        terminal = unpack(parameters)
        parts = []
        for record in records:
            current, voltage, _ = record["sweep"][key]
            current_n, current_p = halves(inner_voltage(voltage, record["bias"], terminal), record["bias"], terminal)
            parts.append((current_p - current_n - current) / SWEEP)
        parts.append(weight * np.log(terminal_resistance(biases, terminal) / resistances))
        return np.concatenate(parts)

    start = np.array([np.log(i_spec), np.log(slope_vt), np.log(i_spec / 2), np.log(slope_vt), 0, 0, 0, 0])
    result = optimize.least_squares(residual, start, method="trf", x_scale="jac", max_nfev=3000)
    if not result.success:
        raise FitError(f"the {key} terminal fit did not converge: {result.message}")
    terminal = unpack(result.x)
    sweep_error = 0.0
    for record in records:
        current, voltage, _ = record["sweep"][key]
        current_n, current_p = halves(inner_voltage(voltage, record["bias"], terminal), record["bias"], terminal)
        sweep_error = max(sweep_error, float(np.max(np.abs(current_p - current_n - current))) / SWEEP)
    resistance_error = float(np.max(np.abs(terminal_resistance(biases, terminal) / resistances - 1)))
    return terminal, {f"{key}_sweep": sweep_error, f"{key}_resistance": resistance_error}


# copies

def half_conductances(bias, terminal):
    n_half, p_half = half_pairs(bias, terminal)
    rest = loop_bias(bias, terminal)
    return law.half_conductance(rest, *n_half), law.half_conductance(rest, *p_half)


def copy_rows(current_n, current_p, sign):
    """Design rows of one path's output, A_P(I_P) - A_N(I_N) times sign, linear in the six gains."""
    rows = []
    for current, factor in ((current_p, sign), (current_n, -sign)):
        level = log_bias(current)
        rows += [factor * current, factor * current * level, factor * current * level ** 2]
    return np.column_stack(rows)


def slope_rows(bias, terminal, sign):
    """Design row of the small-signal gain of one path at rest."""
    conductance_n, conductance_p = half_conductances(bias, terminal)
    total = conductance_n + conductance_p
    level = log_bias(loop_bias(bias, terminal))
    basis = np.array([1.0, level + 1, level ** 2 + 2 * level])
    return np.concatenate([sign * conductance_p / total * basis, sign * conductance_n / total * basis])


def fit_copies(records, terminals, weight=30.0):
    """Gains of the pz, nz and pinv paths, each half its own, from the dc sweeps and the 1 kHz gains.
    The p sweep leaves n open at rest and the other way round, so each sweep of z holds the rest
    output of the idle path too; pz and nz are fitted together for that reason."""
    z_rows, z_targets, inv_rows, inv_targets = [], [], [], []
    for record in records:
        bias = record["bias"]
        rest_n = {}
        for key in "pn":
            current_n, current_p = halves(0.0, bias, terminals[key])
            rest_n[key] = (np.atleast_1d(current_n), np.atleast_1d(current_p))

        current, voltage, outputs = record["sweep"]["p"]
        current_n, current_p = halves(inner_voltage(voltage, bias, terminals["p"]), bias, terminals["p"])
        idle = np.repeat(copy_rows(*rest_n["n"], -1.0), len(current), axis=0)
        z_rows.append(np.hstack([copy_rows(current_n, current_p, 1.0), idle]) / SWEEP)
        z_targets.append(outputs["z"] / SWEEP)
        inv_rows.append(copy_rows(current_n, current_p, -1.0) / SWEEP)
        inv_targets.append(outputs["inv1"] / SWEEP)

        current, voltage, outputs = record["sweep"]["n"]
        current_n, current_p = halves(inner_voltage(voltage, bias, terminals["n"]), bias, terminals["n"])
        idle = np.repeat(copy_rows(*rest_n["p"], 1.0), len(current), axis=0)
        z_rows.append(np.hstack([idle, copy_rows(current_n, current_p, -1.0)]) / SWEEP)
        z_targets.append(outputs["z"] / SWEEP)

        gains = record["transfer"]
        z_rows.append(weight * np.concatenate([slope_rows(bias, terminals["p"], 1.0), np.zeros(6)])[None, :])
        z_targets.append(weight * np.atleast_1d(gains["pz"][0].real))
        z_rows.append(weight * np.concatenate([np.zeros(6), slope_rows(bias, terminals["n"], 1.0)])[None, :])
        z_targets.append(weight * np.atleast_1d(gains["nz"][0].real))
        inv_rows.append(weight * slope_rows(bias, terminals["p"], 1.0)[None, :])
        inv_targets.append(weight * np.atleast_1d(gains["pinv1"][0].real))

    z_gains, *_ = np.linalg.lstsq(np.vstack(z_rows), np.concatenate(z_targets), rcond=None)
    inv_gains, *_ = np.linalg.lstsq(np.vstack(inv_rows), np.concatenate(inv_targets), rcond=None)
    names = ("p_0", "p_1", "p_2", "n_0", "n_1", "n_2")
    params = {}
    for path, values in (("pz", z_gains[:6]), ("nz", z_gains[6:]), ("pinv", inv_gains)):
        for suffix, value in zip(names, values):
            params[f"{path}_{suffix}"] = float(value)
    return params


# lags, z and the buffer's gain

def measured_lag(frequency, transfer, limit=0.3):
    """Time constant from the phase at the highest frequency where it stays below limit."""
    phase = -np.angle(transfer)
    usable = np.nonzero(np.abs(phase) < limit)[0]
    if usable.size == 0:
        raise FitError("no frequency with a phase below the limit")
    index = usable[-1]
    return np.tan(phase[index]) / (2 * np.pi * frequency[index])


def fit_lag(biases, taus):
    taus = np.asarray(taus)
    if np.any(taus <= 0):
        raise FitError(f"a lag that is not positive: {taus}")

    def residual(parameters):
        tau, i_spec = np.exp(parameters)
        return np.log(lag(biases, tau, i_spec) / taus)

    start = np.log([np.interp(REFERENCE, biases, taus), 1e-6])
    result = optimize.least_squares(residual, start, method="trf", x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"the lag fit did not converge: {result.message}")
    tau, i_spec = np.exp(result.x)
    return float(tau), float(i_spec), float(np.max(np.abs(np.expm1(result.fun))))


def fit_z(records, terminals):
    biases = np.array([record["bias"] for record in records])
    omega = 2 * np.pi * FREQUENCIES[0]
    conductance = np.array([record["admittance"]["z_open"][0].real for record in records])
    if np.any(conductance <= 0):
        raise FitError("z has an output conductance that is not positive")
    early = float(np.exp(np.mean(np.log(biases / conductance))))
    ground = np.array([record["admittance"]["z_open"][0].imag for record in records]) / omega
    held = np.array([record["admittance"]["z"][0].imag for record in records]) / omega
    shape = inversion(biases, terminals["w"]["ispec_n"])
    design = np.column_stack([np.ones_like(biases), shape])
    (cz_0, cz_1), *_ = np.linalg.lstsq(design, ground, rcond=None)
    (czw_0, czw_1), *_ = np.linalg.lstsq(design, held - ground, rcond=None)
    params = {"early_z": early, "cz_0": float(cz_0), "cz_1": float(cz_1),
              "czw_0": float(czw_0), "czw_1": float(czw_1)}
    errors = {"z_conductance": float(np.max(np.abs(biases / early / conductance - 1))),
              "z_capacitance": float(np.max(np.abs((design @ [cz_0, cz_1] + design @ [czw_0, czw_1]) / held - 1)))}
    return params, errors


def fit_buffer(records, terminals, params):
    biases = np.array([record["bias"] for record in records])
    # w1 is held at vmid for the transfer, so its pair sits its rest offset away from rest
    gains = []
    for record in records:
        bias, terminal = record["bias"], terminals["w"]
        held = -offset(bias, terminal["offset_0"], terminal["offset_1"])
        step = 1e-5
        upper_n, upper_p = halves(held + step, bias, terminal)
        lower_n, lower_p = halves(held - step, bias, terminal)
        conductance = ((upper_p - upper_n) - (lower_p - lower_n)) / (2 * step)
        gains.append(record["transfer"]["zw"][0].real / conductance)
    gains = np.array(gains)
    level = log_bias(biases)
    design = np.column_stack([np.ones_like(level), level, level ** 2])
    values, *_ = np.linalg.lstsq(design, gains, rcond=None)
    coupling = params["czw_0"] + params["czw_1"] * inversion(biases, terminals["w"]["ispec_n"])
    taus = []
    for record, capacitance in zip(records, coupling):
        frequency = record["frequency"]
        follower = record["transfer"]["zw"] - 1j * 2 * np.pi * frequency * capacitance
        taus.append(measured_lag(frequency, follower))
    tau, i_spec, lag_error = fit_lag(biases, taus)
    result = {"w_gain_0": float(values[0]), "w_gain_1": float(values[1]), "w_gain_2": float(values[2]),
              "tau_zw": tau, "ispec_zw": i_spec}
    errors = {"w_gain": float(np.max(np.abs(design @ values / gains - 1))), "zw_lag": lag_error}
    return result, errors


def fit_records(records):
    params, errors = {}, {}
    terminals = {}
    for key in "pnw":
        terminals[key], terminal_errors = fit_terminal(records, key)
        errors.update(terminal_errors)
        for name in TERMINAL_KEYS:
            params[f"{key}_{name}"] = float(terminals[key][name])
    params.update(fit_copies(records, terminals))
    biases = np.array([record["bias"] for record in records])
    for path, key in (("pz", "pz"), ("nz", "nz"), ("pinv", "pinv1")):
        taus = [measured_lag(record["frequency"], record["transfer"][key]) for record in records]
        tau, i_spec, lag_error = fit_lag(biases, taus)
        params[f"tau_{path}"], params[f"ispec_{path}"] = tau, i_spec
        errors[f"{path}_lag"] = lag_error
    z_params, z_errors = fit_z(records, terminals)
    params.update(z_params)
    errors.update(z_errors)
    buffer_params, buffer_errors = fit_buffer(records, terminals, params)
    params.update(buffer_params)
    errors.update(buffer_errors)
    for name, value in params.items():
        if not np.isfinite(value):
            raise FitError(f"{name} came out as {value}")
    return params, errors


def fit(simulate):
    """Parameters of the cccdba_va model card, fitted to the CCCDBA of the netlist that simulate runs."""
    name = "cccdba_fit"
    try:
        folder = simulate(name, bench() + "\n" + control(name))
        records = collect(folder, name)
    except MeasurementError as error:
        raise SimulationError(str(error)) from error
    params, errors = fit_records(records)
    return {"params": params, "errors": errors}
