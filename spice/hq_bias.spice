.subckt hq_bias iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 qc0 qc1 qc2 qc3 pd vtail vtq vcasn vcase vload vcm vcml vdd vss

* REFERENCE
* gm/ID 20, 64 DAC units (0.5 x 2 um), so one unit carries iref/64 (0.16 uA at 10 uA). The
* cascode from the iref node holds every DAC unit at the diode's own drain voltage, because
* these units lose 35% of current a volt.
XMcr iref iref s1 vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMsr s1 vdd nref vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMref nref nref vss vss sg13_lv_nmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u

* FP DAC
* master current is (29 + fc) units at gm/ID 20, so fc = 0 gives 0.48 of the typical current.
* 29 rather than 28 fixed units lift the top code to 2.8 MHz at tt on the extracted core. Each
* branch has a series switch in deep triode (1 to 2 mV), the fixed one too.
XMd29 d29 nref vss vss sg13_lv_nmos w=14.5u l=2u ng=29 as=2.83p ad=2.83p ps=26.32u pd=26.32u
XMs29 dsum vdd d29 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
* the DAC cascode is twice XMcr, so it keeps its Vds at fc = 127
XMcd pm iref dsum vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* MASTER
* gm/ID 15, 8 units of 8 fingers (0.5 x 2 um), 1.2 uA a unit at fc_typ. Every PMOS below is
* built from the same 0.5 um finger, so the Q DAC's 1/8 units match it. The low density keeps
* the copies out of triode at fc = 127 and 1.08 V, where gm/ID 9 left XMpk and XMcd in triode.
XMpm pm pm vdd vdd sg13_lv_pmos w=32u l=2u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u

* TAIL LINE
* gm/ID 16, 2 tail fingers at 2 PMOS units, the same device as a cell's tail finger
XMpt vtail pm vdd vdd sg13_lv_pmos w=8u l=2u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
XMnt vtail vtail vss vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LOAD LINE
* a tail finger under a pair finger at vcm, so its drain sits where a cell's tail does, into
* 1.375 fixed-load fingers at gm/ID 17. A fixed load then carries 3/4 of a tail finger at the
* cell's own Vds (the extra 3% covers the loads' higher drain voltage).
XMnl nl vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMnl2 vload vcm nl vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpl vload vload vdd vdd sg13_lv_pmos w=16.5u l=4u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u

* Q DAC
* PMOS units of 1/8 of a master unit, so (12 + qc) of them carry (12 + qc)/64 of the master
* current into the vtq diode of 19 XG3 tail units, and XG3's 4 units a side carry
* 0.5 (12 + qc)/19 of a tail finger. The 0.5 leaves room for the node loss at BP, which adds to
* Gm3. The units drain at vtq, which sits near vtail, so their Vds and that of
* the tail line's PMOS move together over the corners. The NMOS switches pass the low end.
XMq12 q12 pm vdd vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
XMr12 vtq vdd q12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq0 q0 pm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0 vtq qc0 q0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq1 q1 pm vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMr1 vtq qc1 q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq2 q2 pm vdd vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMr2 vtq qc2 q2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq3 q3 pm vdd vdd sg13_lv_pmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XMr3 vtq qc3 q3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnq vtq vtq vss vss sg13_lv_nmos w=14.25u l=8u ng=19 as=2.82p ad=2.82p ps=22.52u pd=22.52u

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
* LP's reference vcml sits a tail finger's current x 8 kohm above vcm, about 10 mV. XG1 takes
* BP to LP, so its pair and cascode share the pair's Vgs plus this step, and XG1 is the cell
* whose stack is shortest at the signal peak at ff_hot. XG2, the other way round, has room.
XMpc vcml pm vdd vdd sg13_lv_pmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XRl vcml vcm vss rppd w=0.5u l=16u
XMrc vcm vcm sr vss sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtc sr vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsv dt pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pd switch, 0.4 to 0.65 kohm
XRv dt sr vss rhigh w=0.5u l=232u
XRs sr vss vss rhigh w=0.5u l=74.5u
XCc vcm vss cap_cmim w=10u l=10u

* CASCODE LINES
* replica of a cascode finger whose source node dr sits 1.25 uA x 200 kohm of rppd above sr,
* so the pair keeps about 0.25 V across it and the cascode what is left of the pair's Vgs. The
* sink at sr takes that current back out of the divider. XG4's line vcase sits a tail finger's
* current x 15 kohm below vcasn, in the replica's own drain: XG4's input and output swing in
* phase at fp, so its cascode loses the node swing while its pair has room to spare.
XMpk vcasn pm vdd vdd sg13_lv_pmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XRe vcasn vcase vss rppd w=0.5u l=30u
XMrk vcase vcasn dr vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtk dr vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMfk dr pf vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XRk1 dr dk1 vss rppd w=0.5u l=154u
XRk2 dk1 dk2 vss rppd w=0.5u l=154u
XRk3 dk2 sr vss rppd w=0.5u l=75u
XMsk sr nref vss vss sg13_lv_nmos w=4u l=2u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u

* POWER-DOWN
* Static paths from vdd to vss: iref's own (XMcr, XMsr, XMref), the DAC into the master (XMpm),
* the tail line (XMpt, XMnt), the load line (XMpl, XMnl2, XMnl), the Q DAC (XMq*, XMr*,
* XMnq), the fixed current (XMpf, XMcf, XMdf), the CM reference (XMpc, XRl, XMrc, XMtc), the
* cascode lines (XMpk, XRe, XMrk, XMtk, XMfk, XRk1 to XRk3, XMsk) and the divider (XRv, XRs).
* In power-down each is cut by a device whose gate line sits at its own rail, and the divider
* by XMsv.
XMin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The NMOS clamps are 0.3 x 0.13 um because the halo gives the short device the highest Vth:
* 0.2 nA off at ff_hot against 4 nA at 0.5 x 0.5 um, which took 0.17% from vtail.
XMoi iref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMot vtail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoq vtq pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMok vcasn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ vcase follows through XRe
XMoc vcm pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ vcml follows through XRl
XMom pm pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMol vload pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMof pf pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
Xw1 pm vss cparasitic c=20f
Xw2 vtail vss cparasitic c=40f
Xw3 vload vss cparasitic c=40f
Xw4 vtq vss cparasitic c=10f
Xw5 vcasn vss cparasitic c=40f
Xw12 vcase vss cparasitic c=20f
Xw6 vcm vss cparasitic c=30f
Xw9 dsum vss cparasitic c=10f
Xw10 nref vss cparasitic c=20f
Xw11 pdb vss cparasitic c=10f
.ends hq_bias
