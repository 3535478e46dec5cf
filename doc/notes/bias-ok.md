# bias_ok with a dead core

The planted start-up fault at the fast corner left the core at 0.1 nA, yet bias_ok rose
29 us after EN. The detector's pull-up was a mirror leg of the core itself, so with the
core off both legs were off and drain leakage at 125 C pulled okb low.

The first fix, a long PMOS pull-up gated by the enable, coupled the enable edge through its
gate into okb and gave a 1 ns bias_ok pulse at every enable.

Fix: a fixed pull-up of about 1 uA, a long PMOS with its gate at VSS behind a short enable
switch on the supply side. The bias bench now gives bias_ok 1.84 us (tt), 5.57 us (slow)
and 0.60 us (fast) after EN, and with the start-up fault bias_ok stays low at every corner.

With the VCM follower the detector reads the reference node vcmr (doc/notes/vcm-settling.md).
The bias bench (`signoff sim signoff/kaytherm.toml bias --corner tt,slow,fast`, schematic)
now gives bias_ok 0.15 us (tt), 0.17 us (slow) and 0.16 us (fast) after EN, when the core
current passes its threshold on the way up, and the current within 1 % of its final value
at 1.72, 1.92 and 1.52 us. The six wake cycles that follow cover the rest of the settling.
