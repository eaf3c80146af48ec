.subckt hq_cal_supply pd vdd_search vdd vss

* HEADER
* Thick-oxide PMOS, off with Vgs = 0 while pd is high: 12 pA/um at ff_hot against 3.3 nA/um for
* a minimum-length sg13_lv_pmos, for about nine times its on-resistance a micron. The search's
* own capacitance holds little of its charge at a clock edge, so the droop is about the peak
* current times the on-resistance. 120 fingers of 5 um give about 41 ohm at ss_cold with the gate
* at 0 V, and vdd_search then dips 32 mV at peaks of 0.9 mA with the wake count running (40 fingers
* dipped 66 mV). pd drives the gate straight from the pin.
XMhead vdd_search pd vdd vdd sg13_hv_pmos w=600u l=0.4u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u

* WIRE LOADS
Xw1 pd vss cparasitic c=10f
.ends hq_cal_supply
