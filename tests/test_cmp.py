"""heiquad.cmp on records written here in the layout of the comparator deck, with known answers."""

from pathlib import Path

import numpy as np
import pytest

from heiquad import cmp
from heiquad.measure import MeasureError

VDD = 1.2
PERIOD = 500e-9
EDGE = 0.5e-9


SLOPE = 0.377e6  # V/s, the deck's ramp
RAMP = (335e-9, 395e-9)
RAMP_START = 105
OFFSET_END = 54


def offset_steps(count=OFFSET_END):
    """The offset deck's step in each period: 50 stairs of 0.2 mV from -5 mV."""
    return steps_of(count, stair=0.2e-3)


def steps_of(count, smin=-5e-3, rmin=-16e-3, stair=0.1e-3, rstair=0.2e-3, big=10e-3):
    """The deck's step in each period: +big, -big, +big in periods 1 to 3, then the staircases."""
    steps = []
    for k in range(count):
        if k == 2:
            steps.append(-big)
        elif k < 4:
            steps.append(big)
        elif k < RAMP_START:
            steps.append(smin + stair * (k - 4))
        else:
            steps.append(rmin + rstair * (k - RAMP_START))
    return steps


def ramp_at(time):
    return SLOPE * min(max(time - RAMP[0], 0.0), RAMP[1] - RAMP[0])


def record(path, offset=0.35e-3, lag=2.0e-9, rise=1.0e-9, fall=1.0e-9, count=141, steps=None, q_high=VDD):
    """A piecewise-linear record, sampled at its corners, of a comparator with the given offset.

    A period decides 1 when its input, read `lag` before clk's half-supply crossing, lies below
    the offset, except period 0, in which the cell is off. q then rises `rise` or falls `fall`
    after that crossing.
    """
    steps = steps_of(count) if steps is None else steps
    clk_pts, st_pts, q_pts = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    half = 375e-9 + EDGE / 2
    for k in range(count):
        start = k * PERIOD
        ramped = k >= RAMP_START
        top = [RAMP[0], RAMP[1]] if ramped else []
        clk_pts += [(start + 375e-9, 0.0), (start + 375e-9 + EDGE, VDD),
                    (start + 437.5e-9, VDD), (start + 437.5e-9 + EDGE, 0.0)]
        st_pts += [(start + 250e-9, 0.0), (start + 255e-9, steps[k])]
        st_pts += [(start + x, steps[k] + ramp_at(x)) for x in top]
        end_level = steps[k] + (ramp_at(445e-9) if ramped else 0.0)
        st_pts += [(start + 445e-9, end_level), (start + 450e-9, 0.0)]
        seen = steps[k] + (ramp_at(half - lag) if ramped else 0.0)
        decided = q_high if (k > 0 and seen < offset) else 0.0
        if decided != level:
            mid = start + half + (rise if decided > level else fall)
            q_pts += [(mid - 0.1e-9, level), (mid + 0.1e-9, decided)]
            level = decided
    end = count * PERIOD
    waves = [clk_pts + [(end, 0.0)], st_pts + [(end, 0.0)], q_pts + [(end, level)]]
    t = np.unique(np.concatenate([[p[0] for p in w] for w in waves] + [np.arange(0, end, 1e-9)]))
    clk, st, q = (np.interp(t, [p[0] for p in w], [p[1] for p in w]) for w in waves)
    # the pins carry 30 mV of DC offset about a CM of 0.7 V, and no source network
    inp, inn = 0.7 + 0.015 + st / 2, 0.7 - 0.015 - st / 2
    lines = [" time v(q) v(clk) v(st) v(vdd) v(inp) v(inn)"]
    lines += [f" {a: .12e} {b: .8e} {c: .8e} {d: .8e} {VDD: .8e} {e: .8e} {f: .8e}"
              for a, b, c, d, e, f in zip(t, q, clk, st, inp, inn)]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys, bench="offset"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = cmp.main([bench])
    out, err = capsys.readouterr()
    found = {}
    for line in out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return code, found, err


# THRESHOLD

def test_threshold_is_the_midpoint_of_a_clean_transition():
    steps = np.arange(-20, 21) * 0.1e-3
    stairs = [(s, int(s < 0.32e-3)) for s in steps]
    assert cmp.threshold(stairs) == pytest.approx(0.35e-3, abs=1e-9)
    stairs = [(s, int(s < -1.18e-3)) for s in steps]
    assert cmp.threshold(stairs) == pytest.approx(-1.15e-3, abs=1e-9)


def test_threshold_of_a_ragged_transition_is_the_mean():
    steps = np.arange(-20, 21) * 0.1e-3
    taken = [int(s < 0.0) for s in steps]
    taken[19], taken[21] = 0, 1  # one decision each side flipped: the count holds
    assert cmp.threshold(list(zip(steps, taken))) == pytest.approx(-0.05e-3, abs=1e-9)


def test_threshold_refuses_a_swapped_sign():
    steps = np.arange(-20, 21) * 0.1e-3
    with pytest.raises(MeasureError, match="outside the staircase"):
        cmp.threshold([(s, int(s > 0.0)) for s in steps])


def test_threshold_refuses_an_offset_beyond_the_staircase():
    steps = np.arange(-20, 21) * 0.1e-3
    with pytest.raises(MeasureError, match="outside the staircase"):
        cmp.threshold([(s, 1) for s in steps])


def test_threshold_refuses_uneven_stairs():
    steps = [-0.2e-3, -0.1e-3, 0.0, 0.2e-3]
    with pytest.raises(MeasureError, match="evenly"):
        cmp.threshold([(s, int(s < 0)) for s in steps])


# WHOLE RECORD

def test_record_known_offset_and_delay(tmp_path, monkeypatch, capsys):
    # 0.3 mV lies midway between the stairs at 0.2 and 0.4 mV
    record(tmp_path / "cmp_tran.txt", offset=0.3e-3, rise=1.2e-9, fall=2.7e-9, count=OFFSET_END,
           steps=offset_steps())
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found == pytest.approx({"offset_mv": 0.3, "delay_ns": 2.7}, abs=1e-3)


def test_record_delay_is_the_slower_edge_in_both_orders(tmp_path, monkeypatch, capsys):
    # -0.85 mV: the stairs below it, -5.0 to -1.0 mV, decide 1, so the offset reads -0.9 mV
    record(tmp_path / "cmp_tran.txt", offset=-0.85e-3, rise=3.1e-9, fall=0.9e-9, count=OFFSET_END,
           steps=offset_steps())
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert found == pytest.approx({"offset_mv": -0.9, "delay_ns": 3.1}, abs=1e-3)


def test_record_known_lag_in_two_cases(tmp_path, monkeypatch, capsys):
    # half a stair over the slope is the resolution of the lag
    for offset, lag in ((0.35e-3, 2.0e-9), (-0.82e-3, 4.5e-9)):
        record(tmp_path / "cmp_tran.txt", offset=offset, lag=lag)
        code, found, err = run(tmp_path, monkeypatch, capsys, bench="lag")
        assert code == 0, err
        assert found["lag_ns"] == pytest.approx(lag * 1e9, abs=0.27)


def test_record_lag_beyond_the_ramp_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "cmp_tran.txt", lag=30e-9)
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="lag")
    assert code == 1 and not found


def test_record_lag_needs_the_pins(tmp_path, monkeypatch, capsys):
    record(tmp_path / "cmp_tran.txt")
    text = (tmp_path / "cmp_tran.txt").read_text().replace("v(inp)", "v(inx)")
    (tmp_path / "cmp_tran.txt").write_text(text)
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="lag")
    assert code == 1 and not found
    assert "v(inp)" in err


def test_record_inverted_decisions_fail(tmp_path, monkeypatch, capsys):
    steps = [-s for s in steps_of(141)]
    record(tmp_path / "cmp_tran.txt", offset=0.0, steps=steps)
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not found
    assert "not 1 and 0" in err


def test_record_q_between_levels_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "cmp_tran.txt", q_high=0.5 * VDD)
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not found
    assert "neither 0 nor 1" in err


def test_record_too_short_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "cmp_tran.txt", count=OFFSET_END - 4, steps=offset_steps(OFFSET_END - 4))
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not found
    assert "periods" in err


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not found
    assert "cmp_tran.txt" in err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "cmp_tran.txt").write_text(" time v(q) v(clk) v(st) v(vdd) v(inp) v(inn)\n 0 0 0 0 oops 0 0\n")
    code, found, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not found


def test_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmp.main(["offset"]) == 1


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmp.main(["nobench"]) == 2


# FUNDAMENTAL

OMEGA = 2 * np.pi / PERIOD


def uneven_axis(start, stop):
    """A time axis with uneven steps, as the simulator's, from start to stop."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-9, 1.0e-9, int(2 * (stop - start) / 0.6e-9))
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.concatenate([t[t < stop - 0.1e-9], [stop]])


def test_fundamental_known_phasor():
    t = uneven_axis(0.0, 1.5e-6)
    x = 0.2 + 3e-3 * np.cos(OMEGA * t + 0.4) + 2e-3 * np.cos(2 * OMEGA * t - 1.0)
    found = cmp.fundamental(t, x, 0.5e-6, 1.5e-6)
    assert abs(found - 3e-3 * np.exp(0.4j)) < 2e-6


def test_fundamental_keeps_a_narrow_spike():
    t = np.sort(np.concatenate([uneven_axis(0.0, 1.0e-6), [700e-9 - 1e-12, 700e-9, 700e-9 + 1e-12]]))
    x = np.where(np.abs(t - 700e-9) < 0.5e-12, 1.0, 0.0)  # a triangle of 1 V x 1 ps
    expected = 2 / 500e-9 * 1e-12 * np.exp(-1j * OMEGA * 700e-9)
    assert abs(cmp.fundamental(t, x, 500e-9, 1.0e-6) - expected) < 1e-3 * abs(expected)


def test_fundamental_refuses_a_part_period():
    t = uneven_axis(0.0, 1.5e-6)
    with pytest.raises(MeasureError, match="whole number"):
        cmp.fundamental(t, np.cos(OMEGA * t), 0.5e-6, 1.25e-6)


def test_fundamental_refuses_a_window_beyond_the_record():
    t = uneven_axis(0.0, 1.2e-6)
    with pytest.raises(MeasureError, match="ends"):
        cmp.fundamental(t, np.cos(OMEGA * t), 0.5e-6, 1.5e-6)


def test_fundamental_refuses_garbled_input():
    t = uneven_axis(0.0, 1.5e-6)
    x = np.cos(OMEGA * t)
    x[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        cmp.fundamental(t, x, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="rise"):
        cmp.fundamental(t[::-1], np.cos(OMEGA * t), 0.5e-6, 1.5e-6)


# LOAD RECORDS

LOAD_NAMES = ["v(inp)", "v(inn)", "i(vmp)", "i(vmn)", "v(vdd)"]


def load_record(path, farads, siemens, amplitude, kick=0.0):
    """A load run: a differential sine on the pins and the current of a capacitance and a
    conductance between them, plus a current spike every period that does not follow the signal."""
    t = np.unique(np.round(np.concatenate([uneven_axis(0.0, 2.0e-6), PERIOD * np.arange(4) + 125e-9]), 15))
    phase = OMEGA * (t - PERIOD / 4)
    volts = amplitude * np.sin(phase)
    amps = farads * amplitude * OMEGA * np.cos(phase) + siemens * volts  # into a differential load
    amps = amps + kick * np.isin(t, np.round(PERIOD * np.arange(4) + 125e-9, 15))
    inp, inn = 0.3 + 0.015 + volts / 2, 0.3 - 0.015 - volts / 2
    # the cell's differential current is half of i(vmp) - i(vmn)
    lines = [" time " + " ".join(LOAD_NAMES)]
    lines += [f" {a: .12e} {b: .9e} {c: .9e} {d: .9e} {e: .9e} {VDD: .6e}"
              for a, b, c, d, e in zip(t, inp, inn, amps, -amps)]
    Path(path).write_text("\n".join(lines) + "\n")


def load_records(folder, clocked, off, kick=0.0):
    for state, (farads, siemens) in (("on", clocked), ("off", off)):
        for sign, amplitude in (("pos", 30e-3), ("neg", -30e-3)):
            load_record(folder / f"cmp_load_{state}_{sign}.txt", farads, siemens, amplitude, kick)


def test_load_known_capacitances(tmp_path, monkeypatch, capsys):
    load_records(tmp_path, clocked=(5.5e-15, 13e-9), off=(1.5e-15, 0.0), kick=1e-6)
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="load")
    assert code == 0, err
    change = abs(4.0e-15 + 13e-9 / OMEGA / 1j) * 1e15
    assert found == pytest.approx({"cin_clocked_ff": 5.5, "cin_off_ff": 1.5, "load_change_ff": change}, abs=0.01)


def test_load_change_in_both_orders(tmp_path, monkeypatch, capsys):
    load_records(tmp_path, clocked=(2.0e-15, 0.0), off=(9.0e-15, 0.0))
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="load")
    assert code == 0, err
    assert found["load_change_ff"] == pytest.approx(7.0, abs=0.01)
    assert found["cin_off_ff"] == pytest.approx(9.0, abs=0.01)


def test_load_needs_both_signs(tmp_path, monkeypatch, capsys):
    load_records(tmp_path, clocked=(5.5e-15, 0.0), off=(1.5e-15, 0.0))
    load_record(tmp_path / "cmp_load_off_neg.txt", 1.5e-15, 0.0, 30e-3)
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="load")
    assert code == 1 and not found
    assert "differ" in err


def test_load_missing_run_fails(tmp_path, monkeypatch, capsys):
    load_records(tmp_path, clocked=(5.5e-15, 0.0), off=(1.5e-15, 0.0))
    (tmp_path / "cmp_load_on_neg.txt").unlink()
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="load")
    assert code == 1 and not found
    assert "cmp_load_on_neg.txt" in err


def test_load_garbled_run_fails(tmp_path, monkeypatch, capsys):
    load_records(tmp_path, clocked=(5.5e-15, 0.0), off=(1.5e-15, 0.0))
    path = tmp_path / "cmp_load_off_pos.txt"
    path.write_text(path.read_text().replace("i(vmn)", "i(vmx)"))
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="load")
    assert code == 1 and not found


# RESET RECORDS

def reset_record(path, leftovers=None, dip=(-0.02, 1.3e-6), early_dip=-0.2, overdrive=None,
                 decisions=(0, 0, 1, 0, 1)):
    """A reset run of five periods: az high on [0, 125 ns) of each, q after each clk edge as given,
    g3's differential constant through each period, the tails' margin 0.1 V but for a dip of
    dip[0] V at dip[1] s and one of early_dip V at 300 ns, before the cell is on, and each
    switch's Vgs - Vth constant."""
    leftovers = leftovers or {2: 0.08e-3, 3: -0.03e-3, 4: 0.05e-3}
    overdrive = overdrive or {}
    edges = [k * PERIOD + x for k in range(5) for x in (0.0, 0.5e-9, 125e-9, 125.5e-9, 375e-9, 376e-9)]
    t = np.unique(np.round(np.concatenate([np.arange(0.0, 2.5e-6 + 0.5e-9, 1e-9), edges, [dip[1], 300e-9]]), 15))
    phase = t - np.floor(t / PERIOD) * PERIOD
    period = np.floor(t / PERIOD + 1e-9).astype(int)
    az = np.interp(phase, [0, 0.5e-9, 125e-9, 125.5e-9, PERIOD], [0, VDD, VDD, 0, 0])
    steps = np.where(period % 2 == 1, 10e-3, -10e-3) * ((phase > 255e-9) & (phase < 445e-9))
    q = np.array([VDD * decisions[min(k, 4)] if p > 377e-9 else VDD * decisions[max(k - 1, 0)]
                  for k, p in zip(period, phase)])
    differential = np.array([leftovers.get(min(k, 4), 0.0) for k in period])
    columns = {"v(q)": q, "v(az)": az, "v(st)": steps, "v(vdd)": np.full_like(t, VDD),
               "v(xdut.g3a)": 0.6 + differential / 2, "v(xdut.g3b)": 0.6 - differential / 2}
    margin = 0.1 + np.where(np.isclose(t, dip[1], rtol=0, atol=1e-15), dip[0] - 0.1, 0.0)
    margin += np.where(np.isclose(t, 300e-9, rtol=0, atol=1e-15), early_dip - 0.1, 0.0)
    for name in cmp.TAILS:
        sign = -1.0 if name == "xm2t" else 1.0  # magnitudes are taken
        columns[cmp.device(name, "vds")] = sign * (0.3 + margin)
        columns[cmp.device(name, "vdss")] = sign * np.full_like(t, 0.3)
    for position, names in cmp.SWITCHES.items():
        for k, name in enumerate(names):
            od = overdrive.get(name, 0.4 - 0.1 * k)
            columns[cmp.device(name, "vgs")] = np.full_like(t, 0.5 + od)
            columns[cmp.device(name, "vth")] = np.full_like(t, 0.5)
    names = list(columns)
    lines = [" time " + " ".join(names)]
    lines += [" " + " ".join(f"{v: .10e}" for v in row) for row in zip(t, *(columns[n] for n in names))]
    Path(path).write_text("\n".join(lines) + "\n")


def test_reset_known_figures(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt", overdrive={"xs3a": -0.06, "xs3c": 0.17, "xs2b": 0.21})
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 0, err
    assert found == pytest.approx({"leftover_mv": 0.08, "tail_margin_mv": -20.0, "switch_od_mv": 170.0}, abs=1e-3)


def test_reset_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt", leftovers={2: 0.01e-3, 3: 0.02e-3, 4: -0.09e-3},
                 overdrive={"xs3a": 0.3, "xs3c": 0.1, "xl10": 0.25, "xs1a": 0.26})
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 0, err
    assert found == pytest.approx({"leftover_mv": 0.09, "tail_margin_mv": -20.0, "switch_od_mv": 250.0}, abs=1e-3)


def test_reset_margin_is_the_dip_after_the_cell_is_on(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt", dip=(0.035, 2.2e-6))
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 0, err
    assert found["tail_margin_mv"] == pytest.approx(35.0, abs=1e-3)


def test_reset_needs_alternating_decisions(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt", decisions=(0, 0, 0, 0, 1))
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 1 and not found
    assert "decisions of periods 1 to 3" in err


def test_reset_missing_switch_fails(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt")
    path = tmp_path / "cmp_reset.txt"
    path.write_text(path.read_text().replace("xs3d", "xs3x"))
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 1 and not found
    assert "xs3d" in err


def test_reset_short_record_fails(tmp_path, monkeypatch, capsys):
    reset_record(tmp_path / "cmp_reset.txt")
    path = tmp_path / "cmp_reset.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1500]) + "\n")
    code, found, err = run(tmp_path, monkeypatch, capsys, bench="reset")
    assert code == 1 and not found
