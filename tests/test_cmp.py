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
