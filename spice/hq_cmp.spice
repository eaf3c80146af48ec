.subckt hq_cmp inp inn az clk en q vtail vdd vss

* COUPLING
* Each input is zeroed to vb while azs is high and each stage's offset is then held on the next
* pair of capacitors, so what is left is the switches' charge mismatch and the latch's offset
* over the gain. With en = 0 the zeroing switches of g1 stay open, so LP sees 24 fF in series
* with g1's own 4 fF as in the open phase, and not 24 fF into a held node.
XCp g1a inp cap_cmim w=4u l=4u $ 24 fF, about 0.85 of a step reaches g1; g1 on the top plate
XCn g1b inn cap_cmim w=4u l=4u

* BIAS
* two tail fingers of the filter, 2.4 uA that follow the fp code
XMb1 nb vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb2 nb vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* opens the leg with en = 0
XMbe pb en nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror diode, the stage tails are 5 of it
XMbp pb pb vdd vdd sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* holds pb at vdd with en = 0, so no PMOS leg conducts
XMbu pb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1/12 of the diode's current, 0.2 uA at the typical code
XMvp vb pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vb 0.07 to 0.27 V over corners and codes, low so that the tails keep Vdsat at ss_cold and fc
* 127; 32 um2 of gate keep it still when the switches open
XMvn vb vb vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* en = 0: the zeroing level of g2 goes to vss
XMvd vb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMl1 nl vtail vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one tail finger
XMle vl en nl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vl, a PMOS Vsg below vdd, so the latch pair starts near moderate inversion
XMlp vl vl vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 1
* The latch reads the stages' late copy of the input at 3T/4, so their delay moves the second
* sampling instant: the cell reads its pins 1.2 to 1.5 ns before clk at the typical code, which
* is what the stage current is for.
* 11.8 uA at the typical code; 60 um wide for a Vdsat of 0.13 V at 30 uA, ss_cold and fc 127
XM1t s1 pb vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* small, since Cgs and Miller divide the step at g1
XM1a o1a g1a s1 s1 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b o1b g1b s1 s1 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1c o1a o1a vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ diode
XM1d o1b o1b vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* cross-coupled at 7/8 of the diode, gain about 5
XM1e o1a o1b vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM1f o1b o1a vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* minimum size, their charge mismatch is what stays after zeroing
XS1a g1a azs vb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1b g1b azs vb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* STAGE 2
XC2a o1a g2a cap_cmim w=6.3u l=6.3u $ 60 fF
XC2b o1b g2b cap_cmim w=6.3u l=6.3u
XM2t s2 pb vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XM2a o2a g2a s2 s2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b o2b g2b s2 s2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2c o2a o2a vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM2d o2b o2b vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM2e o2a o2b vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM2f o2b o2a vss vss sg13_lv_nmos w=1.4u l=0.5u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XS2a g2a azi vb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2b g2b azi vb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LATCH INPUTS
XC3a o2a g3a cap_cmim w=6.3u l=6.3u $ 60 fF
XC3b o2b g3b cap_cmim w=6.3u l=6.3u
* Transmission gates: vl sits mid-rail, where the PMOS alone is off at ss_cold (Vsg 0.42 to 0.56 V
* against 0.62 V of threshold). The NMOS is long for its lower threshold and carries the reset
* there with 0.17 V of overdrive or more.
XS3a g3a azip vl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3b g3b azip vl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3c g3a azi vl vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3d g3b azi vl vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STRONGARM LATCH
* fires while clkn is low and resets x1, x2, la and lb to vss while it is high
XL0 ls clkn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.2 mV of the input-referred offset, 8 samples at tt
XL1 la g3a ls vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 lb g3b ls vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 x1 x2 la vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 x2 x1 lb vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL5 x1 x2 vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL6 x2 x1 vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL7 x1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL8 x2 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL9 la clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL10 lb clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT LATCH
* equal inverters on x1 and x2, then a NAND latch that en = 0 holds at q = 0
XI1n sb x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1p sb x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2n rb x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2p rb x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQp1 q sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQn1 q sb nq vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XQn2 nq qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRp1 qb rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRp2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRp3 qb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRn1 qb rb nr1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XRn2 nr1 q nr2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XRn3 nr2 en vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* CONTROL
* azi = az or not en, so g2 and g3 are held while the cell is off; azs = az and en, so g1 floats
* then; clkn = not (clk and en)
XEn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XAn azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAp azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZp1 azi azb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZp2 azi en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZn1 azi azb nz vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XZn2 nz en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XJn azip azi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJp azip azi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XYp1 azsb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XYp2 azsb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XYn1 azsb az ny vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XYn2 ny en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWn azs azsb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWp azs azsb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKp1 clkn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKp2 clkn en vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKn1 clkn clk nk vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKn2 nk en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* WIRE LOADS
Xw1 g1a vss cparasitic c=1f
Xw2 g1b vss cparasitic c=1f
Xw3 o1a vss cparasitic c=2f
Xw4 o1b vss cparasitic c=2f
Xw5 g2a vss cparasitic c=1f
Xw6 g2b vss cparasitic c=1f
Xw7 o2a vss cparasitic c=2f
Xw8 o2b vss cparasitic c=2f
Xw9 g3a vss cparasitic c=1f
Xw10 g3b vss cparasitic c=1f
Xw11 x1 vss cparasitic c=1f
Xw12 x2 vss cparasitic c=1f
Xw13 pb vss cparasitic c=3f
Xw14 vb vss cparasitic c=3f
Xw15 vl vss cparasitic c=2f
Xw16 clkn vss cparasitic c=2f
Xw17 azi vss cparasitic c=3f
Xw19 azs vss cparasitic c=2f
Xw18 q vss cparasitic c=2f
.ends hq_cmp
