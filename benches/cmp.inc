* SUPPLY
* the bias sources have their own supply, so that i(Vsup) is the cell's current alone
Vsup vdd 0 {vdd}
Vbias vbias 0 {vdd}

* CLOCKS
* 500 ns periods on the 16 MHz grid: az high on [0, 125 ns), clk high on [375, 437.5 ns). en
* rises with the second period, so the first one holds the cell off. A deck that sets enable
* to 0 keeps it off throughout.
.param per=500n edge=0.5n enable=1
Vaz caz 0 pulse(0 {vdd} 0 {edge} {edge} {125n-edge} {per})
Raz caz az 1k
Vclk cclk 0 pulse(0 {vdd} 375n {edge} {edge} {62.5n-edge} {per})
Rclk cclk clk 1k
Ven cen 0 pwl(0 0 {per} 0 {per+edge} {vdd*enable})
Ren cen en 1k

* DRIVER
* LP's CM, about 10 mV above vcm, with 30 mV of differential offset. The kit's rppd (5 kohm) and
* 2 pF a side stand in for node LP.
Elcm lcm 0 vcm 0 1
Bp drvp 0 v = v(lcm) + 10m + 15m + 0.5 * v(st)
Bn drvn 0 v = v(lcm) + 10m - 15m - 0.5 * v(st)
XRp drvp lpp 0 rppd w=0.5u l=10u
XRn drvn lpn 0 rppd w=0.5u l=10u
XClp lpp 0 cap_cmim w=36.5u l=36.5u
XCln lpn 0 cap_cmim w=36.5u l=36.5u
Vmp lpp inp dc 0
Vmn lpn inn dc 0

* DUT
Xdut inp inn az clk en q vtail vdd 0 hq_cmp

* LOAD
* one flip-flop input and its wire
Cq q 0 5f
