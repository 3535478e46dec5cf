.subckt kaytherm AVDD DVDD VSS VREFQ CLK EN OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8 OFF9
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12 CODE13 READY

* BIAS
xbias AVDD DVDD VSS EN vbe1 vbe8 vcm ibo1 ibo2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 enh bias_ok
+ dvok VREFQ kt_bias

* INTEGRATORS
xint1 AVDD VSS vbe1 vbe8 vcm ibo1 u1p u1n p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb cs csb cx cxb kt_int1
xint2 AVDD VSS u1p u1n VREFQ vcm ibo2 u2p u2n p1 p1b p2 p2b p1d p1db p2d p2db sa sb
+ rsth rsthb preh prehb kt_int2

* QUANTIZER
xflash AVDD DVDD VSS VREFQ enh u2p u2n ckm ckf ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7
+ c1 c2 c3 c4 c5 c6 c7 vh kt_flash

* PHASES
xphases AVDD DVDD VSS CLK run rst pre vz fl vh p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb ckm ckf chop dvok cs csb cx cxb kt_phases

* LOGIC
xlogic DVDD VSS CLK EN bias_ok c1 c2 c3 c4 c5 c6 c7 OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7
+ OFF8 OFF9 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 CODE12
+ CODE13 READY run rst pre vz fl chop kt_logic

* VREFQ DECOUPLING
* Four units hold the DAC kick below 40 mV and let the bench source recover it within 10 ns.
xcq1 VREFQ VSS cap_cmim w=9.07u l=9.07u
xcq2 VREFQ VSS cap_cmim w=9.07u l=9.07u
xcq3 VREFQ VSS cap_cmim w=9.07u l=9.07u
xcq4 VREFQ VSS cap_cmim w=9.07u l=9.07u

* WIRE LOADS
cw_vbe1 vbe1 VSS 40f
cw_vbe8 vbe8 VSS 40f
cw_vcm vcm VSS 60f
cw_u1p u1p VSS 20f
cw_u1n u1n VSS 20f
cw_u2p u2p VSS 30f
cw_u2n u2n VSS 30f
cw_vh vh VSS 10f
cw_clk CLK VSS 20f
.ends kaytherm
