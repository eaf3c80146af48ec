"""heiquad.cal and the cal bench's reading of a transient, on synthetic waveforms with known answers."""

import numpy as np
import pytest

from heiquad import bench_cal, cal
from heiquad.measure import MeasureError

T = 500e-9
STARTS = 1e-6 + T * np.arange(4)


def grid(stop=3.5e-6, step=0.5e-9):
    return np.arange(0.0, stop, step)


# ---------------------------------------------------------------- EDGES


def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert cal.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert cal.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossings_garbled():
    with pytest.raises(MeasureError):
        cal.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        cal.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        cal.crossings(None, [0.0, 1.0], 0.5)


# ---------------------------------------------------------------- DECISIONS


def test_lp_decisions_sign():
    t = grid()
    falling = 0.5 + 0.03 * np.sin(2 * np.pi * t / T)  # up at T/4, down at 3T/4
    assert cal.lp_decisions(t, falling, STARTS, T) == [1, 1, 1, 1]
    assert cal.lp_decisions(t, 1.0 - falling, STARTS, T) == [0, 0, 0, 0]


def test_lp_drops_known_answer():
    t = grid()
    lp = 0.5 + 0.03 * np.sin(2 * np.pi * t / T + 0.1)
    expected = 0.06 * np.cos(0.1)
    assert cal.lp_drops(t, lp, STARTS, T) == pytest.approx([expected] * 4, rel=1e-4)
    assert cal.lp_drops(t, 1.0 - lp, STARTS, T) == pytest.approx([-expected] * 4, rel=1e-4)


def test_lp_decisions_one_period_each():
    t = grid()
    lp = 0.03 * np.sin(2 * np.pi * t / T) * np.where(t < STARTS[2], 1.0, -1.0)
    assert cal.lp_decisions(t, lp, STARTS, T) == [1, 1, 0, 0]


def test_lp_decisions_tie_and_short_record():
    t = grid()
    with pytest.raises(MeasureError, match="equals"):
        cal.lp_decisions(t, np.full_like(t, 0.6), STARTS, T)
    with pytest.raises(MeasureError, match="outside"):
        cal.lp_decisions(t, np.sin(t / T), STARTS + 2e-6, T)


def test_q_decisions_levels():
    t = grid()
    edges = STARTS + 0.75 * T
    q = np.zeros_like(t)
    q[(t > edges[1] + 5e-9) & (t < edges[2])] = 1.2
    q[t > edges[3] + 5e-9] = 1.2
    assert cal.q_decisions(t, q, edges, 1.2, 50e-9) == [0, 1, 0, 1]
    assert cal.q_decisions(t, 1.2 - q, edges, 1.2, 50e-9) == [1, 0, 1, 0]


def test_q_decisions_undecided_or_missing():
    t = grid()
    edges = STARTS + 0.75 * T
    with pytest.raises(MeasureError, match="cmp_q is 0.6"):
        cal.q_decisions(t, np.full_like(t, 0.6), edges, 1.2, 50e-9)
    with pytest.raises(MeasureError, match="outside"):
        cal.q_decisions(t, np.zeros_like(t), edges + 1e-6, 1.2, 50e-9)
    with pytest.raises(MeasureError):
        cal.q_decisions(t, np.zeros_like(t), None, 1.2, 50e-9)


def test_majority():
    assert cal.majority([1] * 9 + [0] * 7) == 1
    assert cal.majority([0] * 9 + [1] * 7) == 0
    assert cal.majority([0, 1, 0]) == 0
    with pytest.raises(MeasureError, match="tie"):
        cal.majority([1] * 8 + [0] * 8)
    for bad in ([], None, [1, 2, 0], [1, None, 0], [True, False, True]):
        with pytest.raises(MeasureError):
            cal.majority(bad)


def test_change_code():
    codes = [30, 31, 32, 33, 34]
    assert cal.change_code(codes, [1, 1, 0, 0, 0]) == (32, 0)
    assert cal.change_code(codes, [1, 1, 1, 1, 0]) == (34, 0)
    assert cal.change_code(codes, [1, 0, 0, 0, 0]) == (31, 0)
    assert cal.change_code(codes, [0, 0, 0, 0, 0]) == (30, 1)
    assert cal.change_code(codes, [1, 1, 1, 1, 1]) == (None, 1)
    assert cal.change_code(codes, [1, 0, 1, 0, 0]) == (31, 1)
    assert cal.change_code(codes, [0, 1, 1, 0, 1]) == (30, 4)
    assert cal.change_code(codes, [0, 0, 0, 1, 1]) == (30, 3)


def test_change_code_garbled():
    with pytest.raises(MeasureError, match="consecutive"):
        cal.change_code([30, 32, 31], [1, 0, 0])
    with pytest.raises(MeasureError, match="consecutive"):
        cal.change_code([32, 31, 30], [1, 0, 0])
    with pytest.raises(MeasureError):
        cal.change_code([30, 31, 32], [1, 0])
    with pytest.raises(MeasureError):
        cal.change_code([30, 31, 32], [1, 0, 2])
    with pytest.raises(MeasureError):
        cal.change_code(None, None)


# ---------------------------------------------------------------- AMPLITUDE AND SKEW


def test_amplitude_ignores_offset():
    t = grid()
    v = 0.6 + 0.03 * np.sin(2 * np.pi * t / T)
    assert cal.amplitude(t, v, 1e-6, 3e-6) == pytest.approx(0.03, rel=1e-3)
    assert cal.amplitude(t, v - 0.6, 1e-6, 3e-6) == pytest.approx(0.03, rel=1e-3)


def test_amplitude_bad_window():
    t = grid()
    with pytest.raises(MeasureError):
        cal.amplitude(t, np.sin(t / T), 3e-6, 1e-6)
    with pytest.raises(MeasureError, match="outside"):
        cal.amplitude(t, np.sin(t / T), 1e-6, 5e-6)


def test_skew_known_answer():
    edges = STARTS + 0.3e-9
    opening = STARTS + T / 4 + 1.2e-9
    latch = STARTS + 3 * T / 4 - 0.5e-9
    assert cal.skew(edges, opening, STARTS, T, 0.25)[0] == pytest.approx(0.9e-9, abs=1e-13)
    assert cal.skew(edges, latch, STARTS, T, 0.75)[0] == pytest.approx(-0.8e-9, abs=1e-13)
    # a swapped instant shows as a quarter or a half period
    assert abs(cal.skew(edges, latch, STARTS, T, 0.25)[0]) > 100e-9


def test_skew_picks_the_worst_in_both_orders():
    edges = STARTS.copy()
    shifts = np.array([0.5e-9, -2e-9, 1e-9, 0.0])
    opening = STARTS + T / 4 + shifts
    assert cal.skew(edges, opening, STARTS, T, 0.25) == pytest.approx((-2e-9, STARTS[1]))
    opening = STARTS + T / 4 + shifts[::-1]
    assert cal.skew(edges, opening, STARTS, T, 0.25) == pytest.approx((-2e-9, STARTS[2]))


def test_skew_missing_or_extra_edge():
    opening = STARTS + T / 4
    with pytest.raises(MeasureError, match="0 current"):
        cal.skew(STARTS[:-1], opening, STARTS, T, 0.25)
    with pytest.raises(MeasureError, match="2 sampling"):
        cal.skew(STARTS, np.sort(np.r_[opening, STARTS[0] + 0.3 * T]), STARTS, T, 0.25)
    with pytest.raises(MeasureError):
        cal.skew(STARTS, opening, STARTS, T, 1.25)


# ---------------------------------------------------------------- BENCH TIMING


def test_clock_edges_on_the_16_mhz_grid():
    tick = 62.5e-9
    stop = 20e-6
    found = {}
    for line in bench_cal.clock_lines(1.2, stop).splitlines():
        words = line.split()
        source = words[1][1:].split("[")[0]
        _, high, delay, rise, fall, width, period = (float(w) for w in words[4:11])
        assert high == 1.2
        if source == "ven":
            # cal_en rises with the first edges and stays high to the end
            assert (delay + rise / 2 - bench_cal.FIRST) / tick == pytest.approx(0)
            assert delay + rise + width > stop and period > stop
            continue
        assert period == T
        up = delay + rise / 2
        down = delay + rise + width + fall / 2
        found[source] = ((up - bench_cal.FIRST) / tick, (down - bench_cal.FIRST) / tick)
    assert found == {
        "vinj": pytest.approx((0, 4)),
        "vinjb": pytest.approx((4, 8)),
        "vaz": pytest.approx((0, 2)),
        "vclk": pytest.approx((6, 7)),
    }


# ---------------------------------------------------------------- BENCH READING


def write_wrdata(path, columns):
    names = list(columns)
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def synthetic_run(path, sign, delay=0.0):
    """A run's file: clocks as the bench drives them, LP falling from T/4 to 3T/4 when sign = 1."""
    vdd = 1.2
    t = grid(bench_cal.FIRST + 40 * T + 60e-9, 0.25e-9)
    phase = ((t - bench_cal.FIRST) % T) / T

    def level(rise, fall, shift=0.0):
        ramp = np.clip(((t - bench_cal.FIRST - shift) % T) / T, 0, 1)
        return vdd * ((ramp >= rise) & (ramp < fall)) * (t >= bench_cal.FIRST)

    lp = 0.002 + sign * 0.03 * np.sin(2 * np.pi * phase)
    q = np.where(sign > 0, vdd, 0.0) * np.ones_like(t)
    current = 300e-9 * (phase < 0.5) * (t >= bench_cal.FIRST)
    write_wrdata(path, {
        "time": t,
        "lp": lp,
        "v(az)": level(0.0, 0.25, delay),
        "v(cmp_clk)": level(0.75, 0.875),
        "v(cmp_q)": q,
        "iinj": current,
    })


@pytest.mark.parametrize("use_cmp", [False, True])
def test_figures_of_a_run(tmp_path, use_cmp):
    path = tmp_path / "run.txt"
    synthetic_run(path, 1, delay=2e-9)
    found = bench_cal.figures_of(bench_cal.read_run(path), 1.2, use_cmp, 24)
    assert found["decisions"] == [1] * 16
    assert found["drop"] == pytest.approx(0.06, rel=1e-3)
    assert found["amplitude"] == pytest.approx(0.03, rel=1e-3)
    assert found["current"] == pytest.approx(300e-9)
    assert found["skew"][0] == pytest.approx(2e-9, abs=0.3e-9)

    synthetic_run(path, -1)
    found = bench_cal.figures_of(bench_cal.read_run(path), 1.2, use_cmp, 24)
    assert found["decisions"] == [0] * 16
    assert found["drop"] == pytest.approx(-0.06, rel=1e-3)
    assert abs(found["skew"][0]) < 0.3e-9


def test_figures_of_a_garbled_run(tmp_path):
    path = tmp_path / "run.txt"
    synthetic_run(path, 1)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        bench_cal.figures_of(bench_cal.read_run(path), 1.2, False, 24)
    path.write_text(lines[0].replace("iinj", "ixxx") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        bench_cal.read_run(path)


def test_figures_of_a_window_past_the_record(tmp_path):
    path = tmp_path / "run.txt"
    synthetic_run(path, 1)
    with pytest.raises(MeasureError):
        bench_cal.figures_of(bench_cal.read_run(path), 1.2, False, 30)


def test_schedule_of_the_walk():
    blocks, periods = bench_cal.schedule([30, 31, 32])
    first, step, count = bench_cal.SETTLE_FIRST, bench_cal.SETTLE_STEP, bench_cal.DECISION_PERIODS
    assert blocks == [(30, 0, first), (31, first + count, first + count + step),
                      (32, first + 2 * count + step, first + 2 * count + 2 * step)]
    assert periods == first + 2 * step + 3 * count


def code_at(lines, when, vdd=1.2):
    """The fp code that the alter lines of code_lines put on the pins at a time."""
    code = 0
    for line in lines.splitlines():
        bit = int(line.split("[")[0][len("alter @vfc"):])
        values = [float(w) for w in line.split("[")[2].split("]")[0].split()]
        times, levels = values[0::2], values[1::2]
        assert all(b > a for a, b in zip(times, times[1:]))
        level = float(np.interp(when, times, levels))
        assert level in (0.0, vdd)
        code |= int(level > 0) << bit
    return code


def test_code_lines_step_the_pins_between_blocks():
    blocks, _ = bench_cal.schedule([62, 63, 64, 65])
    lines = bench_cal.code_lines(1.2, blocks)
    assert len(lines.splitlines()) == 7
    for index, (code, begin, first) in enumerate(blocks):
        assert code_at(lines, bench_cal.FIRST + (begin + 0.5) * T) == code
        assert code_at(lines, bench_cal.FIRST + (first + 3) * T) == code
        if index:
            assert code_at(lines, bench_cal.FIRST + (begin - 0.5) * T) == blocks[index - 1][0]


# ---------------------------------------------------------------- INJECTION EDGES


def _square_current(rise_at, period=500e-9, periods=4, high=300e-9, step=1e-9):
    """A drain current that ramps over 4 ns from 0 to high at rise_at past each period's start and
    falls at half the period."""
    t = np.arange(0.0, periods * period, step)
    phase = np.mod(t, period)
    on = np.clip((phase - rise_at) / 4e-9, 0.0, 1.0) * (phase < period / 2)
    return t, high * on


def test_injection_edges_known_answer():
    t, current = _square_current(2e-9)
    edges, settled = cal.injection_edges(t, current, [0.0, 500e-9], 500e-9)
    assert settled == pytest.approx(300e-9)
    # half of 300 nA is reached 2 ns into the 4 ns ramp, 4 ns after each period's start
    assert edges == pytest.approx(4e-9 + 500e-9 * np.arange(4), abs=1e-12)


def test_injection_edges_level_follows_the_settled_current():
    # a spike at the edge does not move the level: the median of T/8 to 3T/8 is 300 nA
    t, current = _square_current(2e-9)
    current = current.copy()
    current[(t > 6e-9) & (t < 9e-9)] = 3e-6
    edges, _ = cal.injection_edges(t, current, [0.0], 500e-9)
    assert edges[0] == pytest.approx(4e-9, abs=1e-12)


def test_injection_edges_missing_or_garbled():
    t, current = _square_current(2e-9)
    with pytest.raises(MeasureError, match="carries"):
        cal.injection_edges(t, -current, [0.0], 500e-9)
    with pytest.raises(MeasureError, match="first half period"):
        cal.injection_edges(t, current, [10e-6], 500e-9)
    with pytest.raises(MeasureError):
        cal.injection_edges(t, current[:-5], [0.0], 500e-9)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        cal.injection_edges(t, garbled, [0.0], 500e-9)
