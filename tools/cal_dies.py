#!/usr/bin/env python3
"""The closed-loop calibration on 20 mismatch dies at ss_cold, outside CI, into doc/records/."""

import argparse
import csv
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROWS = ["calloop_mc_done", "calloop_mc_fail", "calloop_mc_code_offset", "calloop_mc_fp", "calloop_mc_time",
        "calloop_mc_skew", "calloop_mc_lp_amp"]


def gather(values_csv, dies):
    """{row: [values]} of the sample rows, and the problems that keep the record from being whole."""
    found = {row: [] for row in ROWS}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] in found:
                found[record["row"]].append((record["where"], float(record["value"])))
    problems = []
    for row, values in found.items():
        wheres = {where for where, _ in values}
        if len(wheres) < dies:
            problems.append(f"{row}: values from {len(wheres)} dies, expected {dies}")
    return found, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dies", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/records/cal_dies")
    parser.add_argument("--record", default="doc/records/calibration_dies.csv")
    args = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc)
    command = ["signoff", "sim", "signoff/heiquad.toml", "calloop", "--corner", "ss_cold",
               "--samples", str(args.dies), "-j", str(args.jobs), "--out", args.out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)

    values_csv = ROOT / args.out / "spec" / "values.csv"
    if not values_csv.is_file():
        sys.exit(f"no {values_csv}: signoff exited with {result.returncode}")
    found, problems = gather(values_csv, args.dies)

    record = ROOT / args.record
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value"])
        for row in ROWS:
            for where, value in found[row]:
                writer.writerow([row, where, f"{value:.6g}"])
    print(f"run of {started:%Y-%m-%d %H:%M} UTC, {args.dies} dies at ss_cold, written to {args.record}")
    for row in ROWS:
        values = [value for _, value in found[row]]
        if values:
            print(f"{row}: {min(values):.5g} to {max(values):.5g} over {len(values)} values")
    for problem in problems:
        print(f"missing: {problem}")
    return 1 if problems or result.returncode not in (0, 1) else 0


if __name__ == "__main__":
    sys.exit(main())
