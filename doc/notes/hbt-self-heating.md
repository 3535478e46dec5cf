# npn13G2 self-heating NaN in cold and hot conversions

Conversions at tt and -40 C, tt and 125 C, at the slow corner, and the slow wake-up stopped
with "timestep too small" a few nanoseconds after a phase edge, each after the message
that the model's temperature limiting function had received NaN. The device named was
first the HBT at the foot of the VCM reference leg (xqcm) and, once that was a MOS diode,
one of the eight sensing diodes on VBE8 (xqs88). The same runs at tt and 25 C went through.

Cause: the switched caps move charge on and off VBE1 and VBE8 at every phase edge, and at
small currents and -40 C the kit's VBIC self-heating node does not survive the step. At
0.4 to 4 uA the diodes heat by under 0.01 K, so the thermal network carries no
information here.

Attempts:

1. selft=0 on every npn13G2 in kt_bias. The slow wake-up then ran, but a tt conversion at
   -40 C stopped at the first integration edge on the core's HBT (xq1c), with
   timestep too small and no NaN. Reverted.
2. The VCM reference leg on an NMOS diode (doc/notes/vcm-settling.md). The NaN moved to
   the sensing diodes.
3. 5 pF on VBE1 and on VBE8 to soften the steps (xcv1, xcv8). The supply bench's 3.0 V
   conversion at tt still stopped at the first integration edge on xqs88. The caps stay,
   because they also keep the charge steps off the sensing diodes.
4. selft=0 on the nine sensing diodes only, the core keeping its thermal network. The tt
   conversion at -40 C then stopped on a core HBT (xq8c8), and the supply bench's two
   conversions at 25 C stopped there too. The core's nodes were still to 0.1 mV at the
   failing step, so the fault was numerical, not a circuit event.
5. The whole-circuit decks had raised trtol to 7 (ngspice's xtrtol) to take fewer time
   points, because the d_cosim bridges force trtol to 1. With selft=0 on every HBT and
   trtol left at 1, the -40 C deck that had stopped at 5.5 us ran to its 8 us end, in
   about the same wall time under load (22 s per simulated microsecond against 27 s).

Kept: selft=0 on every npn13G2 in kt_bias, the 5 pF caps on VBE1 and VBE8, and trtol at 1
in the whole-circuit decks.

Still open: in the CI run of that netlist the tt conversion at -40 C stopped at 31.5 us
and the supply bench's 3.6 V conversion at 25 C at 34.5 us, both with timestep too small
on the core HBT xq1c and no NaN. The reading row at -40 and 25 C, the supply current row and the
supply shift row are therefore not measured, and stand in signoff/pending until the cause is found. The fast
corner's conversion in the same run stopped at 56.5 us, and both tt conversions at 25 C
at 72.5 us, on a node of the clock gate in kt_phases (xphases.gs). The conversions at tt and
125 C and at the slow corner ran through and read 0.08 C and 0.21 C off. Every one of these stops falls exactly on a rising CLK edge, a
breakpoint of the clock source.

6. itl4=100 (Newton iterations per time point) on the -40 C deck of that CI run: it stopped
   at the same 31.5 us on xq1c. Not kept.
