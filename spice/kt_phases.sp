.subckt kt_phases AVDD DVDD VSS CLK RUN RST PRE VZ FL VH P1 P1B P2 P2B P1D P1DB P2D P2DB SA SB SC SD RSTH RSTHB PREH PREHB CKM CKF
+ CHOP DVOK CS CSB CX CXB

* DVDD SIDE
xivz DVDD VSS VZ vzb kt_phases_inv
xifl DVDD VSS FL flb kt_phases_inv
xichop DVDD VSS CHOP chopb kt_phases_inv

* LEVEL SHIFTERS AND LATCHES
* Each shifter is a bare cross-coupled pair whose nodes feed the gates directly, so only
* the falling side is fast. Every path below takes its edge from the side that is pulled
* down. While DVDD is absent DVOK is low and dvokb holds each pair in its idle state: ck
* low, the others with their true node low.
* A pull-down whose gate is on DVDD and whose source is a logic input conducts while that
* input is low, so it stands in for an inverter on DVDD. With DVDD absent it is off.
xidv AVDD VSS DVOK dvokb kt_phases_inv
xsck ck ckb AVDD VSS kt_phases_pair
xmck1 ck DVDD CLK VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; beats the 0.5/1 um pull-up with 1.08 V on its gate at slow
xmck5 ck DVDD RUN VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmck2 ckb CLK cs1 VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; two in series, twice the single pull-down
xmck3 cs1 RUN VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as xmck2
xmck4 ck dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; beats the pull-up tenfold

* The logic raises RUN while CLK is high, so a shifted RUN that reached the phase-two gate
* ahead of the gated clock let phi2 pulse before the first phi1. run therefore sets only
* while P1 is high and clears as soon as RUN falls.
xsrun runok runokb AVDD VSS kt_phases_latch
xmrn1 runok DVDD RUN VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmrn2 runokb RUN rs1 VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 V gate, as xmck1
xmrn3 rs1 P1 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 3.3 V gate, half the width of the 1.2 V device
xmrn4 runok dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

xsrst rsth0 rsthb0 AVDD VSS kt_phases_pair
xmrs1 rsthb0 RST VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmrs2 rsth0 DVDD RST VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmrs3 rsth0 dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

xspre preh0 prehb0 AVDD VSS kt_phases_pair
xmpr1 prehb0 PRE VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmpr2 preh0 DVDD PRE VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmck1
xmpr3 preh0 dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

* v is the middle comparator's decision VH, forced to 0 in the first integration cycle by
* VZ. It is latched while P1 is high: VZ falls on the same edge that opens P2, and unlatched
* it switched the left plates before P2 had opened, which cost the first cycle a quarter of
* its charge. The latch also waits for ph2d to fall, because P1 rises a few gate delays after ph2d
* falls, and a v that changed first pulsed SB or SC.
xiv AVDD VSS VH vhb kt_phases_inv
xsv v vb AVDD VSS kt_phases_latch
xmv1 v vhb vs VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 3.3 V gate, half of xmv2
xmv2 v VZ vs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 V gate in a stack of three
xmv3 vb VH vm VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 3.3 V gate, as xmv5
xmv4 vm vzb vs VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 1.2 V gate in a stack of four
xmv5 vs P1 vt VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 3.3 V gate, the stack of three
xmv7 vt n2d VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmv5
xmv6 v dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

* The flash strobe is latched while P2 and its delayed copy are high, so it cannot race the
* logic's update of FL at the rising edge. The latch closes as ph2d falls, 11 ns after FL has
* settled and before P1 rises, so CKF strobes in the phase one that follows the update.
xsfl flok flokb AVDD VSS kt_phases_latch
xmfl1 flokb FL fs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 V gate in a stack of two
xmfl2 flok flb fs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmfl1
xmfl3 fs ph2d VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; shared by both sides
xmfl4 flok dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

* CHOP changes on the edge that opens P2, so it is latched while P1 is high as v is
xsch chok chokb AVDD VSS kt_phases_latch
xmch1 chokb CHOP chs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 V gate in a stack of three
xmch2 chok chopb chs VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmch1
xmch3 chs P1 cht VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 3.3 V gate, the stack of three
xmch5 cht n2d VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmch3
xmch4 chok dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xmck4

* NON-OVERLAP
* Each phase waits for the delayed copy of the other, so the gap is the RC delay plus three
* gates. Bottom-plate sampling needs this order: P1D and the select lines must open before P2
* joins the right plates to the summing node. n1 and n2 carry the inverted phases, and P1B
* and P2B are driven from P1 and P2.
xn1 AVDD VSS ck n2d n1 kt_phases_nand2
xn2 AVDD VSS ckb n1d runok n2 kt_phases_nand3
xr1 n1 r1 VSS rppd w=0.5u l=120u b=0   ; 62 kOhm, non-overlap 10 to 20 ns
xc1 r1 VSS cap_cmim w=12.8u l=12.8u   ; 0.25 pF
xr2 n2 r2 VSS rppd w=0.5u l=120u b=0   ; as xr1
xc2 r2 VSS cap_cmim w=12.8u l=12.8u   ; as xc1
xd1 AVDD VSS r1 ph1d kt_phases_mid
xd2 AVDD VSS r2 ph2d kt_phases_mid
xd1b AVDD VSS ph1d n1d kt_phases_drv   ; up to six driver-sized gates, 70 fF
xd2b AVDD VSS ph2d n2d kt_phases_drv   ; as xd1b

* DAC SELECT
* Each select line is one gate sized as a driver. v only moves while P1 is high and ph2d
* low, when SB and SD are held low and SA and SC follow ph1d alone.
xsa AVDD VSS n2d v n1d SA kt_phases_oai
xsb AVDD VSS n2d vb SB kt_phases_nor2
xsc AVDD VSS n2d vb n1d SC kt_phases_oai
xsd AVDD VSS n2d v SD kt_phases_nor2

* CHOPPER
* A set turns off with its NMOS gate first and its PMOS gate only once the NMOS gate is low,
* because kt_sc1's input switches must open before its output switches, so each PMOS gate
* is an inverter of the NMOS gate with a low threshold. The other set waits for that PMOS
* gate through a long inverter, so the straight and crossed switches are never on together:
* that would short U1P to U1N through the output chopper.
xlgs AVDD VSS CSB csl kt_phases_lag
xlgx AVDD VSS CXB cxl kt_phases_lag
xcs AVDD VSS chok cxl CS kt_phases_nor2
xcx AVDD VSS chokb csl CX kt_phases_nor2
xcsb AVDD VSS CS CSB kt_phases_low
xcxb AVDD VSS CX CXB kt_phases_low

* DRIVERS
xo1 AVDD VSS n1 P1 kt_phases_drv
xo1b AVDD VSS P1 P1B kt_phases_drv
xo2 AVDD VSS n2 P2 kt_phases_drv
xo2b AVDD VSS P2 P2B kt_phases_drv
xo3 AVDD VSS n1d P1D kt_phases_drv
xo3b AVDD VSS ph1d P1DB kt_phases_drv
xo4 AVDD VSS n2d P2D kt_phases_drv
xo4b AVDD VSS ph2d P2DB kt_phases_drv
xor AVDD VSS rsthb0 RSTH kt_phases_drv
xorb AVDD VSS rsth0 RSTHB kt_phases_drv
xop AVDD VSS prehb0 PREH kt_phases_drv
xopb AVDD VSS preh0 PREHB kt_phases_drv
xocm AVDD VSS n1 CKM kt_phases_drv

* CKF is P1 and fl in one driver stage
xmf1 fp n1 AVDD AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; two in series, the driver's 4 um
xmf2 CKF flokb fp AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as xmf1
xmf3 CKF n1 VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the driver's 2 um
xmf4 CKF flokb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmf3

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

* Cross-coupled pull-ups of a DVDD to AVDD shifter
.subckt kt_phases_pair X Y AVDD VSS
xmp1 X Y AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak, loses to a 1.08 V pull-down at slow
xmp2 Y X AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xmp1
.ends kt_phases_pair

* A pair whose pull-downs are clocked also needs pull-downs of its own. Without them its low
* node floated once the stack opened and was kicked up to 1.3 V, which left SA at 1.8 V.
.subckt kt_phases_latch X Y AVDD VSS
xmp1 X Y AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as in kt_phases_pair
xmp2 Y X AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xmp1
xmn1 X Y VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds the low node, off while that node is written
xmn2 Y X VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xmn1
.ends kt_phases_latch

.subckt kt_phases_inv AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 0.3 ns into 30 fF at every corner
xmn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; ratio 2 for the mobility
.ends kt_phases_inv

* Threshold near half of AVDD, so an RC node takes as long to reach it rising as falling
.subckt kt_phases_mid AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; weak NMOS, raises the threshold
xmn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum
.ends kt_phases_mid

* Rises only once A is well below the threshold of kt_sc1's input switches
.subckt kt_phases_low AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; threshold near 1.1 V, raises 0.1 pF in 1 ns at slow
xmn Y A VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; as xmp
.ends kt_phases_low

.subckt kt_phases_drv AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 0.3 pF of switch gates in 0.8 ns at slow
xmn Y A VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ratio 2 for the mobility
.ends kt_phases_drv

.subckt kt_phases_nand2 AVDD VSS A B Y
xmpa Y A AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives up to four driver gates, 100 fF
xmpb Y B AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmpa
xmna Y A s VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; two in series, the 1 um single
xmnb s B VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmna
.ends kt_phases_nand2

.subckt kt_phases_nand3 AVDD VSS A B C Y
xmpa Y A AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives four driver gates, 100 fF
xmpb Y B AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmpa
xmpc Y C AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmpa
xmna Y A s1 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; three in series, the 1 um single
xmnb s1 B s2 VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; as xmna
xmnc s2 C VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; as xmna
.ends kt_phases_nand3

* Switch drivers with their logic in the same stage
.subckt kt_phases_nor2 AVDD VSS A B Y
xmpa s A AVDD AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; two in series, the driver's 4 um
xmpb Y B s AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as xmpa
xmna Y A VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the driver's 2 um
xmnb Y B VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as xmna
.ends kt_phases_nor2

* Y = not ((A or B) and C)
.subckt kt_phases_oai AVDD VSS A B C Y
xmpa s A AVDD AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; two in series, the driver's 4 um
xmpb Y B s AVDD sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as xmpa
xmpc Y C AVDD AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; the driver's 4 um
xmna m A VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; two in series, the driver's 2 um
xmnb m B VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmna
xmnc Y C m VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmna
.ends kt_phases_oai

* One long inverter, a few ns
.subckt kt_phases_lag AVDD VSS A Y
xmp Y A AVDD AVDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two inverters at L = 4 um gave 3.5 ns at tt
xmn Y A VSS VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; ratio 2 for the mobility
.ends kt_phases_lag
