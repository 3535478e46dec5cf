# Charge lost in the first integration cycle

The first whole conversion at tt and 25 C (`signoff sim signoff/kaytherm.toml conversion
--corner tt --at temp=25`, schematic) read 22.43 C, 2.57 C low. The first integrator's steps
in that run were within 0.1 % of the ideal alpha dVBE / R, so the loop gain was right. The
traces showed a single fault: at the rising edge that ends the first integration cycle,
U1 dropped by 0.05 V and U2 by 0.08 V while both should have held. An ideal loop run with
those two errors put in after the first cycle gives code 7148, exactly what the logic
returned.

Cause: VZ falls on that rising edge, and kt_phases formed the DAC selection from VZ and the
loop bit without a latch. The level-shifted VZ reached the left-plate switches before P2 had
opened, so the plates moved while the right plates were still on the summing nodes. The
loop bit itself comes from the comparator some 25 ns after the edge, which is why later
cycles were clean.

Fix: the selection passes through a latch that is open only while ph1 is high, so it can
change only once P2 has opened and the delayed phase two has ended.
