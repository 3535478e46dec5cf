.subckt kt_sc2 AVDD VSS U1P U1N VREFQ VCM SUMP SUMN OUTP OUTN CMFB VCMB P1 P1B P2 P2B P1D P1DB P2D P2DB SA SB RSTH RSTHB PREH PREHB

* HALF A (into SUMN, integrates onto OUTP)
* Cs2 = 1 unit samples U1P; in the integration phase both left plates are shorted, so each half sees U1/2
xcsa rsa lsa cap_cmim w=9.07u l=9.07u
xssa1 lsa P1D U1P VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; U1 swings 0.7 to 2.1 V, so a full gate
xssa2 lsa P1DB U1P AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xssm1 lsa P2D lsb VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssm2 lsa P2DB lsb AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* DAC cap of half a unit steps by VREFQ, so R2 = VREFQ differential
xcda rsa lda cap_cmim w=6.4u l=6.4u
xsda1 lda SA VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsda2 lda SB VREFQ VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsra1 rsa P1 VCM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsra2 rsa P1B VCM AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsra3 rsa P2 SUMN VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsra4 rsa P2B SUMN AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cint2 = 2 units
xcia1 SUMN OUTP cap_cmim w=9.07u l=9.07u
xcia2 SUMN OUTP cap_cmim w=9.07u l=9.07u
xrsa1 SUMN RSTH OUTP VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsa2 SUMN RSTHB OUTP AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HALF B (into SUMP, integrates onto OUTN)
xcsb rsb lsb cap_cmim w=9.07u l=9.07u
xssb1 lsb P1D U1N VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssb2 lsb P1DB U1N AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcdb rsb ldb cap_cmim w=6.4u l=6.4u
xsdb1 ldb SA VREFQ VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdb2 ldb SB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrb1 rsb P1 VCM VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrb2 rsb P1B VCM AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrb3 rsb P2 SUMP VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrb4 rsb P2B SUMP AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcib1 SUMP OUTN cap_cmim w=9.07u l=9.07u
xcib2 SUMP OUTN cap_cmim w=9.07u l=9.07u
xrsb1 SUMP RSTH OUTN VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsb2 SUMP RSTHB OUTN AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* WIRE LOADS
cw1 SUMP VSS 15f   ; wire load
cw2 SUMN VSS 15f   ; wire load
cw3 OUTP VSS 40f   ; wire load, runs to seven comparators
cw4 OUTN VSS 40f   ; wire load, runs to seven comparators
cw5 lsa VSS 10f   ; wire load
cw6 lsb VSS 10f   ; wire load
.ends kt_sc2
