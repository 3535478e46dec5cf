.subckt kt_bias AVDD DVDD VSS EN VBE1 VBE8 VCM IBO1 IBO2 IBC1 IBC2 IBC3 IBC4 IBC5 IBC6 IBC7 ENH BIAS_OK
+ DVOK VREFQ

* DVDD-PRESENT DETECTOR
* A weak PMOS stack pulls dsense up against an NMOS whose gate is DVDD, so DVOK rises between
* 0.66 V (fast) and 0.84 V (slow) of DVDD. It runs while powered down, so the stack carries
* well under 0.1 uA. The stack's gate is DVDD, not VSS: it then pulls harder once DVDD has
* gone, and a stack with its gate at VSS released its channel charge over more than 25 us.
xmdp1 dp1 DVDD AVDD AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; 24 in series at the PCell's longest L: 23 to 56 nA with DVDD present
xmdp2 dp2 DVDD dp1 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp3 dp3 DVDD dp2 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp4 dp4 DVDD dp3 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp5 dp5 DVDD dp4 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp6 dp6 DVDD dp5 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp7 dp7 DVDD dp6 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp8 dp8 DVDD dp7 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp9 dp9 DVDD dp8 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp10 dp10 DVDD dp9 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp11 dp11 DVDD dp10 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp12 dp12 DVDD dp11 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp13 dp13 DVDD dp12 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp14 dp14 DVDD dp13 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp15 dp15 DVDD dp14 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp16 dp16 DVDD dp15 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp17 dp17 DVDD dp16 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp18 dp18 DVDD dp17 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp19 dp19 DVDD dp18 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp20 dp20 DVDD dp19 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp21 dp21 DVDD dp20 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp22 dp22 DVDD dp21 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp23 dp23 DVDD dp22 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdp24 dsense DVDD dp23 AVDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmdn dsense DVDD VSS VSS sg13_hv_nmos w=0.45u l=10u as=0.15p ad=0.15p ps=1.58u pd=1.58u   ; sets the threshold against the stack
* The stack alone charged dsense 1.5 us behind a fast AVDD ramp, and DVOK rose for that
* time with DVDD absent, so dsense is coupled to AVDD.
xcds AVDD dsense cap_cmim w=4u l=4u   ; 25 fF against about 10 fF to VSS
* three AVDD inverters: long first stage for the slow dsense edge
xmd1p dok dsense AVDD AVDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long: limits the crowbar while dsense crosses
xmd1n dok dsense VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xmd1p
xmd2p dvokb dok AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, drives three gates
xmd2n dvokb dok VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; half the PMOS for a mid-rail threshold
xmd3p DVOK dvokb AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives kt_phases' shifter gates
xmd3n DVOK dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half the PMOS

* ENABLE LEVEL SHIFTER
* EN input inverter on DVDD
xmi1p enb_l EN DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum-ish, drives one gate
xmi1n enb_l EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cross-coupled pull-ups, input pull-downs
* With DVDD absent, xmfs cuts both pull-ups and xmff pulls enx low, so the shifter turns off
* even if it was on, and even with EN still driven high.
xmfs shs dvokb AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; wide against the weak pull-ups it feeds
xml1p enbx enx shs AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak against the pull-downs at DVDD 1.08 V
xml2p enx enbx shs AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1n enbx EN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; strong, driven from 1.08 V at slow
xml2n enx enb_l VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmff enx dvokb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pulls enx low once xmfs is off
cpw enx VSS 20f   ; power-up bias towards off
* AVDD buffers: ENH, ENBH and the delayed copy for the start-up kick
xmb1p enbh enx AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n enbh enx VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2p ENH enbh AVDD AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; drives the ladder and phase enables
xmb2n ENH enbh VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3p kick enbh AVDD AVDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; slow edge, after enbh has released the start-up reset
xmb3n kick enbh VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CORE (1 uA a branch at 25 C)
* Every npn13G2 here runs without self-heating (selft=0). At 0.4 to 4 uA they heat by under
* 0.01 K, and the model's thermal node went NaN at phase edges in cold and hot runs.
* PMOS mirror, strong inversion for matching
xmp1 vgn vgp AVDD AVDD sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; gm/ID 8 at 1 uA
xmp2 vgp vgp AVDD AVDD sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NMOS pair sets VBE1 = VBE8 + I*R1
xmn1 vgn vgn xq1 VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; weak inversion, low offset
xmn2 vgp vgn xr1 VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq1c xq1 xq1 VSS VSS npn13G2 nx=1 selft=0
xr1 xr1 xq8 VSS rppd w=0.5u l=103u b=0   ; 53.5 kOhm, VT ln8 / 1 uA
xq8c1 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c2 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c3 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c4 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c5 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c6 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c7 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0
xq8c8 xq8 xq8 VSS VSS npn13G2 nx=1 selft=0

* disable
xmoffp vgp ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffn vgn enbh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* The enable edge charges su through ckick; the running core discharges it, so nothing flows once started.
xcsu kick su cap_cmim w=8u l=8u   ; 0.1 pF against about 10 fF on su
xmsu vgp su VSS VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak: a strong kick overshot every mirror and VCM by 1 V
xmsd su vgn VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; core running: release
xmsr su enbh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; disabled: held low

* SENSING PAIR (4 uA each at 25 C)
* Four fingers of the core's unit each, long L for output resistance against AVDD.
xms1 VBE1 vgp AVDD AVDD sg13_hv_pmos w=24u l=4u ng=4 as=4.56p ad=4.56p ps=33.4u pd=33.4u
xms8 VBE8 vgp AVDD AVDD sg13_hv_pmos w=24u l=4u ng=4 as=4.56p ad=4.56p ps=33.4u pd=33.4u
xqs1 VBE1 VBE1 VSS VSS npn13G2 nx=1 selft=0
xqs81 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs82 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs83 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs84 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs85 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs86 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs87 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
xqs88 VBE8 VBE8 VSS VSS npn13G2 nx=1 selft=0
* The switched caps move up to 0.2 pC on and off these nodes at every phase edge. Unheld, the
* steps starved or flooded the diodes, and their self-heating nodes went NaN at -40 and 125 C.
xcv1 VBE1 VSS cap_cmim w=58u l=58u   ; 5 pF, r_e of 6.5 kOhm settles it in 35 ns
xcv8 VBE8 VSS cap_cmim w=58u l=58u   ; 5 pF, matched to xcv1

* VCM REFERENCE: VGS + 4 uA * Rcm, 1.25 / 1.37 / 1.54 V at -40 / 25 / 125 C
* 4 uA rather than 1 uA: at 640 kOhm VCM was still 0.1 V low when the first conversion started.
xmc vcmr vgp AVDD AVDD sg13_hv_pmos w=24u l=4u ng=4 as=4.56p ad=4.56p ps=33.4u pd=33.4u   ; as the sensing legs
xrcm vcmr xcm VSS rppd w=0.5u l=320u b=0   ; 166 kOhm
* A MOS diode, not an HBT: the npn13G2 here stopped cold and hot conversions with a NaN in its
* self-heating node.
xmcm xcm xcm VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=3.8p ad=3.8p ps=27.8u pd=27.8u   ; weak inversion, VGS falls as I R rises
xccr vcmr VSS cap_cmim w=36u l=36u   ; 2 pF, 0.3 us with the leg, filters the steps the level shifts pass

* VCM BUFFER
* Class AB follower. The switched caps dump up to 1 pC into VCM at each phase edge, which the
* 160 kOhm reference alone took 7 us to recover. The level shifts source and sink the same
* 2 uA at vcmr, so the reference carries only their mismatch.
xmbs vgnb vgp AVDD AVDD sg13_hv_pmos w=12u l=4u ng=2 as=2.28p ad=2.28p ps=16.76u pd=16.76u   ; 2 uA, two core units
xmbn vgnb vgnb vcmr VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; level shift up, matched to xmon
xmbp vgpb vgpb vcmr vcmr sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; level shift down, matched to xmop
xmbk vgpb vgr VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u   ; 2 uA, two units of xmnr
xmon AVDD vgnb VCM VSS sg13_hv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=11.04u pd=11.04u   ; twice xmbn: 4 uA quiescent
xmop VSS vgpb VCM VCM sg13_hv_pmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=20.08u pd=20.08u   ; twice xmbp
xccm VCM VSS cap_cmim w=58u l=58u   ; 5 pF, takes the edge of each dump
* Disabled, the follower's gates float and once held VCM up, which set bias_ok at enable.
xmoffb vgnb enbh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffc VCM enbh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS CURRENT OUTPUTS
* 1 uA into the NMOS reference diode, mirrored out as sinks
xmr vgr vgp AVDD AVDD sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnr vgr vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gm/ID 8 for matching
xmoffr vgr enbh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1 IBO1 vgr VSS VSS sg13_hv_nmos w=10u l=4u ng=5 as=2.04p ad=2.04p ps=14.1u pd=14.1u   ; 5 uA for kt_ota1
xmo2 IBO2 vgr VSS VSS sg13_hv_nmos w=10u l=4u ng=5 as=2.04p ad=2.04p ps=14.1u pd=14.1u   ; 5 uA for kt_ota2
xmc1 IBC1 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA a comparator
xmc2 IBC2 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3 IBC3 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc4 IBC4 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc5 IBC5 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc6 IBC6 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc7 IBC7 vgr VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIAS_OK
* The VCM reference above the NMOS threshold pulls okb low against a fixed 1 uA pull-up. The pull-up must
* not come from the core: with a dead core both legs were off and leakage set bias_ok at 125 C.
* The switch sits on the supply side, so its gate edge does not couple into okb at enable.
xmoks okm enbh AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmok okb VSS okm AVDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; about 1 uA, a tenth of the detector
xmod okb vcmr VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmor okb ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; disabled: not ok
* AVDD NOR of okb and avlow, then two DVDD inverters that shift the level down
xmk1p okp okb AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; two in series, twice the inverter
xmk1q okh avlow okp AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk1n okh okb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk1m okh avlow VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2p okl okh DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2n okl okh VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3p BIAS_OK okl DVDD DVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmk3n BIAS_OK okl VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* AVDD MONITOR
* AVDD/2.50 against VREFQ, so bias_ok rises at 2.73 V and, with the top segment shorted once
* AVDD is good, falls at 2.67 V. Only the divider's ratio and the pair's offset set the trip,
* never a process corner. Note that a missing VREFQ reads as a good supply.
xrdh AVDD dvh VSS rhigh w=0.5u l=110u b=0   ; 0.36 MOhm, shorted once good: 60 mV of hysteresis
xrdt dvh dvt VSS rhigh w=0.5u l=100u b=28   ; 9.5 MOhm
xrdb dvt dvb VSS rhigh w=0.5u l=100u b=19   ; 6.5 MOhm, 0.2 uA through the string at 3.3 V
xmde dvb ENH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; divider off when disabled
xmdh dvh avlow AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hysteresis switch
* PMOS pair on VREFQ and the tap, NMOS mirror load, common-source second stage. At a low AVDD
* the VREFQ side is cut off first, so avlow stays high all the way down.
xmvt avt vgp AVDD AVDD sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; a twelfth of the core unit, 0.08 uA
xmva ava dvt avt AVDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 16 um2, about 2 mV of offset, 5 mV at AVDD
xmvb avd VREFQ avt AVDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to xmva
xmvc ava ava VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long, for matching
xmvd avd ava VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvs avlow avd VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; avd high means AVDD above the trip
xmvl avlow vgp AVDD AVDD sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.04 uA pull-up, AVDD low until shown good

* WIRE LOADS
cw1 vgp VSS 30f   ; wire load
cw2 vgr VSS 30f   ; wire load
cw3 VBE1 VSS 20f   ; wire load
cw4 VBE8 VSS 20f   ; wire load
cw5 VCM VSS 50f   ; wire load
cw6 vcmr VSS 10f   ; wire load
cw7 dvt VSS 10f   ; wire load
cw8 avlow VSS 5f   ; wire load
.ends kt_bias
