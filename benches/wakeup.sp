Heiquad wake-up from power-down with the codes held
.include $ROOT/benches/codes.inc
.param fc=0 qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0

.control
set wr_singlescale
set wr_vecnames
let level = @vsup[dc]
let iref_on = @iref[dc]

foreach code 0 127
  alterparam fc = $code
  reset

  * OPERATING POINT
  * from a settled transient with pd low, because a failed op would pass for one silently
  alter @vpd[pwl] = [ 0 0 1 0 ]
  alter @iref[pwl] = [ 0 $&iref_on 1 $&iref_on ]
  save v(pd) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm) v(xdut.vtail) v(xdut.vtq) v(xdut.vcasn) v(xdut.vcase) v(xdut.vload) v(xdut.vcml) v(xdut.vcmcb) v(xdut.vcmcl)
  tran 50n 20u
  wrdata wakeup_op_fc{$code}.txt v(pd) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm) v(xdut.vtail) v(xdut.vtq) v(xdut.vcasn) v(xdut.vcase) v(xdut.vload) v(xdut.vcml) v(xdut.vcmcb) v(xdut.vcmcl)
  destroy all

  * WAKE-UP
  * 3 us in power-down with iref off (the run starts from the power-down operating point), then
  * pd falls and iref comes on together. At most 50 ns a step: against 10 ns the wake-up time at
  * tt was the same to 1 ns (10.269 us) and the run 17 times shorter.
  alter @vpd[pwl] = [ 0 $&level 3u $&level 3.001u 0 ]
  alter @iref[pwl] = [ 0 0 3u 0 3.001u $&iref_on ]
  tran 50n 35u
  wrdata wakeup_fc{$code}.txt v(pd) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm) v(xdut.vtail) v(xdut.vtq) v(xdut.vcasn) v(xdut.vcase) v(xdut.vload) v(xdut.vcml) v(xdut.vcmcb) v(xdut.vcmcl)
  destroy all
end
.endc
.end
