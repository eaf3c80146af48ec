.subckt hq_cmfb_lp outp outn vcm vcmc vtail vdd vss

* TAILS
* gm/ID 16, two tail fingers a pair, so 2.5 uA that follows the fp code
XMta sa vtail vss vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMtb sb vtail vss vss sg13_lv_nmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* DIFFERENCE PAIRS
* gm/ID 21, each output against vcm, drains crossed so that only the CM reaches vcmc. The
* loop's UGF is the 16 CM loads' share of the pair's gm over the node's 1.3 pF a side.
XMa1 x outp sa vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2 vcmc vcm sa vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1 x outn sb vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2 vcmc vcm sb vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIODE LOADS
* gm/ID 17, 8 CM-load fingers, so the 2.5 uA here sets 0.31 uA in each CM load of the node
XMx x x vdd vdd sg13_lv_pmos w=14.4u l=2u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
XMy vcmc vcmc vdd vdd sg13_lv_pmos w=14.4u l=2u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u

.ends hq_cmfb_lp
