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
6. itl4=100 (Newton iterations per time point) on the -40 C deck of that CI run: it stopped
   at the same 31.5 us on xq1c. Not kept.

Kept: selft=0 on every npn13G2 in kt_bias and the 5 pF caps on VBE1 and VBE8. The trtol of 1
was later given up for xtrtol=7 with a 0.5 ns step limit (see below).

Later CI runs of that netlist still stopped, with itl4 back at its default: the tt
conversion at -40 C at 31.5 us and the supply bench's 3.6 V conversion at 34.5 us, on the core HBT xq1c and with no NaN reported,
the fast conversion at 56.5 us and both tt conversions at 25 C at 72.5 us on a node of the
clock gate in kt_phases (xphases.gs). The device named there turned out to be a bystander.
The cause is a Newton solve that diverges when a step spans the snap of a latch or an
inverter, and the fix is a 0.5 ns step limit (doc/notes/newton-divergence.md).
