# Devices and gate stages of kt_phases

A whole-circuit conversion spends most of its Newton iterations in the 40 ns after each clock
edge, while gate stages in kt_phases switch one after another, and every PSP103 device is
evaluated at every iteration. kt_phases was therefore redrawn with fewer devices and fewer
stages between CLK and the switch gates. Its ports and their order are unchanged.

## Design

- The DVDD to AVDD shifters are bare cross-coupled PMOS pairs. Each pair is pulled down on
  one side by an NMOS whose gate is the logic line and on the other by an NMOS whose gate is
  on DVDD and whose source is the logic line. The second conducts while the line is low, so
  it replaces the inverter on DVDD, and with DVDD absent it is off.
- The clock gate with RUN is folded into the clock shifter (two NMOS in series on ckb, one
  source-driven NMOS each for CLK and RUN on ck).
- The latches for v, the flash strobe, the chopper state and run are shifters whose write
  stack is clocked (P1 and n2d, or ph2d). They carry their own weak NMOS pull-downs as well,
  so the low node is held while the stack is open.
- Each phase waits for the delayed copy of the other (n1 = NAND of ck and n2d, n2 = NAND of
  ckb, n1d and run). The delay is 62 kOhm of rppd and 0.25 pF of MIM into an inverter whose
  threshold is near half of AVDD.
- Each select line (SA to SD) and each chopper line (CS, CX) is one gate sized as a driver.
  CSB and CXB come from inverters with a threshold near 1.1 V, so the PMOS gate of a set
  rises only once its NMOS gate is below the summing nodes. The other set waits for that
  PMOS gate through one inverter of L = 8 um.
- P1B and P2B are driven from P1 and P2, and P1 clocks the latches, so the phases need no
  inverters of their own.

DVOK still forces every shifter and latch to its idle state (ck, run, the reset and preset
requests, v, the strobe and the chopper state low) while DVDD is absent.

## Counts

| | before | after |
|---|---|---|
| MOS devices | 297 | 147 |
| rppd, MIM | 3, 3 | 2, 2 |

Stages are counted node by node: every gate output and every side of a shifter pair that
switches in series, along the edge that sets the timing. A phase ends in a burst of stages
right after the clock edge, and the next phase and the delayed lines begin in a second burst
one RC delay later, so the two are counted apart.

| switch gate | after the clock edge, before | after | after the RC delay, before | after |
|---|---|---|---|---|
| P1, P2 (ending) | 8, 9 | 3 | | |
| P1, P2 (starting) | | | 6 | 4 |
| P1B, P2B | 7, 8 | 4 | 5 | 5 |
| P1D, P2D | | | 3 | 3 |
| P1DB, P2DB | | | 2 | 2 |
| SA to SD | | | 5 | 3 |
| CKM, CKF | 8 | 3 | 6 | 4 |

The new paths are ck, n1, P1 after a falling CLK and ckb, n2, P2 after a rising one, then
ph2d, n2d, n1, P1 and ph1d, n1d, n2, P2 after the delays. The old cell had the DVDD clock
gate, both sides of the shifter and its output inverter, a NOR and three inverters ahead of
P1's driver. The chopper lines follow P1 (4 stages after the delay) through the chopper
latch, so CS or CX goes off 3 stages after P1 and the other set's gates come on 6 and 7
stages after it. The chopper lines switch only on a cycle whose CHOP differs from the last one.

At tt, a scratch transient of kt_phases alone over 11.5 us of the sequence below took 35 s
against 81 s for the old cell, with 49 300 against 55 900 Newton iterations.

## Results

The phases bench, `signoff sim signoff/kaytherm.toml phases` at each corner and
`signoff sim tools/crossings.toml phases` at the crossings of doc/notes/crossings.md,
schematic, default seed:

| figure | limit | tt | slow | fast | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| nonoverlap_min_ns | at least 10 | 14.01 | 16.02 | 12.43 | 12.58 | 11.38 | 17.59 |
| nonoverlap_max_ns | at most 20 | 14.86 | 16.97 | 13.27 | 13.56 | 12.25 | 18.50 |
| run_p2_v | at most 0.3 V | 0.0007 | 0.0002 | 0.0013 | 0.0007 | 0.0003 | 0.0013 |
| nodvdd_ua | none | 0.0002 | 0.0001 | 0.017 | 0.014 | 0.0001 | 0.017 |
| nodvdd_high_v | at most 0.3 V | 7e-6 | 7e-6 | 1e-5 | 9e-6 | 6e-6 | 1e-5 |

slow_cold gave the same figures as slow.

The bench does not read the chopper or the order of the delayed lines, so a scratch deck
drove kt_phases with RUN, VZ, FL and CHOP changing 1.5 ns after rising clock edges, VH
changing in phase one, pulses on RST and PRE, and DVOK rising after power-up. Its outputs, sampled 50 ns after each edge, match the old cell at tt, slow
and fast, except before the first phase two after RUN, where the old cell's latches had not
yet been written, and where the old cell raced (below). At every corner of the table:

- The break between the chopper sets is 3.34 to 4.73 ns, from the last gate of the set going
  off within 0.3 V of its off rail to the first gate of the other set within 0.3 V of leaving
  its rail (the old cell: 3.45 ns at tt, 3.19 ns at slow, 4.09 ns at fast).
- CS is at most 1.15 V when CSB starts to rise, below the lowest summing-node level of
  1.25 V, so the input switches are off before the output switches open.
- P2 rises 0.11 to 0.16 ns after P1D falls, and P1 0.32 to 0.42 ns after P2D falls, at half
  of AVDD (the old cell at tt, slow and fast: -0.09 to 0.28 ns).

The same deck with DVDD collapsing during a conversion and DVOK falling 50 ns later keeps P1,
P2, CKM and CKF below 0.5 mV at tt and slow. Its logic inputs kept toggling at 1.2 V, which
the logic cannot do without DVDD, and with them the cell drew 31 uA at tt and 18 uA at slow
(the old cell 128 and 101 uA). With every input low, as in the bench, it draws 0.2 nA at tt and 17 nA at fast.

With FL changing 1.5 ns after the rising edge, the old cell latched it on ph2, which at fast
had already closed, so CKF followed FL one cycle later than at tt. The new cell holds the
latch open until ph2d falls and gives the tt order at every corner.

## Failures met

- Non-overlap 9.84 ns at fast. The first version took each phase from the other's RC node
  directly, one gate after the delay. A longer delay (92 kOhm) fixed the gap, but see below.
- SA at 1.8 V in phase two. The latches were bare PMOS pairs written by a clocked stack, so
  the low node floated once the stack opened and was kicked up to 1.3 V. Fix: a weak NMOS
  pull-down on each side (0.5 um by 1 um), off on the side being written.
- P2 closed 7.5 ns before P1D opened, and the select lines also opened after P2 had joined
  the right plates to the summing node, which spoils bottom-plate sampling. Taking each phase
  from the other's RC node had made the delayed copies lag the other phase. Fix: each phase
  waits for n1d or n2d again, the delays are back at 62 kOhm, and the inverters on n1d and n2d
  are sized as drivers.
