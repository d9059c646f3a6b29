"""Plots of the datasheet, drawn from the records of a typical-corner run of the ac bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, trim  # noqa: E402

RECORD = Path(f"build/plots/spec/ac/tt/ac_{trim.NOMINAL_F0_CODE}_{trim.NOMINAL_Q_CODE}.txt")
LABELS = {"lp": "low-pass", "bp": "band-pass", "hp": "high-pass", "bs": "band-stop", "ap": "all-pass"}


def response(record=RECORD, out=Path("doc/response_tt.png")):
    freq, outputs = measure.read_wrdata(record, {"names": list(LABELS), "complex": True})
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for name, label in LABELS.items():
        magnitude.semilogx(freq, 20 * np.log10(np.abs(outputs[name])), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(outputs[name]))), label=label)
    magnitude.set_ylim(-40, 6)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title("dietune outputs at the nominal codes, tt, schematic with extracted CCCDBA")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"written {out}")


if __name__ == "__main__":
    response(*(Path(argument) for argument in sys.argv[1:]))
