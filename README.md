# Heiquad

Heiquad is a fully differential 2.0 MHz, Q = 8 gm-C bandpass biquad for the low-IF channel filter
of a short-range receiver. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim and rppd, and runs
from 1.08 to 1.32 V over -20 to 85 C. The loop is the two-integrator loop of one lossless and one
lossy integrator ("Generation of Continuous-Time Two Integrator Loop OTA Filter Structures",
section V) with signal-node swing equalization: XG4 takes 7/8 of the input current back, so the
bandpass and lowpass nodes both peak near 0 dB instead of at Q. Pin pd switches the filter off,
and two calibration cells, an injection pair on BP (hq_calinj) and an auto-zeroed comparator on
LP (hq_cmp), let the calibration logic (hq_cal) find the fp code on the chip from the receiver's
16 MHz clock. heiquad_cal is the filter with hq_cal driving its code.

```
                          XG3 (0.8, crossed: damping)
                            +-----+
                            v     |
 inp/inn --> XGin (8) ----> BP (bpp/bpn, XC2, XCMB) ----> XG1 (8) ----> LP (lpp/lpn, XC1, XCML)
        \--> XG4 (7, crossed) --^  ^                                          |
                                   +---------- XG2 (8, crossed) <--------------+

 hq_bias: iref, fc6..fc0, qc3..qc0, pd -> vtail, vtq, vcasn, vcase, vload, vcm (pin), vcml
 XCI (hq_calinj): inj, injb, cal_en -> current into bpp or bpn
 XCMP (hq_cmp): lpp/lpn, az, cmp_clk, cal_en -> cmp_q

 heiquad_cal = heiquad + hq_cal:
   clk (16 MHz), rst_n, pd, start, manual, fc_in6..0, cmp_q
     -> hq_cal: divide by 8, SAR over fc, 6 decisions a bit
     -> fc6..0, cal_en, inj, injb, az, cmp_clk (to heiquad), done, fail
```

The numbers are unit fingers of one transconductor cell at one current density. Every code pin
is a static level (0 or vdd). The CM reference vcm is a pin, for the driving stage.

The datasheet (doc/datasheet.rst) gives the operating conditions, the ports, how the filter is
tuned, every row at the corners and crossings with the run that made it, power-down, the
calibration, the offsets and errors before and after tuning, the noise with and without XG4, the
model and the layout.

The typical codes are fc_typ = 32 (what the trim search finds at tt) and qc_typ = 7 (the middle of
the Q code, which centres Q over the corners and the crossings), in benches/codes.inc.

## Results

Every figure below is from one run of `signoff run signoff/heiquad.toml` inside `.ci/run` on a
clean clone of commit 9ff93aa (2026-12-25, started 04:00 UTC, 1123 s on 8 cores, 131.9
CPU-minutes). Its failing rows stand on signoff/pending, so the run ends in SIGNOFF OPEN, which
is not a sign-off. The five drawn cells are simulated from their Magic extraction, and hq_bias,
hq_ota_damp, hq_calinj and hq_cmp from their schematics. signoff labels such a mixed netlist
"schematic" in its table and values.csv. Every row is judged with the power-down switches and
both calibration cells in place (en = 0), under the datasheet's operating conditions (0.25 pF on
every output). The closed-loop rows run hq_cal in Icarus through d_cosim against the filter on
transistors, and the power-down rows with the clock running add hq_cal's synthesised gates on the
kit's standard cells.
The full per-corner values are in build/signoff/heiquad/spec/values.csv after a run.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| fp, tuned (MHz) | 1.94 to 2.06 | 2.000 (fc 32) | 2.005 (fc 45) | 1.998 (fc 22) | met |
| Q at qc_typ = 7, tuned | 6.5 to 9.5 | 8.27 | 7.05 | 8.47 | met |
| BP gain at fp (dB) | 0 +-2 | +0.26 | -1.13 | +0.51 | met |
| LP gain at fp (dB) | 0 +-2 | +0.38 | -1.02 | +0.63 | met |
| HD3, 80 mV peak at fp (dBc) | -35 or less | -57.6 | -62.2 | -56.2 | met |
| CM phase margin, LP (deg, 18 cases) | 55 or more | 70.3 and up over the three corners | | | met |
| CM phase margin, BP (deg, 18 cases) | 55 or more | 65.9 and up over the three corners | | | met |
| power at typical codes (uW) | 200 or less | 161.8 | | | met |
| 2.0 over 3.0 MHz, typical codes (dB) | 13 or more | 17.1 | | | met |
| 2.0 over 3.0 MHz, tuned (dB) | 13 or more | 17.1 | 15.6 | 17.3 | met |
| kick decay, typical codes | 0.1 or less | 0.0017 | 0.0014 | 0.0010 | met |
| start-up settling on a 10 us supply ramp, timed from vdd at 90% (us; a faster ramp settles later) | 20 or less | 3.4 | 4.7 | 3.1 | met |
| mismatch, 30 samples at ss_cold | Q 6 to 11, fp sigma 3% or less, decay 0.1 or less | | Q 6.93 to 7.82, sigma 0.98%, decay 0.0021 or less | | met |
| mismatch, node gains (project rows) | 0 +-2 dB | | BP -1.36 to +0.03, LP -1.23 to +0.13 | | met |
| peak margin at the HD3 peak (project row, mV) | 0 or more | 49.1 | 74.5 | 4.9 | met |
| peak margin, design target (project row, mV) | 30 or more | 49.1 | 74.5 | 4.9 | missed |
| peak margin over 10 mismatch dies (project row, mV) | 0 or more | | | -21.4 to -3.4 | missed |
| bias cells' margin, fc 0 and 127, qc 0 and 15 (mV) | 0 or more | 90.1 | 6.7 | 35.5 | met |
| Q DAC error (project row, %) | 5 or less | 4.09 | 4.34 | 4.05 | met |
| supply current in power-down, iref off, filter alone (nA) | 50 at tt, 1000 | 12.2 | 0.8 | 442 | met |
| wake-up to within 10 mV, fc 0 and 127 (us) | 20 or less | 10.3 | 11.2 | 9.4 | met |
| calibration: done, fail | 1, 0 | 1, 0 | 1, 0 | 1, 0 | met |
| calibration: final code against the trim's (codes) | 1 or less | 0 (fc 32) | 1 (fc 44) | 0 (fc 22) | met |
| calibration: fp at the final code (MHz) | 1.96 to 2.04 | 2.0004 | 1.9946 | 1.9977 | met |
| calibration: the same on 3 mismatch dies at ss_cold | as above | | done, no fail, on the trim's code, 1.9960 to 2.0010 MHz | | met |
| calibration time, start to done (us) | 100 or less | 69.56 | 69.56 (dies 69.56) | 69.56 | met |
| calibration: sampling skew (ns) | 3 or less | 0.152 | 0.161 (dies 0.172 or less) | 0.172 | met |
| calibration: LP amplitude, last three bits (mV) | 20 to 45 | 29.0 to 30.2 | 24.0 to 24.4 (dies 23.0 to 25.5) | 28.5 to 32.0 | met |
| 2.0 MHz tone after done, clk running (uV) | 20 or less | 1.10 | 0.17 | 1.47 | met |
| a bit decided wrongly half a code from its threshold (per thousand) | 1 or less | 0.0023 | 0.44 | < 0.00005 | met |
| hq_cal testbench failures (14 cases) | 0 | 0 | | | met |
| supply current in power-down, clk running into hq_cal (nA) | 50 at tt, 1000 | 20.3 | 1.7 | 880 | met |
| comparator offset, sigma of 20 dies (mV) | 0.6 or less | 0.39 | | | met |
| comparator's load on LP, clocked against en = 0 (fF) | 8 or less | 4.16 | 4.53 | 3.62 | met |
| g3's leftover at the end of az, fc 0, 45, 127 (mV) | 0.1 or less | 0 | 0.0002 | 0 | met |
| comparator tails' Vds - Vdsat, fc 0, 45, 127 (mV) | 0 or more | 279 | 38.6 | 537 | met |
| comparator reset switches' Vgs - Vth, fc 0, 45, 127 (mV) | 150 or more | 220 | 167 | 372 | met |
| comparator read instant before clk (ns) | 3 or less | 1.46 | 1.24 | 1.33 | met |
| output noise, 1 to 3 MHz (uV, stretch) | 300 or less | 342 | 293 | 377 | missed |
| fp at fc = 0 and 127 (MHz, stretch) | 1.4 or less, 2.8 or more | 1.390 and 2.804 | | | fc 127 met; fc 0 met on the extracted core, missed on the schematic (every cell from spice/), which the specification names |
| model fp against transistors (%) | 3 or less, 0.01 (project row) | 0.0014 | 0.0013 | 0.0016 | met |
| model Q against transistors (project row, %) | 5 or less | 0.024 | 0.015 | 0.033 | met |
| model fp (MHz), Q, BP and LP gain (dB) (project rows) | as fp, Q and gains | 2.000, 8.27, +0.26, +0.38 | 2.005, 7.05, -1.12, -1.02 | 1.998, 8.47, +0.51, +0.64 | met |

Slow, 85 C, 1.08 V and fast, -20 C, 1.32 V are run as governing cases (project rows): fp 2.002
MHz at fc 70, Q 6.75 and 23.5 mV of peak margin at the first, Q 9.43 at the second. The peak
margin is the least Vds - Vdsat of every signal-path device over the settled cycles of the HD3
run. The crossings outside CI are recorded in doc/crossings.rst (the filter's benches before the
modes were added, the closed loop with them), and the closed loop on 20 mismatch dies at ss_cold in
doc/records.rst (every die within one code of its trim code, fp 1.992 to 2.007 MHz).

Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

## Getting started

On a fresh clone, with the tools below installed, two commands set up and run the IP. The first
installs the Python packages, builds the layout and the model, and runs the filter's response
at tt with the typical codes on the extracted core. It prints fp, Q and the node gains and
writes the plot build/response_tt.png:

    make response

The second installs the same packages and passes the tests: pytest on the measurement code, the
rule measurement on the drawn cells, then `signoff run` on every configuration in signoff/
(19 minutes on 8 cores and 132 CPU-minutes in the CI run of the Results; pytest and the drawn
cells' runs go beside heiquad's and print after it). `.ci/run` calls it, prints the CPU time of
the whole run and fails above 180 CPU-minutes, so that a 2-core machine ends well inside two
hours:

    make check

## Design notes

- No PMOS cascodes: the tables left no band for them at 1.08 V, so the loads are long PMOS with
  W/L = 3 and the cells have no vcasp pin. The Q code takes up the node loss at BP.
- The input pair is 0.15 um long, the shortest that keeps the window open at ss_cold while the
  pair and its cascode still fit in one Vgs at ff_hot.
- Every node sits at one CM, so a cell's pair and cascode share the pair's Vgs. At ff_hot that
  leaves about 20 mV of room at the signal peak, which is shared out cell by cell. XG3 has no
  cascode (its gate and its drain chain are one net), XG4 takes its cascode gate from its own
  line vcase, 15 kohm below vcasn, and LP's CM reference vcml sits about 10 mV above vcm, which
  gives XG1 the room that XG2 has to spare.
- vcm is a pair finger's Vgs above a tail headroom of 0.243 of vdd. The headroom rises with the
  supply because the tails' gds closes a positive outer CM loop through XG1 and XG2.
- The Q DAC is built from 0.5 um PMOS fingers of the master line and feeds a vtq diode of 19 units
  matched to XG3's 4 units a side, so XG3's tail stays within 4.4% of its share over the code
  range.
- doc/failures.rst keeps the failures met on the way and doc/design_review.rst the review
  findings with the bench or row that covers each.

## Modes

- Power-down: with pd = 1 hq_bias holds iref at vss, clamps every NMOS gate line to vss and every
  PMOS gate line to vdd, pulls vcm to vss and opens a PMOS switch at the top of the CM divider.
  The static paths from vdd to vss are listed in spice/hq_bias.spice. hq_cal holds the fp code
  in always-on flip-flops, stops its clock at its input with a static AND, and cuts its search's
  supply with a thick-oxide PMOS header (spice/hq_cal_supply.spice), so the code survives pd and
  the whole IP stays within the power-down budget with the receiver's clock running.
- Calibration cells: hq_calinj sinks a quarter of a tail finger from bpp in the first half of
  each 500 ns period (inj) and from bpn in the second (injb), so LP carries about 30 mV. hq_cmp
  couples LP through 24 fF a side into a two-stage preamplifier that stores its offsets while az
  is high, and a StrongARM latch takes sign(V(3T/4) - V(T/4)) at cmp_clk's rising edge. The latch
  inputs are reset through transmission gates, so they settle at every corner. With cal_en = 0
  both draw only leakage and hq_cmp leaves its inputs' far side (g1) floating, as it floats for
  3T/4 of each period while the clocks run, so LP sees about 1.5 fF in use and within 5 fF of
  that in calibration.
- Calibration: hq_cal (rtl/hq_cal.sv, synthesisable SystemVerilog) divides the 16 MHz clock by
  8, sets fc to 64 and walks the seven bits from the MSB. Before each bit's decisions it waits
  for the filter to settle to a tenth of a code (20 periods at the MSB down to 7 at the LSB), then
  takes rounds of six decisions and keeps the bit on a majority of 1; a tied round is retried up
  to four times, and fail rises with done when a bit always ties or the code ends within 2 of an
  end. Without ties a calibration takes 139 periods, 69.5 us. The kit's clock-gating cell stops
  the search's clock between calibrations. Its Icarus testbench (benches/hq_cal_tb.sv) checks
  every target code, manual, reset, pd and start in the middle of a search, a stopped clock, the
  fail cases and the idle state, and `make` synthesises it with Yosys onto sg13g2_stdcell. The closed loop (calloop
  bench) runs heiquad_cal on transistors with hq_cal in Icarus through d_cosim. The datasheet's
  Calibration section has its timing and results.

## Layout

layout/core.py draws the core with gdstk: hq_ota (one layout for XGin, XG1 and XG2), hq_ota_eq,
hq_cmfb_lp, hq_cmfb_bp and hq_cint, with common-centroid input pairs, end dummies,
interdigitated tails and loads, substrate ties within LU.b and antiparallel MIM halves.
hq_ota_damp, hq_bias and the top stay schematics with estimated wire loads. Each drawn cell has
its own configuration (signoff/CELL.toml), which runs DRC and LVS and holds one row on the
extracted cell. tools/rules.py measures two of the kit's rules on every drawn GDS (`make rules`):
the largest distance from N+ outside a well to a substrate tie (LU.b, 20 um) and the least space
beside each class of wide line. Sizes, placement and matching are in the datasheet, and the
layouts in doc/layout_CELL.png.

## Model

model/hq_gm.va is the Verilog-A model of one transconductor cell (tanh Gm, excess-phase pole as an
internal RC node, output conductance and capacitance, input capacitance, its own output noise),
compiled by `make` with OpenVAF. The model bench (heiquad/bench_model.py) finds the tuned code on
the transistors, runs every cell alone in the filter's own bias there and fits the model's
parameters, then runs the model filter (the top with the cells replaced, the capacitor cells as
extracted) against the transistor filter. The CM amplifiers and the calibration cells, off in
normal operation, enter the model as their loads: the block run drives each one differentially
at the filter's pin voltages, and the model puts its input capacitance and conductance a side on
BP or LP. The aim was 1% on fp and 5% on Q; the project's own row holds fp to 0.01%. In the run
of the Results table (extracted core) it came to within 0.0016% on fp and 0.033% on Q at the three
corners. In the long records (`make
records`, doc/records.rst, before the modes were added) it is within 0.07% and 0.25% at
codes off the grid of the tuning maps, where the parameters are interpolated in code, its HD3 is
0.2 to 1.3 dB above the transistors' at 80 mV, and its output noise is within 0.4 uV of theirs.

signoff/heiquad.toml names build/va/hq_gm.osdi in `[spice] osdi`, and the command benches load
that same file into their own decks, since signoff hands a command bench no OSDI list. Every run
of a command bench fails on "unrecognized parameter", and a run of the model fails on "singular"
too. The transistor filter's runs are not held to "singular": their op prints "singular matrix"
for the rppd models' internal nodes before gmin stepping converges.

## Use

The layout (GDS in build/gds) and our rule measurement on it:

    make layout
    make rules

One bench at one corner while designing: `make sim BENCH=tune CORNER=ss_cold`. The long records
outside CI (tuning maps, distortion sweeps, noise shares and the calibration's decisions at five
codes, doc/records.rst), the closed loop on 20 mismatch dies at ss_cold and at the crossings, and
the datasheet's curves from the last signoff run:

    make records
    make cal_dies
    make crossings_cal
    make plots

hq_cal's gate count on sg13g2_stdcell, and its gates typed out as a SPICE subcircuit for the
power-down bench:

    make synth gates

## Tools

The project needs `signoff` (the sign-off command), ngspice with OSDI and XSPICE's d_cosim,
OpenVAF (`openvaf`, which `make` runs on the model), Icarus Verilog 13 or later first on PATH
(`iverilog` and `vvp`; version 12 compiles the kit's clock-gating cell into a latch that never
passes the clock), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk (`make setup`, which `make check` and `make response` call, installs
the Python packages). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failure is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the top heiquad and the calibrated top heiquad_cal |
| rtl/ | the calibration logic hq_cal (SystemVerilog) |
| layout/ | the gdstk script of the drawn core |
| benches/ | ngspice decks, the bench environment (dut.inc), the typical codes (codes.inc), hq_cal's Icarus testbench and its d_cosim wrapper |
| model/ | the Verilog-A model of a transconductor cell |
| heiquad/ | measurement, trim search, block runs, the model filter and command benches (Python) |
| tools/ | gm/ID tables, the split top for cmloop, hq_cal's gates typed out as SPICE, plots, crossings, long records, rule measurement |
| signoff/ | the filter's configuration, one analog configuration a drawn cell, the locked limits and the pending list |
| tests/ | pytest, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | the datasheet, design failures, the design review table, crossings and long records, plots |
