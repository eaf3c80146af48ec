"""cal bench: the fp calibration's decisions at five codes around the trim's code."""

import concurrent.futures

import numpy as np

from heiquad import bench_tune, cal, measure, sim, wrdata

PERIOD = 500e-9  # f_ref = 2.0 MHz
EDGE = 1e-9  # rise and fall of every logic level
FIRST = 0.5e-6  # first rising edge of inj
# the logic's wait (9 tau). 12 periods were tried: on one ss_cold die the decisions at the trim's
# code still changed about 12.5 us after the clocks started, as they did with 24.
SETTLE_PERIODS = 24
DECISION_PERIODS = 16
SPAN = 2  # codes either side of the trim's code
JOBS = 5  # one ngspice run a code
# The transient's own phase error moves the decision by about 0.1% of fp at a 5 ns step and
# falls with the step squared, so at 3 ns it is about 0.04%, a twentieth of a code. Against 2 ns
# it moved the mean V(T/4) - V(3T/4) by 0.24 mV at fc 32 and 33 (tt), where one code is 6.9 mV.
STEP = "3n"
Q_DELAY = 50e-9  # cmp_q is read this long after cmp_clk rises, before it falls

# high time of each level from the start of a period: (start, stop) in periods
TIMING = {
    "vinj": (0.0, 0.5),
    "vinjb": (0.5, 1.0),
    "vaz": (0.0, 0.25),
    "vclk": (0.75, 0.875),
}

INJECTION = "@n.xdut.xci.xma.nsg13_lv_nmos[ids]"

# numdgt: the latch's picosecond steps print as equal times at wrdata's default precision.
# KLU and reltol 1e-3 in place of the project's 1e-4: at fc 32 and 33 (tt, 3 ns steps) the mean
# V(T/4) - V(3T/4) moved by 0.01 mV and the transient took 0.7 of the time.
TRAN = """.options klu reltol=1e-3
.control
set numdgt=15
alter ven dc = {vdd}
{clocks}
save lpp lpn az cmp_clk cmp_q {injection}
tran {step} {stop} 0 {step}
let lp = v(lpp) - v(lpn)
let iinj = {injection}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt lp v(az) v(cmp_clk) v(cmp_q) iinj
.endc"""


def supply():
    return float(sim.env_value("SIGNOFF_VDD"))


def clock_lines(vdd):
    """alter lines that turn the bench's static levels into the calibration's clocks."""
    lines = []
    for source, (rise, fall) in TIMING.items():
        delay = FIRST + rise * PERIOD - EDGE / 2
        width = (fall - rise) * PERIOD - EDGE
        lines.append(f"alter @{source}[pulse] = [ 0 {vdd} {delay:.6g} {EDGE:.3g} {EDGE:.3g} "
                     f"{width:.6g} {PERIOD:.6g} ]")
    return "\n".join(lines)


def cmp_has_devices():
    """True once the comparator cell as simulated holds devices."""
    cells = sim._subcircuits(sim.cell_netlists())
    if "hq_cmp" not in cells:
        raise sim.SimError("no subcircuit hq_cmp in the netlist")
    return bool(cells["hq_cmp"])


# ---------------------------------------------------------------- TRANSIENT


def transient(folder, code, qc, vdd):
    """Run the calibration's clocks at one code; the wrdata file of the run."""
    stop = FIRST + (SETTLE_PERIODS + DECISION_PERIODS) * PERIOD + PERIOD / 8
    name = f"cal_fc{code}"
    analysis = TRAN.format(vdd=vdd, clocks=clock_lines(vdd), injection=INJECTION, step=STEP,
                           stop=f"{stop:.6g}", name=name)
    run_folder = folder / name
    sim.run(sim.filter_deck(f"Heiquad calibration clocks at fc = {code}", analysis, code, qc),
            run_folder, name)
    return run_folder / f"{name}.txt"


def figures_of(path, vdd, use_cmp):
    """Decisions, LP amplitude and the worst skew of one transient."""
    data = wrdata.read_wrdata(path, ["lp", "v(az)", "v(cmp_clk)", "v(cmp_q)", "iinj"])
    t = data["time"]
    starts = FIRST + PERIOD * np.arange(SETTLE_PERIODS, SETTLE_PERIODS + DECISION_PERIODS)

    from_lp = cal.lp_decisions(t, data["lp"], starts, PERIOD)
    drop = float(np.mean(cal.lp_drops(t, data["lp"], starts, PERIOD)))
    clock_edges = cal.crossings(t, data["v(cmp_clk)"], vdd / 2, rising=True)
    if use_cmp:
        in_window = clock_edges[(clock_edges > starts[0]) & (clock_edges < starts[-1] + PERIOD)]
        if len(in_window) != DECISION_PERIODS:
            raise measure.MeasureError(f"{len(in_window)} cmp_clk edges in the decision window")
        decisions = cal.q_decisions(t, data["v(cmp_q)"], in_window, vdd, Q_DELAY)
    else:
        decisions = from_lp

    # half the settled current of the first half period
    current = data["iinj"]
    halves = np.zeros_like(t, dtype=bool)
    for start in starts:
        halves |= (t > start + PERIOD / 8) & (t < start + 3 * PERIOD / 8)
    settled = float(np.median(current[halves]))
    if not settled > 0:
        raise measure.MeasureError(f"the injection carries {settled:.3g} A in its first half period")
    current_edges = cal.crossings(t, current, settled / 2, rising=True)
    opening = cal.crossings(t, data["v(az)"], vdd / 2, rising=False)
    skews = [cal.skew(current_edges, opening, starts, PERIOD, 0.25),
             cal.skew(current_edges, clock_edges, starts, PERIOD, 0.75)]

    return {
        "decisions": decisions,
        "from_lp": from_lp,
        "drop": drop,
        "amplitude": cal.amplitude(t, data["lp"], starts[0], starts[-1] + PERIOD),
        "current": settled,
        "skew": max(skews, key=lambda s: abs(s[0])),
    }


# ---------------------------------------------------------------- AC


def fp_at(folder, code, qc, vdd, enabled):
    """fp by .ac, with calibration off or in the state it decides in (inj = 1, az = 1)."""
    levels = ""
    if enabled:
        levels = "\n".join(f"alter {source} dc = {vdd}" for source in ("ven", "vinj", "vaz"))
    name = f"fp_fc{code}_en{int(enabled)}"
    return bench_tune.response(folder, code, qc, name, points=2000, start="1.7Meg", stop="2.4Meg",
                               levels=levels)["fp_hz"]


def main():
    folder = sim.signoff_dir()
    vdd = supply()
    _, qc = sim.typical_codes()
    use_cmp = cmp_has_devices()
    if not use_cmp:
        print("* hq_cmp holds no devices: decisions from LP's waveform, sign of V(T/4) - V(3T/4)")

    center = bench_tune.trim_fc(folder, qc)
    codes = list(range(center - SPAN, center + SPAN + 1))
    if codes[0] < 0 or codes[-1] > 127:
        raise sim.SimError(f"codes {codes[0]} to {codes[-1]} leave the fp code's range")

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        paths = list(pool.map(lambda code: transient(folder, code, qc, vdd), codes))

    majorities, amplitudes, worst = [], [], None
    for code, path in zip(codes, paths):
        found = figures_of(path, vdd, use_cmp)
        vote = cal.majority(found["decisions"])
        majorities.append(vote)
        amplitudes.append(found["amplitude"])
        skew, start = found["skew"]
        if worst is None or abs(skew) > abs(worst[0]):
            worst = (skew, start, code)
        ones = "".join(str(d) for d in found["decisions"])
        lp_ones = "".join(str(d) for d in found["from_lp"])
        print(f"* fc {code}: decisions {ones} (LP's samples {lp_ones}, mean V(T/4) - V(3T/4) "
              f"{1e3 * found['drop']:+.3f} mV), majority {vote}, "
              f"LP {1e3 * found['amplitude']:.2f} mV, injection {1e9 * found['current']:.1f} nA, "
              f"skew {1e9 * skew:+.2f} ns")

    change, wrong = cal.change_code(codes, majorities)
    print(f"fc_code = {center}")
    print(f"wrong_decisions = {wrong}")
    for amplitude in amplitudes:
        print(f"lp_amp_mv = {1e3 * amplitude:.3f}")
    print(f"* largest skew {1e9 * worst[0]:+.3f} ns at fc {worst[2]}, period from {1e6 * worst[1]:.3f} us")
    print(f"skew_ns = {1e9 * abs(worst[0]):.3f}")
    if change is None:
        print(f"* no code from {codes[0]} to {codes[-1]} has a majority of 0: no change code, "
              "so fp_cal_mhz and fp_shift_pct are not printed")
        print(f"change_offset_codes = {SPAN + 1}")
        return
    print(f"change_code = {change}")
    print(f"change_offset_codes = {abs(change - center)}")

    fp_off = fp_at(folder, change, qc, vdd, enabled=False)
    fp_on = fp_at(folder, change, qc, vdd, enabled=True)
    print(f"fp_cal_mhz = {fp_off / 1e6:.5f}")
    print(f"fp_cal_err_pct = {100 * (fp_off / bench_tune.TARGET_HZ - 1):.4f}")
    print(f"* fp with calibration on {fp_on / 1e6:.5f} MHz")
    print(f"fp_shift_pct = {100 * abs(fp_on / fp_off - 1):.4f}")


if __name__ == "__main__":
    sim.bench_main("cal", main)
