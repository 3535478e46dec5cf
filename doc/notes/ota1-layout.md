# First OTA layout

kt_ota1 is drawn by `tools/layout_int1.py --cell kt_ota1` (the script that also draws
kt_sc1, doc/notes/sc1-layout.md) from the kit's pmosHV and nmosHV PCells, each generated on
its own by KLayout and placed with gdstk. The wiring is drawn at hand-picked coordinates:
metal 1 for the device strips, gate straps and rails, metal 2 tracks across each row and
metal 3 drops between rows. `make gds` writes build/gds/kt_ota1.gds, and
`build/venv/bin/python tools/layout_int1.py --cell kt_ota1 --png doc/img/kt_ota1_layout.png`
redraws the picture. The cell is 64 by 52 um (3299 um2).

![kt_ota1 layout](../img/kt_ota1_layout.png)

## Floorplan

The rows run from AVDD at the top to VSS at the bottom, in the order of the signal path.
Every row shares one gate strap, so each row is one bias net.

| row | devices | gate strap |
|---|---|---|
| P1 | xmp_bn, xmp_srcp and xmp_srcn in halves about xmp_tail, xmp_ref, xmp_bnc, xmp_cmb (L = 2 um, fingers of 6 to 10 um) | IBIAS, above |
| AVDD rail | n-well tap under metal 1 and metal 2 | |
| P2 | xmp_casp, xmp_bpx, xmp_bpc, xmp_casn | VBPC, below |
| P3 | xmp_inp and xmp_inn in quarters between two end dummies, in their own n-well on TAIL, with its tap | INP above, INN below |
| N2 | xmn_casp, xmn_casn, xmn_bnx, xmn_bnc | VBNC, above |
| N1 | the four folding sinks between two end dummies, xmn_bn, xmn_bpc, xmn_cmb | VBN above, CMFB below |
| VSS rail | substrate tap under metal 1 and metal 2 | |

A substrate-tap ring runs round the whole cell on metal 1 and joins the VSS rail.

The pair, the sinks and both cascode rows are mirrored about the centre of the tail
device, so the P and N halves of the output branch see the same wiring. The AVDD and
TAIL wells are 2 um apart, above the 1.8 um that NW.b1 asks between wells on different
nets.

## Common centroid

- Input pair: xmp_inp and xmp_inn are each drawn as four 7.5 um devices, in the order
  A B B A B A A B (A is xmp_inp), with a 7.5 um end dummy at each end whose gate, drain and
  source are on TAIL. Both centroids sit on the tail's centre, and each device has one
  quarter at each distance from the well's side edges, so both halves are equally far from
  the well edge on average and a well-proximity shift is common to them.
- Folding sinks: each of xmn_fixp, xmn_fixn, xmn_cmp and xmn_cmn is drawn as two 4.5 um
  devices, in the order fixp fixn cmp cmn cmn cmp fixn fixp, with a 4.5 um end dummy on VSS
  at each end. All four share one centroid.
- Output sources: xmp_srcp and xmp_srcn are each drawn as two 15 um halves, in the order
  srcp srcn tail srcn srcp, so both share the tail's centre.

LVS merges the parallel parts, so the schematic keeps one device of the total width for
each. The four end dummies are also in the schematic (xmp_dpl, xmp_dpr, xmn_dsl, xmn_dsr),
held off with every terminal on TAIL or VSS.

## Results

From `signoff run signoff/kt_int1.toml` (SIGNOFF PASS) on the extracted layout (Magic, capacitance only,
172 fF of wiring): DRC clean in the kit's KLayout decks, LVS with 28 devices and 9 ports
matched. The bench is benches/ota1.sp: kt_ota1 in a loop built from the extracted kt_sc1
itself, held in phase two with the chopper straight and the loop broken between kt_sc1's
OTAP and OTAN and the OTA's inputs, biased by kt_bias.

| corner | IBO1 (uA) | VCM (V) | DC gain (dB) | phase margin (deg) |
|---|---|---|---|---|
| tt | 5.73 | 1.366 | 74.2 | 96.8 |
| slow | 3.96 | 1.271 | 73.9 | 96.7 |
| fast | 8.57 | 1.519 | 73.8 | 97.2 |

The rows ask for 60 dB and 55 deg. The earlier bench, an estimated network with 20 fF on
each summing node and 50 fF on each output, gave 74.7, 73.9 and 75.7 dB and 91.3 to 91.4
deg. The planted fault tests/faults/ota1_missing_via.patch leaves out the via that lands
TAIL on the pair's source track, and LVS catches it.

## Failures on the way

- The first DRC run reported Cnt.g and Cnt.d at every gate strap. The poly was drawn
  finger by finger, so the contact row sat over the gaps between fingers. We now draw one
  poly strap across each device's fingers.
- LVS could not run while spice/kt_ota1.sp still held its estimated wire capacitors,
  because ideal elements can't be drawn. They were removed once the layout existed, and
  the extraction now supplies the capacitance.
- The bias check after the operating point read a vector that ngspice had left in the op
  plot, so it was gone after `ac` and the deck stopped. The flag is now a `set` variable.
  With EN held low the deck prints ibias_ua and vcm_v near zero and no loop figures.
- kt_bias reaches its running state at the operating point at all three corners, so the
  OTA benches need no .nodeset. With kt_sc1 in the loop, though, the operating point
  comes from a supply ramp (doc/notes/sc1-layout.md, Failures on the way), and the bias
  check also asks for bias_ok, since kt_bias now holds it low below its AVDD trip.
