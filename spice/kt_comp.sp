.subckt kt_comp AVDD DVDD VSS INP INN REFP REFN CK IBIAS OUT OUTH

* BIAS
* diode of two units against one unit per tail, so each tail carries IBIAS/2
* (IBIAS/4 left the latch at 51 ns to decide at slow)
xmb1 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; long, matches the tails at 0.5 uA
xmb2 IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmtu CSU IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; IBIAS/2 tail of the U2 pair
xmtr CSR IBIAS AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; IBIAS/2 tail of the tap pair

* PREAMP
* Both pairs run in strong inversion with their bulk on their own source, so each
* pair is the same function of its differential input whatever its common mode.
* The long narrow gate keeps the pair linear past the largest threshold (0.41 V).
xm1 A INP CSU CSU sg13_hv_pmos w=0.5u l=6u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; strong inversion keeps gm flat over 0.4 V of input
xm2 B INN CSU CSU sg13_hv_pmos w=0.5u l=6u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm1
xm3 B REFP CSR CSR sg13_hv_pmos w=0.5u l=6u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm1
xm4 A REFN CSR CSR sg13_hv_pmos w=0.5u l=6u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; matched to xm1
xm5 A A VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; diode load, gm/ID 15
xm6 B B VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; matched to xm5

* LATCH
* The input devices mirror the preamp diodes four times while CK is high. Wider ones kick the
* tail edge back into the diode nodes and slow the decision; the latch draws nothing once decided.
xm7 DA A TL VSS sg13_hv_nmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u   ; four times the diodes, 2 uA a side while deciding
xm8 DB B TL VSS sg13_hv_nmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u   ; matched to xm7
xm9 TL CK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; clocked tail, short for speed
xm10 OA OB DA VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; NMOS cross pair, decides in a few ns at 30 fF
xm11 OB OA DB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm10
xm12 OA OB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; PMOS cross pair
xm13 OB OA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; matched to xm12
xm14 OA CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; precharge
xm15 OB CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xm16 DA CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xm17 DB CK AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* SET AND RESET DRIVERS
* SB rises when OB falls, which means (INP - INN) > (REFP - REFN)
xm18 SA OA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; set driver, minimum inverter
xm19 SA OA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm20 SB OB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xm21 SB OB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* AVDD HOLD LATCH
* weak long keepers, so the set and reset devices flip the latch at any corner
xm22 H HB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u   ; long keeper, loses to the set devices
xm23 H HB AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xm24 HB H VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xm25 HB H AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xm26 HB SB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; set device, four keepers strong
xm27 H SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm28 OUTH HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; AVDD output for the loop, drives the DAC select gates
xm29 OUTH HB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* DVDD HOLD LATCH
* The set and reset devices see AVDD on their gates and pull the DVDD nodes down,
* which shifts the level down with no static current.
xm30 Q QB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u   ; long keeper on DVDD
xm31 Q QB DVDD DVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; lifts the other side fast at 1.08 V and -40 C
xm32 QB Q VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xm33 QB Q DVDD DVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.46p ad=0.46p ps=3.16u pd=3.16u   ; matched to xm31
xm34 QB SB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; AVDD gate pulls the DVDD node down, so no static level shifter current
xm35 Q SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm36 OUT QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; DVDD output, drives one stdcell input and its wire
xm37 OUT QB DVDD DVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u

* WIRE LOADS
cw_a A VSS 2f
cw_b B VSS 2f
cw_out OUT VSS 2f
cw_outh OUTH VSS 2f

.ends kt_comp
