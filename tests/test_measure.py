"""heiquad.measure on analytic responses and synthetic waveforms with known answers."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from heiquad.measure import (
    MeasureError,
    bandpass_figures,
    decay_ratio,
    hd3_dbc,
    loop_gain_middlebrook,
    phase_margin,
    peak_margin,
    sat_margin,
    tone_amplitude,
    tone_ratio_db,
    window_average,
    window_mean,
    worst_decay,
)

# ------------------------------------------------------------------ helpers


def biquad(f, fp, q, g_bp, g_lp):
    """Bandpass g_bp*(w0/Q)s/D and lowpass g_lp*w0^2/D, D = s^2 + (w0/Q)s + w0^2."""
    s = 2j * np.pi * np.asarray(f)
    w0 = 2 * np.pi * fp
    d = s**2 + (w0 / q) * s + w0**2
    return g_bp * (w0 / q) * s / d, g_lp * w0**2 / d


def log_sweep(f_start, f_stop, per_decade=100, offset=0.0):
    """Log sweep whose grid is shifted by offset (a fraction of a step)."""
    x = np.arange(math.log10(f_start) + offset / per_decade, math.log10(f_stop), 1.0 / per_decade)
    return 10.0**x


def irregular_times(t_stop, h_min, h_max, seed):
    """Increasing times from 0 to t_stop with random steps in [h_min, h_max], like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(h_min, h_max, int(2 * t_stop / h_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    return np.append(t, t_stop)


# ------------------------------------------------------------ bandpass_figures

BIQUADS = [
    # fp, Q, bandpass gain, lowpass gain coefficient (|H_lp(fp)| = g_lp * Q)
    (2.0e6, 8.0, 1.0, 1.0 / 8.0),
    (1.7e6, 5.5, 1.3, 0.4),
]


@pytest.mark.parametrize("fp, q, g_bp, g_lp", BIQUADS)
@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
def test_bandpass_figures_analytic(fp, q, g_bp, g_lp, offset):
    f = log_sweep(0.2e6, 20e6, 100, offset)
    h_bp, h_lp = biquad(f, fp, q, g_bp, g_lp)
    r = bandpass_figures(f, h_bp, h_lp)
    assert r["fp_hz"] == pytest.approx(fp, rel=2e-3)
    assert r["q"] == pytest.approx(q, rel=1e-2)
    assert r["gain_bp_db"] == pytest.approx(20 * math.log10(g_bp), abs=0.05)
    assert r["gain_lp_db"] == pytest.approx(20 * math.log10(g_lp * q), abs=0.05)
    # -3 dB points of a second-order bandpass: fp*(sqrt(1 + 1/(4Q^2)) -+ 1/(2Q))
    root = math.sqrt(1 + 1 / (4 * q * q))
    assert r["f_lo_hz"] == pytest.approx(fp * (root - 1 / (2 * q)), rel=2e-3)
    assert r["f_hi_hz"] == pytest.approx(fp * (root + 1 / (2 * q)), rel=2e-3)
    assert all(isinstance(v, float) for v in r.values())


def test_bandpass_figures_tell_the_two_biquads_apart():
    f = log_sweep(0.2e6, 20e6)
    a = bandpass_figures(f, *biquad(f, *BIQUADS[0]))
    b = bandpass_figures(f, *biquad(f, *BIQUADS[1]))
    assert b["fp_hz"] / a["fp_hz"] == pytest.approx(0.85, rel=2e-3)
    assert b["q"] / a["q"] == pytest.approx(5.5 / 8, rel=1e-2)
    assert b["gain_bp_db"] - a["gain_bp_db"] == pytest.approx(20 * math.log10(1.3), abs=0.05)


def test_bandpass_figures_nodes_not_swapped():
    f = log_sweep(0.2e6, 20e6)
    h_bp, h_lp = biquad(f, 1.7e6, 5.5, 1.3, 0.4)
    r = bandpass_figures(f, h_bp, h_lp)
    assert r["gain_bp_db"] == pytest.approx(2.279, abs=0.05)
    assert r["gain_lp_db"] == pytest.approx(6.848, abs=0.05)


@pytest.mark.parametrize(
    "f_start, f_stop, words",
    [
        (2.0e6, 20e6, "first sample"),  # peak at the first sample
        (0.2e6, 2.0e6, "last sample"),  # peak at the last sample
        (1.95e6, 20e6, "low side"),  # starts above f_lo: never falls 3 dB below
        (0.2e6, 2.06e6, "high side"),  # ends below f_hi
    ],
)
def test_bandpass_figures_undecidable(f_start, f_stop, words):
    f = np.geomspace(f_start, f_stop, 400)
    with pytest.raises(MeasureError, match=words):
        bandpass_figures(f, *biquad(f, 2.0e6, 8.0, 1.0, 0.125))


def test_bandpass_figures_garbled():
    f = log_sweep(0.2e6, 20e6)
    h_bp, h_lp = biquad(f, 2.0e6, 8.0, 1.0, 0.125)
    nan_bp = h_bp.copy()
    nan_bp[50] = np.nan
    cases = [
        (f, nan_bp, h_lp),  # NaN
        ([], [], []),  # empty
        (f[:-1], h_bp, h_lp),  # mismatched lengths
        (f, h_bp, h_lp[:-3]),
        (f[::-1], h_bp[::-1], h_lp[::-1]),  # descending frequency
        (np.concatenate((f[:60], f[59:])), np.concatenate((h_bp[:60], h_bp[59:])), np.concatenate((h_lp[:60], h_lp[59:]))),
        (None, h_bp, h_lp),  # missing
        (f, ["a"] * len(f), h_lp),  # not numbers
        (np.vstack((f, f)), h_bp, h_lp),  # 2-D
        (f - f[0], h_bp, h_lp),  # a zero frequency: no log f
        (f, np.where(np.arange(len(f)) == 3, 0, h_bp), h_lp),  # |h| = 0: no dB
    ]
    for args in cases:
        with pytest.raises(MeasureError):
            bandpass_figures(*args)


def test_bandpass_figures_flat_response():
    f = log_sweep(0.2e6, 20e6)
    flat = np.ones(len(f), complex)
    with pytest.raises(MeasureError):
        bandpass_figures(f, flat, flat)


# ------------------------------------------------------------------ tones

F0 = 2.0e6
W0 = 2 * np.pi * F0


@pytest.fixture(scope="module")
def t_irregular():
    return irregular_times(3.2e-6, 1e-9, 6e-9, seed=1)


def test_tone_amplitude_and_hd3_on_irregular_steps(t_irregular):
    t = t_irregular
    assert np.ptp(np.diff(t)) > 4e-9  # the steps really are irregular
    v = (
        0.3
        + 0.08 * np.sin(W0 * t + 0.3)
        + 0.004 * np.sin(2 * W0 * t)
        + 0.0008 * np.cos(3 * W0 * t + 1.1)  # -40 dBc
        + 0.0003 * np.sin(5 * W0 * t)
    )
    assert tone_amplitude(t, v, F0, 0.5e-6, 4) == pytest.approx(0.08, rel=1e-3)
    assert tone_amplitude(t, v, 3 * F0, 0.5e-6, 4, f_base=F0) == pytest.approx(0.0008, rel=1e-2)
    assert hd3_dbc(t, v, F0, 0.5e-6, 4) == pytest.approx(-40.0, abs=0.1)
    assert hd3_dbc(t, v, F0, 0.2e-6, 6) == pytest.approx(-40.0, abs=0.1)


def test_hd3_other_level(t_irregular):
    t = t_irregular
    v = 0.05 * np.sin(W0 * t) + 0.05 * 10 ** (-55 / 20) * np.sin(3 * W0 * t - 0.7)
    assert hd3_dbc(t, v, F0, 0.5e-6, 5) == pytest.approx(-55.0, abs=0.1)


def test_tone_ratio_sign(t_irregular):
    t = t_irregular
    v = 0.2 * np.sin(2 * np.pi * 2.0e6 * t) + 0.05 * np.sin(2 * np.pi * 3.0e6 * t + 0.4)
    expected = 20 * math.log10(0.2 / 0.05)  # 12.04 dB
    assert tone_ratio_db(t, v, 2.0e6, 3.0e6, 1.0e6, 0.5e-6, 2) == pytest.approx(expected, abs=0.1)
    assert tone_ratio_db(t, v, 3.0e6, 2.0e6, 1.0e6, 0.5e-6, 2) == pytest.approx(-expected, abs=0.1)


def test_tones_fail(t_irregular):
    t = t_irregular
    v = 0.08 * np.sin(W0 * t)
    with pytest.raises(MeasureError, match="outside the data"):
        hd3_dbc(t, v, F0, 0.5e-6, 6)  # 3.0 us window from 0.5 us: past the 3.2 us end
    with pytest.raises(MeasureError, match="outside the data"):
        tone_amplitude(t, v, F0, -0.1e-6, 2)
    with pytest.raises(MeasureError, match="not on a bin"):
        tone_ratio_db(t, v, 2.5e6, 2.0e6, 1.0e6, 0.5e-6, 1)
    with pytest.raises(MeasureError, match="not on a bin"):
        tone_amplitude(t, v, 2.2e6, 0.5e-6, 2, f_base=1.0e6)
    with pytest.raises(MeasureError, match="periods"):
        tone_amplitude(t, v, F0, 0.5e-6, 2.5)
    with pytest.raises(MeasureError, match="periods"):
        tone_amplitude(t, v, F0, 0.5e-6, 0)
    with pytest.raises(MeasureError, match="zero amplitude"):
        hd3_dbc(t, np.zeros_like(t), F0, 0.5e-6, 2)
    shuffled = t.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    bad_v = v.copy()
    bad_v[100] = np.nan
    for tt, vv in [(shuffled, v), (t, bad_v), (t[:-1], v), ([], []), (t, None)]:
        with pytest.raises(MeasureError):
            hd3_dbc(tt, vv, F0, 0.5e-6, 2)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, float("nan"), 0.5e-6, 2)


# ------------------------------------------------------------------ decay

T_KICK = 1.0e-6
Q8_TAU = 2 * 8 / W0  # 1.27 us: the envelope time constant of a Q = 8 pole pair at 2 MHz


@pytest.fixture(scope="module")
def t_decay():
    return irregular_times(13e-6, 2e-9, 10e-9, seed=2)


def ring(t, tau, amplitude=0.05, f=F0, phase=0.2):
    """A kick at T_KICK: zero before, amplitude*exp(-(t-T_KICK)/tau)*sin(...) after."""
    u = np.maximum(t - T_KICK, 0.0)
    return np.where(t >= T_KICK, amplitude * np.exp(-u / tau) * np.sin(2 * np.pi * f * u + phase), 0.0)


def test_decay_of_a_q8_ring(t_decay):
    t = t_decay
    v = 0.005 + ring(t, Q8_TAU)  # 5 mV offset: removed with each window's mean
    r = decay_ratio(t, v, T_KICK)
    assert r < 0.1
    # Equal windows 8.5 us apart: the envelope ratio exp(-8.5 us / tau) = 1.26e-3.
    assert r == pytest.approx(math.exp(-8.5e-6 / Q8_TAU), rel=0.05)


def test_decay_of_a_steady_tone_is_one(t_decay):
    t = t_decay
    v = 0.6 + 0.02 * np.sin(W0 * t + 1.0)
    assert decay_ratio(t, v, T_KICK) == pytest.approx(1.0, abs=0.01)


def test_decay_of_a_growing_ring(t_decay):
    t = t_decay
    r = decay_ratio(t, 0.005 + ring(t, -10e-6, amplitude=1e-3), T_KICK)
    assert r > 1.0
    assert r == pytest.approx(math.exp(8.5e-6 / 10e-6), rel=0.05)


def test_decay_of_an_offset_alone_is_undecidable(t_decay):
    t = t_decay
    with pytest.raises(MeasureError, match="early rms"):
        decay_ratio(t, np.full_like(t, 0.005), T_KICK)
    # a step (a settled offset change) before the early window is still no ring
    with pytest.raises(MeasureError, match="early rms"):
        decay_ratio(t, np.where(t > 1.2e-6, 0.605, 0.6), T_KICK)


def test_decay_of_bp_lp_differential_and_cm():
    """A differential ring that decays while the common mode oscillates: the CM is the worst."""
    t = irregular_times(13e-6, 2e-9, 10e-9, seed=3)
    bp_d = ring(t, Q8_TAU, amplitude=0.1)
    lp_d = ring(t, Q8_TAU, amplitude=0.1, phase=0.2 - np.pi / 2)
    bp_cm = 0.6 + 0.01 * np.sin(2 * np.pi * 4.5e6 * t)  # oscillating CM loop
    lp_cm = 0.6 + ring(t, 0.5e-6, amplitude=0.02, f=8e6)  # CM kick that settles
    bp_p, bp_n = bp_cm + bp_d / 2, bp_cm - bp_d / 2
    lp_p, lp_n = lp_cm + lp_d / 2, lp_cm - lp_d / 2
    ratios = {
        "bp_diff": decay_ratio(t, bp_p - bp_n, T_KICK),
        "lp_diff": decay_ratio(t, lp_p - lp_n, T_KICK),
        "bp_cm": decay_ratio(t, (bp_p + bp_n) / 2, T_KICK),
        "lp_cm": decay_ratio(t, (lp_p + lp_n) / 2, T_KICK),
    }
    assert ratios["bp_diff"] < 0.1 and ratios["lp_diff"] < 0.1 and ratios["lp_cm"] < 0.1
    assert ratios["bp_cm"] == pytest.approx(1.0, abs=0.01)
    name, worst = worst_decay(ratios)
    assert name == "bp_cm" and worst >= 0.99


def test_decay_windows(t_decay):
    t = t_decay
    v = ring(t, Q8_TAU)
    with pytest.raises(MeasureError, match="late"):
        decay_ratio(t, v, 3e-6)  # late window ends at 14 us, data at 13 us
    with pytest.raises(MeasureError, match="early"):
        decay_ratio(t, v, -1e-6)  # early window starts before the data
    with pytest.raises(MeasureError):
        decay_ratio(t, v, T_KICK, early=(2.5e-6, 0.5e-6))
    with pytest.raises(MeasureError):
        decay_ratio(t, v, T_KICK, early=(0.5e-6,))
    with pytest.raises(MeasureError):
        decay_ratio(t[::-1], v[::-1], T_KICK)
    with pytest.raises(MeasureError):
        decay_ratio(t, v[:-1], T_KICK)
    # other windows move the answer as the envelope says
    r = decay_ratio(t, v, T_KICK, early=(0.5e-6, 2.5e-6), late=(3.0e-6, 5.0e-6))
    assert r == pytest.approx(math.exp(-2.5e-6 / Q8_TAU), rel=0.05)


# ------------------------------------------------------------ worst / margins


def test_worst_decay_both_orders():
    assert worst_decay({"bp_diff": 0.02, "lp_cm": 0.07}) == ("lp_cm", 0.07)
    assert worst_decay({"lp_cm": 0.07, "bp_diff": 0.02}) == ("lp_cm", 0.07)
    assert worst_decay({"a": 1.3, "b": 0.2, "c": 0.9}) == ("a", 1.3)
    assert worst_decay({"c": 0.9, "b": 0.2, "a": 1.3}) == ("a", 1.3)
    for bad in ({}, None, {"a": float("nan")}, {"a": -0.1}, {"a": "x"}, [("a", 0.1)]):
        with pytest.raises(MeasureError):
            worst_decay(bad)


def test_sat_margin_both_orders():
    recs = [("xm1", 0.40, 0.12), ("xm2", 0.25, 0.20), ("xm3", 0.60, 0.10)]
    for order in (recs, recs[::-1], [recs[1], recs[0], recs[2]]):
        name, margin = sat_margin(order)
        assert name == "xm2"
        assert margin == pytest.approx(0.05)
    name, margin = sat_margin([("mp1", 0.10, 0.15), ("mn1", 0.30, 0.10)])
    assert (name, round(margin, 12)) == ("mp1", -0.05)  # out of saturation: negative
    for bad in ([], None, [("xm1", float("nan"), 0.1)], [("xm1", 0.3)], [(None, 0.3, 0.1)], [("xm1", "a", 0.1)]):
        with pytest.raises(MeasureError):
            sat_margin(bad)


def test_peak_margin_finds_the_dip_after_the_window_start():
    t = np.linspace(0, 10e-6, 2001)
    # xm1 dips to 30 mV at every cosine peak (whole microseconds), xm2 sits at 10 mV before
    # 4 us and 80 mV after, xm3 is a flat 50 mV
    zero = np.zeros_like(t)
    xm1 = ("xm1", 0.20 - 0.17 * np.cos(2 * np.pi * 1e6 * t), zero)
    xm2 = ("xm2", np.where(t < 4e-6, 0.16, 0.23), np.full_like(t, 0.15))
    xm3 = ("xm3", np.full_like(t, 0.25), np.full_like(t, 0.20))
    recs = [xm1, xm2, xm3]
    for order in (recs, recs[::-1], [xm2, xm3, xm1]):
        name, margin, when = peak_margin(t, order, 5e-6)
        assert name == "xm1"
        assert margin == pytest.approx(0.03, abs=1e-9)
        assert when == pytest.approx(5e-6, abs=1e-8)
        name, margin, when = peak_margin(t, order, 0.0)
        assert name == "xm2"
        assert margin == pytest.approx(0.01, abs=1e-9)
        assert when < 4e-6


def test_peak_margin_sign_and_order():
    t = np.linspace(0, 1e-6, 101)
    a = ("xa", np.full_like(t, 0.30), np.full_like(t, 0.10))  # +200 mV
    b = ("xb", np.full_like(t, 0.10), np.full_like(t, 0.14))  # -40 mV, in triode
    for order in ([a, b], [b, a]):
        name, margin, _ = peak_margin(t, order, 0.0)
        assert name == "xb"
        assert margin == pytest.approx(-0.04)


def test_peak_margin_refuses_bad_input():
    t = np.linspace(0, 1e-6, 11)
    good = ("xm1", np.full_like(t, 0.3), np.full_like(t, 0.1))
    bad_cases = [
        (t, [], 0.0),
        (t, None, 0.0),
        (t, [good], 2e-6),  # window after the run
        (t, [("xm1", np.full(5, 0.3), np.full(5, 0.1))], 0.0),  # wrong length
        (t, [("xm1", np.full_like(t, np.nan), np.full_like(t, 0.1))], 0.0),
        (t, [("xm1", np.full_like(t, 0.3))], 0.0),
        (t[::-1], [good], 0.0),
        (None, [good], 0.0),
    ]
    for args in bad_cases:
        with pytest.raises(MeasureError):
            peak_margin(*args)


# ------------------------------------------------------------ loop gain


def test_middlebrook_recovers_the_loop_gain():
    rng = np.random.default_rng(4)
    T = rng.normal(size=50) * 30 + 1j * rng.normal(size=50) * 30
    k = rng.uniform(0.01, 100, 50) * np.exp(1j * rng.uniform(-1.5, 1.5, 50))  # Zs/Zl at the injection point
    tv = (T + 1) * (1 + k) - 1
    ti = (T + 1) * (1 + 1 / k) - 1
    np.testing.assert_allclose(loop_gain_middlebrook(tv, ti), T, rtol=1e-9)
    # ideal voltage injection (k -> 0): tv = T, ti huge: T comes back from tv
    np.testing.assert_allclose(loop_gain_middlebrook(T, np.full(50, 1e12)), T, rtol=1e-9)
    with pytest.raises(MeasureError):
        loop_gain_middlebrook(tv, ti[:-1])
    with pytest.raises(MeasureError):
        loop_gain_middlebrook([], [])
    with pytest.raises(MeasureError):
        loop_gain_middlebrook(np.array([1.0, np.nan]), np.array([1.0, 2.0]))
    with pytest.raises(MeasureError, match="tv \\+ ti \\+ 2"):
        loop_gain_middlebrook(np.array([-1.0]), np.array([-1.0]))


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


@pytest.mark.parametrize(
    "a0, p1, p2",
    [
        (1000.0, 10e3, 20e6),  # PM 63 deg at ~9 MHz
        (300.0, 50e3, 10e6),  # PM ~52 deg
        (3000.0, 1e3, 200e6),  # PM ~89 deg: one pole
        (100.0, 1e6, 5e6),  # PM ~26 deg
    ],
)
def test_phase_margin_two_poles(a0, p1, p2):
    f = log_sweep(1.0, 1e10, 50, 0.37)
    T = two_pole(f, a0, p1, p2)
    ugf = brentq(lambda x: abs(two_pole(x, a0, p1, p2)) - 1.0, p1, 1e10)
    pm = 180.0 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    pm_got, ugf_got = phase_margin(f, T)
    assert pm_got == pytest.approx(pm, abs=0.5)
    assert ugf_got == pytest.approx(ugf, rel=1e-2)


def test_phase_margin_sign_swap_is_caught():
    f = log_sweep(1.0, 1e10, 50)
    T = two_pole(f, 1000.0, 10e3, 20e6)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(f, -T)
    # an integrator loop: T = ugf/(j f) * 1/(1 + j f/p2). Sign swapped, its low
    # frequency phase is +90, which passes the check; the PM is then 180 off.
    s = 2j * np.pi * f
    Ti = (2 * np.pi * 5e6 / s) / (1 + s / (2 * np.pi * 20e6))
    pm, ugf = phase_margin(f, Ti)
    pm_neg, ugf_neg = phase_margin(f, -Ti)
    assert pm == pytest.approx(90 - math.degrees(math.atan(ugf / 20e6)), abs=0.5)
    assert ugf_neg == pytest.approx(ugf)
    assert (pm - pm_neg) % 360 == pytest.approx(180, abs=1e-6)
    assert pm_neg < 0


def test_phase_margin_several_crossings_gives_the_worst():
    f = log_sweep(1e3, 1e9, 100)
    x = np.log10(f)
    # log10|T|: 2 at 1 kHz, down through 0 at 1 MHz, up through 0 at 10 MHz, down again at 100 MHz
    lm = np.interp(x, [3, 6.5, 7.5, 9], [2, -0.5, 0.5, -0.5])
    ph = -20.0 - 15.0 * (x - 3)  # deg, linear in log f
    T = 10**lm * np.exp(1j * np.radians(ph))
    pm, ugf = phase_margin(f, T)
    x_cross = 7.5 + (0.5 / 1.0) * 1.5  # second downward crossing: 8.25
    assert ugf == pytest.approx(10**x_cross, rel=1e-3)
    assert pm == pytest.approx(180 - 20 - 15 * (x_cross - 3), abs=0.05)


def test_phase_margin_undecidable():
    f = log_sweep(1.0, 1e10, 50)
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(f, two_pole(f, 0.5, 10e3, 20e6))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(f[:200], two_pole(f[:200], 1000.0, 10e3, 20e6))  # sweep ends at 10 kHz
    T = two_pole(f, 1000.0, 10e3, 20e6)
    with pytest.raises(MeasureError):
        phase_margin(f[::-1], T[::-1])
    with pytest.raises(MeasureError):
        phase_margin(f, T[:-1])
    with pytest.raises(MeasureError):
        phase_margin([], [])
    T_nan = T.copy()
    T_nan[7] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(f, T_nan)


# ---------------------------------------------------------------- window mean

def test_window_mean_is_the_offset_under_a_tone():
    t = np.linspace(0.0, 10e-6, 20001)
    v = 3e-3 + 0.05 * np.sin(2 * np.pi * 2e6 * t)
    assert window_mean(t, v, 2e-6, 9e-6) == pytest.approx(3e-3, abs=1e-6)
    assert window_mean(t, -v, 2e-6, 9e-6) == pytest.approx(-3e-3, abs=1e-6)


def test_window_mean_weights_time_not_samples():
    t = np.concatenate([np.linspace(0.0, 1e-6, 1001), [2e-6]])
    v = np.concatenate([np.zeros(1001), [1.0]])
    assert window_mean(t, v, 0.0, 2e-6) == pytest.approx(0.25, abs=2e-3)


@pytest.mark.parametrize("t0, t1", [(5e-6, 5e-6), (8e-6, 12e-6), (6e-6, 2e-6)])
def test_window_mean_refuses_an_empty_or_outside_window(t0, t1):
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError):
        window_mean(t, np.zeros_like(t), t0, t1)


def test_window_mean_refuses_garbled_data():
    t = np.linspace(0.0, 10e-6, 101)
    v = np.zeros_like(t)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        window_mean(t, v, 1e-6, 9e-6)


# ------------------------------------------------------------- window_average


def test_window_average_counts_a_narrow_spike_in_full():
    # 1 nA of leakage and, once every 62.5 ns, a 10 ps triangle of 1 mA peak: 5 fC a clock,
    # 80 nA at 16 MHz; 16 clocks in the window from 1 us to 2 us
    t, v = [0.0], [1e-9]
    for k in range(40):
        edge = k * 62.5e-9 + 10e-9
        t += [edge, edge + 5e-12, edge + 10e-12]
        v += [1e-9, 1e-3 + 1e-9, 1e-9]
    t.append(2.6e-6)
    v.append(1e-9)
    assert window_average(t, v, 1e-6, 2e-6) == pytest.approx(81e-9, rel=1e-6)
    assert window_average(t, [-x for x in v], 1e-6, 2e-6) == pytest.approx(-81e-9, rel=1e-6)


def test_window_average_interpolates_the_ends():
    t = [0.0, 1.0, 3.0]
    v = [0.0, 2.0, 2.0]
    # from 0.5 (v 1) to 1 (v 2): 0.75; from 1 to 3: 4
    assert window_average(t, v, 0.5, 3.0) == pytest.approx(4.75 / 2.5)
    assert window_average(t, v, 0.0, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("t0, t1", [(5e-6, 5e-6), (8e-6, 12e-6), (6e-6, 2e-6), (-1e-6, 2e-6)])
def test_window_average_refuses_an_empty_or_outside_window(t0, t1):
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError):
        window_average(t, np.zeros_like(t), t0, t1)


def test_window_average_refuses_garbled_data():
    t = np.linspace(0.0, 10e-6, 101)
    v = np.zeros_like(t)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        window_average(t, v, 1e-6, 9e-6)
    with pytest.raises(MeasureError):
        window_average(t[::-1], np.zeros_like(t), 1e-6, 9e-6)
    with pytest.raises(MeasureError):
        window_average(t, np.zeros(50), 1e-6, 9e-6)
