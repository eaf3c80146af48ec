# Heiquad

Heiquad is a fully differential 2.0 MHz, Q = 8 gm-C bandpass biquad for the low-IF channel filter
of a short-range receiver. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim and rppd, and runs
from 1.08 to 1.32 V over -20 to 85 C. The loop is the two-integrator loop of one lossless and one
lossy integrator ("Generation of Continuous-Time Two Integrator Loop OTA Filter Structures",
section V) with signal-node swing equalization: XG4 takes 7/8 of the input current back, so the
bandpass and lowpass nodes both peak near 0 dB instead of at Q.

```
                          XG3 (0.8, crossed: damping)
                            +-----+
                            v     |
 inp/inn --> XGin (8) ----> BP (bpp/bpn, XC2, XCMB) ----> XG1 (8) ----> LP (lpp/lpn, XC1, XCML)
        \--> XG4 (7, crossed) --^  ^                                          |
                                   +---------- XG2 (8, crossed) <--------------+

 hq_bias: iref, fc6..fc0, qc3..qc0 -> vtail, vtq, vcasn, vcase, vload, vcm (pin), vcml
```

The numbers are unit fingers of one transconductor cell at one current density. Every code pin
is a static level (0 or vdd). The CM reference vcm is a pin, for the driving stage.

The datasheet (doc/datasheet.rst) gives the operating conditions, the ports, how the filter is
tuned, every row at the corners and crossings with the run that made it, the offsets and errors
before and after tuning, the noise with and without XG4, the model and the layout.

The typical codes are fc_typ = 32 (what the trim search finds at tt) and qc_typ = 7 (the middle of
the Q code, which centres Q over the corners and the crossings), in benches/codes.inc.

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
extracted) against the transistor filter. The aim was 1% on fp and 5% on Q. In the run of the
Results table (extracted core) it came to within 0.0016% on fp and 0.031% on Q at the three
corners. In the long records (`make records`, doc/records.rst) it is within 0.07% and 0.25% at
codes off the grid of the tuning maps, where the parameters are interpolated in code, its HD3 is
0.2 to 1.3 dB above the transistors' at 80 mV, and its output noise is within 0.4 uV of theirs.

signoff/heiquad.toml names build/va/hq_gm.osdi in `[spice] osdi`, and the command benches load
that same file into their own decks, since signoff hands a command bench no OSDI list. Every run
of a command bench fails on "unrecognized parameter", and a run of the model fails on "singular"
too. The transistor filter's runs are not held to "singular": their op prints "singular matrix"
for the rppd models' internal nodes before gmin stepping converges.

## Results

Every figure below is from one run of `signoff run signoff/heiquad.toml` on the committed design.
Its one failing row, the 30 mV design target, stands on signoff/pending, so the run ends in
SIGNOFF OPEN, which is not a sign-off. The five drawn cells are simulated
from their Magic extraction and hq_bias and hq_ota_damp from their schematics. signoff labels such
a mixed netlist "schematic" in its table and values.csv. The full per-corner values are in
build/signoff/heiquad/spec/values.csv after a run.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| fp, tuned (MHz) | 1.94 to 2.06 | 2.001 (fc 32) | 1.995 (fc 44) | 1.999 (fc 22) | met |
| Q at qc_typ = 7, tuned | 6.5 to 9.5 | 8.27 | 7.08 | 8.47 | met |
| BP gain at fp (dB) | 0 +-2 | +0.26 | -1.09 | +0.51 | met |
| LP gain at fp (dB) | 0 +-2 | +0.38 | -0.98 | +0.64 | met |
| HD3, 80 mV peak at fp (dBc) | -35 or less | -57.6 | -62.0 | -56.2 | met |
| CM phase margin, LP (deg, 18 cases) | 55 or more | 70.3 and up over the three corners | | | met |
| CM phase margin, BP (deg, 18 cases) | 55 or more | 66.0 and up over the three corners | | | met |
| power at typical codes (uW) | 200 or less | 161.8 | | | met |
| 2.0 over 3.0 MHz, typical codes (dB) | 13 or more | 17.1 | | | met |
| 2.0 over 3.0 MHz, tuned (dB) | 13 or more | 17.1 | 15.7 | 17.3 | met |
| kick decay, typical codes | 0.1 or less | 0.0017 | 0.0014 | 0.0010 | met |
| start-up settling (us) | 20 or less | 3.4 | 4.7 | 3.1 | met |
| mismatch, 30 samples at ss_cold | Q 6 to 11, fp sigma 3% or less, decay 0.1 or less | | Q 7.14 to 8.15, sigma 1.03%, decay 0.0027 or less | | met |
| mismatch, node gains (project rows) | 0 +-2 dB | | BP -1.38 to +0.37, LP -1.30 to +0.47 | | met |
| peak margin at the HD3 peak (project row, mV) | 0 or more | 49.1 | 75.2 | 4.9 | met |
| peak margin, design target (project row, mV) | 30 or more | 49.1 | 75.2 | 4.9 | missed |
| bias cells' margin, fc 0 and 127, qc 0 and 15 (mV) | 0 or more | 90.2 | 6.6 | 35.5 | met |
| Q DAC error (project row, %) | 5 or less | 4.09 | 4.34 | 4.05 | met |
| output noise, 1 to 3 MHz (uV, stretch) | 300 or less | 342 | 293 | 377 | missed |
| fp at fc = 0 and 127 (MHz, stretch) | 1.4 or less, 2.8 or more | 1.390 and 2.804 | | | met |
| model fp against transistors (%) | 3 or less | 0.0015 | 0.0013 | 0.0016 | met |
| model Q against transistors (project row, %) | 5 or less | 0.023 | 0.014 | 0.031 | met |
| model fp (MHz), Q, BP and LP gain (dB) (project rows) | as fp, Q and gains | 2.001, 8.27, +0.26, +0.38 | 1.995, 7.08, -1.09, -0.98 | 1.998, 8.47, +0.52, +0.64 | met |

Slow, 85 C, 1.08 V and fast, -20 C, 1.32 V are run as governing cases (project rows): fp 2.003
MHz at fc 70, Q 6.75 and 23.6 mV of peak margin at the first, Q 9.43 at the second. The peak
margin is the least Vds - Vdsat of every signal-path device over the settled cycles of the HD3
run. The crossings outside CI are recorded in doc/crossings.rst.

Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

## Use

The layout (GDS in build/gds) and our rule measurement on it:

    make layout
    make rules

The tests (pytest on the measurement code, the rule measurement, then `signoff run` on every
configuration in signoff/):

    make check

One bench at one corner while designing: `make sim BENCH=tune CORNER=ss_cold`. The long records
outside CI (tuning maps, distortion sweeps and noise shares, doc/records.rst) and the datasheet's
curves from the last signoff run:

    make records
    make plots

## Tools

The project needs `signoff` (the sign-off command), ngspice with OSDI, OpenVAF (`openvaf`, which
`make` runs on the model) and the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk (`.ci/run` installs the Python packages). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failure is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top heiquad |
| layout/ | the gdstk script of the drawn core |
| benches/ | ngspice decks, the bench environment (dut.inc) and the typical codes (codes.inc) |
| model/ | the Verilog-A model of a transconductor cell |
| heiquad/ | measurement, trim search, block runs, the model filter and command benches (Python) |
| tools/ | gm/ID tables, the split top for cmloop, plots, crossings, long records, rule measurement |
| signoff/ | the filter's configuration, one analog configuration a drawn cell, the locked limits and the pending list |
| tests/ | pytest, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | the datasheet, design failures, the design review table, crossings and long records, plots |
