.subckt kt_comp AVDD DVDD VSS INP INN REFP REFN CKB IBIAS OUT OUTH

* BIAS
xmb IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u   ; two tail units, so each tail carries IBIAS/2
xmtu CSU IBIAS AVDD AVDD sg13_hv_pmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u   ; tail of the U2 pair
xmtr CSR IBIAS AVDD AVDD sg13_hv_pmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u   ; tail of the tap pair

* INPUT PAIRS
xm1 A INP CSU CSU sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm2 B INN CSU CSU sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm3 B REFP CSR CSR sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm4 A REFN CSR CSR sg13_hv_pmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* RACE LATCH
xmra A CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmrb B CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmxa A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmxb B A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* HOLD LATCH
xmsa OUTH A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmsb HB B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmkn1 OUTH HB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xmkp1 OUTH HB AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xmkn2 HB OUTH VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xmkp2 HB OUTH AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u

* OUTPUTS
xmon OUT HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmop OUT HB DVDD DVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u

* WIRE LOADS
cw_a A VSS 2f
cw_b B VSS 2f
cw_out OUT VSS 2f
cw_outh OUTH VSS 2f

.ends kt_comp
