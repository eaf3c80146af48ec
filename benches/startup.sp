Heiquad start-up from a supply ramp
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0

.control
set wr_singlescale
set wr_vecnames

* FULL-SUPPLY OPERATING POINT
op
wrdata startup_op.txt v(bpp) v(bpn) v(lpp) v(lpn) v(vcm)

* RAMP
* The code pins and iref ramp with vdd, as logic and a reference on the same supply would.
* Left at their full values, they would bias the DACs while vdd is still 0.
foreach source vsup vfc0 vfc1 vfc2 vfc3 vfc4 vfc5 vfc6 vqc0 vqc1 vqc2 vqc3 iref
  let level = @{$source}[dc]
  alter @{$source}[pwl] = [ 0 0 10u $&level ]
end

save v(vdd) v(bpp) v(bpn) v(lpp) v(lpn)
tran 2n 40u 0 10n uic
wrdata startup_tran.txt v(vdd) v(bpp) v(bpn) v(lpp) v(lpn)
.endc
.end
