.subckt kt_flash AVDD DVDD VSS VREFQ ENH U2P U2N CKM CKF IB1 IB2 IB3 IB4 IB5 IB6 IB7
+ C1 C2 C3 C4 C5 C6 C7 VH

* LADDER
xladder VREFQ VSS ENH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 kt_ladder

* COMPARATORS
* comparator k weighs U2 against T(4+k) - T(12-k), a threshold of (k-4)*VREFQ/8
xcomp1 AVDD DVDD VSS U2P U2N T5 T11 CKF IB1 C1 VH1 kt_comp
xcomp2 AVDD DVDD VSS U2P U2N T6 T10 CKF IB2 C2 VH2 kt_comp
xcomp3 AVDD DVDD VSS U2P U2N T7 T9 CKF IB3 C3 VH3 kt_comp
xcomp4 AVDD DVDD VSS U2P U2N T8 T8 CKM IB4 C4 VH kt_comp
xcomp5 AVDD DVDD VSS U2P U2N T9 T7 CKF IB5 C5 VH5 kt_comp
xcomp6 AVDD DVDD VSS U2P U2N T10 T6 CKF IB6 C6 VH6 kt_comp
xcomp7 AVDD DVDD VSS U2P U2N T11 T5 CKF IB7 C7 VH7 kt_comp

* WIRE LOADS
cw_u2p U2P VSS 5f
cw_u2n U2N VSS 5f
cw_ckm CKM VSS 2f
cw_ckf CKF VSS 5f
cw_t5 T5 VSS 3f
cw_t6 T6 VSS 3f
cw_t7 T7 VSS 3f
cw_t8 T8 VSS 2f
cw_t9 T9 VSS 3f
cw_t10 T10 VSS 3f
cw_t11 T11 VSS 3f

.ends kt_flash
