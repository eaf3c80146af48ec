# Heiquad

Heiquad is a fully differential 2.0 MHz, Q = 8 gm-C bandpass biquad for the low-IF channel filter
of a short-range receiver. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim and rppd, and runs
from 1.08 to 1.32 V over -20 to 85 C. The loop is the two-integrator loop of one lossless and one
lossy integrator ("Generation of Continuous-Time Two Integrator Loop OTA Filter Structures",
section V) with signal-node swing equalization: XG4 takes 7/8 of the input current back, so the
bandpass and lowpass nodes both peak near 0 dB instead of at Q.

```
            +--------------------------------- XG2 (8) <------------------+
            |  (crossed)                                                  |
 inp/inn ---+--> XGin (8) --+--> BP (bpp/bpn) --+--> XG1 (8) --> LP (lpp/lpn)
     |                      |   XC2, XCMB       |                XC1, XCML
     +-----> XG4 (7) -------+ (crossed)         |
                            +<-- XG3 (1) <------+  damping, crossed
 hq_bias: iref, fc6..fc0, qc3..qc0 -> vtail, vtq, vcasn, vload, vcm (pin)
```

The numbers are unit fingers of one transconductor cell at one current density. Every code pin
is a static level (0 or vdd). The CM reference vcm is a pin, for the driving stage.

## Results

Figures are from the schematic (no layout is drawn yet), from `signoff run signoff/heiquad.toml`
at the commit that carries this README. The table is the run's spec/table.md, abridged; the full
per-corner values are in build/signoff/heiquad/spec/ after a run.

RESULTS_TABLE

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
