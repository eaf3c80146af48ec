Heiquad AC response at the typical codes
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac 0.5 180
.control
op
print v(vcm) v(bpp) v(bpn) v(lpp) v(lpn) v(xdut.vtail) v(xdut.vcasn) v(xdut.vload) v(xdut.vcmcb) v(xdut.vcmcl) v(xdut.vtq) i(vsup)
ac dec 100 100k 20Meg
let hbp = (v(bpp)-v(bpn))
let hlp = (v(lpp)-v(lpn))
let mbp = vdb(bpp,bpn)
meas ac pk max mbp
meas ac fpk when mbp=pk
print pk fpk
.endc
.end
