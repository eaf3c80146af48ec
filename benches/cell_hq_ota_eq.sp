hq_ota_eq transconductance at 2 MHz, outputs held at the node CM

* SUPPLY
Vsup vdd 0 {vdd}

* BIAS
* The filter's tail finger current at the typical codes into a diode tail finger, and the lines
* of the bias cell built from the same fingers, so every bias follows the corner as it does there.
Itail vdd vtail 1.17u
XMbt vtail vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* vcm, a pair finger's Vgs above a tail finger whose drain sits at 0.243 of vdd
Icm vdd vcm 1.17u
XMbc vcm vcm sr 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbs sr vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRv vdd sr 0 rhigh w=0.5u l=232u
XRs sr 0 0 rhigh w=0.5u l=74.5u
* vcasn, a cascode finger on a tail finger whose drain sits 1.17 uA x 200 kohm above sr
Icas vdd vcasn 1.17u
XMbk vcasn vcasn dr 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbd dr vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Ifk vdd dr 1.17u
XRk dr sr 0 rppd w=0.5u l=385u
Isk sr 0 1.17u
* vload, a tail finger under a pair finger at vcm into 1.375 fixed-load fingers
XMbn nl vtail 0 0 sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMbp vload vcm nl 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbl vload vload vdd vdd sg13_lv_pmos w=16.5u l=4u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u
* vcmc, a quarter of a tail finger into a CM-load finger
Icmc vcmc 0 0.29u
XMbm vcmc vcmc vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* DRIVER
* 1 V differential at the inputs, both at vcm
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180

* DUT
Xdut inp inn outp outn vtail vcasn vload vcmc vdd 0 hq_ota_eq

* LOAD
* outp and outn held at vcm through a buffer, so the output currents do not reach the vcm diode
Ecm cm 0 vcm 0 1
Voutp outp cm dc 0
Voutn outn cm dc 0

* ANALYSIS
.control
save i(Voutp) i(Voutn)
ac lin 1 2meg 2meg
let gm_us = abs(i(Voutp) - i(Voutn)) / 2 * 1e6
print gm_us
.endc
.end
