# OTA1 chopper

OTA1 is chopped at its inputs and outputs inside kt_sc1. The straight switches join sump to
OTAP, sumn to OTAN, OTAOP to OUTP and OTAON to OUTN, and the crossed switches swap both pairs.
Cint1, the SC-CMFB caps and the reset switches sit outside the choppers, on sump, sumn, OUTP
and OUTN, so the integrator keeps its state across a swap. The logic's CHOP is shifted up in
kt_phases, latched while ph1 is high and driven onto two switch sets with a break between
them. A swap therefore happens early in phase one, after P2 and P2D have opened.

| port (kt_sc1) | meaning |
|---|---|
| OTAP, OTAN | OTA1's inputs, behind the input chopper |
| OTAOP, OTAON | OTA1's outputs, ahead of the output chopper |
| OUTP, OUTN | integrator outputs (U1), with Cint1, the CMFB caps and the next stage |
| CS, CSB | gates of the straight set, on when CS is high and CSB low |
| CX, CXB | gates of the crossed set |

The input switches are single NMOS devices (0.5 um by 0.45 um), because the summing nodes
stay between 1.25 and 1.6 V and the switches only charge OTA1's input gates. The output
switches are transmission gates (NMOS 2 um, PMOS 4 um), because U1 swings VCM +- 0.65 V and
they carry the integration current.

## Gate charge carried across a swap

The first version used transmission gates for the input switches too, and drove CSB one
stage ahead of CS. A scratch transient of kt_int1 with kt_phases and kt_bias at tt (VBE1
and VBE8 on their own nodes, v = 0, kt_ota1 from its extracted layout, the rest schematic)
showed the voltage across Cint1 jumping at every swap, by 0.41 mV at U1 = 0.19 V and 0.87 mV
at U1 = 0.58 V beyond what the same edge does with the chopper held straight. That is a gain
error close to 1e-3 a cycle, the size of the whole OTA leak budget.

With the chopper toggled every cycle and kt_ota1 from its schematic, ideal switches in place
of the output chopper removed the jump, and ideal switches in place of the input chopper
made it about three times larger. The cause is the order in which the switches open. An OTA
input that leaves its summing node after the output chopper has opened carries away a gate
charge that is no longer in equilibrium with the loop, and the charge it brings to the other
summing node does not match. With transmission gates on both
sides, which side opens first depends on the output level, so the error depended on U1.

Fix: the input switches are NMOS only and open as CS falls. kt_phases raises CSB only once CS
is low (a NOR of the request and CS), so the output gates stay on until the inputs are off.
The same scratch run then gave 40 and 87 uV of U1 at the two swaps, of the opposite sign, a
gain error near 1e-4 a cycle.

## Break between the sets

Each set waits for the other's PMOS gate to rise, through a lag of two long inverters. At
L = 2 um the break was 1.3 ns at tt, measured from the last gate of the set going off reaching
10 % (NMOS) or 90 % (PMOS) of AVDD to the first gate of the other set leaving its rail. At
L = 4 um a scratch run of kt_phases alone, with the switch gates as loads, gave 3.45 ns at tt,
3.17 ns at slow and 4.10 ns at fast. In every case the NMOS gate of the set going off is low
0.22 to 0.28 ns before its PMOS gate starts to rise.

kt_phases now makes each PMOS gate with an inverter of the NMOS gate whose threshold is near
1.1 V, in place of the NOR, and the lag is one inverter of L = 8 um. The break and the order
are measured again in doc/notes/phases-stages.md.

## Settling, phase margin and DVOK

The scratch transient above, with the fix, settles U1 to 0.1 % of its 0.19 V step 390 ns after
P2 closes, in a phase of 486 ns, and so does the same run with the chopper held straight. The
tail is the VBE nodes recovering from the sampling kick. U1 across each swap, from the end of
phase two to the end of the next phase one, moves by 75 and 80 uV, as at an edge without a
swap between them (76 uV).

The loop gain of benches/ota1.sp, copied into a scratch deck with the chopper's switches in
series with OTA1's inputs and outputs, gave a phase margin of 90.4 deg against 91.4 deg
without them at tt, and 90.5 against 91.3 deg at slow (kt_ota1 extracted).

A scratch run of kt_phases alone, with every shifter on, DVDD falling and DVOK falling 0.5 us
later, left all seven shifters off at tt and at fast, where the shifters of the previous
kt_phases stayed on. kt_phases then draws 0.07 nA from AVDD at tt and 26 nA at fast and
125 C (23 nA for the previous kt_phases).

## Offset bench

benches/offset.sp runs kt_int1 with kt_phases and kt_bias, both sampling inputs on VBE1 and
v held at 0, so that U1 moves only by the offset. After a preset and reset cycle it runs
integration cycles k = 0 to 4 with CHOP at 0 1 1 0 0 and reads U1 late in phase one of
cycles 0, 3 and 4, where the chopper is straight. From k = 0 to 4 the loop passes one whole
chopper period, and from k = 3 to 4 one straight cycle in which nothing swaps. A constant
increment e of U1 a cycle moves the reading by -2 e A / R (A = 840 K, R from the bench's
VBE nodes), which the bench prints as residual_c and static_c.

With a 5 ns step limit 6 of 20 mismatch runs at tt and 25 C stopped with "timestep too small"
about 12 ns after a clock edge, where the RC delays of kt_phases snap
(doc/notes/newton-divergence.md). At 2 ns, 6 of 11 runs at -40 C still stopped there. The
bench now limits the step to 2 ns and, through the corners of a bench source, to 1 ns from 4
to 45 ns after every clock edge. A 1 ns limit throughout gave the same figures and costs about
a quarter more.

One run costs 85 to 95 s of CPU without mismatch and 100 to 150 s with it, on a machine
shared with whole-circuit runs, so a run is over the minute that the plan allows it. Most of
the time goes into the phase edges of the six clock cycles after the bias has started.

## Residual offset

`signoff sim signoff/kaytherm.toml offset --corner tt --samples 20 --at temp=-40,25,125 -j 2`
(kt_ota1 extracted from its layout, every other cell schematic), 20 mismatch seeds at each
temperature. All 63 runs went through.

| temperature | residual_c, worst and sigma | static_c, range and sigma | without mismatch (residual, static) |
|---|---|---|---|
| -40 C | 0.128 C, 0.074 C | -16.1 to 19.4 C, 8.0 C | -0.019 C, -0.008 C |
| 25 C | 0.122 C, 0.072 C | -17.3 to 20.0 C, 8.5 C | -0.022 C, -0.010 C |
| 125 C | 0.112 C, 0.064 C | -18.2 to 20.0 C, 8.7 C | -0.021 C, -0.009 C |

After a one-point trim at 25 C, what counts is the change of each seed's figure from 25 C
to -40 or 125 C: at most 0.048 C with the chopper, against 1.18 C with it held static.

The residual is not OTA1's offset, and not the chopper's charge injection either. Over the
seeds it does not follow the static figure (correlation 0.10 at 25 C). Seed 17 at 25 C
(residual -0.106 C, static -11.3 C) was rerun by hand with the bench's earlier schedule, which
gave -0.104 C as it stood. With the input chopper's MOS gates grounded and ideal switches
beside them it gave -0.103 C, while ideal switches in place of the right-plate
switches (xsra1 to xsra4, xsrb1 to xsrb4, the MOS devices kept off so that the seed draws
the same mismatch) gave -0.016 C, the figure without mismatch. The residual is the mismatch
of those 2 um transmission gates, whose injected charge reaches Cint1 each cycle.
Smaller NMOS-only right-plate switches would reduce it, at a cost in the sampling and
integration settling that is not yet checked.

The offset bench now reads one chopper period later (k = 4 to 8 after the reset cycle), because
at slow the first period still held U1's settling from the reset (doc/notes/crossings.md). The
seeded figures above were taken with the earlier window.

With the later window and kt_ota1 and kt_sc1 extracted, 20 seeds at tt and 25 C
(`signoff sim signoff/kaytherm.toml offset --corner tt --samples 20`, seeds 1 to 20) gave a
residual from -0.086 to +0.094 C (sigma 0.05 C), against -15.6 to +23.4 C held straight.
This run was at 25 C only, so the later window has no seeded figure at -40 or 125 C. A run
with `--samples` and `--at temp=...` draws its seeds at each temperature, as the first table
was made.
