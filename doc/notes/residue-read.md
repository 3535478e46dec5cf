# The residue read at the end of a conversion

CODE = 16 (SS + 2 S) + 8 r - 4124 counts the loop bit of I63 in S, so r must come from U2
after the 64th integration. All seven comparators must therefore decide on the rising edge
that ends I63, before int2 is reset.

## Fault

- kt_digital raised FL for I63 (`cycle == 62`). kt_phases latches FL until ph2d falls after
  the edge, so CKF fired in phase one of I63, on U2 as I62 had left it.
- The reset request rose on the edge that ends I63. RSTH follows RST through one shifter
  and one driver, and P1 and CKM wait for ph2d to fall, so int2 was cleared before
  comparator 4 decided, and its share of r was its own offset.

The logic's testbenches did not see it, because their analog model handed the flash bits
over in the cycle after FL, which is what the logic expected but not what kt_phases does.
The conversion bench judges a reading within 2.5 C, which hides a bin of 0.21 C.

## Fix

- FL is raised for the cycle that follows I63, so CKF fires with CKM on the edge that ends
  I63.
- The reset after a conversion waits for that cycle's falling edge. rst is the AND of the
  whole-cycle request and a flip-flop on the falling edge that is set while a cycle
  integrates. The two change on opposite edges, so rst cannot glitch. The wake reset, the
  CMFB preset and the release of the reset at the start of I0 are unchanged.
- The integrators of every conversion after the first are now reset for half a cycle.
  The comparators have about 480 ns to decide, against 11.0 ns at slow with 5 mV of
  overdrive (flash_decision, slowest of 20 seeds, CI run of 9038606, schematic).

## Runs

benches/residue.py (schematic, nominal devices, one `signoff sim` run each at tt, slow and
fast, about 220 s of CPU each) holds U1, takes the logic's requests from an Icarus run of
kt_digital and compares the count of the seven comparator outputs at the read cycle's
falling edge, where kt_digital samples them, with the count that U2 gives just before the
edge that ends the last integration cycle.

| | conversion 1 (U1 +320 mV) | conversion 2 (U1 -220 mV) |
|---|---|---|
| before the fix: U2 after the last cycle, count, due | 96.7 mV, 4, 4 | -439.6 mV, 1, 0 |
| after the fix: U2 after the last cycle, count, due | -63.2 mV, 3, 3 | -329.7 mV, 1, 1 |

The figures were the same to 0.1 mV at all three corners. Before the fix the bench keeps
four integration cycles a conversion (FL made I63 differ from I62), after it three. The
first conversion passed before the fix only because comparator 4 happened to decide high on
the cleared int2. After the fix U2 held to within 0.1 mV through the first half of the read
cycle and was under 1 uV after the half-cycle reset at tt.

Two whole-circuit runs by hand, every block from its schematic, with the comparator
outputs, CKF and RSTH saved besides the conversion bench's nodes (commit 3b626c1):

- tt, 25 C, one conversion: CKF rose 17 ns after the edge that ends I63 and RSTH 1.7 ns
  after that cycle's falling edge. U2 after I63 was -22.9 mV (207.4 mV a cycle earlier),
  r was 3 where U2 gives 3, and CODE 7244 (24.823 C) matched the formula on the sampled
  bits. In a later side-by-side pair at tt and 25 C, b013510 read 7244 again and the
  netlist and logic of 5d71f48 read 7252 (doc/notes/conversion-speed.md, CI time).
- slow, -40 C, two conversions: both read 4740 (-40.416 C) with the same bitstream, r = 2
  where U2 gives 2, and U2 after I63 at -181.6 and -181.3 mV. After the half-cycle reset
  U1 was -0.008 mV and U2 under 1 uV, against 0.028 mV and under 1 uV at the start of the
  first conversion's I0, after the wake reset.
