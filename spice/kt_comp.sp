.subckt kt_comp AVDD DVDD VSS INP INN REFP REFN CK IBIAS OUT OUTH

* BIAS
* Short wide tails at gm/ID 12 saturate at 0.16 V. At 3.0 V and 125 C, with VCM at 1.56 V (ss),
* the U2 tail keeps 0.20 V across it, where the earlier 2 um / 16 um tails needed 0.49 V.
* Tails of 24 um / 4 um stopped the fast flash bench in 'timestep too small', so they are short.
xmb IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u   ; two tail units, so each tail carries IBIAS/2
xmtu CSU IBIAS AVDD AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u   ; tail of the U2 pair, 24 um2 for 1.5 % tail mismatch
xmtr CSR IBIAS AVDD AVDD sg13_hv_pmos w=12u l=2u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u   ; tail of the tap pair, matched to xmtu

* PREAMP
* Both pairs run in strong inversion with their bulk on their own source, so each
* pair is the same function of its differential input whatever its common mode.
* The long narrow gate keeps the pair linear past the largest threshold (0.41 V) at ss and
* -40 C, where the PTAT tail current is least and the mobility highest: at W/L 1/12 the gain
* at j = +-3 is 0.46 of that at j = 0 there, against 0.19 at W/L 1/8, whose pairs switched
* fully with mismatch (doc/notes/comparator-headroom.md, Linear range).
xm1 A INP CSU CSU sg13_hv_pmos w=1.2u l=14.4u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; W/L 1/12 for linear range cold, 17 um2 for 1.1 mV sigma(Vt); leaves the U2 tail 0.20 V at ss, 125 C, 3.0 V
xm2 B INN CSU CSU sg13_hv_pmos w=1.2u l=14.4u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; matched to xm1
xm3 B REFP CSR CSR sg13_hv_pmos w=1.2u l=14.4u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; matched to xm1
xm4 A REFN CSR CSR sg13_hv_pmos w=1.2u l=14.4u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; matched to xm1

* LOADS
* The resistor in series with each diode sets the gain, so the latch offset reaches the
* input divided by about 0.6 instead of 0.2. A and B sit 0.23 V above the diode, at 0.72
* to 0.99 V over the corners, which keeps the tap device on T5 (0.34 V) saturated.
xr5 A A2 VSS rppd w=0.5u l=86.5u b=9   ; 450 kOhm, preamp gain 0.4 at j = +-3 and 0.5 to 0.75 at j = 0
xr6 B B2 VSS rppd w=0.5u l=86.5u b=9   ; matched to xr5
xm5 A2 A2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; gm/ID 14, 16 um2: its 2.5 mV of Vt mismatch is divided by the gain
xm6 B2 B2 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; matched to xm5

* LATCH
* The input devices sit on VSS and the clock switches sit on their drains, so no node
* under the input gates floats while CK is low. With a clocked tail under the pair, the
* charge kicked into A and B at an edge depended on how long the comparator had idled.
xm7 XA A VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; 16 um2, 2.5 mV of Vt mismatch at A
xm8 XB B VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; matched to xm7
xm9 DA CK XA VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; clock switch, small drain so DA loses little charge to XA
xm9b DB CK XB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm9
xm10 OA OB DA VSS sg13_hv_nmos w=2u l=0.9u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; NMOS cross pair, 1.8 um2 so its offset stays under that of xm7
xm11 OB OA DB VSS sg13_hv_nmos w=2u l=0.9u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; matched to xm10
xm12 OA OB AVDD AVDD sg13_hv_pmos w=2u l=0.9u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; PMOS cross pair
xm13 OB OA AVDD AVDD sg13_hv_pmos w=2u l=0.9u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; matched to xm12
xm14 OA CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; precharge
xm15 OB CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm14
xm16 DA CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; resets DA, so no decision is left on it
xm17 DB CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm16

* SET DRIVERS
* Inverters keep the hold latch's state off OA and OB. With NAND gates on OA and OB, the
* gate capacitance each side showed depended on the last decision, which shifted every
* threshold by 19 mV.
xm18 SA OA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; minimum inverter, light load on the latch
xm19 SA OA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; twice the NMOS for a mid-rail threshold
xm20 SB OB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm18
xm21 SB OB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm19

* HOLD LATCH
* NOR pair: SB rises when OB falls, which means (INP - INN) > (REFP - REFN), and sets OUTH.
* While precharged, SA and SB are both low and the pair holds the last decision.
xm22 OUTH SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; OUTH drives the DAC select gates of the loop
xm23 OUTH HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm22
xm24 OUTH HB PH AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; two in series, 2 um of pull-up
* SA and SB gate the supply side, so PH and PHB sit at AVDD while a decision is held. With
* the hold gates there instead, PH floated in subthreshold and stopped the fast corner.
xm25 PH SA AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; matched to xm24
xm26 HB SB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm22, so SA and SB carry the same load
xm27 HB OUTH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm22
xm28 HB OUTH PHB AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; matched to xm24
xm29 PHB SB AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; matched to xm24

* DVDD OUTPUT
* HB swings the full AVDD, so an inverter on DVDD shifts the level down with no static current.
xm30 OUT HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; drives one stdcell input and its wire
xm31 OUT HB DVDD DVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u   ; rises fast enough at 1.08 V and -40 C

* WIRE LOADS
cw_a A VSS 2f
cw_b B VSS 2f
cw_out OUT VSS 2f
cw_outh OUTH VSS 2f

.ends kt_comp
