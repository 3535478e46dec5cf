.subckt kt_int1 AVDD VSS VBE1 VBE8 VCM IBIAS OUTP OUTN P1 P1B P2 P2B P1D P1DB P2D P2DB
+ SA SB SC SD RSTH RSTHB PREH PREHB CS CSB CX CXB
xsc AVDD VSS VBE1 VBE8 VCM otap otan otaop otaon OUTP OUTN cmfb vcmb P1 P1B P2 P2B P1D P1DB
+ P2D P2DB SA SB SC SD RSTH RSTHB PREH PREHB CS CSB CX CXB kt_sc1
xota AVDD VSS otap otan otaop otaon cmfb vcmb IBIAS kt_ota1
.ends kt_int1
