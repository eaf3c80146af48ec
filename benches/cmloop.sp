Heiquad common-mode loop gains by double injection
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/build/cmloop/heiquad_cmbreak.spice
.include $ROOT/benches/dut.inc

* DUT
* the split top, with each CM loop broken between its amplifier (amp) and its loads (load)
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0
+ cbamp cbload clamp clload heiquad_cmbreak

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
* The sweeps start at 100 kHz, where every loop still has a gain of 12 or more (tt), on the
* same 50 points a decade as from 1 kHz.
foreach code 0 fc_typ 127
 foreach qcode 0 qc_typ 15
  foreach load 0 250f
    alterparam fc=$code
    alterparam qc=$qcode
    alterparam cload=$load
    reset

    * BP LOOP
    alter vbinj acmag=1
    ac dec 50 100k 1G
    let amp_side = v(cbamp)
    let load_side = v(cbload)
    wrdata cmloop_{$code}_{$qcode}_{$load}_bp_v.txt amp_side load_side
    alter vbinj acmag=0
    alter ibinj acmag=1
    ac dec 50 100k 1G
    let amp_side = -i(vbinj)
    let load_side = (v(cbmid) - v(cbload))/1e-3
    wrdata cmloop_{$code}_{$qcode}_{$load}_bp_i.txt amp_side load_side
    alter ibinj acmag=0

    * LP LOOP
    alter vlinj acmag=1
    ac dec 50 100k 1G
    let amp_side = v(clamp)
    let load_side = v(clload)
    wrdata cmloop_{$code}_{$qcode}_{$load}_lp_v.txt amp_side load_side
    alter vlinj acmag=0
    alter ilinj acmag=1
    ac dec 50 100k 1G
    let amp_side = -i(vlinj)
    let load_side = (v(clmid) - v(clload))/1e-3
    wrdata cmloop_{$code}_{$qcode}_{$load}_lp_i.txt amp_side load_side
    alter ilinj acmag=0
  end
 end
end
.endc
.end
