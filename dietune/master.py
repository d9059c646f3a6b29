"""The balance bench of the self-calibrating loop: short transients of the master at forced
codes find the code that the loop would hold, and the filter is read by ac at that code."""

import math
import re
import sys
from collections import namedtuple

from . import benches, measure, trim
from .sim import SimulationError

FRAME = 1e-6
RESET_END = 375e-9
INTEGRATE_END = 875e-9
# the comparator decides on the falling edge of strobe, at the end of cycle 14
STROBE = 937.5e-9
EDGE = 1e-9
# a step of at most 2 ns between the controls' breakpoints: at the lock deck's 5 ns a code
# change at the frame's start stopped the step on a DAC node at one or another of the eight
# mismatch samples, and 2 ns ran all of them in 0.4 of the time that 0.5 ns took
STEP = 0.5e-9
STEP_LIMIT = 2e-9
CONTROL_RESISTANCE = 1e3
# the f0 outputs that the master does not use sit on diode loads, as in the bias cell's bench
LOADS = {"if0a": (4, 2), "if0b": (4, 2), "iq": (8, 2), "ix0": (4, 2), "is1": (4, 2), "is2": (4, 2), "is3": (4, 2)}

Reading = namedtuple("Reading", "low high threshold")


class BalanceError(RuntimeError):
    pass


def level_wave(levels, high):
    """pwl points of a line that takes levels[k] (0 or 1) through frame k, with 1 ns edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * FRAME
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    points.append((len(levels) * FRAME, levels[-1]))
    return "pwl(" + " ".join(f"{time:.12g} {high if level else 0}" for time, level in points) + ")"


def phase_wave(count, rise, fall, high):
    """pwl points of a line that is high from rise to fall in every frame; a line that rises at
    the start of a frame starts high."""
    points = [(0.0, 1 if rise == 0 else 0)]
    for index in range(count):
        start = index * FRAME
        if rise > 0 or index > 0:
            points += [(start + rise, 0), (start + rise + EDGE, 1)]
        points += [(start + fall, 1), (start + fall + EDGE, 0)]
    points.append((count * FRAME, 0))
    kept = [points[0]] + [point for before, point in zip(points, points[1:]) if point[0] > before[0]]
    return "pwl(" + " ".join(f"{time:.12g} {high if level else 0}" for time, level in kept) + ")"


def frames_body(frames):
    """The master, the bias distributor and the frame controls for a list of (code, probe) frames;
    each frame prints its ramp and threshold as 'frame K ramp threshold'."""
    count = len(frames)
    lines = [
        "vsupply vdd 0 {vdd}",
        "vmidsrc vmidsrc 0 {vdd/2}",
        "rmid vmidsrc vmid 10",
        "iref_src vdd iref dc 10u",
        "rref vdd iref 10meg",
        "xbias iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe",
        "+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd 0 bias",
        "xmaster pm nm zc wm1 nm vmid vmid if0m vdd 0 vmid cccdba",
        "xtune zc zc vout vlow vhigh reset_m integrate im vdd 0 tune_master",
    ]
    for pin, (width, length) in LOADS.items():
        lines.append(f"xload_{pin} {pin} {pin} 0 0 sg13_hv_nmos w={width}u l={length}u "
                     f"as={0.34 * width:.3g}p ad={0.34 * width:.3g}p ps={2 * width + 0.68:.3g}u pd={2 * width + 0.68:.3g}u")
    for bit in range(9):
        levels = [code >> bit & 1 for code, _ in frames]
        lines += [f"vf0c{bit} df0c{bit} 0 {level_wave(levels, '{vdd}')}",
                  f"rf0c{bit} df0c{bit} f0c{bit} {CONTROL_RESISTANCE:g}"]
    for bit in range(5):
        level = "{vdd}" if trim.NOMINAL_Q_CODE >> bit & 1 else "0"
        lines += [f"vqc{bit} dqc{bit} 0 {level}", f"rqc{bit} dqc{bit} qc{bit} {CONTROL_RESISTANCE:g}"]
    lines += [f"vprobe dprobe 0 {level_wave([probe for _, probe in frames], '{vdd}')}",
              f"rprobe dprobe probe {CONTROL_RESISTANCE:g}",
              f"vreset dreset 0 {phase_wave(count, 0, RESET_END, '{vdd}')}",
              f"rreset dreset reset_m {CONTROL_RESISTANCE:g}",
              f"vintegrate dintegrate 0 {phase_wave(count, RESET_END, INTEGRATE_END, '{vdd}')}",
              f"rintegrate dintegrate integrate {CONTROL_RESISTANCE:g}",
              ".control",
              f"tran {STEP:g} {count * FRAME:.12g} 0 {STEP_LIMIT:g}",
              "let threshold = v(vhigh) - v(vlow)"]
    for index in range(count):
        start = index * FRAME
        lines += [f"meas tran start{index} find v(vout) at={start + RESET_END:.12g}",
                  f"meas tran end{index} find v(vout) at={start + STROBE:.12g}",
                  f"meas tran threshold{index} find threshold at={start + STROBE:.12g}",
                  f"let ramp{index} = end{index} - start{index}",
                  f'echo "frame {index} $&ramp{index} $&threshold{index}"']
    lines.append(".endc")
    return "\n".join(lines)


def parse_frames(log, frames):
    """(ramp, threshold) of each frame from the 'frame K ramp threshold' lines of a log."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "frame":
            try:
                index, ramp, threshold = int(fields[1]), float(fields[2]), float(fields[3])
            except ValueError:
                raise BalanceError(f"unparsed frame line: {line.strip()}") from None
            if index in found:
                raise BalanceError(f"frame {index} printed twice")
            found[index] = (ramp, threshold)
    if sorted(found) != list(range(len(frames))):
        raise BalanceError(f"the log holds {len(found)} of {len(frames)} frames")
    return [found[index] for index in range(len(frames))]


def collect(frames, values, skip=1):
    """Readings by code from the frames after the first skip, the last frame of each probe
    state of a code counting; a code must show both probe states."""
    states = {}
    for (code, probe), (ramp, threshold) in list(zip(frames, values))[skip:]:
        if not (math.isfinite(ramp) and math.isfinite(threshold)):
            raise BalanceError(f"reading at code {code}, probe {probe} is not a number")
        states.setdefault(code, {})[probe] = (ramp, threshold)
    readings = {}
    for code, probes in states.items():
        if set(probes) != {0, 1}:
            raise BalanceError(f"code {code} was read with one probe state only")
        readings[code] = Reading(probes[0][0], probes[1][0], (probes[0][1] + probes[1][1]) / 2)
    return readings


def schedule(codes):
    """Frames for a list of codes: a first frame that settles the master, then each code at
    c - 1/2 and c + 1/2, the probe alternating from frame to frame as the logic drives it."""
    frames = [(codes[0], 1)]
    for code in codes:
        frames += [(code, 0), (code, 1)]
    return frames


def check_readings(readings):
    """Refuse readings that are not numbers, a threshold that is not steady, a probe that does
    not raise the ramp, and ramps that do not rise with the master's current."""
    if not readings:
        raise BalanceError("no reading")
    thresholds = [reading.threshold for reading in readings.values()]
    for code, reading in readings.items():
        if not all(math.isfinite(value) for value in reading):
            raise BalanceError(f"reading at code {code} is not a number")
        if reading.threshold <= 0:
            raise BalanceError(f"threshold {reading.threshold!r} at code {code} is not positive")
        if not 0 < reading.low < reading.high:
            raise BalanceError(f"the ramp at code {code} is not positive or does not rise with the probe")
    if max(thresholds) - min(thresholds) > 0.01 * max(thresholds):
        raise BalanceError("the threshold moves by more than 1% between readings")
    # half codes a whole LSB or more apart must read in order
    points = sorted((code + (0.5 if high else -0.5), value)
                    for code, reading in readings.items()
                    for high, value in ((False, reading.low), (True, reading.high)))
    for index, (place, value) in enumerate(points):
        for later, other in points[index + 1:]:
            if later - place >= 1 and not value < other:
                raise BalanceError(f"the ramp at code {later:g} does not exceed the one at code {place:g}")


def estimate(code, reading, codes=trim.CODES):
    """Code whose ramp meets the threshold, from the local power law of one reading."""
    exponent = math.log(reading.high / reading.low) / math.log((code + 1.5) / (code + 0.5))
    exponent = min(max(exponent, 0.3), 1.5)
    middle = math.sqrt(reading.low * reading.high)
    target = (code + 1) * (reading.threshold / middle) ** (1 / exponent) - 1
    return min(max(round(target), 0), codes - 1)


def balance_code(read, start=trim.NOMINAL_F0_CODE, codes=trim.CODES, rounds=6):
    """The code whose reading at c - 1/2 is at or below the threshold and at c + 1/2 above it.

    read(codes) returns {code: Reading} for a list of codes. Returns the code and every
    reading taken."""
    readings = {}

    def take(batch):
        batch = sorted({min(max(code, 0), codes - 1) for code in batch} - set(readings))
        if not batch:
            return
        got = read(batch)
        if set(got) != set(batch):
            raise BalanceError(f"asked for codes {batch}, read {sorted(got)}")
        readings.update(got)
        check_readings(readings)

    take([start])
    for _ in range(rounds):
        held = [code for code, reading in readings.items() if reading.low <= reading.threshold < reading.high]
        if len(held) > 1:
            raise BalanceError(f"codes {sorted(held)} would all hold")
        if held:
            return held[0], readings
        below = [code for code, reading in readings.items() if reading.high <= reading.threshold]
        above = [code for code, reading in readings.items() if reading.low > reading.threshold]
        if below and above and min(above) == max(below) + 1:
            raise BalanceError(f"the threshold falls between codes {max(below)} and {min(above)}, "
                               "so the loop would hold neither")
        if (above and min(above) == 0) or (below and max(below) == codes - 1):
            raise BalanceError("the balance lies outside the code range")
        nearest = min(readings, key=lambda code: abs(math.log(math.sqrt(readings[code].low * readings[code].high)
                                                              / readings[code].threshold)))
        guess = estimate(nearest, readings[nearest], codes)
        lowest = max(below) + 1 if below else 0
        highest = min(above) - 1 if above else codes - 1
        guess = min(max(guess, lowest), highest)
        open_codes = [code for code in range(max(lowest, guess - 8), min(highest, guess + 8) + 1) if code not in readings]
        take(sorted(open_codes, key=lambda code: abs(code - guess))[:3])
    raise BalanceError(f"no balance code after {rounds} rounds")


class Master:
    """Transients of the master at forced codes, through the sign-off header and netlist."""

    def __init__(self, simulator):
        self.simulator = simulator

    def read(self, codes):
        frames = schedule(list(codes))
        name = "master_" + "_".join(str(code) for code in codes)
        text = "\n".join([f"* dietune master frames at codes {', '.join(str(code) for code in codes)}",
                          f".include {self.simulator.header}", f".include {self.simulator.netlist}",
                          frames_body(frames), ".end", ""])
        log = self.simulator.run(name, text)
        return collect(frames, parse_frames(log, frames))


def run_balance(simulator):
    code, readings = balance_code(Master(simulator).read)
    for step_code in sorted(readings):
        reading = readings[step_code]
        print(f"reading: code {step_code} ramp {1e3 * reading.low:.3f} mV at c - 1/2, "
              f"{1e3 * reading.high:.3f} mV at c + 1/2, threshold {1e3 * reading.threshold:.3f} mV")
    filter_readings = benches.Readings(simulator)
    f0 = filter_readings.f0(code)
    reading = readings[code]
    return {
        "f0_error_pct": 100 * abs(f0 - trim.TARGET_HZ) / trim.TARGET_HZ,
        "code": code,
        "f0_khz": f0 / 1e3,
        "ramp_low_mv": 1e3 * reading.low,
        "ramp_high_mv": 1e3 * reading.high,
        "threshold_mv": 1e3 * reading.threshold,
        "runs": simulator.runs,
    }


BENCHES = {"balance": run_balance}


def main(argv=None):
    return benches.command_main("dietune.master", BENCHES, argv, errors=(BalanceError,))


if __name__ == "__main__":
    sys.exit(main())
