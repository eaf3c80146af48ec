"""Figures of the fp calibration's decisions from a transient. Data that cannot decide raises MeasureError."""

import numpy as np

from heiquad.measure import MeasureError, _array, _increasing, _number, _same_length

__all__ = [
    "crossings",
    "injection_edges",
    "lp_drops",
    "lp_decisions",
    "q_decisions",
    "majority",
    "change_code",
    "amplitude",
    "skew",
    "codes_at",
    "trials",
    "tone",
]

# a logic level is read as 1 above this fraction of vdd and as 0 below 1 - this
LOGIC_HIGH = 0.8


def _series(t, v, name):
    t = _array(t, "t", min_len=2)
    v = _array(v, name, min_len=2)
    _same_length(t=t, **{name: v})
    _increasing(t, "t")
    return t, v


def _inside(t, when, name):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{name} at {when:.9g} s is outside the record ({t[0]:.9g} to {t[-1]:.9g} s)")


# ---------------------------------------------------------------- EDGES


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated linearly between samples."""
    t, v = _series(t, v, "v")
    level = _number(level, "level")
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def injection_edges(t, current, starts, period):
    """Rising edges of the injection's drain current at half its settled value, and that value, the
    median over T/8 to 3T/8 of every period that starts at starts."""
    t, current = _series(t, current, "current")
    period = _number(period, "period", positive=True)
    halves = np.zeros_like(t, dtype=bool)
    for start in np.atleast_1d(np.asarray(starts, dtype=float)):
        halves |= (t > start + period / 8) & (t < start + 3 * period / 8)
    if not halves.any():
        raise MeasureError("no sample of the injection's first half period")
    settled = float(np.median(current[halves]))
    if not settled > 0:
        raise MeasureError(f"the injection carries {settled:.3g} A in its first half period")
    return crossings(t, current, settled / 2, rising=True), settled


def _one_edge(edges, lo, hi, name):
    found = edges[(edges >= lo) & (edges < hi)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {name} edges between {lo:.9g} and {hi:.9g} s, expected 1")
    return float(found[0])


# ---------------------------------------------------------------- DECISIONS


def lp_drops(t, lp, starts, period):
    """V(T/4) - V(3T/4) of LP in each period, T/4 and 3T/4 after each of the injection's rising edges."""
    t, lp = _series(t, lp, "lp")
    period = _number(period, "period", positive=True)
    starts = _array(starts, "starts")
    drops = []
    for start in starts:
        first, second = start + period / 4, start + 3 * period / 4
        _inside(t, first, "the sample at T/4")
        _inside(t, second, "the sample at 3T/4")
        drops.append(float(np.interp(first, t, lp) - np.interp(second, t, lp)))
    return drops


def lp_decisions(t, lp, starts, period):
    """One decision a period from LP's waveform: 1 when V(3T/4) < V(T/4). A tie fails."""
    decisions = []
    for start, drop in zip(_array(starts, "starts"), lp_drops(t, lp, starts, period)):
        if drop == 0:
            raise MeasureError(f"LP at 3T/4 equals LP at T/4 in the period from {start:.9g} s")
        decisions.append(1 if drop > 0 else 0)
    return decisions


def q_decisions(t, q, clock_edges, vdd, delay):
    """cmp_q read delay after each rising edge of cmp_clk, as 0 or 1.

    A level between (1 - LOGIC_HIGH) vdd and LOGIC_HIGH vdd is no decision and fails.
    """
    t, q = _series(t, q, "q")
    vdd = _number(vdd, "vdd", positive=True)
    delay = _number(delay, "delay", positive=True)
    clock_edges = _array(clock_edges, "clock_edges")
    decisions = []
    for edge in clock_edges:
        when = edge + delay
        _inside(t, when, "the read of cmp_q")
        level = float(np.interp(when, t, q))
        if level >= LOGIC_HIGH * vdd:
            decisions.append(1)
        elif level <= (1 - LOGIC_HIGH) * vdd:
            decisions.append(0)
        else:
            raise MeasureError(f"cmp_q is {level:.4g} V at {when:.9g} s, {delay:.3g} s after cmp_clk rose")
    return decisions


def majority(decisions):
    """The value that most of the decisions take; a tie fails."""
    if decisions is None or len(decisions) == 0:
        raise MeasureError("no decisions")
    bad = [d for d in decisions if d not in (0, 1) or isinstance(d, bool)]
    if bad:
        raise MeasureError(f"a decision is 0 or 1, got {bad[0]!r}")
    ones = sum(decisions)
    zeros = len(decisions) - ones
    if ones == zeros:
        raise MeasureError(f"the decisions tie, {ones} to {zeros}")
    return 1 if ones > zeros else 0


def change_code(codes, majorities):
    """(first code whose majority is 0 or None, count of wrong decisions).

    The codes must be consecutive and rising. A right sequence reads 1...1 0...0 with a 1 at the
    lowest code and a 0 at the highest, so a 0 at the lowest code, a 1 at the highest and every
    rise from 0 to 1 each count as one wrong decision.
    """
    if codes is None or majorities is None or len(codes) < 2:
        raise MeasureError("need the majorities of at least two codes")
    if len(codes) != len(majorities):
        raise MeasureError(f"{len(codes)} codes and {len(majorities)} majorities")
    if any(b - a != 1 for a, b in zip(codes, codes[1:])):
        raise MeasureError(f"codes are not consecutive and rising: {list(codes)}")
    if any(m not in (0, 1) or isinstance(m, bool) for m in majorities):
        raise MeasureError(f"a majority is 0 or 1, got {list(majorities)}")
    wrong = (majorities[0] != 1) + (majorities[-1] != 0)
    wrong += sum(1 for a, b in zip(majorities, majorities[1:]) if (a, b) == (0, 1))
    first = next((c for c, m in zip(codes, majorities) if m == 0), None)
    return first, int(wrong)


# ---------------------------------------------------------------- AMPLITUDE AND SKEW


def amplitude(t, v, start, stop):
    """Half the peak-to-peak of v between start and stop, so a DC offset does not count."""
    t, v = _series(t, v, "v")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not stop > start:
        raise MeasureError(f"empty window {start:.9g} to {stop:.9g} s")
    _inside(t, start, "the window's start")
    _inside(t, stop, "the window's end")
    inside = v[(t >= start) & (t <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} samples between {start:.9g} and {stop:.9g} s")
    return 0.5 * float(inside.max() - inside.min())


def skew(current_edges, instants, starts, period, fraction):
    """Largest |instant - current edge - fraction x period| over the periods that begin at starts.

    current_edges are the injection's current edges, instants the sampling instants; each period
    must hold exactly one of each, the current edge within a quarter period of its start.
    Returns (skew, period start where it is largest), skew signed.
    """
    current_edges = _array(current_edges, "current_edges")
    instants = _array(instants, "instants")
    starts = _array(starts, "starts")
    period = _number(period, "period", positive=True)
    fraction = _number(fraction, "fraction")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie inside the period, got {fraction}")
    worst, where = None, None
    for start in starts:
        edge = _one_edge(current_edges, start - period / 4, start + period / 4, "current")
        instant = _one_edge(instants, start, start + period, "sampling")
        value = instant - edge - fraction * period
        if worst is None or abs(value) > abs(worst):
            worst, where = value, float(start)
    return worst, where


# ---------------------------------------------------------------- CLOSED LOOP


def codes_at(t, levels, vdd, instants):
    """The code at each instant from the pins' levels, most significant pin first.

    A pin between (1 - LOGIC_HIGH) vdd and LOGIC_HIGH vdd at an instant is no logic level and fails.
    """
    vdd = _number(vdd, "vdd", positive=True)
    if levels is None or len(levels) == 0:
        raise MeasureError("no code pins")
    instants = _array(instants, "instants")
    found = np.zeros(len(instants), dtype=int)
    for index, level in enumerate(levels):
        t_pin, pin = _series(t, level, f"pin {index}")
        for when in instants:
            _inside(t_pin, when, f"the read of pin {index}")
        values = np.interp(instants, t_pin, pin)
        high = values >= LOGIC_HIGH * vdd
        low = values <= (1 - LOGIC_HIGH) * vdd
        if not (high | low).all():
            i = int(np.flatnonzero(~(high | low))[0])
            raise MeasureError(f"pin {index} is {values[i]:.4g} V at {instants[i]:.9g} s, no logic level")
        found = 2 * found + high.astype(int)
    return found


def trials(codes):
    """(code, index of its first instant, count of instants) of each run of equal codes, in order."""
    codes = _array(codes, "codes", kind=int)
    runs = [[int(codes[0]), 0, 1]]
    for index, code in enumerate(codes[1:], start=1):
        if code == runs[-1][0]:
            runs[-1][2] += 1
        else:
            runs.append([int(code), index, 1])
    return [tuple(run) for run in runs]


def tone(t, v, start, period, periods):
    """Peak amplitude of v's component at 1/period over a whole number of periods from start.

    The window's mean is removed and v is resampled on 64 points a period.
    """
    t, v = _series(t, v, "v")
    start = _number(start, "start")
    period = _number(period, "period", positive=True)
    if not isinstance(periods, (int, np.integer)) or isinstance(periods, bool) or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods!r}")
    stop = start + periods * period
    _inside(t, start, "the window's start")
    _inside(t, stop, "the window's end")
    points = 64 * periods
    grid = start + period * np.arange(points) / 64
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    phase = np.exp(-2j * np.pi * np.arange(points) / 64)
    return float(2 * abs(np.sum(samples * phase)) / points)


# ---------------------------------------------------------------- DECISION NOISE

BOLTZMANN = 1.380649e-23


def sampled_sigma(f, density, period):
    """rms of v(t + T/2) - v(t) for noise of one-sided density (V/rtHz) at frequencies f.

    The difference of two samples half a period apart weights the power by 4 sin^2(pi f T/2),
    which removes drift and flicker below f_ref and doubles the noise near it.
    """
    f = _array(f, "f", min_len=2)
    density = _array(density, "density", min_len=2)
    _same_length(f=f, density=density)
    _increasing(f, "f")
    period = _number(period, "period", positive=True)
    if (density < 0).any() or f[0] < 0:
        raise MeasureError("a noise density or frequency is negative")
    weight = 4 * np.sin(np.pi * f * period / 2) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, f)))


def ktc_sigma(kelvin, capacitance, gain):
    """Input-referred rms of the differential kT/C held on two nodes of total capacitance each.

    gain is the input's share that reaches the node (the coupling divider).
    """
    kelvin = _number(kelvin, "kelvin", positive=True)
    capacitance = _number(capacitance, "capacitance", positive=True)
    gain = _number(gain, "gain", positive=True)
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance) / gain)


def wrong_majority(p, decisions, rounds):
    """Chance that a bit is decided wrongly when each decision is wrong with chance p.

    A round of an even count of decisions keeps its majority, a tie runs another round, and a bit
    tied in every round is dropped, which is counted as wrong.
    """
    p = _number(p, "p")
    if not 0 <= p <= 1:
        raise MeasureError(f"p must lie in [0, 1], got {p}")
    for name, value in (("decisions", decisions), ("rounds", rounds)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 1:
            raise MeasureError(f"{name} must be a whole number of at least 1, got {value!r}")
    if decisions % 2:
        raise MeasureError(f"decisions must be even so that a round can tie, got {decisions}")
    from math import comb

    wrong = sum(comb(decisions, k) * p ** k * (1 - p) ** (decisions - k)
                for k in range(decisions // 2 + 1, decisions + 1))
    tie = comb(decisions, decisions // 2) * (p * (1 - p)) ** (decisions // 2)
    return float(wrong * sum(tie ** r for r in range(rounds)) + tie ** rounds)
