# Whole-circuit runs stopped by a diverged Newton solve

The whole-circuit conversions stopped with "timestep too small" at tt and -40 C (31.5 us),
tt and 25 C (72.5 us), at the fast corner (56.5 us) and in the supply bench's 3.6 V run
(34.5 us). The device named in the message changed from run to run (a core HBT, a node of
the clock gate), and the options tried before (doc/notes/hbt-self-heating.md) only moved
the stop.

## Finding the cause

We made a short case that fails the same way: the tt deck at -40 C with `set xtrtol=7`
stops at 5.51 us after 57 s of CPU. Run under gdb with floating-point traps enabled, the
first invalid operation of the run is a log() of -1.479 inside the PSP103 evaluation of
xdut.xint1.xota.xmp_inn, OTA1's input device. The instance name was read off the OSDI
handle on the stack, and its terminal voltages off the solution vector that the model was
given: drain 79 V, gate -66 V, source and bulk 310 V.

The rest of that iterate is just as wrong. Several hundred nodes of both integrators, the
bias core and the flash ladder lie between -5850 and +4190 V. The NaN is therefore the end
of a Newton solve that had already diverged, not its cause.

The last accepted points before the stop show how it starts. The steps grow from 27 ps to
2.1 ns while the RC delay of kt_phases (xd2) brings its inverter's input through threshold
(rc from 0.62 to 1.28 V, ph2d starting to fall). The next step spans the snap of that
inverter and of the non-overlap gates behind it. With the step limited to 2 ns the same deck
stops at 6.55 us instead, where the middle comparator's latch resolves slowly under steps
of up to 1.3 ns and then snaps.

So the chain is:
- A node creeps towards a high-gain threshold, and the step grows because nothing moves fast.
- The next step spans the snap, and Newton starts far from the answer. PSP103 has no
  voltage limiting (its Verilog-A source calls no $limit), so the iterates run away to
  hundreds of volts within the iteration limit.
- ngspice cuts the step, but it does not restore the last accepted solution, and OSDI
  devices are evaluated at the last iterate. PSP103 returns NaN at those voltages, and every
  retry from then on is NaN down to the minimum step.

## Options that did not help

Each of these stopped the short case at exactly the same 5.51167 us: `.option gmin=1e-11`,
`.option itl4=5`, `.option klu` and `method=trap`. Only the step limit moved the stop.

## Fix

The whole-circuit deck (benches/whole.py) limits the step to 0.5 ns, so no step can span a
snap from far away, and sets `xtrtol=7`, which gives back the analog truncation tolerance
that the d_cosim bridges lower to 1. The circuit is unchanged.

CPU time of the short case (tt, -40 C, 8 us of the whole circuit), six runs side by side:

| step limit | xtrtol | reltol | result | CPU |
|---|---|---|---|---|
| 20 ns | 1 | 1e-4 | ran to 8 us (the old deck; a whole conversion stops at 31.5 us) | 222 s |
| 1 ns | 1 | 1e-4 | ran to 8 us | 296 s |
| 0.5 ns | 1 | 1e-4 | ran to 8 us | 400 s |
| 1 ns | 7 | 1e-4 | ran to 8 us | 224 s |
| 0.5 ns | 1 | 1e-3 | ran to 8 us | 389 s |
| 0.5 ns | 7 | 1e-3 | ran to 8 us | 316 s |

With xtrtol=7 and the default 20 ns limit the same case stops at 5.51 us, and with a 2 ns
limit at 6.55 us.

We kept the 0.5 ns limit with xtrtol=7 rather than the cheaper 1 ns, because the steps that
failed were 1.3 and 2.1 ns long and a whole conversion has about 500 phase edges and 65
comparator decisions to get through.

## Whole conversions

Every whole-circuit conversion that a row asks for then ran to READY (`signoff sim`
conversion at tt for -40, 25 and 125 C, at slow and at fast, and the supply bench at tt,
work tree before commit, schematic):

| run | code | reading | error | AVDD current |
|---|---|---|---|---|
| tt, -40 C | 4764 | -39.791 C | 0.209 C | 92.49 uA |
| tt, 25 C | 7252 | 25.032 C | 0.032 C | 113.47 uA |
| tt, 125 C | 11092 | 125.080 C | 0.079 C | 145.81 uA |
| slow, -40 C | 4748 | -40.208 C | 0.208 C | 79.49 uA |
| fast, 125 C | 11148 | 126.540 C | 1.538 C | 166.79 uA |
| tt, 25 C, AVDD 3.0 V | | 24.823 C | | |
| tt, 25 C, AVDD 3.6 V | | 24.823 C | | |

The old and the new deck ran the tt 125 C conversion side by side (the only tt conversion
that the old deck finished), with the same header and cells and nine runs sharing eight
cores:

| deck | CPU | time points per us | code |
|---|---|---|---|
| 20 ns step limit, trtol 1 (old) | 44.7 min | 1238 | 11092 |
| 0.5 ns step limit, xtrtol 7 (new) | about 54 min (wall time of the run at 99 % CPU) | 2450 | 11092 |

The two differ by at most 0.2 mV in U1 and 3.5 mV in U2 at the ends of the 66 phase-one
intervals of the conversion. The new deck costs about a fifth more, and a conversion is
still five times over the 10 minutes of CPU that the plan allows.

Both supply runs gave the same code. The 3.3 V conversion at 25 C read 0.21 C higher, which
is one residue bin (8 codes), so the supply moves the reading by less than a bin here.
