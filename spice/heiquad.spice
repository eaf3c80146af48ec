.subckt heiquad inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd vss

* LOSSY INTEGRATOR, NODE BP
* XG4 takes 7/8 of XGin's current back, so both nodes peak at 0 dB instead of at Q
XGin inp inn bpp bpn vtail vcasn vload vcmcb vdd vss hq_ota
XG4 inp inn bpn bpp vtail vcase vload vcmcb vdd vss hq_ota_eq
XG2 lpp lpn bpn bpp vtail vcasn vload vcmcb vdd vss hq_ota
XG3 bpp bpn bpn bpp vtq vload vcmcb vdd vss hq_ota_damp
XC2 bpp bpn vss hq_cint
XCMB bpp bpn vcm vcmcb vtail vdd vss hq_cmfb_bp

* LOSSLESS INTEGRATOR, NODE LP
XG1 bpp bpn lpp lpn vtail vcasn vload vcmcl vdd vss hq_ota
XC1 lpp lpn vss hq_cint
XCML lpp lpn vcml vcmcl vtail vdd vss hq_cmfb_lp

* CALIBRATION
XCI inj injb cal_en bpp bpn vtail vdd vss hq_calinj
XCMP lpp lpn az cmp_clk cal_en cmp_q vtail vdd vss hq_cmp

* BIAS
XB iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 qc0 qc1 qc2 qc3 pd vtail vtq vcasn vcase vload vcm vcml vdd vss hq_bias

* WIRE LOADS
* BP runs to four cells, LP to one
Xw1 bpp vss cparasitic c=20f
Xw2 bpn vss cparasitic c=20f
Xw3 lpp vss cparasitic c=8f
Xw4 lpn vss cparasitic c=8f
Xw5 vtail vss cparasitic c=60f
Xw6 vcasn vss cparasitic c=60f
Xw12 vcase vss cparasitic c=30f
Xw13 vcml vss cparasitic c=10f
Xw7 vload vss cparasitic c=60f
Xw8 vcmcb vss cparasitic c=30f
Xw9 vcmcl vss cparasitic c=10f
Xw10 inp vss cparasitic c=10f
Xw11 inn vss cparasitic c=10f
.ends heiquad
