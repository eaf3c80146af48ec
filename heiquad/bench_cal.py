"""cal bench: the fp calibration's decisions at five codes around the trim's code."""

import numpy as np

from heiquad import bench_tune, cal, measure, sim, wrdata

PERIOD = 500e-9  # f_ref = 2.0 MHz
EDGE = 1e-9  # rise and fall of every logic level
FIRST = 0.5e-6  # first rising edge of inj
# One transient walks the codes upwards, as the logic steps fc with the clocks running. LP
# settles from rest before the first code's decisions and after each step of one code before
# the next ones (2Q/w0 is 1.3 us at Q = 8, so a step of one code is 0.3% of it after 10 periods).
SETTLE_FIRST = 16
SETTLE_STEP = 10
DECISION_PERIODS = 16
SPAN = 2  # codes either side of the trim's code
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
# gmin 1e-11: at ss_cold a latch resolving a nearly balanced input stopped one run on "timestep
# too small" with the default 1e-12. 1e-11 let it through, as reltol 1e-4 did at 1.5 times the
# CPU time, and moved no figure of the five codes at the three corners and the three dies by
# more than 0.03 mV.
TRAN = """.options klu reltol=1e-3 gmin=1e-11
.control
set numdgt=15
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


def clock_lines(vdd, stop):
    """alter lines that turn the bench's static levels into the calibration's clocks.

    The operating point is solved with every level low, as on the chip before the logic starts,
    and cal_en rises with the first edges of inj and az.
    """
    delay = FIRST - EDGE / 2
    lines = [f"alter @ven[pulse] = [ 0 {vdd} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {2 * stop:.6g} {4 * stop:.6g} ]"]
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


def schedule(codes):
    """(code, first settling period, first decision period) of each code, and the periods in all."""
    blocks, period = [], 0
    for index, code in enumerate(codes):
        settle = SETTLE_FIRST if index == 0 else SETTLE_STEP
        blocks.append((code, period, period + settle))
        period += settle + DECISION_PERIODS
    return blocks, period


def code_lines(vdd, blocks):
    """alter lines that step the fp code pins at the start of each code's first settling period."""
    lines = []
    for bit in range(7):
        points = [(0.0, vdd * ((blocks[0][0] >> bit) & 1))]
        for (before, _, _), (code, begin, _) in zip(blocks, blocks[1:]):
            when = FIRST + begin * PERIOD
            points += [(when - EDGE / 2, vdd * ((before >> bit) & 1)), (when + EDGE / 2, vdd * ((code >> bit) & 1))]
        pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"alter @vfc{bit}[pwl] = [ {pairs} ]")
    return "\n".join(lines)


def transient(folder, codes, qc, vdd):
    """Run the calibration's clocks over the codes in one transient; the wrdata file and the schedule."""
    blocks, periods = schedule(codes)
    stop = FIRST + periods * PERIOD + PERIOD / 8
    name = f"cal_fc{codes[0]}_to_{codes[-1]}"
    clocks = clock_lines(vdd, stop) + "\n" + code_lines(vdd, blocks)
    analysis = TRAN.format(clocks=clocks, injection=INJECTION, step=STEP, stop=f"{stop:.6g}", name=name)
    run_folder = folder / name
    sim.run(sim.filter_deck(f"Heiquad calibration clocks over fc = {codes[0]} to {codes[-1]}", analysis,
                            codes[0], qc), run_folder, name)
    return run_folder / f"{name}.txt", blocks


def read_run(path):
    return wrdata.read_wrdata(path, ["lp", "v(az)", "v(cmp_clk)", "v(cmp_q)", "iinj"])


def figures_of(data, vdd, use_cmp, first):
    """Decisions, LP amplitude and the worst skew of the decision periods from period `first` on."""
    t = data["time"]
    starts = FIRST + PERIOD * np.arange(first, first + DECISION_PERIODS)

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
    current_edges, settled = cal.injection_edges(t, data["iinj"], starts, PERIOD)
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


def fp_at(folder, code, qc):
    """fp by .ac with calibration off, as the code is used."""
    return bench_tune.response(folder, code, qc, f"fp_fc{code}", points=2000, start="1.7Meg", stop="2.4Meg")["fp_hz"]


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

    path, blocks = transient(folder, codes, qc, vdd)
    data = read_run(path)

    majorities, amplitudes, worst = [], [], None
    for code, _, first in blocks:
        found = figures_of(data, vdd, use_cmp, first)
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
              "so fp_cal_mhz is not printed")
        print(f"change_offset_codes = {SPAN + 1}")
        return
    print(f"change_code = {change}")
    print(f"change_offset_codes = {abs(change - center)}")

    fp = fp_at(folder, change, qc)
    print(f"fp_cal_mhz = {fp / 1e6:.5f}")
    print(f"fp_cal_err_pct = {100 * (fp / bench_tune.TARGET_HZ - 1):.4f}")


if __name__ == "__main__":
    sim.bench_main("cal", main)
