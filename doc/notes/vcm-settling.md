# VCM too slow to settle at wake-up

The first cut made VCM from a 1 uA leg through 640 kOhm of rppd, with a 5 pF hold cap and
no buffer. In the first wake-up run at tt VCM was still 0.1 V low when the conversion
began. A 4 uA leg through 160 kOhm (xmc, 24u/4u ng=4, rppd 0.5 um by 308 um) cut the
impedance by four, yet the next wake-up run at tt showed VCM pulled 0.24 V down when the
phases started and taking 7 us to come back. Every phase edge moves the right plates of
the sampling caps between the summing nodes and VCM, so the caps dump up to 1 pC into it.

Fix: the resistor leg is now only the reference (vcmr, 2 pF), and VCM comes from a class AB
follower (xmbn, xmbp level shifts at 2 uA, xmon, xmop at twice that). Its output impedance
is about 4 kOhm at rest and it can source and sink far more than its quiescent 4 uA, so a
dump recovers in tens of nanoseconds. The level shifts source and sink the same mirrored
current at vcmr, so the reference carries only their mismatch. Operating points of kt_bias
alone give VCM within 2 mV of vcmr (1.40 / 1.32 / 1.53 V at tt / slow / fast) and the whole
buffer adds about 6 uA of AVDD current.

While disabled the follower's gates floated and held VCM up, so bias_ok rose 28 ns after
enable in the bias bench. Two switches now hold vgnb and VCM at VSS while disabled, and the
bias_ok detector reads vcmr rather than VCM.

The first conversions at -40 and 125 C with the follower stopped with a NaN in the
self-heating node of the npn13G2 at the foot of the reference leg (xqcm), each at a phase
edge in mid-conversion. That device now is an NMOS diode in weak inversion (xmcm, 20u/1u)
under 166 kOhm, which gives VCM of 1.25 / 1.37 / 1.54 V at -40 / 25 / 125 C at tt against
1.33 / 1.40 / 1.52 V with the HBT.
