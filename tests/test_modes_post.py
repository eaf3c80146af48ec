"""heiquad.post's wake-up figures on small wrdata files written here, with known answers."""

import math

import numpy as np
import pytest

from heiquad import post
from heiquad.measure import MeasureError
from test_post import failed, figures, run_post, write_wrdata

# ---------------------------------------------------------------- SETTLING TO GIVEN LEVELS


def decaying(t, level, step, tau, t0):
    return level + step * np.exp(-np.clip(t - t0, 0.0, None) / tau)


def test_settle_to_levels_known_time():
    t = np.linspace(0.0, 20e-6, 20001)
    signals = {"a": decaying(t, 0.5, 0.2, 1e-6, 2e-6), "b": decaying(t, 0.3, -0.1, 2e-6, 2e-6)}
    wake, last = post.settle_to_levels(t, signals, {"a": 0.5, "b": 0.3}, 2e-6)
    # a: 0.2 -> 10 mV after ln 20 us; b: 0.1 -> 10 mV after 2 ln 10 us
    assert wake == pytest.approx(2e-6 * math.log(10), rel=1e-3)
    assert last == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_settle_to_levels_worst_in_both_orders(order):
    t = np.linspace(0.0, 20e-6, 20001)
    taus = {"a": 1e-6, "b": 3e-6}
    signals = {name: decaying(t, 0.4, 0.1, taus[name], 1e-6) for name in order}
    wake, last = post.settle_to_levels(t, signals, {name: 0.4 for name in order}, 1e-6)
    assert wake == pytest.approx(3e-6 * math.log(10), rel=1e-3)
    assert last == "b"


def test_settle_to_levels_uses_the_given_level_not_the_end():
    # the run ends 8 mV from the given level, which moves the band edge: 0.1 exp(-x) = 18 mV
    t = np.linspace(0.0, 20e-6, 20001)
    signals = {"a": decaying(t, 0.408, 0.1, 1e-6, 1e-6)}
    wake, _ = post.settle_to_levels(t, signals, {"a": 0.4}, 1e-6)
    assert wake == pytest.approx(1e-6 * math.log(0.1 / 0.002), rel=1e-3)


def test_settle_to_levels_inside_from_the_start_is_zero():
    t = np.linspace(0.0, 10e-6, 1001)
    assert post.settle_to_levels(t, {"a": np.full(t.size, 0.405)}, {"a": 0.4}, 1e-6) == (0.0, None)


def test_settle_to_levels_outside_at_the_end_fails():
    t = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="outside the band"):
        post.settle_to_levels(t, {"a": np.full(t.size, 0.42)}, {"a": 0.4}, 1e-6)


@pytest.mark.parametrize("signals, levels, words", [
    ({}, {}, "no signals"),
    ({"a": None}, {"a": 0.4}, "missing"),
    ({"a": [0.4, float("nan"), 0.4]}, {"a": 0.4}, "not finite"),
    ({"a": [0.4, 0.4]}, {"a": 0.4}, "points"),
    ({"a": [0.4, 0.4, 0.4]}, {"b": 0.4}, "differ"),
    ({"a": [0.4, 0.4, 0.4]}, {"a": float("nan")}, "level"),
])
def test_settle_to_levels_garbled_input_fails(signals, levels, words):
    with pytest.raises(MeasureError, match=words):
        post.settle_to_levels([0.0, 1e-6, 2e-6], signals, levels, 0.5e-6)


def test_settle_to_levels_start_outside_the_run_fails():
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        post.settle_to_levels(t, {"a": np.full(t.size, 0.4)}, {"a": 0.4}, 12e-6)


def test_falling_time_is_not_the_rising_edge():
    t = np.linspace(0.0, 10e-6, 1001)
    pd = np.where((t < 6e-6) | (t > 8e-6), 1.2, 0.0)
    assert post.falling_time(t, pd, 0.6) == pytest.approx(6e-6, abs=1e-8)
    assert post.crossing_time(t[650:], pd[650:], 0.6) == pytest.approx(8e-6, abs=1e-8)


# ---------------------------------------------------------------- WAKE-UP BENCH

LEVELS = {node: 0.35 + 0.05 * i for i, node in enumerate(post.WAKE_NODES)}


def write_wakeup(folder, taus, t_fall=10e-6, end_shift=0.0, op_ripple=0.0, pd_high=1.2):
    """taus: {code: {node: time constant}} of nodes that rise from 0 V when pd falls."""
    t = np.linspace(0.0, 45e-6, 9001)
    for code in post.WAKE_CODES:
        pd = np.where(t < t_fall, pd_high, 0.0)
        nodes = {}
        for node, level in LEVELS.items():
            tau = taus.get(code, {}).get(node, 0.2e-6)
            rise = 1.0 - np.exp(-np.clip(t - t_fall, 0.0, None) / tau)
            nodes[node] = level * rise + (end_shift if node == "v(lpn)" else 0.0)
        write_wrdata(folder / f"wakeup_fc{code}.txt", ("time", t), {"v(pd)": pd, **nodes})
        t_op = np.linspace(0.0, 20e-6, 2001)
        rest = {node: level + op_ripple * np.sin(2 * np.pi * 2e6 * t_op) for node, level in LEVELS.items()}
        write_wrdata(folder / f"wakeup_op_fc{code}.txt", ("time", t_op), {"v(pd)": 0 * t_op, **rest})


def test_wakeup_known_time(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {"0": {"v(xdut.vcasn)": 1e-6}, "127": {"v(lpp)": 2e-6}})
    code, out, _ = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0
    level_lpp = LEVELS["v(lpp)"]
    assert figures(out)["wake_us"] == [pytest.approx(2.0 * math.log(level_lpp / 0.01), rel=0.01)]
    assert "# worst at fc 127" in out
    # the step falls between the samples at 9.995 and 10.000 us
    assert "fc 0: pd falls at 9.998 us" in out
    assert "last v(xdut.vcasn)" in out


@pytest.mark.parametrize("slow", ["0", "127"])
def test_wakeup_worst_code_in_both_orders(slow, tmp_path, monkeypatch, capsys):
    other = "127" if slow == "0" else "0"
    write_wakeup(tmp_path, {slow: {"v(bpp)": 3e-6}, other: {"v(bpp)": 1e-6}})
    code, out, _ = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["wake_us"] == [pytest.approx(3.0 * math.log(LEVELS["v(bpp)"] / 0.01), rel=0.01)]
    assert f"# worst at fc {slow}" in out


def test_wakeup_measured_from_the_falling_edge(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {"0": {"v(bpp)": 1e-6}}, t_fall=20e-6)
    code, out, _ = run_post("wakeup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out)["wake_us"] == [pytest.approx(math.log(LEVELS["v(bpp)"] / 0.01), rel=0.01)]


def test_wakeup_wrong_end_state_fails(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {}, end_shift=15e-3)
    failed(*run_post("wakeup", tmp_path, monkeypatch, capsys), "v(lpn) ends")


def test_wakeup_unsettled_operating_point_fails(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {}, op_ripple=5e-3)
    failed(*run_post("wakeup", tmp_path, monkeypatch, capsys), "no operating point")


def test_wakeup_pd_never_high_fails(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {}, pd_high=0.0)
    failed(*run_post("wakeup", tmp_path, monkeypatch, capsys), "not from high to low")


def test_wakeup_missing_and_garbled(tmp_path, monkeypatch, capsys):
    write_wakeup(tmp_path, {})
    (tmp_path / "wakeup_op_fc127.txt").unlink()
    failed(*run_post("wakeup", tmp_path, monkeypatch, capsys), "wakeup_op_fc127.txt")
    write_wakeup(tmp_path, {})
    path = tmp_path / "wakeup_fc0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1], "garbled", *lines[2:]]) + "\n")
    failed(*run_post("wakeup", tmp_path, monkeypatch, capsys), "wakeup_fc0.txt")
