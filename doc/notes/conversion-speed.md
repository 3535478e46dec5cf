# CPU time of one whole-circuit conversion

The plan allows 10 minutes of CPU on one thread for one conversion (82 us of the whole
circuit, EN to READY). The deck with the 0.5 ns step limit (doc/notes/newton-divergence.md)
takes 50 to 53 minutes, and the old deck without it took 44.7 minutes where it ran through.
The goal is not met. The attempts so far are below, each a whole conversion at tt and
-40 C on the netlist of commit 1318915 (schematic), one ngspice thread each, run by hand
with the whole-circuit deck of benches/whole.py and only the named setting changed.

| attempt | step limit | xtrtol | reltol | result | CPU | accepted points per us | Newton iterations |
|---|---|---|---|---|---|---|---|
| deck in use | 0.5 ns | 7 | 1e-4 | READY, the reading row met | 2983 to 3202 s (CI run of a30dba3, every corner) | about 2750 | |
| 1 | 1 ns | 7 | 1e-4 | READY | 3220 s | 1564 | 445 037 |
| 2 | 1 ns | 7 | 1e-3 | timestep too small at 7.5 us (bias core HBT named) | | | |
| 3 | 0.5 ns | 7 | 1e-3 | timestep too small at 10.5 us (bias core HBT named) | | | |
| 4 | 1 ns | 20 | 1e-4 | timestep too small at 56.5 us (bias core HBT named) | 3431 s to the stop | 1351 | |

## What the figures say

- The step limit is not what costs the time. Attempt 1 accepts 43 % fewer points than the
  deck in use and still costs the same CPU, because each point then needs more Newton
  iterations (3.5 a point, 24 000 points rejected).
- One Newton iteration costs about 7.2 ms. The circuit holds about 870 PSP103 devices:
  the seven comparators 287, kt_phases about 230, the logic's stdcell buffers 160, and the
  bias, the integrators and the OTAs the rest. Device evaluation takes about 80 % of the
  time, two thirds of it inside PSP103.
- A looser Newton tolerance (reltol 1e-3) or a looser truncation tolerance (xtrtol 20) lets
  a step through that later leaves the solve unable to converge.

## First cut and chopped netlist side by side

`tools/speed_side_by_side.py` (defaults: tt, 125 C) ran one conversion of the first cut
(04714ba) and one of commit 39231ae (OTA1 chopped, DVDD-present detector) at the same time,
each on its own ngspice thread of an otherwise loaded machine, both from schematics.

| netlist | code | reading | CPU | accepted points per simulated us |
|---|---|---|---|---|
| first cut (04714ba) | 11092 | 125.079 C | 45.1 min | 1238 |
| 39231ae | 11116 | 125.704 C | 70.6 min | 2526 |

The chopped netlist accepts twice the points. Its deck holds the step to 0.5 ns
(doc/notes/newton-divergence.md), which the first cut's deck did not, and its chopper adds
two break-before-make edges a cycle. Its conversion ran 4252 s with 22 402 rejected points.

The netlist with OTA1's chopper, the DVDD-present detector and the extracted kt_ota1 is slower still. A conversion at tt and 25 C, run by hand with `signoff sim signoff/kaytherm.toml conversion --corner tt` (four runs at once, no other load at first), had used 80 minutes of CPU without finishing when it was stopped to free the cores. The whole-circuit benches therefore get 180 minutes in signoff/kaytherm.toml.

To reach 10 minutes the run needs about a fifth of today's iterations, or cheaper ones.
Neither can come from the deck's numerical settings alone without losing the run, so the
goal stays open in the README. The side-by-side figure of the first cut and the present
netlist is in the README.

## Attempt 5: a step guide in place of the global step limit

The points of one conversion at tt and 25 C (CI run of d3e309f, extracted core) sit at the
0.5 ns limit in 157 742 of 210 537 steps, all outside the first 40 ns after each clock edge.
We tried to keep short steps only there: an isolated node, not connected to the device,
carried a 200 MHz sine gated on for 60 ns after every clock edge and for the first 10 us, so
the truncation-error control held the step near 0.3 ns inside those windows, and the step
limit went to 5 ns (and 10 ns in one run) elsewhere. Five whole conversions ran side by
side by hand (tt at 25 and -40 C, slow, fast, and tt with the 10 ns limit), on the netlists of
the same CI run.

| run | CPU | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| CI run, 0.5 ns limit, tt 25 C | 6788 s | 210 538 | 24 662 | 614 976 |
| guide, 5 ns, tt 25 C | 6072 s | 169 043 | 69 051 | 635 954 |
| guide, 10 ns, tt 25 C | 5839 s | 159 841 | 67 005 | 614 081 |
| guide, 5 ns, tt -40 C | 6208 s | 171 603 | 70 480 | 651 753 |
| guide, 5 ns, slow | 6165 s | 168 063 | 68 275 | 641 570 |
| guide, 5 ns, fast | 5859 s | 167 088 | 66 981 | 616 082 |

Every run went through, but the Newton iterations did not drop: the longer steps outside the
windows were rejected almost three times as often, so the guide was not adopted. The CPU
figures were taken with five runs at once against eight in the CI run, so they are not
comparable one to one. The readings of these runs were not evaluated.

## Attempt 6: a guide that rises and falls exponentially

The sine of attempt 5 was at fault, not the windows. Run alone, with no circuit, it held the
step near 0.16 ns inside every window and had 27 766 of 94 875 points rejected in 20 us,
because its truncation error swings with the phase of the sine. The guide now carries
exp(s), where s rises and falls linearly at 1/1.5 ns inside a guarded span and is 0 elsewhere.
Its truncation error is then a fixed fraction of its value, so the step sits at 0.5 ns with
no rejections except at the corners of s. The guarded spans are the first 2 us (supply ramp,
EN, bias start-up), 60 ns after every clock edge, and a bench's own stimuli (the EN pulses of
the mode benches, the DVDD collapse onward). Elsewhere the step limit is 10 ns. The AVDD ramp
bench is guarded throughout and keeps the plain 0.5 ns limit.

Alone, over 20 us of guide with 1 MHz edges, the step stays under 0.51 ns inside every
window, and between the windows it is 10 ns. tests/test_guide.py checks both on a short run.

Whole conversions of the netlist of the CI run of d3e309f (extracted core), 82 us each, all
started at once and run by hand with `benches/whole.py`, seven ngspice runs and a block bench
sharing the 8 cores:

| run | code | reading | AVDD current | CPU | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|---|---|---|
| CI run of d3e309f, 0.5 ns limit, tt 25 C | 7252 | 25.032 C | 114.46 uA | 6788 s | 210 538 | 24 662 | 614 976 |
| 0.5 ns limit, tt 25 C, in the same batch | 7252 | 25.032 C | 114.46 uA | 7141 s | 210 538 | 24 662 | 614 976 |
| guide, tt 25 C | 7252 | 25.032 C | 114.46 uA | 3720 s | 83 910 | 26 105 | 367 380 |
| guide, tt -40 C | 4764 | -39.791 C | 93.38 uA | 3861 s | 85 748 | 26 824 | 378 574 |
| guide, tt 125 C | 11108 | 125.496 C | 146.89 uA | 3495 s | 80 183 | 23 829 | 344 438 |
| guide, slow | 4740 | -40.416 C | 80.46 uA | 3774 s | 83 474 | 25 990 | 370 549 |
| guide, fast | 11140 | 126.330 C | 167.90 uA | 3578 s | 82 238 | 24 203 | 351 413 |
| guide, tt 25 C, AVDD 3.6 V | 7244 | 24.823 C | 119.10 uA | 3740 s | 84 403 | 25 714 | 368 262 |

Every code is the one of the CI run at the same corner, and every AVDD current is within
0.01 uA. At tt and 25 C the differential outputs of the two integrators, taken 5 ns before
the falling clock edges from 10 to 75 us, differ from those of the 0.5 ns run of the same
batch by at most 0.06 mV (U1) and 1.0 mV (U2). The guide cuts the Newton iterations by 40 % and the CPU by 43 to 47 %. The deck
with the guide is kept. The conversion also stops at 77 us now, because READY rises at
75.5 us at every corner, which saves another 6 %.

One conversion still costs about an hour of CPU against the plan's 10 minutes. Most of what
is left is inside the windows, where the phase edges and the latches need steps of 3 to
100 ps, and in the 2 us of power-up.

In the clean-clone CI run of d5a85dc (77 us, eight benches at once) the six conversions took
3488 to 3763 s of CPU with the codes above, the two supply conversions 3620 and 3676 s, the
wake-up runs 1003 to 1309 s and the DVDD collapse runs 748 to 788 s, and `.ci/run` took 5501 s
in all. The AVDD ramp bench keeps the 0.5 ns limit for its whole 80 us, because its supply
moves throughout. It would start only after the conversions and end past CI's 7200 s, so it
is run by hand and stands in signoff/pending.

## Fewer devices and KLU

Device evaluation is most of the time and scales with the count of PSP103 devices, which
the OSDI models evaluate at every Newton iteration, idle or not. The netlist of commit
9dd9fe9 has 706 of them where that of 5daa2be had 990:

| part | 5daa2be | 9dd9fe9 |
|---|---|---|
| kt_phases | 297 | 147 (doc/notes/phases-stages.md) |
| flash, seven kt_comp | 295 | 246 (doc/notes/comparator-headroom.md) |
| stdcell buffers of kt_logic | 164 | 64 |
| the rest | 234 | 249 |

The buffers left are those on the six lines that drive analog switches (RUN, RST, PRE, VZ,
FL, CHOP) and on the inputs CLK, EN, BIAS_OK and C1 to C7. CODE, READY and OFFSET meet the
bench at the d_cosim bridges. The whole-circuit deck also solves with KLU. The rest grew by
the AVDD monitor in kt_bias (doc/notes/bias-ok.md).

`tools/speed_side_by_side.py --schematic` ran one conversion of each netlist with its own
deck in one batch, at tt and 25 C, every block from its schematic, one ngspice thread each,
with four to six other ngspice runs on the 8 cores.

| netlist and deck | code | reading | AVDD current | CPU | accepted points per us | rejected points | Newton iterations |
|---|---|---|---|---|---|---|---|
| 5daa2be, 77 us | 7252 | 25.032 C | 113.72 uA | 2556 s | 1043 | 25 334 | 354 333 |
| 9dd9fe9, 80 us | 7252 | 25.032 C | 115.12 uA | 1244 s | 876 | 18 719 | 293 170 |

The conversion costs 51 % less CPU with the same code. U1 and U2 were read 2 ns before each
rising clock edge from the end of the reset cycle to READY, 67 instants in each run, counted
from each run's own end of reset (the newer run starts two cycles later).

- At the last instant, U1 is -161.786 and -161.779 mV and U2 -447.264 and -447.394 mV.
- Over the first 30 instants U1 differs by at most 0.57 mV and U2 by at most 4.8 mV, and
  the difference grows by about 0.02 mV a cycle in U1, which U2 then integrates. At the
  31st and 35th instants the middle comparator decided the other way in one run, which
  moves U1 by one feedback step (545.7 mV) and back. After that, U1 stays within 1.31 mV
  and U2 within 22 mV, and the final residue and code are the same.
- The slow drift is most likely the netlist's, not the solver's, but no run separated the
  two. kt_phases now opens P1D 0.11 to 0.16 ns before P2 closes at every corner, and the
  comparators load the loop differently, so the charge left on the sampling caps at each
  cycle can change slightly.
  The tool prints the largest difference over all instants, which is the feedback step.

The comparator's hold-latch gates were swapped after 9dd9fe9 (commit 105933f) with the
same device count. That netlist was not timed side by side.

## CI time

The clean-clone CI run of 105933f took 106 minutes on 8 cores with 548 minutes of user CPU,
and the official run of 9b318bf 72 minutes. Since then:

- The flash bench runs on kt_bias's operating point instead of simulating kt_bias in every
  transient (doc/notes/flash-bench.md). It also now keeps reltol at 1e-4 and runs every
  seed to its figures, which the earlier deck did not, so its cost went up per run where it
  had been cut short before.
- The AVDD ramp rises over 10 us instead of 20 us: 1543 s of CPU for the ramp run against
  2401 s (doc/notes/bias-ok.md).
- `make signoff` runs kt_int1's sign-off beside kaytherm's at nice 10.
- The ramp's rows come first among the project's rows and the flash's rows last, so the
  long whole-circuit runs start as early as the order of the rows allows and the flash's
  105 short runs fill the cores around them.

The clean-clone CI run of 9038606 (before the last of these) took 73 minutes on 8 cores, with
535 minutes of user CPU; kt_int1 ended in SIGNOFF PASS 29 minutes in, beside kaytherm. The run
folders of kaytherm's sign-off give (minutes from its start, CPU from the ngspice logs):

| runs | CPU | from | to |
|---|---|---|---|
| six conversions and the supply bench's two (eight at once) | 1672 to 1799 s each, 233 min | 0 | 30 |
| three wake-up runs, one after another on one core | 26 min | 0 | 27 |
| AVDD ramp and its full-supply conversion | 61 min | 30 | 63 |
| 105 flash runs | 185 min (106 s a run, against 84 s in `signoff sim -j 7` alone) | 30 | 59 |
| DVDD collapse, no DVDD, offset, phases, pulse and wake benches | 62 min | 58 | 72 |

The clean-clone CI run of 8143b8c, with the flash's rows last, took 77 minutes with 598
minutes of user CPU: every run cost more than in the run of 9038606 (the conversions 188
against 175 minutes of CPU in all), so the two runs do not show what the order gained.

So 60 minutes is out of reach with this set of runs: the whole-circuit runs alone take about
370 minutes of CPU (nine conversions of 28 to 30 minutes, the ramp, three wake-ups, three
DVDD collapses, three power-downs and the mode cases), and the flash 185, which on 8 cores is
at least 69 minutes with perfect packing. The chain of the first eight conversions and the
ramp is 63 minutes. Two of the nine conversions repeat another: the reading row's list of
temperatures runs tt at 25 C again beside the corner's own run, and the ramp bench runs the
full-supply conversion beside it. What is left to try: the flash's decision edges on fewer
runs, or its transient at reltol 1e-3, which the earlier deck needed 1e-4 to run through and
which would need all 105 runs compared seed by seed against 1e-4.

The clean-clone CI run of b013510 took 82 minutes. For its first 35 minutes a two-conversion
whole-circuit run started by hand (slow, schematic) shared the 8 cores, so it had nine
ngspice runs on eight cores while the conversions ran. Its conversions took 1953 to 2313 s of
CPU each, against 1672 to 1799 s in the run of 9038606, and kt_int1's offset run at slow, at
nice 10, had not finished within its 30 minutes and gave no figure. The residue bench added
three runs of 957 s of CPU in all. Side by side on an otherwise idle machine
(`tools/speed_side_by_side.py --first 5d71f48 --schematic`, tt and 25 C), the netlist and
logic of b013510 took 1263 s and those of 5d71f48 1291 s, with U1 and U2 within 8.3 and
4.8 uV at the 67 sampling instants, so the change of the residue read costs no CPU and the
higher figures come from the load of that run.
