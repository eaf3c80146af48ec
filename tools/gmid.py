#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from heiquad import sim  # noqa: E402

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 5.0
VDS = 0.3
PARAMS = ["ids", "gm", "gds", "vdss", "vth", "cgg"]


def sweep(corner, kind, length, folder):
    device = f"sg13_lv_{kind}"
    inner = f"@n.x1.n{device}"
    sign = 1 if kind == "nmos" else -1
    saves = " ".join(f"{inner}[{p}]" for p in PARAMS)
    deck = f"""gm/ID sweep
{sim.corner_header(corner)}
Vd d 0 {sign * VDS}
Vg g 0 0
X1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1
.control
save {saves}
dc Vg 0 {sign * 1.0} {sign * 0.01}
set wr_singlescale
set wr_vecnames
wrdata table.txt {saves}
.endc
.end
"""
    sim.run(deck, folder)
    lines = (pathlib.Path(folder) / "table.txt").read_text().split("\n")
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    vgs = np.abs(data[:, 0])
    ids, gm, gds, vdss, vth, cgg = (np.abs(data[:, 1 + i]) for i in range(len(PARAMS)))
    keep = ids > 1e-10
    return [dict(corner=corner, device=kind, l_um=length, vgs=vgs[i],
                 id_per_um=ids[i] / WIDTH_UM, gm_id=gm[i] / ids[i], vdsat=vdss[i],
                 vth=vth[i], ft_ghz=gm[i] / (2 * math.pi * cgg[i]) / 1e9,
                 gds_id=gds[i] / ids[i])
            for i in np.nonzero(keep)[0]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot", "ss_hot"])
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        rows = []
        for kind in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                rows += sweep(corner, kind, length, out / "runs" / f"{corner}_{kind}_{length}")
        with open(out / f"{corner}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v)
                                 for k, v in row.items()})
        print(f"{corner}: {len(rows)} points")


if __name__ == "__main__":
    main()
