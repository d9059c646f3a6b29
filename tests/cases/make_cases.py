"""Writes the garbled sweep of tests/cases from the ideal biquad."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dietune import measure  # noqa: E402


def garbled_ac():
    freq = np.logspace(4, 7, 13)
    h = measure.ideal(freq, 1e6, 1.0)
    lines = []
    for i, f in enumerate(freq):
        row = []
        for name in measure.OUTPUTS:
            row += [f"{f:.6e}", f"{h[name][i].real:.6e}", f"{h[name][i].imag:.6e}"]
        if i == 6:
            row[9] = "nan"
        if i == 9:
            row = row[:7]
        lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("garbled_ac.txt").write_text(garbled_ac())
