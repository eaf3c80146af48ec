hq_cmp decision offset, decision delay and supply current
.include $ROOT/benches/cmp_itail.inc
.include $ROOT/benches/cmp.inc

* STEPS
* A differential step rises at T/2 and returns to zero after the latch has reset. It is +10, -10
* and +10 mV in periods 1 to 3, so q falls, rises and falls, and in periods 4 to 53 it walks a
* staircase from smin in 50 stairs of dstep, one a period. 0.2 mV stairs add 0.06 mV rms of
* rounding to an offset of sigma 0.3 mV, and the run ends after the last stair.
.param smin=-5m dstep=0.2m big=10m
Vwin win 0 pulse(0 1 {per/2} 5n 5n 190n {per})
Bstep st 0 v = v(win) * ((floor(time/{per}) == 2) ? -{big} : (floor(time/{per}) < 4) ? {big}
+ : {smin} + {dstep} * (floor(time/{per}) - 4))

* ANALYSIS
.control
set wr_singlescale
set wr_vecnames
save v(q) v(clk) v(st) v(vdd) i(vsup)
* At most 1 ns a step: with 2 ns one mismatch sample at ff_hot stopped on 'timestep too small'
* as the latch fired.
tran 1n 27u 0 1n
meas tran isup_off avg i(vsup) from=100n to=450n
meas tran isup_on avg i(vsup) from=1u to=2u
let idd_off_na = -isup_off * 1e9
let idd_on_ua = -isup_on * 1e6
print idd_off_na idd_on_ua
wrdata cmp_tran.txt v(q) v(clk) v(st) v(vdd)
.endc
.end
