Heiquad supply current in power-down with iref off
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad
Vsp srcp vcm dc 0
Vsn srcn vcm dc 0

.control
* POWER-DOWN
* The receiver switches its bias generator with pd, so the reference current is 0 here.
let level = @vsup[dc]
alter vpd dc = $&level
alter iref dc = 0

* SETTLED TRANSIENT
* Leakage charges the floating inner nets slowly, so the current is read after 40 us.
* Nothing switches, so 500 ns steps do: 20 ns steps read the same current within 0.2%.
save i(vsup)
tran 500n 50u
let idd = -i(vsup)*1e9
meas tran idd_pd_na avg idd from=40u to=50u
.endc
.end
