Heiquad response at the typical codes
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac 0.5 180

* ANALYSIS
.control
set wr_singlescale
set wr_vecnames
ac dec 400 300k 12Meg
let hbp = v(bpp) - v(bpn)
let hlp = v(lpp) - v(lpn)
wrdata response.txt hbp hlp
.endc
.end
