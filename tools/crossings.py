#!/usr/bin/env python3

import argparse
import dataclasses
import datetime
import os
import pathlib
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOCKED = "signoff/heiquad.toml"
OWN = "tools/crossings/crossings.toml"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    config: str
    corner: str
    at: tuple = ()


# The corner's own 85 C is passed to ff_hot_low as well. Rows that carry at = {temp = 85} would
# otherwise get a point of their own, and the bench would run twice.
CROSSINGS = [
    Crossing("ss_hot_low", "ss, wcs, 1.08 V, 85 C", LOCKED, "ss_cold", (("temp", "85"),)),
    Crossing("ff_cold_high", "ff, bcs, 1.32 V, -20 C", LOCKED, "ff_hot", (("temp", "-20"),)),
    Crossing("ff_hot_low", "ff, bcs, 1.08 V, 85 C", LOCKED, "ff_hot", (("temp", "85"), ("vdd", "1.08"))),
    Crossing("tt_bcs", "tt, bcs, 1.2 V, 27 C", OWN, "tt_bcs"),
    Crossing("tt_wcs", "tt, wcs, 1.2 V, 27 C", OWN, "tt_wcs"),
]

FIGURES = {
    "tune": ["fp_mhz", "q", "gain_bp_db", "gain_lp_db", "noise_uvrms", "fc_code"],
    "dist": ["hd3_dbc", "peak_margin_mv"],
    "bias": ["bias_margin_mv", "qdac_err_pct"],
    "cmloop": ["pm_lp_deg", "pm_bp_deg"],
}
# the closed-loop calibration, run on its own by make crossings_cal
CALIBRATION = {
    "calloop": ["done", "fail", "cal_code", "fc_code", "fp_cal_mhz", "cal_time_us", "skew_ns", "lp_amp_mv",
                "tone_uv"],
}
# every case is printed, and the table keeps the worst
WORST = {"pm_lp_deg": min, "pm_bp_deg": min, "lp_amp_mv": min}

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<point>[^:\n]*): (?P<body>.*)$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?")


@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: str
    command: list
    figures: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)
    cpu_s: float | None = None
    wall_s: float | None = None

    @property
    def failed(self):
        return bool(self.problems)


# ---- PARSING ----

def read_output(bench, corner, text):
    """Figures of one bench from the output of signoff sim, and what kept any of them back."""
    lines = [match for match in SUMMARY.finditer(text) if match["bench"] == bench]
    if len(lines) != 1:
        fault = re.search(r"^SIGNOFF ERROR: .*$", text, re.M)
        found = fault[0] if fault else f"{len(lines)} summary lines of bench {bench}"
        return {}, [found]
    if lines[0]["point"].split()[:1] != [corner]:
        return {}, [f"ran at {lines[0]['point']}, not at corner {corner}"]

    body = lines[0]["body"].strip()
    printed, problems = {}, []
    parts = body.split(", ")
    if not all(re.fullmatch(r"\w+=\S+", part) for part in parts):
        return {}, [body]
    for part in parts:
        name, value = part.split("=", 1)
        printed[name] = value

    figures = {}
    for name in FIGURES[bench]:
        if name not in printed:
            problems.append(f"{name} was not printed")
            continue
        match = VALUE.fullmatch(printed[name])
        if not match:
            problems.append(f"{name} printed as {printed[name]}")
            continue
        values = [float(match["low"])] + ([float(match["high"])] if match["high"] else [])
        if len(values) > 1 and name not in WORST:
            problems.append(f"{name} printed more than one value ({printed[name]})")
            continue
        figures[name] = WORST[name](values) if name in WORST else values[0]
    return figures, problems


# ---- LIMITS ----

def load_rows(config):
    """The config's [[spec]] rows, with those of its included files."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = []
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        rows += load_rows(other)
    return rows + data.get("spec", [])


def general_limits(rows):
    """{figure: (min, max, stretch)} of the rows that hold at every corner and condition.

    Where several rows judge one figure, the tightest bound on each side is kept, and the
    figure counts as stretch only if every one of them is a stretch row.
    """
    limits = {}
    for row in rows:
        if any(key in row for key in ("corners", "at", "samples")):
            continue
        bench, _, figure = row.get("figure", "").partition(".")
        if figure not in FIGURES.get(bench, []):
            continue
        low, high, stretch = row.get("min"), row.get("max"), bool(row.get("stretch"))
        if figure in limits:
            old_low, old_high, old_stretch = limits[figure]
            low = old_low if low is None else low if old_low is None else max(low, old_low)
            high = old_high if high is None else high if old_high is None else min(high, old_high)
            stretch = stretch and old_stretch
        limits[figure] = (low, high, stretch)
    return limits


def misses(value, limit):
    low, high, _ = limit
    return low is not None and value < low or high is not None and value > high


# ---- TABLE ----

def table_cell(run, name, limits):
    if name not in run.figures:
        return "failed"
    value = run.figures[name]
    text = f"{value:.5g}"
    if name in limits and misses(value, limits[name]):
        text += " (miss, stretch)" if limits[name][2] else " (miss)"
    return text


def build_table(runs, limits, started):
    names = [name for bench in FIGURES for name in FIGURES[bench]]
    lines = ["# Heiquad crossings", "",
             f"Runs of {started:%Y-%m-%d %H:%M} UTC, outside CI.", "",
             "| crossing | conditions | " + " | ".join(names) + " |",
             "|---" * (len(names) + 2) + "|"]
    crossings = list(dict.fromkeys(run.crossing for run in runs))
    for crossing in crossings:
        by_bench = {run.bench: run for run in runs if run.crossing == crossing}
        cells = []
        for bench in FIGURES:
            for name in FIGURES[bench]:
                cells.append(table_cell(by_bench[bench], name, limits) if bench in by_bench else "not run")
        lines.append(f"| {crossing.name} | {crossing.about} | " + " | ".join(cells) + " |")

    failed = [run for run in runs if run.failed]
    lines += ["", "## Failures", ""]
    lines += [f"- {run.crossing.name} {run.bench}: {'; '.join(run.problems)}" for run in failed] or ["None."]

    lines += ["", "## Runs", "", "| crossing | bench | CPU s | wall s | command |", "|---|---|---|---|---|"]
    for run in runs:
        cpu = "" if run.cpu_s is None else f"{run.cpu_s:.1f}"
        wall = "" if run.wall_s is None else f"{run.wall_s:.1f}"
        lines.append(f"| {run.crossing.name} | {run.bench} | {cpu} | {wall} | `{' '.join(run.command)}` |")
    return "\n".join(lines) + "\n"


# ---- RUNS ----

def command(crossing, bench, out):
    # the nominal die only: calloop's mismatch rows would add three dies and a second summary line
    words = ["signoff", "sim", crossing.config, bench, "--corner", crossing.corner, "-j", "1", "--samples", "0"]
    for name, value in crossing.at:
        words += ["--at", f"{name}={value}"]
    return words + ["--out", str(out)]


def run_bench(crossing, bench, folder, timeout_s):
    out = folder / f"{crossing.name}.{bench}"
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    run = Run(crossing, bench, command(crossing, bench, shown))
    log = folder / f"{crossing.name}.{bench}.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(run.command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                       env=environment, start_new_session=True)
        except OSError as error:
            run.problems = [f"signoff did not start: {error}"]
            return run

        # wait4 gives the CPU time of this run alone, with every process that it waited for
        timed_out = False
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout_s:
                timed_out = True
                os.killpg(process.pid, signal.SIGTERM)
                pid, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(0.5)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall_s = time.monotonic() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime

    if timed_out:
        run.problems = [f"timed out after {timeout_s} s"]
        return run
    run.figures, run.problems = read_output(bench, crossing.corner, log.read_text())
    if process.returncode not in (0, 1) and not run.problems:
        run.problems = [f"signoff exited with {process.returncode}"]
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="tune, dist, bias and cmloop at the crossings of the specified ranges")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs and table.md")
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--jobs", type=int, default=3, help="runs side by side")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds allowed for each run")
    parser.add_argument("--calibration", action="store_true",
                        help="run the closed-loop calibration in place of tune, dist, bias and cmloop")
    args = parser.parse_args(argv)
    if args.calibration:
        FIGURES.clear()
        FIGURES.update(CALIBRATION)

    chosen = CROSSINGS
    if args.only:
        wanted = args.only.split(",")
        unknown = [name for name in wanted if name not in [c.name for c in CROSSINGS]]
        if unknown:
            parser.error(f"no crossing {', '.join(unknown)}; there are {', '.join(c.name for c in CROSSINGS)}")
        chosen = [c for c in CROSSINGS if c.name in wanted]

    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    limits = general_limits(load_rows(LOCKED))
    started = datetime.datetime.now(datetime.timezone.utc)
    jobs = [(crossing, bench) for crossing in chosen for bench in FIGURES]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        runs = list(pool.map(lambda job: run_bench(*job, folder, args.timeout), jobs))

    table = build_table(runs, limits, started)
    (folder / "table.md").write_text(table)
    print(table, end="")
    return 1 if any(run.failed for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
