Heiquad common-mode loop gains by double injection
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/build/cmloop/heiquad_cmbreak.spice

* BENCH CONDITIONS
* A copy of benches/dut.inc with the split top in place of heiquad. A change to one is made to both.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 10u
Rsp srcp inp 500
Rsn srcn inn 500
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
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 vdd 0
+ cbamp cbload clamp clload heiquad_cmbreak
Clbpp bpp 0 {cload}
Clbpn bpn 0 {cload}
Cllpp lpp 0 {cload}
Cllpn lpn 0 {cload}

Vsp srcp vcm dc 0
Vsn srcn vcm dc 0

* INJECTION
* Each loop is broken between its CM amplifier (amp) and the CM loads (load). Vinj sits
* between amp and the break (mid) and carries the amplifier's current. The load current is
* read across 1 mohm, because a second 0 V source in series kept the operating point from
* converging by gmin stepping at fc = 127.
Vbinj cbmid cbamp dc 0 ac 0
Rbsen cbmid cbload 1m
Ibinj 0 cbmid dc 0 ac 0
Vlinj clmid clamp dc 0 ac 0
Rlsen clmid clload 1m
Ilinj 0 clmid dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* One file for each case, loop and injection. amp_side and load_side are the voltages on
* either side of the break, or the currents towards the loads, and heiquad.post takes
* -amp_side/load_side of each as tv and ti.
foreach code 0 fc_typ 127
  foreach load 0 250f
    alterparam fc=$code
    alterparam cload=$load
    reset

    * BP LOOP
    alter vbinj acmag=1
    ac dec 50 1k 1G
    let amp_side = v(cbamp)
    let load_side = v(cbload)
    wrdata cmloop_{$code}_{$load}_bp_v.txt amp_side load_side
    alter vbinj acmag=0
    alter ibinj acmag=1
    ac dec 50 1k 1G
    let amp_side = -i(vbinj)
    let load_side = (v(cbmid) - v(cbload))/1e-3
    wrdata cmloop_{$code}_{$load}_bp_i.txt amp_side load_side
    alter ibinj acmag=0

    * LP LOOP
    alter vlinj acmag=1
    ac dec 50 1k 1G
    let amp_side = v(clamp)
    let load_side = v(clload)
    wrdata cmloop_{$code}_{$load}_lp_v.txt amp_side load_side
    alter vlinj acmag=0
    alter ilinj acmag=1
    ac dec 50 1k 1G
    let amp_side = -i(vlinj)
    let load_side = (v(clmid) - v(clload))/1e-3
    wrdata cmloop_{$code}_{$load}_lp_i.txt amp_side load_side
    alter ilinj acmag=0
  end
end
.endc
.end
