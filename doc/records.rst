Long records
============

The tuning maps, the distortion sweeps and the noise shares take too long for CI, so they run
from the Verilog-A model outside it, each with points checked against the transistor filter.
``make records`` runs ``python3 tools/records.py maps sweeps noise``, which runs the command
benches maps, sweeps and noise through ``signoff sim`` with the cells as in CI (the five drawn
cells from their Magic extraction, hq_bias and hq_ota_damp from their schematics). Each run has
its own folder under ``build/records/``. The script gathers the CSV files that the benches write
into ``doc/records/`` (generated, not hand-written) and a list of the runs with their CPU time and
result (``*_runs.csv``). A run that fails is listed there as failed, with its reason.

The figures below are from the run started on 2026-12-24 at 03:54 UTC (maps and sweeps) and
04:02 UTC (noise), on the committed design.

Tuning maps
-----------

The maps bench runs block runs on a grid of code pairs, fc 0, 16, 32 ... 112 and 127 at qc 0, 7
and 15 (27 pairs), all in one ngspice run: the deck holds the transistor filter and a fixture of
each cell whose sources copy the filter's node voltages, and at each pair its control loop sets
the code sources and takes one ac point at 2 MHz. Between the grid's points each model parameter
is interpolated in code, by a cubic spline over fc and a parabola over qc. The model filter then
gives fp, Q and both node gains at every fc for qc 0, 7 and 15, and at every qc for the fc code
nearest 2.0 MHz. Five code pairs off the grid (fc 8, 72 and 120 at qc 7, and qc 3 and 11 at the
tuned fc) are run on the transistor filter as well.

The block runs take about 9 s a code pair (one op of the filter and twelve cell copies), which
is why the model sees a grid and not every code. The checks show what the interpolation costs.

============ ====== ========== ============ ========== ========== =========== ============== =================
point        tuned  fp, fc 0   fp, fc 127   Q, qc 0    Q, qc 7    Q, qc 15    gains BP / LP  largest check
             fc     (MHz)      (MHz)        (tuned)    (tuned)    (tuned)     (dB, qc 7)     error, fp / Q
============ ====== ========== ============ ========== ========== =========== ============== =================
tt           32     1.390      2.804        9.88       8.28       7.30        +0.26 / +0.38  0.068% / 0.24%
ss_cold      44     1.326      2.545        8.07       7.08       6.45        -1.09 / -0.98  0.071% / 0.21%
ff_hot       22     1.487      3.082        10.35      8.47       7.34        +0.51 / +0.64  0.065% / 0.22%
ss_hot_low   70     1.148      2.325        7.65       6.75       6.18        -1.35 / -1.24  0.071% / 0.22%
ff_cold_high 10     1.722      3.415        11.74      9.44       8.08        +1.33 / +1.46  0.073% / 0.25%
ff_hot_low   24     1.455      3.067        9.96       8.21       7.13        +0.24 / +0.37  0.062% / 0.22%
tt_bcs       17     1.575      3.251        10.77      8.78       7.58        +0.73 / +0.86  0.066% / 0.23%
tt_wcs       55     1.239      2.444        8.95       7.72       6.96        -0.28 / -0.17  0.071% / 0.24%
============ ====== ========== ============ ========== ========== =========== ============== =================

The crossings are those of ``doc/crossings.rst``. The tuned codes found on the model map are the
codes that the trim search finds on the transistors there. Every point can be tuned to 2.0 MHz
with at least 10 codes to spare at either end, and with qc 7 Q stays between 6.75 and 9.44. Q also
falls as fc rises (8.94 at fc 8 and 6.83 at fc 120 at tt), because the node loss of the PMOS loads
grows faster with current than Gm does (XG1's output conductance a side over its Gm is 0.015 at fc 0,
0.019 at fc 32 and 0.029 at fc 127 in the tt block runs). The full maps are in ``doc/records/tuning_map.csv``, the
checks in ``doc/records/tuning_checks.csv`` and the curves in ``doc/tuning_map.png``.
