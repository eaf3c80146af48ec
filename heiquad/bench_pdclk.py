"""pdclk bench: the supply current in power-down with the receiver's 16 MHz clock running into hq_cal.

The analog's current comes from the closed-loop deck (the filter on transistors, hq_cal in Icarus
through d_cosim), the logic's from hq_cal's synthesised netlist on the kit's standard cells with a
supply of its own, the search's part behind its header switch; the two are added.
"""

import numpy as np

from heiquad import bench_calloop, measure, sim, wrdata

CLOCK = 62.5e-9  # the receiver's 16 MHz
RESET_END = 100e-9
# The filter's floating inner nets charge slowly from leakage (the pdcurrent bench reads after
# 40 us); nothing switches in it, so 500 ns steps do. The clock's events reach only the logic and
# add no time points (204 over the 50 us).
ANALOG_STOP = 50e-6
ANALOG_FROM = 40e-6
# The logic's nets are all driven, so it settles at once; its current is read over 16 clocks. The
# search's supply behind the open header is held by leakage alone and would take far longer than
# the run to settle from a transient start, so pd is high from the operating point, which is then
# its settled level, and the run fails when vdd_search still moves over the window.
SETTLED_MV = 1.0
LOGIC_STOP = 2e-6
LOGIC_FROM = 1e-6
LOGIC_STEP = "10n"
EDGE = 0.3e-9  # the clock driver's edges, as the logic's output bridges make theirs

# The receiver's side in power-down: its clock as events into the logic, reset released at
# 100 ns, every other input low through 1 kohm. The clock idles at 1 Hz until 1 us and then runs
# at 16 MHz: its events during the transient operating point at ss_cold took 595 s against 26 s,
# and the current read from 40 us moved by 0.5% (0.841 against 0.837 nA).
CLOCK_FROM = 1e-6
ANALOG_SOURCES = """Vsp srcp vcm dc 0
Vsn srcn vcm dc 0
Vxtalrate rate 0 pwl(0 0 {clock_from:.6g} 0 {clock_edge:.6g} 1)
Axtal rate clk xtal
.model xtal d_osc cntl_array=[0 1] freq_array=[1 16Meg] duty_cycle=0.5 init_phase=180
Vrst crst 0 pwl(0 0 {reset:.6g} 0 {reset_edge:.6g} {{vdd}})
Rrst crst rst_n 1k
Vlow clow 0 0
Rstart clow start 1k
Rmanual clow manual 1k
Rfcin6 clow fc_in6 1k
Rfcin5 clow fc_in5 1k
Rfcin4 clow fc_in4 1k
Rfcin3 clow fc_in3 1k
Rfcin2 clow fc_in2 1k
Rfcin1 clow fc_in1 1k
Rfcin0 clow fc_in0 1k
.model hq_cal_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]"""

# pd high and the reference current off, as the receiver switches its bias generator with pd.
# The default solver: with KLU the operating point in pd fails its gmin and source stepping.
ANALOG_RUN = """.control
let level = @vsup[dc]
alter vpd dc = $&level
alter iref dc = 0
save i(vsup)
tran 500n {stop:.6g}
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt idd
.endc"""

LOGIC_DECK = """hq_cal on the kit's standard cells in power-down with its clock running
.include {header}
.include {gates}
.include {supply}

* SUPPLY
* the logic's own, so that its current is read apart from the filter's
Vlogic vlogic 0 {{vdd}}
Rlogic vlogic vdd_logic 1

* RECEIVER
* 16 MHz with 0.3 ns edges through 1 kohm; pd high and reset released at 100 ns through 1 kohm;
* start, manual, fc_in and cmp low
Vclk cclk 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})
Rclk cclk clk 1k
Vpd cpd 0 {{vdd}}
Rpd cpd pd 1k
Vrst crst 0 pwl(0 0 {reset:.6g} 0 {reset_edge:.6g} {{vdd}})
Rrst crst rst_n 1k

* FILTER'S SIDE
* the calibration lines' wire loads of heiquad_cal, and the code pins' gate and wire loads
Xlogic clk rst_n pd 0 0 0 0 0 0 0 0 0 0 fc6 fc5 fc4 fc3 fc2 fc1 fc0 inj injb az cmp_clk en done fail
+ vdd_search vdd_logic 0 hq_cal_gates
Xsupply pd vdd_search vdd_logic 0 hq_cal_supply
Cinj inj 0 15f
Cinjb injb 0 15f
Caz az 0 15f
Ccmp cmp_clk 0 15f
Cen en 0 15f
Cfc6 fc6 0 15f
Cfc5 fc5 0 15f
Cfc4 fc4 0 15f
Cfc3 fc3 0 15f
Cfc2 fc2 0 15f
Cfc1 fc1 0 15f
Cfc0 fc0 0 15f

.control
save i(vlogic) i(vclk) vdd_search
tran {step} {stop:.6g}
let idd = -i(vlogic)
let iclk = -i(vclk)
let vsearch = v(vdd_search)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt idd iclk vsearch
.endc
.end
"""

GATES = sim.ROOT / "build" / "logic" / "hq_cal_gates.spice"
SUPPLY = sim.ROOT / "spice" / "hq_cal_supply.spice"


def analog_current(folder):
    if not bench_calloop.VVP.is_file():
        raise sim.SimError(f"{bench_calloop.VVP} is missing: run make first")
    name = "pdclk_analog"
    sources = ANALOG_SOURCES.format(clock_from=CLOCK_FROM, clock_edge=CLOCK_FROM + EDGE, reset=RESET_END,
                                    reset_edge=RESET_END + EDGE, vvp=bench_calloop.VVP)
    fc, qc = sim.typical_codes()
    deck = sim.filter_deck("Heiquad calibrated filter in power-down with clk running", ANALOG_RUN.format(stop=ANALOG_STOP, name=name),
                           fc, qc, sources=sources, dut=bench_calloop.DUT,
                           includes=[sim.ROOT / "spice" / "heiquad_cal.spice"])
    sim.run(deck, folder / name, name)
    data = wrdata.read_wrdata(folder / name / f"{name}.txt", ["idd"])
    return measure.window_average(data["time"], data["idd"], ANALOG_FROM, ANALOG_STOP)


def logic_current(folder):
    if not GATES.is_file():
        raise sim.SimError(f"{GATES} is missing: run make first")
    name = "pdclk_logic"
    deck = LOGIC_DECK.format(header=sim.env_path("SIGNOFF_HEADER"), gates=GATES, supply=SUPPLY, edge=EDGE,
                             high=CLOCK / 2 - EDGE, period=CLOCK, reset=RESET_END,
                             reset_edge=RESET_END + EDGE, step=LOGIC_STEP, stop=LOGIC_STOP, name=name)
    sim.run(deck, folder / name, name)
    data = wrdata.read_wrdata(folder / name / f"{name}.txt", ["idd", "iclk", "vsearch"])
    supply = measure.window_average(data["time"], data["idd"], LOGIC_FROM, LOGIC_STOP)
    driver = measure.window_average(data["time"], data["iclk"], LOGIC_FROM, LOGIC_STOP)

    search, drift = search_supply(data["time"], data["vsearch"], LOGIC_FROM, LOGIC_STOP)
    return supply, driver, search, data["vsearch"][0], drift


def search_supply(time, level, t0, t1):
    """vdd_search's mean over the window and its change across it in mV; a level still moving fails."""
    search = measure.window_average(time, level, t0, t1)
    start, end = np.interp([t0, t1], time, level)
    drift = 1e3 * (end - start)
    if not abs(drift) < SETTLED_MV:
        raise measure.MeasureError(f"vdd_search moved {drift:.3f} mV over the window, so the logic's "
                                   f"current is not settled")
    return search, drift


def main():
    folder = sim.signoff_dir()
    analog = analog_current(folder)
    logic, driver, search, search_op, drift = logic_current(folder)
    print(f"* the clock driver's own current into clk: {1e9 * driver:.3f} nA (the receiver's, not counted)")
    print(f"* vdd_search: {1e3 * search_op:.3f} mV at the operating point, moving {drift:.4f} mV over the window")
    print(f"vdd_search_mv = {1e3 * search:.3f}")
    print(f"idd_analog_na = {1e9 * analog:.3f}")
    print(f"idd_logic_na = {1e9 * logic:.3f}")
    print(f"idd_total_na = {1e9 * (analog + logic):.3f}")


if __name__ == "__main__":
    sim.bench_main("pdclk", main)
