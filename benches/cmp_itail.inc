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
