#!/usr/bin/env python3
"""Plot of one response run: BP and LP gain against frequency, with fp, Q and the node gains."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heiquad import measure, response  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="response.txt of a response bench run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    try:
        freq, hbp, hlp = response.read(args.run)
        figures = measure.bandpass_figures(freq, hbp, hlp)
    except measure.MeasureError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1
    response.print_figures(figures)

    fig, ax = plt.subplots(figsize=(5.2, 3.3), dpi=100)
    ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hbp)), label="BP")
    ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hlp)), linestyle=":", label="LP")
    ax.axvline(figures["fp_hz"] / 1e6, color="grey", linewidth=0.6)
    ax.set_ylim(-40, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"{args.title} fp {figures['fp_hz'] / 1e6:.3f} MHz, Q {figures['q']:.2f}", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
