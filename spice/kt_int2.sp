.subckt kt_int2 AVDD VSS U1P U1N VREFQ VCM IBIAS OUTP OUTN P1 P1B P2 P2B P1D P1DB P2D P2DB
+ SA SB RSTH RSTHB PREH PREHB
xsc AVDD VSS U1P U1N VREFQ VCM sump sumn OUTP OUTN cmfb vcmb P1 P1B P2 P2B P1D P1DB P2D P2DB
+ SA SB RSTH RSTHB PREH PREHB kt_sc2
xota AVDD VSS sump sumn OUTP OUTN cmfb vcmb IBIAS kt_ota2
.ends kt_int2
