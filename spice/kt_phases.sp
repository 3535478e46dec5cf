.subckt kt_phases AVDD DVDD VSS CLK RUN RST PRE VZ FL VH P1 P1B P2 P2B P1D P1DB P2D P2DB SA SB SC SD RSTH RSTHB PREH PREHB CKM CKF
+ CHOP DVOK CS CSB CX CXB

* CLOCK GATE ON DVDD
xmg1 clkn CLK DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; thick oxide at 1.2 V, one shifter input
xmg2 clkn RUN DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg3 clkn CLK gs VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg4 gs RUN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFTERS
* DVOK is low while DVDD is absent and then holds every shifter in its idle state. The
* clock shifter carries clkn, which idles high, so it is forced high: forced low it held
* ph1 and both comparator clocks high, and the comparator latches drew 3.6 uA.
xidv AVDD VSS DVOK dvokb kt_phases_inv
xls1 AVDD DVDD VSS clkn ckb ck VSS dvokb kt_phases_shift
xls2 AVDD DVDD VSS RUN run_h runb dvokb VSS kt_phases_shift
xls3 AVDD DVDD VSS RST rst_h rst_hb dvokb VSS kt_phases_shift
xls4 AVDD DVDD VSS PRE pre_h pre_hb dvokb VSS kt_phases_shift
xls5 AVDD DVDD VSS VZ vzh vzhb dvokb VSS kt_phases_shift
xls6 AVDD DVDD VSS FL flh flhb dvokb VSS kt_phases_shift
xls7 AVDD DVDD VSS CHOP chh chhb dvokb VSS kt_phases_shift

* NON-OVERLAP
* Each phase waits for the delayed copy of the other, so the gap is the RC delay plus two gates.
* The logic raises RUN while CLK is high, and runb reaches xn2 about 2 ns before ck, which
* comes through the clock gate and its own shifter. runb's fall is therefore held back by one
* RC delay, or phi2 pulsed for 2 ns just before the first phi1.
xdr AVDD VSS runb runbd kt_phases_delay
xnr AVDD VSS runb runbd VSS runo kt_phases_nor3
xir AVDD VSS runo runs kt_phases_inv
xn1 AVDD VSS ckb ph2d VSS n1 kt_phases_nor3
xn2 AVDD VSS ck ph1d runs n2 kt_phases_nor3
xi1a AVDD VSS n1 n1b kt_phases_inv
xi1b AVDD VSS n1b ph1 kt_phases_inv
xi2a AVDD VSS n2 n2b kt_phases_inv
xi2b AVDD VSS n2b ph2 kt_phases_inv
xd1 AVDD VSS ph1 ph1d kt_phases_delay
xd2 AVDD VSS ph2 ph2d kt_phases_delay

* DAC SELECT
* v is the middle comparator's decision, forced to 0 in the first integration cycle. It is
* latched while ph1 is high: VZ falls on the same edge that opens P2, and unlatched it
* switched the left plates before P2 had opened, which cost the first cycle a quarter of
* its charge.
xiv AVDD VSS VH vhb kt_phases_inv
xnv AVDD VSS vhb vzh VSS vpr kt_phases_nor3
xip1 AVDD VSS ph1 p1x kt_phases_inv
xtv1 vpr vpm ph1 p1x AVDD VSS kt_phases_tg
xtv2 vpm vp p1x ph1 AVDD VSS kt_phases_tg
xivm AVDD VSS vpm vpb kt_phases_inv
xivp AVDD VSS vpb vp kt_phases_inv
xnb AVDD VSS ph2d vp nb kt_phases_nand
xnd AVDD VSS ph2d vpb nd kt_phases_nand
xib AVDD VSS nb selb kt_phases_inv
xid AVDD VSS nd seld kt_phases_inv
xna AVDD VSS ph1d seld VSS na kt_phases_nor3
xnc AVDD VSS ph1d selb VSS nc kt_phases_nor3

* CHOPPER
* CHOP changes on the edge that opens P2, so it is latched while ph1 is high, as the DAC
* selection is. A set turns off with its NMOS gate first and its PMOS gate only once the NMOS
* gate is low, because kt_sc1's input switches must open before its output switches. The
* other set waits for the PMOS gate through a lag of a few ns, so the straight and crossed
* switches are never on together: that would short U1P to U1N through the output chopper.
xtc1 chh chm ph1 p1x AVDD VSS kt_phases_tg
xtc2 chm chq p1x ph1 AVDD VSS kt_phases_tg
xicm AVDD VSS chm chqb kt_phases_inv
xicq AVDD VSS chqb chq kt_phases_inv
xns AVDD VSS chq xon VSS ns kt_phases_nor3
xnx AVDD VSS chqb son VSS nx kt_phases_nor3
xlgs AVDD VSS CSB csl kt_phases_lag
xils AVDD VSS csl son kt_phases_inv
xlgx AVDD VSS CXB cxl kt_phases_lag
xilx AVDD VSS cxl xon kt_phases_inv
xnso AVDD VSS ns CS VSS nso kt_phases_nor3
xnxo AVDD VSS nx CX VSS nxo kt_phases_nor3

* FLASH STROBE
* fl is latched while p2 is high, so the strobe cannot race the logic's update at the rising edge.
xtl1 flh flm ph2 p2x AVDD VSS kt_phases_tg
xtl2 flm flf p2x ph2 AVDD VSS kt_phases_tg
xil1 AVDD VSS flm flmb kt_phases_inv
xil2 AVDD VSS flmb flf kt_phases_inv
xip2 AVDD VSS ph2 p2x kt_phases_inv
xnf AVDD VSS ph1 flf nf kt_phases_nand

* DRIVERS
xo1a AVDD VSS ph1 o1 kt_phases_inv
xo1 AVDD VSS o1 P1 kt_phases_drv
xo1b AVDD VSS ph1 P1B kt_phases_drv
xo2a AVDD VSS ph2 o2 kt_phases_inv
xo2 AVDD VSS o2 P2 kt_phases_drv
xo2b AVDD VSS ph2 P2B kt_phases_drv
xo3a AVDD VSS ph1d o3 kt_phases_inv
xo3 AVDD VSS o3 P1D kt_phases_drv
xo3b AVDD VSS ph1d P1DB kt_phases_drv
xo4a AVDD VSS ph2d o4 kt_phases_inv
xo4 AVDD VSS o4 P2D kt_phases_drv
xo4b AVDD VSS ph2d P2DB kt_phases_drv
xosa AVDD VSS na SA kt_phases_drv
xosb AVDD VSS nb SB kt_phases_drv
xosc AVDD VSS nc SC kt_phases_drv
xosd AVDD VSS nd SD kt_phases_drv
xor AVDD VSS rst_hb RSTH kt_phases_drv
xorb AVDD VSS rst_h RSTHB kt_phases_drv
xop AVDD VSS pre_hb PREH kt_phases_drv
xopb AVDD VSS pre_h PREHB kt_phases_drv
xocm AVDD VSS o1 CKM kt_phases_drv
xocf AVDD VSS nf CKF kt_phases_drv
xocsa AVDD VSS ns ocs kt_phases_inv
xocs AVDD VSS ocs CS kt_phases_drv
xocsc AVDD VSS nso ocsb kt_phases_inv
xocsb AVDD VSS ocsb CSB kt_phases_drv
xocxa AVDD VSS nx ocx kt_phases_inv
xocx AVDD VSS ocx CX kt_phases_drv
xocxc AVDD VSS nxo ocxb kt_phases_inv
xocxb AVDD VSS ocxb CXB kt_phases_drv

* WIRE LOADS
cw1 P1 VSS 40f   ; wire load
cw2 P2 VSS 40f   ; wire load
cw3 P1D VSS 40f   ; wire load
cw4 P2D VSS 40f   ; wire load
cw5 SA VSS 30f   ; wire load
cw6 SB VSS 30f   ; wire load
cw7 SC VSS 30f   ; wire load
cw8 SD VSS 30f   ; wire load
cw9 CKM VSS 30f   ; wire load
cw10 CKF VSS 30f   ; wire load
cw11 CS VSS 30f   ; wire load
cw12 CSB VSS 30f   ; wire load
cw13 CX VSS 30f   ; wire load
cw14 CXB VSS 30f   ; wire load
.ends kt_phases

* DVDD to AVDD shifter. With DVDD absent both pull-downs are off and the leaker settles it to 0
* from power-up. The leaker cannot turn a shifter off that was on when DVDD fell, so OFF does.
* ON forces the opposite state and overrides the leaker.
.subckt kt_phases_shift AVDD DVDD VSS IN OUT OUTB OFF ON
xmip inb IN DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 x y AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak, loses to a 1.08 V pull-down at slow
xmp2 y x AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 x IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 y inb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlk y VSS VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; off-state leaker
xmof y OFF VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; beats xmp2 tenfold
xmon x ON VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; beats xmp1 tenfold
xmo1p OUT x AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1n OUT x VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2p OUTB y AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2n OUTB y VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kt_phases_shift

.subckt kt_phases_inv AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 0.3 ns into 30 fF at every corner
xmn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kt_phases_inv

.subckt kt_phases_drv AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 0.3 pF of switch gates in 0.8 ns at slow
xmn Y A VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kt_phases_drv

.subckt kt_phases_nand AVDD VSS A B Y
xmpa Y A AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb Y B AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmna Y A s VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two in series, twice the inverter
xmnb s B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kt_phases_nand

.subckt kt_phases_nor3 AVDD VSS A B C Y
xmpa s1 A AVDD AVDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; three in series, three times the inverter
xmpb s2 B s1 AVDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpc Y C s2 AVDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmna Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc Y C VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kt_phases_nor3

.subckt kt_phases_tg A B G GB AVDD VSS
xmn A G B VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; moves one gate, size is not critical
xmp A GB B AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kt_phases_tg

* Two long inverters, a few ns
.subckt kt_phases_lag AVDD VSS A Y
xmp1 ab A AVDD AVDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; at L = 2 um the break was 1.3 ns at tt
xmn1 ab A VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 Y ab AVDD AVDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 Y ab VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kt_phases_lag

* RC delay, about 11 ns; rppd and MIM spread less over corners than gate delays
.subckt kt_phases_delay AVDD VSS A Y
xi1 AVDD VSS A ab kt_phases_inv
xr ab rc VSS rppd w=0.5u l=120u b=0   ; 62 kOhm, non-overlap 10 to 20 ns
xc rc VSS cap_cmim w=12.8u l=12.8u   ; 0.25 pF
xi2 AVDD VSS rc Y kt_phases_inv
.ends kt_phases_delay
