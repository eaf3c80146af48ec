Design review
=============

The plan was reviewed twice before design, by reading and hand calculation. The table keeps what
each finding showed, how the design answers it and which bench, row or test covers it. Rows
named in the last column are in ``signoff/heiquad.toml`` or the locked limits.

First review
------------

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
R1   high     decay read on single-ended v(bp) with its    decay on BP and LP differential and    tests/test_measure.py (ring plus 5 mV
              DC: 3 mV of offset gave 0.42 for a stable    each node's CM, means removed, windows offset under 0.1, offset alone an
              ring                                         [0.5, 2.5] and [9, 11] us              error); rows no_oscillation, mc_*
R2   high     mc kicked only the differential mode, so a   mc adds a CM kick into all four        mc bench, rows mc_no_oscillation and
              CM ring was never seen                       outputs and judges each node's CM      no_oscillation
R3   high     CM window at ss_cold closed once margins and no PMOS cascodes, W/L = 3 loads, vcm   row sat_margin (tune.sat_margin_mv at
              the top code were counted                    from a pair replica on a tail headroom every corner), tune at the crossings
                                                           of 0.243 vdd                           (make crossings)
R4   high     pair and NMOS cascode share one Vgs, so a    pair L = 0.15 um chosen from gm/ID     gm/ID tables at tt, ss_cold, ff_hot
              long low-Vth pair is in triode at ff_hot     tables, cascode line 0.25 V above the  and slow 85 C (make tables);
                                                           tail headroom                          sat_margin with a static 40 mV input
R5   high     a 6-bit code spanned only 1.5 to 2.5 MHz     7-bit fc, master current (28 + fc)/64  rows tune_low and tune_high (tunerange
                                                           of iref                                at tt); tune prints fc_code
R6   medium   fp spread sits at the crossings, not at the  the crossings are a make target        make crossings (records in
              three corners                                running tune and cmloop                doc/crossings.rst)
R7   medium   one CM amplifier cannot serve both nodes     hq_cmfb_bp with four times the tail    rows cm_pm_bp and cm_pm_lp at fc 0,
                                                           and diode of hq_cmfb_lp, both from the fc_typ and 127 with 0 and 0.25 pF
                                                           fp-coded tail line
R8   medium   a trimmed Q sees the spread of the phase     4-bit Q DAC, XG3 tail 0.5 (12 + qc)/19 rows q_fixed_code, q_ss_hot, q_ff_cold;
              error, and a 3-bit DAC could not trim down   of a finger, qc_typ = 7 centres Q      the model bench prints each node's
                                                                                                  phase error (spread from tt 0.73 deg
                                                                                                  at BP and 0.31 deg at LP at ss_cold,
                                                                                                  over the 0.2 deg budget, Q 7.08)
R9   medium   the driver's CM came from vcm through an     the 500 ohm halves return straight to  benches/dut.inc, used by every deck
              ideal buffer                                 the vcm pin                            and by the command benches
R10  high     the floating MIM left the CM pole to the     grounded 1 pF a side in hq_cint (four  cmloop at 0 and 0.25 pF of load, every
              bench's load                                 times the load)                        case printed and judged
==== ======== ============================================ ====================================== ======================================

Second review
-------------

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
S1   high     a 1.4% Gm error between XGin and XG4 moves   mc prints both node gains; tail        rows mc_gain_bp and mc_gain_lp (every
              the BP gain by 15% (sigma), no row saw it    fingers of 3 x 4 um (gain sigma about  sample within 0 +-2 dB)
                                                           0.4 dB in the ss_cold mc run)
S2   high     slow, 85 C, 1.08 V closes the CM window      gm/ID tables at that crossing; no PMOS rows fp_tuned_ss_hot, q_ss_hot and
                                                           cascodes (window open, 27.6 mV of      sat_margin_ss_hot (tune at ss_cold
                                                           margin in the tune run)                moved to 85 C)
S3   medium   start-up can settle in a dead state and      the startup bench compares the end of  rows startup_state and startup_cm
              still meet settle_us                         the ramp with the full-supply
                                                           operating point, and checks the nodes'
                                                           CM there against vcm
==== ======== ============================================ ====================================== ======================================

Review of the first cut
-----------------------

The landed first cut was reviewed on the schematic by reading every netlist and bench and by
short runs of its own. These are its findings and how the design answers them.

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
F1   high     the saturation margin was read at the        dist saves Vds and Vdsat of every      rows peak_margin (0 mV, every corner),
              operating point, and at the signal peak      signal-path device in the HD3 run and  peak_margin_ss_hot and sat_margin
              (80 mV at fp) XG3's cascodes were 27.5 mV in prints the least margin; XG3 has no    (30 mV design target); make crossings
              triode at ff_hot                             cascode (its gate and drain chain are  with dist at every crossing
                                                           one net); XG4 has its own cascode line
                                                           and LP's CM reference sits 10 mV above
                                                           vcm, which gives XG1 the room
F2   medium   no figure checked the bias cell: XMpk and    PMOS master line at a quarter of the   rows bias_margin (0 mV) and qdac_err
              XMcd in triode at ss_cold and fc 127, the Q  density, XMcd twice as wide, a PMOS Q  (5%), bias bench at fc 0 and 127 with
              DAC units in triode at ff_hot, XG3's tail    DAC of 0.5 um fingers matched to the   qc 0 and 15 at every corner
              21 to 40% above its share                    master's, XG3's tail and the vtq diode
                                                           of matched 0.75 x 8 um units
F3   low      XG4 carries the noise of 7 fingers for a     stated in the datasheet with both      the datasheet's noise table from the
              net input of 1/8 of XGin: 348 uV with XG4    figures                                noise bench (make records): 342 uV
              and 321 uV without at tt                                                            with XG4 and 315 uV without at tt
==== ======== ============================================ ====================================== ======================================

Review of the drawn core
------------------------

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
F4   high     at ff_hot the stack has about 5 mV at the    three attempts on the bias lines       row peak_margin_mc (peak bench, 10
              signal peak on the nominal die, and with the (larger vcm replica, stiffer divider,  dies at ff_hot, tuned code, 0 mV):
              kit's mismatch five of six dies put a        larger fixed current) reached -23.0 mV missed, on signoff/pending; the
              signal-path device in triode                 and cost tune_high; the cells' own     datasheet states it and the input-CM
                                                           pair mismatch costs 21 mV, so the fix  tolerance
                                                           belongs in the cells
F5   medium   no planted fault made the BP CM loop ring,   planted fault: the BP CM amplifier's   [[fault]] cmfb_bp_mirror_load on row
              so the CM part of mc.decay was shown on      vcmc load wired as a mirror of its x   no_oscillation (mc.decay 1.004 to 1.89
              synthetic signals only                       diode, in schematic and layout         at the corners with the fault, BP CM
                                                                                                  ringing; signoff sim on a patched
                                                                                                  copy)
==== ======== ============================================ ====================================== ======================================

Review of the modes plan
------------------------

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
M1   high     LP's DC offset (sigma 10.5 mV) is far above  the decision is sign(V(3T/4) - V(T/4)) rows cmp_offset (sigma over 20 dies,
              the few mV a code step moves LP's sample     through coupling capacitors and an     tt) and cmp_offset_typ; rows
                                                           auto-zeroed preamplifier               calloop_mc_* (the closed loop on 3
                                                                                                  dies at ss_cold with LP's offset); the
                                                                                                  fail flag in the logic bench (cases
                                                                                                  fail_tie, fail_low and fail_high, row
                                                                                                  logic_failures)
M2   high     a large comparator pair loads LP with 160    small input devices behind coupling    row cmp_load_change (LP's load with
              to 430 fF and its Miller part changes with   capacitors of 24 fF; with en = 0 g1    the clocks running against en = 0,
              en                                           floats as while the clocks run, so LP  the fundamental of the input current,
                                                           sees nearly the same load (C1)         three corners)
M3   med-high the preamplifier's delay or the routing      inj, injb, az and cmp_clk are edges of rows calloop_skew and calloop_mc_skew
              moves the sampling instants (0.08% a ns)     one bank of flip-flops on one 16 MHz   (closed loop: the injection's current
                                                           clock edge; the switch sets the first  edge against az falling and cmp_clk
                                                           instant. The latch reads the           rising in every period of the search,
                                                           preamplifier's late copy, so the       3 ns) and cmp_lag; the logic bench's
                                                           second instant moves by its delay too  case edges (one clock edge, fixed
                                                                                                  phases)
M4   high     in power-down the CM divider draws 1.3 uA at PMOS switch at the divider's top;      rows pd_current (1 uA) and
              tt and 2.2 uA at ff_hot                      every gate line clamped to its off     pd_current_tt (50 nA) of the
                                                           rail; the static paths are listed in   pdcurrent bench, row wakeup (20 us at
                                                           hq_bias                                fc 0 and 127)
M5   med-high the logic had no pd input and no idle state, pd input and idle state in hq_cal      row calloop_tone (2.0 MHz at BP and LP
              so edges at 2.0 MHz would stay on BP after   (divider stopped, inj, injb, az,       with clk running after done, 20 uV);
              done                                         cmp_clk and en at 0 after done, in     the logic bench's cases idle, pd and
                                                           manual and in pd); pd aborts without   manual (row logic_failures); rows
                                                           done; start is taken 320 clocks after  pd_clk_current and pd_clk_current_tt
                                                           pd falls                               (pdclk bench)
==== ======== ============================================ ====================================== ======================================

The CM loops are run at qc = 0, qc_typ and 15 (R7) in the cmloop bench, with fc = 0, fc_typ and
127 and both loads, 18 cases for each loop.

Review of the calibration cells
-------------------------------

The power-down and the calibration's analog cells were reviewed by reading the netlists and
benches and by runs at ss_cold. These are its findings and how the design answers them.

==== ======== ============================================ ====================================== ======================================
id   severity failing case                                 fix                                    covered by
==== ======== ============================================ ====================================== ======================================
C1   medium   LP saw 8.5 fF with the clocks running (g1    24 fF coupling capacitors, and with    row cmp_load_change (cmp_load bench, 8
              floating for 3T/4) and 22.7 fF with cal_en = cal_en = 0 g1 floats as in the open    fF, three corners: the fundamental of
              0, 14.2 fF apart against 8 fF; the old rows  phase (its zeroing switches driven by  the input current with the clocks
              held az = 1 and inj static                   az and en); rows cmp_load_ff and       running against en = 0); every locked
                                                           cal_fp_shift are gone                  row with the cells in the top
C2   medium   the PMOS latch-input reset switches never    transmission gates with a long NMOS    rows cmp_leftover (0.1 mV) and
              turned on at ss_cold, so g3 crept and kept   (0.3 x 4 um) beside the PMOS           cmp_switch_overdrive (150 mV),
              1.06 mV of each decision's kickback                                                 cmp_reset bench at fc 0, 45 and 127 at
                                                                                                  every corner
C3   medium   the preamplifier's tails were 88 mV in       tails 60 um wide and vb from an 8/4 um row cmp_tail_margin (0 mV), cmp_reset
              triode at ss_cold, fc 127                    diode at 1/12 of the mirror's current  bench at fc 0, 45 and 127 at every
                                                                                                  corner
C4   low      the cal bench solved its operating point     cal_en rises with the first edges of   the calloop bench, whose operating
              with cal_en = 1                              inj and az, from an operating point    point has every level low and whose
                                                           with every level low                   logic raises cal_en with inj and az
                                                                                                  (logic bench, case edges); the cal
                                                                                                  record
C5   medium   40 clock pins at 16 MHz in power-down draw   a static AND stops clk at hq_cal's     rows pd_clk_current (1 uA) and
              about 2.4 uA against the 1 uA budget         input in pd, ahead of the kit's        pd_clk_current_tt (50 nA), pdclk
                                                           sg13g2_lgcp_1 (whose own clock         bench: the filter from the closed-loop
                                                           inverters drew 227 nA at tt); the      deck and the synthesised hq_cal on
                                                           search runs from a supply that a       transistors behind its header, in pd
                                                           thick-oxide PMOS header cuts in pd,    with clk at 16 MHz; the logic bench's
                                                           since the ungated logic leaked 1.9 uA  cases idle and pd watch both clocks
                                                           at ff_hot; code, done and fail stay
                                                           on vdd behind isolation gates
==== ======== ============================================ ====================================== ======================================
