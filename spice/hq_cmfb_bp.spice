.subckt hq_cmfb_bp outp outn vcm vcmc vtail vdd vss

* TAILS
* gm/ID 16, eight tail fingers a pair, four times the LP amplifier, so the diode at vcmc keeps
* its pole well above the UGF of a loop that drives the node's 48 CM loads
XMta sa vtail vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMtb sb vtail vss vss sg13_lv_nmos w=24u l=4u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* DIFFERENCE PAIRS
* gm/ID 17 to 19
XMa1 x outp sa vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMa2 vcmc vcm sa vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMb1 x outn sb vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMb2 vcmc vcm sb vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* DIODE LOADS
* gm/ID 16 to 18.5, 32 CM-load fingers at 10 uA, the same 0.31 uA a finger as at LP
XMx x x vdd vdd sg13_lv_pmos w=57.6u l=2u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u
XMy vcmc vcmc vdd vdd sg13_lv_pmos w=57.6u l=2u ng=32 as=11.48p ad=10.94p ps=73.96u pd=69.76u

.ends hq_cmfb_bp
