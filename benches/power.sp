Heiquad supply power at rest
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0
.control
save v(vsup) i(vsup)
tran 10n 15u
let psup = -v(vsup)*i(vsup)*1e6
meas tran power_uw avg psup from=12u to=15u
.endc
.end
