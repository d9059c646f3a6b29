"""Plots of the datasheet's curves, drawn from the tables that the curve benches write."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"lp": "low-pass", "bp": "band-pass", "hp": "high-pass", "bs": "band-stop", "ap": "all-pass"}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
NOTE = "schematic with extracted CCCDBA"


class MissingTable(RuntimeError):
    pass


def table(runs, bench, corner, name):
    """The table a bench wrote at one corner, from any run folder under runs."""
    found = sorted(runs.glob(f"*/spec/{bench}/{corner}/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise MissingTable(f"no {name} of {bench} at {corner} under {runs}")
    with open(found[-1]) as handle:
        columns = handle.readline().lstrip("# ").split()
    return dict(zip(columns, np.loadtxt(found[-1], ndmin=2).T))


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"written {out}")


def noise(runs, out):
    data = table(runs, "noise_density", "tt", "curve_noise.txt")
    figure, density = plt.subplots(figsize=(6, 3.6))
    density.loglog(data["freq_hz"], 1e12 * data["density_a_rthz"], color="C0")
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel("band-pass noise (pA/rtHz)", color="C0")
    density.grid(True, which="both", alpha=0.3)
    total = density.twinx()
    total.semilogx(data["freq_hz"], 1e9 * data["cumulative_a_rms"], color="C1")
    total.set_ylabel("integrated from 1 kHz (nA rms)", color="C1")
    density.set_title(f"band-pass output noise, trimmed code, tt, {NOTE}", fontsize=9)
    save(figure, out / "curve_noise_tt.png")


def source(runs, out):
    data = table(runs, "impedance", "tt", "curve_impedance.txt")
    sweep = table(runs, "impedance", "tt", "curve_source.txt")
    impedance = data["zin_real_ohm"] + 1j * data["zin_imag_ohm"]
    figure, (magnitude, against) = plt.subplots(2, 1, figsize=(6, 5.5))
    magnitude.semilogx(data["freq_hz"], np.abs(impedance) / 1e3, color="C0")
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("|Zin| (kohm)", color="C0")
    magnitude.set_ylim(0, 1.5 * np.abs(impedance).max() / 1e3)
    magnitude.grid(True, which="both", alpha=0.3)
    phase = magnitude.twinx()
    phase.semilogx(data["freq_hz"], np.degrees(np.angle(impedance)), color="C1")
    phase.set_ylim(-10, 10)
    phase.set_ylabel("phase (degrees)", color="C1")
    magnitude.set_title(f"input impedance at iin, trimmed code, tt, {NOTE}", fontsize=9)
    picofarads = 1e12 * sweep["csrc_f"]
    against.plot(picofarads, sweep["f0_hz"] / 1e3, "o-", color="C0", label="f0 against the source current")
    against.plot(picofarads, sweep["pin_f0_hz"] / 1e3, "s--", color="C2", label="f0 against the pin current")
    against.set_xlabel("source capacitance beside 100 kohm (pF)")
    against.set_ylabel("f0 (kHz)")
    against.grid(True, alpha=0.3)
    against.legend(fontsize=8, loc="lower left")
    gain = against.twinx()
    gain.plot(picofarads, sweep["bp_peak_db"], "^-", color="C1")
    gain.set_ylabel("band-pass peak gain (dB)", color="C1")
    save(figure, out / "curve_source_tt.png")


def compliance(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss_cold")):
        data = table(runs, "compliance", corner, "curve_compliance.txt")
        swing = data["pin_minus_vmid_v"]
        for index, name in enumerate(LABELS):
            for polarity, style in (("pos", "-"), ("neg", "--")):
                label = f"{LABELS[name]}, {'+' if polarity == 'pos' else '-'}10 uA" if corner == "tt" else None
                axis.plot(swing, 1e9 * data[f"error_a_{name}_{polarity}"], style, color=f"C{index}", label=label)
        axis.axvspan(-0.5, 0.5, color="0.9", zorder=0)
        axis.set_xlabel("output pin - vmid (V)")
        axis.set_title(f"{corner}, {NOTE}", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("DC output current error (nA)")
    axes[0].legend(fontsize=6, ncol=2)
    save(figure, out / "curve_compliance.png")


def retune(runs, out, steps=(10e-6, 30e-6), before=2e-6, after=6e-6):
    data = table(runs, "retune", "tt", "curve_retune.txt")
    time = data["time_s"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, step, title in zip(axes, steps, ("trimmed code to 120", "120 back to the trimmed code")):
        keep = (time >= step - before) & (time <= step + after)
        for name, label in (("bp", "band-pass"), ("lp", "low-pass")):
            axis.plot(1e6 * time[keep], 1e6 * data[f"{name}_a"][keep], lw=0.8, label=label)
        axis.axvline(1e6 * step, color="0.5", ls=":")
        axis.set_xlabel("time (us)")
        axis.set_title(f"f0 code {title}, tt", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output current (uA)")
    axes[1].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"1 MHz tone of 5 uA peak, {NOTE}", fontsize=9)
    save(figure, out / "curve_retune_tt.png")


def codes(runs, out):
    figure, (gain, supply) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        data = table(runs, "codes", corner, "curve_codes.txt")
        gain.plot(data["code"], data["bp_peak_db"], "o-", ms=3, label=corner)
        supply.plot(data["code"], data["idd_ua"], "o-", ms=3, label=corner)
    for limit in (-1, 1):
        gain.axhline(limit, color="0.5", ls=":")
    gain.set_ylabel("band-pass peak gain (dB)")
    supply.set_ylabel("supply current (uA)")
    supply.set_xlabel("f0 code (Q code 12)")
    for axis in (gain, supply):
        axis.grid(True, alpha=0.3)
    gain.legend(fontsize=8)
    gain.set_title(f"peak gain and supply current over the f0 codes, {NOTE}", fontsize=9)
    save(figure, out / "curve_codes.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = Path(argv[0]) if argv else Path("build/curves")
    out = Path(argv[1]) if len(argv) > 1 else Path("doc")
    missing = []
    for plot in (noise, source, compliance, retune, codes):
        try:
            plot(runs, out)
        except MissingTable as error:
            missing.append(str(error))
    for problem in missing:
        print(problem, file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
