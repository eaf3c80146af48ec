.subckt heiquad_cal inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd
+ cal_en inj injb az cmp_clk cmp_q clk rst_n start manual fc_in6 fc_in5 fc_in4 fc_in3 fc_in2 fc_in1
+ fc_in0 done fail vdd vss

* FILTER
XF inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az
+ cmp_clk cmp_q vdd vss heiquad

* LOGIC
* hq_cal runs in Icarus through d_cosim, whose model line the deck gives (hq_cal_logic), since
* it names the compiled file. The vectors go most significant bit first.
* clk is an event node: the 16 MHz clock reaches only the logic, and as an analog source through
* a bridge it would force four time points a cycle on the whole filter.
Ain [rst_n pd start manual fc_in6 fc_in5 fc_in4 fc_in3 fc_in2 fc_in1 fc_in0 cmp_q]
+ [d_rst_n d_pd d_start d_manual d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp] hq_cal_pins_in
Alogic [clk d_rst_n d_pd d_start d_manual d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_cmp]
+ [d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_inj d_injb d_az d_cmp_clk d_en d_done d_fail] hq_cal_logic
Aout [d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_inj d_injb d_az d_cmp_clk d_en d_done d_fail]
+ [o_fc6 o_fc5 o_fc4 o_fc3 o_fc2 o_fc1 o_fc0 o_inj o_injb o_az o_cmp_clk o_en done fail] hq_cal_pins_out

* The bridges stand for the logic's input and output cells: a threshold at half the supply with
* 10 ps of delay on the way in, and a 0.3 ns edge behind 1 kohm on the way out, about a
* sg13g2 buffer's drive. Every output comes from one bank of flip-flops on one clock edge.
.model hq_cal_pins_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model hq_cal_pins_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.3n t_fall=0.3n
Rfc6 o_fc6 fc6 1k
Rfc5 o_fc5 fc5 1k
Rfc4 o_fc4 fc4 1k
Rfc3 o_fc3 fc3 1k
Rfc2 o_fc2 fc2 1k
Rfc1 o_fc1 fc1 1k
Rfc0 o_fc0 fc0 1k
Rinj o_inj inj 1k
Rinjb o_injb injb 1k
Raz o_az az 1k
Rclk o_cmp_clk cmp_clk 1k
Ren o_en cal_en 1k

* WIRE LOADS
* the calibration lines run from the logic beside the macro to the two cells, about 100 um;
* cmp_q's load is the logic's input and its wire on the bench
Xw1 inj vss cparasitic c=15f
Xw2 injb vss cparasitic c=15f
Xw3 az vss cparasitic c=15f
Xw4 cmp_clk vss cparasitic c=15f
Xw5 cal_en vss cparasitic c=15f
.ends heiquad_cal
