* RC-RC ladder: real ngspice wrdata layouts for tests/test_wrdata.py.
* Regenerate here: ngspice -b rc_ac.cir
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
R2 b c 1k
C2 c 0 1n
.control
ac dec 2 1 1e6
set wr_singlescale
set wr_vecnames
* complex and real vectors mixed, expressions as names
wrdata rc_expr_ac.txt v(a,b) v(b)-v(c) mag(v(c)) db(v(b)) v(c)
* a name with spaces in it
wrdata rc_spaced_ac.txt v(b) - v(c) v(c)
* wr_singlescale off: the scale before every vector
unset wr_singlescale
wrdata rc_nosingle_ac.txt v(b) mag(v(c))
set wr_singlescale
* appendwrite: a second header in the middle of the file
wrdata rc_append_ac.txt v(c)
set appendwrite
wrdata rc_append_ac.txt v(b)
unset appendwrite
.endc
.end
