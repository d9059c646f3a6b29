import math

import pytest

from dietune import law, measure, model, trim
from dietune.sim import SimulationError


def test_worst_error_in_both_orders():
    small, large = (40, 1010.0, 1000.0), (511, 2700.0, 2750.0)
    for pairs in ([small, large], [large, small]):
        error, code = model.worst_error(pairs)
        assert code == 511
        assert error == pytest.approx(100 * 50 / 2750)


def test_worst_error_of_no_code_fails():
    with pytest.raises(measure.MeasurementError):
        model.worst_error([])


def test_worst_error_of_a_missing_reading_fails():
    with pytest.raises(law.FitError):
        model.worst_error([(87, 1000.0, float("nan"))])


def synthetic_bias(gains=(0.04, -0.0025, -0.0003), zero_q=2.95, reference=10.2e-6):
    """Bias cell readings made from a known law, as read_bias returns them."""
    params = {"gain_0": gains[0], "gain_1": gains[1], "gain_2": gains[2], "zero_q": zero_q}
    for bit in range(5):
        params[f"weight_q_{bit}"] = (1 << bit) * (1.05 if bit == 0 else 1.0)
    readings = {}
    for code, qcode in model.bias_points(model.BIAS_F0_CODES + model.BIAS_F0_CHECKS,
                                         model.BIAS_Q_CODES + model.BIAS_Q_CHECKS):
        current = model.law_f0_units(params, code) * reference / 88
        readings[("if0a", code, qcode)] = current
        readings[("if0b", code, qcode)] = current
        readings[("iq", code, qcode)] = current * model.law_q_units(params, qcode) / 32
        readings[("ix0", code, qcode)] = 1.02 * reference
    return params, readings


def test_bias_law_recovers_known_parameters():
    truth, readings = synthetic_bias()
    fitted, _, _ = model.bias_law(readings, 10.2e-6)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert fitted["gain_fixed"] == pytest.approx(1.02)


def test_bias_law_with_the_reference_off_by_two_moves_the_gain():
    _, readings = synthetic_bias()
    fitted, _, _ = model.bias_law(readings, 20.4e-6)
    assert fitted["gain_0"] == pytest.approx(0.04 - math.log(2), abs=1e-9)


def test_bias_law_of_a_missing_reading_fails():
    _, readings = synthetic_bias()
    del readings[("iq", trim.NOMINAL_F0_CODE, 0)]
    with pytest.raises(KeyError):
        model.bias_law(readings, 10.2e-6)


def test_bias_readings_garbled_or_short_fail():
    points = model.bias_points((0,), ())
    good = "bias if0a 0 12 1e-7\nbias if0b 0 12 1e-7\nbias iq 0 12 2e-8\nbias ix0 0 12 1e-5\n"
    assert len(model.read_bias(good, points)) == 4
    with pytest.raises(SimulationError):
        model.read_bias(good.replace("2e-8", "two"), points)
    with pytest.raises(SimulationError):
        model.read_bias(good.splitlines()[0], points)


def test_model_netlist_keeps_the_cells_ports(tmp_path):
    fits = {cell: {"params": {"rsense": 1e4}} for cell in model.MODULES}
    built = {cell: tmp_path / f"{cell}.osdi" for cell in model.MODULES}
    text = model.model_netlist(tmp_path, built, fits).read_text()
    for cell, ports in model.PORTS.items():
        assert f".subckt {cell} {ports}" in text
        assert f"ncore {ports} {cell}_fit" in text
        assert f".model {cell}_fit {model.MODULES[cell]} (rsense=10000)" in text


def test_cells_without_a_module_stay_transistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cccdba p n\nm1 p n 0 0 sg13_hv_nmos\n.ends\n"
                       ".subckt levelup in out\nm2 out in 0 0 sg13_lv_nmos\n.ends levelup\n")
    fits = {cell: {"params": {"rsense": 1e4}} for cell in model.MODULES}
    built = {cell: tmp_path / f"{cell}.osdi" for cell in model.MODULES}
    text = model.model_netlist(tmp_path, built, fits, netlist).read_text()
    assert ".subckt levelup in out\nm2 out in 0 0 sg13_lv_nmos\n.ends levelup" in text
    assert "m1 p n" not in text


@pytest.mark.parametrize("cell", sorted(model.PORTS))
def test_modules_and_wrappers_take_the_cells_ports(cell):
    root = model.ROOT
    subckt = [line.split()[2:] for line in (root / "cells" / f"{cell}.spice").read_text().splitlines()
              if line.lower().startswith(f".subckt {cell} ")]
    assert subckt == [model.PORTS[cell].split()]
    source = (root / "model" / f"{cell}.va").read_text()
    header = source[source.index(f"module {model.MODULES[cell]}("):]
    ports = header[header.index("(") + 1:header.index(")")].replace("\n", " ")
    assert [port.strip() for port in ports.split(",")] == model.PORTS[cell].split()
