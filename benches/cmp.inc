* SUPPLY
* the bias sources have their own supply, so that i(Vsup) is the cell's current alone
Vsup vdd 0 {vdd}
Vbias vbias 0 {vdd}

* BIAS
* one tail finger's current into a diode tail finger, and vcm from a pair finger on 0.243 of
* vdd, as in the cell benches. itail is 1.18 uA at the typical codes, 0.56 uA at fc = 0 and
* 3.0 uA at fc = 127.
.param itail=1.18u
Itail vbias vtail {itail}
XMbt vtail vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Icm vbias vcm {itail}
XMbc vcm vcm sr 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vhr sr 0 {0.243*vdd}

* CLOCKS
* 500 ns periods on the 16 MHz grid: az high on [0, 125 ns), clk high on [375, 437.5 ns). en
* rises with the second period, so the first one holds the cell off. The dc values are the
* levels of the load measurement (en = 1, az = 1, clk = 0).
.param per=500n edge=0.5n
Vaz caz 0 dc {vdd} pulse(0 {vdd} 0 {edge} {edge} {125n-edge} {per})
Raz caz az 1k
Vclk cclk 0 dc 0 pulse(0 {vdd} 375n {edge} {edge} {62.5n-edge} {per})
Rclk cclk clk 1k
Ven cen 0 dc {vdd} pwl(0 0 {per} 0 {per+edge} {vdd})
Ren cen en 1k

* DRIVER
* LP's CM, about 10 mV above vcm, with 30 mV of differential offset. The kit's rppd (5 kohm) and
* 2 pF a side stand in for node LP.
Elcm lcm 0 vcm 0 1
Bp srcp 0 v = v(lcm) + 10m + 15m + 0.5 * v(st)
Bn srcn 0 v = v(lcm) + 10m - 15m - 0.5 * v(st)
Vacp srcp drvp dc 0 ac 0.5
Vacn srcn drvn dc 0 ac 0.5 180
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
