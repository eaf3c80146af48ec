"""Figures of the comparator benches from the transients that the benches/cmp*.sp decks leave."""

import pathlib
import sys

import numpy as np

from heiquad import measure, post, wrdata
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

# LOAD DECK
LOAD_WINDOW = (1.0e-6, 2.0e-6)  # two periods once the clocks have run one
LOAD_VECTORS = ["v(inp)", "v(inn)", "i(vmp)", "i(vmn)"]

# RESET DECK
AZ_FALL = 125e-9
RESET_READ = 120e-9  # switches read while az is still high
LEFTOVER_PERIODS = (2, 3, 4)  # after the decisions of periods 1 to 3
RESET_DECISIONS = (0, 1, 0)  # on +10, -10 and +10 mV
TAIL_FROM = PERIOD + 100e-9
# vl settles through the first two periods after en rises, at fc 0 and ss_cold most slowly
SWITCH_PERIODS = (3, 4)
TAILS = ["xm1t", "xm2t"]
# A reset switch is one device or a transmission gate, which conducts through the better of the two.
SWITCHES = {
    "XS1a": ["xs1a"], "XS1b": ["xs1b"], "XS2a": ["xs2a"], "XS2b": ["xs2b"],
    "XS3a/XS3c": ["xs3a", "xs3c"], "XS3b/XS3d": ["xs3b", "xs3d"],
    "XL7": ["xl7"], "XL8": ["xl8"], "XL9": ["xl9"], "XL10": ["xl10"],
}
PMOS = {"xm1t", "xm2t", "xs3a", "xs3b"}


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


# LOAD ON LP

def fundamental(t, x, start, stop):
    """Complex amplitude of x's component at 1/PERIOD over [start, stop], a whole number of periods.

    x is integrated on the simulator's own points (linear between them), so the edges' short
    current spikes are kept. x(t) = A cos(wt + phi) gives A exp(j phi).
    """
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("a waveform and its time axis must be finite and of one length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis does not rise")
    count = (stop - start) / PERIOD
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"[{start * 1e9:.1f}, {stop * 1e9:.1f}] ns is not a whole number of periods")
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12:
        raise MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, the window at {stop * 1e9:.1f} ns")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    omega = 2 * np.pi / PERIOD
    return complex(2 / (stop - start) * np.trapezoid(values * np.exp(-1j * omega * times), times))


def admittance(folder, state):
    """Differential admittance at 2 MHz from the runs of one state with both signs of the signal.

    The difference of the two runs drops what the cell injects every period whatever the signal.
    """
    phasors = {}
    for sign in ("pos", "neg"):
        data = wrdata.read_wrdata(pathlib.Path(folder) / f"cmp_load_{state}_{sign}.txt", LOAD_VECTORS)
        t = data["time"]
        volts = data["v(inp)"] - data["v(inn)"]
        amps = (data["i(vmp)"] - data["i(vmn)"]) / 2
        phasors[sign] = [fundamental(t, x, *LOAD_WINDOW) for x in (volts, amps)]
    swing = phasors["pos"][0] - phasors["neg"][0]
    if abs(swing) < 1e-3:
        raise MeasureError(f"the {state} runs' signals differ by {abs(swing) * 1e3:.3f} mV at 2 MHz")
    return (phasors["pos"][1] - phasors["neg"][1]) / swing


def load_figures(folder):
    omega = 2 * np.pi / PERIOD
    clocked, off = admittance(folder, "on"), admittance(folder, "off")
    return [
        f"# clocked: {clocked.imag / omega * 1e15:.3f} fF and {clocked.real * 1e9:.3f} nS; "
        f"en = 0: {off.imag / omega * 1e15:.3f} fF and {off.real * 1e9:.3f} nS",
        f"cin_clocked_ff = {clocked.imag / omega * 1e15:.5g}",
        f"cin_off_ff = {off.imag / omega * 1e15:.5g}",
        f"load_change_ff = {abs(clocked - off) / omega * 1e15:.5g}",
    ]


# LATCH-INPUT RESET, SWITCHES AND TAILS

def device(name, quantity):
    kind = "pmos" if name in PMOS else "nmos"
    return f"@n.xdut.{name}.nsg13_lv_{kind}[{quantity}]"


def leftover(t, az, g3a, g3b, vdd, periods):
    """Largest |g3a - g3b| at az's falling half-supply crossing in the given periods: (volts, period)."""
    worst = None
    for k in periods:
        edge = crossing(t, az, 0.5 * vdd, k * PERIOD + AZ_FALL - 10e-9, False)
        if edge > k * PERIOD + AZ_FALL + 10e-9:
            raise MeasureError(f"az does not fall in period {k}")
        left = abs(level_at(t, g3a, edge) - level_at(t, g3b, edge))
        if worst is None or left > worst[0]:
            worst = (left, k)
    return worst


def overdrive(t, data, periods):
    """Worst over the periods of each reset switch's better Vgs - Vth, read while az is high.

    PSP gives a PMOS's vgs and vth with an NMOS's signs, so a PMOS that conducts reads positive
    on both.
    """
    found = {}
    for position, names in SWITCHES.items():
        worst = None
        for k in periods:
            time = k * PERIOD + RESET_READ
            best = max(level_at(t, data[device(n, "vgs")], time) - level_at(t, data[device(n, "vth")], time)
                       for n in names)
            worst = best if worst is None else min(worst, best)
        found[position] = worst
    return found


def reset_vectors():
    names = ["v(q)", "v(az)", "v(st)", "v(vdd)", "v(xdut.g3a)", "v(xdut.g3b)"]
    names += [device(n, q) for n in TAILS for q in ("vds", "vdss")]
    names += [device(n, q) for group in SWITCHES.values() for n in group for q in ("vgs", "vth")]
    return names


def reset_figures(folder):
    data = wrdata.read_wrdata(pathlib.Path(folder) / "cmp_reset.txt", reset_vectors())
    t, vdd = data["time"], float(np.median(data["v(vdd)"]))
    found = decisions(t, data["v(q)"], data["v(st)"], vdd, max(LEFTOVER_PERIODS) + 1)
    taken = tuple(found[k][1] for k in range(1, len(RESET_DECISIONS) + 1))
    if taken != RESET_DECISIONS:
        raise MeasureError(f"the decisions of periods 1 to 3 are {taken}, not {RESET_DECISIONS}")
    left, period = leftover(t, data["v(az)"], data["v(xdut.g3a)"], data["v(xdut.g3b)"], vdd, LEFTOVER_PERIODS)
    records = [(n.upper(), np.abs(data[device(n, "vds")]), np.abs(data[device(n, "vdss")])) for n in TAILS]
    tail, margin, when = measure.peak_margin(t, records, TAIL_FROM)
    switches = overdrive(t, data, SWITCH_PERIODS)
    position = min(switches, key=switches.get)
    return [
        f"# g3's leftover is largest at the end of az in period {period}",
        f"leftover_mv = {left * 1e3:.6f}",
        f"# tails: least margin on {tail} at {when * 1e9:.1f} ns",
        f"tail_margin_mv = {margin * 1e3:.4g}",
        "# reset switches, Vgs - Vth in mV: " + ", ".join(f"{p} {v * 1e3:.0f}" for p, v in switches.items()),
        f"# least on {position}",
        f"switch_od_mv = {switches[position] * 1e3:.4g}",
    ]


BENCHES = {"offset": offset_figures, "lag": lag_figures, "load": load_figures, "reset": reset_figures}


def main(argv=None):
    return post.run_posts("cmp", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
