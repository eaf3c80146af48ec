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

The run started at 21:56 UTC with ``python3 tools/crossings.py`` (the split top was up to date,
so ``make crossings`` would have run the same). The tree was at commit 77d45eb, with uncommitted
edits by others to the cmloop, mc and startup decks. The cells, ``heiquad.bench_tune`` and
``heiquad.post`` were those of the commit. All ten runs gave their figures. These are schematic
figures from that run.

============ ======= ====== ========== ========== ========== ======= =========== ========== ==========
crossing     fp      Q      BP gain    LP gain    noise      fc code sat. margin CM PM, LP  CM PM, BP
             (MHz)          (dB)       (dB)       (uV)               (mV)        (deg)      (deg)
============ ======= ====== ========== ========== ========== ======= =========== ========== ==========
ss_hot_low   2.0007  6.6028 -1.7673    -1.6919    338.1      70      33.11       77.544     61.815
ff_cold_high 1.9962  9.9659 1.7705     1.8735     348.41     9       49.14       68.595     48.368
ff_hot_low   1.9973  8.6287 0.5574     0.6463     384.15     23      7.73        71.145     53.273
tt_bcs       1.9988  9.1106 0.9981     1.1012     360.49     16      39.98       71.021     51.851
tt_wcs       1.9997  7.8071 -0.3166    -0.2341    339.76     54      51.25       74.446     55.345
============ ======= ====== ========== ========== ========== ======= =========== ========== ==========

The whole run took 50 s of wall time. Each run used between 8 and 16 s of CPU:

============ ============ ==============
crossing     tune (CPU s) cmloop (CPU s)
============ ============ ==============
ss_hot_low   8.2          15.3
ff_cold_high 14.6         13.6
ff_hot_low   10.7         10.7
tt_bcs       13.2         15.8
tt_wcs       12.3         13.6
============ ============ ==============

Findings
--------

The trim search brought fp to within 0.2% of 2.0 MHz at every crossing, with codes from 9 to 70,
so the search ends well inside the code range. Both node gains stay inside +-2 dB, with the
smallest margin at ss_hot_low (-1.77 dB at BP) and ff_cold_high (+1.87 dB at LP).

These figures miss:

- The BP CM loop's phase margin is below 55 deg at three crossings: 48.4 deg at ff_cold_high,
  51.9 deg at tt_bcs and 53.3 deg at ff_hot_low. tt_wcs reaches 55.3 deg. At every crossing the
  worst case is fc = 127 with no external load. The LP loop has 68.6 deg or more everywhere.
- Q is 9.97 at ff_cold_high, above the 9.5 limit, so the one fixed Q code cannot hold Q there.
- The saturation margin is 7.7 mV at ff_hot_low, against the 30 mV design target. It is set by
  the input pair of XG1 with the static 40 mV input, and the device is still in saturation. The
  other crossings have 33 to 51 mV.
- The output noise is 338 to 384 uV at every crossing, above the 300 uV of the stretch row.
