"""Command benches of the tune logic: its Icarus testbenches, its d_cosim model and its OpenROAD flow."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DEFAULT_FOLDER = ROOT / "build" / "logic"
SOURCES = ("tune.sv", "tune_sync.sv")

# testbench top, the figure it must print, and the figure's name in the bench's output
BENCHES = (("tune_tb", "failures"), ("tune_reset_tb", "reset_unknowns"))

COSIM_TOP = "tune_cosim"
COSIM_IMAGE = "tune_logic.vvp"
COSIM_MODEL_FILE = "tune_logic_model.spice"
COSIM_MODEL = "tune_logic_core"

VIEWS = ("slow", "fast")
FLOW_RESULTS = Path("results") / "ihp-sg13g2" / "tune" / "base"
FLOW_REPORTS = Path("reports") / "ihp-sg13g2" / "tune" / "base"
FLOW_LOGS = Path("logs") / "ihp-sg13g2" / "tune" / "base"


class LogicError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_name, timeout=600):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]} did not finish: {error}") from error
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log_name}")
    return output


def read_figure(text, name, kind=int):
    """Last value printed as 'name = value'; a missing or garbled line is an error."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if not found:
        raise LogicError(f"no line '{name} = ...' in the output")
    try:
        return kind(found[-1])
    except ValueError as error:
        raise LogicError(f"'{name} = {found[-1]}' is not a number") from error


def compile_verilog(top, sources, image, folder):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(RTL / name) for name in sources]
    return run(command, folder, f"{top}_compile.log", timeout=120)


def bench(folder):
    """Compiles and runs both testbenches; returns their figures by name."""
    figures = {}
    for top, figure in BENCHES:
        image = Path(folder) / f"{top}.vvp"
        compile_verilog(top, (f"{top}.sv",) + SOURCES, image, folder)
        output = run(["vvp", "-n", str(image)], folder, f"{top}.log")
        if "$finish called" not in output:
            raise LogicError(f"{top} stopped before its end")
        figures[figure] = read_figure(output, figure)
    return figures


def model_line(image):
    """The d_cosim model line. ngspice lowercases the netlist, quoted strings too, so a full path
    with a capital in it names no file; the image is named by its file name alone, which ngspice
    opens from the run folder where it starts."""
    name = Path(image).name
    if name != name.lower():
        raise LogicError(f"the image {name} has a capital, which ngspice would lowercase")
    return f'.model {COSIM_MODEL} d_cosim simulation="ivlng" sim_args=["{name}"]\n'


def compile_cosim(folder):
    """Compiles the d_cosim image into folder and writes the .model line that names it; ngspice
    must start in folder.

    Returns the path of the model file, for a deck to .include beside benches/tune_logic.spice.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / COSIM_IMAGE
    compile_verilog(COSIM_TOP, (f"{COSIM_TOP}.sv",) + SOURCES, image, folder)
    model = folder / COSIM_MODEL_FILE
    model.write_text(model_line(image))
    return model


def count_violations(work):
    """Routing DRC and antenna violations of the routed design, from the flow's reports and logs."""
    work = Path(work)
    report = work / FLOW_REPORTS / "5_route_drc.rpt"
    metrics = work / FLOW_LOGS / "5_2_route.json"
    log = work / FLOW_LOGS / "5_2_route.log"
    for path in (report, metrics, log):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    drc_listed = len(re.findall(r"(?m)^\s*violation type", report.read_text(errors="replace")))
    try:
        values = json.loads(metrics.read_text())
        drc = int(values["detailedroute__route__drc_errors"])
        antenna = int(values["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise LogicError(f"{metrics} cannot be read: {error}") from error
    # the last antenna check in the log is the one after repair
    checks = re.findall(r"ANT-0002\] Found (\d+) net violations", log.read_text(errors="replace"))
    if not checks:
        raise LogicError(f"{log} holds no antenna check")
    return max(drc, drc_listed), max(antenna, int(checks[-1]))


def design_size(work):
    """Standard cells (fillers and taps aside) and their area in um2, from the flow's final metrics."""
    metrics = Path(work) / FLOW_LOGS / "6_report.json"
    try:
        values = json.loads(metrics.read_text())
        return (int(values["finish__design__instance__count__stdcell"]),
                float(values["finish__design__instance__area__stdcell"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LogicError(f"{metrics} cannot be read: {error}") from error


def read_slacks(output):
    """Setup and hold slack for each view, in the order the flow script prints them."""
    slacks = {}
    sections = re.split(r"(?m)^# (\w+) view.*$", output)
    for view, text in zip(sections[1::2], sections[2::2]):
        slacks[view] = (read_figure(text, "setup_slack_ns", float), read_figure(text, "hold_slack_ns", float))
    missing = [view for view in VIEWS if view not in slacks]
    if missing:
        raise LogicError(f"no slack for the {' and '.join(missing)} view")
    return slacks


def check_timing_log(log):
    text = Path(log).read_text(errors="replace")
    if re.search(r"(?m)^Error", text):
        raise LogicError(f"{log} reports an error")
    if "Found 0 unannotated drivers" not in text:
        raise LogicError(f"{log}: parasitics do not cover every driver")


def flow(folder):
    output = run(["bash", str(FLOW_SCRIPT), str(folder)], folder, "run.log", timeout=3600)
    slacks = read_slacks(output)
    for view in VIEWS:
        check_timing_log(Path(folder) / f"sta_{view}.log")
    work = Path(folder) / "flow"
    drc, antenna = count_violations(work)
    cells, area = design_size(work)
    return {"slacks": slacks, "drc": drc, "antenna": antenna, "cells": cells, "area": area,
            "run_time": read_figure(output, "run_time_s")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dietune.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="both testbenches, in $SIGNOFF_DIR")
    commands.add_parser("flow", help="the OpenROAD flow and OpenSTA at both views, in $SIGNOFF_DIR")
    cosim = commands.add_parser("cosim", help="compile the d_cosim model into a folder")
    cosim.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            figures = bench(run_folder())
            for name, value in figures.items():
                print(f"{name} = {value}")
        elif arguments.command == "flow":
            result = flow(run_folder())
            for view in VIEWS:
                setup, hold = result["slacks"][view]
                print(f"# {view} view")
                print(f"setup_slack_ns = {setup:.3f}")
                print(f"hold_slack_ns = {hold:.3f}")
            print(f"drc = {result['drc']}")
            print(f"antenna = {result['antenna']}")
            print(f"violations = {result['drc'] + result['antenna']}")
            print(f"cells = {result['cells']}")
            print(f"area_um2 = {result['area']:.1f}")
            print(f"run_time_s = {result['run_time']}")
        else:
            print(compile_cosim(arguments.folder))
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
