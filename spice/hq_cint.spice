.subckt hq_cint p n vss

* FLOATING PART
* two antiparallel halves, so each side sees the same bottom plate
XCa p n cap_cmim w=33u l=33u
XCb n p cap_cmim w=33u l=33u

* GROUNDED PART
* 1 pF a side, four times the next stage's 0.25 pF, so the CM pole stays where the IP puts it
XCgp p vss cap_cmim w=26u l=26u
XCgn n vss cap_cmim w=26u l=26u
.ends hq_cint
