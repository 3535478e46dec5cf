# Crossed corners

The sign-off corners pair slow transistors with cold, low supplies and worst-case passives,
and fast transistors with 125 C, high supplies and best-case passives. tools/crossings.toml
holds the crossings that the specification's ranges also allow, and each block's shortest
bench is run there once, outside CI. The file has no rows, so the figures below are
compared with the limits of signoff/kaytherm.limits.toml by reading them.

| corner | MOS | AVDD | DVDD | temperature | rppd, cmim, npn13G2 |
|---|---|---|---|---|---|
| slow_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 1.08 V | 125 C | bcs |
| ss_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | 1.32 V | 125 C | wcs |
| tt_hot_low | tt | 3.0 V | 1.2 V | 125 C | typical |
| ss_hot_low | ss | 3.0 V | 1.08 V | 125 C | wcs |

slow_cold is the same corner as slow in signoff/kaytherm.limits.toml. It is kept here so that
all four columns come from one set of runs.

tt_hot_low and ss_hot_low give the U2 pair of kt_comp its least headroom (doc/notes/comparator-headroom.md).
The flash rows of signoff/kaytherm.toml run there with 20 mismatch seeds, and the other block benches
have not been run at these two crossings yet.

The benches are those of signoff/kaytherm.toml: the same decks, the same powerdown command
with its cell list and time limit, and the same block list. One difference matters.
signoff/kaytherm.toml simulates kt_ota1 from its extracted layout, while tools/crossings.toml
had no layout key when these runs were made, so every figure in this note comes from the
schematic, kt_ota1's included. The file now names the layouts of kt_ota1 and kt_sc1 as the
sign-off does, because kt_sc1's schematic has lost its wire loads. The offset bench runs at each corner's own temperature only, not at the three
temperatures of its sign-off rows.

## Runs

    signoff sim tools/crossings.toml BENCH --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs -j 2

for bias, ota1, ota2, offset and phases. powerdown ran with `-j 1`, first at slow_cold alone
to time it. Every run is the default seed without mismatch draws. On a machine shared with
whole-circuit runs, ota1 and ota2 took 15 s for all four corners, bias 30 s, offset about
90 s a corner, phases 2.5 minutes a corner and powerdown about 4.5 minutes a corner.

The powerdown runs include kt_comp as it stood during its resizing, whose devices differ
from those last committed, so its figure should be taken again once the comparator is
settled.

## Results

Every figure is from the schematic. A limit in the third column is the specification's row
of that name. The flash figures at the crossings come from a separate run, listed below the
table.

| bench | figure | limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| bias | start_us | bias_startup, at most 10 us | 1.856 | 1.339 | 1.710 | 1.734 |
| bias | bias_ok_us | none | 0.173 | 0.207 | 0.162 | 0.169 |
| bias | iref_ua | none | 3.946 | 8.261 | 4.801 | 6.991 |
| bias | off_na (EN low, DVDD present) | none | 35.5 | 32.4 | 35.5 | 49.2 |
| bias | collapse_ua | none | 0.0003 | 0.0039 | 0.0003 | 0.0051 |
| bias | dvok_on_v | none | 0.867 | 0.630 | 0.865 | 0.687 |
| ota1 | dc_gain_db | ota1_gain, at least 60 dB | 74.28 | 76.04 | 74.44 | 76.04 |
| ota1 | pm_deg | ota1_phase_margin, at least 55 deg | 91.10 | 91.16 | 91.06 | 91.23 |
| ota1 | ibias_ua | none | 3.963 | 8.300 | 4.822 | 7.038 |
| ota1 | vcm_v | none | 1.271 | 1.493 | 1.279 | 1.505 |
| ota2 | dc_gain_db | none | 75.06 | 75.75 | 75.14 | 75.80 |
| ota2 | pm_deg | ota2_phase_margin, at least 55 deg | 87.87 | 87.54 | 87.48 | 87.92 |
| offset | residual_c | offset_residual, no limit | -0.078 | -0.015 | -0.024 | -0.046 |
| offset | static_c | offset_static, no limit | -0.011 | -0.011 | -0.012 | -0.011 |
| powerdown | iavdd_ua | powerdown, at most 2 uA | 0.0357 | 0.0752 | 0.0357 | 0.1032 |
| powerdown | idvdd_ua | powerdown_dvdd, no limit | 0.0066 | 1.2155 | 0.0066 | 1.4698 |
| phases | nonoverlap_min_ns | phases_nonoverlap_min, at least 10 ns | 14.93 | 11.38 | 10.81 | 15.05 |
| phases | nonoverlap_max_ns | phases_nonoverlap_max, at most 20 ns | 15.04 | 11.53 | 10.97 | 15.13 |
| phases | nodvdd_ua | phases_nodvdd_current, no limit | 0.00005 | 0.024 | 0.00005 | 0.030 |
| phases | nodvdd_high_v | phases_nodvdd_high, at most 0.3 V | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

The phases rows above are those of the 297-device kt_phases. The 147-device cell
(doc/notes/phases-stages.md) ran the phases bench again with
`signoff sim tools/crossings.toml phases --corner C`, from the schematic with nominal devices,
and met every row. slow_cold gave the same figures as slow in signoff/kaytherm.toml.

| phases bench, 147 devices | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| nonoverlap_min_ns | 16.02 | 12.58 | 11.38 | 17.59 |
| nonoverlap_max_ns | 16.97 | 13.56 | 12.25 | 18.50 |
| run_p2_v | 0.0002 | 0.0007 | 0.0003 | 0.0013 |
| nodvdd_high_v | 0.00001 | 0.00001 | 0.00001 | 0.00001 |
| nodvdd_ua | 0.0001 | 0.014 | 0.0001 | 0.017 |

The flash bench ran at the crossings after kt_comp was resized (doc/notes/comparator-offset.md),
with `signoff sim tools/crossings.toml flash --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs -j 1`,
nominal devices, schematic.

| flash figure | limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| gain_min | flash_gain, 0.9 to 1.1 | 0.987 | 0.988 | 0.988 | 0.987 |
| gain_max | flash_gain_max, 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | 0.998 |
| threshold_error_bins | flash_threshold_error, at most 0.5 | 0.016 | 0.016 | 0.016 | 0.016 |
| decision_ns | flash_decision, at most 50 ns | 7.11 | 12.02 | 8.70 | 10.77 |
| iavdd_ua | none | 16.88 | 19.21 | 17.15 | 21.37 |

Every row with a limit holds at every crossing, with a wide margin. The bias current follows
rppd more than the transistors, so ss_bcs draws more than slow_cold and ff_wcs less than
fast_hot_low.

## Non-overlap of the phases

The phases bench reads the gaps on the last two edges of its run, with the drivers loaded by
the cell's own wire capacitance only. As a check under real loads, a scratch copy of
benches/offset.sp with kt_int2 in place of the stand-in sampling switches, so that P1, P2, P1D
and P2D carry both integrators' switch gates, ran through `signoff sim` at each crossing. Its
gaps are read at half AVDD over the five cycles from 2 to 7 us. The scratch deck is not kept.

| gap, loaded | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| P1 falls to P2 rises, and back | 14.92 to 15.07 ns | 11.36 to 11.56 ns | 10.81 to 11.00 ns | 15.04 to 15.16 ns |
| P1D falls to P2D rises, and back | 18.05 to 18.48 ns | 13.02 to 13.44 ns | 12.85 to 13.24 ns | 17.74 to 18.16 ns |
| P2 falls to P1 rises, first edge after RUN | 0.95 ns | 1.10 ns | 0.95 ns | 0.85 V pulse on P2 |

The loaded gaps agree with the phases bench within 0.05 ns. In steady state every gap holds
the limit. The RC delay sets the gap, so the passives move it more than the transistors do,
and ss_bcs comes closest to 10 ns. Measured through 10 % of AVDD, every gap is 0.25 to
0.35 ns shorter.

The first edge after RUN missed the limit at every crossing, slow_cold included, and so also
at the sign-off corner slow. The logic raises RUN, RST and PRE together 1.5 ns after a rising
CLK edge, while CLK is high. runb, shifted straight from RUN, released the phase-two NOR
(xn2) about 2 ns before ck, which passes through the DVDD clock gate and its own shifter,
blocked it again. P2 therefore pulsed to the full AVDD for about 2 ns (0.85 V at ff_wcs). The
RC delay swallowed this pulse, so ph2d never rose, and P1 followed 1 ns after P2 had fallen.
Both integrators are held in reset and preset on that edge. The phases bench raised RUN in
the same way but read only its last two edges, so it did not show the pulse.

kt_phases now holds back the fall of runb at xn2 by one of its RC delays (about 11 ns against
the 2 ns race), through a NOR of runb and its delayed copy, so its rise stays prompt and P2
does not pulse when RUN falls. The phases bench prints run_p2_v, the highest level of P2
between RUN's rise and the next falling clock edge, for its own row phases_run_edge
(at most 0.3 V). At tt, the deck with the previous kt_phases gives 3.34 V there and the
present one 2.3 uV, with the steady-state gaps unchanged to 0.01 ns.

| phases bench, after the fix | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| run_p2_v | 2.1 uV | 2.6 uV | 2.1 uV | 2.5 uV |
| nonoverlap_min_ns | 14.92 | 11.38 | 10.81 | 15.05 |
| nonoverlap_max_ns | 15.04 | 11.53 | 10.97 | 15.14 |

These come from `signoff sim tools/crossings.toml phases offset --corner
slow_cold,fast_hot_low,ss_bcs,ff_wcs -j 2`, with kt_sc1 still the schematic with its wire
loads.

## Offset bench window

residual_c at slow_cold (-0.078 C) is three to five times the figure at ss_bcs and
fast_hot_low, and four times the -0.019 C at tt and -40 C in doc/notes/chopper.md. The bench
reads the mean increment of U1 over cycles k = 0 to 4, where k = 0 is the first integration
after the reset cycle. At slow_cold U1 rises by 144 uV over that first cycle and by 39, 11
and 7 uV over the next three, while ss_bcs gives 32, 13, 8 and 8 uV. In both, U1 swings by
about 0.5 mV early in phase two of the first cycle, and VBE1 recovers from its kick with a
time constant near 55 ns at slow_cold against 35 ns at ss_bcs. The window therefore holds a
settling tail of the first cycles, which is not the chopper's residual. In a conversion this
tail is a charge of about 170 uV of U1 once after each reset cycle. Weighted by the
decimator like an input in its first cycle, it counts as about 1/32 of that in every cycle,
a reading shift near 0.01 C at slow_cold (an estimate, not simulated).

A scratch copy of the bench, run on to k = 8 with the chopper pattern repeated, reads the
same figures one chopper period later (k = 4 to 8, and k = 7 to 8 for the static figure).
ff_wcs, whose residual_c is twice that of fast_hot_low, settles there too.

| figure, one period later | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| residual, k = 4 to 8 | -0.0125 C | -0.0108 C | -0.0127 C | -0.0112 C |
| static, k = 7 to 8 | -0.0134 C | -0.0107 C | -0.0126 C | -0.0115 C |

Once settled, the residual is the same at every crossing. The offset bench now runs to
k = 8 and reads this later window, at about 150 s a run. The same crossing run as above gave
a residual of -0.0125, -0.0109, -0.0127 and -0.0112 C and a static figure of -0.0135,
-0.0107, -0.0129 and -0.0116 C at slow_cold, fast_hot_low, ss_bcs and ff_wcs.

## Not run

- Mismatch draws. Every figure here is for nominal devices.
- kt_ota1 from its extracted layout.
- The whole-circuit benches other than powerdown (conversion, supply, wakeup, dvdd_collapse
  and the enable and supply modes).
- The offset bench at temperatures other than each crossing's own.
