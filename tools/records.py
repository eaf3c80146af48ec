#!/usr/bin/env python3
"""Long records outside CI: tuning maps, distortion sweeps and noise shares from the model, and the
calibration's decisions at five codes on transistors.

Each record runs one command bench through signoff sim at the three corners (maps at the
crossings too) and gathers the CSV files that the bench writes into doc/records/.
"""

import argparse
import csv
import datetime
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import crossings
from crossings import LOCKED, ROOT, Crossing

CORNERS = [Crossing(name, about, LOCKED, name) for name, about in
           (("tt", "tt, typ, 1.2 V, 27 C"), ("ss_cold", "ss, wcs, 1.08 V, -20 C"), ("ff_hot", "ff, bcs, 1.32 V, 85 C"))]

# figures that each bench must print, read by the crossings' parser
crossings.FIGURES.update({
    "maps": ["fp_lo_mhz", "fp_hi_mhz", "fc_code", "q_qc0", "q_qc15", "check_fp_err_pct", "check_q_err_pct"],
    "sweeps": ["hd3_model_dbc", "hd3_transistors_dbc", "im3_model_dbc", "im3_transistors_dbc"],
    "noise": ["noise_uvrms", "noise_without_xg4_uvrms", "gain_without_xg4_db", "model_noise_uvrms",
              "model_noise_without_xg4_uvrms"],
    "cal": ["fc_code", "wrong_decisions", "change_offset_codes", "fp_cal_mhz", "skew_ns", "lp_amp_mv"],
})
RECORDS = {
    "maps": (CORNERS + crossings.CROSSINGS, {"map.csv": "tuning_map.csv", "checks.csv": "tuning_checks.csv"}),
    "sweeps": (CORNERS, {"sweeps.csv": "distortion.csv"}),
    "noise": (CORNERS, {"noise.csv": "noise.csv"}),
    "cal": (CORNERS, {}),
}


def gather(runs, folder, files, out):
    """Join each run's CSV files into one file a kind, a column 'point' first; list the failures."""
    failures = []
    tables = {name: [] for name in files}
    headers = {}
    for run in runs:
        point = run.crossing.name
        if run.failed:
            failures.append((point, "; ".join(run.problems)))
            continue
        for name in files:
            found = list((folder / f"{point}.{run.bench}" / "spec" / run.bench).glob(f"*/{name}"))
            if len(found) != 1:
                failures.append((point, f"{len(found)} files {name} in its run folder"))
                continue
            with open(found[0], newline="") as stream:
                rows = list(csv.reader(stream))
            headers[name] = rows[0]
            tables[name] += [[point] + row for row in rows[1:]]
    for name, target in files.items():
        with open(out / target, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["point"] + headers.get(name, []))
            writer.writerows(tables[name])
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning maps, distortion sweeps and noise shares from the model")
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    parser.add_argument("--out", default="build/records", help="folder of the runs")
    parser.add_argument("--doc", default="doc/records", help="folder of the gathered CSV files")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds allowed for each run")
    args = parser.parse_args(argv)

    folder = (ROOT / args.out).resolve()
    doc = (ROOT / args.doc).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    status = 0
    for record in args.records:
        points, files = RECORDS[record]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = list(pool.map(lambda point: crossings.run_bench(point, record, folder, args.timeout), points))
        failures = dict(gather(runs, folder, files, doc))
        with open(doc / f"{record}_runs.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["point", "about", "started_utc", "cpu_s", "result"] + list(crossings.FIGURES[record]))
            for run in runs:
                point = run.crossing.name
                writer.writerow([point, run.crossing.about, f"{started:%Y-%m-%d %H:%M}", f"{run.cpu_s or 0:.0f}",
                                 f"failed: {failures[point]}" if point in failures else "ran"]
                                + [f"{run.figures[name]:g}" if name in run.figures else ""
                                   for name in crossings.FIGURES[record]])
        print((doc / f"{record}_runs.csv").read_text(), end="")
        status = status or bool(failures)
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
