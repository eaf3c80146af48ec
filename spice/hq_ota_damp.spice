.subckt hq_ota_damp inp inn outp outn vtail vload vcmc vdd vss

* SPLIT TAILS
* four 0.75 x 8 um units a side, matched to the 19 units of the vtq diode in hq_bias. L = 8 um
* because the diode's Vds (its Vgs) and this tail's Vds (sp) part with the Q code, and the
* longer units keep the ratio within 5% over the code range
XMtp sp vtail vss vss sg13_lv_nmos w=3u l=8u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
XMtn sn vtail vss vss sg13_lv_nmos w=3u l=8u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u

* DEGENERATION
* 0.8 of a finger of the 8-finger cell's resistor, so gm R/2 and Gm3 follow Gm over the corners
XR sp sn vss rppd w=0.5u l=125u

* INPUT PAIR
* 0.8 of a pair finger of hq_ota, near its current density at qc_typ. No cascode: the cell is wired
* across its own node, so each pair device's drain and gate are one net and a cascode could only
* take Vds from the pair (27.5 mV in triode at the signal peak, ff_hot). Without it the pair keeps
* Vds = Vgs.
XM1 outn inp sp vss sg13_lv_nmos w=0.4u l=0.15u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2 outp inn sn vss sg13_lv_nmos w=0.4u l=0.15u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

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
Xw5 outp vss cparasitic c=5f
Xw6 outn vss cparasitic c=5f
.ends hq_ota_damp
