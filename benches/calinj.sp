hq_calinj steering and off currents, BP sides held at the node CM

* SUPPLY
Vsup vdd 0 {vdd}

* BIAS
* the filter's tail finger current at the typical codes into a diode tail finger
Itail vdd vtail 1.17u
XMbt vtail vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* vcm, a pair finger's Vgs above a tail finger whose drain sits at 0.243 of vdd
Icm vdd vcm 1.17u
XMbc vcm vcm sr 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbs sr vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRv vdd sr 0 rhigh w=0.5u l=232u
XRs sr 0 0 rhigh w=0.5u l=74.5u

* LEVELS
.param inj_on=1 injb_on=0 en_on=1
Vinj inj 0 {vdd*inj_on}
Vinjb injb 0 {vdd*injb_on}
Ven en 0 {vdd*en_on}

* LOAD
* bpp and bpn held at vcm through a buffer, each through its own ammeter
Ecm cm 0 vcm 0 1
Vbpp cm bpp dc 0
Vbpn cm bpn dc 0

* DUT
Xdut inj injb en bpp bpn vtail vdd 0 hq_calinj

* ANALYSIS
.control
save i(vbpp) i(vbpn)

* inj high, then injb high
op
let on = i(vbpp) * 1e9
let side = abs(i(vbpn)) * 1e9
echo "on_na = $&on"
echo "side_leak_na = $&side"
alterparam inj_on=0
alterparam injb_on=1
reset
op
let on = i(vbpn) * 1e9
let side = abs(i(vbpp)) * 1e9
echo "on_na = $&on"
echo "side_leak_na = $&side"

* en low, idle and with inj high
alterparam en_on=0
alterparam injb_on=0
reset
op
let off = abs(i(vbpp)) * 1e9 + abs(i(vbpn)) * 1e9
echo "off_na = $&off"
alterparam inj_on=1
reset
op
let off = abs(i(vbpp)) * 1e9 + abs(i(vbpn)) * 1e9
echo "off_inj_na = $&off"
.endc
.end
