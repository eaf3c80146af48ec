* Transconductor, 1 unit finger (XG3, the damping resistor 1/Gm3)
.subckt hq_ota_damp inp inn outp outn vtail vcasn vload vcmc vdd vss

* SPLIT TAILS
* gm/ID 20 at 1.25 uA a finger. W x L = 12 um2 for current match, and a low gds, because
* the tail's gds turns input CM into output CM and closes a positive loop through XG1 and XG2
XMtp sp vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMtn sn vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DEGENERATION
* gm R/2 about 0.6, so Gm is 50 uS with the cell's third-order term near -43 dBc at 80 mV
XR sp sn vss rppd w=0.5u l=100u

* INPUT PAIR
* gm/ID 18, L = 0.15 um keeps Vgs above the stack at ff_hot and inside the window at ss_cold
XM1 dp inp sp vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 dn inn sn vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS CASCODES
* weak inversion, so Vdsat stays near 4 kT/q. L = 0.5 um for an intrinsic gain of about 25,
* because the cascoded pair is most of the node loss at BP
XM3 outn vcasn dp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 outp vcasn dn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOADS
* fixed part takes 3/4 of the tail. W/L = 1 keeps Vdsat near 0.15 V at ss_cold, where the
* window is tightest, and L = 4 um keeps gds/ID near 0.04 per volt
XM5 outn vload vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM6 outp vload vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* CM part, short to keep vcmc's gate load small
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
