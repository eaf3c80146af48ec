* BIAS
* The kit-level hq_bias at code fc (qc at its typical code) gives vtail and vcm, so the cell's
* currents and levels follow the corner and the fp code as they do in the filter.
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ
.param fcb0='fc-2*floor(fc/2)' fcb1='floor(fc/2)-2*floor(fc/4)' fcb2='floor(fc/4)-2*floor(fc/8)'
.param fcb3='floor(fc/8)-2*floor(fc/16)' fcb4='floor(fc/16)-2*floor(fc/32)'
.param fcb5='floor(fc/32)-2*floor(fc/64)' fcb6='floor(fc/64)-2*floor(fc/128)'
.param qcb0='qc-2*floor(qc/2)' qcb1='floor(qc/2)-2*floor(qc/4)' qcb2='floor(qc/4)-2*floor(qc/8)'
.param qcb3='floor(qc/8)-2*floor(qc/16)'
Iref vbias iref 10u
Vfc0 fc0 0 {vdd*fcb0}
Vfc1 fc1 0 {vdd*fcb1}
Vfc2 fc2 0 {vdd*fcb2}
Vfc3 fc3 0 {vdd*fcb3}
Vfc4 fc4 0 {vdd*fcb4}
Vfc5 fc5 0 {vdd*fcb5}
Vfc6 fc6 0 {vdd*fcb6}
Vqc0 qc0 0 {vdd*qcb0}
Vqc1 qc1 0 {vdd*qcb1}
Vqc2 qc2 0 {vdd*qcb2}
Vqc3 qc3 0 {vdd*qcb3}
Xbias iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 qc0 qc1 qc2 qc3 0 vtail vtq vcasn vcase vload vcm vcml vbias 0 hq_bias
