"""Figures of the comparator benches from the transients that benches/cmp.sp and cmp_lag.sp leave."""

import pathlib
import sys

import numpy as np

from heiquad import post, wrdata
from heiquad.measure import MeasureError

# TIMING OF THE DECKS
PERIOD = 500e-9
CLK_RISE = 375e-9  # latch clock's rising edge inside a period
STEP_WINDOW = (290e-9, 330e-9)  # after the step, before the ramp
RAMP_WINDOW = (335e-9, 375e-9)  # the ramp at the pins, before the latch kicks them
Q_SAMPLE = 480e-9  # q read after the latch clock has fallen
DELAY_PERIODS = (2, 3)  # q rises, then falls
STAIR_START = 4
OFFSET_END = 54  # cmp.sp: 50 stairs of 0.2 mV
RAMP_START = 105  # cmp_lag.sp: 101 stairs of 0.1 mV, then the ramped staircase

VECTORS = ["v(q)", "v(clk)", "v(st)", "v(vdd)"]
PINS = ["v(inp)", "v(inn)"]


def periods(t, least):
    """Number of whole periods in a record that starts at 0, at least `least`."""
    count = int(np.floor(t[-1] / PERIOD + 1e-6))
    if t[0] > 0 or count < least:
        raise MeasureError(f"the record holds {count} periods, the staircases need {least}")
    return count


def level_at(t, v, time):
    if time < t[0] or time > t[-1]:
        raise MeasureError(f"no sample at {time * 1e9:.1f} ns")
    return float(np.interp(time, t, v))


def decisions(t, q, step, vdd, least):
    """(step, decision) of every period, the step averaged before the ramp and q read after."""
    found = []
    for k in range(periods(t, least)):
        start = k * PERIOD
        window = start + np.linspace(*STEP_WINDOW, 15)
        size = np.mean([level_at(t, step, time) for time in window])
        level = level_at(t, q, start + Q_SAMPLE)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"q is at {level:.3f} V after the decision of period {k}, neither 0 nor 1")
        found.append((float(size), int(level > 0.5 * vdd)))
    return found


def threshold(stairs):
    """Input-referred offset of a staircase of (step, decision): q = 1 below it, 0 above.

    The steps must rise, the first decision must be 1 and the last 0. Between them the offset is
    the first step plus one stair per decision of 1, less half a stair, which is the midpoint of
    the transition when it is clean and the mean of the transfer curve when it is not.
    """
    if len(stairs) < 2:
        raise MeasureError("a staircase needs two steps or more")
    steps = np.array([s for s, _ in stairs])
    taken = np.array([d for _, d in stairs])
    stair = np.diff(steps)
    if np.any(stair <= 0) or np.ptp(stair) > 1e-3 * abs(np.mean(stair)):
        raise MeasureError("the staircase's steps do not rise evenly")
    if taken[0] != 1 or taken[-1] != 0:
        raise MeasureError(
            f"the decision is {taken[0]} at the lowest step ({steps[0] * 1e3:.3f} mV) and "
            f"{taken[-1]} at the highest ({steps[-1] * 1e3:.3f} mV): the offset is outside the staircase"
        )
    step = float(np.mean(stair))
    return float(steps[0] + step * (np.sum(taken) - 0.5))


def crossing(t, v, level, after, rising):
    """First time after `after` at which v crosses level in the given direction, interpolated."""
    start = np.searchsorted(t, after)
    side = v[start:] > level if rising else v[start:] < level
    hits = np.flatnonzero(~side[:-1] & side[1:])
    if not hits.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")
    i = start + hits[0]
    return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))


def delay(t, clk, q, vdd, period, rising):
    """Time from clk's rising half-supply crossing to q's crossing in the given direction."""
    start = period * PERIOD + CLK_RISE - 10e-9
    edge = crossing(t, clk, 0.5 * vdd, start, True)
    out = crossing(t, q, 0.5 * vdd, edge, rising)
    if out > period * PERIOD + PERIOD:
        raise MeasureError(f"q did not change in period {period}")
    return out - edge


def lag(t, clk, pins, vdd, period, rise):
    """How long before clk's half-supply crossing the pins' ramp stood `rise` above its start.

    The ramp is read at the input pins, so the source network's delay is not counted, and the
    deck's slope is not repeated here.
    """
    start = period * PERIOD
    inside = (t >= start + RAMP_WINDOW[0]) & (t <= start + RAMP_WINDOW[1])
    if inside.sum() < 2:
        raise MeasureError(f"no samples of the ramp in period {period}")
    ramp = pins[inside] - pins[inside][0]
    if np.any(np.diff(ramp) < -1e-6):
        raise MeasureError(f"the input of period {period} does not rise through the ramp window")
    if not ramp[0] <= rise <= ramp[-1]:
        raise MeasureError(f"the ramp of period {period} spans {ramp[0] * 1e3:.3f} to {ramp[-1] * 1e3:.3f} mV, "
                           f"the decision needs {rise * 1e3:.3f} mV")
    read = float(np.interp(rise, ramp, t[inside]))
    edge = crossing(t, clk, 0.5 * vdd, start + CLK_RISE - 10e-9, True)
    return edge - read


def read(folder, names):
    data = wrdata.read_wrdata(pathlib.Path(folder) / "cmp_tran.txt", names)
    return data, float(np.median(data["v(vdd)"]))


def checked(data, vdd, least):
    """Every period's (step, decision), once the delay periods have decided 1 and 0."""
    found = decisions(data["time"], data["v(q)"], data["v(st)"], vdd, least)
    first, second = (found[k][1] for k in DELAY_PERIODS)
    if (first, second) != (1, 0):
        raise MeasureError(f"the decisions on -10 mV and +10 mV are {first} and {second}, not 1 and 0")
    return found


def offset_figures(folder):
    data, vdd = read(folder, VECTORS)
    t, q, clk = data["time"], data["v(q)"], data["v(clk)"]
    found = checked(data, vdd, OFFSET_END)
    offset = threshold(found[STAIR_START:OFFSET_END])
    rise = delay(t, clk, q, vdd, DELAY_PERIODS[0], True)
    fall = delay(t, clk, q, vdd, DELAY_PERIODS[1], False)
    return [
        f"# staircase from {found[STAIR_START][0] * 1e3:.3f} to {found[OFFSET_END - 1][0] * 1e3:.3f} mV, "
        f"{sum(d for _, d in found[STAIR_START:OFFSET_END])} decisions of 1 in {OFFSET_END - STAIR_START}",
        f"offset_mv = {offset * 1e3:.5g}",
        f"# clk to q: {rise * 1e9:.3f} ns rising, {fall * 1e9:.3f} ns falling",
        f"delay_ns = {max(rise, fall) * 1e9:.5g}",
    ]


def lag_figures(folder):
    data, vdd = read(folder, VECTORS + PINS)
    found = checked(data, vdd, RAMP_START + 2)
    offset = threshold(found[STAIR_START:RAMP_START])
    ramped = threshold(found[RAMP_START:])
    pins = data["v(inp)"] - data["v(inn)"]
    late = lag(data["time"], data["v(clk)"], pins, vdd, RAMP_START, offset - ramped)
    return [
        f"# offset {offset * 1e3:.3f} mV; with the ramp, q changes at a step of {ramped * 1e3:.3f} mV",
        f"lag_ns = {late * 1e9:.4g}",
    ]


BENCHES = {"offset": offset_figures, "lag": lag_figures}


def main(argv=None):
    return post.run_posts("cmp", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
