"""calloop bench: the calibrated filter finds its fp code from start to done, then fp by .ac at that code."""

import numpy as np

from heiquad import bench_tune, cal, measure, sim, wrdata

PERIOD = 500e-9  # f_ref = 2.0 MHz
CLOCK = PERIOD / 8  # the receiver's 16 MHz
EDGE = 1e-9
RESET_END = 100e-9
# The logic waits 320 clocks after reset before it takes start, which the logic's own bench
# checks. Here the filter is at its operating point from t = 0, so the clock runs at ten times
# its rate until the wait is over, and start is raised after it, as for a recalibration of a
# running filter: the time from start to done is the search's own.
FAST_UNTIL = 2.5e-6
START = 3.0e-6
# 139 periods when no bit ties, and room for two tied rounds of six decisions
SEARCH = 151 * PERIOD
# After done LP rings down with 2Q/w0 (1.1 to 1.4 us over the corners), so 12 us leave under
# 0.01% of its 30 mV; the tone is read over the next 8 periods.
TONE_DELAY = 12e-6
TONE_PERIODS = 8
STEP = "3n"  # as in the cal bench: the transient's phase error is a twentieth of a code at 3 ns
Q_DELAY = 50e-9
AMPLITUDE_BITS = 3  # LP's amplitude is read in the decisions of the last bits, near the final code

CODE_PINS = [f"code{bit}" for bit in range(6, -1, -1)]
INJECTION = "@n.xdut.xf.xci.xma.nsg13_lv_nmos[ids]"
NODES = ["lp", "bp", "v(c_az)", "v(c_inj)", "v(c_clk)", "v(cmp_q)", "v(c_en)", "v(start)", "v(done)",
         "v(fail)", "iinj"] + [f"v({pin})" for pin in CODE_PINS]

DUT = ("Xdut inp inn bpp bpn lpp lpn vcm iref code6 code5 code4 code3 code2 code1 code0 qc3 qc2 qc1 qc0 pd\n"
       "+ c_en c_inj c_injb c_az c_clk cmp_q clk rst_n start manual fc_in6 fc_in5 fc_in4 fc_in3 fc_in2\n"
       "+ fc_in1 fc_in0 done fail vdd 0 heiquad_cal")

# The receiver's side: its 16 MHz clock as events into the logic, its levels each through 1 kohm,
# and the filter's input quiet.
SOURCES = """Vsp srcp vcm dc 0
Vsn srcn vcm dc 0
Vxtalrate rate 0 pwl(0 1 {fast:.6g} 1 {fast_edge:.6g} 0)
Axtal rate clk xtal
.model xtal d_osc cntl_array=[0 1] freq_array=[16Meg 160Meg] duty_cycle=0.5 init_phase=180
Vrst crst 0 pwl(0 0 {reset:.6g} 0 {reset_edge:.6g} {{vdd}})
Rrst crst rst_n 1k
Vstart cstart 0 pwl(0 0 {start:.6g} 0 {start_edge:.6g} {{vdd}})
Rstart cstart start 1k
Vmanual cmanual 0 0
Rmanual cmanual manual 1k
Vfcin cfcin 0 0
Rfcin6 cfcin fc_in6 1k
Rfcin5 cfcin fc_in5 1k
Rfcin4 cfcin fc_in4 1k
Rfcin3 cfcin fc_in3 1k
Rfcin2 cfcin fc_in2 1k
Rfcin1 cfcin fc_in1 1k
Rfcin0 cfcin fc_in0 1k
.model hq_cal_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]"""

# reltol 1e-3 as in the cal bench. The default solver, since with KLU the operating point at
# ss_cold fails its gmin stepping and the run crawls from a transient one. ngspice lowers trtol
# from 7 to 1 for a deck with XSPICE devices, which costs a quarter more time points over the
# logic's edges; xtrtol keeps the cal bench's 7. Of 20 mismatch dies at ss_cold, two stopped on
# 'timestep too small' as a latch fired with gmin 1e-11 and one failed every operating point
# method: gmin 1e-10 and 1 Tohm from each node to ground let all three through.
TRAN = """.options reltol=1e-3 gmin=1e-10 rshunt=1e12
.control
set xtrtol=7
set numdgt=15
save lpp lpn bpp bpn c_az c_inj c_clk cmp_q c_en start done fail {pins} {injection}
tran {step} {stop} 0 {step}
let lp = v(lpp) - v(lpn)
let bp = v(bpp) - v(bpn)
let iinj = {injection}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {nodes}
.endc"""

VVP = sim.ROOT / "build" / "logic" / "hq_cal_cosim.vvp"


def transient(folder, qc, vdd):
    if not VVP.is_file():
        raise sim.SimError(f"{VVP} is missing: run make first")
    stop = START + SEARCH + TONE_DELAY + TONE_PERIODS * PERIOD
    sources = SOURCES.format(fast=FAST_UNTIL, fast_edge=FAST_UNTIL + EDGE, reset=RESET_END, reset_edge=RESET_END + EDGE, start=START,
                             start_edge=START + EDGE, vvp=VVP)
    name = "calloop"
    nodes = " ".join(NODES)
    analysis = TRAN.format(pins=" ".join(CODE_PINS), injection=INJECTION, step=STEP, stop=f"{stop:.6g}",
                           name=name, nodes=nodes)
    # the filter starts at the reset code, which is the typical one
    fc, _ = sim.typical_codes()
    deck = sim.filter_deck("Heiquad calibrated filter from start to done", analysis, fc, qc,
                           sources=sources, dut=DUT, includes=[sim.ROOT / "spice" / "heiquad_cal.spice"])
    sim.run(deck, folder / name, name)
    return wrdata.read_wrdata(folder / name / f"{name}.txt", NODES)


def figures_of(data, vdd):
    t = data["time"]
    half = vdd / 2

    # SEQUENCE
    start = cal.crossings(t, data["v(start)"], half, rising=True)
    done = cal.crossings(t, data["v(done)"], half, rising=True)
    enable = cal.crossings(t, data["v(c_en)"], half, rising=True)
    if len(start) != 1:
        raise measure.MeasureError(f"start rises {len(start)} times")
    if len(enable) != 1:
        raise measure.MeasureError(f"cal_en rises {len(enable)} times in one calibration")
    if len(done) > 1:
        raise measure.MeasureError(f"done rises {len(done)} times")
    if len(done) == 0:
        return {"done": 0, "start": float(start[0])}
    finish = float(done[0])
    disable = cal.crossings(t, data["v(c_en)"], half, rising=False)
    if len(disable) != 1 or not finish - 2 * CLOCK < disable[0] <= finish + CLOCK:
        raise measure.MeasureError(f"cal_en falls at {disable} s, done rises at {finish:.9g} s")

    # PERIODS
    # each period begins at the rising edge of inj; the last one is cut at 7T/8 by done, and the
    # latch fires in the decision periods only
    periods = cal.crossings(t, data["v(c_inj)"], half, rising=True)
    periods = periods[(periods > enable[0] - CLOCK) & (periods < finish)]
    openings = cal.crossings(t, data["v(c_az)"], half, rising=False)
    clocks = cal.crossings(t, data["v(c_clk)"], half, rising=True)
    clocks = clocks[(clocks > enable[0]) & (clocks < finish)]
    owner = np.searchsorted(periods, clocks) - 1
    if len(clocks) == 0 or (owner < 0).any() or len(set(owner)) != len(owner):
        raise measure.MeasureError(f"{len(clocks)} cmp_clk edges do not fall one a period in {len(periods)} periods")
    deciding = periods[owner]
    decisions = dict(zip(owner.tolist(), cal.q_decisions(t, data["v(cmp_q)"], clocks, vdd, Q_DELAY)))
    drops = cal.lp_drops(t, data["lp"], periods, PERIOD)
    codes = cal.codes_at(t, [data[f"v({pin})"] for pin in CODE_PINS], vdd, periods + PERIOD / 2)
    runs = cal.trials(codes)

    # SKEW
    current_edges, _ = cal.injection_edges(t, data["iinj"], periods, PERIOD)
    skews = [cal.skew(current_edges, openings, periods, PERIOD, 0.25),
             cal.skew(current_edges, clocks, deciding, PERIOD, 0.75)]

    # LP AMPLITUDE NEAR THE FINAL CODE
    amplitudes = []
    for code, first, count in runs[-AMPLITUDE_BITS:]:
        begin = periods[first + count - 4] if count >= 4 else periods[first]
        end = min(periods[first + count - 1] + PERIOD, finish)
        amplitudes.append((code, cal.amplitude(t, data["lp"], begin, end)))

    # FINAL CODE AND TONE
    final = cal.codes_at(t, [data[f"v({pin})"] for pin in CODE_PINS], vdd, [finish + 2 * CLOCK])[0]
    fail = cal.codes_at(t, [data["v(fail)"]], vdd, [finish + 2 * CLOCK])[0]
    tone_start = finish + TONE_DELAY
    tones = {node: cal.tone(t, data[node], tone_start, PERIOD, TONE_PERIODS) for node in ("bp", "lp")}
    after = t > finish + 2 * CLOCK
    idle = {node: float(np.ptp(data[node][after])) for node in ("v(c_inj)", "v(c_az)", "v(c_clk)", "v(c_en)")}

    return {
        "done": 1,
        "start": float(start[0]),
        "finish": finish,
        "enable": float(enable[0]),
        "code": int(final),
        "fail": int(fail),
        "runs": runs,
        "decisions": decisions,
        "drops": drops,
        "skew": max(skews, key=lambda s: abs(s[0])),
        "amplitudes": amplitudes,
        "tones": tones,
        "idle": idle,
        "periods": len(periods),
    }


def main():
    folder = sim.signoff_dir()
    vdd = float(sim.env_value("SIGNOFF_VDD"))
    _, qc = sim.typical_codes()

    trim = bench_tune.trim_fc(folder, qc)
    data = transient(folder, qc, vdd)
    found = figures_of(data, vdd)
    print(f"fc_code = {trim}")
    print(f"done = {found['done']}")
    if not found["done"]:
        print("* done never rose: no code, fp, time, skew or tone figure is printed")
        return

    for code, first, count in found["runs"]:
        ones = "".join(str(found["decisions"][i]) if i in found["decisions"] else "."
                       for i in range(first, first + count))
        drops = found["drops"][first:first + count]
        print(f"* fc {code:3d}: {count:2d} periods, cmp_q {ones}, LP's V(T/4) - V(3T/4) in the last four "
              f"{1e3 * np.mean(drops[-4:]):+.3f} mV")
    for node, swing in found["idle"].items():
        print(f"* after done {node} moves {1e3 * swing:.3f} mV")

    print(f"cal_code = {found['code']}")
    print(f"fail = {found['fail']}")
    print(f"code_offset_codes = {abs(found['code'] - trim)}")
    print(f"* {found['periods']} periods, {len(found['decisions'])} decisions, cal_en from {1e6 * found['enable']:.3f} us, done at "
          f"{1e6 * found['finish']:.3f} us")
    print(f"cal_time_us = {1e6 * (found['finish'] - found['start']):.3f}")
    skew, where = found["skew"]
    print(f"* largest skew {1e9 * skew:+.3f} ns in the period from {1e6 * where:.3f} us")
    print(f"skew_ns = {1e9 * abs(skew):.3f}")
    for code, amplitude in found["amplitudes"]:
        print(f"* LP at fc {code}: {1e3 * amplitude:.2f} mV")
        print(f"lp_amp_mv = {1e3 * amplitude:.3f}")
    print(f"* 2.0 MHz after done: BP {1e6 * found['tones']['bp']:.3f} uV, LP {1e6 * found['tones']['lp']:.3f} uV")
    print(f"tone_uv = {1e6 * max(found['tones'].values()):.3f}")

    fp = bench_tune.response(folder, found["code"], qc, f"fp_fc{found['code']}", points=2000,
                             start="1.7Meg", stop="2.4Meg")["fp_hz"]
    print(f"fp_cal_mhz = {fp / 1e6:.5f}")
    print(f"fp_cal_err_pct = {100 * (fp / bench_tune.TARGET_HZ - 1):.4f}")


if __name__ == "__main__":
    sim.bench_main("calloop", main)
