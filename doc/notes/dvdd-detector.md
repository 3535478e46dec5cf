# DVDD-present detector

kt_bias shifts EN up to AVDD with a cross-coupled shifter. With DVDD gone its input pull-downs
are dead, so the shifter keeps whatever state it had. A detector on AVDD now gives DVOK, high
while DVDD is present, and DVOK low forces the shifter off. kt_bias passes DVOK to kt_phases,
whose shifters it forces off in the same way.

## Design

A stack of 24 sg13_hv_pmos (0.3 um by 10 um each, the PCell's longest L) pulls the sense node
up against one NMOS (0.45 um by 10 um) whose gate is DVDD. The stack's gate is DVDD too, so
it passes 23 to 56 nA while DVDD is present and pulls harder once DVDD has gone. A 25 fF
cap_cmim from AVDD makes the sense node follow a fast AVDD ramp. Three AVDD inverters follow,
the first with L = 2 um to limit its crowbar current while the sense node crosses. The
middle one gives dvokb, which

- opens a PMOS switch (xmfs) in the supply of both cross-coupled pull-ups, and
- turns on an NMOS (xmff) that pulls enx, and so ENH, low.

Cutting the pull-ups matters when EN is still driven high with DVDD gone: xml1n then holds
enbx low, and without the switch xml2p would fight xmff. The former leaker on enx (xmlk, a
4 um NMOS with its gate at VSS) is removed. The detector has no hysteresis. Its sense node
moves at tens of nA, so DVDD must stay low for several hundred ns before DVOK falls.

When DVDD arrives with EN already high, DVOK rises first and the shifter then turns on, so
bias_ok is low when DVDD arrives and rises only after the core has started.

## Figures

Schematic, from the bias bench (`signoff sim signoff/kaytherm.toml bias --corner tt`, then
slow and fast). The static threshold comes from a .dc sweep of the detector's devices alone
(a scratch deck with the kit's corner libraries). The bench's own threshold is DVDD on a
5 mV/us ramp, which reads the detector's delay as well.

| figure | tt | slow | fast |
|---|---|---|---|
| static threshold (DVDD, .dc sweep) | 0.771 V | 0.837 V | 0.657 V |
| DVOK rises on the ramp (dvok_on_v) | 0.798 V | 0.867 V | 0.685 V |
| kt_bias disabled, DVDD present (off_na) | 42.1 nA | 35.5 nA | 49.2 nA |
| detector alone, DVDD at 0 (.dc sweep) | 0.001 nA | 0.000 nA | 0.45 nA |
| start-up to 1 % (start_us) | 1.716 us | 1.856 us | 1.522 us |
| EN to bias_ok (bias_ok_us) | 0.155 us | 0.173 us | 0.158 us |

Start-up and bias_ok are the same as before the detector to within 0.5 ns. With AVDD at
3.6 V instead of the corner's 3.0 V, the same sweep gives a threshold of 0.899 V at slow,
0.891 V with the sf models, and at most 89 nA with DVDD at 1.08 V. The lowest threshold,
0.597 V, is at fast with AVDD at 3.0 V.

In a scratch transient of kt_bias alone with EN tied to DVDD, DVOK rose 0.4 us (tt), 1.0 us
(slow) and 0.25 us (fast) after DVDD began its 100 ns ramp, and fell 1.3 to 1.5 us after DVDD
began a 1 us fall. With whole.py's ramps (both supplies in 100 ns, EN at 0.2 us) ENH rose
53 ns later at slow than without the detector and no later at tt and fast.

## DVDD collapsing with EN high

DVDD falls from its corner value to 0 in 1 us with EN still driven high, and the AVDD current
is the mean over the 2 us window centred 20 us after DVDD reached 0.

| run | tt | slow | fast |
|---|---|---|---|
| bias bench, kt_bias before the detector | 43.9 uA | 30.6 uA | 65.1 uA |
| bias bench, with the detector (collapse_ua) | 0.37 nA | 0.32 nA | 5.0 nA |
| whole circuit, dvdd_collapse bench | 11.2 nA | not run | not run |

The whole-circuit figure is `signoff sim signoff/kaytherm.toml dvdd_collapse --corner tt`
(schematic, 1704 s of CPU). The circuit drew 113.7 uA while converting just before the
collapse.

## What failed on the way

- The first stack had its gate at VSS (five 0.5 um by 200 um devices). In a scratch transient
  of the detector alone it still drew 21 nA at tt and 123 nA at fast 25 us after DVDD fell,
  because the long channel gave up its charge only slowly. The gate went to DVDD, which also
  turns the stack harder on once DVDD has gone.
- With 18 devices in the stack, the .dc sweep gave 103 nA at the ss models, -40 C, AVDD 3.6 V
  and DVDD 1.08 V (119 nA with sf), over the 0.1 uA budget. The stack now has 24 devices and
  the NMOS is narrower (0.45 um instead of 0.6 um), which keeps the threshold.
- At the fast corner, with DVDD absent and AVDD ramped in 100 ns from 0, the stack took
  1.5 us to charge the sense node, and DVOK stood high from 0.83 to 1.54 us. The 25 fF cap
  from AVDD to the sense node removed this.

## Mode benches

benches/modes.py runs four cases of the whole circuit, each its own bench at tt
(`signoff sim signoff/kaytherm.toml modes_CASE --corner tt`, schematic). None runs to a
READY. Each checks that READY stays low, or is never high over CODE = 0 or sooner than
WAKE + 65 cycles after the last release of the logic's reset, and that the wake count
restarts.

| case | ready_over_wrong_code | other figures | CPU |
|---|---|---|---|
| modes_pulse: EN low 12.55 to 12.95 us, in the first conversion | 0 | restart 8.46 cycles after release | 1484 s |
| modes_wake: EN low 4.55 to 5.55 us, in the wake cycles | 0 | restart 8.84 cycles after release | 909 s |
| modes_nodvdd: DVDD and EN at 0 | 0 | 4.28 uA from AVDD, before the mend below | 363 s |
| modes_ramp: AVDD over 100 us, EN high, to 80 us | 0 | bias_ok at AVDD 1.31 V, first integration at 1.60 V | 3475 s |

In both EN cases bias_ok fell with EN and rose again 0.08 us (pulse) and 0.11 us (wake)
after EN, and the integrators' reset request rose on the third clock edge after that.

The ramp case shows an open point. bias_ok rose once, at 39.8 us, when the core had started
at an AVDD of only 1.31 V, and the first conversion began at 1.60 V, 48.5 us into the ramp.
That conversion runs while AVDD is still far below its 3.0 V minimum, and its READY would
come at about 114 us, past the end of the run, so nothing here shows whether its CODE is
right. A scratch run of kt_bias alone on the same ramp gave bias_ok at 1.31 V (tt), 1.57 V
(slow) and 0.88 V (fast). At fast it rose before ENH, and the previous kt_bias did the same.
bias_ok should also require AVDD near its minimum.

## Comparator clocks with DVDD absent

With DVDD and EN held at 0 from power-up, the whole circuit drew 4.28 uA from AVDD between
4 and 8 us (`signoff sim signoff/kaytherm.toml modes_nodvdd --corner tt`, schematic), against
the 2 uA power-down limit. A rerun of the same deck with an ammeter in each block's AVDD put
3.6 uA of it in kt_flash and 0.04 uA in kt_bias at 4 us. DVOK low forced kt_phases' CLK
shifter into the state opposite to its idle state with RUN low, so ph1, CKM and CKF stood at
AVDD instead of 0. The comparator latches then evaluated with their preamps off, OB stopped
near 2.6 V, and the set and reset inverters conducted. With DVDD present and EN low the same
deck held CKM and CKF at 0 and kt_flash drew under 1 nA.

The shifter now has a second force input, ON, an NMOS on the other side of the latch. The CLK
shifter, which carries clkn and idles high, is forced high by DVOK, and the other six are
forced low as before. The force device is the same size as OFF's, ten times stronger than the
latch's PMOS. The own bench benches/phases.sp runs kt_phases alone twice in one transient,
once clocked with DVDD present and once without DVDD and with DVOK low.

| figure, tt, schematic | before | after |
|---|---|---|
| highest of ph1, ph2, CKM and CKF, DVDD absent | 3.3 V | under 1 nV |
| phi1 to phi2 gaps, DVDD present | 12.59 and 12.69 ns | 12.59 and 12.69 ns |
| whole circuit, DVDD and EN at 0, AVDD current (modes_nodvdd) | 4.28 uA | 0.018 uA |

The "after" column is `signoff sim signoff/kaytherm.toml phases --corner tt` (123 s of CPU)
and `signoff sim signoff/kaytherm.toml modes_nodvdd --corner tt` (extracted kt_ota1, the rest
schematic, with a comparator netlist that was being resized at the time; its clocks are low
here, so it draws no current either way).
The "before" column is the deck from that run with the previous kt_phases in place of the
cell netlist. Forcing the CLK shifter high also removes a phi1 pulse when DVDD arrives,
because the shifter is then released into the state it already holds.
