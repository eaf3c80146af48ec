hq_cint differential capacitance at 2 MHz

* SUPPLY
Vss vss 0 0

* DRIVER
* both sides at mid-supply, driven in antiphase through 100 ohm
Vsp srcp 0 dc {vdd/2} ac 0.5
Vsn srcn 0 dc {vdd/2} ac 0.5 180
Rsp srcp p 100
Rsn srcn n 100

* DUT
Xdut p n vss hq_cint

* ANALYSIS
.control
save p n vsp#branch vsn#branch
ac lin 1 2meg 2meg
let current = (i(vsn) - i(vsp)) / 2
let admittance = current / (v(p) - v(n))
let cdiff_pf = imag(admittance) / (2 * pi * 2e6) * 1e12
echo "cdiff_pf = $&cdiff_pf"
.endc
.end
