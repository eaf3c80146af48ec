* Ideal gm-C bandpass biquad (fp = 2.0 MHz, Q = 8, 0 dB) for tests/test_wrdata.py.
* C dv(bp)/dt = gin*vin - gq*v(bp) - gm*v(lp);  C dv(lp)/dt = gm*v(bp)
* w0 = gm/C, Q = gm/gq, peak gain = gin/gq.  Regenerate: ngspice -b biquad_ac.cir
.param c0=1p gm0={2*3.141592653589793*2e6*c0} gq0={gm0/8}
Vin in 0 dc 0 ac 1
Gin 0 bp in 0 {gq0}
Gq bp 0 bp 0 {gq0}
Gfb bp 0 lp 0 {gm0}
Cbp bp 0 {c0}
Gfw 0 lp bp 0 {gm0}
Clp lp 0 {c0}
.control
ac dec 100 1.4e6 2.8e6
set wr_singlescale
set wr_vecnames
wrdata biquad_ac.txt v(bp) v(lp) mag(v(bp))
.endc
.end
