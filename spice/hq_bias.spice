.subckt hq_bias iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 qc0 qc1 qc2 qc3 vtail vtq vcasn vload vcm vdd vss

* REFERENCE
* gm/ID 20, 64 DAC units (0.5 x 2 um), so one unit carries iref/64 (0.16 uA at 10 uA). The
* cascode from the iref node holds every DAC unit at the diode's own drain voltage, because
* these units lose 35% of current a volt.
XMcr iref iref s1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMsr s1 vdd nref vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMref nref nref vss vss sg13_lv_nmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u

* FP DAC
* master current is (28 + fc) units at gm/ID 20, so fc = 0 gives 0.47 of the typical current
* and fp reaches 1.4 MHz at tt. Each branch has a series switch in deep triode (1 to 2 mV), the
* fixed one too.
XMd28 d28 nref vss vss sg13_lv_nmos w=14u l=2u ng=28 as=2.81p ad=2.66p ps=26.24u pd=24.64u
XMs28 dsum vdd d28 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd0 d0 nref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs0 dsum fc0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1 d1 nref vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMs1 dsum fc1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 d2 nref vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMs2 dsum fc2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3 d3 nref vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XMs3 dsum fc3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4 d4 nref vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
XMs4 dsum fc4 d4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd5 d5 nref vss vss sg13_lv_nmos w=16u l=2u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
XMs5 dsum fc5 d5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd6 d6 nref vss vss sg13_lv_nmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u
XMs6 dsum fc6 d6 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcd pm iref dsum vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* MASTER
* gm/ID 9, 8 PMOS units (1.25 x 2 um), 1.25 uA a unit at fc = 32. Strong inversion for
* matching, since every line below copies it
XMpm pm pm vdd vdd sg13_lv_pmos w=10u l=2u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u

* TAIL LINE
* gm/ID 16, 2 tail fingers at 2.5 uA, the same device as a cell's tail finger
XMpt vtail pm vdd vdd sg13_lv_pmos w=2.5u l=2u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMnt vtail vtail vss vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LOAD LINE
* a tail finger under a pair finger at vcm, so its drain sits where a cell's tail does, into
* 1.375 fixed-load fingers at gm/ID 17. A fixed load then carries 3/4 of a tail finger at the
* cell's own Vds (the extra 3% covers the loads' higher drain voltage).
XMnl nl vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMnl2 vload vcm nl vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpl vload vload vdd vdd sg13_lv_pmos w=16.5u l=4u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u

* Q DAC
* nq sets 1/8 of a tail finger in each DAC unit (gm/ID 26), then the sum (12 + qc)/8 is
* mirrored 3:19 (gm/ID 16) into 0.75 of a tail finger, so XG3's finger carries 0.5 (12 + qc)/19
* of a tail finger. The 0.5 leaves room for the node loss at BP, which adds to Gm3. The cascode
* holds the DAC drains near nq, because these long devices still lose 20% of current a volt.
XMpq1 nq pm vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMnq nq nq vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMq12 q12 nq vss vss sg13_lv_nmos w=36u l=4u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
XMr12 qsum vdd q12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq0 q0 nq vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr0 qsum qc0 q0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq1 q1 nq vss vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMr1 qsum qc1 q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq2 q2 nq vss vss sg13_lv_nmos w=12u l=4u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMr2 qsum qc2 q2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq3 q3 nq vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMr3 qsum qc3 q3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcq pq iref qsum vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpq pq pq vdd vdd sg13_lv_pmos w=9.5u l=2u ng=19 as=1.88p ad=1.88p ps=17.52u pd=17.52u
XMpo vtq pq vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
XMnq2 vtq vtq vss vss sg13_lv_nmos w=2.25u l=4u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u

* FIXED CURRENT
* 8 DAC units into a PMOS unit (gm/ID 9), 1.25 uA that does not follow the fp code
XMdf df nref vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XMcf pf iref df vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpf pf pf vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* CM REFERENCE
* replica of a pair finger on a tail finger whose source node sr sits on a divider at 0.243 of
* vdd, so vcm is the pair's Vgs plus about 0.25 V of tail headroom at 1.08 V and 0.29 V at
* 1.32 V.
* The divider is one material, so only its ratio counts. Headroom that rises with vdd keeps the
* tails' gds low where the supply allows it, because that gds closes the outer CM loop through
* XG1 and XG2, and a fixed 0.225 V left the LP loop opened at vcmcl unstable at ff_hot.
XMpc vcm pm vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMrc vcm vcm sr vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtc sr vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRv vdd sr vss rhigh w=0.5u l=232u
XRs sr vss vss rhigh w=0.5u l=74.5u
XCc vcm vss cap_cmim w=10u l=10u

* CASCODE LINE
* replica of a cascode finger whose source node dr sits 1.25 uA x 200 kohm of rppd above sr,
* so the pair keeps 0.25 V across it and the cascode what is left of the pair's Vgs. The sink
* at sr takes that current back out of the divider.
XMpk vcasn pm vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMrk vcasn vcasn dr vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtk dr vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMfk dr pf vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XRk1 dr dk1 vss rppd w=0.5u l=154u
XRk2 dk1 dk2 vss rppd w=0.5u l=154u
XRk3 dk2 sr vss rppd w=0.5u l=77u
XMsk sr nref vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u

* WIRE LOADS
Xw1 pm vss cparasitic c=20f
Xw2 vtail vss cparasitic c=40f
Xw3 vload vss cparasitic c=40f
Xw4 vtq vss cparasitic c=10f
Xw5 vcasn vss cparasitic c=40f
Xw6 vcm vss cparasitic c=30f
Xw7 pq vss cparasitic c=5f
Xw8 nq vss cparasitic c=5f
Xw11 qsum vss cparasitic c=5f
Xw9 dsum vss cparasitic c=10f
Xw10 nref vss cparasitic c=20f
.ends hq_bias
