.subckt kt_ota1 AVDD VSS INP INN OUTP OUTN CMFB VCMB IBIAS

* BIAS
xmp_ref IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u   ; diode for IBIAS, gm/ID 9 at L = 2 for matching
xmp_bn VBN IBIAS AVDD AVDD sg13_hv_pmos w=6u l=2u ng=1 as=2.28p ad=2.28p ps=12.8u pd=12.8u   ; IBIAS/4, sink bias leg
xmn_bn VBN VBN VSS VSS sg13_hv_nmos w=1.8u l=2u ng=1 as=0.684p ad=0.684p ps=4.36u pd=4.36u   ; sink replica at the sinks' density
xmp_cmb VCMB IBIAS AVDD AVDD sg13_hv_pmos w=6u l=2u ng=1 as=2.28p ad=2.28p ps=12.8u pd=12.8u   ; IBIAS/4, CMFB reference leg
xmn_cmb VCMB VCMB VSS VSS sg13_hv_nmos w=1.8u l=2u ng=1 as=0.684p ad=0.684p ps=4.36u pd=4.36u   ; CMFB sink replica, so VCMB is the nominal CMFB level
xmp_bnc VBNC IBIAS AVDD AVDD sg13_hv_pmos w=6u l=2u ng=1 as=2.28p ad=2.28p ps=12.8u pd=12.8u   ; IBIAS/4, NMOS cascode bias leg
xmn_bnc VBNC VBNC NBX VSS sg13_hv_nmos w=1.4u l=1u ng=1 as=0.532p ad=0.532p ps=3.56u pd=3.56u   ; cascode replica at unit density
xmn_bnx NBX VBNC VSS VSS sg13_hv_nmos w=0.5u l=4.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; triode, keeps the sinks 0.2 V out of triode
xmn_bpc VBPC VBN VSS VSS sg13_hv_nmos w=1.8u l=2u ng=1 as=0.684p ad=0.684p ps=4.36u pd=4.36u   ; IBIAS/4 pulled from the PMOS cascode leg
xmp_bpc VBPC VBPC PBX AVDD sg13_hv_pmos w=2.8u l=1u ng=1 as=1.06p ad=1.06p ps=6.36u pd=6.36u   ; cascode replica at unit density
xmp_bpx PBX VBPC AVDD AVDD sg13_hv_pmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; triode, keeps the sources 0.2 V out of triode

* INPUT PAIR
xmp_tail TAIL IBIAS AVDD AVDD sg13_hv_pmos w=60u l=2u ng=1 as=22.8p ad=22.8p ps=121u pd=121u   ; 2.5 IBIAS, gm/ID 9
xmp_inp FN INP TAIL TAIL sg13_hv_pmos w=30u l=1u ng=1 as=11.4p ad=11.4p ps=60.8u pd=60.8u   ; gm/ID 12 at 1.25 IBIAS, L = 1 for gain and low flicker
xmp_inn FP INN TAIL TAIL sg13_hv_pmos w=30u l=1u ng=1 as=11.4p ad=11.4p ps=60.8u pd=60.8u   ; matched to xmp_inp
* End dummies of the drawn pair row, held off with every terminal on TAIL
xmp_dpl TAIL TAIL TAIL TAIL sg13_hv_pmos w=7.5u l=1u ng=1 as=2.85p ad=2.85p ps=15.8u pd=15.8u
xmp_dpr TAIL TAIL TAIL TAIL sg13_hv_pmos w=7.5u l=1u ng=1 as=2.85p ad=2.85p ps=15.8u pd=15.8u

* OUTPUT BRANCH
xmp_srcp SP IBIAS AVDD AVDD sg13_hv_pmos w=30u l=2u ng=1 as=11.4p ad=11.4p ps=60.8u pd=60.8u   ; 1.25 IBIAS, gm/ID 9, long for output resistance
xmp_srcn SN IBIAS AVDD AVDD sg13_hv_pmos w=30u l=2u ng=1 as=11.4p ad=11.4p ps=60.8u pd=60.8u   ; matched to xmp_srcp
xmp_casp OUTP VBPC SP AVDD sg13_hv_pmos w=14u l=1u ng=1 as=5.32p ad=5.32p ps=28.8u pd=28.8u   ; gm/ID 10, L = 1 for gain
xmp_casn OUTN VBPC SN AVDD sg13_hv_pmos w=14u l=1u ng=1 as=5.32p ad=5.32p ps=28.8u pd=28.8u   ; matched to xmp_casp
xmn_casp OUTP VBNC FP VSS sg13_hv_nmos w=7u l=1u ng=1 as=2.66p ad=2.66p ps=14.8u pd=14.8u   ; gm/ID 12, L = 1 for gain
xmn_casn OUTN VBNC FN VSS sg13_hv_nmos w=7u l=1u ng=1 as=2.66p ad=2.66p ps=14.8u pd=14.8u   ; matched to xmn_casp

* FOLDING SINKS
xmn_fixp FP VBN VSS VSS sg13_hv_nmos w=9u l=2u ng=1 as=3.42p ad=3.42p ps=18.8u pd=18.8u   ; half of the fold current, gm/ID 10
xmn_fixn FN VBN VSS VSS sg13_hv_nmos w=9u l=2u ng=1 as=3.42p ad=3.42p ps=18.8u pd=18.8u   ; matched to xmn_fixp
xmn_cmp FP CMFB VSS VSS sg13_hv_nmos w=9u l=2u ng=1 as=3.42p ad=3.42p ps=18.8u pd=18.8u   ; other half, moved by CMFB
xmn_cmn FN CMFB VSS VSS sg13_hv_nmos w=9u l=2u ng=1 as=3.42p ad=3.42p ps=18.8u pd=18.8u   ; matched to xmn_cmp
* End dummies of the drawn sink row, held off with every terminal on VSS
xmn_dsl VSS VSS VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u
xmn_dsr VSS VSS VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1 as=1.71p ad=1.71p ps=9.76u pd=9.76u
.ends kt_ota1
