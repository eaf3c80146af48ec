# Heiquad

Heiquad is a fully differential 2.0 MHz, Q = 8 gm-C bandpass biquad for the low-IF channel filter
of a short-range receiver. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim and rppd, and runs
from 1.08 to 1.32 V over -20 to 85 C. The loop is the two-integrator loop of one lossless and one
lossy integrator ("Generation of Continuous-Time Two Integrator Loop OTA Filter Structures",
section V) with signal-node swing equalization: XG4 takes 7/8 of the input current back, so the
bandpass and lowpass nodes both peak near 0 dB instead of at Q.

```
                          XG3 (1, crossed: damping)
                            +-----+
                            v     |
 inp/inn --> XGin (8) ----> BP (bpp/bpn, XC2, XCMB) ----> XG1 (8) ----> LP (lpp/lpn, XC1, XCML)
        \--> XG4 (7, crossed) --^  ^                                          |
                                   +---------- XG2 (8, crossed) <--------------+

 hq_bias: iref, fc6..fc0, qc3..qc0 -> vtail, vtq, vcasn, vload, vcm (pin)
```

The numbers are unit fingers of one transconductor cell at one current density. Every code pin
is a static level (0 or vdd). The CM reference vcm is a pin, for the driving stage.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, DC at vcm (the driver returns to vcm) |
| bpp, bpn | out | bandpass node, about 0 dB at fp |
| lpp, lpn | out | lowpass node, about 0 dB at fp |
| vcm | out | CM reference for the driving stage |
| iref | in | 10 uA reference current into the pin |
| fc6..fc0 | in | fp code, master current (28 + fc)/64 of iref, static 0 or vdd |
| qc3..qc0 | in | Q code, XG3's tail 0.5 (12 + qc)/19 of a finger, static 0 or vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

The typical codes are fc_typ = 32 (what the trim search finds at tt) and qc_typ = 3 (which centres
Q over the three corners), in benches/codes.inc.

## Design notes

- No PMOS cascodes: the tables left no band for them at 1.08 V, so the loads are long PMOS with
  W/L = 3 and the cells have no vcasp pin. The Q code takes up the node loss at BP.
- The input pair is 0.15 um long, the shortest that keeps the window open at ss_cold while the
  pair and its cascode still fit in one Vgs at ff_hot.
- vcm is a pair finger's Vgs above a tail headroom of 0.243 of vdd. The headroom rises with the
  supply because the tails' gds closes a positive outer CM loop through XG1 and XG2.
- doc/failures.rst keeps the failures met on the way and doc/design_review.rst the review
  findings with the bench or row that covers each.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one run of
`signoff run signoff/heiquad.toml` on the committed design (SIGNOFF OPEN, with the model row
open). The full per-corner values are in build/signoff/heiquad/spec/values.csv after a run.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| fp, tuned (MHz) | 1.94 to 2.06 | 1.997 (fc 32) | 1.995 (fc 44) | 1.991 (fc 22) | met |
| Q at qc_typ = 3, tuned | 6.5 to 9.5 | 8.53 | 7.24 | 8.78 | met |
| BP gain at fp (dB) | 0 +-2 | +0.44 | -0.98 | +0.69 | met |
| LP gain at fp (dB) | 0 +-2 | +0.53 | -0.89 | +0.79 | met |
| HD3, 80 mV peak at fp (dBc) | -35 or less | -57.0 | -61.2 | -55.9 | met |
| CM phase margin, LP (deg, 6 cases) | 55 or more | 73.9 and up | 77.1 and up | 71.7 and up | met |
| CM phase margin, BP (deg, 6 cases) | 55 or more | 69.9 and up | 74.7 and up | 67.2 and up | met |
| power at typical codes (uW) | 200 or less | 157.5 | | | met |
| 2.0 over 3.0 MHz, typical codes (dB) | 13 or more | 17.3 | | | met |
| 2.0 over 3.0 MHz, tuned (dB) | 13 or more | 17.3 | 15.9 | 17.6 | met |
| kick decay, typical codes | 0.1 or less | 0.0020 | 0.0016 | 0.0013 | met |
| start-up settling (us) | 20 or less | 3.4 | 4.7 | 3.2 | met |
| mismatch, 30 samples at ss_cold | Q 6 to 11, fp sigma 3% or less, decay 0.1 or less | | Q 7.22 to 8.04, sigma 0.92%, decay 0.0022 or less | | met |
| mismatch, node gains (project rows) | 0 +-2 dB | | BP -1.30 to +0.26, LP -1.20 to +0.41 | | met |
| saturation margin (project row, mV) | 30 or more | 81.2 | 97.8 | 34.0 | met |
| output noise, 1 to 3 MHz (uV, stretch) | 300 or less | 348 | 297 | 385 | missed |
| fp at fc = 0 and 127 (MHz, stretch) | 1.4 or less, 2.8 or more | 1.371 and 2.822 | | | met |
| model fp against transistors | 3% or less | | | | not built |

Slow, 85 C, 1.08 V is run as a governing case (project rows): fp 2.000 MHz at fc 70, Q 7.11 and
27.6 mV of saturation margin. The crossings outside CI are recorded in doc/crossings.rst.

Rows that are not met yet, and every part not built yet, are listed in `signoff/pending`.

## Use

The typical-corner response, written to doc/response_tt.png (BP and LP, schematic):

    make response

The tests (pytest on the measurement code, then `signoff run` on every configuration in signoff/):

    make check

One bench at one corner while designing: `make sim BENCH=tune CORNER=ss_cold`.

## Tools

The project needs `signoff` (the sign-off command), ngspice with OSDI and the IHP SG13G2 kit under
PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (`.ci/run` installs the Python
packages). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failure is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top heiquad |
| benches/ | ngspice decks, the bench environment (dut.inc) and the typical codes (codes.inc) |
| heiquad/ | measurement, trim search and command benches (Python) |
| tools/ | gm/ID tables, the split top for cmloop, plots, crossings |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design failures, the design review table, plots |
