"""Records of the model: the full code sweep, the untrimmed f0 spread and the THD record, as
tables in doc/ and small plots, from the spec folder of a signoff sim run of
benches/model_records.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import records, trim  # noqa: E402

SWEEP_CODES = (0, 1, 3, 7, 15, 31, 40, 63, 87, 127, 191, 255, 383, 511)


def table_of(path, columns):
    """A whitespace table written by dietune.model, its header line starting with '#'."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != list(columns):
        raise records.RecordError(f"{path}: columns are not {', '.join(columns)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise records.RecordError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise records.RecordError(f"{path}: the table is garbled")
    return data


def corners_of(spec, bench, corners):
    folders = {corner: Path(spec) / bench / corner for corner in corners}
    missing = [corner for corner, folder in folders.items() if not folder.is_dir()]
    if missing:
        raise records.RecordError(f"{bench} has no run at {', '.join(missing)}")
    return folders


def finish(figure, axis, xlabel, ylabel, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def sweep(spec, corners, out, plots, run):
    folders = corners_of(spec, "sweep", corners)
    f0 = {corner: table_of(folder / "sweep_f0.txt", ("code", "f0_hz", "q", "peak_db")) for corner, folder in folders.items()}
    q = {corner: table_of(folder / "sweep_q.txt", ("qcode", "f0_hz", "q")) for corner, folder in folders.items()}
    for corner, data in f0.items():
        if data.shape[0] != trim.CODES:
            raise records.RecordError(f"sweep at {corner} holds {data.shape[0]} codes, {trim.CODES} expected")
    figures = records.runs(spec)["sweep"]
    lines = ["# Code sweep of the model",
             "",
             f"f0 and Q of the Verilog-A model filter at all {trim.CODES} f0 codes (Q code {trim.NOMINAL_Q_CODE}), "
             "and Q at all 32 Q codes at the f0 code that the trim procedure picks on the model, at each corner. "
             f"Written by `make sweep` from the run `{run}`; the model is fitted at each corner to the block runs of the "
             "transistor netlist with the extracted CCCDBA core, and the model_f0 row holds it within 2% of the "
             "transistors at the range_low, trimmed and top codes.",
             "",
             "## f0 and Q against f0 code",
             "",
             "| f0 code | " + " | ".join(f"f0 {corner} (kHz)" for corner in corners) + " | "
             + " | ".join(f"Q {corner}" for corner in corners) + " |",
             "|---|" + "---|" * (2 * len(corners))]
    for code in SWEEP_CODES:
        cells = [f"{f0[corner][code, 1] / 1e3:.1f}" for corner in corners]
        cells += [f"{f0[corner][code, 2]:.3f}" for corner in corners]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | f0 falls over the codes | least Q | greatest Q | peak gain, least to greatest (dB) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        data = f0[corner]
        lines.append(f"| {corner} | {int(np.sum(np.diff(data[:, 1]) <= 0))} | {data[:, 2].min():.3f} | "
                     f"{data[:, 2].max():.3f} | {data[:, 3].min():+.2f} to {data[:, 3].max():+.2f} |")
    lines += ["", "## Q against Q code at the trimmed f0 code", "",
              "| Q code | " + " | ".join(f"{corner} (code {int(figures[corner]['trimmed_code'])})" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for qcode in range(32):
        lines.append(f"| {qcode} | " + " | ".join(f"{q[corner][qcode, 2]:.3f}" for corner in corners) + " |")
    Path(out).write_text("\n".join(lines) + "\n")

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in corners:
        axis.loglog(f0[corner][:, 0] + 1, f0[corner][:, 1] / 1e3, label=corner)
    finish(figure, axis, "f0 code + 1", "f0 (kHz)", Path(plots) / "f0_code.png")

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in corners:
        axis.semilogy(q[corner][:, 0], q[corner][:, 2], marker=".", label=corner)
    finish(figure, axis, "Q code", "Q at the trimmed f0 code", Path(plots) / "q_code.png")


def spread(specs, corners, out, run):
    found = {}
    for spec in specs:
        for bench, by_run in records.runs(spec).items():
            found.setdefault(bench, {}).update(by_run)
    model = found.get("spread", {})
    transistor = found.get("trim", {})
    lines = ["# Untrimmed f0 spread",
             "",
             f"f0 at the nominal codes (f0 code {trim.NOMINAL_F0_CODE}, Q code {trim.NOMINAL_Q_CODE}) before trim, "
             "from the Verilog-A model fitted at each corner and each mismatch sample to the block runs of the "
             "transistor netlist, beside the transistor filter's own reading from the trim bench of the same run. "
             f"Written by `make spread` from the run `{run}`. A mismatch sample draws the block benches' devices once, "
             "so the model of a sample carries that draw into both CCCDBA instances alike.",
             "",
             "| corner | model f0 (kHz) | transistor f0 (kHz) | model against transistors |",
             "|---|---|---|---|"]
    for corner in corners:
        if corner not in model or corner not in transistor:
            raise records.RecordError(f"no spread or trim run at {corner}")
        modelled, measured = model[corner]["f0_untrimmed_khz"], transistor[corner]["f0_untrimmed_khz"]
        lines.append(f"| {corner} | {modelled:.1f} | {measured:.1f} | {100 * (modelled / measured - 1):+.2f}% |")
    samples = {}
    for bench, by_run in (("model", model), ("transistor", transistor)):
        for name, figures in by_run.items():
            if "_sample_" in name:
                samples.setdefault((bench, name.split("_sample_")[0]), []).append(figures["f0_untrimmed_khz"])
    if samples:
        lines += ["", "| netlist | corner | samples | mean (kHz) | sigma (kHz) | sigma (%) | least | greatest |",
                  "|---|---|---|---|---|---|---|---|"]
        for (bench, corner), values in sorted(samples.items()):
            mean, sigma, least, greatest = records.statistics(values)
            lines.append(f"| {bench} | {corner} | {len(values)} | {mean:.1f} | {sigma:.2f} | {100 * sigma / mean:.2f} | "
                         f"{least:.1f} | {greatest:.1f} |")
    Path(out).write_text("\n".join(lines) + "\n")


def thd(spec, corners, out, plots, run):
    folders = corners_of(spec, "thd_record", corners)
    figures = records.runs(spec)["thd_record"]
    lines = ["# THD record",
             "",
             "Low-pass THD against the input amplitude and frequency at the trimmed f0 code and the nominal Q code. "
             "The record is taken on the model where the model's THD at the thd bench's point (10 uA peak at 200 kHz) "
             "lies within a factor of 2 of the transistors', and on the transistor netlist otherwise; the table names "
             f"which. Written by `make thd_record` from the run `{run}`.",
             "",
             "| corner | trimmed code | THD, model (%) | THD, transistors (%) | record taken on |",
             "|---|---|---|---|---|"]
    tables = {}
    for corner, folder in folders.items():
        row = figures[corner]
        source = "model" if row["record_on_model"] else "transistors"
        lines.append(f"| {corner} | {int(row['trimmed_code'])} | {row['thd_model_pct']:.3f} | "
                     f"{row['thd_transistor_pct']:.3f} | {source} |")
        tables[corner] = table_of(folder / "thd_record.txt", ("frequency_hz", "amplitude_a", "thd_pct"))
    for corner, data in tables.items():
        frequencies = sorted(set(data[:, 0]))
        amplitudes = sorted(set(data[:, 1]))
        lines += ["", f"### {corner}", "", "| frequency | " + " | ".join(f"{a * 1e6:g} uA" for a in amplitudes) + " |",
                  "|---|" + "---|" * len(amplitudes)]
        for frequency in frequencies:
            cells = [f"{data[(data[:, 0] == frequency) & (data[:, 1] == a), 2][0]:.3f}%" for a in amplitudes]
            lines.append(f"| {frequency / 1e3:g} kHz | " + " | ".join(cells) + " |")
    Path(out).write_text("\n".join(lines) + "\n")

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, data in tables.items():
        chosen = data[data[:, 0] == 200e3]
        axis.loglog(chosen[:, 1] * 1e6, chosen[:, 2], marker="o", label=f"{corner}, 200 kHz")
    finish(figure, axis, "input amplitude (uA peak)", "low-pass THD (%)", Path(plots) / "thd_amplitude.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["sweep", "spread", "thd"])
    parser.add_argument("spec", nargs="+", help="spec folders of signoff sim runs (several for spread)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--run", default="")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if args.record == "sweep":
            sweep(args.spec[0], corners, args.out, args.plots, args.run)
        elif args.record == "spread":
            spread(args.spec, corners, args.out, args.run)
        else:
            thd(args.spec[0], corners, args.out, args.plots, args.run)
    except (records.RecordError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"written {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
