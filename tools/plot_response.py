#!/usr/bin/env python3
"""Plot the BP and LP responses of the response bench as a small PNG."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from heiquad import measure, response  # noqa: E402


def main(source, target):
    freq, hbp, hlp = response.read(source)
    figures = measure.bandpass_figures(freq, hbp, hlp)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hbp)), label="BP")
    ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hlp)), label="LP")
    ax.set_xlim(0.3, 12)
    ax.set_ylim(-40, 6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"tt, typical codes: fp {figures['fp_hz'] / 1e6:.3f} MHz, Q {figures['q']:.2f} "
                 "(schematic)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RESPONSE_TXT OUT_PNG")
    main(sys.argv[1], sys.argv[2])
