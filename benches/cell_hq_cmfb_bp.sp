hq_cmfb_bp common-mode transconductance into the BP node's CM loads

* SUPPLY
Vsup vdd 0 {vdd}

* BIAS
* One tail finger's current at fc_typ into a diode tail finger. vcm is a transconductor's pair
* finger on 0.243 of vdd, as in hq_bias.
Itail vdd vtail 1.25u
XMbt vtail vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Icm vdd vcm 1.25u
XMbc vcm vcm sr 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vhr sr 0 {0.243*vdd}

* DRIVER
* outp and outn move together by vstep about vcm
Vstep step vcm dc 0
Vp outp step dc 0
Vn outn step dc 0

* DUT
Xdut outp outn vcm vcmc vtail vdd 0 hq_cmfb_bp

* LOAD
* the CM parts of the loads of XGin and XG2 (8 fingers a side), XG4 (7) and XG3 (1). Their
* drains are held at vcm through a buffer, because the replica's current must not reach the
* vcm diode.
XMl ld vcmc vdd vdd sg13_lv_pmos w=86.4u l=2u ng=48 as=16.956p ad=16.416p ps=108.84u pd=104.64u
Vl ld lb dc 0
El lb 0 vcm 0 1

* ANALYSIS
.control
save v(vcm) v(vcmc) i(Vl)
dc Vstep -10m 10m 10m
let vcm_v = v(vcm)[1]
let vcmc_v = v(vcmc)[1]
let iload_ua = i(Vl)[1] * 1e6
let gm_cm_us = (i(Vl)[0] - i(Vl)[2]) / 20m * 1e6
print vcm_v vcmc_v iload_ua gm_cm_us
.endc
.end
