.subckt kt_sc1 AVDD VSS VBE1 VBE8 VCM OTAP OTAN OTAOP OTAON OUTP OUTN CMFB VCMB P1 P1B P2 P2B P1D P1DB P2D P2DB SA SB SC SD RSTH RSTHB PREH PREHB CS CSB CX CXB

* HALF A (into sumn, integrates onto OUTP)
* Cu = 2 units samples VBE1, alpha Cu = 14 units samples delta VBE (alpha = 7)
xcua1 ra lua cap_cmim w=9.07u l=9.07u
xcua2 ra lua cap_cmim w=9.07u l=9.07u
xcaa1 ra laa cap_cmim w=9.07u l=9.07u
xcaa2 ra laa cap_cmim w=9.07u l=9.07u
xcaa3 ra laa cap_cmim w=9.07u l=9.07u
xcaa4 ra laa cap_cmim w=9.07u l=9.07u
xcaa5 ra laa cap_cmim w=9.07u l=9.07u
xcaa6 ra laa cap_cmim w=9.07u l=9.07u
xcaa7 ra laa cap_cmim w=9.07u l=9.07u
xcaa8 ra laa cap_cmim w=9.07u l=9.07u
xcaa9 ra laa cap_cmim w=9.07u l=9.07u
xcaa10 ra laa cap_cmim w=9.07u l=9.07u
xcaa11 ra laa cap_cmim w=9.07u l=9.07u
xcaa12 ra laa cap_cmim w=9.07u l=9.07u
xcaa13 ra laa cap_cmim w=9.07u l=9.07u
xcaa14 ra laa cap_cmim w=9.07u l=9.07u
* left plates, NMOS only as every level is below 1.2 V
xsua1 lua SA VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 0.25 pF, tau under 1 ns
xsua2 lua SB VBE1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsaa1 laa SC VBE1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1.75 pF, the BJT's r_e dominates
xsaa2 laa SD VBE8 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* right plate: VCM while sampling, summing node while integrating
xsra1 ra P1 VCM VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; opens first, bottom-plate sampling
xsra2 ra P1B VCM AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsra3 ra P2 sumn VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsra4 ra P2B sumn AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cint1 = 8 units
xcia1 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia2 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia3 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia4 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia5 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia6 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia7 sumn OUTP cap_cmim w=9.07u l=9.07u
xcia8 sumn OUTP cap_cmim w=9.07u l=9.07u
xrsa1 sumn RSTH OUTP VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsa2 sumn RSTHB OUTP AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HALF B (into sump, integrates onto OUTN), the same caps switched the other way
xcub1 rb lub cap_cmim w=9.07u l=9.07u
xcub2 rb lub cap_cmim w=9.07u l=9.07u
xcab1 rb lab cap_cmim w=9.07u l=9.07u
xcab2 rb lab cap_cmim w=9.07u l=9.07u
xcab3 rb lab cap_cmim w=9.07u l=9.07u
xcab4 rb lab cap_cmim w=9.07u l=9.07u
xcab5 rb lab cap_cmim w=9.07u l=9.07u
xcab6 rb lab cap_cmim w=9.07u l=9.07u
xcab7 rb lab cap_cmim w=9.07u l=9.07u
xcab8 rb lab cap_cmim w=9.07u l=9.07u
xcab9 rb lab cap_cmim w=9.07u l=9.07u
xcab10 rb lab cap_cmim w=9.07u l=9.07u
xcab11 rb lab cap_cmim w=9.07u l=9.07u
xcab12 rb lab cap_cmim w=9.07u l=9.07u
xcab13 rb lab cap_cmim w=9.07u l=9.07u
xcab14 rb lab cap_cmim w=9.07u l=9.07u
xsub1 lub SA VBE1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsub2 lub SB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsab1 lab SC VBE8 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsab2 lab SD VBE1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrb1 rb P1 VCM VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrb2 rb P1B VCM AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrb3 rb P2 sump VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrb4 rb P2B sump AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcib1 sump OUTN cap_cmim w=9.07u l=9.07u
xcib2 sump OUTN cap_cmim w=9.07u l=9.07u
xcib3 sump OUTN cap_cmim w=9.07u l=9.07u
xcib4 sump OUTN cap_cmim w=9.07u l=9.07u
xcib5 sump OUTN cap_cmim w=9.07u l=9.07u
xcib6 sump OUTN cap_cmim w=9.07u l=9.07u
xcib7 sump OUTN cap_cmim w=9.07u l=9.07u
xcib8 sump OUTN cap_cmim w=9.07u l=9.07u
xrsb1 sump RSTH OUTN VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsb2 sump RSTHB OUTN AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SC-CMFB
xccp CMFB OUTP cap_cmim w=5.72u l=5.72u   ; 50 fF
xccn CMFB OUTN cap_cmim w=5.72u l=5.72u
xcrp crpb crpa cap_cmim w=8.06u l=8.06u   ; 100 fF: at 25 fF the common mode took 7 cycles to settle
xcrn crnb crna cap_cmim w=8.06u l=8.06u
xm1 crpa P1 VCM VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 crpa P1B VCM AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 crpa P2 OUTP VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 crpa P2B OUTP AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 crpb P1 VCMB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 crpb P1B VCMB AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm7 crpb P2 CMFB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 crpb P2B CMFB AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 crna P1 VCM VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 crna P1B VCM AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 crna P2 OUTN VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 crna P2B OUTN AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm13 crnb P1 VCMB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm14 crnb P1B VCMB AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm15 crnb P2 CMFB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm16 crnb P2B CMFB AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PRESET
* In the first wake cycle reset shorts Cint, CMFB is held at VCMB and the outputs at VCM, so
* the CMFB caps start at their nominal charge. This needs the buffered VCM: behind the bare
* 160 kOhm reference the outputs pulled VCM 0.2 V off.
xmp1 CMFB PREH VCMB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 CMFB PREHB VCMB AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 OUTP PREH VCM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; outruns the OTA's output current
xmp4 OUTP PREHB VCM AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 OUTN PREH VCM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp6 OUTN PREHB VCM AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CHOPPERS
* The straight switches join sump to OTAP, sumn to OTAN, OTAOP to OUTP and OTAON to OUTN, and
* the crossed ones swap both pairs. They swap in phase one while P2 is open, so Cint1 and the
* CMFB caps keep the state.
* An OTA input must leave its summing node while the loop is still closed, or it carries
* away a gate charge that depends on U1 (0.4 to 0.9 mV of U1 a swap at U1 = 0.2 to 0.6 V).
* So the input switches are NMOS only and open as CS falls, and kt_phases raises CSB only
* after that, which holds the output gates until the inputs are off.
xcip sump CS OTAP VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; summing nodes at most 1.6 V, drives only the input gates
xcin sumn CS OTAN VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcxp sump CX OTAN VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcxn sumn CX OTAP VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* U1 swings VCM +- 0.65 V and the output switches carry the integration current, so they are wider.
xcop1 OTAOP CS OUTP VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 1.5 kOhm in series with 1 pF of load
xcop2 OTAOP CSB OUTP AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcon1 OTAON CS OUTN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcon2 OTAON CSB OUTN AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcxop1 OTAOP CX OUTN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcxop2 OTAOP CXB OUTN AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcxon1 OTAON CX OUTP VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcxon2 OTAON CXB OUTP AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends kt_sc1
