# First integrator's switched-capacitor layout

kt_sc1 is drawn by `tools/layout_int1.py --cell kt_sc1`, the script that also draws
kt_ota1. The kit's cmim, nmosHV and pmosHV PCells are generated one at a time by KLayout and
placed with gdstk, and the wiring is drawn as straight wires at computed coordinates. Each
switch's place is given by hand in the script's slot lists, and its sizes and nets are read
from spice/kt_sc1.sp, so the drawn devices follow the schematic. `make gds` writes
build/gds/kt_sc1.gds, and `build/venv/bin/python tools/layout_int1.py --cell kt_sc1 --out
build/gds/kt_sc1.gds --png doc/img/kt_sc1_layout.png` redraws the picture. The cell is 299 by
153 um (45620 um2).

![kt_sc1 layout](../img/kt_sc1_layout.png)

## Floorplan

| band, bottom to top | contents |
|---|---|
| gate levels | 20 metal 2 levels at 0.6 um, one for each gate net and each unused port |
| rails | VSS on a substrate tap under the NMOS switches, AVDD on an n-well tap above the PMOS switches |
| switches | 33 slots of 4.4 um, each with an NMOS and, for a transmission gate, its PMOS right above it |
| analog levels | 35 metal 2 levels at 0.6 um: 17 net levels with VSS between every two |
| arrays | half A on the left, half B its mirror image on the right, each 8 by 6 units with its dummy ring |
| CMFB caps | each half's xcc and xcr on its outer side, beside its array |

Each half's switches sit under its own array, and half B's slots are the mirror image of
half A's about the centre line between the halves:

| slots | switches |
|---|---|
| under each array | the output's preset gate, the reset gate across Cint1, the right plate's two gates, the left-plate switches of alpha Cu and of Cu |
| beside each pair of CMFB caps, on the outer side | that half's eight CMFB switches |
| on the centre line | the CMFB preset switch |
| either side of the centre | the chopper, from the centre outward: the two input switches of OTAP or OTAN, then the two output gates of OUTP or OUTN |

The chopper's input switches read sump, sumn, sumn, sump across the centre, so each
summing node has its two switches at equal distances from the centre line. The output gates
read OTAOP, OTAON, OTAOP, OTAON, so the wires of the two OTA outputs have the same length.

## Wiring

Every wire follows from the slot lists and the arrays' column plan, and the script has no
router. Each net has one metal 2 level. A switch's gate falls on its own metal 3 column to
its gate net's level below the switches, and its drain and source rise on their own metal 3
columns to their nets' levels above them, so no gate column runs beside an analog one. Each
bottom-plate line, each plate joiner and each CMFB cap plate comes straight down on metal 4
to its net's level. A net's metal 2 wire runs only between the outermost of its own columns,
so the nets of the two halves that never meet (laa and lab, ra and rb, OUTP and OUTN, and so
on) take the same level, each under its own array.

| analog levels, bottom first | nets |
|---|---|
| 1 to 8 | OTAP, OTAN, OTAOP, OTAON, VBE1, VBE8, VCM, VCMB, which only switches reach |
| 9 to 11 | crpa, CMFB, crpb (crna, CMFB, crnb under half B) |
| 12 to 17 | sump, sumn, ra, OUTP, lua, laa (rb, OUTN, lub, lab under half B) |

VSS lies between every two levels and runs the full width, joined to the substrate rail by
a metal 3 column at each end. Switch terminals on VSS reach the lowest VSS level and the
VSS lane lines the highest. A grounded metal 3 column rises between every two neighbouring
slots.

## Cap arrays

Each half's 24 units (9.07 um) form a core of 6 rows by 4 columns inside a ring of 24
dummies. In the core rows below, A is a unit of alpha Cu (14), U of Cu (2) and I of Cint1
(8). Every group has its centroid at the core's centre. Half B is the mirror image of
half A.

| core row, top first | units | top plate |
|---|---|---|
| 1 | A A A A | ra |
| 2 | I I I I | sumn |
| 3 | A U A A | ra |
| 4 | A A U A | ra |
| 5 | I I I I | sumn |
| 6 | A A A A | ra |

- Columns are 15.47 um apart, which leaves a 5 um lane between the bottom plates of
  neighbouring columns. The bottom-plate lines are metal 4 in these lanes and never pass
  under a unit. The lane between the first two core columns and the one between the last
  two carry, in this order, VSS, OUTP, VSS, laa, VSS, lua, VSS (mirrored in the other
  lane), and every other lane carries one VSS line. Each unit reaches its line through a
  metal 5 tab.
- A metal 5 VSS strip runs between every two rows, so each unit's fringe ends on ground
  and not on the next row.
- Top plates: a TopVia2 on each unit, 2.5 um above its centre, lands on a top metal 2 strip
  along the row. Each strip runs on to the centre of the dummy at its far end, so it
  crosses every core unit alike, and crosses each lane over a metal 5 VSS patch. The ra
  strips meet a joiner on the outer side and the sumn strips one on the inner side, and
  each joiner drops to metal 4 below the ring.
- Dummies: both plates of every dummy are on VSS. The top plate is joined to the bottom
  plate through a top metal 1 island outside the MIM, and the bottom plate has a tab to
  the nearest VSS lane line. LVS drops them as shorted dummies.

## Results

DRC finds no errors and LVS matches 54 MOS and 52 MIM devices after the 48 dummies are
dropped. Magic extracts 1930 fF of wiring capacitance in kt_sc1, against 2112 fF before.

Extracted couplings (capacitance only) with the earlier floorplan, whose bottom-plate lines
ran under the other groups' units and whose switches were placed in netlist order, and with
this one:

| pair | before (fF) | now (fF) |
|---|---|---|
| laa and OUTP | 42 | 0.87 |
| lab and OUTN | 41.9 | 0.87 |
| the left plates of half A against those of half B | 15 to 19.5 | 0 |
| laa and lua (lab and lub) | not recorded | 0.79 |
| OTAOP and OTAON | 31 | 0.03 |
| VCM and VCMB | 28 | 0.04 |
| sump and sumn | 2.0 | 3.3 |
| parasitic across each alpha Cu unit (ra to laa, over 14) | 0.886 | 0.802 |
| parasitic across each Cu unit (ra to lua, over 2) | 1.02 | 0.861 |

The parasitic across the units moves alpha by (0.802 - 0.861) / 123 fF, about -0.05 %,
where it was -0.11 %. Swapping the laa and lua lines within their lanes moved neither
figure by more than 0.004 fF, so the rest does not come from the lane order. sump and sumn now couple through the chopper's interleaved input
switches, which is common to both and does not unbalance them.

| node | extracted total (fF) | of it to VSS and AVDD (fF) | largest couplings (fF) |
|---|---|---|---|
| sump, sumn | 88.0, 87.1 | 61.5, 60.3 | own right plate 10.3, own output 8.5, each other 3.3 |
| OUTP, OUTN | 149.4, 149.3 | 129.4, 129.5 | own summing node 8.6, own crpa or crna 2.0 |
| ra, rb | 85.2, 85.1 | 58.1, 58.1 | own laa or lab 11.2, own summing node 10.4 |
| laa, lab | 142.5, 142.5 | 125.7, 125.7 | own ra or rb 11.2 |
| OTAP, OTAN | 4.8, 5.2 | 2.6, 2.8 | each summing node about 1 |
| OTAOP, OTAON | 19.7, 20.0 | 16.0, 16.1 | each output 1.5 |

The two halves now match within 1 fF on every node.

`signoff run signoff/kt_int1.toml` ends in SIGNOFF PASS. Its rows on the extracted kt_ota1
in a loop built from the extracted kt_sc1 are in doc/notes/ota1-layout.md. benches/offset.sp,
without mismatch, reads the reading shift that kt_int1 leaves with both inputs on VBE1, with
kt_sc1 and kt_ota1 extracted and kt_bias and kt_phases schematics:

| corner | residual_c (C) | static_c (C) |
|---|---|---|
| tt | -0.0028 | -0.0041 |
| slow | -0.0027 | -0.0040 |
| fast | -0.0033 | -0.0043 |

With the earlier floorplan the same bench read -0.001 and 0.009 C at tt.

## Failures on the way

- The first DRC run reported 162 M2.d and 32 M3.d errors (minimum area 0.144 um2). A via
  stack alone left a 0.29 um square of metal 2 at each switch terminal and of metal 3 at
  each metal 4 landing. Those pads are now 0.29 by 0.6 um.
- With the analog levels in port order, the summing nodes coupled into the other half's
  nets (sumn 18.7 fF to lab, sump 20.1 fF to crpa), and CMFB, beside OUTN, had 33 fF to it.
  VSS between every two levels removed them.
- With the gate nets among the analog levels, the five-cycle offset bench read residual_c
  = 0.24 C and static_c = 0.12 C, against -0.017 and 0.010 C without them. Every gate
  column ran beside its own switch's drain and source columns, and the gate nets coupled
  about 130 fF into the analog nets, unevenly between the halves. The gate nets now have
  their own levels on the other side of the switches.
- The dummies first had their plates shorted to each other but to nothing else: 461 fF of
  floating metal, coupled 7.4 fF into each summing node. Both plates are now on VSS.
- With the row strips stopped at the last core unit's centre, the units of the end columns
  (all alpha Cu) saw less of their own bottom plate's line than the Cu units. The strips
  now run on to the dummies at both ends.
- With the chopper's output gates in the mirrored order OTAOP, OTAON, OTAON, OTAOP, the
  OTAOP wire was 17.6 um longer than OTAON's and carried 5.7 fF more to ground (22.6
  against 17.2 fF). The order OTAOP, OTAON, OTAOP, OTAON gives them equal wires.
- With the extracted kt_sc1 in benches/ota1.sp, the operating point failed at tt and
  slow. Gmin and source stepping never converge on this loop, with the schematic kt_sc1 or
  with ideal bias sources too, and the transient operating point that follows, with the
  supplies switched on at once, stopped at NaN in every node. `.option rshunt=1e12` let tt
  through but not slow. The deck now skips the stepping and takes the operating point from
  a transient that ramps the supplies over 2 us, in 10 ns steps to 20 us (`optran 0 0 0 10n
  20u 2u`), which passes at every corner in about 40 s. The 10 GOhm DC paths do not settle
  in 20 us, so the summing nodes sit at about 0.9 V and the outputs 0.27 V apart, as after a
  power-up without reset. Both are inside the OTA's linear range.
