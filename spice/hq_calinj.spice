.subckt hq_calinj inj injb en bpp bpn vtail vdd vss

* TAIL
* two half-width tail fingers (1.5 x 4 um) in series, so the stack carries 1/4 of a 3 x 4 um tail
* finger (0.3 uA at fc_typ) with the cells' own L and Vth, and follows Gm3 over corners and codes.
* Sinking from one side gives half of it as differential current, about 30 mV at LP. The upper
* device is the stack's cascode.
XMt1 tm vtail vss vss sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt2 td vtail tm vss sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ENABLE
* series switch in the drain path, so en = 0 leaves no current and the tail's source untouched
XMe com en td vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEERING PAIR
* minimum length and small width to keep the gate charge that each inj edge puts on BP small.
* At 1.08 V the on device runs in saturation and cascodes the tail.
XMa bpp inj com vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb bpn injb com vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FEEDTHROUGH DUMMIES
* Each BP side also gets a half-width shorted device on the opposite level, so the gate-drain
* overlap charge of every edge cancels. Without them the edges alone put 0.32 mV at 2.0 MHz on
* LP in quadrature with the signal, which moves the decision by 0.6 mV (ss_cold, fc 45).
XMda bpp injb bpp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMdb bpn inj bpn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* WIRE LOADS
Xw1 com vss cparasitic c=1f
Xw2 td vss cparasitic c=1f
Xw3 tm vss cparasitic c=0.5f
Xw4 inj vss cparasitic c=2f
Xw5 injb vss cparasitic c=2f
Xw6 en vss cparasitic c=2f
.ends hq_calinj
