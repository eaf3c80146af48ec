* Common-mode amplifier of node BP (CM loads of XGin, XG4, XG2 and XG3, 48 units)
.subckt hq_cmfb_bp outp outn vcm vcmc vtail vdd vss

* TAILS
* four tail units a pair, twice the LP amplifier, for the node's three times larger CM load
XMta sa vtail vss vss sg13_lv_nmos w=5u l=2u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XMtb sb vtail vss vss sg13_lv_nmos w=5u l=2u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u

* DIFFERENCE PAIRS
XMa1 x outp sa vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMa2 vcmc vcm sa vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMb1 x outn sb vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMb2 vcmc vcm sb vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* DIODE LOADS
* 16 CM-load units at 5 uA, the same 0.31 uA a unit as at LP
XMx x x vdd vdd sg13_lv_pmos w=28.8u l=2u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
XMy vcmc vcmc vdd vdd sg13_lv_pmos w=28.8u l=2u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u

* WIRE LOADS
Xw1 sa vss cparasitic c=2f
Xw2 sb vss cparasitic c=2f
Xw3 x vss cparasitic c=2f
Xw4 vcmc vss cparasitic c=25f
.ends hq_cmfb_bp
