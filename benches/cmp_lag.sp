hq_cmp sampling instant against the latch clock
.include $ROOT/benches/cmp_itail.inc
.include $ROOT/benches/cmp.inc

* STEPS
* A differential step rises at T/2 and returns to zero after the latch has reset. It is +10, -10
* and +10 mV in periods 1 to 3, so q falls, rises and falls. From period 4 on it walks a staircase
* from smin in stairs of dstep, one a period, which finds the offset. From period 105 on a second
* staircase from rmin in stairs of rstep has a ramp on top, which rises at LP's slope at lock
* (30 mV at 2 MHz) from 40 ns before the latch fires: the stair on which q changes tells how long
* before clk the cell reads its input pins.
.param smin=-5m dstep=0.1m rmin=-13m rstep=0.2m big=10m slope=0.377meg ramp=105
Vwin win 0 pulse(0 1 {per/2} 5n 5n 190n {per})
Bstep st 0 v = v(win) * ((floor(time/{per}) == 2) ? -{big} : (floor(time/{per}) < 4) ? {big}
+ : (floor(time/{per}) < {ramp}) ? {smin} + {dstep} * (floor(time/{per}) - 4)
+ : {rmin} + {rstep} * (floor(time/{per}) - {ramp})
+ + {slope} * min(max(time - floor(time/{per}) * {per} - 335n, 0), 60n))

* ANALYSIS
.control
set wr_singlescale
set wr_vecnames
save v(q) v(clk) v(st) v(vdd) v(inp) v(inn)
* At most 1 ns a step: with 2 ns one mismatch sample at ff_hot stopped on 'timestep too small'
* as the latch fired.
tran 1n 70.5u 0 1n
wrdata cmp_tran.txt v(q) v(clk) v(st) v(vdd) v(inp) v(inn)
.endc
.end
