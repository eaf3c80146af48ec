"""Figures of the filter from simulator data. A figure that the data cannot decide raises MeasureError."""

import math

import numpy as np

__all__ = [
    "MeasureError",
    "bandpass_figures",
    "tone_amplitude",
    "hd3_dbc",
    "tone_ratio_db",
    "decay_ratio",
    "window_mean",
    "worst_decay",
    "loop_gain_middlebrook",
    "phase_margin",
    "sat_margin",
    "peak_margin",
]

# Half power: the "-3 dB" level of a second-order bandpass, 10*log10(2) dB below the peak.
HALF_POWER_DB = 10.0 * math.log10(2.0)

# Early rms below this (volts) means there is no ring to judge.
MIN_EARLY_RMS = 1e-6


class MeasureError(ValueError):
    """Input that cannot be measured, or a result that the data cannot decide."""


# ---------------------------------------------------------------- input checks


def _array(x, name, kind=float, min_len=1):
    """x as a finite 1-D numpy array of dtype kind with at least min_len samples."""
    if x is None:
        raise MeasureError(f"{name} is missing (None)")
    if kind is float and np.iscomplexobj(x):
        raise MeasureError(f"{name} is complex where a real array is expected")
    try:
        a = np.asarray(x, dtype=kind)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a numeric array: {exc}") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name} is empty")
    if a.size < min_len:
        raise MeasureError(f"{name} has {a.size} samples, need at least {min_len}")
    bad = ~np.isfinite(a)
    if bad.any():
        i = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"{name} has {int(bad.sum())} non-finite values (first at index {i})")
    return a


def _same_length(**arrays):
    lengths = {k: len(v) for k, v in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"mismatched lengths: {lengths}")


def _increasing(a, name):
    d = np.diff(a)
    if (d <= 0).any():
        i = int(np.flatnonzero(d <= 0)[0])
        raise MeasureError(
            f"{name} is not strictly increasing: {name}[{i}] = {a[i]:.9g}, "
            f"{name}[{i + 1}] = {a[i + 1]:.9g}"
        )


def _number(x, name, positive=False):
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {x!r}") from exc
    if not math.isfinite(v):
        raise MeasureError(f"{name} is not finite: {v}")
    if positive and v <= 0:
        raise MeasureError(f"{name} must be > 0, got {v:.9g}")
    return v


def _time_series(t, v):
    t = _array(t, "t", min_len=2)
    v = _array(v, "v", min_len=2)
    _same_length(t=t, v=v)
    _increasing(t, "t")
    return t, v


# ------------------------------------------------------------- bandpass sweep


def _quadratic_at(x3, y3, x):
    """Value at x of the parabola through three points (Lagrange form)."""
    (x0, x1, x2), (y0, y1, y2) = x3, y3
    return (
        y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
        + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
        + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))
    )


def _crossing(x, y, level, start, step):
    """Log-frequency where y falls to level, walking from index start by step (+1 or -1).

    Linear interpolation between the first sample at or below level and its neighbour
    towards start. None when y never falls to level on that side.
    """
    i = start + step
    while 0 <= i < len(y):
        if y[i] <= level:
            j = i - step  # neighbour towards the peak, above level
            return x[j] + (level - y[j]) * (x[i] - x[j]) / (y[i] - y[j])
        i += step
    return None


def bandpass_figures(freq, h_bp, h_lp):
    """Pole frequency, Q and node gains of a bandpass biquad from an AC sweep.

    freq: strictly increasing frequencies in Hz (a log sweep); h_bp, h_lp: complex
    responses of the bandpass and lowpass nodes (output over input).

    fp_hz is the maximum of |h_bp|, refined by the parabola through the dB magnitude
    of the peak sample and its two neighbours over log10(f). gain_bp_db and
    gain_lp_db are 20*log10|h| at fp, interpolated in log f by the parabola through
    1/|h|^2 of the same three samples. The -3 dB points are the half-power points
    (10*log10(2) dB below gain_bp_db), the nearest ones on each side, each
    interpolated linearly in log f on the dB magnitude; q = fp / (f_hi - f_lo).
    Accuracy on an ideal biquad with Q up to 12 at 100 points/decade: fp 0.06 %,
    q 0.4 %, gains 0.03 dB; at 50 points/decade q is off by up to 4 %.

    Returns a dict of floats: fp_hz, q, gain_bp_db, gain_lp_db, f_lo_hz, f_hi_hz.
    Raises MeasureError when the peak is at the first or last sample, when the
    response never falls 3 dB on one side, or on garbled input.
    """
    f = _array(freq, "freq", min_len=3)
    hb = _array(h_bp, "h_bp", kind=complex, min_len=3)
    hl = _array(h_lp, "h_lp", kind=complex, min_len=3)
    _same_length(freq=f, h_bp=hb, h_lp=hl)
    _increasing(f, "freq")
    if f[0] <= 0:
        raise MeasureError(f"freq must be > 0 for a log-frequency fit, got {f[0]:.9g} Hz")
    for name, h in (("h_bp", hb), ("h_lp", hl)):
        if (np.abs(h) == 0).any():
            i = int(np.flatnonzero(np.abs(h) == 0)[0])
            raise MeasureError(f"{name} is exactly 0 at {f[i]:.9g} Hz: no dB magnitude")

    x = np.log10(f)
    yb = 20.0 * np.log10(np.abs(hb))

    k = int(np.argmax(yb))
    if k == 0 or k == len(f) - 1:
        raise MeasureError(
            f"|h_bp| peaks at the {'first' if k == 0 else 'last'} sample "
            f"({f[k]:.6g} Hz): the sweep does not contain the peak"
        )
    x3, y3 = x[k - 1 : k + 2], yb[k - 1 : k + 2]
    # Vertex of the parabola through the three points: the second difference is
    # negative for a true maximum (y[k] >= both neighbours, not all equal).
    d0, d1 = (y3[1] - y3[0]) / (x3[1] - x3[0]), (y3[2] - y3[1]) / (x3[2] - x3[1])
    curv = (d1 - d0) / (x3[2] - x3[0])  # half the second derivative
    if not curv < 0:
        raise MeasureError(f"flat peak of |h_bp| around {f[k]:.6g} Hz: no vertex to refine")
    xp = 0.5 * (x3[0] + x3[1]) - d0 / (2.0 * curv)
    xp = min(max(xp, x3[0]), x3[2])
    # Node gains at fp: the parabola over log f through 1/|h|^2 of the same three
    # samples. Near a resonance 1/|h|^2 is close to a parabola in log f (for the
    # bandpass a + b*sinh^2(ln(f/fp))), while its dB is not: at 100 points/decade
    # and Q = 12 the dB parabola's peak level is 0.075 dB off and Q 1.9 %, this one
    # 0.001 dB and 0.4 %.
    gains = []
    for name, h in (("h_bp", hb), ("h_lp", hl)):
        inv_power = float(_quadratic_at(x3, 1.0 / np.abs(h[k - 1 : k + 2]) ** 2, xp))
        if not inv_power > 0:
            raise MeasureError(f"{name} cannot be interpolated at {10**xp:.6g} Hz")
        gains.append(-10.0 * math.log10(inv_power))
    peak_db, gain_lp_db = gains

    level = peak_db - HALF_POWER_DB
    if yb[k] <= level:
        raise MeasureError(
            f"the sweep is too coarse: the peak sample at {f[k]:.6g} Hz is already "
            f"3 dB below the interpolated peak"
        )
    x_lo = _crossing(x, yb, level, k, -1)
    x_hi = _crossing(x, yb, level, k, +1)
    if x_lo is None:
        raise MeasureError(
            f"|h_bp| never falls 3 dB below the peak ({peak_db:.3f} dB at "
            f"{10**xp:.6g} Hz) on the low side; the sweep starts at {f[0]:.6g} Hz"
        )
    if x_hi is None:
        raise MeasureError(
            f"|h_bp| never falls 3 dB below the peak ({peak_db:.3f} dB at "
            f"{10**xp:.6g} Hz) on the high side; the sweep ends at {f[-1]:.6g} Hz"
        )
    fp, f_lo, f_hi = 10.0**xp, 10.0**x_lo, 10.0**x_hi
    return {
        "fp_hz": float(fp),
        "q": float(fp / (f_hi - f_lo)),
        "gain_bp_db": peak_db,
        "gain_lp_db": gain_lp_db,
        "f_lo_hz": float(f_lo),
        "f_hi_hz": float(f_hi),
    }


# ------------------------------------------------------------------ tones


def _uniform_window(t, v, t0, t1, n_min, endpoint):
    """v linearly interpolated on a uniform grid over [t0, t1] (inside the data)."""
    span = t1 - t0
    tol = 1e-6 * span
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(
            f"window [{t0:.9g}, {t1:.9g}] s is outside the data [{t[0]:.9g}, {t[-1]:.9g}] s"
        )
    inside = int(np.count_nonzero((t >= t0) & (t <= t1)))
    n = max(n_min, 4 * inside)
    grid = np.linspace(t0, t1, n + 1 if endpoint else n, endpoint=endpoint)
    grid = np.clip(grid, t[0], t[-1])  # only rounding-sized moves, after the check above
    return np.interp(grid, t, v)


def _tone_amplitudes(t, v, freqs, f_base, t_start, periods):
    """Amplitudes of the coherent DFT bins at freqs over periods of f_base."""
    t, v = _time_series(t, v)
    f_base = _number(f_base, "f_base", positive=True)
    t_start = _number(t_start, "t_start")
    if isinstance(periods, bool) or _number(periods, "periods") != int(periods) or int(periods) < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    periods = int(periods)
    span = periods / f_base
    bins = []
    for f in freqs:
        f = _number(f, "tone frequency", positive=True)
        m = f * span
        k = int(round(m))
        if k < 1 or abs(m - k) > 1e-6:
            raise MeasureError(
                f"{f:.9g} Hz is not on a bin of a window of {periods} periods of "
                f"{f_base:.9g} Hz (bin spacing {1 / span:.9g} Hz, {m:.6f} bins)"
            )
        bins.append(k)
    n_min = max(64 * periods, 8 * max(bins) + 8)
    y = _uniform_window(t, v, t_start, t_start + span, n_min, endpoint=False)
    spectrum = np.fft.rfft(y)
    return [2.0 * abs(spectrum[k]) / len(y) for k in bins]


def tone_amplitude(t, v, f, t_start, periods, f_base=None):
    """Amplitude (peak, in the units of v) of the tone at f Hz by a coherent FFT.

    v(t) is resampled uniformly (linear interpolation on the simulator's irregular
    steps) over exactly `periods` periods of f_base (default f) starting at t_start,
    with a rectangular window; f must fall on a bin of that window (an integer number
    of its cycles in the window). Raises MeasureError when the window exceeds the data.
    """
    if f_base is None:
        f_base = f
    return float(_tone_amplitudes(t, v, [f], f_base, t_start, periods)[0])


def _ratio_db(a_num, a_den, what):
    if a_den <= 0 or a_num <= 0:
        raise MeasureError(f"{what}: zero amplitude, no dB ratio (numerator {a_num:.3g}, denominator {a_den:.3g})")
    return float(20.0 * math.log10(a_num / a_den))


def hd3_dbc(t, v, f0, t_start, periods):
    """Third harmonic relative to the fundamental, 20*log10(A(3 f0)/A(f0)), in dBc.

    Window: `periods` periods of f0 from t_start (see tone_amplitude).
    """
    a1, a3 = _tone_amplitudes(t, v, [f0, 3.0 * _number(f0, "f0", positive=True)], f0, t_start, periods)
    return _ratio_db(a3, a1, "hd3_dbc")


def tone_ratio_db(t, v, f1, f2, f_base, t_start, periods):
    """20*log10(A(f1)/A(f2)) in dB, both tones from one window of `periods` periods of f_base.

    f1 and f2 are integer multiples of f_base (e.g. 2.0 and 3.0 MHz with 1.0 MHz).
    """
    a1, a2 = _tone_amplitudes(t, v, [f1, f2], f_base, t_start, periods)
    return _ratio_db(a1, a2, "tone_ratio_db")


# ------------------------------------------------------------------ decay


def _window_rms(t, v, t0, t1, label):
    """rms of v over [t0, t1] with its time-weighted mean removed (uniform resampling)."""
    if not t1 > t0:
        raise MeasureError(f"{label} window [{t0:.9g}, {t1:.9g}] s is empty")
    try:
        y = _uniform_window(t, v, t0, t1, 2000, endpoint=True)
    except MeasureError as exc:
        raise MeasureError(f"{label} {exc}") from None
    w = np.ones(len(y))
    w[0] = w[-1] = 0.5  # trapezoid rule: a time average
    w /= w.sum()
    mean = float(np.dot(w, y))
    return math.sqrt(float(np.dot(w, (y - mean) ** 2)))


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (a DC offset, with any ripple averaged out)."""
    t, v = _time_series(t, v)
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t1 > t0:
        raise MeasureError(f"window [{t0:.9g}, {t1:.9g}] s is empty")
    y = _uniform_window(t, v, t0, t1, 2000, endpoint=True)
    w = np.ones(len(y))
    w[0] = w[-1] = 0.5
    return float(np.dot(w, y) / w.sum())


def window_average(t, v, t0, t1):
    """Time average of v over [t0, t1] on the simulator's own time points (the trapezoid over every
    step, the ends interpolated), so that a spike narrower than the average step counts in full,
    as a supply current's edges do."""
    t, v = _time_series(t, v)
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t1 > t0:
        raise MeasureError(f"window [{t0:.9g}, {t1:.9g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.9g}, {t1:.9g}] s is outside the data [{t[0]:.9g}, {t[-1]:.9g}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t1 - t0))


def decay_ratio(t, v, t_kick, early=(0.5e-6, 2.5e-6), late=(9e-6, 11e-6)):
    """Late-over-early rms of v after a kick at t_kick: under 1 for a decaying ring.

    early and late are (start, stop) in seconds after t_kick. Each window's rms is
    taken about its own time-weighted mean (an offset is not a ring). A decaying ring
    gives well under 1, a steady oscillation about 1, a growing one over 1. Raises
    MeasureError when the early rms is below 1e-6 V (nothing rings: no decay to
    judge) or a window lies outside the data.
    """
    t, v = _time_series(t, v)
    t_kick = _number(t_kick, "t_kick")
    try:
        (e0, e1), (l0, l1) = early, late
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"early and late must be (start, stop) pairs: {exc}") from exc
    e0, e1, l0, l1 = (_number(x, n) for x, n in ((e0, "early[0]"), (e1, "early[1]"), (l0, "late[0]"), (l1, "late[1]")))
    rms_early = _window_rms(t, v, t_kick + e0, t_kick + e1, "early")
    rms_late = _window_rms(t, v, t_kick + l0, t_kick + l1, "late")
    if rms_early < MIN_EARLY_RMS:
        raise MeasureError(
            f"early rms {rms_early:.3g} V is below {MIN_EARLY_RMS:g} V: the kick did not "
            f"make a ring to judge"
        )
    return rms_late / rms_early


def _named_values(values, what):
    if not isinstance(values, dict) or not values:
        raise MeasureError(f"{what} needs a non-empty dict of name -> value, got {values!r}")
    return {str(k): _number(v, f"{what}[{k!r}]") for k, v in values.items()}


def worst_decay(ratios):
    """(name, ratio) of the largest decay ratio in a dict name -> ratio."""
    ratios = _named_values(ratios, "worst_decay")
    for name, r in ratios.items():
        if r < 0:
            raise MeasureError(f"decay ratio {name!r} is negative: {r}")
    name = max(ratios, key=ratios.get)
    return name, ratios[name]


# ------------------------------------------------------------------ loop gain


def loop_gain_middlebrook(tv, ti):
    """Loop gain from Middlebrook's double injection: T = (tv*ti - 1)/(tv + ti + 2).

    tv: voltage-injection ratio, ti: current-injection ratio (complex arrays over the
    same frequencies). Returns the complex array T.
    """
    tv = _array(tv, "tv", kind=complex)
    ti = _array(ti, "ti", kind=complex)
    _same_length(tv=tv, ti=ti)
    den = tv + ti + 2.0
    if (den == 0).any():
        i = int(np.flatnonzero(den == 0)[0])
        raise MeasureError(f"tv + ti + 2 is 0 at index {i}: no loop gain")
    return (tv * ti - 1.0) / den


def phase_margin(freq, T):
    """Phase margin and unity-gain frequency of a loop gain T(f): (pm_deg, ugf_hz).

    T is the loop gain with the feedback sign taken out: a large positive number at
    low frequency, so that a stable one-pole loop has PM near 90 deg. The unity-gain
    frequency is where |T| crosses 1 going down, interpolated linearly in log f on
    log|T|; PM = 180 + angle(T) there, with the phase unwrapped from the lowest
    frequency and interpolated in log f, wrapped to (-180, 180]. When |T| goes down
    through 1 more than once (it rose again between), the smallest PM is returned.

    Raises MeasureError when |T| starts at or below 1, never crosses 1, or when T at
    the lowest frequency is not a positive loop gain (phase beyond +-135 deg: the
    sign of the feedback is left in).
    """
    f = _array(freq, "freq", min_len=2)
    T = _array(T, "T", kind=complex, min_len=2)
    _same_length(freq=f, T=T)
    _increasing(f, "freq")
    if f[0] <= 0:
        raise MeasureError(f"freq must be > 0 for a log-frequency fit, got {f[0]:.9g} Hz")
    mag = np.abs(T)
    if (mag == 0).any():
        raise MeasureError("|T| is exactly 0 at some frequency: no log magnitude")
    if mag[0] <= 1.0:
        raise MeasureError(f"|T| = {mag[0]:.4g} at the lowest frequency {f[0]:.6g} Hz: starts at or below 1")
    phase0 = math.degrees(np.angle(T[0]))
    if abs(phase0) > 135.0:
        raise MeasureError(
            f"T at the lowest frequency has phase {phase0:.1f} deg, not a positive loop "
            f"gain: is the feedback sign left in T?"
        )
    x = np.log10(f)
    lm = np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(T)))
    down = np.flatnonzero((lm[:-1] > 0) & (lm[1:] <= 0))
    if down.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {f[-1]:.6g} Hz (|T| = {mag[-1]:.4g} there)")
    best = None
    for i in down:
        a = lm[i] / (lm[i] - lm[i + 1])  # fraction of the step in log f
        xu = x[i] + a * (x[i + 1] - x[i])
        pm = 180.0 + ph[i] + a * (ph[i + 1] - ph[i])
        pm = 180.0 - ((180.0 - pm) % 360.0)  # wrap to (-180, 180]
        if best is None or pm < best[0]:
            best = (float(pm), float(10.0**xu))
    return best


# ------------------------------------------------------------------ saturation


def _device_records(records, what):
    """Rows (name, vds, vdsat) of records, each checked for its shape and name."""
    if records is None:
        raise MeasureError(f"{what}: records are missing (None)")
    rows = list(records)
    if not rows:
        raise MeasureError(f"{what}: no devices")
    for row in rows:
        try:
            name, vds, vdsat = row
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"{what}: record {row!r} is not (name, vds, vdsat)") from exc
        if not isinstance(name, str) or not name:
            raise MeasureError(f"{what}: device name {name!r} is not a non-empty string")
        yield name, vds, vdsat


def sat_margin(records):
    """Smallest vds - vdsat over devices: (name, margin in V).

    records: iterable of (device name, vds, vdsat); for PMOS the caller passes
    magnitudes. A negative margin is a device out of saturation.
    """
    worst = None
    for name, vds, vdsat in _device_records(records, "sat_margin"):
        margin = _number(vds, f"vds of {name}") - _number(vdsat, f"vdsat of {name}")
        if worst is None or margin < worst[1]:
            worst = (name, margin)
    return worst


def peak_margin(t, records, t_from):
    """Smallest vds - vdsat over devices and over time from t_from on: (name, margin in V, time).

    records: iterable of (device name, vds, vdsat), each a waveform on the time axis t; for
    PMOS the caller passes magnitudes. A negative margin is a device in triode at that time.
    """
    t = _array(t, "t", min_len=2)
    _increasing(t, "t")
    t_from = _number(t_from, "t_from")
    window = t >= t_from
    if window.sum() < 2:
        raise MeasureError(f"peak_margin: fewer than 2 time points from {t_from:.6g} s on (run ends {t[-1]:.6g} s)")
    worst = None
    for name, vds, vdsat in _device_records(records, "peak_margin"):
        vds = _array(vds, f"vds of {name}", min_len=2)
        vdsat = _array(vdsat, f"vdsat of {name}", min_len=2)
        _same_length(t=t, vds=vds, vdsat=vdsat)
        margin = (vds - vdsat)[window]
        i = int(np.argmin(margin))
        if worst is None or margin[i] < worst[1]:
            worst = (name, float(margin[i]), float(t[window][i]))
    return worst
