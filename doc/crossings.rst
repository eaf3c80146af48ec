Crossings
=========

The three locked corners pair slow devices with wcs passives and fast devices with bcs passives,
so their spreads partly cancel. The worst spreads of fp and of the CM window sit at the crossings
of the specified ranges instead. We run the tune, dist, bias and cmloop benches, and the closed-loop
calibration, at five crossings, outside CI, and record the results here.

============ ======= ======== ======= ====== ==========================================
crossing     devices passives vdd     temp   configuration and corner
============ ======= ======== ======= ====== ==========================================
ss_hot_low   ss      wcs      1.08 V  85 C   ``signoff/heiquad.toml``, ss_cold at temp=85
ff_cold_high ff      bcs      1.32 V  -20 C  ``signoff/heiquad.toml``, ff_hot at temp=-20
ff_hot_low   ff      bcs      1.08 V  85 C   ``signoff/heiquad.toml``, ff_hot at vdd=1.08
tt_bcs       tt      bcs      1.2 V   27 C   ``tools/crossings/crossings.toml``, tt_bcs
tt_wcs       tt      wcs      1.2 V   27 C   ``tools/crossings/crossings.toml``, tt_wcs
============ ======= ======== ======= ====== ==========================================

Running the crossings
---------------------

``make crossings`` builds the split top for the cmloop bench and the layout, and runs ``python3
tools/crossings.py``. The script runs each bench at each crossing through ``signoff sim`` with
its own ``--out`` folder under ``build/crossings/``, three runs at a time and one core each. It
reads the figures from the summary line that ``signoff sim`` prints for the run, which gives five
significant digits, so a figure within a rounding step of a limit must be read in the run's own
log. For cmloop it
keeps the lowest phase margin of the printed cases (fc = 0, typical and 127, with 0 and 0.25 pF of
load). The table goes to ``build/crossings/table.md``, with each run's CPU time and command.

A run that prints no summary line, or a fault in place of its figures, or a figure that is absent,
not a number or printed more than once, is written into the table as failed, and the script then
exits with 1. The table marks a figure "miss" against the rows of ``signoff/heiquad.toml`` and the
locked limits that name no corner, condition or sample count. These are the specification's fp,
Q, gain, HD3 and phase margin limits, the project's peak margin (the 30 mV design target, the
tighter of its two rows), bias margin and Q DAC rows, and the stretch noise row. A miss does not
change the exit status.

``tests/test_crossings.py`` covers the parsing, the table and the failure handling on made-up
outputs, without ngspice.

The tt crossings need corners that the locked file does not have. They are defined in
``tools/crossings/crossings.toml``, which repeats the cells, layouts, options and the four
benches of ``signoff/heiquad.toml`` and holds no rows. It is kept out of ``signoff/`` because CI
runs every configuration there. ``signoff validate`` accepted the file, and ``signoff sim`` ran it
without the locked limits being included. Because the file has no rows, signoff judges nothing at
these two crossings, and the table's marks are the only comparison with the limits.

The ff_hot_low runs are given ``--at temp=85`` as well as ``--at vdd=1.08``. The corner is at
85 C already, but the rows that carry ``at = {temp = 85}`` would otherwise ask for a point of
their own and the bench would run twice.

Run of 2026-12-24
-----------------

The run started at 01:34 UTC with ``make crossings`` on the design of this record: fc_typ = 32
and qc_typ = 7, the fp DAC at (29 + fc) units, XG3 without cascode and the PMOS Q DAC, XG4's own
cascode line and LP's reference 10 mV above vcm. All twenty runs gave their figures. The five
drawn cells are simulated from their extraction, hq_bias and hq_ota_damp from their schematics.

============ ====== ===== ======= ======= ====== ==== ====== ====== ====== ===== ====== ======
crossing     fp     Q     BP gain LP gain noise  fc   HD3    peak   bias   Q DAC CM PM  CM PM
             (MHz)        (dB)    (dB)    (uV)   code (dBc)  margin margin error LP     BP
                                                             (mV)   (mV)   (%)   (deg)  (deg)
============ ====== ===== ======= ======= ====== ==== ====== ====== ====== ===== ====== ======
ss_hot_low   2.0025 6.752 -1.350  -1.238  339.9  70   -66.98 23.64  9.96   4.29  77.56  75.73
ff_cold_high 2.0061 9.435 1.327   1.460   336.8  10   -52.37 43.16  137.44 4.11   69.04  64.44
ff_hot_low   2.0030 8.205 0.239   0.370   370.1  24   -56.71 6.62   26.78  4.48   71.60  68.51
tt_bcs       2.0087 8.773 0.724   0.858   351.1  17   -54.32 36.13  96.14  4.12   71.48  67.59
tt_wcs       1.9999 7.719 -0.277  -0.167  336.3  55   -62.54 51.94  84.29  4.06   74.29  70.48
============ ====== ===== ======= ======= ====== ==== ====== ====== ====== ===== ====== ======

The CM margins are the least of the 18 cases of each loop (fc 0, fc_typ and 127, qc 0, qc_typ and
15, 0 and 0.25 pF). The whole run took about 14 minutes of wall time, three runs at a time; each
cmloop run takes 160 to 270 s of CPU and each dist run 170 to 200 s.

Findings
--------

Every binding figure holds at every crossing. The trim search brings fp to within 0.5% of
2.0 MHz with codes from 10 to 70, so every search ends well inside the code range. Q runs from
6.75 to 9.43 at the one fixed code, both node gains stay inside +-2 dB, HD3 is -52.4 dBc or
lower, every CM case has 64.4 deg or more, no signal-path device is in triode at the signal peak,
every bias device is in saturation over the end codes, and XG3's tail stays within 4.5% of its
share.

These figures miss:

- The peak margin is 23.6 mV at ss_hot_low and 6.6 mV at ff_hot_low against the 30 mV design
  target (the same target is missed at ff_hot, see signoff/pending and doc/failures.rst).
- The output noise is 336 to 370 uV at every crossing, above the 300 uV of the stretch row.

Closed-loop calibration
-----------------------

``make crossings_cal`` runs the same script with ``--calibration``, which runs the calloop bench
in place of the four others, on the nominal die, into ``build/crossings_cal/``. The run started
at 03:09 UTC on 2026-12-25 on commit 96d7130 (hq_cal in Icarus through d_cosim, the filter on
transistors with the five drawn cells extracted). All five runs gave their figures:

============ ===== ===== ======== ====== ===== ========= ======
crossing     final trim  fp       time   skew  LP amp.   tone
             code  code  (MHz)    (us)   (ns)  (mV, min) (uV)
============ ===== ===== ======== ====== ===== ========= ======
ss_hot_low   70    70    2.0021   69.56  0.139 33.67     0.135
ff_cold_high 10    10    2.0055   69.56  0.153 24.50     3.118
ff_hot_low   24    24    2.0021   69.56  0.136 28.95     1.044
tt_bcs       16    17    1.9865   69.56  0.156 24.33     1.847
tt_wcs       55    55    1.9994   69.56  0.149 32.96     0.620
============ ===== ===== ======== ====== ===== ========= ======

Every figure meets the calloop rows: done rose and fail stayed low in every run, no bit tied, and
the loop ended on the trim's code or, at tt_bcs, one below it (fp 0.7% below 2.0 MHz). LP's
amplitude in the last bits stays between 24.3 and 34.8 mV. Each run took 395 to 419 s of CPU.

Earlier runs
------------

The run of 2026-12-23 at 22:52 UTC, on the first cut, found Q 9.62 at ff_cold_high and a static
saturation margin of 27.6 and 24.7 mV at ss_hot_low and ff_hot_low. That margin was read at the
operating point with a static 40 mV input, and its table said every device was in saturation,
which the signal peak disproved (doc/failures.rst). A run at 21:56 UTC, before the CM amplifier
and the tail headroom were changed, gave BP CM margins of 48.4 to 55.3 deg, and a run at 22:31 UTC
found the LP loop opened at vcmcl unstable at ss_hot_low and fc = 127, which the divider at 0.243
of vdd removed.
