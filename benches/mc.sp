Heiquad response and kick decay at the typical codes
.include $ROOT/benches/codes.inc
.param fc=fc_typ qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc

* DUT
Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj injb az cmp_clk cmp_q vdd 0 heiquad

* KICKS
* Each kick has a main mode and a smaller part of the other one, so that all eight decay
* windows ring even in a circuit without mismatch, which converts neither mode into the other.
* The differential part is on the source, the common-mode part a current of one sign into
* every output.
* The transient starts from the operating point, where every node already sits within 0.1 uV of
* its level 12 us later, so the first kick comes after 4 us.
.param kick1=4u kick2=16u kick_len=50n kick_edge=1n
.param kick1_v=25m kick1_i=1u kick2_v=5m kick2_i=2u
Vsp srcp vcm dc 0 ac 0.5 pwl(0 0 {kick1} 0 {kick1+kick_edge} {kick1_v} {kick1+kick_len} {kick1_v}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {kick2_v} {kick2+kick_len} {kick2_v}
+ {kick2+kick_len+kick_edge} 0)
Vsn srcn vcm dc 0 ac 0.5 180 pwl(0 0 {kick1} 0 {kick1+kick_edge} {-kick1_v} {kick1+kick_len} {-kick1_v}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {-kick2_v} {kick2+kick_len} {-kick2_v}
+ {kick2+kick_len+kick_edge} 0)
Ikbpp 0 bpp dc 0 pwl(0 0 {kick1} 0 {kick1+kick_edge} {kick1_i} {kick1+kick_len} {kick1_i}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {kick2_i} {kick2+kick_len} {kick2_i}
+ {kick2+kick_len+kick_edge} 0)
Ikbpn 0 bpn dc 0 pwl(0 0 {kick1} 0 {kick1+kick_edge} {kick1_i} {kick1+kick_len} {kick1_i}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {kick2_i} {kick2+kick_len} {kick2_i}
+ {kick2+kick_len+kick_edge} 0)
Iklpp 0 lpp dc 0 pwl(0 0 {kick1} 0 {kick1+kick_edge} {kick1_i} {kick1+kick_len} {kick1_i}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {kick2_i} {kick2+kick_len} {kick2_i}
+ {kick2+kick_len+kick_edge} 0)
Iklpn 0 lpn dc 0 pwl(0 0 {kick1} 0 {kick1+kick_edge} {kick1_i} {kick1+kick_len} {kick1_i}
+ {kick1+kick_len+kick_edge} 0 {kick2} 0 {kick2+kick_edge} {kick2_i} {kick2+kick_len} {kick2_i}
+ {kick2+kick_len+kick_edge} 0)

.control
set wr_singlescale
set wr_vecnames

* RESPONSE
ac dec 400 300k 12Meg
let hbp = v(bpp) - v(bpn)
let hlp = v(lpp) - v(lpn)
wrdata mc_ac.txt hbp hlp

* DECAY
* 11 us of ring after each kick, and 0.5 us more so that the last window ends inside the run.
* reltol 1e-3 for the transient alone: the decays at the three corners came out as at 1e-4 to
* 0.2%, and a run whose CM loop rings (the planted fault) took 0.7 of the time.
save v(srcp) v(srcn) v(bpp) v(bpn) v(lpp) v(lpn)
option reltol=1e-3
tran 2n 27.5u 0 10n
wrdata mc_tran.txt v(srcp) v(srcn) v(bpp) v(bpn) v(lpp) v(lpn)
.endc
.end
