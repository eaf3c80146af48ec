#!/usr/bin/env python3
"""One closed-loop calibration from a calloop run: the code and LP against time."""

import argparse
import pathlib
import sys

import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from heiquad import bench_calloop, cal, wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="calloop.txt of a calloop run (build/signoff/.../calloop/calloop.txt)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/calibration.png")
    args = parser.parse_args(argv)

    data = wrdata.read_wrdata(args.run, bench_calloop.NODES)
    t = data["time"]
    found = bench_calloop.figures_of(data, args.vdd)
    if not found["done"]:
        sys.exit("the run never raised done")

    # code once a period, read at T/2 as the bench reads it
    instants = np.arange(found["enable"], found["finish"], bench_calloop.PERIOD) + bench_calloop.PERIOD / 2
    pins = [data[f"v({pin})"] for pin in bench_calloop.CODE_PINS]
    codes = cal.codes_at(t, pins, args.vdd, instants)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.step(1e6 * (instants - bench_calloop.PERIOD / 2), codes, where="post", color="C0")
    upper.axhline(found["code"], color="0.6", lw=0.8, ls="--")
    upper.set_ylabel("fc")
    upper.set_title(args.title + f" final code {found['code']}, done at {1e6 * found['finish']:.1f} us")
    lower.plot(1e6 * t, 1e3 * data["lp"], lw=0.4, color="C1")
    lower.set_ylabel("LP, differential (mV)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.axvline(1e6 * found["finish"], color="0.4", lw=0.8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
