hq_cmp load on LP with the clocks running and with en = 0
.include $ROOT/benches/cmp_code.inc
.include $ROOT/benches/cmp.inc

* SIGNAL
* 30 mV of 2 MHz at LP's phase at lock, where LP crosses zero at T/4 and 3T/4. Each state is run
* with both signs, so the charge that the switches inject every period, which does not follow
* the signal, drops out of the difference.
.param amp=30m
Bstep st 0 v = {amp} * sin(6.283185307 * (time - {per/4}) / {per})

* ANALYSIS
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) i(vmp) i(vmn) v(vdd)
* the latch fires in the clocked runs: 1 ns steps at most
tran 1n 2u 0 1n
wrdata cmp_load_on_pos.txt v(inp) v(inn) i(vmp) i(vmn) v(vdd)
alterparam amp=-30m
reset
tran 1n 2u 0 1n
wrdata cmp_load_on_neg.txt v(inp) v(inn) i(vmp) i(vmn) v(vdd)
alterparam enable=0
reset
tran 1n 2u 0 1n
wrdata cmp_load_off_neg.txt v(inp) v(inn) i(vmp) i(vmn) v(vdd)
alterparam amp=30m
reset
tran 1n 2u 0 1n
wrdata cmp_load_off_pos.txt v(inp) v(inn) i(vmp) i(vmn) v(vdd)
.endc
.end
