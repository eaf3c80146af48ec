.subckt hq_ota_eq inp inn outp outn vtail vcasn vload vcmc vdd vss

* SPLIT TAILS
* gm/ID 16 at 1.18 uA a finger (tt, typical codes). W x L = 12 um2 a finger for current match
* between XGin and XG4, and L = 4 um for a low gds, because the tail's gds turns input CM into
* output CM and closes a positive CM loop through XG1 and XG2
XMtp sp vtail vss vss sg13_lv_nmos w=21u l=4u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u
XMtn sn vtail vss vss sg13_lv_nmos w=21u l=4u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u

* DEGENERATION
* seven fingers of the 8-finger cell's resistor, so Gm4 stays 7/8 of Gm at every corner
XR sp sn vss rppd w=3.5u l=100u

* INPUT PAIR
* gm/ID 18.5, L = 0.15 um keeps Vgs above the stack at ff_hot and inside the window at ss_cold
XM1 dp inp sp vss sg13_lv_nmos w=3.5u l=0.15u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u
XM2 dn inn sn vss sg13_lv_nmos w=3.5u l=0.15u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u

* NMOS CASCODES
* gm/ID 24, so Vdsat stays near 4 kT/q. L = 0.5 um for an intrinsic gain of about 25, because
* the cascoded pair is half of the node loss at BP
XM3 outn vcasn dp vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XM4 outp vcasn dn vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u

* LOADS
* fixed part, 3/4 of the tail at gm/ID 17. W/L = 3 keeps Vdsat near 0.13 V, because
* at 1.08 V only 0.25 V is left across it, and L = 4 um keeps gds/ID near 0.04 per volt
XM5 outn vload vdd vdd sg13_lv_pmos w=84u l=4u ng=7 as=17.76p ad=17.76p ps=98.96u pd=98.96u
XM6 outp vload vdd vdd sg13_lv_pmos w=84u l=4u ng=7 as=17.76p ad=17.76p ps=98.96u pd=98.96u
* CM part, 1/4 of the tail at gm/ID 18.5, L = 2 um to keep vcmc's gate load small
XM7 outn vcmc vdd vdd sg13_lv_pmos w=12.6u l=2u ng=7 as=2.664p ad=2.664p ps=17.36u pd=17.36u
XM8 outp vcmc vdd vdd sg13_lv_pmos w=12.6u l=2u ng=7 as=2.664p ad=2.664p ps=17.36u pd=17.36u

.ends hq_ota_eq
