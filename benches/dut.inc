* Bench conditions around the IP: the driver's 500 ohm halves return to vcm, the next stage's
* 0.25 pF on every output, iref from vdd, code pins through 1 kohm, vdd through 1 ohm.
* The deck sets fc, qc, cload (0.25 pF), its own Xdut line and the sources Vsp and Vsn from srcp
* and srcn to vcm.

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 10u

* DRIVER
Rsp srcp inp 500
Rsn srcn inn 500

* CODES
.param fcb0='fc-2*floor(fc/2)' fcb1='floor(fc/2)-2*floor(fc/4)' fcb2='floor(fc/4)-2*floor(fc/8)'
.param fcb3='floor(fc/8)-2*floor(fc/16)' fcb4='floor(fc/16)-2*floor(fc/32)'
.param fcb5='floor(fc/32)-2*floor(fc/64)' fcb6='floor(fc/64)-2*floor(fc/128)'
.param qcb0='qc-2*floor(qc/2)' qcb1='floor(qc/2)-2*floor(qc/4)' qcb2='floor(qc/4)-2*floor(qc/8)'
.param qcb3='floor(qc/8)-2*floor(qc/16)'
Vfc0 cf0 0 {vdd*fcb0}
Vfc1 cf1 0 {vdd*fcb1}
Vfc2 cf2 0 {vdd*fcb2}
Vfc3 cf3 0 {vdd*fcb3}
Vfc4 cf4 0 {vdd*fcb4}
Vfc5 cf5 0 {vdd*fcb5}
Vfc6 cf6 0 {vdd*fcb6}
Vqc0 cq0 0 {vdd*qcb0}
Vqc1 cq1 0 {vdd*qcb1}
Vqc2 cq2 0 {vdd*qcb2}
Vqc3 cq3 0 {vdd*qcb3}
Rfc0 cf0 fc0 1k
Rfc1 cf1 fc1 1k
Rfc2 cf2 fc2 1k
Rfc3 cf3 fc3 1k
Rfc4 cf4 fc4 1k
Rfc5 cf5 fc5 1k
Rfc6 cf6 fc6 1k
Rqc0 cq0 qc0 1k
Rqc1 cq1 qc1 1k
Rqc2 cq2 qc2 1k
Rqc3 cq3 qc3 1k

* NEXT STAGE
Clbpp bpp 0 {cload}
Clbpn bpn 0 {cload}
Cllpp lpp 0 {cload}
Cllpn lpn 0 {cload}

* MODE PINS
* pd and the calibration pins are static logic levels through 1 kohm, all low (filter on,
* calibration off). A deck changes a level with alter, or a clock with alter of [pulse].
Vpd cpd 0 0
Rpd cpd pd 1k
Ven cen 0 0
Ren cen cal_en 1k
Vinj cinj 0 0
Rinj cinj inj 1k
Vinjb cinjb 0 0
Rinjb cinjb injb 1k
Vaz caz 0 0
Raz caz az 1k
Vclk cclk 0 0
Rclk cclk cmp_clk 1k

* LOGIC LOAD
* cmp_q drives one flip-flop input and its wire
Ccmpq cmp_q 0 5f
