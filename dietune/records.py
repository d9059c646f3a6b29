"""Records kept outside the sign-off run: the crossings of the ranges, the mismatch record and the
runs of the error budget."""

import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LIMITED = re.compile(r"^\s*(\S.*?) limited by (\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class RecordError(RuntimeError):
    pass


def figures_of(folder):
    """Every 'name = number' line that a run printed, from its deck or command log."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"{folder}: no run log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                continue
            if math.isfinite(value):
                figures[name] = value
    if not figures:
        raise RecordError(f"{folder}: the run printed no figure")
    return figures


def limiting_devices(folder):
    """The device that a bench names as limiting each of its margins ('... limited by DEVICE')."""
    devices = {}
    for log in (folder / name for name in LOGS):
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = LIMITED.match(line)
                if match:
                    devices[match.group(1)] = match.group(2)
    return devices


def devices_of(spec):
    """Limiting devices of every bench and run folder under a spec folder, as runs() finds them."""
    return {bench.name: {run.name: limiting_devices(run) for run in sorted(bench.iterdir()) if run.is_dir()}
            for bench in sorted(Path(spec).iterdir()) if bench.is_dir()}


def runs(spec):
    """Figures of every bench and run folder under a signoff sim output's spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RecordError(f"{spec} is missing")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found.setdefault(bench.name, {})[run.name] = figures_of(run)
    if not found:
        raise RecordError(f"{spec} holds no run")
    return found


def number(value):
    return f"{value:.4g}"


def crossings_table(found, corners, devices=None):
    devices = devices or {}
    lines = []
    for bench, by_corner in found.items():
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            raise RecordError(f"{bench} has no run at {', '.join(missing)}")
        names = sorted(set().union(*(by_corner[corner] for corner in corners)))
        lines += [f"### {bench}", "", "| figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            cells = [number(by_corner[corner][name]) if name in by_corner[corner] else "not printed"
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        limits = devices.get(bench, {})
        for context in sorted(set().union(*(limits.get(corner, {}) for corner in corners))):
            cells = [limits.get(corner, {}).get(context, "not printed") for corner in corners]
            lines.append(f"| {context}: limited by | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def statistics(values):
    if len(values) < 2:
        raise RecordError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def mismatch_table(found, bench_figures):
    """Mean, sigma and range of each figure over the samples, by corner (run folders CORNER_sample_N)."""
    lines = ["| bench | corner | figure | samples | mean | sigma | least | greatest |",
             "|---|---|---|---|---|---|---|---|"]
    summary = {}
    for bench, names in bench_figures.items():
        corners = {}
        for run, figures in found.get(bench, {}).items():
            if "_sample_" in run:
                corners.setdefault(run.split("_sample_")[0], []).append(figures)
        if not corners:
            raise RecordError(f"{bench} has no mismatch sample")
        for corner, samples in sorted(corners.items()):
            for name in names:
                values = [figures[name] for figures in samples if name in figures]
                if len(values) != len(samples):
                    raise RecordError(f"{bench}.{name} printed by {len(values)} of {len(samples)} samples at {corner}")
                mean, sigma, least, greatest = statistics(values)
                summary[(bench, corner, name)] = (mean, sigma)
                lines.append(f"| {bench} | {corner} | {name} | {len(values)} | {number(mean)} | {number(sigma)} | "
                             f"{number(least)} | {number(greatest)} |")
    return "\n".join(lines), summary


def margin_sigmas(mean, sigma, low, high):
    """Distance of the mean to the nearer limit, in sigmas."""
    if sigma <= 0:
        raise RecordError("sigma is not positive")
    return min(mean - low, high - mean) / sigma


MISMATCH_FIGURES = {
    "trim": ["f0_untrimmed_khz", "bp_peak_db", "code", "f0_error_pct"],
    "offset": ["lp_offset_na", "bp_offset_na", "hp_offset_na", "bs_offset_na", "ap_offset_na"],
}


HEADINGS = {
    "crossings": "# Crossings of the ranges\n\nEach block's bench and the filter's trim and range benches at the crossings that the "
                 "specification's ranges allow, outside the sign-off corners: slow and cold at 3.0 V, fast and hot at 3.0 V, "
                 "and the passives at the end opposite to the transistors. Written by `make crossings` from the run "
                 "`{run}`. The block benches probe devices by their schematic names, so they run on the schematic; "
                 "the trim and range benches run on the schematic with the extracted CCCDBA core. Every figure "
                 "that the benches print is kept, failures too.\n\n",
    "mismatch": "# Mismatch record\n\nUntrimmed f0, band-pass peak gain at the trimmed code and the output offset "
                "currents over fixed-seed mismatch samples at the typical corner, and at the fast cold corner, where the "
                "trimmed peak gain is highest. Written by `make mismatch` from the run "
                "`{run}`, on the schematic with the extracted CCCDBA core.\n\n",
    "budget": "# Runs of the error budget\n\nThe trim bench and the band-pass noise by part of the filter at the typical "
              "corner with one factor moved at a time, and at the sign-off corners. Written by `make budget` from the "
              "run `{run}`, on the schematic with the extracted CCCDBA core. The error budget in budget.md quotes "
              "these figures. In the noise_paths table each part is the noise of that instance's devices at the "
              "band-pass output in nA rms, at the nominal code and at the code that the trim picks at that corner; "
              "rz1 and rz2 are the capacitors' series resistors, loads the next stages and bench the source "
              "resistance and the bench's supplies.\n\n",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["crossings", "mismatch", "budget"])
    parser.add_argument("spec", nargs="+", help="the spec folders of signoff sim runs")
    parser.add_argument("--corners", default="")
    parser.add_argument("--out", help="document to write, with the run named in its first paragraph")
    parser.add_argument("--run", default="", help="the command that made the spec folder")
    args = parser.parse_args(argv)
    try:
        found, devices = {}, {}
        for spec in args.spec:
            for bench, by_run in runs(spec).items():
                found.setdefault(bench, {}).update(by_run)
            for bench, by_run in devices_of(spec).items():
                devices.setdefault(bench, {}).update(by_run)
        if args.record in ("crossings", "budget"):
            text = crossings_table(found, [corner for corner in args.corners.split(",") if corner], devices)
        else:
            table, summary = mismatch_table(found, MISMATCH_FIGURES)
            margins = [f"{margin_sigmas(*summary[key], -1.0, 1.0):.1f} sigma at {key[1]}"
                       for key in sorted(summary) if key[0] == "trim" and key[2] == "bp_peak_db"]
            text = (f"{table}\n\nThe band-pass peak gain at the trimmed code lies "
                    f"{' and '.join(margins)} from the nearer of -1 dB and +1 dB.\n")
        print(text)
        if args.out:
            Path(args.out).write_text(HEADINGS[args.record].format(run=args.run) + text)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
