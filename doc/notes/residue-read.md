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
