# Comparator headroom at 125 C and 3.0 V, and a leaner kt_comp

kt_comp is a preamp of two PMOS pairs (U2 and the ladder taps) into resistor-diode loads, a
clocked latch precharged high, and a hold latch that keeps the decision while the latch is
precharged. Each of the seven comparators of kt_flash takes its own current from kt_bias on
IBIAS and splits it into two tails of IBIAS/2.

## Tail headroom

The U2 pair sits at VCM, which kt_bias raises to 1.56 V at 125 C (ss). With AVDD at 3.0 V and the
pair's VSG of 1.1 V, the U2 tail is left with about 0.3 V. The earlier tails (2 um / 16 um, gm/ID 3.6)
needed 0.49 V to saturate, so the U2 tail ran in triode, carried 15 to 20 % less than the tap
tail, and every threshold away from zero grew with it.

We moved the tails to gm/ID 12 (12 um / 2 um), which saturates them at 0.16 V, and widened the
input pairs from W/L 1/12 to 1/8, which takes about 0.1 V off their VSG. Operating point of comparator 4 in
the flash bench, at 125 C and 3.0 V:

| devices | VCM | VSD of U2 tail | its VDSAT | U2 tail against tap tail |
|---|---|---|---|---|
| tt, before | 1.528 V | 0.327 V | 0.507 V | 0.63 against 0.74 uA |
| ss, before | 1.561 V | 0.282 V | 0.492 V | 0.53 against 0.67 uA |
| tt, after | 1.528 V | 0.391 V | 0.158 V | 0.743 against 0.748 uA |
| ss, after | 1.561 V | 0.326 V | 0.157 V | 0.670 against 0.676 uA |

The ss figure leaves 0.17 V of margin above VDSAT. The price is tail matching, which we
estimate at 1.5 % for 24 um2 at gm/ID 12 against 0.4 % before. The seed runs below include it.

## Devices

| section | before | after |
|---|---|---|
| bias and tails | 4 | 3 (one diode of two tail units) |
| input pairs, loads, latch | 18 | 18 |
| set drivers | 4 | 4 |
| AVDD hold latch and OUTH | 8 | 8 (NOR pair driving OUTH directly) |
| DVDD hold latch and OUT | 8 | 2 (one DVDD inverter on HB) |
| total | 42 | 35 |

The flash holds 246 PSP103 devices instead of 295 (the ladder's switch is the one besides the
comparators). The DVDD inverter works because HB swings the full AVDD, so its gate turns the
DVDD NMOS fully on and the PMOS fully off, and there is no static current.

## Failures met

- **NAND hold latch.** A first draft took the hold latch straight from OA and OB as two NAND
  gates, which saved the four set-driver devices. At tt every threshold moved by +19 mV
  (comparator 4 at 19.2 mV with no mismatch, gains 0.83 to 1.14), and the decision-time run
  stopped in 'timestep too small'. We take the cause to be the NAND inputs, whose gate
  capacitance depends on the held state, so OA and OB were loaded unevenly after every
  decision. The set drivers are back, and a NOR pair on SA and SB holds the decision. The
  offset went back to the search's quantum (2.1 mV) and the stop went away.
- **Long tails at fast.** The first gm/ID 12 tails were 24 um / 4 um with a 48 um / 4 um diode.
  At the fast corner, and at ff with 125 C and 3.0 V, the flash bench stopped in 'timestep
  too small' with every node NaN, once the latches fired (1.76 us and 0.25 us). The same
  deck with the old narrow tails ran through, and so did tails of 12 um / 2 um at the same
  gm/ID, with half the gate width and a quarter of the gate area. We kept the short tails.
  The device that first returned NaN was not found.
- **Step across the decision at slow.** With the short tails the slow run stopped in the
  decision-time transient 9 ns after an edge, on kt_bias's core HBT, where the bench allowed
  2 ns steps between its breakpoints at 8 and 10 ns. The comparators decide at about 9 ns at
  slow, and kt_bias is now solved with them. The breakpoints are now 0.5 ns apart from 2.5 to 12 ns after each edge, as doc/notes/newton-divergence.md did
  for the whole circuit.

## Bench

The flash bench now takes the seven comparator currents and VCM from its own kt_bias
(EN held high), in place of ideal 1 uA sources and a fixed 1.36 V. U2 is driven about VCM.
The bench prints vcm_v and fails if VCM is under 0.8 V, which would mean kt_bias did not start.
The rows flash_gain_hot, flash_gain_max_hot, flash_threshold_error_hot and flash_decision_hot
run the bench at 125 C and 3.0 V with tt and ss devices, the last two over 20 mismatch seeds.

## Results

Schematic of kt_bias, kt_ladder and kt_comp, `signoff sim signoff/kaytherm.toml flash --corner C -j 1`,
with `--at temp=125 --at vdd=3.0 --samples 20` for the hot low-supply rows (seeds 1 to 20):

| run | gain, nominal | threshold error, nominal | threshold error, worst seed | slowest decision | AVDD current |
|---|---|---|---|---|---|
| tt | 0.988 to 1.009 | 0.025 bin | not run | 7.3 ns | 20.3 uA |
| slow | 0.987 to 1.019 | 0.056 bin | not run | 9.6 ns | 14.3 uA |
| fast | stopped, see below | | | | |
| tt, 125 C, 3.0 V | 0.988 to 1.008 | 0.025 bin | 0.182 bin | 7.0 ns (seed 4) | 24.1 uA |
| ss, 125 C, 3.0 V | 0.987 to 1.019 | 0.024 bin | 0.181 bin | 7.3 ns (seed 4) | 21.8 uA |
| tt, 125 C, 3.0 V, before | 1.081 to 1.090 | 0.271 bin | | 7.2 ns | 23.5 uA |

The last line is the earlier kt_comp in the same bench. Over the seeds the offset of
comparator 4 lay between -14.9 and 19.2 mV, and the gains of single comparators between 0.86
and 1.14, the extremes again at j = +-1, where a gain of 1.14 is 0.14 bin off. The AVDD current
with EN low (powerdown bench, tt) is 0.102 uA against the 2 uA limit. It was 0.043 uA with the
earlier comparator. The difference was not traced, and the wider tails are the likely source.

## Stop at the fast corner

At the fast corner (ff, 3.6 V, 125 C) the bench with nominal devices stops in the threshold
search, 6.77 ns after the third clock of the fourth round, in 'timestep too small'. Seeds 1
to 20 at fast ran through, with a worst threshold error of 0.152 bin and a slowest decision of
7.24 ns (seed 4). The comparators are not at fault. In the nominal run every
comparator resets to AVDD on OA, OB, DA and DB before each edge, the tails keep more than 1 V
across them, and the latches resolve 5 mV of overdrive in 5.9 to 6.6 ns. The stop falls on
the snap of comparator 3's hold latch (SB at 1.76 V, HB leaving AVDD).

With floating-point traps armed shortly before the stop, the first invalid operation is a
log() of -3.05 inside PSP103, on the first Newton try after the last accepted point. The
instance, read off the stack with moderate confidence, is xm24 of comparator 4, which is idle
at that edge. Its source PH sat at 0.96 V. While a hold latch keeps OUTH low (SA low, HB
high), xm25 is off and xm24 passes OUTH's 0 V only down to its threshold, so PH is left in
subthreshold with next to no conductance. PHB is left the same way (1.74 V in comparator 1)
while OUTH is high. Such a node is harmless in silicon. In a Newton iterate it can be thrown
far away by a snap anywhere else in the circuit, and PSP103 has no voltage limiting, which is
the chain of doc/notes/newton-divergence.md.

With breakpoints 0.25 ns apart the search ran through, and the missing decisions of
comparators 1 to 3 came from the bench. CKF stayed high from the tenth clock of the
decision-time run on, because the longer clock list was not applied past that point, so
these comparators were never clocked again. Where the list was cut was not traced.

A fix that keeps every size and port swaps the gates of each PMOS stack. xm25 and xm29, on
AVDD, then take SA and SB, which are low whenever the latch holds, so PH and PHB are tied to
AVDD for as long as a decision is held. A middle node then floats only while SA or SB is high.
Nominal runs of the flash bench with the swap (`signoff sim` with `--samples 0`, schematic),
0.5 ns breakpoints unchanged:

| run | gain | threshold error | slowest decision | AVDD current |
|---|---|---|---|---|
| tt | 0.988 to 1.009 | 0.025 bin | 7.4 ns | 20.5 uA |
| slow | 0.987 to 1.019 | 0.056 bin | 9.7 ns | 14.5 uA |
| fast | 0.988 to 0.998 | 0.016 bin | 6.6 ns | 29.8 uA |
| tt, 125 C, 3.0 V | 0.988 to 1.008 | 0.025 bin | 6.2 ns | 24.3 uA |
| ss, 125 C, 3.0 V | 0.987 to 1.019 | 0.024 bin | 6.6 ns | 21.8 uA |

These match the runs without the swap, and the swap is in kt_comp. The 20-seed rows with it
come from the sign-off run of `.ci/run`.

## Linear range

Seeds at slow showed the comparators at plus and minus three bins never changing decision
within two bins of their threshold. A DC sweep of U2 with both clocks low (the preamp alone,
kt_bias and the flash from the flash bench, `dc vd -0.8 0.8 0.005`, schematic, run by hand
on the sources of 9038606 before it was made, with the pair sizes below) shows why. The table gives
the slope of A - B against U2 where it crosses zero, for the comparators at j = -3, 0 and +3:

| pairs | run | j = -3 | j = 0 | j = +3 | U2 tail VSD at ss, 125 C, 3.0 V |
|---|---|---|---|---|---|
| W/L 1/8 (1.2 / 9.6 um) | slow | 0.155 | 0.814 | 0.167 | 0.326 V |
| W/L 1/8 | ss, 125 C, 3.0 V | 0.586 | 0.775 | 0.591 | |
| W/L 1/12 (1.2 / 14.4 um) | slow | 0.302 | 0.672 | 0.312 | 0.202 V |
| W/L 1/12 | ss, 125 C, 3.0 V | 0.538 | 0.637 | 0.540 | |
| W/L 1/16 (1.2 / 19.2 um) | slow | 0.348 | 0.584 | 0.354 | 0.115 V |
| W/L 1/16 | ss, 125 C, 3.0 V | 0.491 | 0.541 | 0.492 | |

At ss and -40 C the tail current from kt_bias is least (it is PTAT) and the mobility highest,
so the overdrive of the pair is least: the W/L 1/8 pair is nearly switched at three bins, its
slope there is a fifth of that at zero, and the latch and tail mismatch divided by it moved
the threshold by bins. With mismatch seeds 2, 5 and 8 the 1/8 pairs put the j = +-3 zero
crossings up to 69 mV off (seed 5: -477.6 mV for -408.8 mV), the 1/12 pairs within 14 mV
(seed 5: -422.8 and 395.3 mV).

The narrower pair costs headroom hot: the U2 tail keeps 0.202 V at ss, 125 C and 3.0 V with
1/12, against its VDSAT of 0.157 V, and 0.115 V with 1/16, which leaves the tail in triode and
the j = +3 crossing at 415.3 mV (gain 1.016) even with nominal devices. kt_comp now has 1/12
pairs: their zero crossings at ss, 125 C and 3.0 V lie at +-409.0 mV for 408.8 mV.

## Mismatch seeds

The clean-clone CI run of 105933f ran the flash bench with 20 seeds at tt, slow and fast and
at 125 C and 3.0 V (schematic). Many seeds gave no figure or no decision, from faults of the
bench (clock lists cut by `set`, reltol 1e-3, stopped transients counted), which
doc/notes/flash-bench.md lists with their fixes. With those fixed, a hand run at slow over
seeds 1 to 12 still failed in 7 seeds: the comparators at plus and minus three bins did not
change decision within two bins, or did not decide at 5 mV. That was the linear range above.

With the W/L 1/12 pairs and the present bench, `signoff sim signoff/kaytherm.toml flash -j 7`
(schematic, seeds 1 to 20, on the sources of commit 9038606 before it was made) gave the
table below. The clean-clone CI run of 9038606 gave the same worst figures for every row.

| run | threshold error, worst seed | slowest decision | gain over seeds (not a row) |
|---|---|---|---|
| tt | 0.182 bin | 8.5 ns | 0.83 to 1.11 |
| slow | 0.382 bin (seed 16) | 11.0 ns | 0.86 to 1.13 |
| fast | 0.200 bin | 7.4 ns | 0.80 to 1.14 |
| tt, 125 C, 3.0 V | 0.230 bin (seed 9) | 7.1 ns | 0.77 to 1.18 |
| ss, 125 C, 3.0 V | 0.212 bin | 7.5 ns (seed 4) | 0.80 to 1.14 |

Every seed gave its figures. At slow seed 16 kt_bias's operating point was not found, and
the bench took the bias from its power-up transient (doc/notes/flash-bench.md). In the
`signoff sim` run that seed's figures came from the same deck run by hand, because signoff
read the ngspice error that the bench's message then quoted as a failure; the message no
longer quotes it, and in the CI run of 9038606 the seed ran through signoff. The gain rows hold nominal devices
only; single comparators' gains over seeds reach 0.77 and 1.18, the extremes at j = +-1,
where a gain of 1.18 is 0.18 bin off.
