import datetime
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_script():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["crossings"] = module
    spec.loader.exec_module(module)
    return module


crossings = load_script()

TUNE = """tune tt_bcs: fc_code=15, fp_mhz=2.0002, q=8.7904, gain_bp_db=0.7376, gain_lp_db=-0.7912, noise_uvrms=329.06
Not a sign-off. Schematic of hq_ota and 6 more; runs in build/crossings/tt_bcs.tune/spec
"""
DIST = """dist tt_bcs: hd3_dbc=-57.018, peak_margin_mv=42.18, sel_db=17.349
Not a sign-off. Configured netlists; runs in build/crossings/tt_bcs.dist/spec
"""
BIAS = """bias tt_bcs: bias_margin_mv=88.7, qdac_err_pct=3.9
Not a sign-off. Configured netlists; runs in build/crossings/tt_bcs.bias/spec
"""
CMLOOP = """cmloop tt_bcs: pm_bp_deg=61.619..70.334, pm_lp_deg=79.303..83.236
Not a sign-off. Schematic of hq_ota and 6 more; runs in build/crossings/tt_bcs.cmloop/spec
"""
LIMITS = {
    "fp_mhz": (1.94, 2.06, False),
    "q": (6.5, 9.5, False),
    "noise_uvrms": (None, 300.0, True),
    "pm_bp_deg": (55.0, None, False),
    "peak_margin_mv": (30.0, None, False),
}
STARTED = datetime.datetime(2000, 1, 1, 12, 0, tzinfo=datetime.timezone.utc)
TT_BCS = next(c for c in crossings.CROSSINGS if c.name == "tt_bcs")


def fake_run(bench, text, crossing=TT_BCS):
    run = crossings.Run(crossing, bench, ["signoff", "sim"], cpu_s=1.25, wall_s=2.5)
    run.figures, run.problems = crossings.read_output(bench, crossing.corner, text)
    return run


def table_row(table, name):
    figures = table.split("## Failures")[0]
    rows = [line for line in figures.splitlines() if line.startswith(f"| {name} |")]
    assert len(rows) == 1
    return [part.strip() for part in rows[0].strip("|").split("|")]


# ---- PARSING ----

def test_tune_figures_known_answer():
    figures, problems = crossings.read_output("tune", "tt_bcs", TUNE)
    assert problems == []
    assert figures == {"fc_code": 15, "fp_mhz": 2.0002, "q": 8.7904, "gain_bp_db": 0.7376,
                       "gain_lp_db": -0.7912, "noise_uvrms": 329.06}


def test_dist_figures_leave_out_what_is_not_recorded():
    figures, problems = crossings.read_output("dist", "tt_bcs", DIST)
    assert problems == []
    assert figures == {"hd3_dbc": -57.018, "peak_margin_mv": 42.18}


@pytest.mark.parametrize("printed", ["61.619..70.334", "70.334..61.619"])
def test_cmloop_takes_lowest_margin_in_either_order(printed):
    text = f"cmloop tt_bcs: pm_bp_deg={printed}, pm_lp_deg=83.236..79.303\n"
    figures, problems = crossings.read_output("cmloop", "tt_bcs", text)
    assert problems == []
    assert figures == {"pm_bp_deg": 61.619, "pm_lp_deg": 79.303}


def test_single_case_margin():
    text = "cmloop tt_bcs: pm_bp_deg=58.5, pm_lp_deg=60.1..75\n"
    figures, problems = crossings.read_output("cmloop", "tt_bcs", text)
    assert problems == []
    assert figures == {"pm_bp_deg": 58.5, "pm_lp_deg": 60.1}


def test_sigma_of_several_runs_is_a_problem():
    text = "cmloop tt_bcs: pm_bp_deg=58.5, pm_lp_deg=60.1..75(sigma 4.1)\n"
    figures, problems = crossings.read_output("cmloop", "tt_bcs", text)
    assert figures == {}
    assert problems == ["pm_bp_deg=58.5, pm_lp_deg=60.1..75(sigma 4.1)"]


def test_exponent_and_negative_values():
    text = DIST.replace("peak_margin_mv=42.18", "peak_margin_mv=-3.3e+01")
    figures, problems = crossings.read_output("dist", "tt_bcs", text)
    assert problems == []
    assert figures["peak_margin_mv"] == -33.0


def test_missing_figure_is_a_problem():
    text = TUNE.replace(", noise_uvrms=329.06", "")
    figures, problems = crossings.read_output("tune", "tt_bcs", text)
    assert "noise_uvrms" not in figures
    assert figures["fp_mhz"] == 2.0002
    assert problems == ["noise_uvrms was not printed"]


@pytest.mark.parametrize("value", ["none", "abc", "1.2.3", "", "61..", "nan"])
def test_garbled_figure_is_a_problem(value):
    text = CMLOOP.replace("pm_bp_deg=61.619..70.334", f"pm_bp_deg={value}")
    figures, problems = crossings.read_output("cmloop", "tt_bcs", text)
    assert "pm_bp_deg" not in figures
    assert problems


def test_range_of_a_single_figure_is_a_problem():
    text = TUNE.replace("fp_mhz=2.0002", "fp_mhz=1.99..2.01")
    figures, problems = crossings.read_output("tune", "tt_bcs", text)
    assert "fp_mhz" not in figures
    assert problems == ["fp_mhz printed more than one value (1.99..2.01)"]


def test_fault_summary_gives_no_figures():
    text = ("cmloop tt_bcs: post: python3 -m heiquad.post cmloop exited with 1; "
            "see build/crossings/tt_bcs.cmloop/spec/cmloop/tt_bcs/post.log\n")
    figures, problems = crossings.read_output("cmloop", "tt_bcs", text)
    assert figures == {}
    assert len(problems) == 1 and "exited with 1" in problems[0]


@pytest.mark.parametrize("text, says", [
    ("", "0 summary lines"),
    ("SIGNOFF ERROR: there is no bench cmloop; there are: tune\n", "SIGNOFF ERROR: there is no bench"),
    (CMLOOP, "0 summary lines"),
    (TUNE + TUNE.replace("tune tt_bcs:", "tune tt_bcs temp=85.0:"), "2 summary lines"),
    (TUNE.replace("tune tt_bcs:", "tune tt_wcs:"), "not at corner tt_bcs"),
])
def test_unusable_output_is_a_problem(text, says):
    figures, problems = crossings.read_output("tune", "tt_bcs", text)
    assert figures == {}
    assert len(problems) == 1 and says in problems[0]


# ---- LIMITS ----

@pytest.mark.parametrize("order", [1, -1])
def test_general_limits_skip_rows_of_some_corners(order):
    rows = [
        {"name": "q_fixed_code", "figure": "tune.q", "min": 6.5, "max": 9.5},
        {"name": "q_ss_hot", "figure": "tune.q", "min": 7.0, "max": 9.0, "corners": ["ss_cold"], "at": {"temp": 85}},
        {"name": "mc_q", "figure": "mc.q", "min": 6.0, "samples": 30},
        {"name": "noise", "figure": "tune.noise_uvrms", "max": 300.0, "stretch": True},
        {"name": "hd3", "figure": "dist.hd3_dbc", "max": -35.0},
    ][::order]
    assert crossings.general_limits(rows) == {"q": (6.5, 9.5, False), "noise_uvrms": (None, 300.0, True),
                                              "hd3_dbc": (None, -35.0, False)}


@pytest.mark.parametrize("order", [1, -1])
def test_general_limits_keep_the_tightest_of_two_rows(order):
    rows = [
        {"name": "peak_margin", "figure": "dist.peak_margin_mv", "min": 0.0},
        {"name": "sat_margin", "figure": "dist.peak_margin_mv", "min": 30.0},
        {"name": "q_wide", "figure": "tune.q", "min": 6.0, "max": 9.5},
        {"name": "q_narrow", "figure": "tune.q", "min": 6.5, "max": 11.0, "stretch": True},
    ][::order]
    assert crossings.general_limits(rows) == {"peak_margin_mv": (30.0, None, False), "q": (6.5, 9.5, False)}


def test_locked_rows_give_the_specified_limits():
    limits = crossings.general_limits(crossings.load_rows(crossings.LOCKED))
    assert limits["fp_mhz"] == (1.94, 2.06, False)
    assert limits["q"] == (6.5, 9.5, False)
    assert limits["pm_lp_deg"] == (55.0, None, False)
    assert limits["pm_bp_deg"] == (55.0, None, False)


@pytest.mark.parametrize("value, missed", [
    (1.94, False), (2.06, False), (1.9399, True), (2.0601, True), (2.0, False),
])
def test_miss_at_both_edges(value, missed):
    assert crossings.misses(value, LIMITS["fp_mhz"]) is missed


# ---- TABLE ----

def every_run(tune=TUNE, dist=DIST, bias=BIAS, cmloop=CMLOOP):
    return [fake_run("tune", tune), fake_run("dist", dist), fake_run("bias", bias), fake_run("cmloop", cmloop)]


def test_table_of_known_figures():
    table = crossings.build_table(every_run(), LIMITS, STARTED)
    row = table_row(table, "tt_bcs")
    assert row == ["tt_bcs", "tt, bcs, 1.2 V, 27 C", "2.0002", "8.7904", "0.7376", "-0.7912",
                   "329.06 (miss, stretch)", "15", "-57.018", "42.18", "88.7", "3.9", "79.303", "61.619"]
    assert "2000-01-01 12:00 UTC" in table
    assert "## Failures\n\nNone." in table
    assert "| tt_bcs | tune | 1.2 | 2.5 | `signoff sim` |" in table


def test_table_marks_binding_misses():
    tune = TUNE.replace("q=8.7904", "q=9.6")
    dist = DIST.replace("peak_margin_mv=42.18", "peak_margin_mv=4.9")
    cmloop = CMLOOP.replace("pm_bp_deg=61.619..70.334", "pm_bp_deg=54.9..70.334")
    table = crossings.build_table(every_run(tune, dist, BIAS, cmloop), LIMITS, STARTED)
    row = table_row(table, "tt_bcs")
    assert row[3] == "9.6 (miss)"
    assert row[9] == "4.9 (miss)"
    assert row[13] == "54.9 (miss)"
    assert row[2] == "2.0002"


def test_table_writes_failure_and_no_value():
    broken = fake_run("cmloop", "cmloop tt_bcs: ngspice: Error: no such vector; see run.log\n")
    table = crossings.build_table(every_run()[:3] + [broken], LIMITS, STARTED)
    row = table_row(table, "tt_bcs")
    assert row[-2:] == ["failed", "failed"]
    assert "- tt_bcs cmloop: ngspice: Error: no such vector; see run.log" in table


# ---- RESULT ----

def fake_bench(outputs):
    def run_bench(crossing, bench, folder, timeout_s):
        return fake_run(bench, outputs[bench].replace("tt_bcs", crossing.corner), crossing)
    return run_bench


def test_all_figures_give_success(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_bench",
                        fake_bench({"tune": TUNE, "dist": DIST, "bias": BIAS, "cmloop": CMLOOP}))
    assert crossings.main(["--out", str(tmp_path)]) == 0
    table = (tmp_path / "table.md").read_text()
    for crossing in crossings.CROSSINGS:
        assert "failed" not in table_row(table, crossing.name)


def test_missing_figure_gives_failure(tmp_path, monkeypatch):
    cmloop = CMLOOP.replace("pm_bp_deg=61.619..70.334, ", "")
    monkeypatch.setattr(crossings, "run_bench",
                        fake_bench({"tune": TUNE, "dist": DIST, "bias": BIAS, "cmloop": cmloop}))
    assert crossings.main(["--out", str(tmp_path), "--only", "tt_wcs"]) == 1
    table = (tmp_path / "table.md").read_text()
    assert table_row(table, "tt_wcs")[-1] == "failed"
    assert "- tt_wcs cmloop: pm_bp_deg was not printed" in table


def test_unknown_crossing_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--out", str(tmp_path), "--only", "ss_hot_high"])


# ---- PROCESSES ----

def shell_bench(monkeypatch, script):
    monkeypatch.setattr(crossings, "command", lambda crossing, bench, out: ["sh", "-c", script])


def test_process_output_is_read(tmp_path, monkeypatch):
    shell_bench(monkeypatch, "cat <<'EOF'\n" + TUNE + "EOF\nexit 1")
    run = crossings.run_bench(TT_BCS, "tune", tmp_path, 30)
    assert run.problems == []
    assert run.figures["fp_mhz"] == 2.0002
    assert run.cpu_s is not None and run.wall_s is not None


def test_error_exit_is_a_failure(tmp_path, monkeypatch):
    shell_bench(monkeypatch, "cat <<'EOF'\n" + TUNE + "EOF\nexit 2")
    run = crossings.run_bench(TT_BCS, "tune", tmp_path, 30)
    assert run.problems == ["signoff exited with 2"]


def test_time_out_is_a_failure(tmp_path, monkeypatch):
    shell_bench(monkeypatch, "sleep 20")
    run = crossings.run_bench(TT_BCS, "tune", tmp_path, 0.5)
    assert run.failed
    assert run.problems == ["timed out after 0.5 s"]
    assert run.wall_s < 10


def test_command_runs_the_nominal_die_at_the_crossing():
    crossing = next(c for c in crossings.CROSSINGS if c.name == "ff_hot_low")
    words = crossings.command(crossing, "calloop", "build/x")
    assert words[:4] == ["signoff", "sim", crossing.config, "calloop"]
    assert words[words.index("--corner") + 1] == "ff_hot"
    assert words[words.index("--samples") + 1] == "0"
    at = [words[i + 1] for i, word in enumerate(words) if word == "--at"]
    assert at == ["temp=85", "vdd=1.08"]
    assert words[-2:] == ["--out", "build/x"]
