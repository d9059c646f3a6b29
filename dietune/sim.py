"""Runs the whole filter in ngspice for the command benches, through the sign-off header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_SOURCES = {"lp": "vlp", "bp": "vbp", "hp": "vhp", "bs": "vbs", "ap": "vap"}


# a d_cosim image that Icarus could not open leaves the logic out with no more than warnings,
# and its outputs hold at 0
COSIM_MISSING = r"unable to open input file|mismatched XSPICE/co-simulator"


# ngspice's words when gmin stepping, source stepping and the transient operating point have
# all failed
OP_FAILED = re.compile(r"(?i)the operating point could not be simulated successfully")
RSHUNT = ".options rshunt=1e12"
RSHUNT_NOTE = "operating point failed; rerun with .options rshunt=1e12"


def with_shunt(text):
    """The deck with RSHUNT before its final .end line."""
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError("the deck has no .end line")
    lines.insert(ends[-1], RSHUNT)
    return "\n".join(lines) + "\n"


class SimulationError(RuntimeError):
    pass


class Filter:
    """The filter at one corner and sample, as $SIGNOFF_HEADER and $SIGNOFF_NETLIST give it."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.runs = 0
        # offset of the mid-rail from vdd/2, in V, for the mid-rail tolerance only
        self.midshift = 0.0

    def deck(self, title, f0code, qcode, body, powered=1, ramp=1e-9, tcode=1e-9):
        # KLU halves the operating point of the whole IP, but it breaks .noise, so a noise run
        # keeps the default solver
        solver = [] if re.search(r"(?m)^\s*noise\s", body) else [".options klu"]
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'dietune.spice'}",
            f".param f0code={f0code} qcode={qcode} powered={powered:g} ramp={ramp:.6g} tcode={tcode:.6g} "
            f"midshift={self.midshift:g}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            *solver,
            body,
            ".end",
            "",
        ])

    def run(self, name, text, timeout=1800, cosim_lag=None):
        """Run a deck and return its log. With cosim_lag (s), the logic's time reversals of
        up to that size are kept as self.cosim_lag and do not void the run.

        A deck whose operating point fails in every stepping that ngspice tries runs once more
        with a 1 Tohm shunt from every node to ground (RSHUNT), which starts the stepping from
        a matrix that is never singular; the shunt carries at most 3.6 pA at 3.6 V. The rerun
        is said in the log, and a deck that fails again fails."""
        result, output = self._ngspice(name, text, timeout)
        if OP_FAILED.search(output):
            result, output = self._ngspice(name, with_shunt(text), timeout)
            output = f"* {RSHUNT_NOTE}\n" + output
            (self.folder / f"{name}.log").write_text(output)
            print(f"{name}: {RSHUNT_NOTE}", file=sys.stderr)
        checked = output
        deck = self.folder / f"{name}.sp"
        if cosim_lag is not None:
            checked, lags = cosim_reversals(output)
            self.cosim_lag = max(lags, default=0.0)
            if self.cosim_lag > cosim_lag:
                raise SimulationError(f"ngspice on {deck}: the logic ran {1e9 * self.cosim_lag:.3g} ns "
                                      f"ahead of the circuit, {1e9 * cosim_lag:.3g} ns allowed")
        failed = re.search(r"(?im)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                           r"no convergence|" + COSIM_MISSING, checked) or unrecovered_singular(checked)
        if result.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed on {deck}: {failed.group(0) if failed else result.returncode}")
        return output

    def _ngspice(self, name, text, timeout):
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=timeout)
        return result, log.read_text(errors="replace") if log.exists() else ""

    def ac(self, f0code, qcode, start=10e3, stop=10e6, points=60, name=None):
        """Complex response of the five outputs to a unit Norton input current."""
        name = name or f"ac_{f0code}_{qcode}"
        vectors = " ".join(f"i({source})" for source in OUTPUT_SOURCES.values())
        body = "\n".join([
            "isrc vmid iin dc 0 ac 1",
            ".control",
            f"ac dec {points} {start:g} {stop:g}",
            f"wrdata {name}.txt {vectors}",
            ".endc",
        ])
        self.run(name, self.deck(f"dietune ac, f0 code {f0code}, Q code {qcode}", f0code, qcode, body))
        try:
            freq, vectors = read_wrdata(self.folder / f"{name}.txt",
                                        {"names": list(OUTPUT_SOURCES), "complex": True})
        except MeasurementError as error:
            raise SimulationError(str(error)) from error
        return freq, vectors

    def noise(self, f0code, qcode, start=1e3, stop=10e6):
        """Band-pass output noise current by .noise, source impedance attached, in nA rms."""
        name = f"noise_{f0code}_{qcode}"
        # ngspice's noise analysis takes a voltage output, so the band-pass current in vbp is
        # read as 1 V per A by a probe at the bench's own output load, outside the IP
        body = "\n".join([
            "isrc vmid iin dc 0 ac 1",
            "hprobe nbp 0 vbp 1",
            ".control",
            f"noise v(nbp) isrc dec 20 {start:g} {stop:g}",
            "setplot noise2",
            "let bp_noise_na = onoise_total * 1e9",
            'echo "bp_noise_na = $&bp_noise_na"',
            ".endc",
        ])
        log = self.run(name, self.deck(f"dietune band-pass noise, f0 code {f0code}, Q code {qcode}", f0code, qcode, body))
        return printed(log, "bp_noise_na")

    def noise_paths(self, f0code, qcode, start=1e3, stop=10e6):
        """Band-pass output noise power by instance of the top level, in nA^2, from ngspice's
        totals per generator; the parts must add up to the total within 1%."""
        name = f"noise_paths_{f0code}_{qcode}"
        body = "\n".join([
            "isrc vmid iin dc 0 ac 1",
            "hprobe nbp 0 vbp 1",
            ".control",
            # the trailing 1 asks for a summary per generator
            f"noise v(nbp) isrc dec 20 {start:g} {stop:g} 1",
            "setplot noise2",
            f"print all > {name}.txt",
            ".endc",
        ])
        self.run(name, self.deck(f"dietune band-pass noise by path, f0 code {f0code}, Q code {qcode}",
                                 f0code, qcode, body))
        try:
            text = (self.folder / f"{name}.txt").read_text()
        except OSError as error:
            raise SimulationError(f"no noise summary: {error}") from error
        return noise_by_instance(text)

    def transient(self, name, f0code, qcode, source, stop, step, vectors, start=0.0):
        """A transient of the powered filter driven by the Norton source line given, recording the outputs named."""
        body = "\n".join([
            source,
            ".control",
            # nine digits, because six can end the record short of the window that the post reads
            f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}",
            f"wrdata {name}.txt " + " ".join(f"i({OUTPUT_SOURCES[vector]})" for vector in vectors),
            ".endc",
        ])
        self.run(name, self.deck(f"dietune transient, f0 code {f0code}, Q code {qcode}", f0code, qcode, body))
        try:
            # a stiff node can take steps below the ten printed digits, which print as repeats
            return read_wrdata(self.folder / f"{name}.txt", {"names": list(vectors), "drop_repeats": True})
        except MeasurementError as error:
            raise SimulationError(str(error)) from error

    def margins(self, f0code, qcode):
        """VDS - Vdsat of every MOS in the filter at an operating point, in V, by instance path."""
        name = f"op_{f0code}_{qcode}"
        lines = ["isrc vmid iin dc 0", ".control", "op"]
        texts = [self.netlist.read_text(), (ROOT / "cells" / "dietune.spice").read_text()]
        devices = mos_paths(texts, "dietune", "xdut")
        if not devices:
            raise SimulationError("no MOS device found in the netlist")
        for index, path in enumerate(devices):
            lines.append(f"let margin{index} = abs(@{path}[vds]) - abs(@{path}[vdss])")
            lines.append(f'echo "margin {path} $&margin{index}"')
        lines.append(".endc")
        log = self.run(name, self.deck(f"dietune operating point, f0 code {f0code}, Q code {qcode}",
                                       f0code, qcode, "\n".join(lines)))
        margins = {}
        for line in log.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "margin":
                try:
                    margins[fields[1]] = float(fields[2])
                except ValueError:
                    raise SimulationError(f"unparsed margin line: {line.strip()}") from None
        missing = set(devices) - set(margins)
        if missing:
            raise SimulationError(f"{len(missing)} devices gave no margin, {sorted(missing)[0]} among them")
        return margins


REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!\s*$")


def cosim_reversals(log):
    """The log without the Icarus shim's time reversals, and the size of each (s).

    When the circuit rejects a time step after the logic has run to its end, the logic cannot
    step back and reports the reversal; it has then seen its inputs that much late."""
    lags = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(log)]
    return REVERSAL.sub("", log), lags


def unrecovered_singular(log):
    """A singular matrix that the operating point's gmin or source stepping did not get past.

    KLU reports a singular matrix at the first Newton step where a long stack of weakly
    biased devices starts from zero; the stepping that follows settles it. A warning voids
    the run unless a stepping completes before the analysis goes on without it.""" 
    for warning in re.finditer(r"(?i)singular matrix", log):
        outcome = re.search(r"(?i)stepping completed|transient op started|"
                            r"no\. of data rows|aborted|too small", log[warning.end():])
        if not outcome or "completed" not in outcome.group(0).lower():
            return warning
    return None


def printed(log, name):
    """The value of the one line 'name = number' in a log; none, several or a garbled one fail."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise SimulationError(f"{len(values)} lines '{name} = ...' in the log, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise SimulationError(f"unparsed value of {name}: {values[0]}") from None
    if value != value:
        raise SimulationError(f"{name} is not a number")
    return value


def subcircuits(texts):
    """Instance lines of each subcircuit, continuation lines joined, comments dropped."""
    bodies, current = {}, None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            stripped = raw.strip()
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:]
            elif stripped and not stripped.startswith("*"):
                lines.append(stripped)
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                bodies[current].append(fields)
    return bodies


def mos_paths(texts, top, prefix):
    """ngspice paths (n.x...nsg13_hv_nmos) of every working sg13_hv MOS below an instance of top."""
    bodies = subcircuits(texts)
    paths = []

    def walk(cell, path):
        for fields in bodies.get(cell, []):
            positional = [field.lower() for field in fields if "=" not in field]
            model = positional[-1]
            instance = f"{path}.{fields[0].lower()}"
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                # a dummy finger, drain, gate and source on one net, carries no current and
                # would read as -Vdsat
                if len(set(positional[1:4])) > 1:
                    paths.append(f"n.{instance}.n{model}")
            elif model in bodies:
                walk(model, instance)

    if top not in bodies:
        raise SimulationError(f"subcircuit {top} not found")
    walk(top, prefix)
    return paths



def instance_owner(path):
    """The top-level part that a noise generator's path belongs to: x0 to x3, xbias and the
    summers by name, the two series resistors with their capacitors as rz1 and rz2, the loads
    of the outputs, and the bench's own sources."""
    fields = re.sub(r"^[a-z]\.", "", path).split(".")
    if fields[0] != "xdut":
        return "loads" if fields[0].endswith("_load") else "bench"
    name = fields[1] if len(fields) > 1 else "xdut"
    if re.match(r"x(c1|r1)", name):
        return "rz1"
    if re.match(r"x(c2|r2)", name):
        return "rz2"
    return name


def noise_by_instance(text):
    """Output noise power of each top-level part in nA^2, from 'print all' of the noise2 plot.

    A generator's total line repeats the sum of its parts, so only the leaves count: the keys
    that no other key extends with an underscore. The leaves must add up to onoise_total
    within 1%, so a part counted twice or missed fails."""
    total, values = None, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        key = key.strip()
        try:
            number = float(value) if equals else None
        except ValueError:
            number = None
        if number is None:
            raise SimulationError(f"unparsed noise summary line: {line.strip()}")
        if key == "onoise_total":
            total = number
        elif key.startswith("onoise_total_"):
            # a model may name two generators alike, so equal keys add
            values[key] = values.get(key, 0.0) + number ** 2
    if total is None or not values:
        raise SimulationError("no onoise_total in the noise summary")
    extended = {key[:index] for key in values for index, char in enumerate(key) if char == "_"}
    parts = {}
    for key in values:
        if key in extended:
            continue
        owner = instance_owner(key[len("onoise_total_"):].split(" ")[0])
        parts[owner] = parts.get(owner, 0.0) + 1e18 * values[key]
    added, expected = sum(parts.values()), 1e18 * total ** 2
    if abs(added - expected) > 0.01 * expected:
        raise SimulationError(f"noise parts add to {added:.4g} nA^2 against {expected:.4g}")
    return parts
