hq_cmp latch-input reset, reset switches and stage tails at code fc
.include $ROOT/benches/cmp_code.inc
.include $ROOT/benches/cmp.inc

* STEPS
* Steps of +10 and -10 mV alternate from period 1 on, so the latch's kickback onto g3 changes
* sign with every decision.
.param big=10m
Vwin win 0 pulse(0 1 {per/2} 5n 5n 190n {per})
Bstep st 0 v = v(win) * {big} * (2 * (floor(time/{per}) - 2 * floor(time/{per}/2)) - 1)

* ANALYSIS
.control
set wr_singlescale
set wr_vecnames
save v(q) v(az) v(st) v(vdd) v(xdut.g3a) v(xdut.g3b)
* tails' saturation and the reset switches' overdrive
save @n.xdut.xm1t.nsg13_lv_pmos[vds] @n.xdut.xm1t.nsg13_lv_pmos[vdss] @n.xdut.xm2t.nsg13_lv_pmos[vds] @n.xdut.xm2t.nsg13_lv_pmos[vdss]
save @n.xdut.xs1a.nsg13_lv_nmos[vgs] @n.xdut.xs1a.nsg13_lv_nmos[vth] @n.xdut.xs1b.nsg13_lv_nmos[vgs] @n.xdut.xs1b.nsg13_lv_nmos[vth]
save @n.xdut.xs2a.nsg13_lv_nmos[vgs] @n.xdut.xs2a.nsg13_lv_nmos[vth] @n.xdut.xs2b.nsg13_lv_nmos[vgs] @n.xdut.xs2b.nsg13_lv_nmos[vth]
save @n.xdut.xs3a.nsg13_lv_pmos[vgs] @n.xdut.xs3a.nsg13_lv_pmos[vth] @n.xdut.xs3c.nsg13_lv_nmos[vgs] @n.xdut.xs3c.nsg13_lv_nmos[vth]
save @n.xdut.xs3b.nsg13_lv_pmos[vgs] @n.xdut.xs3b.nsg13_lv_pmos[vth] @n.xdut.xs3d.nsg13_lv_nmos[vgs] @n.xdut.xs3d.nsg13_lv_nmos[vth]
save @n.xdut.xl7.nsg13_lv_nmos[vgs] @n.xdut.xl7.nsg13_lv_nmos[vth] @n.xdut.xl8.nsg13_lv_nmos[vgs] @n.xdut.xl8.nsg13_lv_nmos[vth]
save @n.xdut.xl9.nsg13_lv_nmos[vgs] @n.xdut.xl9.nsg13_lv_nmos[vth] @n.xdut.xl10.nsg13_lv_nmos[vgs] @n.xdut.xl10.nsg13_lv_nmos[vth]
* At most 1 ns a step, as in the offset bench, since the latch fires every period.
tran 1n 2.5u 0 1n
wrdata cmp_reset.txt v(q) v(az) v(st) v(vdd) v(xdut.g3a) v(xdut.g3b) @n.xdut.xm1t.nsg13_lv_pmos[vds] @n.xdut.xm1t.nsg13_lv_pmos[vdss] @n.xdut.xm2t.nsg13_lv_pmos[vds] @n.xdut.xm2t.nsg13_lv_pmos[vdss] @n.xdut.xs1a.nsg13_lv_nmos[vgs] @n.xdut.xs1a.nsg13_lv_nmos[vth] @n.xdut.xs1b.nsg13_lv_nmos[vgs] @n.xdut.xs1b.nsg13_lv_nmos[vth] @n.xdut.xs2a.nsg13_lv_nmos[vgs] @n.xdut.xs2a.nsg13_lv_nmos[vth] @n.xdut.xs2b.nsg13_lv_nmos[vgs] @n.xdut.xs2b.nsg13_lv_nmos[vth] @n.xdut.xs3a.nsg13_lv_pmos[vgs] @n.xdut.xs3a.nsg13_lv_pmos[vth] @n.xdut.xs3c.nsg13_lv_nmos[vgs] @n.xdut.xs3c.nsg13_lv_nmos[vth] @n.xdut.xs3b.nsg13_lv_pmos[vgs] @n.xdut.xs3b.nsg13_lv_pmos[vth] @n.xdut.xs3d.nsg13_lv_nmos[vgs] @n.xdut.xs3d.nsg13_lv_nmos[vth] @n.xdut.xl7.nsg13_lv_nmos[vgs] @n.xdut.xl7.nsg13_lv_nmos[vth] @n.xdut.xl8.nsg13_lv_nmos[vgs] @n.xdut.xl8.nsg13_lv_nmos[vth] @n.xdut.xl9.nsg13_lv_nmos[vgs] @n.xdut.xl9.nsg13_lv_nmos[vth] @n.xdut.xl10.nsg13_lv_nmos[vgs] @n.xdut.xl10.nsg13_lv_nmos[vth]
.endc
.end
