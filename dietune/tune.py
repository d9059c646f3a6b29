"""The tune bench: the self-calibrating f0 loop from reset to lock, the filter at the code held,
the clock's tones at the outputs in tune mode, and the code that reaches the DAC without vddd."""

import os
from pathlib import Path
import resource
import sys

import numpy as np

from . import benches, logic, measure, trim
from .measure import MeasurementError
from .sim import OUTPUT_SOURCES, ROOT, SimulationError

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
        late = settled & (time >= time[-1] - hold)
        moves = values[late]
        span = f"; codes {moves.min()} to {moves.max()} over its last {1e6 * hold:.0f} us" if moves.size else ""
        raise MeasurementError(f"locked was never asserted in {1e6 * time[-1]:.1f} us{span}")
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


# benches

# the run stops HOLD_AFTER_LOCK after the first assertion of locked, or at LOCK_LIMIT without it
LOCK_LIMIT = 60e-6
HOLD_MARGIN = 0.5e-6
LOCK_TIMEOUT = 4800
# the logic may see an input late by a rejected time step, far inside its clock's 62.5 ns
COSIM_LAG = 2e-9
TUNE_RISE = 0.1e-6
RESET_RELEASE = 0.3e-6
SPUR_SETTLE = 1e-6
SPUR_WINDOW = 2e-6
CLOCK_PERIOD = FRAME / 16
CLOCK_FILE = "clock.txt"
VDDD_OFF_CODE = 0b101010101
VDDD_OFF_RAMP = 1e-6
VDDD_OFF_STOP = 2e-6
PHASES = {"reset_m": (0, 6), "integrate": (6, 14), "strobe": (14, 15)}


def supply(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set to a number") from error


def pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def square(level, edges, stop, start_high=False):
    """pwl points of a line that toggles at each time of edges, with 1 ns edges."""
    high = start_high
    points = [(0.0, level * high)]
    for time in edges:
        points += [(time, level * high), (time + 1e-9, level * (not high))]
        high = not high
    points.append((stop, level * high))
    return points


def frame_lines(code, vddd, stop):
    """The logic's outputs of a locked loop at code, as alters of the fixture's pwl sources: code
    lines held, the frame's phases every frame, and the probe alternating frame by frame."""
    frames = int(round(stop / FRAME))
    lines = []
    for bit in range(CODE_BITS):
        level = vddd * ((code >> bit) & 1)
        lines.append(f"alter @vlogic_code{bit}[pwl] = {pwl([(0, level), (stop, level)])}")
    for name, (first, last) in PHASES.items():
        edges = []
        for frame in range(frames):
            edges += [frame * FRAME + first * CLOCK_PERIOD, frame * FRAME + last * CLOCK_PERIOD]
        if first == 0:
            # high from the frame's start: the first rise sits at zero, where the line starts high
            edges = edges[1:]
        lines.append(f"alter @vlogic_{name}[pwl] = {pwl(square(vddd, edges, stop, start_high=first == 0))}")
    lines.append(f"alter @vlogic_probe[pwl] = {pwl(square(vddd, [n * FRAME for n in range(1, frames)], stop))}")
    return lines


def clock_file(folder, stop):
    """The logic's clock as the d_source file of the loop fixture: a rise at every period from
    the first, states as strengths, times in seconds."""
    lines = ["* 16 MHz reference clock of the logic", "0 0s"]
    for edge in range(2, 2 * int(round(stop / CLOCK_PERIOD)) + 1):
        lines.append(f"{edge * CLOCK_PERIOD / 2:.12e} {'1s' if edge % 2 == 0 else '0s'}")
    (Path(folder) / CLOCK_FILE).write_text("\n".join(lines) + "\n")


def clock_line(vddd, stop):
    edges = [n * CLOCK_PERIOD / 2 for n in range(1, int(round(stop / CLOCK_PERIOD)) * 2)]
    return f"alter @vclk[pwl] = {pwl(square(vddd, edges, stop))}"


class Loop:
    """The loop alone, from reset to lock, through the loop fixture and the logic by d_cosim."""

    def __init__(self, simulator):
        self.simulator = simulator

    def deck(self, model, body):
        return "\n".join([
            "* dietune loop from reset to lock",
            f".include {self.simulator.header}",
            f".include {self.simulator.netlist}",
            f".include {ROOT / 'cells' / 'dietune.spice'}",
            f".include {ROOT / 'benches' / 'tune_logic.spice'}",
            f".include {model}",
            f".param f0code={trim.NOMINAL_F0_CODE} qcode={trim.NOMINAL_Q_CODE} powered=1 ramp=1n tcode=1n "
            f"ttune={TUNE_RISE:.6g} trst={RESET_RELEASE:.6g}",
            f".include {ROOT / 'benches' / 'fixture_loop.spice'}",
            # the step control's charge floor at 100 fC: at 10 fC it held every edge of the level
            # shifters, the phase gates and the latch to steps of 2 to 60 ps, 1,480 points a
            # frame. ngspice integrates charge, so the charge that a switch leaves is kept
            # either way. At 1 pC the step failed at ff_cold
            ".options klu chgtol=1e-13",
            body,
            ".end",
            "",
        ])

    def lock(self, limit=LOCK_LIMIT, hold=HOLD_AFTER_LOCK + HOLD_MARGIN):
        """The loop from reset until hold after the first assertion of locked, or until limit."""
        model = logic.compile_cosim(self.simulator.folder)
        clock_file(self.simulator.folder, limit)
        vectors = " ".join(f"v(code{bit})" for bit in range(CODE_BITS)) + " v(locked)"
        vddd = supply("vddd")
        body = "\n".join([
            ".control",
            # XSPICE sets trtol to 1 in any deck with a digital device; the lock takes back the
            # default of 7 that every analog deck of the project runs at
            "set xtrtol=7",
            "save " + vectors.replace("v(", "").replace(")", ""),
            f"stop when v(locked) > {vddd / 2:.4g}",
            f"tran 1n {limit:.9g} 0 5n",
            "let last = length(time) - 1",
            "let held = time[last] + " + f"{hold:.6g}",
            "if held < " + f"{limit:.9g}",
            "  delete all",
            "  stop when time > $&held",
            "  resume",
            "end",
            f"wrdata lock.txt {vectors}",
            ".endc",
        ])
        self.simulator.run("lock", self.deck(model, body), timeout=LOCK_TIMEOUT, cosim_lag=COSIM_LAG)
        names = [f"code{bit}" for bit in range(CODE_BITS)] + ["locked"]
        try:
            time, lines = measure.read_wrdata(self.simulator.folder / "lock.txt",
                                              {"names": names, "drop_repeats": True})
        except MeasurementError as error:
            raise SimulationError(str(error)) from error
        return time, np.array([lines[f"code{bit}"] for bit in range(CODE_BITS)]), lines["locked"]


def spur(simulator, code, vddd, stop=SPUR_SETTLE + SPUR_WINDOW):
    """Largest tone on a multiple of half the frame rate at each output, whole IP in tune mode."""
    vdd = supply("vdd")
    meters = " ".join(f"i({meter})" for meter in OUTPUT_SOURCES.values()) + " i(vsupply)"
    body = "\n".join([
        "isrc vmid iin dc 0",
        ".control",
        f"alter @vtune[pwl] = {pwl([(0, vdd), (stop, vdd)])}",
        clock_line(vddd, stop),
        *frame_lines(code, vddd, stop),
        f"tran 1n {stop:.9g} 0 2n",
        f"wrdata spur.txt {meters}",
        ".endc",
    ])
    simulator.run("spur", simulator.deck(f"dietune in tune mode at code {code}, no input", code,
                                         trim.NOMINAL_Q_CODE, body))
    try:
        time, outputs = measure.read_wrdata(simulator.folder / "spur.txt",
                                            {"names": list(OUTPUT_SOURCES) + ["supply"], "drop_repeats": True})
    except MeasurementError as error:
        raise SimulationError(str(error)) from error
    # vsupply feeds the IP alone; its mean over the window is the supply in tune mode
    supply_current = outputs.pop("supply")
    window = time >= time[-1] - SPUR_WINDOW
    figures = {"idd_tune_ua": -1e6 * float(np.trapezoid(supply_current[window], time[window]) /
                                         (time[window][-1] - time[window][0]))}
    for name, values in outputs.items():
        amplitude, frequency = largest_tone(time, values, TONE_SPACING, SPUR_WINDOW)
        figures[f"spur_na_{name}"] = 1e9 * amplitude
        figures[f"spur_mhz_{name}"] = frequency / 1e6
    return figures


def code_without_vddd(simulator, pins=VDDD_OFF_CODE, ramp=VDDD_OFF_RAMP, stop=VDDD_OFF_STOP):
    """The code at the DAC after a power-up of vdd with tune high and vddd held at 0, so that the
    logic's lines stay at 0, against the code on the pins. An operating point with vddd at 0
    finds no solution through the detectors' hysteresis, so the state is reached by the ramp
    that a receiver gives it."""
    vdd = supply("vdd")
    nodes = [f"xdut.xloop.dac{bit}" for bit in range(CODE_BITS)]
    lines = ["isrc vmid iin dc 0", ".control",
             "save " + " ".join(nodes),
             "alter @vdddsrc[pwl] = [ 0 0 1 0 ]",
             f"alter @vtune[pwl] = {pwl([(0, 0), (ramp, vdd), (stop, vdd)])}",
             # an unpowered logic drives its lines at 0, reset and the code's top bit too
             "alter @vlogic_code8[pwl] = [ 0 0 1 0 ]",
             "alter @vlogic_reset_m[pwl] = [ 0 0 1 0 ]",
             f"tran 1n {stop:.9g} 0 5n",
             "let last = length(time) - 1"]
    for bit, node in enumerate(nodes):
        lines += [f"let dac{bit} = v({node})[last]", f'echo "dac {bit} $&dac{bit}"']
    lines.append(".endc")
    log = simulator.run("vddd_off", simulator.deck(f"dietune powered up with vddd at 0, pins at code {pins}",
                                                   pins, trim.NOMINAL_Q_CODE, "\n".join(lines),
                                                   powered=0, ramp=ramp, tcode=ramp))
    levels = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "dac":
            try:
                levels[int(fields[1])] = float(fields[2])
            except ValueError:
                raise SimulationError(f"unparsed line: {line.strip()}") from None
    if sorted(levels) != list(range(CODE_BITS)):
        raise SimulationError(f"{len(levels)} code lines read, {CODE_BITS} expected")
    code = code_of_levels([levels[bit] for bit in range(CODE_BITS)], vdd)
    return {"vddd_off_dac_code": code, "vddd_off_code_error": abs(code - pins)}


def run_tune(simulator):
    vddd = supply("vddd")
    figures = {}
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    time, bits, locked = Loop(simulator).lock()
    figures.update(lock_figures(time, bits, locked, vddd))
    lap = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["lock_cpu_s"] = lap - start
    figures["cosim_lag_ns"] = 1e9 * simulator.cosim_lag

    code = figures["code"]
    readings = benches.Readings(simulator)
    f0 = readings.f0(code)
    figures["f0_khz"] = f0 / 1e3
    figures["f0_error_pct"] = 100 * abs(f0 - trim.TARGET_HZ) / trim.TARGET_HZ
    figures["q"] = readings.q(code)
    figures["bp_peak_db"] = readings.peak_db(code)

    figures.update(spur(simulator, code, vddd))
    figures["spur_na"] = max(value for key, value in figures.items() if key.startswith("spur_na_"))
    figures.update(code_without_vddd(simulator))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    figures["runs"] = simulator.runs
    return figures


BENCHES = {"tune": run_tune}


def main(argv=None):
    return benches.command_main("dietune.tune", BENCHES, argv, errors=(logic.LogicError,))


if __name__ == "__main__":
    sys.exit(main())
