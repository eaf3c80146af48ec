.subckt hq_ota inp inn outp outn vtail vcasn vload vcmc vdd vss

* SPLIT TAILS
* gm/ID 16 at 1.18 uA a finger (tt, typical codes). W x L = 12 um2 a finger for current match
* between XGin and XG4, and L = 4 um for a low gds, because the tail's gds turns input CM into
* output CM and closes a positive CM loop through XG1 and XG2
XMtp sp vtail vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMtn sn vtail vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* DEGENERATION
* gm R/2 about 0.6, so Gm is 50 uS with the cell's third-order term near -43 dBc at 80 mV
XR sp sn vss rppd w=4u l=100u

* INPUT PAIR
* gm/ID 18.5, L = 0.15 um keeps Vgs above the stack at ff_hot and inside the window at ss_cold
XM1 dp inp sp vss sg13_lv_nmos w=4u l=0.15u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XM2 dn inn sn vss sg13_lv_nmos w=4u l=0.15u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u

* NMOS CASCODES
* gm/ID 24, so Vdsat stays near 4 kT/q. L = 0.5 um for an intrinsic gain of about 25, because
* the cascoded pair is half of the node loss at BP
XM3 outn vcasn dp vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM4 outp vcasn dn vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* LOADS
* fixed part, 3/4 of the tail at gm/ID 17. W/L = 3 keeps Vdsat near 0.13 V, because
* at 1.08 V only 0.25 V is left across it, and L = 4 um keeps gds/ID near 0.04 per volt
XM5 outn vload vdd vdd sg13_lv_pmos w=96u l=4u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
XM6 outp vload vdd vdd sg13_lv_pmos w=96u l=4u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
* CM part, 1/4 of the tail at gm/ID 18.5, L = 2 um to keep vcmc's gate load small
XM7 outn vcmc vdd vdd sg13_lv_pmos w=14.4u l=2u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
XM8 outp vcmc vdd vdd sg13_lv_pmos w=14.4u l=2u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u

.ends hq_ota
