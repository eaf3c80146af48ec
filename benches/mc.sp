Heiquad response and kick decay at the typical codes
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* KICKS
* Each kick has a main mode and a smaller part of the other one, so that all eight windows
* ring even in a circuit without mismatch, which does not convert one mode into the other.
* The differential part is on the source, the common-mode part is a current of one sign into
* every output.
.param t_dm=12u t_cm=24u width=50n edge=1n
.param v_dm=25m v_dm_small=5m i_cm_small=1u i_cm=2u
Vsp srcp vcm dc 0 ac 0.5 pwl(0 0 {t_dm} 0 {t_dm+edge} {v_dm} {t_dm+width} {v_dm} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {v_dm_small} {t_cm+width} {v_dm_small} {t_cm+width+edge} 0)
Vsn srcn vcm dc 0 ac 0.5 180 pwl(0 0 {t_dm} 0 {t_dm+edge} {-v_dm} {t_dm+width} {-v_dm} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {-v_dm_small} {t_cm+width} {-v_dm_small} {t_cm+width+edge} 0)
Ikbpp 0 bpp dc 0 pwl(0 0 {t_dm} 0 {t_dm+edge} {i_cm_small} {t_dm+width} {i_cm_small} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {i_cm} {t_cm+width} {i_cm} {t_cm+width+edge} 0)
Ikbpn 0 bpn dc 0 pwl(0 0 {t_dm} 0 {t_dm+edge} {i_cm_small} {t_dm+width} {i_cm_small} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {i_cm} {t_cm+width} {i_cm} {t_cm+width+edge} 0)
Iklpp 0 lpp dc 0 pwl(0 0 {t_dm} 0 {t_dm+edge} {i_cm_small} {t_dm+width} {i_cm_small} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {i_cm} {t_cm+width} {i_cm} {t_cm+width+edge} 0)
Iklpn 0 lpn dc 0 pwl(0 0 {t_dm} 0 {t_dm+edge} {i_cm_small} {t_dm+width} {i_cm_small} {t_dm+width+edge} 0
+ {t_cm} 0 {t_cm+edge} {i_cm} {t_cm+width} {i_cm} {t_cm+width+edge} 0)

.control
set wr_singlescale
set wr_vecnames

ac dec 400 300k 12Meg
let hbp = v(bpp) - v(bpn)
let hlp = v(lpp) - v(lpn)
wrdata mc_ac.txt hbp hlp

save v(bpp) v(bpn) v(lpp) v(lpn)
tran 2n 35u 0 10n
wrdata mc_tran.txt v(bpp) v(bpn) v(lpp) v(lpn)
.endc
.end
