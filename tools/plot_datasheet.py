#!/usr/bin/env python3
"""The datasheet's curves as small PNGs, from a signoff run of heiquad and the long records."""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heiquad import measure, response, sim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ss_hot_low": "tab:olive",
           "ff_cold_high": "tab:purple", "ff_hot_low": "tab:orange", "tt_bcs": "tab:cyan", "tt_wcs": "tab:brown"}


def small_figure(rows=1, columns=1, width=5.2, height=3.3):
    return plt.subplots(rows, columns, figsize=(width, height), dpi=100)


def save(fig, target):
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"wrote {target}")


def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


# ---- RESPONSE AT THE CORNERS ----

def plot_response(run, target):
    fig, ax = small_figure()
    for corner in CORNERS:
        freq, hbp, hlp = response.read(run / "spec" / "tune" / corner / "tuned.txt")
        figures = measure.bandpass_figures(freq, hbp, hlp)
        ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hbp)), color=COLOURS[corner],
                    label=f"{corner}: {figures['fp_hz'] / 1e6:.3f} MHz, Q {figures['q']:.2f}")
        ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hlp)), color=COLOURS[corner], linestyle=":")
        freq, hbp, _ = response.read(run / "spec" / "model" / corner / "model.txt")
        ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(hbp)), color="black", linewidth=0.6, linestyle="--")
    ax.set_xlim(1, 4)
    ax.set_xticks([1, 1.5, 2, 2.5, 3, 4])
    ax.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_ylim(-24, 3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("BP (solid) and LP (dotted), tuned, extracted core; model dashed", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    save(fig, target)


# ---- TUNING MAP ----

def plot_map(records, target, qc_typ):
    rows = read_csv(records / "tuning_map.csv")
    checks = read_csv(records / "tuning_checks.csv")
    points = list(dict.fromkeys(row["point"] for row in rows))
    fig, (left, right) = small_figure(1, 2, width=7.5, height=3.3)
    for point in points:
        mine = [r for r in rows if r["point"] == point]
        typical = sorted((int(r["fc"]), float(r["fp_mhz"])) for r in mine if int(r["qc"]) == qc_typ)
        codes, fp = zip(*typical)
        left.plot(codes, fp, color=COLOURS.get(point), linewidth=1, label=point)
        tuned = min(typical, key=lambda pair: abs(pair[1] - 2.0))[0]
        q = sorted((int(r["qc"]), float(r["q"])) for r in mine if int(r["fc"]) == tuned)
        right.plot(*zip(*q), color=COLOURS.get(point), linewidth=1, marker=".", markersize=3)
        for check in (c for c in checks if c["point"] == point):
            if int(check["qc"]) == qc_typ:
                left.plot(int(check["fc"]), float(check["fp_mhz_transistors"]), "x", color=COLOURS.get(point))
            else:
                right.plot(int(check["qc"]), float(check["q_transistors"]), "x", color=COLOURS.get(point))
    left.axhspan(1.94, 2.06, color="grey", alpha=0.2)
    right.axhspan(6.5, 9.5, color="grey", alpha=0.15)
    left.set_xlabel("fc code")
    left.set_ylabel("fp (MHz)")
    left.set_title(f"fp at qc = {qc_typ}", fontsize=9)
    right.set_xlabel("qc code")
    right.set_ylabel("Q")
    right.set_title("Q at each point's tuned fc", fontsize=9)
    left.legend(fontsize=6)
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
    fig.suptitle("model with block-run parameters; x: transistors", fontsize=8)
    save(fig, target)


# ---- DISTORTION ----

def plot_distortion(records, target):
    rows = read_csv(records / "distortion.csv")
    fig, ax = small_figure()
    for corner in CORNERS:
        for record, style in (("hd3", "-"), ("im3", "--")):
            mine = sorted((float(r["peak_mv"]), float(r["model_dbc"]), r["transistors_dbc"])
                          for r in rows if r["point"] == corner and r["record"] == record)
            if not mine:
                continue
            amplitude, model_dbc, checked = zip(*mine)
            ax.semilogx(amplitude, model_dbc, style, color=COLOURS[corner],
                        label=f"{record.upper()} {corner}")
            for a, value in zip(amplitude, checked):
                if value:
                    ax.plot(a, float(value), "x", color=COLOURS[corner])
    ax.axhline(-35, color="grey", linewidth=0.8)
    ax.set_xlabel("peak differential input, each tone (mV)")
    ax.set_ylabel("dBc at BP")
    ax.set_title("HD3 at fp (solid), IM3 of 1.95 and 2.05 MHz (dashed); model, x: transistors", fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    save(fig, target)


# ---- MISMATCH SPREAD ----

def plot_mismatch(run, target):
    found = {"fp_mhz": [], "q": []}
    for folder in sorted((run / "spec" / "mc").glob("ss_cold_sample_*")):
        text = (folder / "post.log").read_text()
        for name in found:
            values = re.findall(rf"^{name} = (\S+)$", text, re.M)
            if len(values) != 1:
                sys.exit(f"{folder}: {len(values)} values of {name}")
            found[name].append(float(values[0]))
    if not found["q"]:
        sys.exit(f"no mismatch samples in {run / 'spec' / 'mc'}")
    fig, (left, right) = small_figure(1, 2, width=6.5, height=2.8)
    left.hist(found["fp_mhz"], bins=10, color="tab:blue")
    right.hist(found["q"], bins=10, color="tab:green")
    sigma = np.std(found["fp_mhz"], ddof=1) / np.mean(found["fp_mhz"])
    left.set_xlabel("fp (MHz)")
    left.set_title(f"{len(found['q'])} samples, sigma/mean {100 * sigma:.2f}%", fontsize=8)
    right.set_xlabel("Q")
    right.set_title(f"{min(found['q']):.2f} to {max(found['q']):.2f}", fontsize=8)
    fig.suptitle("mismatch at ss_cold, typical codes (schematic of the bias, core extracted)", fontsize=8)
    save(fig, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's curves")
    parser.add_argument("--run", default="build/signoff/heiquad", help="folder of a signoff run of heiquad")
    parser.add_argument("--records", default="doc/records", help="folder of the long records' CSV files")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    run, records, out = (ROOT / args.run), (ROOT / args.records), (ROOT / args.out)
    plot_response(run, out / "response_corners.png")
    plot_map(records, out / "tuning_map.png", sim.typical_codes()[1])
    plot_distortion(records, out / "distortion.png")
    plot_mismatch(run, out / "mismatch.png")


if __name__ == "__main__":
    main()
