# Flash thresholds over mismatch seeds

The flash bench (benches/flash.sp) finds each comparator's threshold by bisection on U2p - U2n
and then times a decision 5 mV either side of it. The plan asks for every threshold within half
a bin (68 mV) of j VREFQ/8 over mismatch seeds, and a decision in under 50 ns.

## Failure

With the first kt_comp, 20 mismatch seeds of the flash bench at slow
(`signoff sim signoff/kaytherm.toml flash --corner slow --samples 20`, schematic) gave
thresholds up to 0.51 bin off, one of them beyond 0.6 bin, and in several seeds comparator 1
made no decision at 5 mV overdrive. The same bench without mismatch met every row.

## Cause

- The preamp's voltage gain was 0.2 to 0.3, set by a bare diode load (gm/ID 15) against an
  input pair at gm/ID 4. The latch's offset therefore reached the input three to five times
  larger.
- The input devices were small (3 um2 a pair device, 2 um x 2 um diodes), so their own
  offset was several mV.
- The latch's input pair sat on a clocked tail that floated while CK was low. The charge it
  kicked into A and B at the next edge then depended on how long the comparator had idled,
  which differs between the bisection and the decision test. We take this to be why a
  decision 5 mV past the measured threshold could go the other way and count as missing.

## Fix

The preamp keeps its diode loads and gets an rppd resistor (450 kOhm) in series with each,
which lifts its gain to about 0.6 (in the tt operating point comparator 4 holds A - B at
0.23 V for 0.41 V of input). The other changes:

| device | before | after | reason |
|---|---|---|---|
| input pairs xm1 to xm4 | 0.5 um / 6 um | 0.8 um / 9.6 um | same W/L, 7.7 um2 for about 1.6 mV of Vt mismatch |
| tails and bias diode | 1 um / 8 um | 2 um / 16 um | tail ratio error scales the thresholds at j = 3 |
| diode loads xm5, xm6 | 2 um / 2 um | 4 um / 4 um, with 450 kOhm in series | gain, and less load offset |
| latch inputs xm7, xm8 | 8 um / 2 um on a clocked tail | 4 um / 4 um on VSS | no floating node under the input gates |
| clock switches | one tail switch | xm9, xm9b on the input drains | |
| cross pairs xm10 to xm13 | 1 um / 0.45 um | 2 um / 0.9 um | smaller offset |

The bias current is unchanged (IBIAS in, IBIAS/2 per tail, 2 uA per comparator).

The bench was changed with it. Each bisection clock fires only its own comparator's group
(CKM for comparator 4, CKF for the others), the first bracket is a quarter bin either side and
is reopened to two bins if the threshold lies outside it, and the search runs at reltol 1e-3.

## Stop in 'timestep too small'

The first run of the new bench at fast stopped 3.5 ns after a CKM edge with
'timestep too small', with a NaN on every retry. This is the divergence of
doc/notes/newton-divergence.md: a latch regenerating from a small input lets the step grow,
the next step spans its snap, and PSP103 returns NaN from the diverged iterate. The same deck
ran through with reltol 1e-4, and its failing round ran through with a 20 ns step limit or
with `.option rshunt=1e12`, which only shows how fragile it was.

The bench now puts breakpoints on each clock at 3 to 40 ns after the rising edge, so the step
stays short for as long as a latch may regenerate, and limits the step to 20 ns elsewhere.

## Results

Schematic of kt_comp and kt_ladder, `signoff sim signoff/kaytherm.toml flash --corner C -j 1`,
with `--samples 20` for the seeds (the kit's mismatch models, seeds 1 to 20):

| corner | gain, nominal | threshold error, nominal | threshold error, worst seed | offset of comparator 4 over seeds | slowest decision | AVDD current |
|---|---|---|---|---|---|---|
| tt | 0.988 to 0.998 | 0.016 bin | 0.182 bin | -14.9 to 6.4 mV (sigma 6.3 mV) | 9.1 ns | 18.7 uA |
| slow | 0.987 to 0.998 | 0.016 bin | 0.181 bin | -10.6 to 6.4 mV (sigma 5.3 mV) | 7.3 ns | 16.9 uA |
| fast | 0.988 to 0.998 | 0.016 bin | 0.152 bin | -19.2 to 10.6 mV (sigma 8.0 mV) | 14.1 ns | 22.6 uA |

Every seed made all 14 decisions. Over the seeds the gains for j = -3 to 3 lay between
0.89 and 1.08, the extremes being the j = +-1 comparators, where a gain of 0.89 is 0.11 bin
off. The threshold search resolves 4.3 mV (0.03 bin), so the nominal gain figures are
quantised by about 3 % at j = 1.

The AVDD current is the bench's average over one 500 ns period with every comparator firing,
so it holds the latches' switching at twice the loop's clock rate. The first kt_comp, put
into the cells of the same tt deck in place of the new one and run with ngspice, drew 22.4 uA
there and decided in 25.7 ns at worst, against 18.7 uA and 8.7 ns now. The static current is
the same in both.

A run of the bench costs 45 to 80 s of CPU, depending on the corner and the machine's load.
The nominal run and 20 seeds took 24.7 min at slow, 19.9 min at tt and 20.5 min at fast.
