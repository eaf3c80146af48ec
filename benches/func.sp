Heiquad function at the typical codes: a 2.0 MHz and an equal 3.0 MHz tone
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad

* TONES
* 40 mV peak differential each, 20 mV a side
Vsp srcp tp sin(0 20m 2Meg)
Vsp3 tp vcm sin(0 20m 3Meg)
Vsn srcn tn sin(0 20m 2Meg 0 0 180)
Vsn3 tn vcm sin(0 20m 3Meg 0 0 180)

.control
save bpp bpn
tran 4n 22u 0 4n
let vbp = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata tones.txt vbp
.endc
.end
