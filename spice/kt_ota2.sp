.subckt kt_ota2 AVDD VSS INP INN OUTP OUTN CMFB VCMB IBIAS

* BIAS
xmp_ref IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u   ; diode for IBIAS, gm/ID 9 at L = 2 for matching
xmp_bn VBN IBIAS AVDD AVDD sg13_hv_pmos w=3u l=2u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u   ; IBIAS/8, sink bias leg
xmn_bn VBN VBN VSS VSS sg13_hv_nmos w=0.9u l=2u ng=1 as=0.342p ad=0.342p ps=2.56u pd=2.56u   ; sink replica at the sinks' density
xmp_cmb VCMB IBIAS AVDD AVDD sg13_hv_pmos w=3u l=2u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u   ; IBIAS/8, CMFB reference leg
xmn_cmb VCMB VCMB VSS VSS sg13_hv_nmos w=0.9u l=2u ng=1 as=0.342p ad=0.342p ps=2.56u pd=2.56u   ; CMFB sink replica, so VCMB is the nominal CMFB level
xmp_bnc VBNC IBIAS AVDD AVDD sg13_hv_pmos w=3u l=2u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u   ; IBIAS/8, NMOS cascode bias leg
xmn_bnc VBNC VBNC NBX VSS sg13_hv_nmos w=0.7u l=1u ng=1 as=0.266p ad=0.266p ps=2.16u pd=2.16u   ; cascode replica at unit density
xmn_bnx NBX VBNC VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; triode, keeps the sinks 0.2 V out of triode
xmn_bpc VBPC VBN VSS VSS sg13_hv_nmos w=0.9u l=2u ng=1 as=0.342p ad=0.342p ps=2.56u pd=2.56u   ; IBIAS/8 pulled from the PMOS cascode leg
xmp_bpc VBPC VBPC PBX AVDD sg13_hv_pmos w=1.4u l=1u ng=1 as=0.532p ad=0.532p ps=3.56u pd=3.56u   ; cascode replica at unit density
xmp_bpx PBX VBPC AVDD AVDD sg13_hv_pmos w=1u l=6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; triode, keeps the sources 0.2 V out of triode

* INPUT PAIR
xmp_tail TAIL IBIAS AVDD AVDD sg13_hv_pmos w=30u l=2u ng=1 as=11.4p ad=11.4p ps=60.8u pd=60.8u   ; 1.25 IBIAS, gm/ID 9
xmp_inp FN INP TAIL TAIL sg13_hv_pmos w=15u l=1u ng=1 as=5.7p ad=5.7p ps=30.8u pd=30.8u   ; gm/ID 12 at 0.6 IBIAS, L = 1 for gain and low flicker
xmp_inn FP INN TAIL TAIL sg13_hv_pmos w=15u l=1u ng=1 as=5.7p ad=5.7p ps=30.8u pd=30.8u   ; matched to xmp_inp

* OUTPUT BRANCH
xmp_srcp SP IBIAS AVDD AVDD sg13_hv_pmos w=15u l=2u ng=1 as=5.7p ad=5.7p ps=30.8u pd=30.8u   ; 0.6 IBIAS, gm/ID 9, long for output resistance
xmp_srcn SN IBIAS AVDD AVDD sg13_hv_pmos w=15u l=2u ng=1 as=5.7p ad=5.7p ps=30.8u pd=30.8u   ; matched to xmp_srcp
xmp_casp OUTP VBPC SP AVDD sg13_hv_pmos w=7u l=1u ng=1 as=2.66p ad=2.66p ps=14.8u pd=14.8u   ; gm/ID 10, L = 1 for gain
xmp_casn OUTN VBPC SN AVDD sg13_hv_pmos w=7u l=1u ng=1 as=2.66p ad=2.66p ps=14.8u pd=14.8u   ; matched to xmp_casp
xmn_casp OUTP VBNC FP VSS sg13_hv_nmos w=3.5u l=1u ng=1 as=1.33p ad=1.33p ps=7.76u pd=7.76u   ; gm/ID 12, L = 1 for gain
xmn_casn OUTN VBNC FN VSS sg13_hv_nmos w=3.5u l=1u ng=1 as=1.33p ad=1.33p ps=7.76u pd=7.76u   ; matched to xmn_casp

* FOLDING SINKS
xmn_fixp FP VBN VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u   ; half of the fold current, gm/ID 10
xmn_fixn FN VBN VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u   ; matched to xmn_fixp
xmn_cmp FP CMFB VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u   ; other half, moved by CMFB
xmn_cmn FN CMFB VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u   ; matched to xmn_cmp

* WIRE LOADS
cw_ibias IBIAS VSS 5f
cw_tail TAIL VSS 2f
cw_fp FP VSS 3f
cw_fn FN VSS 3f
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f
cw_cmfb CMFB VSS 5f
cw_vbpc VBPC VSS 3f
cw_vbnc VBNC VSS 3f
.ends kt_ota2
