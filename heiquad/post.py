"""Figures of the deck benches from the wrdata files that their decks leave in $SIGNOFF_DIR."""

import os
import pathlib
import sys

import numpy as np

from heiquad import measure, response, wrdata
from heiquad.measure import MeasureError

# CMLOOP CASES
# the deck's foreach words, which name its files
CMLOOP_CODES = ["0", "fc_typ", "127"]
CMLOOP_QCODES = ["0", "qc_typ", "15"]
CMLOOP_LOADS = ["0", "250f"]
CMLOOP_LOOPS = ["bp", "lp"]

# MC KICKS
KICK_THRESHOLD = 1e-3  # differential source above this marks a kick (V)
KICK_COUNT = 2
TIME_TOLERANCE = 1e-9  # rounding of the simulator's time points (s)
SETTLE_BEFORE_KICK = 4e-6
OFFSET_WINDOW = (1.5e-6, 3.5e-6)  # settled, before the first kick
EARLY = (0.5e-6, 2.5e-6)
LATE = (9e-6, 11e-6)

# STARTUP
SETTLE_BAND = 10e-3
FINAL_WINDOW = 2e-6
FINAL_STEADY = 1e-3  # largest move inside the final window that still counts as settled (V)
VDD_FRACTION = 0.9

# WAKE-UP
WAKE_CODES = ["0", "127"]  # the deck's foreach words, which name its files
WAKE_NODES = ["v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(vcm)", "v(xdut.vtail)", "v(xdut.vtq)",
              "v(xdut.vcasn)", "v(xdut.vcase)", "v(xdut.vload)", "v(xdut.vcml)", "v(xdut.vcmcb)",
              "v(xdut.vcmcl)"]


def _read(folder, name, vectors, complex_names=None):
    return wrdata.read_wrdata(pathlib.Path(folder) / name, vectors, complex_names=complex_names)


def ac_response(folder, name):
    """bandpass_figures of a file holding the differential responses hbp and hlp."""
    return measure.bandpass_figures(*response.read(pathlib.Path(folder) / name))


def node_signals(data):
    """Differential and CM voltages of both nodes from the four outputs."""
    bpp, bpn, lpp, lpn = (data[f"v({node})"] for node in ("bpp", "bpn", "lpp", "lpn"))
    return {
        "bp_diff": bpp - bpn,
        "lp_diff": lpp - lpn,
        "bp_cm": 0.5 * (bpp + bpn),
        "lp_cm": 0.5 * (lpp + lpn),
    }


def kick_times(t, drive, threshold=KICK_THRESHOLD):
    """Start times of the pulses where |drive| rises above threshold."""
    t = np.asarray(t, dtype=float)
    above = np.abs(np.asarray(drive, dtype=float)) > threshold
    if above[0]:
        raise MeasureError("the kick source is already on at the first time point")
    rising = np.flatnonzero(~above[:-1] & above[1:])
    return [float(t[i]) for i in rising]


def check_kicks(kicks, t_end):
    """Raise unless there are KICK_COUNT kicks, each with the settling and ring time it needs."""
    if len(kicks) != KICK_COUNT:
        raise MeasureError(f"found {len(kicks)} kicks on the differential source, expected {KICK_COUNT}")
    if kicks[0] < SETTLE_BEFORE_KICK - TIME_TOLERANCE:
        raise MeasureError(f"first kick at {kicks[0] * 1e6:.3f} us, before {SETTLE_BEFORE_KICK * 1e6:g} us of settling")
    ends = [*kicks[1:], t_end]
    for kick, end in zip(kicks, ends):
        if end - kick < LATE[1] - TIME_TOLERANCE:
            raise MeasureError(
                f"kick at {kick * 1e6:.3f} us has {(end - kick) * 1e6:.3f} us before the next kick "
                f"or the end of the run, its late window needs {LATE[1] * 1e6:g} us"
            )


def decay_ratios(t, signals, kicks):
    """{(kick time, signal name): late-over-early rms} for every kick and signal."""
    ratios = {}
    for kick in kicks:
        for name, v in signals.items():
            try:
                ratios[(kick, name)] = measure.decay_ratio(t, v, kick, early=EARLY, late=LATE)
            except MeasureError as error:
                raise MeasureError(f"{name} after the kick at {kick * 1e6:.3f} us: {error}") from None
    return ratios


def settle_time(t, signals, t_from, band=SETTLE_BAND, final_window=FINAL_WINDOW, steady=FINAL_STEADY):
    """(seconds after t_from until every signal stays within band of its final value, last signal).

    The final value of a signal is its mean over the last final_window of the run. A signal
    that moves by more than steady inside that window has not settled, and the time cannot
    be told. A signal already inside the band from t_from on counts 0.
    """
    t = np.asarray(t, dtype=float)
    if t_from >= t[-1] - final_window:
        raise MeasureError(
            f"settling starts at {t_from * 1e6:.3f} us, inside the final window of the run "
            f"(ends {t[-1] * 1e6:.3f} us)"
        )
    final = t >= t[-1] - final_window
    after = t >= t_from
    worst = (0.0, None)
    for name, v in signals.items():
        v = np.asarray(v, dtype=float)
        level = float(np.mean(v[final]))
        moving = float(np.max(np.abs(v[final] - level)))
        if moving > steady:
            raise MeasureError(
                f"{name} still moves by {moving * 1e3:.3f} mV in the last "
                f"{final_window * 1e6:g} us: no final value"
            )
        outside = np.flatnonzero(after & (np.abs(v - level) > band))
        if outside.size == 0:
            continue
        last = int(outside[-1])
        if last == len(t) - 1:
            raise MeasureError(f"{name} is outside the band at the end of the run")
        # re-entry into the band, interpolated between the last sample outside and the next
        dev0, dev1 = abs(v[last] - level) - band, abs(v[last + 1] - level) - band
        t_in = t[last] + (t[last + 1] - t[last]) * dev0 / (dev0 - dev1)
        if t_in - t_from > worst[0]:
            worst = (float(t_in - t_from), name)
    return worst


def settle_to_levels(t, signals, levels, t_from, band=SETTLE_BAND):
    """(seconds after t_from until every signal stays within band of its level, last signal).

    levels holds each signal's target, taken from another run. A signal that is outside the
    band at the end of the run never settles, and the time cannot be told. A signal already
    inside the band from t_from on counts 0.
    """
    t = _array_checked(t, "t")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    if not t[0] <= t_from < t[-1]:
        raise MeasureError(f"settling starts at {t_from * 1e6:.3f} us, outside the run "
                           f"({t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us)")
    if not signals:
        raise MeasureError("no signals")
    missing = set(signals) ^ set(levels)
    if missing:
        raise MeasureError(f"signals and levels differ in {sorted(missing)}")
    after = t >= t_from
    worst = (0.0, None)
    for name, v in signals.items():
        v = _array_checked(v, name)
        if v.shape != t.shape:
            raise MeasureError(f"{name} has {v.size} points, time has {t.size}")
        level = float(levels[name])
        if not np.isfinite(level):
            raise MeasureError(f"the level of {name} is {level}")
        outside = np.flatnonzero(after & (np.abs(v - level) > band))
        if outside.size == 0:
            continue
        last = int(outside[-1])
        if last == len(t) - 1:
            raise MeasureError(f"{name} ends {1e3 * (v[-1] - level):+.3f} mV from its level, "
                               f"outside the band of {1e3 * band:g} mV")
        # re-entry into the band, interpolated between the last sample outside and the next
        dev0, dev1 = abs(v[last] - level) - band, abs(v[last + 1] - level) - band
        t_in = t[last] + (t[last + 1] - t[last]) * dev0 / (dev0 - dev1)
        if t_in - t_from > worst[0]:
            worst = (float(t_in - t_from), name)
    return worst


def _array_checked(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} is not a waveform of 2 or more points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def falling_time(t, v, level):
    """First time v falls to level, interpolated."""
    return crossing_time(t, -np.asarray(v, dtype=float), -level)


def crossing_time(t, v, level):
    """First time v rises to level, interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = np.flatnonzero(v >= level)
    if above.size == 0:
        raise MeasureError(f"never reaches {level:.6g} V (highest {np.max(v):.6g} V)")
    i = int(above[0])
    if i == 0:
        raise MeasureError(f"already at {v[0]:.6g} V, above {level:.6g} V, at the first time point")
    return float(t[i - 1] + (t[i] - t[i - 1]) * (level - v[i - 1]) / (v[i] - v[i - 1]))


# ---------------------------------------------------------------- BENCHES


def tunerange(folder):
    lines = []
    for code, figure in (("0", "fp_lo_mhz"), ("127", "fp_hi_mhz")):
        found = ac_response(folder, f"tunerange_fc{code}.txt")
        lines.append(f"# fc = {code}: fp {found['fp_hz'] / 1e6:.5f} MHz, q {found['q']:.4f}")
        lines.append(f"{figure} = {found['fp_hz'] / 1e6:.6g}")
    return lines


def mc(folder):
    found = ac_response(folder, "mc_ac.txt")
    lines = [
        f"fp_mhz = {found['fp_hz'] / 1e6:.6g}",
        f"q = {found['q']:.6g}",
        f"gain_bp_db = {found['gain_bp_db']:.6g}",
        f"gain_lp_db = {found['gain_lp_db']:.6g}",
    ]

    names = ["v(srcp)", "v(srcn)", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)"]
    data = _read(folder, "mc_tran.txt", names)
    t = data["time"]
    kicks = kick_times(t, data["v(srcp)"] - data["v(srcn)"])
    check_kicks(kicks, float(t[-1]))
    ratios = decay_ratios(t, node_signals(data), kicks)
    for (kick, name), ratio in ratios.items():
        lines.append(f"# decay after the kick at {kick * 1e6:.3f} us, {name}: {ratio:.4g}")
    (kick, name), worst = _worst(ratios)
    lines.append(f"# worst: {name} after the kick at {kick * 1e6:.3f} us")
    lines.append(f"decay = {worst:.6g}")

    # DC OUTPUT OFFSETS
    signals = node_signals(data)
    for node in ("bp", "lp"):
        offset = measure.window_mean(t, signals[f"{node}_diff"], *OFFSET_WINDOW)
        lines.append(f"offset_{node}_mv = {1e3 * offset:.4f}")
    return lines


def _worst(ratios):
    """worst_decay over ratios keyed by (kick, signal)."""
    keys = {f"{kick!r}/{name}": (kick, name) for kick, name in ratios}
    label, worst = measure.worst_decay({label: ratios[key] for label, key in keys.items()})
    return keys[label], worst


def cmloop(folder):
    lines = []
    vectors = ["amp_side", "load_side"]
    cases = [(c, q, l) for c in CMLOOP_CODES for q in CMLOOP_QCODES for l in CMLOOP_LOADS]
    for code, qcode, load in cases:
        for loop in CMLOOP_LOOPS:
            stem = f"cmloop_{code}_{qcode}_{load}_{loop}"
            volt = _read(folder, f"{stem}_v.txt", vectors, complex_names=vectors)
            curr = _read(folder, f"{stem}_i.txt", vectors, complex_names=vectors)
            freq = volt["frequency"]
            if not np.array_equal(freq, curr["frequency"]):
                raise MeasureError(f"{stem}: the two injections were swept over other frequencies")
            with np.errstate(divide="raise", invalid="raise"):
                try:
                    tv = -volt["amp_side"] / volt["load_side"]
                    ti = -curr["amp_side"] / curr["load_side"]
                except FloatingPointError as error:
                    raise MeasureError(f"{stem}: a load-side value is 0 ({error})") from None
            try:
                loop_gain = measure.loop_gain_middlebrook(tv, ti)
                pm, ugf = measure.phase_margin(freq, loop_gain)
            except MeasureError as error:
                raise MeasureError(f"{stem}: {error}") from None
            lines.append(f"# fc {code}, qc {qcode}, cload {load}, {loop.upper()} loop: "
                         f"|T| {abs(loop_gain[0]):.4g} at {freq[0]:.4g} Hz, "
                         f"UGF {ugf / 1e6:.4g} MHz, PM {pm:.2f} deg")
            lines.append(f"pm_{loop}_deg = {pm:.6g}")
    return lines


def startup(folder):
    nodes = ["v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)"]
    rest = _read(folder, "startup_op.txt", [*nodes, "v(vcm)"])
    for name in rest:
        if len(rest[name]) != 1:
            raise MeasureError(f"startup_op.txt holds {len(rest[name])} rows, an operating point has 1")
    rest = {name: float(value[0]) for name, value in rest.items()}

    data = _read(folder, "startup_tran.txt", ["v(vdd)", *nodes])
    t = data["time"]
    vdd = data["v(vdd)"]
    final = t >= t[-1] - FINAL_WINDOW
    vdd_full = float(np.mean(vdd[final]))
    if np.max(np.abs(vdd[final] - vdd_full)) > FINAL_STEADY:
        raise MeasureError(f"v(vdd) still moves in the last {FINAL_WINDOW * 1e6:g} us: the ramp has not ended")
    t_vdd = crossing_time(t, vdd, VDD_FRACTION * vdd_full)

    settle, last = settle_time(t, node_signals(data), t_vdd)
    ends = {node: float(np.mean(data[node][final])) for node in nodes}
    state = {node: abs(ends[node] - rest[node]) for node in nodes}
    worst_state = max(state, key=state.get)
    cm = {
        "bp": abs(0.5 * (rest["v(bpp)"] + rest["v(bpn)"]) - rest["v(vcm)"]),
        "lp": abs(0.5 * (rest["v(lpp)"] + rest["v(lpn)"]) - rest["v(vcm)"]),
    }
    worst_cm = max(cm, key=cm.get)
    return [
        f"# vdd at {VDD_FRACTION:.0%} of {vdd_full:.4f} V at {t_vdd * 1e6:.3f} us",
        f"# last into the band: {last or 'none, all inside from then on'}",
        f"settle_us = {settle * 1e6:.6g}",
        f"# largest distance from the operating point: {worst_state}",
        f"state_err_mv = {state[worst_state] * 1e3:.6g}",
        f"# operating point: vcm {rest['v(vcm)']:.4f} V, largest CM distance at {worst_cm.upper()}",
        f"cm_err_mv = {cm[worst_cm] * 1e3:.6g}",
    ]


def wakeup(folder):
    lines, cases = [], {}
    for code in WAKE_CODES:
        rest = _read(folder, f"wakeup_op_fc{code}.txt", WAKE_NODES)
        t = rest["time"]
        final = t >= t[-1] - FINAL_WINDOW
        levels = {}
        for node in WAKE_NODES:
            levels[node] = float(np.mean(rest[node][final]))
            moving = float(np.max(np.abs(rest[node][final] - levels[node])))
            if moving > FINAL_STEADY:
                raise MeasureError(f"fc {code}: {node} still moves by {1e3 * moving:.3f} mV at the "
                                   f"end of the run with pd low, so it has no operating point")

        data = _read(folder, f"wakeup_fc{code}.txt", ["v(pd)", *WAKE_NODES])
        t, pd = data["time"], data["v(pd)"]
        high = float(pd[0])
        if high < 0.5 or float(pd[-1]) > 0.1 * high:
            raise MeasureError(f"fc {code}: pd runs from {high:.3f} V to {float(pd[-1]):.3f} V, "
                               "not from high to low")
        t_wake = falling_time(t, pd, 0.5 * high)
        signals = {node: data[node] for node in WAKE_NODES}
        wake, last = settle_to_levels(t, signals, levels, t_wake)
        cases[code] = wake
        lines.append(f"# fc {code}: pd falls at {t_wake * 1e6:.3f} us, every node within "
                     f"{1e3 * SETTLE_BAND:g} mV of its operating point {wake * 1e6:.3f} us later, "
                     f"last {last or 'none'}")
    worst = max(cases, key=cases.get)
    lines.append(f"# worst at fc {worst}")
    lines.append(f"wake_us = {cases[worst] * 1e6:.6g}")
    return lines


BENCHES = {"tunerange": tunerange, "mc": mc, "cmloop": cmloop, "startup": startup, "wakeup": wakeup}


def run_posts(module, benches, argv=None):
    """`python3 -m heiquad.MODULE BENCH`: print the bench's figures as `name = value` and notes as
    '#' lines, or nothing and exit 1."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m heiquad.{module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{module} {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = benches[bench](folder)
    except MeasureError as error:
        print(f"{module} {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run_posts("post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
