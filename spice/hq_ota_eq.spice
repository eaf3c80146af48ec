* Transconductor, 7 unit fingers (XG4, the equalizing path)
.subckt hq_ota_eq inp inn outp outn vtail vcasn vload vcmc vdd vss

* SPLIT TAILS
* gm/ID 20 at 1.25 uA a finger. W x L = 12 um2 for current match, and a low gds, because
* the tail's gds turns input CM into output CM and closes a positive loop through XG1 and XG2
XMtp sp vtail vss vss sg13_lv_nmos w=21u l=4u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u
XMtn sn vtail vss vss sg13_lv_nmos w=21u l=4u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u

* DEGENERATION
* gm R/2 about 0.6, so Gm is 50 uS with the cell's third-order term near -43 dBc at 80 mV
XR sp sn vss rppd w=3.5u l=100u

* INPUT PAIR
* gm/ID 18, L = 0.15 um keeps Vgs above the stack at ff_hot and inside the window at ss_cold
XM1 dp inp sp vss sg13_lv_nmos w=3.5u l=0.15u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u
XM2 dn inn sn vss sg13_lv_nmos w=3.5u l=0.15u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u

* NMOS CASCODES
* weak inversion, so Vdsat stays near 4 kT/q. L = 0.5 um for an intrinsic gain of about 25,
* because the cascoded pair is most of the node loss at BP
XM3 outn vcasn dp vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XM4 outp vcasn dn vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u

* LOADS
* fixed part takes 3/4 of the tail. W/L = 1 keeps Vdsat near 0.15 V at ss_cold, where the
* window is tightest, and L = 4 um keeps gds/ID near 0.04 per volt
XM5 outn vload vdd vdd sg13_lv_pmos w=84u l=4u ng=7 as=17.76p ad=17.76p ps=98.96u pd=98.96u
XM6 outp vload vdd vdd sg13_lv_pmos w=84u l=4u ng=7 as=17.76p ad=17.76p ps=98.96u pd=98.96u
* CM part, short to keep vcmc's gate load small
XM7 outn vcmc vdd vdd sg13_lv_pmos w=12.6u l=2u ng=7 as=2.664p ad=2.664p ps=17.36u pd=17.36u
XM8 outp vcmc vdd vdd sg13_lv_pmos w=12.6u l=2u ng=7 as=2.664p ad=2.664p ps=17.36u pd=17.36u

* WIRE LOADS
Xw1 sp vss cparasitic c=3f
Xw2 sn vss cparasitic c=3f
Xw3 dp vss cparasitic c=2f
Xw4 dn vss cparasitic c=2f
Xw5 outp vss cparasitic c=5f
Xw6 outn vss cparasitic c=5f
.ends hq_ota_eq
