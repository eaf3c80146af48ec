Heiquad datasheet
=================

Heiquad is a fully differential gm-C bandpass biquad with fp = 2.0 MHz and Q = 8, the low-IF
channel filter of a short-range receiver. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim
and rppd, and runs from 1.08 to 1.32 V over -20 to 85 C. The loop is the two-integrator loop of
one lossless and one lossy integrator ("Generation of Continuous-Time Two Integrator Loop OTA
Filter Structures", section V) with signal-node swing equalization. An extra integrating path XG4
(K4 = m K2, m = 7/8) takes 7/8 of the input current back, so the bandpass and lowpass nodes both
peak near 0 dB instead of at Q (18 dB). No cell then sees more than the input's swing, which is
what the 1.08 V supply leaves room for.

::

                          XG3 (0.8, crossed: damping)
                            +-----+
                            v     |
 inp/inn --> XGin (8) ----> BP (bpp/bpn, XC2, XCMB) ----> XG1 (8) ----> LP (lpp/lpn, XC1, XCML)
        \--> XG4 (7, crossed) --^  ^                                          |
                                   +---------- XG2 (8, crossed) <--------------+

 hq_bias: iref, fc6..fc0, qc3..qc0 -> vtail, vtq, vcasn, vcase, vload, vcm (pin), vcml

The numbers are unit fingers of one transconductor cell at one current density, so the node
gains (Gm - Gm4)/Gm3 hold over the corners. Each node has its own CM amplifier (XCMB, XCML) and
its own capacitor cell (XC2, XC1, 3.8 pF differential at tt).

Operating conditions
--------------------

=================================== ====== ====== ====== ======
condition                           min    typ    max    unit
=================================== ====== ====== ====== ======
vdd                                 1.08   1.2    1.32   V
temperature                         -20    27     85     C
iref, into the pin                         10            uA
load on each output, to ground      0.25   0.25   0.25   pF
source resistance, each input side         500           ohm
input CM, from vcm                  -100          +17    mV
code pins, static                   0             vdd    V
=================================== ====== ====== ====== ======

Every figure below is taken under these conditions: the driver's two 500 ohm halves return to the
vcm pin, every output carries 0.25 pF, iref comes from vdd and the code pins are driven through
1 kohm. The CM loops are also judged with no load; every other row is stated for 0.25 pF on every
output, and not all of them hold with less. A lighter load raises fp, so the trim picks a lower
code, where Q is higher (Offsets and errors before and after tuning): with no load, Q exceeds 9.5
at fast, -20 C, 1.32 V (a run outside the list below).

Ports
-----

========== ========= ======= ============================================================
pin        direction domain  function
========== ========= ======= ============================================================
inp, inn   in        analog  differential input, DC at vcm
bpp, bpn   out       analog  bandpass node, about 0 dB at fp
lpp, lpn   out       analog  lowpass node, about 0 dB at fp
vcm        out       analog  CM reference for the driving stage
iref       in        analog  10 uA reference current
fc6..fc0   in        static  fp code, master current (29 + fc)/64 of iref
qc3..qc0   in        static  Q code, XG3's tail 0.5 (12 + qc)/19 of a tail finger
pd         in        static  power-down, 1 = off (iref off with it); codes are held outside
cal_en     in        logic   calibration cells on (1) or off and loading as in normal use
inj, injb  in        logic   injection into bpp (inj) or bpn (injb), f_ref = 2.0 MHz
az         in        logic   comparator's zeroing, closed while high (opens at T/4)
cmp_clk    in        logic   comparator's latch, fires on the rising edge (3T/4)
cmp_q      out       logic   1 when LP fell between the zeroing and the latch (fp low)
vdd, vss   supply            1.08 to 1.32 V
========== ========= ======= ============================================================

The logic pins are driven to 0 or vdd from one bank of flip-flops of the 16 MHz clock, through
about 1 kohm, and cmp_q drives one flip-flop input. In normal operation pd, cal_en, inj, injb, az
and cmp_clk are all low.

Tuning
------

fp is set by the 7-bit code fc, which scales every bias line of the filter. The trim search is a
successive approximation on fc (at most 8 .ac runs): it finds the largest code whose fp lies at
or below 2.0 MHz and then takes the nearer of it and the next code. Q is set by the 4-bit code qc,
which is not trimmed: qc = 7, the middle of the code, is used at every corner and centres Q over
the corners and the crossings. The typical codes fc_typ = 32 and qc_typ = 7 are in
``benches/codes.inc``.

============ ========= ============ =========================================
corner       found fc  fp (MHz)     run
============ ========= ============ =========================================
tt           32        2.0009       signoff run (1)
ss_cold      44        1.9950       signoff run (1)
ff_hot       22        1.9985       signoff run (1)
ss_hot_low   70        2.0025       signoff run (1), row fp_tuned_ss_hot
ff_cold_high 10        2.0061       signoff run (1), row q_ff_cold
ff_hot_low   24        2.0030       crossings (2)
tt_bcs       17        2.0087       crossings (2)
tt_wcs       55        1.9999       crossings (2)
============ ========= ============ =========================================

Near 2.0 MHz one code step moves fp by 0.4% (ss_hot_low, fc 70) to 1.3% (ff_cold_high, fc 10),
so the trim leaves fp within 0.65% of 2.0 MHz, and every search ends at least 10 codes from
either end. The tuning map (``doc/tuning_map.png``, record (3)) shows fp over every fc and Q over
every qc at each point.

.. image:: tuning_map.png

Runs
----

Each figure names the run that made it and what was simulated:

1. ``signoff run signoff/heiquad.toml``, started 2026-12-24 04:01 UTC on the sources of commit
   886e415. Extracted core: the five drawn cells from their Magic extraction, hq_bias and
   hq_ota_damp from their schematics (signoff's table calls such a netlist "schematic").
   Model rows: the Verilog-A model filter with parameters from block runs in the same run.
2. ``make crossings``, started 2026-12-24 01:34 UTC, extracted core as in (1), recorded in
   ``doc/crossings.rst``.
3. ``make records``, started 2026-12-24 03:54 UTC (maps, sweeps) and 04:03 UTC (noise), model
   with block-run parameters and transistor checks, recorded in ``doc/records.rst``.
4. ``signoff run signoff/CELL.toml`` for each drawn cell, 2026-12-24 04:24 UTC, extracted cell.
5. ``signoff run signoff/heiquad.toml`` inside ``.ci/run`` on a clean clone of commit b0974a5,
   started 2026-12-24 18:19 UTC, with the power-down switches and both calibration cells in the top (hq_bias,
   hq_ota_damp, hq_calinj and hq_cmp as schematics, the five drawn cells extracted). The tables
   of this datasheet from Performance to Layout are from run (1), before the modes were added.
   Run (5) moved them by little: fp, tuned, 1.993 to 2.000 MHz, Q 7.04 to 8.45, the node gains
   -1.12 to +0.62 dB, HD3 -56.2 dBc or less, CM phase margin 65.9 deg or more, power 161.8 uW,
   and the mismatch run's Q 7.02 to 7.73 with fp sigma 0.92%. The stretch row tune_high fell
   from 2.804 to 2.797 MHz, and the model's fp and Q errors rose from 0.0016% and 0.031% to
   0.27%, both from hq_cmp's load on LP and the model leaving the cells out.
6. ``signoff run signoff/heiquad.toml`` inside ``.ci/run`` on a clean clone of commit 14b4453,
   started 2026-12-24 23:18 UTC, cells as in (5) with the repaired comparator and the model
   carrying the calibration cells' loads. The README's Results table and the calibration tables
   are from this run. Against run (5): fp, tuned, 1.998 to 2.005 MHz, Q 7.05 to 8.47, the node
   gains -1.13 to +0.63 dB, HD3 -56.2 dBc or less, tune_high back at 2.804 MHz, and the model's
   fp and Q errors back at 0.0016% and 0.033% or less.
7. ``signoff run signoff/heiquad.toml`` inside ``.ci/run`` on a clean clone of commit 9ff93aa,
   started 2026-12-25 04:00 UTC, cells as in (6), with hq_cal closing the loop (calloop), its
   decision noise (calnoise), its power-down with the clock running (pdclk) and its testbench
   (logic). The README's Results table and the Calibration section are from this run.

Performance
-----------

E marks the extracted core, M the model. Crossings are those of (2) unless a project row runs
them in (1).

=================================== ============ ======= ======= ======= ============== ====== ====
row                                 limit        tt      ss_cold ff_hot  crossings      source run
=================================== ============ ======= ======= ======= ============== ====== ====
fp, tuned (MHz)                     1.94 to 2.06 2.001   1.995   1.999   2.000 to 2.009 E      1, 2
Q at qc = 7, tuned                  6.5 to 9.5   8.27    7.08    8.47    6.75 to 9.43   E      1, 2
BP gain at fp (dB)                  0 +-2        +0.26   -1.09   +0.51   -1.35 to +1.33 E      1, 2
LP gain at fp (dB)                  0 +-2        +0.38   -0.98   +0.64   -1.24 to +1.46 E      1, 2
HD3, 80 mV peak at fp (dBc)         -35 or less  -57.6   -62.0   -56.2   -52.4 or less  E      1, 2
CM phase margin, LP, 18 cases (deg) 55 or more   73.0    77.5    70.3    69.0 or more   E      1, 2
CM phase margin, BP, 18 cases (deg) 55 or more   69.1    75.6    66.0    64.4 or more   E      1, 2
power, typical codes (uW)           200 or less  161.8                                  E      1
2.0 over 3.0 MHz, typical codes, dB 13 or more   17.1                                   E      1
2.0 over 3.0 MHz, tuned (dB)        13 or more   17.1    15.7    17.3                   E      1
kick decay, typical codes           0.1 or less  0.0017  0.0014  0.0010                 E      1
start-up settling (us) [#ramp]_     20 or less   3.4     4.7     3.1                    E      1
peak margin at the HD3 peak (mV)    0 or more    49.1    75.2    4.9     6.6 or more    E      1, 2
bias cells' margin (mV)             0 or more    90.2    6.6     35.5    9.96 or more   E      1, 2
Q DAC error (%)                     5 or less    4.09    4.34    4.05    4.48 or less   E      1, 2
output noise, 1 to 3 MHz, stretch   300 uV       342     293     377     336 to 370     E      1, 2
fp at fc 0, stretch (MHz) [#fc0]_   1.4 or less  1.390                                  E      1
fp at fc 127, stretch (MHz)         2.8 or more  2.804                                  E      1
model fp against transistors (%)    3 or less    0.0015  0.0013  0.0016                 M      1
model Q against transistors (%)     5 or less    0.023   0.014   0.031                  M      1
model fp (MHz)                      1.94 to 2.06 2.001   1.995   1.998                  M      1
model Q                             6.5 to 9.5   8.27    7.08    8.47                   M      1
model BP gain (dB)                  0 +-2        +0.26   -1.09   +0.52                  M      1
model LP gain (dB)                  0 +-2        +0.38   -0.98   +0.64                  M      1
=================================== ============ ======= ======= ======= ============== ====== ====

.. [#ramp] On a 10 us ramp of vdd, iref and the code pins from 0, timed from vdd at 90%; a faster
   ramp settles later.
.. [#fc0] Met on the extracted core and missed on the schematic (every cell from its netlist, with
   the top's estimated wire loads), which the specification names for this row (a run outside the
   list above). The fc 127 end holds on both.

The mismatch rows run 30 fixed-seed samples at ss_cold with the typical codes (run (1), E):
every sample has Q between 7.14 and 8.15 (limit 6 to 11) and a kick decay of 0.0027 or less
(limit 0.1), the sigma of fp is 1.03% (limit 3%), and the node gains lie between -1.38 and
+0.47 dB (project rows, 0 +-2 dB).

Four figures miss. The peak margin against the 30 mV design target is 4.9 mV at ff_hot, 23.6 mV at
slow, 85 C, 1.08 V and 6.6 mV at fast, 85 C, 1.08 V. It is the least Vds - Vdsat over the settled
cycles of the HD3 run, in XG1's pair, and every signal-path device stays in saturation at every
corner on the nominal die. It does not hold on every die: with the kit's mismatch models, every one
of 10 dies at ff_hot puts a signal-path device in triode at the peak (row peak_margin_mc, down to
-30.6 mV in XG2's pair, with HD3 still far inside its row). Three recorded attempts
(``doc/failures.rst``) show 30 mV out of reach while every node sits at one CM, and the mismatch
row needs a change in the cells.

The input CM may sit up to 17 mV above vcm before XG4's pair leaves saturation at the signal peak
at ff_hot (6.5 mV of margin at +10 mV, -6.0 mV at +25 mV), and at least 100 mV below it at ss_cold
(11.2 mV of margin left in XG4's tails, fp, gains and HD3 unchanged). These are runs of the HD3
deck outside the benches with the driver's CM offset, nominal die, fixed code; the lower limit was
not searched further. The output noise misses its stretch row (see Noise), and fc 0 misses its
stretch row on the schematic (the note under the table).

Power-down
----------

With pd = 1 the bias cell holds iref at vss, clamps every NMOS gate line (nref, vtail, vtq, vcasn
and vcase through its resistor) to vss and every PMOS gate line (pm, vload, pf) to vdd, pulls vcm
and vcml to vss and opens a PMOS switch (0.4 to 0.65 kohm when on) at the top of the CM divider,
the one static path that no gate line closes. The transconductors, both CM amplifiers and the
calibration cells hang on these lines and draw only leakage. The outputs are not driven. The fp
code is held by hq_cal and the Q code outside, so both survive power-down. The receiver switches
iref off with the same signal. hq_cal's own power-down is in the Calibration section.

=================================== ============ ======= ======= ======= ======
figure                              limit        tt      ss_cold ff_hot  run
=================================== ============ ======= ======= ======= ======
supply current, pd = 1, iref off    50 nA at tt, 12.0 nA 0.8 nA  426 nA  5
                                    1 uA
wake-up to 10 mV, fc 0 and 127 (us) 20 or less   10.3    11.2    9.4     5
fp moved by the switches, pd = 0    0.1%         0.002%  0.001%  0.015%  own
Q moved by the switches, pd = 0     0.1%         0.006%  0.013%  0.007%  own
=================================== ============ ======= ======= ======= ======

Wake-up is timed from pd falling, with iref turned on at the same instant, until bpp, bpn, lpp,
lpn and the bias lines vtail, vcasn, vload and vcm stay within 10 mV of the levels of a settled
run with pd = 0. fc 0 is the slower code at every corner (3.9 to 4.1 us at fc 127). The last row
compares tune runs with and without the switches at the same codes (node gains moved by 0.0011 dB
or less).

Calibration cells
-----------------

The calibration injects a square-wave current at f_ref = 2.0 MHz into BP and reads the sign of
LP a quarter period after each edge. At fp BP is in phase with the injection and LP lags it by 90
degrees, so LP crosses zero at T/4 and 3T/4. Off fp the phase at LP moves by 2Q radians per unit
of relative detuning. hq_calinj sinks a quarter of a tail finger (274 nA at tt, 239 nA at ss_cold,
300 nA at ff_hot, calinj bench) from bpp while inj is high and from bpn while injb is high, and
draws 0.2 nA or less with cal_en = 0. Its tail follows the fp code, so the amplitude at LP holds
over codes and corners.

hq_cmp takes LP through 24 fF coupling capacitors into two preamplifier stages (gain about 5
each, 60 um tails at 5 times the mirror diode, inputs zeroed to vb of 0.07 to 0.27 V), which
store their offsets on the next pair of capacitors while az is high. The latch inputs are reset
to vl through transmission gates whose NMOS is 0.3 x 4 um, long for its lower threshold, since
vl sits mid-rail where the PMOS alone is off at ss_cold. A PMOS StrongARM latch fires at
cmp_clk's rising edge and a NAND latch holds the result on cmp_q, which is 1 when V(lpp - lpn)
has fallen since az opened, so fp lies below f_ref. With cal_en = 0 the first stage's zeroing
switches stay open, so g1 floats as it does for 3T/4 of each period while the clocks run, and LP
sees about 1.5 fF differential. The later switches stay closed, the clock is gated off and cmp_q
is 0.

The timing within each 500 ns period, from inj's rising edge, uses edges of one 16 MHz clock,
through the settling wait as through the decisions:

=========== ======================= ===============================================
pin         high during             purpose
=========== ======================= ===============================================
inj         0 to 250 ns             injection from bpp
injb        250 to 500 ns           injection from bpn
az          0 to 125 ns             zeroing, opens at T/4 (first sample)
cmp_clk     375 to 437.5 ns         latch at 3T/4 (second sample), reset while low
cal_en      whole calibration       rises with the first edges of inj and az
=========== ======================= ===============================================

The cal bench starts from the operating point with every calibration pin low, raises cal_en with
the clocks, and walks the trim's code c0 and two codes either side upwards in one transient, as
the logic steps fc with the clocks running: 16 periods from rest before the first code's
decisions, 10 periods after each step of one code, and 16 decisions at each code, whose majority
is taken. Its transients step at 3 ns at most, with KLU and reltol 1e-3: against 2 ns and reltol
1e-4 the mean V(T/4) - V(3T/4) at fc 32 and 33 (tt) moved by 0.25 mV of the 6.9 mV that one code
makes (single transients outside CI). The walk gives LP's mean V(T/4) - V(3T/4) at every code
within 0.04 mV of five separate transients with 24 periods of settling (doc/failures.rst, "CPU
time for a 2-core machine"). Run (6), cells on transistors:

=================================== ============ ========= ========= ========= ======================
figure                              limit        tt        ss_cold   ff_hot    3 dies, ss_cold
=================================== ============ ========= ========= ========= ======================
trim's code c0                                   32        45        22        found per die
wrong decisions at c0 +-1, +-2      0            0         0         0         0, 0, 0
decision change against c0 (codes)  1 or less    1         1         1         1, 1, 1
fp where it changes (MHz)           1.96 to 2.04 2.014     2.015     2.016     2.008, 2.011, 2.010
sampling skew (ns)                  3 or less    0.41      0.34      0.29      0.34, 0.35, 0.38
LP amplitude (mV)                   20 to 45     28.1-30.2 23.7-24.4 28.5-32.1 22.6 to 25.8
=================================== ============ ========= ========= ========= ======================

Every majority was 16 to 0. The decision changes one code above c0 at every corner and die, and
the fp there lies 0.4 to 0.8% above 2.0 MHz, which is one code step of truncation plus the tanh
compression at the amplitude, LP's phase in the transient and the preamplifier's delay. At
ss_cold, fc 45 the comparator decided 1 in every period while LP's own samples gave V(T/4) -
V(3T/4) = -0.51 mV: the preamplifier's delay of 1.24 ns moves the second sample by about 0.4 mV
at LP's slope there. Started at fc 45 from rest, with 12 periods of settling, the same code read
16 zeros with -0.50 mV, so a decision this close to its threshold still depends on what came
before it; the logic's own runs will size its decisions with that in view. The comparator's own
figures (cmp, cmp_lag, cmp_load and cmp_reset benches, hq_cmp alone, schematic; the last two and
the rows on the switches and tails take vtail from hq_bias at the code):

=================================== ============ ========= ========= ========= ======
figure                              limit        tt        ss_cold   ff_hot    run
=================================== ============ ========= ========= ========= ======
offset, sigma of 20 dies (mV)       0.6 or less  0.39                          6
offset on the nominal die (mV)      +-0.6        0.1       0.1       -0.1      6
LP load change, clocked/en 0 (fF)   8 or less    4.16      4.53      3.62      6
LP load clocked / en = 0 (fF)                    5.49/1.47 5.90/1.50 5.00/1.46 own
g3's leftover at the end of az (mV) 0.1 or less  0         0.0002    0         6
tails' Vds - Vdsat (mV)             0 or more    279       38.6      537       6
reset switches' Vgs - Vth (mV)      150 or more  220       167       372       6
read instant before clk (ns)        3            1.46      1.24      1.33      6
clk to q, nominal (ns)                           1.58      1.74      1.70      own
supply current, cal_en = 1 (uA)                  31.3      27.8      33.9      own
supply current, cal_en = 0 (nA)                  14.2      10.8      62.2      own
=================================== ============ ========= ========= ========= ======

"own" marks runs of ``signoff sim`` on the comparator's benches made while the cell was
repaired. The leftover, the tails and the switches are each the worst of fc 0, 45 and 127; the
tails are closest at ss_cold, fc 127 and the switches at ss_cold, fc 0. The switches' overdrive
is read in the third and fourth periods after en rises, since vl still settles in the first two.
The latch reads a copy of LP that lags by the preamplifier's delay, so the second sampling
instant moves earlier by 1.2 to 1.5 ns at the typical code (0.08% of fp a ns), which the skew
budget of 3 ns must hold together with the logic's skew.

With cal_en = 0 the comparator loads LP with about 1.5 fF and hq_calinj BP with 0.9 fF a side.
Against an empty cell at tt, fc 32, fp moves by -0.015%, Q by -0.017% and the LP gain by
-0.002 dB (response bench, extracted core), within the 0.1% budget for the calibration cells in
normal operation. With g1 floating, its DC is what the last az left and then what leakage holds:
with 200 mV at 2 MHz on the pins the off switch starts to conduct as g1 swings below vss, so the
node settles just above that, and HD3 at tt stays at -57.6 dBc.

Calibration
-----------

hq_cal (``rtl/hq_cal.sv``) finds the fp code on the chip from the receiver's 16 MHz clock. It
divides the clock by 8 into the 2.0 MHz reference, runs a successive approximation over fc from
its MSB, and for each bit waits for the filter to settle, takes rounds of six decisions from hq_cmp
and keeps the bit on a majority of 1 (fp below f_ref). heiquad_cal (``spice/heiquad_cal.spice``)
is heiquad with hq_cal driving fc and the calibration pins. In decks the logic runs in Icarus
through d_cosim, behind bridges that stand for its input and output cells (a threshold at vdd/2
on the way in, 0.3 ns edges behind 1 kohm on the way out) and 15 fF of wire on each calibration
line.

============== ========= =============================================================
pin            direction function
============== ========= =============================================================
clk            in        the receiver's 16 MHz clock
rst_n          in        asynchronous reset, 0 = reset; fc returns to 32
pd             in        power-down: aborts a calibration, stops every clock, keeps fc
start          in        a rising edge starts a calibration
manual         in        1 passes fc_in to fc and aborts a calibration
fc_in6..0      in        the receiver's own code, used while manual = 1
fc6..0         out       the code in use, to the filter
done           out       1 from the end of a calibration until the next start
fail           out       with done: a bit tied in every round, or the code within 2 of an end
============== ========= =============================================================

inj, injb, az, cmp_clk and cal_en go to the filter's pins of the same names and cmp_q comes back
(Calibration cells). A calibration runs as follows, in periods of 500 ns:

=============================== ================================== ==============================
step                            time                               pins
=============================== ================================== ==============================
wake after pd falls or reset    320 clocks (20 us)                 start is held and taken after
start's rising edge             taken on the next clock            fc = 64, cal_en, inj and az
                                                                   rise together
settling wait before bit k      20, 18, 16, 14, 12, 10, 7 periods  inj, injb and az run, no latch
                                for k = 6 to 0
decisions on bit k              6 periods a round, up to 4 rounds  cmp_clk at 375 ns of each
                                when a round ties
next bit                        at the end of the round            bit k kept or dropped, bit
                                                                   k - 1 set
done                            after bit 0, 139 periods (69.5 us) every calibration pin falls;
                                without ties                       done and fail rise
=============================== ================================== ==============================

After done, in manual and in pd the divider and the search's clock stop, and inj, injb, az,
cmp_clk and cal_en stay at 0. A start during a calibration is ignored. In pd a static AND holds
the clock low at hq_cal's input, ahead of the kit's clock-gating cell (sg13g2_lgcp_1), which
stops the search's clock between calibrations.

The waits and the decisions are sized from the filter. A trial that moves fp by 2\ :sup:`k` codes
leaves a transient that decays with 2Q/w0, 3.02 periods at the highest Q (9.5), so it is within a
tenth of a code after (2Q/w0) ln(10 x 2\ :sup:`k`): 19.5 periods for the MSB and 7.0 for the
LSB, rounded up. The decisions are sized so that LP half a code from the threshold is decided
wrongly at most once in a thousand. The calnoise bench takes LP's noise at the latch input by
.noise with the comparator's zeroed nodes held, refers it to LP's sampled difference
V(T/4) - V(3T/4) with the weight 4 sin\ :sup:`2`\ (pi f T/2), and adds the kT/C left on g1 (24 fF
through a gain of 0.74). Run (7):

================================== ========= ========= =========
figure                             tt        ss_cold   ff_hot
================================== ========= ========= =========
sigma of V(T/4) - V(3T/4) (mV)     1.130     0.983     1.292
half a code at the trim's code     2.32      1.41      3.14
(mV)
one decision wrong                 2.0%      7.6%      0.76%
a bit decided wrongly, 6 a round,  0.0023    0.44      < 5e-5
ties retried (per thousand)
================================== ========= ========= =========

Four decisions a round gave 1.7 per thousand at ss_cold (doc/failures.rst, "Decisions a round").
The last bit rounds down, so code truncation opposes the compression that puts the criterion
above the small-signal fp (Calibration cells).

The calloop bench runs heiquad_cal on transistors from start to done, then .ac at the code it
ended on with cal_en = 0 in the same command. Start is raised 3 us after reset, with the logic's
wake clocked ten times faster until 2.5 us, so the time from start to done is the search's own.
The tone is read over 8 periods from 12 us after done, with clk running and the input quiet.
Run (7), on transistors with hq_cal in Icarus:

==================================== ============ ========= ========= ========= ==================
figure                               limit        tt        ss_cold   ff_hot    3 dies, ss_cold
==================================== ============ ========= ========= ========= ==================
final code (trim's code)                          32 (32)   44 (45)   22 (22)   trim's on each
distance to the trim's code          1 or less    0         1         0         0, 0, 0
fp at the final code (MHz)           1.96 to 2.04 2.0004    1.9946    1.9977    1.9960 to 2.0010
time from start to done (us)         100 or less  69.56     69.56     69.56     69.56 on each
sampling skew (ns)                   3 or less    0.152     0.161     0.172     0.143 to 0.172
LP amplitude, last three bits (mV)   20 to 45     29.0-30.2 24.0-24.4 28.5-32.0 23.0 to 25.5
2.0 MHz tone after done (uV)         20 or less   1.10      0.17      1.47
done, fail                           1, 0         1, 0      1, 0      1, 0      1, 0 on each
==================================== ============ ========= ========= ========= ==================

The deck's gmin 1e-10 and 1 Tohm to ground at every node, which three of the 20 record dies
needed (doc/failures.rst), left the three corners' figures where gmin 1e-11 had put them (skew and
amplitude within 0.002 ns and 0.01 mV). A run takes about 7 minutes of one core: trim search 20 to
40 s, transient 6 to 6.6 minutes, and the .ac at the end.

The record of 20 dies at ss_cold (doc/records.rst) ended within one code of each die's trim code
(15 on it), with fp 1.9919 to 2.0071 MHz, skew 0.216 ns or less and LP 21.8 to 26.7 mV; one die
tied a round at LP's -0.08 mV and took 72.56 us. At the five crossings (doc/crossings.rst) fp came
to 1.9865 to 2.0055 MHz, the code was the trim's or one below it, and the tone stayed at 3.1 uV
or less.

.. image:: calibration.png

The code and LP in the tt run of (7). LP's amplitude is about half while the first trial's
code 64 puts fp 18% above f_ref, and near 30 mV once the trial codes lie within a few codes of
the final one. After done LP rings down with 2Q/w0, and the tone read 12 us later is what is left
of that ring-down, since no clock of the logic reaches the filter in the idle state.

At a fixed code fp drifts by about 0.14%/K, so the receiver recalibrates after a temperature
change of about 7 K, before the drift uses up the 1% left between a calibrated code and the
2% limit. A calibration takes 70 us and can run whenever the front end is quiet.

In power-down with the receiver's clock running, a static AND holds hq_cal's clock low at its
input, and the search (hq_cal_search, 226 cells, 37 flip-flops) loses its supply: a thick-oxide
PMOS header (hq_cal_supply, 600 um at L = 0.4 um) feeds vdd_search from vdd and is off while pd is
high. The always-on part (43 cells, 11 flip-flops) holds the code, done and fail, the release
synchronizer and the clock gates, and passes every line out of the search through an AND with
run_n, which pd clears at once and which rises two clocks after pd falls. The code therefore
survives power-down. The pdclk bench adds the filter's supply current from the closed-loop deck
in pd (from 40 to 50 us, with the clock running from 1 us) to hq_cal's from its synthesised gates
on the kit's standard cells behind the header, with pd high from the operating point and the
clock at 16 MHz, over 16 clocks. Run (7):

=================================== ============ ========= ========= =========
figure                              limit        tt        ss_cold   ff_hot
=================================== ============ ========= ========= =========
filter, pd = 1, iref off (nA)                    12.24     0.84      441.6
hq_cal, pd = 1, clk at 16 MHz (nA)               8.08      0.85      438.7
total (nA)                          50 at tt,    20.32     1.69      880.3
                                    1000
vdd_search in pd (mV)                            4.3       92.4      2.5
=================================== ============ ========= ========= =========

Without the header the logic leaked 38.2 nA at tt and 1888 nA at ff_hot, and with the kit's
clock-gating cell alone at the input its clock inverters drew 227 nA at tt (doc/failures.rst).
In operation the header's 41 ohm let vdd_search dip 32 mV (3.0%) at the clock edges at ss_cold
with the wake count running (gates on transistors over 14 clock edges, outside signoff); a search
was not run on the gates at transistor level.

``make synth`` maps hq_cal onto sg13g2_stdcell with Yosys (typical library): the search alone,
then the always-on top with the search as a black box. The top is 43 cells with 11 flip-flops,
two clock-gating cells, the clock's stop and 16 isolation gates; the search is 226 cells with 37
flip-flops. ``make gates`` types both out as SPICE subcircuits on the kit's cells for the pdclk
bench (``tools/gates_spice.py``, 1 fF a net and 0.5 fF a pin of estimated wiring). The OpenROAD
flow, with its timing at 16 MHz, comes with the drawing of the whole macro.

Offsets and errors before and after tuning
------------------------------------------

Before tuning is the filter at the typical codes (fc = 32, qc = 7, the mc bench at each corner);
after tuning is the code that the trim search finds (the tune bench). Both are from run (1), E.

======================== ========== ========== ========== ==========================
figure                   tt         ss_cold    ff_hot     note
======================== ========== ========== ========== ==========================
fp at fc_typ (MHz)       2.001      1.861      2.172      error +0.04%, -6.9%, +8.6%
fp after the trim (MHz)  2.001      1.995      1.999      error +0.04%, -0.25%, -0.07%
Q at fc_typ              8.27       7.46       8.28
Q after the trim         8.27       7.08       8.47       qc = 7 at every corner
BP gain at fc_typ (dB)   +0.26      -0.66      +0.37
BP gain after (dB)       +0.26      -1.09      +0.51
LP gain at fc_typ (dB)   +0.38      -0.55      +0.49
LP gain after (dB)       +0.38      -0.98      +0.64
======================== ========== ========== ========== ==========================

Q follows the code that the trim picks, because the node loss of the PMOS loads grows faster
with current than Gm does (record (3)). Without mismatch both nodes sit at zero differential DC.
The mismatch run (30 samples at ss_cold, typical codes) gives the differential DC output offsets:

========== ============ ============ ==================
node       mean (mV)    sigma (mV)   largest (mV)
========== ============ ============ ==================
BP         +1.0         7.9          19.3
LP         -1.7         10.5         31.5
========== ============ ============ ==================

BP carries XG1's input offset, since the lossless LP integrator holds XG1's differential input
at zero current, and LP carries what the loop needs to cancel XG2's and the input cells'
offsets through XG2. The same run gives fp sigma 1.03% of its mean (1.844 MHz) and Q 7.14 to 8.15.

.. image:: mismatch.png

Response
--------

.. image:: response_corners.png

Run (1), tuned, extracted core, with the model's BP response dashed over it. The model's curve
lies within the line width of the transistors' at each corner.

Distortion
----------

HD3 at fp and two-tone IM3 (1.95 and 2.05 MHz, product at 1.85 MHz) at BP, from the model, with
one point of each checked against the transistors (record (3)):

=========================== ========= ========= =========
input, peak differential    tt        ss_cold   ff_hot
=========================== ========= ========= =========
HD3, 20 mV (dBc)            -77.9     -82.8     -76.1
HD3, 80 mV (dBc), model     -57.0     -60.7     -55.9
HD3, 80 mV, transistors     -57.6     -62.0     -56.2
HD3, 200 mV (dBc)           -48.2     -52.5     -47.0
IM3, 40 mV a tone, model    -25.3     -30.4     -23.4
IM3, 40 mV a tone, trans.   -26.7     -32.2     -24.5
=========================== ========= ========= =========

HD3 stays low because the bandpass filters the 6 MHz harmonic, while the in-band IM3 product
does not get that help: it rises 2 dB for every dB of input and reaches -35 dBc at about 23 mV a
tone at tt. The model gives 0.2 to 1.3 dB more HD3 than the transistors and 1.1 to 1.8 dB more
IM3. It carries each cell's Gm law only, as a tanh fitted to the cell's DC transfer over
+-160 mV, and leaves out the nonlinearity of the output conductance. The difference was not traced
further.

.. image:: distortion.png

Noise
-----

Integrated differential output noise at BP, 1 to 3 MHz, tuned, from .noise on the transistors and
on the model (record (3)):

============================== ========= ========= =========
case                           tt        ss_cold   ff_hot
============================== ========= ========= =========
with XG4 (uV), transistors     342.2     292.9     376.6
with XG4 (uV), model           342.0     292.5     376.4
without XG4 (uV), transistors  315.5     272.7     347.5
without XG4 (uV), model        315.7     272.8     347.8
BP gain at fp without XG4 (dB) +18.8     +17.6     +19.0
============================== ========= ========= =========

XG4 adds the noise of seven fingers for a net input of one eighth of XGin (design review F3): it
raises the output noise by 8.5% and takes the signal gain at fp from +18.8 dB to +0.3 dB at tt.
Referred to the input through that gain, the noise is about 330 uV with XG4 and 36 uV without.
That is the price of the technique. Without
XG4 both nodes peak at 18.8 dB above the input, which the 1.08 V supply cannot carry at the
specified 80 mV input.

The model splits the noise power among the cells: XGin 24.7%, XG4 21.6%, XG2 24.8%, XG1 26.3%,
XG3 2.5% and the driver's resistors under 0.1% at tt, and the shares move by 0.1% or less at the
other corners. Each integrating cell's own output noise is 3.5 to 4.4 times 4kT Gm over the
three corners, and XG3's 4.2 to 5.0 times (fnoise in the model table below). In a tt .noise run with per-device contributions the PMOS fixed loads come first,
then the degeneration resistors and the input pairs (``doc/failures.rst``, output noise). The
stretch row (300 uV) is missed at tt and ff_hot.

Model
-----

``model/hq_gm.va`` is one differential transconductor: a tanh Gm law, an excess-phase pole built
as an internal RC node (a zero where the cell's Gm leads), output conductance and capacitance and
input capacitance a side to a CM reference, and white output current noise of fnoise times
4kT Gm. ``make`` compiles it with OpenVAF into ``build/va/hq_gm.osdi``, which signoff loads
through ``[spice] osdi``. The model filter is the top's netlist with each transconductor replaced
by the module, the extracted capacitor cells and the top's wire loads on the signal nets kept,
and each CM amplifier and calibration cell reduced to its input capacitance and conductance a
side. It carries the differential path only,
and its CM sits at vcm through the cells' output conductance. The CM loops are judged on the
transistors.

The model bench finds the tuned code on the transistors, takes the filter's operating point
there and runs each transconductor and CM amplifier alone at those pin voltages (two copies of
each cell, one driven at its inputs and one at its outputs, outputs held by sources). At 2 MHz
it fits Gm and the excess phase as one pole, reads the output and input admittance, fits the
tanh range to the odd part of a DC sweep over +-160 mV and takes the output noise from .noise.
Parameters at tt (run (1)):

====== ========= ========= ========== ========= ========= ========= ======= ===========
cell   Gm (uS)   tau (ps)  gout a     cout a    cin a     vlin (mV) fnoise  instance
                           side (nS)  side (fF) side (fF)
====== ========= ========= ========== ========= ========= ========= ======= ===========
hq_ota 50.92     165.9     927.6      108.3     7.8       262.6     3.85    XGin
hq_ota 50.98     165.0     938.6      108.3     7.9       263.3     3.85    XG2
hq_ota 50.98     165.0     955.2      108.3     7.9       263.3     3.90    XG1
eq     44.48     163.6     811.1      94.7      6.8       261.8     3.86    XG4
damp   4.340     -76.2     596.6      16.4      0.5       170.9     4.56    XG3
====== ========= ========= ========== ========= ========= ========= ======= ===========

The CM amplifiers load BP with 15.6 fF and LP with 12.8 fF a side. With cal_en = 0, hq_calinj
loads BP with 0.91 fF a side and hq_cmp loads LP with 2.9 to 3.0 fF a side, and 5.8 nS at
ff_hot, where its off switches leak (run (6); a block run of each,
held and driven like a CM amplifier, so a node inside that floats with cal_en = 0 floats there
too), and the model carries both. At ss_cold and ff_hot Gm is
55.5 and 46.1 uS, tau 108 and 232 ps and gout 1.50 and 0.83 uS a side (XGin). The model's fp is
within 0.0016% and its Q within 0.033% of the transistors' at the three corners in run (6) (the
aim was 1% and 5%, and the project's own row holds fp to 0.01%), because the block runs give each cell's exact admittances at 2 MHz and the filter's response
near fp depends on little else. Off the grid of the tuning maps, with parameters interpolated
in code, it is within 0.07% on fp and 0.25% on Q.

Each integrator's phase error at 2 MHz (excess phase of its Gm less 1/A of its node, lag
positive) is printed by the model bench:

============== ======== ======== ========
node           tt       ss_cold  ff_hot
============== ======== ======== ========
BP (XG2) (deg) -1.72    -2.45    -1.73
LP (XG1) (deg) -0.42    -0.73    -0.38
============== ======== ======== ========

The spread from tt is 0.73 deg at BP and 0.31 deg at LP at ss_cold, against the plan's budget of
0.2 deg a node. It comes from the PMOS loads at 1.08 V, whose output conductance is 1.6 times the
tt value. Q falls by 14.4% there (8.27 to 7.08), close to Q times the sum of the two spreads in
radians (14.5%), and stays inside the Q row.

Layout
------

``layout/core.py`` draws hq_ota (one layout for XGin, XG1 and XG2), hq_ota_eq, both CM amplifiers
and hq_cint. hq_ota_damp, hq_bias and the top stay schematics with estimated wire loads. Each
drawn cell is DRC clean and LVS matched in its own configuration, and meets its row on the
extraction at tt, ss_cold and ff_hot (run (4)).

========== =========== ====== ====== ================== =================================================
cell       size (um)   area   wiring cell row, tt /      placement and matching
                       (um2)  (fF)   ss_cold / ff_hot
========== =========== ====== ====== ================== =================================================
hq_ota     98.4 x 36.1 3547   286    Gm 49.7 / 51.1 /   PMOS loads in one n-well along the top, the CM
                                     48.3 uS            loads under them, cascodes and the ABBA input pair
                                                        with end dummies in the middle, tails along the
                                                        bottom interdigitated, degeneration at the right
hq_ota_eq  87.6 x 36.1 3159   252    Gm 43.5 / 44.7 /   the same pattern with 7 fingers
                                     42.3 uS
hq_cmfb_lp 48.9 x 25.3 1237   122    CM gm 50.0 / 53.5  pairs mirror-symmetric, tails ABBA
                                     / 46.6 uS
hq_cmfb_bp 49.8 x 43.2 2150   265    CM gm 124 / 132 /  interdigitated diodes in the n-well on top, pairs
                                     115 uS             common-centroid in the middle, tails along the
                                                        bottom
hq_cint    128.8 x     6466   83     C 3.81 / 4.18 /    floating halves antiparallel in the middle,
           50.2                      3.43 pF            grounded parts at the ends, symmetric about the
                                                        axis
========== =========== ====== ====== ================== =================================================

``tools/rules.py`` measures LU.b and the wide-metal spacing on every drawn GDS (``make rules``).

.. image:: layout_hq_ota.png
.. image:: layout_hq_ota_eq.png
.. image:: layout_hq_cmfb_lp.png
.. image:: layout_hq_cmfb_bp.png
.. image:: layout_hq_cint.png
