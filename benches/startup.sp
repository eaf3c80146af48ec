Heiquad start-up from a supply ramp
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0
.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.txt v(bpp) v(bpn) v(lpp) v(lpn) v(vcm)
foreach src vsup vfc0 vfc1 vfc2 vfc3 vfc4 vfc5 vfc6 vqc0 vqc1 vqc2 vqc3 iref
  let level = @{$src}[dc]
  alter @{$src}[pwl] = [ 0 0 10u $&level ]
  print level
end
save v(vsup) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm) v(cf5) i(vsup)
tran 2n 40u 0 10n uic
wrdata startup_tran.txt v(vsup) v(bpp) v(bpn) v(lpp) v(lpn) v(vcm) v(cf5)
.endc
.end
