Crossings
=========

The three locked corners pair slow devices with wcs passives and fast devices with bcs passives,
so their spreads partly cancel. The worst spreads of fp and of the CM window sit at the crossings
of the specified ranges instead. We run the tune and cmloop benches at five crossings, outside CI,
and record the results here.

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

``make crossings`` builds the split top for the cmloop bench and runs ``python3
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
Q, gain and phase margin limits, the project's 30 mV saturation margin target and the stretch
noise row. A miss does not change the exit status.

``tests/test_crossings.py`` covers the parsing, the table and the failure handling on made-up
outputs, without ngspice.

The tt crossings need corners that the locked file does not have. They are defined in
``tools/crossings/crossings.toml``, which repeats the cells, the options and the tune and cmloop
benches of ``signoff/heiquad.toml`` and holds no rows. It is kept out of ``signoff/`` because CI
runs every configuration there. ``signoff validate`` accepted the file, and ``signoff sim`` ran it
without the locked limits being included. Because the file has no rows, signoff judges nothing at
these two crossings, and the table's marks are the only comparison with the limits.

The ff_hot_low runs are given ``--at temp=85`` as well as ``--at vdd=1.08``. The corner is at
85 C already, but the rows that carry ``at = {temp = 85}`` would otherwise ask for a point of
their own and the bench would run twice.

Run of 2026-12-23
-----------------

The run started at 22:52 UTC with ``python3 tools/crossings.py`` on the committed design with
fc_typ = 32 and qc_typ = 3 (the fp DAC at (28 + fc) units, the tail headroom divider at 0.243 of
vdd). All ten runs gave their figures. These are schematic figures from that run.

============ ======= ====== ========== ========== ========== ======= =========== ========== ==========
crossing     fp      Q      BP gain    LP gain    noise      fc code sat. margin CM PM, LP  CM PM, BP
             (MHz)          (dB)       (dB)       (uV)               (mV)        (deg)      (deg)
============ ======= ====== ========== ========== ========== ======= =========== ========== ==========
ss_hot_low   2.0003  7.1050 -1.1430    -1.0590    349.46     70      27.64       76.637     75.842
ff_cold_high 1.9951  9.6208 1.4715     1.5777     341.24     10      77.96       70.316     65.554
ff_hot_low   1.9936  8.5749 0.4835     0.5832     379.92     24      24.74       72.909     69.551
tt_bcs       2.0001  9.0367 0.9304     1.0370     357.72     17      67.90       72.699     68.716
tt_wcs       2.0008  7.9461 -0.1703    -0.0824    341.52     55      88.39       75.347     71.535
============ ======= ====== ========== ========== ========== ======= =========== ========== ==========

The whole run took about 50 s of wall time, three runs at a time.

Findings
--------

The trim search brings fp to within 0.3% of 2.0 MHz at every crossing, with codes from 10 to
70, so every search ends well inside the code range. Both node gains stay inside +-2 dB and every CM case has
65.5 deg or more.

These figures miss:

- Q is 9.62 at ff_cold_high, above the 9.5 limit. qc_typ = 4 would bring it to about 9.4 and
  leave the three corners at 7.1 to 8.6, but the typical Q code is chosen to centre Q over the
  three locked corners, which qc_typ = 3 does. The case is on the pending list.
- The saturation margin is 27.6 mV at ss_hot_low (a tail with the static 40 mV input) and 24.7 mV
  at ff_hot_low (XG3's cascode), against the 30 mV design target. Both devices are in saturation.
- The output noise is 341 to 380 uV at every crossing, above the 300 uV of the stretch row.

Earlier runs
------------

A run at 21:56 UTC, before the CM amplifier and the tail headroom were changed, gave BP CM margins
of 48.4 to 55.3 deg, Q 9.97 at ff_cold_high and 7.7 mV of saturation margin at ff_hot_low. A run
at 22:31 UTC, with the tail headroom at 0.224 of vdd, found the LP loop opened at vcmcl unstable at
ss_hot_low and fc = 127 (the outer CM loop of doc/failures.rst), which the divider at 0.243 of vdd
removed.
