# The flash bench: faults met and its cost

benches/flash.py measures the seven thresholds of kt_flash by bisection, the decision time at
5 mV past each threshold, and the AVDD current. It runs two decks: benches/flash_bias.sp solves
kt_bias with the flash at the corner and seed of the run, and benches/flash.sp takes kt_bias's
seven comparator currents, VCM and the ladder enable from that operating point as ideal
sources. benches/flash.sp runs one transient per bisection round, each from U2 at VCM, and
one transient for the decision edges.

## Faults of the earlier deck

The earlier deck had kt_bias in every transient, built its clock lists with `set`, and set
`option reltol=1e-3`.

- **Clock lists cut.** With 28 settle breakpoints per edge, the lists outgrew what `set` takes
  ("too many args"), ngspice dropped the rest of the list, and some comparators were never
  clocked again (decisions read as 400 ns). Fix: the breakpoints sit in a separate repeating
  source on an unconnected node, and each edge in the clock lists has seven points.
- **reltol 1e-3.** The deck's own setting overrode the header's 1e-4. At 1e-3 slow seed 8 found
  no operating point and tt seed 4 stopped 2.2 ns after an edge. Fix: the deck keeps 1e-4.
- **A stopped transient counted.** A round whose transient stopped short was read as if it had
  run. Fix: each transient's last time point is checked against its stop, and a run that
  stopped prints no threshold figure.
- **No operating point.** With U2 at the first level from t = 0, one round at ss and -40 C
  found no point where the rounds before it had found one. Fix: every transient starts with U2
  at VCM, moves it 60 ns in, and holds nodesets for cleared hold latches; the first edge
  comes 680 ns after U2 moves, past the preamp's recovery at ss and -40 C (about 70 ns).

## One transient with stops, tried and dropped

A deck that ran the whole search in one transient, stopping 55 ns after each edge to read the
decision and `alter` the DC value of U2's source and the clock enables, cost about as much as
the present one and failed in three ways:

- Its first base clock, a repeating PWL, ended at 502 ns. A repeating PWL repeats after its
  last point, so the edges drifted 2 ns a period, and after 40 periods the decisions were read
  before their edges.
- After an alter of a clock enable and the resume, the hold latches of comparators 2 and 3
  were low at slow with no clock edge, so the falling decisions had nothing to fall from. The
  latches fell to the state of the deck's nodesets, so the resume seems to solve the circuit
  afresh; this was not traced inside ngspice.
- tt seed 1 stopped in 'timestep too small' at a clock fall (7.5 us, at comparator 1's XA) and
  tt seed 2 right after a resume (12.3 us, at VREFQ). The same seeds ran through in the
  present deck.

## Cost

One run at slow with nominal devices and the present kt_comp (W/L 1/12 pairs), on one thread:

| deck | edges | CPU |
|---|---|---|
| one transient a round with kt_bias, 4.3 mV final bracket (the earlier deck with the fixes above) | 12 rounds | 153 s |
| one transient with stops, kt_bias in it, 4.3 mV | 28 + 15 | 144 s, 15418 time points |
| one transient with stops on kt_bias's operating point, 8.6 mV | 21 + 15 | 72.5 s with the bias run |
| one transient a round on kt_bias's operating point, 8.6 mV | 3 rounds of 7 + 15 | 91 s at slow, 66 s at fast, 72 to 79 s at tt over seeds, with 7 runs at once |
| one transient a round on kt_bias's operating point, 4.3 mV, decision edges on the line under test (the present bench) | 4 rounds of 7 + 15 | 63 to 138 s, 84 s on average, over the 105 runs of the flash rows with 7 at once |

The time points crowd the 90 ns after each edge, where the latches regenerate and settle.
kt_bias in the transient made an edge cost 1.7 times as much (3.3 s against 2.0 s at slow, from
the second and third rows; the third includes the bias run). kt_bias adds 99 PSP103 devices to
the 264 of the flash and its loads. Whether it also held the step down after the edges was not
traced. Its operating point carries what finding 28 is
about, the currents and VCM that set the tail headroom; the transient keeps each comparator's
own bias diode and tail, fed by an ideal sink of the same current. The two decks draw their
mismatch separately, so within a seed the flash's devices in the transient are not the draw
that sat beside kt_bias in the bias run; each is a legal draw.

The 105 runs of the flash rows (nominal devices and 20 seeds at tt, slow and fast, and at 125 C
and 3.0 V at tt and ss) took 147 minutes of CPU in `signoff sim signoff/kaytherm.toml flash
-j 7`, against about 199 minutes for the earlier deck in the clean-clone CI run of 105933f
(reltol 1e-3, 4.3 mV; run times there, eight runs on eight cores beside a ramp).

## When kt_bias has no operating point

kt_bias's start-up is a kick, so its off state is a DC solution too. At slow seed 16 ngspice
found no operating point for the bias deck (NaN from the first gmin step on), and in a version
of the bias deck with ramped supply sources, seed 3 landed in the off state. benches/flash.py
then runs the bias deck as a 30 us transient from zero, with the supplies ramped over 100 ns,
and takes the outputs at its end. At slow with nominal devices the transient and the operating
point agree to six digits (VCM 1.27106 V, 0.794124 uA on each line), and VCM passes 1.407 V
at 1 us on its way, so the transient does start from zero.

## A wider final bracket, tried and dropped

A final bracket of 8.6 mV (0.06 bin) saves one visit per comparator, about 12 % of a run.
It leaves the threshold known to within 4.3 mV only, so the decision edges at 5 mV either
side of the bracket's middle can be as little as 0.7 mV past the threshold. At slow, seed 3,
comparator 4 then gave no falling and no rising decision within 400 ns (threshold read as
12.8 mV). The bracket is back at 4.3 mV, where the decision edges lie 2.85 to 7.15 mV past the
threshold.
