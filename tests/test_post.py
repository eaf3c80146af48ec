"""heiquad.post on small wrdata files written here, in ngspice's layout, with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from heiquad import post

ROOT = Path(__file__).resolve().parent.parent


def write_wrdata(path, scale, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, data = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*data):
        lines.append("".join(f" {value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def failed(code, out, err, words):
    assert code == 1
    assert out == ""
    assert words in err


# ---------------------------------------------------------------- AC FILES


def sweep():
    return np.logspace(np.log10(300e3), np.log10(12e6), 641)


def biquad(f, fp, q, gain_lp=1.0):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * fp
    den = s**2 + s * w0 / q + w0**2
    return s * w0 / q / den, gain_lp * w0**2 / q / den


def write_ac(path, fp, q, gain_lp=1.0):
    f = sweep()
    hbp, hlp = biquad(f, fp, q, gain_lp)
    write_wrdata(path, ("frequency", f), {"hbp": hbp, "hlp": hlp})


def test_tunerange_known_fp(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "tunerange_fc0.txt", 1.3e6, 8.0)
    write_ac(tmp_path / "tunerange_fc127.txt", 2.9e6, 7.0)
    code, out, _ = run_post("tunerange", tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out)
    assert found["fp_lo_mhz"] == [pytest.approx(1.3, rel=2e-3)]
    assert found["fp_hi_mhz"] == [pytest.approx(2.9, rel=2e-3)]


def test_tunerange_codes_not_swapped(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "tunerange_fc0.txt", 3.1e6, 8.0)
    write_ac(tmp_path / "tunerange_fc127.txt", 1.2e6, 8.0)
    code, out, _ = run_post("tunerange", tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out)
    assert found["fp_lo_mhz"] == [pytest.approx(3.1, rel=2e-3)]
    assert found["fp_hi_mhz"] == [pytest.approx(1.2, rel=2e-3)]


def test_tunerange_missing_file(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "tunerange_fc0.txt", 1.3e6, 8.0)
    failed(*run_post("tunerange", tmp_path, monkeypatch, capsys), "tunerange_fc127.txt")


def test_tunerange_garbled_file(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "tunerange_fc0.txt", 1.3e6, 8.0)
    write_ac(tmp_path / "tunerange_fc127.txt", 2.9e6, 8.0)
    path = tmp_path / "tunerange_fc127.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    failed(*run_post("tunerange", tmp_path, monkeypatch, capsys), "non-numeric")


def test_tunerange_peak_outside_the_sweep(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "tunerange_fc0.txt", 1.3e6, 8.0)
    write_ac(tmp_path / "tunerange_fc127.txt", 20e6, 8.0)
    failed(*run_post("tunerange", tmp_path, monkeypatch, capsys), "peak")


# ---------------------------------------------------------------- MC

KICKS = (4e-6, 16e-6)
F_RING = 2.0e6


def ring(t, kick, tau, amplitude, f=F_RING):
    after = np.clip(t - kick, 0.0, None)
    return np.where(t > kick, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * f * after), 0.0)


def write_mc(folder, taus, t_stop=27e-6, kicks=KICKS, quiet=None):
    """AC and transient files of the mc deck.

    taus: {(kick index, signal): decay time constant}; every ring is 2 mV (differential) or
    50 uV (CM) at the kick, on top of a 5 mV differential offset and a 0.7 V CM.
    """
    write_ac(folder / "mc_ac.txt", 2.0e6, 8.0)
    t = np.linspace(0.0, t_stop, int(round(t_stop / 5e-9)) + 1)
    drive = np.zeros_like(t)
    for kick in kicks:
        drive[(t > kick) & (t <= kick + 50e-9)] = 25e-3
    signals = {"bp_diff": 5e-3, "lp_diff": -4e-3, "bp_cm": 0.70, "lp_cm": 0.69}
    signals = {name: np.full_like(t, level) for name, level in signals.items()}
    for index, kick in enumerate(kicks):
        for name in signals:
            if quiet == (index, name):
                continue
            amplitude = 2e-3 if name.endswith("diff") else 50e-6
            f = F_RING if name.endswith("diff") else 2 * F_RING
            signals[name] = signals[name] + ring(t, kick, taus.get((index, name), 1.3e-6), amplitude, f)
    columns = {
        "v(srcp)": 0.7 + drive / 2,
        "v(srcn)": 0.7 - drive / 2,
        "v(bpp)": signals["bp_cm"] + signals["bp_diff"] / 2,
        "v(bpn)": signals["bp_cm"] - signals["bp_diff"] / 2,
        "v(lpp)": signals["lp_cm"] + signals["lp_diff"] / 2,
        "v(lpn)": signals["lp_cm"] - signals["lp_diff"] / 2,
    }
    write_wrdata(folder / "mc_tran.txt", ("time", t), columns)


def late_over_early(tau):
    return math.exp(-(post.LATE[0] - post.EARLY[0]) / tau)


def test_mc_known_figures(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {})
    code, out, _ = run_post("mc", tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out)
    assert found["fp_mhz"] == [pytest.approx(2.0, rel=2e-3)]
    assert found["q"] == [pytest.approx(8.0, rel=1e-2)]
    assert found["gain_bp_db"] == [pytest.approx(0.0, abs=0.05)]
    assert found["gain_lp_db"] == [pytest.approx(0.0, abs=0.05)]
    assert found["decay"] == [pytest.approx(late_over_early(1.3e-6), rel=0.05)]
    assert out.count("# decay after the kick") == 8
    assert found["offset_bp_mv"] == [pytest.approx(5.0, abs=1e-6)]
    assert found["offset_lp_mv"] == [pytest.approx(-4.0, abs=1e-6)]


@pytest.mark.parametrize("slow", [(0, "bp_diff"), (1, "bp_diff"), (0, "lp_cm"), (1, "lp_cm"), (1, "bp_cm")])
def test_mc_worst_of_eight(slow, tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {slow: 5e-6})
    code, out, _ = run_post("mc", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["decay"] == [pytest.approx(late_over_early(5e-6), rel=0.05)]
    kick_us = f"{KICKS[slow[0]] * 1e6:.3f}"
    assert f"# worst: {slow[1]} after the kick at {kick_us} us" in out


def test_mc_steady_cm_oscillation(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {(1, "bp_cm"): 1.0})
    code, out, _ = run_post("mc", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["decay"][0] > 0.95


def test_mc_window_without_ring_fails(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {}, quiet=(0, "lp_cm"))
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "lp_cm after the kick at 4.000 us")


def test_mc_one_kick_fails(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {}, kicks=(4e-6,))
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "found 1 kicks")


def test_mc_short_run_fails(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {}, t_stop=25e-6)
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "late window needs")


def test_mc_kick_too_early_fails(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {}, kicks=(3e-6, 15e-6), t_stop=27e-6)
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "before 4 us of settling")


def test_mc_missing_and_garbled(tmp_path, monkeypatch, capsys):
    write_mc(tmp_path, {})
    (tmp_path / "mc_tran.txt").unlink()
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "mc_tran.txt")
    write_mc(tmp_path, {})
    path = tmp_path / "mc_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000] + [lines[3000][:40]] + lines[3001:]) + "\n")
    failed(*run_post("mc", tmp_path, monkeypatch, capsys), "columns")


# ---------------------------------------------------------------- CMLOOP


def loop_model(f, gain, pole, zs_pole):
    """Driver of open-circuit gain -G(f) behind Zs = R / (1 + jf/zs_pole), load Zl = 1/(j w C).

    Returns (tv, ti, T) for the injection conventions of the cmloop deck.
    """
    s = 2j * np.pi * f
    g = gain / (1 + s / (2 * np.pi * pole))
    zs = 1e4 / (1 + s / (2 * np.pi * zs_pole))
    zl = 1 / (s * 1e-12)
    tv = g + zs / zl
    ti = (1 + g) * zl / zs
    return tv, ti, g * zl / (zs + zl)


def crossing(f, loop):
    mag = np.abs(loop)
    i = int(np.flatnonzero(mag < 1)[0])
    a = np.log10(mag[i - 1]) / (np.log10(mag[i - 1]) - np.log10(mag[i]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180 + phase[i - 1] + a * (phase[i] - phase[i - 1])


def write_cmloop(folder, cases, skip=None):
    """cases: {(code, qcode, load, loop): (gain, pole, zs_pole)}; returns the expected PM of each."""
    f = np.logspace(3, 9, 301)
    expected = {}
    for key, model in cases.items():
        code, qcode, load, loop = key
        tv, ti, loop_gain = loop_model(f, *model)
        expected[key] = crossing(np.logspace(3, 9, 300001), loop_model(np.logspace(3, 9, 300001), *model)[2])
        stem = f"cmloop_{code}_{qcode}_{load}_{loop}"
        files = {
            f"{stem}_v.txt": (-tv / (1 + tv), 1 / (1 + tv)),
            f"{stem}_i.txt": (-ti / (1 + ti), 1 / (1 + ti)),
        }
        for name, (amp, load_side) in files.items():
            if name != skip:
                write_wrdata(folder / name, ("frequency", f), {"amp_side": amp, "load_side": load_side})
    return expected


def cmloop_cases():
    cases, pole = {}, 2e4
    for code in post.CMLOOP_CODES:
        for qcode in post.CMLOOP_QCODES:
            for load in post.CMLOOP_LOADS:
                for loop in post.CMLOOP_LOOPS:
                    cases[(code, qcode, load, loop)] = (300.0, pole, 3e6 if loop == "bp" else 1.5e7)
                    pole *= 1.08
    return cases


def test_cmloop_every_case_in_order(tmp_path, monkeypatch, capsys):
    expected = write_cmloop(tmp_path, cmloop_cases())
    code, out, _ = run_post("cmloop", tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out)
    for loop in post.CMLOOP_LOOPS:
        want = [expected[(c, q, l, loop)] for c in post.CMLOOP_CODES for q in post.CMLOOP_QCODES
                for l in post.CMLOOP_LOADS]
        assert found[f"pm_{loop}_deg"] == pytest.approx(want, abs=0.3)
    assert len(set(found["pm_bp_deg"] + found["pm_lp_deg"])) == 36
    assert out.count("UGF") == 36


def test_cmloop_uses_both_injections(tmp_path, monkeypatch, capsys):
    cases = cmloop_cases()
    expected = write_cmloop(tmp_path, cases)
    code, out, _ = run_post("cmloop", tmp_path, monkeypatch, capsys)
    assert code == 0
    key = ("0", "0", "0", "bp")
    f = np.logspace(3, 9, 300001)
    tv_only = crossing(f, loop_model(f, *cases[key])[0])
    assert abs(tv_only - expected[key]) > 10  # the loading that tv alone misses
    assert figures(out)["pm_bp_deg"][0] == pytest.approx(expected[key], abs=0.3)


def test_cmloop_missing_file(tmp_path, monkeypatch, capsys):
    write_cmloop(tmp_path, cmloop_cases(), skip="cmloop_127_15_250f_lp_i.txt")
    failed(*run_post("cmloop", tmp_path, monkeypatch, capsys), "cmloop_127_15_250f_lp_i.txt")


def test_cmloop_garbled_file(tmp_path, monkeypatch, capsys):
    write_cmloop(tmp_path, cmloop_cases())
    path = tmp_path / "cmloop_fc_typ_qc_typ_0_bp_v.txt"
    path.write_text(path.read_text().replace("amp_side", "amp"))
    failed(*run_post("cmloop", tmp_path, monkeypatch, capsys), "no column 'amp_side'")


def test_cmloop_feedback_sign_left_in_fails(tmp_path, monkeypatch, capsys):
    write_cmloop(tmp_path, cmloop_cases())
    for name in ("cmloop_0_15_0_lp_v.txt", "cmloop_0_15_0_lp_i.txt"):
        path = tmp_path / name
        lines = path.read_text().splitlines()
        rows = [lines[0]]
        for line in lines[1:]:
            f, ar, ai, lr, li = map(float, line.split())
            rows.append("".join(f" {value: .8e}" for value in (f, -ar, -ai, lr, li)))
        path.write_text("\n".join(rows) + "\n")
    failed(*run_post("cmloop", tmp_path, monkeypatch, capsys), "feedback sign")


# ---------------------------------------------------------------- STARTUP


def write_startup(folder, settle, rest_shift=0.0, vcm=0.68, end_ripple=0.0):
    """settle: {signal: time constant} of a 100 mV step that decays from vdd at 90% (9 us)."""
    t = np.linspace(0.0, 40e-6, 8001)
    vdd = 1.2 * np.clip(t / 10e-6, 0.0, 1.0)
    levels = {"bp_diff": 0.0, "lp_diff": 0.0, "bp_cm": 0.70, "lp_cm": 0.655}
    signals = {}
    for name, level in levels.items():
        tau = settle.get(name)
        step = 0.1 * np.exp(-np.clip(t - 9e-6, 0.0, None) / tau) if tau else 0.0
        signals[name] = level + step + np.where(t < 9e-6, -level, 0.0)
    signals["bp_cm"] = signals["bp_cm"] + end_ripple * np.sin(2 * np.pi * 2e6 * t)
    nodes = {
        "v(bpp)": signals["bp_cm"] + signals["bp_diff"] / 2,
        "v(bpn)": signals["bp_cm"] - signals["bp_diff"] / 2,
        "v(lpp)": signals["lp_cm"] + signals["lp_diff"] / 2,
        "v(lpn)": signals["lp_cm"] - signals["lp_diff"] / 2,
    }
    write_wrdata(folder / "startup_tran.txt", ("time", t), {"v(vdd)": vdd, **nodes})
    rest = {"v(bpp)": 0.70 + rest_shift, "v(bpn)": 0.70, "v(lpp)": 0.655, "v(lpn)": 0.655, "v(vcm)": vcm}
    write_wrdata(folder / "startup_op.txt", ("vsup", [1.2]), {name: [value] for name, value in rest.items()})


@pytest.mark.parametrize("slow", ["bp_diff", "lp_cm"])
def test_startup_known_settling(slow, tmp_path, monkeypatch, capsys):
    fast = "lp_cm" if slow == "bp_diff" else "bp_diff"
    write_startup(tmp_path, {slow: 3e-6, fast: 1e-6}, rest_shift=3e-3)
    code, out, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out)
    # a 100 mV step enters the 10 mV band after tau ln 10
    assert found["settle_us"] == [pytest.approx(3.0 * math.log(10), rel=0.01)]
    assert f"# last into the band: {slow}" in out
    assert found["state_err_mv"] == [pytest.approx(3.0, abs=0.01)]
    # operating point: BP CM 20 mV and LP CM 25 mV from vcm
    assert found["cm_err_mv"] == [pytest.approx(25.0, abs=0.01)]


def test_startup_cm_error_both_orders(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, {"bp_cm": 1e-6}, vcm=0.66)
    code, out, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["cm_err_mv"] == [pytest.approx(40.0, abs=0.01)]


def test_startup_already_settled_is_zero(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, {"bp_cm": 0.1e-6})
    code, out, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["settle_us"] == [pytest.approx(0.1 * math.log(10), rel=0.02)]


def test_startup_still_moving_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, {"bp_cm": 1e-6}, end_ripple=5e-3)
    failed(*run_post("startup", tmp_path, monkeypatch, capsys), "still moves")


def test_startup_missing_op_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, {"bp_cm": 1e-6})
    (tmp_path / "startup_op.txt").unlink()
    failed(*run_post("startup", tmp_path, monkeypatch, capsys), "startup_op.txt")


def test_startup_run_cut_short_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, {"bp_cm": 1e-6})
    path = tmp_path / "startup_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2101]) + "\n")  # up to 10.5 us
    failed(*run_post("startup", tmp_path, monkeypatch, capsys), "the ramp has not ended")


# ---------------------------------------------------------------- ENTRY


def test_unknown_bench_and_no_folder(monkeypatch, capsys):
    assert post.main(["power"]) == 2
    assert post.main([]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["mc"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_module_entry_exit_code(tmp_path):
    done = subprocess.run([sys.executable, "-m", "heiquad.post", "mc"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "mc_ac.txt" in done.stderr
