Design failures
===============

Each entry is a failure met while bringing up the transistor filter and its drawn core, with its
cause and the fix. Figures come from ``signoff sim signoff/heiquad.toml tune`` (or the bench
named) at the state of the design when the failure was seen, on the schematic up to the entry on
XG3's cascodes and on the extracted core where an entry says so. The final figures are in the
README.

Pair length and the PMOS cascodes
---------------------------------

The gm/ID tables (``make tables``, Vds = 0.3 V) give, at gm/ID 15:

============ ============ ============ ============ ============
corner       Vth, 0.13 um Vth, 0.2 um  Vth, 0.3 um  Vth, 0.5 um
============ ============ ============ ============ ============
ss_cold      0.498 V      0.435 V      0.388 V      0.347 V
ff_hot       0.358 V      0.278 V      0.226 V      0.186 V
ss, 85 C     0.460 V      0.380 V      0.325 V      0.279 V
============ ============ ============ ============ ============

Cell runs of hq_ota with ideal bias (outside signoff) showed that at L = 0.2 um the pair and its
cascode share only 0.35 V of Vgs at ff_hot and end up 18 to 31 mV above Vdsat, and that L = 0.13 um
closes the window at ss_cold (Vgs 0.59 V against a PMOS load that needs 0.25 V). We took
L = 0.15 um and the plan's fallback: no PMOS cascodes (so the cells have no vcasp pin) and long
PMOS loads. The window then stays open at ss_cold and at slow, 85 C, 1.08 V, and the Q code takes
up the node loss.

DAC units out of ratio
----------------------

The first bias cell gave a master current 19% above (32 + fc)/64 of iref and 208 uW at tt. The DAC
units sat at 0.62 V of Vds against 0.26 V in the reference diode, and these 2 um devices still
lose about 35% of current a volt. The reference and the DAC were cascoded from the iref node, so
the units work at the diode's drain voltage (master 10.01 uA, 154 uW).

CM error from the load line
---------------------------

With the load line taken from a diode-connected tail finger, each fixed load carried 0.83 of a
tail finger instead of 0.75, and the CM amplifiers, whose gain is low, left both nodes 36 to 39 mV
above vcm. A pair finger at vcm now sits on the load line's tail finger, so that finger's drain
is where a cell's tail drain is, and the load line's diode is 3% wider to allow for the loads'
higher drain voltage. The nodes now sit 4 to 24 mV above vcm (startup bench, cm_err_mv).

Q DAC out of ratio
------------------

XG3's tail came out 35% above its share, because the Q DAC units worked at 0.62 V of Vds against
0.22 V in their diode. A cascode (XMcq) now holds the DAC drains near nq.

Node loss at BP
---------------

At the plan's sizes Q was 5.6 and both gains were -3.1 dB at tt. The loss at BP is not the PMOS
loads alone. The cascoded pair with a 0.3 um cascode has about 1.4 Mohm a side per 8-finger cell,
because the short pair runs at 0.2 V of Vds. We lengthened the cascodes to 0.5 um and scaled XG3's
tail (now 0.5 of (12 + qc)/19 of a finger), so that Gm3 plus the node loss is Gm/8 near the
middle of the Q code.

Window closed at ss_cold
------------------------

With rhigh in the CM reference, vcm came out at 0.88 V at ss_cold (rhigh is 25% high at wcs), and
the PMOS loads (W/L = 0.25, Vdsat 0.245 V) fell into triode: Q was 2.2 and both gains -11 dB. The
resistor setting the tail headroom is no longer a single material against a fixed current (see
the last entry), and the fixed loads have W/L = 3.

Q spread from the PMOS loads at 1.08 V
--------------------------------------

At 1.08 V the PMOS loads have only 0.22 to 0.28 V across them, so their gds is three to five times
the tt value (1.2 to 2.1 uS a side per 8-finger cell against 0.4 uS), and Q at one code fell to
5.3 at slow, 85 C, 1.08 V when the tail headroom was raised to a fixed 0.25 V. We widened the loads
(fixed part W/L = 3, CM part W/L = 0.9) and moved the Q code. The wider loads raised the output
noise at tt from 318 to 346 uV (stretch row, 300 uV).

BP CM loop margin after widening the CM loads
---------------------------------------------

The wider CM loads tripled the gate load on vcmcb, and the BP loop's margin at tt fell to 53.6 deg
at fc = 127 with no external load (UGF 11.5 MHz). Lowering the amplifier's gm/ID would have
weakened the loop that holds the outer CM path in check (next entry). Instead hq_cmfb_bp now runs
at four times the LP amplifier's current with a diode four times as wide, which moves the pole at
vcmcb up.

Outer CM loop through XG1 and XG2
---------------------------------

Each cell turns a rise of its input CM into more output current, because the tail's gds is high
this close to saturation. XG2 takes LP's CM to BP and XG1 takes BP's back to LP, so the outer CM
path is positive. With the LP amplifier's loop opened at vcmcl, the LP node's CM impedance was
high enough at ff_hot and fc = 0 that the outer loop exceeded unity, so the opened loop had a
right-half-plane pole, T was negative at DC (phase -141 deg at 1 kHz) and the cmloop post
refused it. The closed filter was stable there (CM kick decay 0.0016). Longer tail fingers
(3 x 4 um against 1.25 x 2 um) did not cure it. A run with 50 mV more tail headroom at ff_hot
did, which showed that the tails' gds was the cause.

Tail headroom that follows the supply
-------------------------------------

The tail headroom (the CM reference's node sr) was 1.25 uA x 180 kohm of rppd, the same at every
supply. 1.32 V leaves room for more, and the stack at ff_hot (pair 5.6 mV above Vdsat with a
static 40 mV input) and the outer CM loop both wanted it. sr now sits on an rhigh divider at
0.243 of vdd (0.248 V at ss_cold, 0.291 V at ff_hot), and the cascode line 200 kohm of rppd above
it. A first divider at 0.224 of vdd still left the opened LP loop unstable at slow, 85 C, 1.08 V
with fc = 127 (make crossings), which 0.243 removed. In the whole signoff run every CM case now has
67.1 deg or more, and the worst saturation margin is 34.0 mV (ff_hot), 81.2 mV (tt), 97.8 mV
(ss_cold) and 27.6 mV at slow, 85 C, 1.08 V. The higher headroom costs Q at 1.08 V (7.24 at
ss_cold), which qc_typ = 3 still centres.

Operating point at ss_cold
--------------------------

At ss_cold ngspice's gmin and source stepping fail and the operating point is found by its
transient op. The tune and startup benches take that point. The startup bench compares the end of
a supply ramp with it, so a wrong state would show there (state_err_mv under 0.001 mV).

Output noise (stretch row)
--------------------------

The stretch row asks for 300 uV from 1 to 3 MHz. The tune bench gives 348 uV at tt, 297 uV at
ss_cold and 385 uV at ff_hot. A .noise run at tt with per-device contributions puts the PMOS
fixed loads first, then the degeneration resistors and the pairs. We tried or worked through
three ways down:

- Half the degeneration (rppd 50 um instead of 100 um): 333 uV at tt, but the tuned codes fell
  to 9 to 30 and HD3 rose from -57 to -51 dBc. Not kept.
- Loads in stronger inversion, for less gm at the same current: they need more Vdsat than the
  window at 1.08 V leaves (the loads were widened to W/L = 3 for exactly that reason).
- More capacitance: the noise goes as sqrt(kT/C), so 300 uV needs about 1.35 times C, and Gm and
  current with it, which takes the power from 157 uW to about 210 uW against 200 uW.

The row stays unmet and is printed on the pending list.

XG3's cascodes in triode at the signal peak
-------------------------------------------

With the HD3 stimulus (80 mV peak differential at the tuned fp) the dist bench found XG3's
cascodes 27.5 mV in triode at ff_hot, while the operating-point figure of the first cut printed
34.0 mV of margin. XG3 is wired across node BP, so each pair device's gate and its cascode's drain
are one net, and the pair and the cascode share exactly the pair's Vgs at every instant. Its tail
ran at 0.4 of a finger, so that Vgs was small, and the cascode line, set for the other cells'
current density, left the cascode with the smaller share. We worked the review's fix through
first: with a cascode line of XG3's own, the best split of the room at ff_hot still left both
devices about 9 mV in triode (pair +9.6 mV and cascode -27.5 mV at opposite phases). A cascode
between a gate and its own drain net buys nothing, so hq_ota_damp has none, and its pair keeps
Vds = Vgs. That lowered Q by 9%, which the Q DAC took up (next entries).

Q DAC out of ratio over the code range
--------------------------------------

The bias bench measured XG3's tail 21 to 41% above 0.5 (12 + qc)/19 of XGin's tail finger,
largest at fc = 0 and qc = 0. Three causes added up: the Q DAC units ran at 1/8 of a tail
finger's density with their drains 0.14 V above their diode's, the vtq diode was a 2.25 um device
against XG3's 3 um tail with 0.11 V less Vds, and, once the DAC was rebuilt from PMOS units of
the master line, 0.5 um fingers against the master's 4 um ones gave 25% more current from the
narrow-width effect alone. The Q DAC is now 0.5 um PMOS fingers of the master line (every PMOS on
that line uses the same finger) switched by NMOS switches at the low end, into a vtq diode of 19
units of 0.75 x 8 um that match XG3's 4 units a side. The error is 4.05 to 4.34% at its worst
code pair at each of the three corners (bias bench in the whole signoff run, extracted core).

Bias devices in triode at fc = 127
----------------------------------

At ss_cold with fc = 127 the DAC cascode XMcd was 48 mV and the cascode line's PMOS XMpk 46 mV in
triode, because the master PMOS at gm/ID 9 needed 0.71 V of Vsg at 24 uA and 1.08 V. At ff_hot
with fc = 127 and qc = 15 the Q DAC units were 33 to 36 mV in triode below a cascode whose gate
sat at iref. The master line now runs at gm/ID 15 (64 fingers of 0.5 x 2 um), XMcd is twice as
wide, and the new Q DAC has no NMOS units to starve. The least margin over hq_bias and both CM
amplifiers is 6.6 mV (XMpk at ss_cold, fc = 127, whole signoff run on the extracted core).

Q code re-centred
-----------------

The rebuilt XG3 and Q DAC moved Q, and the first tries showed how much the node loss varies: at
qc = 3 Q ran from 8.4 to 11.8 over the corners and crossings. XG3 was resized as 0.8 of a finger
(pair 0.4 um, 125 um of rppd) and qc_typ moved to 7, the middle of the code, where Q runs from
6.75 (slow, 85 C, 1.08 V) to 9.43 (fast, -20 C, 1.32 V) on the extracted core. A first sizing at
half a finger with the diode of 13 units and qc = 10 put XG3's tail at 1.7 times the others'
density, and it fell into triode at slow, 85 C, 1.08 V with 40 mV at the input.

Stack at ff_hot and the 30 mV target
------------------------------------

Every node sits at one CM, so a cell's pair and cascode share the pair's Vgs plus the difference
of its output and input CM. At ff_hot that is about 0.40 V against 0.16 V and 0.14 V of Vdsat, and
the node swing of 40 mV a side takes the rest at the peak. We made three attempts at the 30 mV
design target, each measured with the dist bench at ff_hot (the first two on the schematic of the
design with XG3 already without cascode, which gave 4.8 mV):

- Cascodes twice as wide, for less Vdsat: 5.7 mV, because the cascode's Vgs fell
  with its Vdsat and the source node rose. Not kept.
- Pair length 0.13 um for a higher Vth: 6.2 mV, with the cascodes gaining the room and the pair
  not, and the window at ss_cold closing further (BP gain -1.84 dB). Not kept.
- Sharing out the room cell by cell: XG4, whose input and output swing in phase, takes its
  cascode gate from vcase, 1.2 uA x 15 kohm below vcasn; LP's CM reference vcml sits about 10 mV
  above vcm, which gives XG1 (BP to LP) the room that XG2 (LP to BP) had to spare; and the pair's
  share of the stack was moved by the cascode line's resistor. Kept: 4.9 mV at ff_hot on the
  extracted core, where XG1's pair and cascode have 19 mV between them at the peak.

30 mV for both devices of XG1 would need 60 mV of that room, so the target is out of reach with one
CM for every node at these current densities. The row sat_margin stands on signoff/pending with
its best figure. The binding row, no device in triode at the signal peak, is met at every corner.

Dummies in the peak margin
--------------------------

The first whole run on the extracted core printed -142 mV of peak margin. The extraction keeps the
pair's end dummies as devices with gate, drain and source on vss, and their Vds of 0 counted
against their Vdsat. The dist and bias benches now leave out every device whose drain and source
are one net and list each one.

What moved with the extraction
------------------------------

The drawn cells' wiring is heavier than the schematics' estimated wire loads (vcmc of the BP
amplifier 106 fF against 25 fF, each transconductor output about 29 fF against 5 fF). Against the
schematic runs of the same design (``signoff sim ... --schematic``), the extracted core needs two
more fp codes at every corner (30, 41 and 20 became 32, 44 and 22 at tt, ss_cold and ff_hot), Q
rose by 1 to 2% (9.27 to 9.43 at fast, -20 C, 1.32 V), the peak margin at ff_hot fell from 6.3 to
4.9 mV, and the least CM phase margin at ff_hot fell from 66.2 to 66.0 deg (BP) and from 71.8 to
70.3 deg (LP). Every binding row still holds. The stretch row for the top of the tuning range
did not: fc = 127 gave 2.799 MHz at tt against 2.8 MHz. The fixed part of the fp DAC went from 28
to 29 units, which lifts the top code to 2.804 MHz and leaves fc = 0 at 1.390 MHz (1.4 MHz or
less), and fc_typ moved from 33 to 32. Both ends were judged on the extracted core alone. On the
schematic, which the specification names for the row, fc = 0 lies above 1.4 MHz (a run outside
CI), since the schematic's wire loads are lighter, so the low end stays open (signoff/pending).

A damping cell whose Gm leads
-----------------------------

The first model bench stopped at tt: XG3's transconductance leads by 0.055 deg at 2 MHz, and a
one-pole fit gave a negative time constant. XG3 has no cascode, so no internal pole lags its Gm,
and its degeneration resistor is bypassed by the source nodes' capacitance, which is a zero. The
module builds a negative tau as that zero, gm (1 - s tau), and the fit divides Gm by the zero's
magnitude at 2 MHz instead of multiplying by the pole's.

Integrator phase error over the corners
---------------------------------------

The model bench prints each integrator's phase error at 2 MHz (model bench, run of 2026-12-24 at
04:01 UTC, extracted core): -1.72, -2.45 and -1.73 deg at BP and -0.42, -0.73 and -0.38 deg at LP
at tt, ss_cold and ff_hot. The plan allowed 0.2 deg of spread from tt a node. At ss_cold the
spread is 0.73 deg at BP and 0.31 deg at LP, because the PMOS loads at 1.08 V have 1.6 times their
tt output conductance (see the entry on the Q spread from the PMOS loads). Q falls from 8.27 to
7.08 there, inside the Q row, so the design is kept and the spread is stated in the datasheet.

Power-down clamps that leaked
-----------------------------

The first power-down clamps on the NMOS gate lines were 0.5 x 0.5 um. At ff_hot they leaked
4 nA into the lines in normal operation and moved fp by 0.16% (tune bench, extracted core). The
clamps are now 0.3 x 0.13 um, whose halo gives them the highest Vth of the kit's short devices:
0.2 nA, and fp, Q and the node gains move by 0.015%, 0.013% and 0.0011 dB or less at the three
corners against the switches left out.

Peak margin over mismatch dies at ff_hot
----------------------------------------

The design review of the drawn core found a signal-path device in triode at the signal peak in
five of six mismatch dies at ff_hot. The row peak_margin_mc (peak bench: trim search and the HD3
run, 10 dies at ff_hot, extracted core) asks for 0 mV over every die. Runs of the peak bench with
10 samples:

- Power-down design as landed: -30.6 to -2.9 mV, sigma 10.9 mV. Every die is negative, the worst
  in XG2's pair.
- Attempt 1, vcm from eight pair fingers on eight tail fingers (8.4 uA more): the spread of the
  replica's Vgs fell from about 12 to 5 mV, and the worst die stayed in triode.
- Attempt 2, attempt 1 with the CM divider 2 um wide (4 uA more), because the replica's PMOS and
  NMOS halves moved sr by -25 to +12 mV over the corners, and the cascode step rebalanced:
  -33.4 to +3.2 mV.
- Attempt 3, attempt 2 with the fixed current from 32 DAC units instead of 8 (7.5 uA more),
  because an error of 7% in 8 units had put one die's vcasn 40 mV high, and XMtk 1.4 tail fingers
  so that the step falls with the code: -23.0 to +4.1 mV (sigma 10.0 mV), nominal margin at
  ff_hot 10.1 mV instead of 4.9 mV, power 185.8 uW. It dropped the stretch row tune_high to
  2.755 MHz, because at fc 127 the larger vcml and vcase steps put XG4's pair in triode at tt,
  so it was not kept.

With the bias cell's own mismatch switched off and the cells' kept (seeds 1 to 10, DC margins at
ff_hot), the worst die still loses 21 mV. That comes from the 0.6 um2 pair sides of XG1 and XG2
and the node offsets they cause. The pair and its cascode share one Vgs at the tuned code, so
the bias lines can give at most about 11 mV of nominal room, less than the cells' own loss. The
row stays on ``signoff/pending`` and needs a change in the cells (a larger pair, or a stack that
does not share the pair's Vgs).

Injection current from the plan's probe
---------------------------------------

The first hq_calinj tail was one eighth of a tail finger (0.14 uA) and gave 14.7 mV at LP (tt,
fc 32, hand transient), half of what the plan's probe table led us to expect. The probe was a
current source floating between bpp and bpn, while the cell sinks from one side at a time and so
drives half of its current differentially. The tail is now a quarter of a finger, 28 to 32 mV at
LP over the corners.

Transient phase error against a code step
-----------------------------------------

With a 5 ns step the decision changed at c0 + 2 at ss_cold. LP's phase against the injection in
the transient was 89.55, 90.25 and 90.44 deg at 5, 2.5 and 1 ns steps, about 0.11% of fp at
5 ns, while half a code step is 0.245% there. The decision bench ran at 2 ns (about 0.02%), and
runs at 3 ns (about 0.04%) since CI time called for it (see CI time). An
ideal 2 MHz sine current at BP gives LP 90.86 deg in a 1 ns transient against 91.90 deg by .ac;
the cause of that 1.04 deg (about 0.12% of fp) was not found.

Edge feedthrough of the injection pair
--------------------------------------

The overlap charge of the inj and injb edges alone put 0.32 mV at 2.0 MHz on LP, in quadrature
with the signal (ss_cold, fc 45, en = 0), and moved the decision by 0.6 mV. Half-width dummy
devices with drain and source shorted, driven from the opposite level, cancel it to 2 uV. A longer
en switch (0.5 um) was tried for leakage and leaked more (5.3 nA at ff_hot with en = 0 and inj
high), so it stays at the minimum length.

Time points that wrdata printed twice
-------------------------------------

One mismatch die of the decision bench stopped because wrdata's default precision printed two of
the latch's picosecond steps with the same time, and the reader refuses a time axis that does
not rise. The decision bench sets ``numdgt=15``.

Comparator: input offset storage and the latch
----------------------------------------------

- The first preamplifier zeroed its input devices as diodes. Its tails were then in triode at
  ss_cold (Vds 0.154 V against Vdsat 0.162 V), and loads long enough to fix that (2 um) put about
  45 fF of gate on each stage output, so the step response lagged about 10 ns over two stages.
  The stages now store their offsets at the outputs, on the next pair of capacitors, with their
  inputs reset to a reference of 0.28 V, 0.5 um loads and 11.8 uA a stage.
- With the latch inputs reset to the same 0.28 V, the PMOS latch pair started in strong inversion
  and the latch alone gave 0.58 mV of input-referred sigma (8 dies, tt). They are now reset to
  vdd less one PMOS Vsg, with 2/0.3 um cross pairs: 0.20 mV.
- An NMOS switch could not pass that reset level (about vdd - 0.5 V), so the latch inputs floated
  and 4 of 8 dies decided 0 on a -10 mV step. The latch-input switches became PMOS, which in
  turn fail at ss_cold (next section).
- One ff_hot die stopped on "timestep too small" as the latch fired with 2 ns steps; the cell's
  bench steps at 1 ns at most.
- A planted fault with both zeroing switches held open could not be caught: the off switches'
  leakage held both inputs at the reference and the offset stayed at 0.025 mV.
- The next planted fault held only inn's zeroing switch open. In the CI run of 62977a2 its
  ff_hot run stopped on "timestep too small" at vtail 1.88 us in, with g1b floating, and a run
  that gives no value is no catch, so faults failed (a 2 pF capacitor on the bench's vtail did
  not help). The planted fault then drew that switch twice as wide as its partner, which leaves
  every node driven: -3.05 mV at tt, -2.25 mV at ss_cold and -4.05 mV at ff_hot against the
  row's +-0.6 mV (signoff sim cmp on a patched copy, schematic).
- With the coupling capacitors at 24 fF the same fault moved the offset past the staircase's
  -5 mV at tt, and a run without a value is no catch. The planted switch is now a third wider
  than its partner (0.2 um): -1.7 mV at tt, -1.3 mV at ss_cold and -2.3 mV at ff_hot (signoff
  sim cmp on a patched copy, schematic).

Comparator: latch-input reset and stage tails at ss_cold
--------------------------------------------------------

The review found two faults that only the corners with vtail from hq_bias show. The figures
below come from the cmp_reset bench (hq_cmp alone, schematic, vtail from hq_bias at the code).

- The latch-input reset switches XS3a and XS3b were PMOS alone. At ss_cold vl sits 0.42 to
  0.56 V above vss, under their 0.62 V of threshold, so they never turned on: g3 floated and
  crept down (0.553 to 0.493 V over the first six periods at fc 127), and the review saw 1.06 mV
  of each decision's kickback left on it. An NMOS of 0.15 x 0.13 um would have 0.58 V of threshold
  with vl on its source. Each reset is now a transmission gate whose NMOS is long for its lower
  threshold. At ss_cold and fc 0 the NMOS had 0.13 V of overdrive at 0.15 x 1 um, 0.15 V at
  0.15 x 2 um and 0.17 V at 0.3 x 4 um, which was kept. g3's leftover at the end of az is now
  under 0.001 mV at every corner and code.
- The preamplifier's tails left saturation at ss_cold above about fc 60. Their source is vb plus
  the pair's Vsg (0.38 + 0.61 V at fc 127), which left 0.082 V across a tail against 0.172 V of
  Vdsat. The zeroing switches to vb had only 0.12 V of overdrive there. What was tried at ss_cold,
  fc 127:

  - a vb diode of 16/4 um at 1/8 of the mirror diode's current: vb 0.26 V and the tails 5 mV
    in saturation, but vb 0.065 V at ff_hot and fc 0;
  - the tails 40 um wide (still 5 times the mirror diode) with a vb diode of 8/4 um at 1/8 of
    the diode's current: 14 mV;
  - the tails 60 um wide with the 8/4 um diode at 1/12 of the diode's current: 39 mV, with vb
    between 0.07 V (ff_hot, fc 0) and 0.27 V (ss_cold, fc 127). This was kept. The zeroing
    switches now have 0.24 V of overdrive or more.

  A vb of 0.07 V leaves the off zeroing switches at a Vgs of only -0.07 V while g1 holds its
  sample, so their subthreshold leakage is higher at ff_hot and fc 0 than before. We estimate it
  at well under 0.1 mV of error over half a period, but no bench measures it with the signal
  moving.

Comparator load on LP
---------------------

hq_cmp's coupling capacitors were 40 fF a side, and with en = 0 the zeroing switches held g1 at
vss, so LP carried 20.7 fF differential in normal use. With the clocks running g1 floats for 3T/4
of each period and LP saw 7.9 fF and 21 nS, 12.9 fF less (tt, cmp_load bench on the old cell).
The fp code found with the clocks running was thus used with another load, and against an empty
cell the held load moved fp by -0.245%, Q by -0.23% and the LP gain by -0.02 dB at tt, fc 32,
over the plan's 0.1% for the calibration cells in normal operation. tune_high read 2.797 MHz.

- Coupling capacitors of 12 fF with g1 held as before gave 6.1 fF with en = 0 and a change of
  2.7 fF at tt, but the offset's sigma rose from 0.31 to 0.58 mV (20 dies, tt) against the row's
  0.6 mV, because the zeroing switches' charge mismatch lands on a third of the capacitance.
- The capacitors are now 24 fF and g1 floats with en = 0 as in the open phase (XS1a and XS1b are
  driven by azs = az and en). At tt LP sees 1.47 fF with en = 0 and 5.49 fF and 13.3 nS with the
  clocks running, a change of 4.2 fF, and the sigma is 0.39 mV. Against an empty cell, fp moves
  by -0.015%, Q by -0.017% and the LP gain by -0.002 dB (response bench at tt, fc 32, extracted
  core), and tune_high reads 2.804 MHz.
- With en = 0, g1 keeps what the last az left and then drifts through leakage. In a 40 us run of
  the cell alone with 200 mV differential at 2 MHz on its pins, g1's mean moved from 88 to 86 mV
  at tt and from 84 to 40 mV at ff_hot, while it swung about 87 mV either side. The off switch
  starts to conduct as g1 swings below vss, so the node settles just above that. HD3 at tt is
  -57.6 dBc against the README's -57.7 dBc with the old cell (dist bench, extracted core).
- The cal bench with this cell (extracted core) makes no wrong decision and finds fp at 2.014,
  2.005 and 2.016 MHz at tt, ss_cold and ff_hot, and 2.008 to 2.011 MHz on its three ss_cold
  dies. Its fp shift between en = 1 with az held high and en = 0 reads 0.14 to 0.16%, because
  that state holds g1 and so puts 12 fF differential on LP, while with the clocks running g1 is
  held for only T/4.

Model without the calibration cells
-----------------------------------

When hq_calinj and hq_cmp were placed in the top, the model filter left them out as cells that
are off in normal operation. Its fp against the transistors went from 0.0015% to 0.26% and its Q
from 0.023% to 0.26% at the three corners (CI run of b0974a5), nearly all of it from hq_cmp's
coupling capacitors on LP. The block run now holds both cells like the CM amplifiers, at the
filter's pin voltages, and drives each differentially on the node that it loads. The model puts
the measured capacitance a side to vss and the conductance a side to vcm, and the phase errors
count that conductance. At tt, with hq_cmp's first coupling capacitors of 40 fF held at vss,
XCI loaded BP with 0.91 fF and 0.002 nS a side and XCMP loaded LP with 41.39 fF and 0.78 nS, the same figures as 0 V sources in series with each cell's signal
pins read in the filter's own .ac (a deck outside the project). The model's fp came within
0.0016% and its Q within 0.032% (model bench at the three corners, extracted core, that cell).

Only the cell's pins get sources in the block run, so a node inside it that floats with
cal_en = 0 floats there too. With hq_cmp's first zeroing switches held open by hand (outside
the project, tt), XCMP came out at 3.08 fF and 0.053 nS a side and the model's fp was within
0.0014%.

Clock-gating cell in power-down
-------------------------------

hq_cal first stopped its clock in pd with the kit's clock-gating cell (sg13g2_lgcp_1) alone. The
cell inverts its clock input twice for its own latch, so with the receiver's 16 MHz clock running
those two inverters still switched and drew 227 nA at tt (pdclk bench on the synthesised gates),
against 50 nA for the whole block. A static AND (sg13g2_and2_1, A = clk, B = !pd) now holds the
clock low ahead of the gating cell, and with B low it draws 0.4 nA.

Leakage of the ungated logic
----------------------------

With the clock stopped, hq_cal's 266 cells (48 flip-flops) still leaked 38.2 nA at tt and
1888 nA at ff_hot (operating point with pd high and clk low), so the power-down totals came to
about 50.6 nA at tt and 2.3 uA at ff_hot against 50 nA and 1 uA. The search (hq_cal_search,
226 cells, 37 flip-flops) now has its own supply, vdd_search, behind a header switch that pd
turns off (hq_cal_supply). The always-on top keeps the clock's stop and gates, the release
synchronizer and the code, done and fail (43 cells, 11 flip-flops). Every line out of the search
passes an AND with run_n, which pd clears at once and which rises two clocks after pd falls, so
the search's floating outputs reach neither the filter nor an always-on gate.

- Powered, the search alone leaked 1508 nA at ff_hot, and the always-on top 475 nA with hold
  multiplexers on the code, done and fail. A second clock gate in their place brought the top to
  430 nA (operating point, search unpowered).
- A minimum-length sg13_lv_pmos header leaks 3.3 nA/um at ff_hot. The header is a thick-oxide
  sg13_hv_pmos at L = 0.4 um, which leaks 12 pA/um there for about nine times the on-resistance a
  micron.
- 40 fingers of 5 um let vdd_search dip 66 mV (6.1% of 1.08 V) at the clock edges at ss_cold,
  with peaks of 0.56 mA, since the search's own capacitance holds little charge. 120 fingers
  (600 um, about 41 ohm) dip 32 mV (3.0%) at peaks of 0.90 mA (gates with the wake count running
  for 1 us, 14 clock edges, outside signoff).

``signoff sim signoff/heiquad.toml pdclk`` at each corner (filter schematic, synthesised gates)
then reads:

========== =============== =========== ========== ==========
corner     vdd_search, mV  filter, nA  logic, nA  total, nA
========== =============== =========== ========== ==========
tt         4.34            12.24       8.08       20.32
ss_cold    92.4            0.84        0.85       1.69
ff_hot     2.48            441.63      438.69     880.32
========== =============== =========== ========== ==========

vdd_search behind the open header falls through leakage alone, far slower than the bench's
2 us. The run therefore starts with pd high at the operating point, and fails when vdd_search
moves by 1 mV or more over the 1 us window. It moved by 0.0000, -0.097 and 0.0000 mV at tt,
ss_cold and ff_hot, and the operating point was found by gmin stepping at tt and ff_hot and by
source stepping at ss_cold.

CI time
-------

The CI run of 62977a2 took 2956 s on 8 cores against the 30 minutes it may take (spec 2349 s,
faults 524 s). The benches of this issue were the cause: wakeup stepped at 10 ns through two
65 us transients a corner (773 s at tt alone), the cal bench ran 30 transients of 41 periods at
2 ns with reltol 1e-4 (about 20 CPU-minutes a corner, each run starting five ngspice runs in a
slot of signoff's), and the comparator bench walked 100 stairs on 23 dies. What was done, with
what it moved (single runs outside CI unless named):

- wakeup steps at 50 ns and spends 3 us in power-down before pd falls (the run starts from the
  power-down operating point): 10.269 us at tt either way, 45 s against 773 s.
- The cal transients step at 3 ns with KLU and reltol 1e-3. Against 2 ns and reltol 1e-4 the
  mean V(T/4) - V(3T/4) moved by 0.23 mV at fc 32 and 33 (tt, 6.9 mV a code), and KLU with
  reltol 1e-3 by 0.01 mV.
- A settling wait of 12 periods in place of the logic's 24 was tried and dropped. On six single
  transients (three corners, one die) LP moved by 0.15 mV at most, but in the CI run of 1162e2e
  the first ss_cold die's decisions at its trim's code read 1 for 13 periods and then 0, a
  majority of 1 where the run with 24 periods had read one 1 and fifteen 0s. In both runs the
  decisions changed about 12.5 us after the clocks started, while LP's own samples read 0
  throughout: something besides LP's amplitude settles over some 25 periods once the clocks
  start. It was not traced further. The logic's first bit carries it; its later bits start
  with the clocks already running.

  The review of the calibration cells traced it to the latch-input reset (C2): the PMOS reset
  switches never turned on at ss_cold, so g3 crept and kept part of each decision's kickback.
  The case was rerun with cal_en raised with the clocks from an operating point with every level
  low, 12 periods of settling and 16 decisions at the trim's code, nominal die and two dies at
  ss_cold (``signoff sim`` on a copy of the cal bench, extracted core). With the old cell the
  nominal die read 0011111111111111 at fc 45 while LP's own samples read 0 in every period (mean
  V(T/4) - V(3T/4) -0.34 mV), and die 1 read one stray 1 among fifteen 0s at fc 49. With the
  repaired cell (transmission gates) both dies read 16 equal decisions from the first period,
  as their LP samples do, so that settling is gone. The nominal die's run at fc 45 stopped on
  "timestep too small" as the latch resolved a nearly balanced input in the fourth period; with
  gmin at 1e-11, as the cal bench now sets it, it read 16 zeros. The dies are not the dies of
  the CI run of 1162e2e: the repaired cell has more devices, so every die draws other mismatch.
- A comparator held idle through the settling wait (az high, cmp_clk low) was tried and dropped:
  LP's load changed when it started, LP settled again over the first decisions, and at ss_cold,
  fc 45 the 16 decisions read eight 1s and then eight 0s, a tie. Clocked from the first period it
  reads 16 0s there; holding only cmp_clk low through the wait saved 3% of the time.
- Trapezoidal integration at 4 ns matched the 2 ns gear run to 0.02 mV but took as long as gear
  at 3 ns, with more iterations a point; the bench keeps gear, the project's method.
- The comparator bench walks 50 stairs of 0.2 mV over the same +-5 mV (0.06 mV rms of rounding
  on a sigma of 0.3 mV), and the peak bench reads 5 settled cycles in place of 20 (the same
  margins to 0.01 mV on four dies).
- The drawn cells' sign-off runs and pytest go beside heiquad's run, and this file's longest
  benches are named first in the rows, since signoff started the benches in the order in which
  the rows name them.

The faults took about 9 minutes of it: signoff ran each fault's corners one after another, and
each mc run with the BP CM loop ringing (F5) took about 3 minutes against 30 s without it. The
mc deck's transient now runs at reltol 1e-3: the decays at the three corners are those of 1e-4
to 0.2%, and the ringing runs took 0.7 of the time. Two other ways were tried: a large capacitor
on vcmcb (2.4 to 29 pF) made the loop more stable, not less, and the x diode wired as a mirror
of vcmc broke the loop without ringing, so F5 stays the vcmc load wired as a mirror.

The CI run of b0974a5 on a clean clone took 1351 s on 8 cores (spec 1097 s, faults 236 s, pytest
and the drawn cells' runs beside them).

CPU time for a 2-core machine
-----------------------------

A later machine may have 2 cores, and a CI run that takes over 120 minutes does not land, so CI's
budget is CPU time: ``.ci/run`` prints the user and system time of all its children and fails
above 180 minutes. The table gives each bench's CPU-seconds in two clean-clone runs of
``.ci/run`` on 8 cores: before, commit 31fb70d (started 21:18 UTC), and after, commit 14b4453
(started 23:18 UTC). They were read by sampling every process's CPU time and folder every 0.2 s
(a script outside the project), which lost about 2% against ``times`` in the second run (96.6
against 99.3 minutes). Other simulations shared the machine during most of the first run and
the first minutes of the second, which costs CPU time too: benches whose decks did not change
(the comparator inside the filter did) moved by -45 to +23% between the runs (func, startup,
dist, peak, wakeup), so a single bench's difference says little. The other benches are wakeup,
model, startup, func, bias, power, tunerange and calinj.

===================================== ====== ====== ==============================================
bench (runs)                          before after  change
===================================== ====== ====== ==============================================
cal, three corners                    1718   809    one transient walks the five codes
cal, three dies at ss_cold            1586   784    as above
mc, 30 dies and three corners         1143   791    first kick after 4 us instead of 12 us
peak, 10 dies at ff_hot               631    541    none
cmloop, three corners                 610    533    sweeps from 100 kHz instead of 1 kHz
dist, three corners and slow 85 C     573    416    none
cmp, 20 dies and three corners        572    597    the repaired cell
faults, heiquad's five                377    329    mc's fault runs the shorter mc
cmp_lag                               198    223    the repaired cell
tune, three corners and two cases     149    131    none
pdcurrent                             142    33     500 ns steps instead of 20 ns
other benches                         420    354    none
cmp_load and cmp_reset (new)          0      83     the comparator's new rows
drawn cells' configurations           107    76     none
signoff, pytest and posts             134    96     none
total (sampled)                       8360   5797
===================================== ====== ====== ==============================================

The second run took 853 s of wall time and printed 99.3 CPU-minutes. What was changed, and how
each figure was shown to be the same:

- The cal bench runs one transient that walks c0 - 2 to c0 + 2 upwards with the clocks running,
  as the logic steps fc: 16 periods from rest before the first code's decisions, 10 after each
  step of one code, 16 decisions a code, 136 periods in place of five transients of 40. With the
  old comparator at the three corners and three dies (signoff sim), LP's mean V(T/4) - V(3T/4)
  at every code was within 0.04 mV of the five separate transients (one code moves it by 3.3 to
  10 mV). The comparator's majorities differed at two codes next to the change, where that cell
  decided against LP's own samples (C2, its latch inputs never reset at ss_cold). The bench now
  starts no parallel jobs of its own beside signoff's workers.
- mc: the transient starts from the operating point, where every node sat within 0.1 uV of its
  level at 12 us (three corners, three dies), so the first kick comes after 4 us. At ss_cold and
  four dies the decays moved by 1e-4 of their value and the DC offsets by under 0.1 uV.
- cmloop: the sweeps start at 100 kHz on the same points a decade, where every loop still has a
  gain of 12 or more; the 36 phase margins and UGFs at tt are the same to the printed digit.
- pdcurrent: nothing switches in power-down, and 500 ns steps read 11.97, 0.802 and 426.4 nA
  against 11.97, 0.803 and 426.4 nA with 20 ns steps (old comparator).

Tried and dropped:

- 8 ns steps in the peak bench's HD3 run halve its time points, but moved one ff_hot die's margin
  by 0.66 mV, so 4 ns stays.
- KLU in the filter's transients: 90% of a transient's time is the devices' evaluation (matrix
  load), against 5% for factoring, so KLU gained nothing measurable. reltol 1e-3 in the HD3 run
  saved 13% of the Newton iterations and moved the margin by 0.005 mV; it was not taken, for
  want of a check of HD3 itself at that tolerance.
- The trim search in one ngspice process fed through a pipe saved the netlist's 1.5 s of parsing
  a step, but each new operating point needs gmin stepping again (440 to 760 iterations), and two
  steps saved only 22%. It was not built.

Decisions a round
-----------------

hq_cal first took four decisions a round. The calnoise bench (signoff sim, schematic-labelled
netlist as in CI) refers the noise at the latch input to LP's sampled difference
V(T/4) - V(3T/4), adds the kT/C left on g1, and asks how often a round decides wrongly when LP
sits half a code from the threshold. With four decisions that was 0.032 per thousand at tt and
0.0017 at ff_hot, but 1.71 per thousand at ss_cold, where half a code is only 1.41 mV against a
sigma of 0.98 mV (a single decision is wrong with 7.6%). Six decisions a round bring ss_cold to
0.44 per thousand, with 2.3e-3 at tt and under 5e-5 at ff_hot. The search grew from 125 to 139
periods (69.5 us).

Closed loop's CPU time
----------------------

The first closed loop drove the 16 MHz clock as an analog source through a bridge and fired the
latch in every period. A 30 us probe at tt took 52 s with the clock as an analog node and 35 s
with it as an XSPICE event node, since the clock then reaches only the logic. The latch now fires
in decision periods only, and the logic's 320-clock wake after reset runs on a 160 MHz clock until
2.5 us, before start is raised. The whole run still took 7.2 minutes at tt and ff_hot, and at
ss_cold it passed signoff's 30 minutes and was stopped. Two causes, both in the deck's options:

- KLU fails the operating point at ss_cold (singular matrix in XG4, dynamic and true gmin stepping
  fail), and the transient op that follows crawls. The first 4 us took over 100 s at ss_cold with
  KLU against 12.4 s with the default solver, which costs 11% at tt (12.3 s against 11.0 s). The
  pd bench's filter run failed the same way with pd high. Both decks use the default solver now.
- ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices. Over the first 17 us at tt
  that gave 9707 time points against 7668 with `set xtrtol=7`, which is the cal bench's own
  tolerance. The final code, fp, skew, LP's amplitude and the tone at tt came out as before (code
  32, 2.00036 MHz, skew 0.152 against 0.139 ns, 29.0 to 30.2 mV, 1.10 uV).

A closed loop then takes about 7 minutes at each corner with other runs beside it (trim 20 to 40
s, transient 364 to 396 s). A 4 ns step cut the points by a further 17% but the time by only 5%,
and was not taken, since the 3 ns step is the one whose phase error was measured.

Closed loop on mismatch dies
----------------------------

The first record of 20 dies at ss_cold (``make cal_dies`` on commit 172b12c) lost three dies.
Dies 8 and 13 stopped on 'timestep too small' at 14.0 and 71.5 us, both as the latch fired, and
die 20 failed dynamic and true gmin stepping, source stepping and the transient operating point
(KLU, reltol 1e-4 and 20 stepping steps failed too). With gmin 1e-10 die 8 ran through, with LP
within 0.013 mV of a run at trtol 1 over the first 16 us, and die 13 ran to the end. Die 20's
operating point converged only with rshunt 1e12 (1 Tohm from every node to ground, 1 pA at 1 V).
The bench uses both; the nominal runs at the three corners are compared with the earlier ones in
the datasheet's Calibration section. In the 17 dies
that ran, the final code was the trim's in 12, one above it in 4 and one below in 1.
