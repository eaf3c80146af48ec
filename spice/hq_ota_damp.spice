.subckt hq_ota_damp inp inn outp outn vtail vcasn vload vcmc vdd vss

* SPLIT TAILS
* gm/ID 20 at 0.57 uA (tt, qc_typ), the Q DAC's share of a finger, on vtq. The same
* 3 x 4 um finger as in hq_ota, so the Q DAC's mirror ratios hold
XMtp sp vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMtn sn vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DEGENERATION
* one finger of the 8-finger cell's resistor, so Gm3 follows Gm over the corners
XR sp sn vss rppd w=0.5u l=100u

* INPUT PAIR
* gm/ID 22 at the Q DAC's current, one finger of the pair that XGin, XG1 and XG2 use
XM1 dp inp sp vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 dn inn sn vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS CASCODES
* gm/ID 27, one finger of the cascode that XGin, XG1 and XG2 use
XM3 outn vcasn dp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 outp vcasn dn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOADS
* fixed part at gm/ID 17, the same finger as in hq_ota. It carries more than this tail, and
* the BP node's CM amplifier takes the difference from the other cells' CM parts
XM5 outn vload vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6 outp vload vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* CM part at gm/ID 18.5, the same finger as in hq_ota
XM7 outn vcmc vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XM8 outp vcmc vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* WIRE LOADS
Xw1 sp vss cparasitic c=3f
Xw2 sn vss cparasitic c=3f
Xw3 dp vss cparasitic c=2f
Xw4 dn vss cparasitic c=2f
Xw5 outp vss cparasitic c=5f
Xw6 outn vss cparasitic c=5f
.ends hq_ota_damp
