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

# bias_ok on a low AVDD

On a 100 us AVDD ramp with EN high, bias_ok rose with the core at 0.88 V (fast), 1.31 V (tt)
and 1.57 V (slow) of AVDD, and the first integration started at 1.60 V at tt. VCM, OTA1's
bias and the reference ratio are all off at such a supply, so the first READY stood over a
code taken below the supply range.

Fix: an AVDD monitor in kt_bias (subcircuit kt_bias_monitor). A rhigh divider takes AVDD/2.5
to a PMOS pair that weighs it against VREFQ, and bias_ok is the NOR of the core detector and
the monitor's low flag. Once the supply is good, a switch shorts the top segment of the
divider, which gives the hysteresis. The trip depends on the divider's ratio, VREFQ and the
pair's offset, not on a process corner. A missing VREFQ reads as a good supply, so every
bench that instantiates kt_bias drives VREFQ.

- The first cut drew 0.72 uA at tt and 1.19 uA at fast, over the 1 uA budget at fast. The
  divider string and the pair's tail were resized to the values in the netlist.
- The bias bench (`signoff sim signoff/kaytherm.toml bias --corner tt,slow,fast`, schematic)
  gives the table below. The current is that of a copy of the monitor on its own ammeter,
  its bias gate following the core's, enabled and at the corner's supply.

| corner | rising trip | falling trip | hysteresis | monitor current |
|---|---|---|---|---|
| tt | 2.741 V | 2.651 V | 90.5 mV | 0.37 uA |
| slow | 2.744 V | 2.648 V | 95.6 mV | 0.26 uA |
| fast | 2.738 V | 2.653 V | 84.9 mV | 0.60 uA |

The ramp bench ran once at tt on commit 35ae521 (`signoff sim signoff/kaytherm.toml
modes_ramp --corner tt`, kt_ota1 and kt_sc1 extracted, the rest schematic). AVDD rose from 0
to 3.3 V over 20 us with EN high. bias_ok rose at 17.84 us (2.94 V of the ramp, 1.2 us after
the rising trip was crossed), the first integration started at 26.5 us with AVDD at its full
level, and READY rose at 93.5 us over code 7252, the same code as the full-supply conversion
run beside it.

- That run's full-supply conversion stopped at 77 us, before its READY at 77.5 us, so its
  rows were not measured. The monitor holds bias_ok until about 1.9 us after EN, where the
  core alone released it at 0.4 us, and the first conversion now starts two cycles later.
  The conversion bench stops at 81 us since then, because READY rises at 79.5 us at slow.
- The ramp now rises over 10 us, to save CPU (doc/notes/conversion-speed.md, CI time). At
  0.33 V/us it still crosses the trip with EN high and bias_ok still rises below the top:
  `signoff sim signoff/kaytherm.toml modes_ramp` at tt on the sources of commit 9038606 before it was made
  (kt_ota1 and kt_sc1 extracted, the present kt_comp) gave bias_ok at 3.130 V, the first
  integration at 3.3 V and code 7236 on the ramp and beside it at the full supply, shift 0 C,
  with 1543 s of CPU for the 88 us ramp run against 2401 s for the 95 us of the 20 us ramp
  (clean-clone CI run of 105933f).
- At a 100 ns AVDD step, bias_ok pulses high from 0.37 to 0.50 us before the monitor has
  settled. AVDD is already at its full level then, and the logic restarts its wake count at
  the next rise, so no integration starts below the trip.
