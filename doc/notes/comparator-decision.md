# Flash comparator decision time at the slow corner

The flash bench (`signoff sim signoff/kaytherm.toml flash --corner C`, schematic of kt_comp
and kt_ladder) measures the time from the clock edge to the comparator output crossing half DVDD, for
an input 5 mV past a threshold. The plan asks for less than 50 ns (kt_comp in the block
table), which the configuration prints as the stretch row flash_decision. The first cut gave 49.4 ns at tt, 49.7 ns at fast
and 51.2 ns at slow (AVDD 3.0 V, DVDD 1.08 V, -40 C): a miss at slow.

Cause: the latch's PMOS pull-ups were minimum width at 1.08 V and -40 C, so regeneration
after the input pairs released was slow, and the two preamp tails each took IBIAS from a
mirror of four diode units, which loaded IBIAS and slowed the tails' own recovery after
each latch edge.

Attempts, each run at slow with the flash bench:

1. Wider latch input devices (xm7, xm8 at 32 um): 78.6 ns. The larger gates kicked charge
   back into the mirror's diode nodes, which then had to recover before the next
   decision. Reverted to 8 um.
2. Tails at IBIAS/2 from a two-unit diode (xmb1, xmb2), and latch pull-ups xm31, xm33 at
   1.2 um / 0.45 um: 25.8 ns at slow, 25.8 ns at tt, with threshold gain 0.9995 to 1.0018
   and offset -0.39 mV. Kept.
