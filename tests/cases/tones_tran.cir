* Tones for tests/test_wrdata.py: real ngspice timesteps, known spectra.
* v(x): 1 MHz at 0.5 V plus 3 MHz at 5 mV (HD3 = -40 dBc).
* v(y): 2 MHz at 0.3 V plus 3 MHz at 0.1 V (ratio +9.54 dB).  Regenerate: ngspice -b tones_tran.cir
V1 x m sin(0 0.5 1e6)
V3 m 0 sin(0 5e-3 3e6)
V4 y k sin(0 0.3 2e6)
V5 k 0 sin(0 0.1 3e6)
R1 x 0 1k
R2 y 0 1k
.control
tran 15n 2.2u 0 15n
set wr_singlescale
set wr_vecnames
wrdata tones_tran.txt v(x) v(y)
.endc
.end
