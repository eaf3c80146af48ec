Heiquad AC response at the typical codes
.include $ROOT/benches/codes.inc
.param fc=42 qc=qc_typ cload=0.25p
.include $ROOT/spice/heiquad.spice
.include $ROOT/benches/dut.inc
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac 0.5 180
.control
op
print @n.xdut.xgin.xmtp.nsg13_lv_nmos[vsat] @n.xdut.xgin.xmtp.nsg13_lv_nmos[ids] @n.xdut.xgin.xmtp.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xmtn.nsg13_lv_nmos[vsat] @n.xdut.xgin.xmtn.nsg13_lv_nmos[ids] @n.xdut.xgin.xmtn.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xm1.nsg13_lv_nmos[vsat] @n.xdut.xgin.xm1.nsg13_lv_nmos[ids] @n.xdut.xgin.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xm2.nsg13_lv_nmos[vsat] @n.xdut.xgin.xm2.nsg13_lv_nmos[ids] @n.xdut.xgin.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xm3.nsg13_lv_nmos[vsat] @n.xdut.xgin.xm3.nsg13_lv_nmos[ids] @n.xdut.xgin.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xm4.nsg13_lv_nmos[vsat] @n.xdut.xgin.xm4.nsg13_lv_nmos[ids] @n.xdut.xgin.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xgin.xm5.nsg13_lv_pmos[vsat] @n.xdut.xgin.xm5.nsg13_lv_pmos[ids] @n.xdut.xgin.xm5.nsg13_lv_pmos[vds]
print @n.xdut.xgin.xm6.nsg13_lv_pmos[vsat] @n.xdut.xgin.xm6.nsg13_lv_pmos[ids] @n.xdut.xgin.xm6.nsg13_lv_pmos[vds]
print @n.xdut.xgin.xm7.nsg13_lv_pmos[vsat] @n.xdut.xgin.xm7.nsg13_lv_pmos[ids] @n.xdut.xgin.xm7.nsg13_lv_pmos[vds]
print @n.xdut.xgin.xm8.nsg13_lv_pmos[vsat] @n.xdut.xgin.xm8.nsg13_lv_pmos[ids] @n.xdut.xgin.xm8.nsg13_lv_pmos[vds]
print @n.xdut.xg4.xmtp.nsg13_lv_nmos[vsat] @n.xdut.xg4.xmtp.nsg13_lv_nmos[ids] @n.xdut.xg4.xmtp.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xmtn.nsg13_lv_nmos[vsat] @n.xdut.xg4.xmtn.nsg13_lv_nmos[ids] @n.xdut.xg4.xmtn.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xm1.nsg13_lv_nmos[vsat] @n.xdut.xg4.xm1.nsg13_lv_nmos[ids] @n.xdut.xg4.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xm2.nsg13_lv_nmos[vsat] @n.xdut.xg4.xm2.nsg13_lv_nmos[ids] @n.xdut.xg4.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xm3.nsg13_lv_nmos[vsat] @n.xdut.xg4.xm3.nsg13_lv_nmos[ids] @n.xdut.xg4.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xm4.nsg13_lv_nmos[vsat] @n.xdut.xg4.xm4.nsg13_lv_nmos[ids] @n.xdut.xg4.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xg4.xm5.nsg13_lv_pmos[vsat] @n.xdut.xg4.xm5.nsg13_lv_pmos[ids] @n.xdut.xg4.xm5.nsg13_lv_pmos[vds]
print @n.xdut.xg4.xm6.nsg13_lv_pmos[vsat] @n.xdut.xg4.xm6.nsg13_lv_pmos[ids] @n.xdut.xg4.xm6.nsg13_lv_pmos[vds]
print @n.xdut.xg4.xm7.nsg13_lv_pmos[vsat] @n.xdut.xg4.xm7.nsg13_lv_pmos[ids] @n.xdut.xg4.xm7.nsg13_lv_pmos[vds]
print @n.xdut.xg4.xm8.nsg13_lv_pmos[vsat] @n.xdut.xg4.xm8.nsg13_lv_pmos[ids] @n.xdut.xg4.xm8.nsg13_lv_pmos[vds]
print @n.xdut.xg2.xmtp.nsg13_lv_nmos[vsat] @n.xdut.xg2.xmtp.nsg13_lv_nmos[ids] @n.xdut.xg2.xmtp.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xmtn.nsg13_lv_nmos[vsat] @n.xdut.xg2.xmtn.nsg13_lv_nmos[ids] @n.xdut.xg2.xmtn.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xm1.nsg13_lv_nmos[vsat] @n.xdut.xg2.xm1.nsg13_lv_nmos[ids] @n.xdut.xg2.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xm2.nsg13_lv_nmos[vsat] @n.xdut.xg2.xm2.nsg13_lv_nmos[ids] @n.xdut.xg2.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xm3.nsg13_lv_nmos[vsat] @n.xdut.xg2.xm3.nsg13_lv_nmos[ids] @n.xdut.xg2.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xm4.nsg13_lv_nmos[vsat] @n.xdut.xg2.xm4.nsg13_lv_nmos[ids] @n.xdut.xg2.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xg2.xm5.nsg13_lv_pmos[vsat] @n.xdut.xg2.xm5.nsg13_lv_pmos[ids] @n.xdut.xg2.xm5.nsg13_lv_pmos[vds]
print @n.xdut.xg2.xm6.nsg13_lv_pmos[vsat] @n.xdut.xg2.xm6.nsg13_lv_pmos[ids] @n.xdut.xg2.xm6.nsg13_lv_pmos[vds]
print @n.xdut.xg2.xm7.nsg13_lv_pmos[vsat] @n.xdut.xg2.xm7.nsg13_lv_pmos[ids] @n.xdut.xg2.xm7.nsg13_lv_pmos[vds]
print @n.xdut.xg2.xm8.nsg13_lv_pmos[vsat] @n.xdut.xg2.xm8.nsg13_lv_pmos[ids] @n.xdut.xg2.xm8.nsg13_lv_pmos[vds]
print @n.xdut.xg3.xmtp.nsg13_lv_nmos[vsat] @n.xdut.xg3.xmtp.nsg13_lv_nmos[ids] @n.xdut.xg3.xmtp.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xmtn.nsg13_lv_nmos[vsat] @n.xdut.xg3.xmtn.nsg13_lv_nmos[ids] @n.xdut.xg3.xmtn.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xm1.nsg13_lv_nmos[vsat] @n.xdut.xg3.xm1.nsg13_lv_nmos[ids] @n.xdut.xg3.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xm2.nsg13_lv_nmos[vsat] @n.xdut.xg3.xm2.nsg13_lv_nmos[ids] @n.xdut.xg3.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xm3.nsg13_lv_nmos[vsat] @n.xdut.xg3.xm3.nsg13_lv_nmos[ids] @n.xdut.xg3.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xm4.nsg13_lv_nmos[vsat] @n.xdut.xg3.xm4.nsg13_lv_nmos[ids] @n.xdut.xg3.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xg3.xm5.nsg13_lv_pmos[vsat] @n.xdut.xg3.xm5.nsg13_lv_pmos[ids] @n.xdut.xg3.xm5.nsg13_lv_pmos[vds]
print @n.xdut.xg3.xm6.nsg13_lv_pmos[vsat] @n.xdut.xg3.xm6.nsg13_lv_pmos[ids] @n.xdut.xg3.xm6.nsg13_lv_pmos[vds]
print @n.xdut.xg3.xm7.nsg13_lv_pmos[vsat] @n.xdut.xg3.xm7.nsg13_lv_pmos[ids] @n.xdut.xg3.xm7.nsg13_lv_pmos[vds]
print @n.xdut.xg3.xm8.nsg13_lv_pmos[vsat] @n.xdut.xg3.xm8.nsg13_lv_pmos[ids] @n.xdut.xg3.xm8.nsg13_lv_pmos[vds]
print @n.xdut.xcmb.xmta.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xmta.nsg13_lv_nmos[ids] @n.xdut.xcmb.xmta.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xmtb.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xmtb.nsg13_lv_nmos[ids] @n.xdut.xcmb.xmtb.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xma1.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xma1.nsg13_lv_nmos[ids] @n.xdut.xcmb.xma1.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xma2.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xma2.nsg13_lv_nmos[ids] @n.xdut.xcmb.xma2.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xmb1.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xmb1.nsg13_lv_nmos[ids] @n.xdut.xcmb.xmb1.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xmb2.nsg13_lv_nmos[vsat] @n.xdut.xcmb.xmb2.nsg13_lv_nmos[ids] @n.xdut.xcmb.xmb2.nsg13_lv_nmos[vds]
print @n.xdut.xcmb.xmx.nsg13_lv_pmos[vsat] @n.xdut.xcmb.xmx.nsg13_lv_pmos[ids] @n.xdut.xcmb.xmx.nsg13_lv_pmos[vds]
print @n.xdut.xcmb.xmy.nsg13_lv_pmos[vsat] @n.xdut.xcmb.xmy.nsg13_lv_pmos[ids] @n.xdut.xcmb.xmy.nsg13_lv_pmos[vds]
print @n.xdut.xg1.xmtp.nsg13_lv_nmos[vsat] @n.xdut.xg1.xmtp.nsg13_lv_nmos[ids] @n.xdut.xg1.xmtp.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xmtn.nsg13_lv_nmos[vsat] @n.xdut.xg1.xmtn.nsg13_lv_nmos[ids] @n.xdut.xg1.xmtn.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xm1.nsg13_lv_nmos[vsat] @n.xdut.xg1.xm1.nsg13_lv_nmos[ids] @n.xdut.xg1.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xm2.nsg13_lv_nmos[vsat] @n.xdut.xg1.xm2.nsg13_lv_nmos[ids] @n.xdut.xg1.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xm3.nsg13_lv_nmos[vsat] @n.xdut.xg1.xm3.nsg13_lv_nmos[ids] @n.xdut.xg1.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xm4.nsg13_lv_nmos[vsat] @n.xdut.xg1.xm4.nsg13_lv_nmos[ids] @n.xdut.xg1.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xg1.xm5.nsg13_lv_pmos[vsat] @n.xdut.xg1.xm5.nsg13_lv_pmos[ids] @n.xdut.xg1.xm5.nsg13_lv_pmos[vds]
print @n.xdut.xg1.xm6.nsg13_lv_pmos[vsat] @n.xdut.xg1.xm6.nsg13_lv_pmos[ids] @n.xdut.xg1.xm6.nsg13_lv_pmos[vds]
print @n.xdut.xg1.xm7.nsg13_lv_pmos[vsat] @n.xdut.xg1.xm7.nsg13_lv_pmos[ids] @n.xdut.xg1.xm7.nsg13_lv_pmos[vds]
print @n.xdut.xg1.xm8.nsg13_lv_pmos[vsat] @n.xdut.xg1.xm8.nsg13_lv_pmos[ids] @n.xdut.xg1.xm8.nsg13_lv_pmos[vds]
print @n.xdut.xcml.xmta.nsg13_lv_nmos[vsat] @n.xdut.xcml.xmta.nsg13_lv_nmos[ids] @n.xdut.xcml.xmta.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xmtb.nsg13_lv_nmos[vsat] @n.xdut.xcml.xmtb.nsg13_lv_nmos[ids] @n.xdut.xcml.xmtb.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xma1.nsg13_lv_nmos[vsat] @n.xdut.xcml.xma1.nsg13_lv_nmos[ids] @n.xdut.xcml.xma1.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xma2.nsg13_lv_nmos[vsat] @n.xdut.xcml.xma2.nsg13_lv_nmos[ids] @n.xdut.xcml.xma2.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xmb1.nsg13_lv_nmos[vsat] @n.xdut.xcml.xmb1.nsg13_lv_nmos[ids] @n.xdut.xcml.xmb1.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xmb2.nsg13_lv_nmos[vsat] @n.xdut.xcml.xmb2.nsg13_lv_nmos[ids] @n.xdut.xcml.xmb2.nsg13_lv_nmos[vds]
print @n.xdut.xcml.xmx.nsg13_lv_pmos[vsat] @n.xdut.xcml.xmx.nsg13_lv_pmos[ids] @n.xdut.xcml.xmx.nsg13_lv_pmos[vds]
print @n.xdut.xcml.xmy.nsg13_lv_pmos[vsat] @n.xdut.xcml.xmy.nsg13_lv_pmos[ids] @n.xdut.xcml.xmy.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmcr.nsg13_lv_nmos[vsat] @n.xdut.xb.xmcr.nsg13_lv_nmos[ids] @n.xdut.xb.xmcr.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmsr.nsg13_lv_nmos[vsat] @n.xdut.xb.xmsr.nsg13_lv_nmos[ids] @n.xdut.xb.xmsr.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmref.nsg13_lv_nmos[vsat] @n.xdut.xb.xmref.nsg13_lv_nmos[ids] @n.xdut.xb.xmref.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd32.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd32.nsg13_lv_nmos[ids] @n.xdut.xb.xmd32.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms32.nsg13_lv_nmos[vsat] @n.xdut.xb.xms32.nsg13_lv_nmos[ids] @n.xdut.xb.xms32.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd0.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd0.nsg13_lv_nmos[ids] @n.xdut.xb.xmd0.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms0.nsg13_lv_nmos[vsat] @n.xdut.xb.xms0.nsg13_lv_nmos[ids] @n.xdut.xb.xms0.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd1.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd1.nsg13_lv_nmos[ids] @n.xdut.xb.xmd1.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms1.nsg13_lv_nmos[vsat] @n.xdut.xb.xms1.nsg13_lv_nmos[ids] @n.xdut.xb.xms1.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd2.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd2.nsg13_lv_nmos[ids] @n.xdut.xb.xmd2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms2.nsg13_lv_nmos[vsat] @n.xdut.xb.xms2.nsg13_lv_nmos[ids] @n.xdut.xb.xms2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd3.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd3.nsg13_lv_nmos[ids] @n.xdut.xb.xmd3.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms3.nsg13_lv_nmos[vsat] @n.xdut.xb.xms3.nsg13_lv_nmos[ids] @n.xdut.xb.xms3.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd4.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd4.nsg13_lv_nmos[ids] @n.xdut.xb.xmd4.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms4.nsg13_lv_nmos[vsat] @n.xdut.xb.xms4.nsg13_lv_nmos[ids] @n.xdut.xb.xms4.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd5.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd5.nsg13_lv_nmos[ids] @n.xdut.xb.xmd5.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms5.nsg13_lv_nmos[vsat] @n.xdut.xb.xms5.nsg13_lv_nmos[ids] @n.xdut.xb.xms5.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmd6.nsg13_lv_nmos[vsat] @n.xdut.xb.xmd6.nsg13_lv_nmos[ids] @n.xdut.xb.xmd6.nsg13_lv_nmos[vds]
print @n.xdut.xb.xms6.nsg13_lv_nmos[vsat] @n.xdut.xb.xms6.nsg13_lv_nmos[ids] @n.xdut.xb.xms6.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmcd.nsg13_lv_nmos[vsat] @n.xdut.xb.xmcd.nsg13_lv_nmos[ids] @n.xdut.xb.xmcd.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmpm.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpm.nsg13_lv_pmos[ids] @n.xdut.xb.xmpm.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmpt.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpt.nsg13_lv_pmos[ids] @n.xdut.xb.xmpt.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmnt.nsg13_lv_nmos[vsat] @n.xdut.xb.xmnt.nsg13_lv_nmos[ids] @n.xdut.xb.xmnt.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmnl.nsg13_lv_nmos[vsat] @n.xdut.xb.xmnl.nsg13_lv_nmos[ids] @n.xdut.xb.xmnl.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmnl2.nsg13_lv_nmos[vsat] @n.xdut.xb.xmnl2.nsg13_lv_nmos[ids] @n.xdut.xb.xmnl2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmpl.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpl.nsg13_lv_pmos[ids] @n.xdut.xb.xmpl.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmpq1.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpq1.nsg13_lv_pmos[ids] @n.xdut.xb.xmpq1.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmnq.nsg13_lv_nmos[vsat] @n.xdut.xb.xmnq.nsg13_lv_nmos[ids] @n.xdut.xb.xmnq.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmq12.nsg13_lv_nmos[vsat] @n.xdut.xb.xmq12.nsg13_lv_nmos[ids] @n.xdut.xb.xmq12.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmr12.nsg13_lv_nmos[vsat] @n.xdut.xb.xmr12.nsg13_lv_nmos[ids] @n.xdut.xb.xmr12.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmq0.nsg13_lv_nmos[vsat] @n.xdut.xb.xmq0.nsg13_lv_nmos[ids] @n.xdut.xb.xmq0.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmr0.nsg13_lv_nmos[vsat] @n.xdut.xb.xmr0.nsg13_lv_nmos[ids] @n.xdut.xb.xmr0.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmq1.nsg13_lv_nmos[vsat] @n.xdut.xb.xmq1.nsg13_lv_nmos[ids] @n.xdut.xb.xmq1.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmr1.nsg13_lv_nmos[vsat] @n.xdut.xb.xmr1.nsg13_lv_nmos[ids] @n.xdut.xb.xmr1.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmq2.nsg13_lv_nmos[vsat] @n.xdut.xb.xmq2.nsg13_lv_nmos[ids] @n.xdut.xb.xmq2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmr2.nsg13_lv_nmos[vsat] @n.xdut.xb.xmr2.nsg13_lv_nmos[ids] @n.xdut.xb.xmr2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmq3.nsg13_lv_nmos[vsat] @n.xdut.xb.xmq3.nsg13_lv_nmos[ids] @n.xdut.xb.xmq3.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmr3.nsg13_lv_nmos[vsat] @n.xdut.xb.xmr3.nsg13_lv_nmos[ids] @n.xdut.xb.xmr3.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmcq.nsg13_lv_nmos[vsat] @n.xdut.xb.xmcq.nsg13_lv_nmos[ids] @n.xdut.xb.xmcq.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmpq.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpq.nsg13_lv_pmos[ids] @n.xdut.xb.xmpq.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmpo.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpo.nsg13_lv_pmos[ids] @n.xdut.xb.xmpo.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmnq2.nsg13_lv_nmos[vsat] @n.xdut.xb.xmnq2.nsg13_lv_nmos[ids] @n.xdut.xb.xmnq2.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmdf.nsg13_lv_nmos[vsat] @n.xdut.xb.xmdf.nsg13_lv_nmos[ids] @n.xdut.xb.xmdf.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmcf.nsg13_lv_nmos[vsat] @n.xdut.xb.xmcf.nsg13_lv_nmos[ids] @n.xdut.xb.xmcf.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmpf.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpf.nsg13_lv_pmos[ids] @n.xdut.xb.xmpf.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmpc.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpc.nsg13_lv_pmos[ids] @n.xdut.xb.xmpc.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmrc.nsg13_lv_nmos[vsat] @n.xdut.xb.xmrc.nsg13_lv_nmos[ids] @n.xdut.xb.xmrc.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmtc.nsg13_lv_nmos[vsat] @n.xdut.xb.xmtc.nsg13_lv_nmos[ids] @n.xdut.xb.xmtc.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmfc.nsg13_lv_pmos[vsat] @n.xdut.xb.xmfc.nsg13_lv_pmos[ids] @n.xdut.xb.xmfc.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmpk.nsg13_lv_pmos[vsat] @n.xdut.xb.xmpk.nsg13_lv_pmos[ids] @n.xdut.xb.xmpk.nsg13_lv_pmos[vds]
print @n.xdut.xb.xmrk.nsg13_lv_nmos[vsat] @n.xdut.xb.xmrk.nsg13_lv_nmos[ids] @n.xdut.xb.xmrk.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmtk.nsg13_lv_nmos[vsat] @n.xdut.xb.xmtk.nsg13_lv_nmos[ids] @n.xdut.xb.xmtk.nsg13_lv_nmos[vds]
print @n.xdut.xb.xmfk.nsg13_lv_pmos[vsat] @n.xdut.xb.xmfk.nsg13_lv_pmos[ids] @n.xdut.xb.xmfk.nsg13_lv_pmos[vds]
print v(vcm)
print v(bpp)
print v(lpp)
print v(xdut.vtail)
print v(xdut.vcasn)
print v(xdut.vload)
print v(xdut.vcmcb)
print v(xdut.vcmcl)
print v(xdut.vtq)
print i(vsup)
print v(iref)
print v(xdut.xb.pm)
ac dec 100 100k 20Meg
let hbp = (v(bpp)-v(bpn))
let hlp = (v(lpp)-v(lpn))
let mbp = vdb(bpp,bpn)
meas ac pk max mbp
meas ac fpk when mbp=pk
print pk fpk
.endc
.end
