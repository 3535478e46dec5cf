# First integrator's switched-capacitor layout

kt_sc1 is drawn by `tools/layout_int1.py --cell kt_sc1`, the script that also draws
kt_ota1. The kit's cmim, nmosHV and pmosHV PCells are generated one at a time by KLayout and
placed with gdstk, and the wiring is drawn as straight wires at computed coordinates. The
switch list is read from spice/kt_sc1.sp (every sg13_hv_nmos and sg13_hv_pmos line, in file
order), so the drawn sizes follow the schematic. `make gds` writes build/gds/kt_sc1.gds, and
`build/venv/bin/python tools/layout_int1.py --cell kt_sc1 --out /tmp/kt_sc1.gds --png
doc/img/kt_sc1_layout.png` redraws the picture. The cell is 223 by 140 um (31255 um2).

![kt_sc1 layout](../img/kt_sc1_layout.png)

## Floorplan

| band, bottom to top | contents |
|---|---|
| clock channel | 20 metal 2 tracks at 0.6 um, one for each gate net and each unused port |
| rails | VSS on a substrate tap under the NMOS switches, AVDD on an n-well tap under the PMOS switches |
| switches | the 33 NMOS and then the 21 PMOS switches in one row, one 3.55 um slot each, gate strap below |
| analog channel | 38 metal 2 tracks at 0.6 um, one for each other net and 15 VSS shields |
| arrays | half A on the left, half B mirrored beside it, each 8 by 6 units with its dummy ring |
| CMFB caps | xccp, xcrp, xcrn and xccn in a row to the right of half B |

Each switch's gate falls on its own metal 3 column to the clock channel, and its drain and
source rise on their own columns to the analog channel, so no clock column runs beside an
analog one. Every array net comes down on metal 4 in a free column between two switch slots
and lands on its track through a via3 and a via2. Port pins sit at the left end of each
track. P1D, P1DB, P2D and P2DB, which no device in kt_sc1 uses, get a short labelled track.

The analog tracks nearest the switches carry OTAP, OTAN, sumn, sump, ra, rb, VBE1, VBE8 and
VCM, with VSS shields between them, so their columns are short. CMFB sits between the tracks of
its own caps' plates (crpb and crnb), so both outputs load it alike. The tracks of each pair
of nets in the two halves (sump and sumn, OTAP and OTAN, and so on) are drawn to the same
length. A grounded metal 3 column rises in each gap between switch slots up to the VCMB
track, and stops short of an array net that lands in the same gap.

## Cap arrays

Each half's 24 units (9.07 um, 10.65 um pitch, three switch slots) form a core of 6 rows by
4 columns inside a ring of 24 dummies. In the core rows below, A is a unit of alpha Cu (14),
U of Cu (2) and I of Cint1 (8). Every group has its centroid at the core's centre. Half B
is the mirror image of half A.

| core row, top first | units | top plate |
|---|---|---|
| 1 | A A A A | ra |
| 2 | I I I I | sumn |
| 3 | A U A A | ra |
| 4 | A A U A | ra |
| 5 | I I I I | sumn |
| 6 | A A A A | ra |

- Top plates: a TopVia2 on each unit, 2.5 um above its centre, lands on a top metal 2
  strip along the row. The ra strips meet a vertical joiner outside the array and the
  sumn strips one on the side toward the other half, and each joiner drops to metal 4
  below the ring.
- Bottom plates: each core column has one metal 4 line under its units for each group
  that it holds (laa, OUTP and, in the two middle columns, lua), with a via4 on each unit.
- Dummies: each shorts its top plate to its bottom plate through a top metal 1 island
  outside its MIM (TopVia2 above, TopVia1 below, the bottom plate extended to meet it), on
  the side away from the core. The shorted dummies float, and LVS drops them.

## Results

Sign-off ran on a scratch copy of the project whose signoff/kt_int1.toml lists kt_ota1 and
kt_sc1, with spice/kt_sc1.sp less its twelve wire loads (cw1 to cw12), which the drawn cell
replaces. `signoff run` (-j 2) passed DRC with no errors and matched LVS uniquely (54 MOS
and 52 MIM devices, after the 48 shorted dummies are dropped). The OTA rows did not move
(73.9 dB and 91.3 deg worst, at slow), and LVS still catches the planted fault. Magic
extracts 2112 fF of wiring capacitance in kt_sc1.

The wire loads that the schematic carries, against `signoff extract` of the same nodes
(capacitance only):

| node | wire load (fF) | extracted total (fF) | of it to VSS and AVDD (fF) | largest couplings (fF) |
|---|---|---|---|---|
| sump, sumn | 20 | 91, 90 | 54, 53 | own right plate 14, own output 8.5, each other 2.0 |
| OUTP, OUTN | 30 | 188, 189 | 98, 98 | own laa or lab 42, own lua or lub 8.4 |
| ra, rb | 15 | 126, 127 | 72, 72 | own summing node 14, own laa or lab 12 |
| laa, lab | 15 | 167, 168 | 28, 46 | own output 42, the other half's left plates 15 to 19 |
| OTAP, OTAN | 10 | 39, 39 | 36, 36 | under 1 each |
| OTAOP, OTAON | 10 | 81, 82 | 41, 41 | each other 31 |

Every node carries several times its wire load, mostly to ground from the shields. The
largest couplings come from the metal 4 bottom-plate lines, which pass under the other
groups' units, and from the long channel tracks. All the gate nets together couple less
than 0.6 fF to any analog node.

benches/offset.sp at tt and 25 C without mismatch reads the reading shift that kt_int1
leaves with both inputs on VBE1:

| kt_sc1 | bench revision | residual_c (C) | static_c (C) |
|---|---|---|---|
| schematic with wire loads | five cycles (commit 39231ae) | -0.022 | -0.010 |
| drawn, extracted | five cycles (commit 39231ae) | -0.017 | 0.010 |
| schematic with wire loads | nine cycles, RUN held back in kt_phases | -0.012 | -0.011 |
| drawn, extracted | nine cycles, RUN held back in kt_phases | -0.001 | 0.009 |

The schematic rows come from `signoff sim signoff/kaytherm.toml offset --corner tt --at
temp=25` and the drawn ones from `signoff sim` of the same bench on the scratch
configuration below, each pair with the same benches/offset.sp and spice/kt_phases.sp.
kt_ota1 is extracted and kt_bias and kt_phases are schematics in every run. The scratch
configuration is the kt_int1 one above with the offset bench and a stretch row on
residual_c at tt, and its `signoff run` ended in SIGNOFF PASS. There the deck includes
spice/kt_bias.sp and spice/kt_phases.sp itself. Listing those two as cells without a layout
instead fails the OTA rows, which then count as met on the schematic only.

## Failures on the way

- The first DRC run reported 162 M2.d and 32 M3.d errors (minimum area 0.144 um2). A via
  stack alone left a 0.29 um square of metal 2 at each switch terminal and of metal 3 at
  each metal 4 landing. Those pads are now 0.29 by 0.6 um.
- In the first extraction the channel tracks were in port order, and the couplings of the
  summing nodes went to the other half's nets (sumn 18.7 fF to lab, sump 20.1 fF to
  crpa). CMFB, on the track next to OUTN, had 33 fF to it, which would have unbalanced the
  common-mode sense. VSS shields and the track order above removed them.
- On the five-cycle offset bench the first drawn cell, with the gate tracks in the analog
  channel, read residual_c = 0.24 C and static_c = 0.12 C. Moving the gate tracks to the
  far end of that channel and grounding the gaps between switches gave 0.30 and 0.63 C.
  Every gate column ran beside its own switch's drain and source columns, and the gate nets
  coupled about 130 fF into the analog nets (23 fF into VCM, 14 fF into each output, 7 fF
  into VBE1), unevenly between the halves. That extracted netlist with every coupling to a
  gate net moved to ground read 0.003 and 0.025 C, while moving only the couplings into
  one group (summing nodes with the OTA inputs and right plates, left plates, references,
  outputs or CMFB nets) left 0.14 to 0.32 C and 0.31 to 0.62 C. The gate nets now have
  their own channel on the other side of the switches, which brought the bench back to
  the schematic's figures.
