Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification
and the plan. They worked concrete cases through it by reading and by arithmetic, and ran
no circuit simulation. The table keeps each fault that held, the fix that went into the
plan or the circuits, and the run or test that covers it. A part that is not built yet is
named, and its rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - alpha = 11 assumed a silicon VBE. The kit's SiGe npn13G2 gives VBE of 0.78 to
       0.58 V at 4 uA, so R rose by 150 mV over the range and the trimmed error reached
       -3.2 C at tt.
     - high
     - alpha from a .dc sweep of kt_bias in half units from 7 to 8.5. R is flattest at
       alpha = 7 (27 mV peak to peak at tt), so Cu = 2, alpha Cu = 14 and Cint1 = 8 units.
     - ``tools/bias_sweep.py`` at tt, slow and fast (doc/notes/alpha-and-mapping.md);
       the conversion bench's reading row at tt. The model's accuracy row is not built yet.
   * - 2
     - With the corrected alpha one code of A/16128 is about 0.05 C, not finer than the
       0.05 C the specification asks for.
     - high
     - CODE = 16 (SS + 2S) + 8r - 4124 + OFFSET, one code A/32256 = 0.026 C.
     - rtl/kt_digital.sv; the known-answer conversions of ``tests/test_rtl.py``;
       ``tests/test_measure.py`` checks the mapping's step.
   * - 3
     - A short EN pulse, EN during wake-up or a slow AVDD ramp restarts the reference
       while the logic runs on, and READY rises over a wrong CODE. With DVDD absent the
       EN shifter's state is undefined.
     - high
     - EN low resets the logic asynchronously; kt_bias gives bias_ok, the wake count runs
       only while it is high, and its loss abandons the conversion. AVDD-side shifters
       settle to off without DVDD.
     - Built in kt_digital, kt_bias and kt_phases. The own benches for a short EN pulse,
       EN during wake-up, the AVDD ramp and DVDD absent are not built yet.
   * - 4
     - VREFQ = 1.2 V against R of 1.24 to 1.39 V gives up to 3.9 C of gain error, and the
       end residue leaves the flash span.
     - medium
     - VREFQ is R at 25 C, 1.09 V with alpha = 7. The first mapping folds R2/R(T) in.
     - doc/notes/alpha-and-mapping.md; the conversion bench applies 1.09 V. The model
       (R2/R from the sweep) is not built yet.
   * - 5
     - With a shared clocked tail each comparator's gain follows its own tap pair's
       common mode, so the thresholds scale by up to 0.6.
     - medium
     - kt_comp weighs U2 and the tap pair in two PMOS pairs with their own fixed tails,
       each in strong inversion with its bulk on its source.
     - Own threshold bench ``benches/flash.sp``, which ``signoff run`` prints as the stretch
       rows flash_gain, flash_gain_max and flash_decision (they gate nothing).
   * - 6
     - U2 is exactly zero after reset, so v[0] is set by offset and the bitstream departs
       from the model's.
     - medium
     - The logic holds VZ high in the first integration cycle; kt_phases forces the DAC
       selection to v = 0 there and the accumulators skip it.
     - Conversion bench; ``tests/test_rtl.py``. The model's bitstream comparison is not
       built yet.
   * - 7
     - Six flash comparators give r = 0 to 6 with a double-width middle bin.
     - medium
     - The middle comparator's decision on the last edge is the fourth thermometer bit, so
       r runs from 0 to 7.
     - ``tests/test_rtl.py`` known answers with r = 0 and r = 7.
   * - 8
     - The synchroniser was left out of the wake-up sum, and CMFB caps that start 1 V off
       need 21 cycles to settle.
     - medium
     - WAKE = 6 cycles after the synchronised bias_ok. In the first of them the CMFB nodes
       are held at VCMB and the outputs at the buffered VCM (doc/notes/preset-charge.md).
     - Wakeup row, whose bench starts every CMFB cap 1 V off.
   * - 9
     - CODE was rewritten while READY stayed high, and CODE was unknown after reset.
     - medium
     - READY falls for the update, CODE is zero while EN is low, after bias_ok is lost and
       before the first result.
     - ``tests/test_rtl.py`` reset and READY/CODE timing tests. The reset row of the logic
       is not built yet.
   * - 10
     - IS and rppd spread moves the PTAT part of VBE, which a one-point trim does not
       remove (-1.1 C at 125 C, slow).
     - medium
     - Budget line of 1.1 C; block runs at three temperatures for the model.
     - The model is not built yet.
   * - 11
     - One conversion takes far longer than planned, and the supply bench ran its two
       conversions in series.
     - medium
     - The supply bench runs two processes; every whole-circuit bench sets minutes.
     - Time of one conversion at tt on one thread in the README.
   * - 12
     - The OTA leak is Cs/(Cint A0) = 3/A0, not 1.5/A0.
     - low
     - OTA1 is designed for 70 dB.
     - ota1 bench (75 dB at tt on the schematic). The model's leak term is not built yet.
   * - 13
     - BJT shot noise on the VBE nodes was missing from the noise budget.
     - low
     - Added to the budget; the stretch resolution stays open.
     - The model is not built yet.
   * - 14
     - At 4 uA and 125 C VBE is about 0.58 V, below the 0.65 V that the HBT model names
       as its valid range.
     - low
     - Kept, and stated in the datasheet.
     - doc/datasheet.md.

Second review
-------------

The first whole-circuit netlists were read block by block, the block benches were rerun at
slow and fast with the kit's mismatch models for 20 seeds where matching matters, the
decimator was run against an independent bit-true model of the loop, and one whole
conversion was rerun at tt and 25 C. The READY and CODE handshake of those netlists (the
old CODE holds for one cycle with READY low, then the new word, then READY rises) differs
from the first plan and is now the plan. ``tests/test_rtl.py`` checks it on every edge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The whole-circuit transient stopped with "timestep too small" at tt and -40 C
       (31.5 us), tt and 25 C (72.5 us), at the fast corner (56.5 us) and in the 3.6 V
       supply run (34.5 us). A conversion cost 45 to 53 minutes of CPU against 10.
     - high
     - Numerical: a step that spans the snap of a latch or an inverter sends Newton off to
       hundreds of volts, where PSP103 returns NaN and every retry stays NaN. The
       whole-circuit deck limits the step to 0.5 ns and sets xtrtol=7
       (doc/notes/newton-divergence.md). The circuit is unchanged. The CPU time is not
       cured: four deck settings were tried on whole conversions (doc/notes/conversion-speed.md).
     - Reading row at -40, 25 and 125 C and the conversions at slow and fast in
       ``signoff run``; the CPU time of the first cut (45.1 min) and of the chopped netlist
       (70.6 min) side by side in the README. The 10-minute goal is open.
   * - 16
     - OTA1's input offset enters every cycle as 2 Vos at U1, about 3 C of reading per mV.
       Over 20 seeds sigma(Vos) was 2.35 mV, three seeds beyond the OFFSET range.
     - high
     - OTA1 is chopped: choppers at its inputs and outputs in kt_sc1, Cint1 and the CMFB
       caps outside them, the state from kt_digital in the sequence + - - + from the first
       integration cycle of every conversion.
     - Own rows offset_residual and offset_static (benches/offset.sp at -40, 25 and 125 C;
       the 20 mismatch seeds ran by hand, worst residual 0.094 C at tt and 25 C with the core
       extracted, and are not in CI yet, see ``signoff/pending``);
       ``tests/test_rtl.py`` checks the chopper sequence; the reading rows.
   * - 17
     - DVDD collapsing while EN is high left the EN shifter on, and kt_bias drew 65 uA at
       ff, 3.6 V and 125 C, 25 us after DVDD fell.
     - high
     - A DVDD-present detector in kt_bias (output DVOK) forces the EN shifter off and every
       shifter of kt_phases into its idle state. The CLK shifter idles high, and forced low
       it had held both comparator clocks high (4.28 uA from AVDD with DVDD absent).
     - Own rows dvdd_collapse (benches/dvdd_collapse.py), mode_nodvdd_current and
       phases_nodvdd_high (benches/phases.sp, which catches the forced-low CLK shifter);
       powerdown row; doc/notes/dvdd-detector.md.
   * - 18
     - With mismatch the flash thresholds at slow were 25 to 61 mV off, and one comparator
       made no decision within 400 ns at 5 mV overdrive.
     - medium
     - Every threshold within half a bin (68 mV) over the seeds. The diode-loaded preamp
       stays unless a seed misses.
     - Own rows flash_threshold_error and flash_decision (benches/flash.sp) with 20 seeds
       at every corner. The first preamp missed over the seeds (up to 0.51 bin, and no
       decision at 5 mV in several seeds at slow), so kt_comp got an rppd resistor in
       series with each diode load and larger devices; by hand its worst seed was 0.18 bin
       and its slowest decision 14.1 ns (doc/notes/comparator-offset.md).
   * - 19
     - The DVDD leakage and the masked resolution were locked as goals, which signoff cannot
       see.
     - medium
     - Both are stretch rows of the lock (powerdown_dvdd, resolution_masked).
     - powerdown_dvdd is printed by ``signoff run``; resolution_masked waits for the model.
   * - 20
     - OFFSET is read on the edge that writes CODE, so a word changed at the conversion
       boundary lands on the previous result.
     - low
     - OFFSET is static while EN is high (finding 26).
     - doc/datasheet.md. The logic bench case that changes OFFSET at the boundary is not
       built yet.
   * - 21
     - The OTA benches biased each OTA from an ideal source and held VCM at 1.3 V.
     - low
     - Both OTA benches take IBIAS and VCM from kt_bias.
     - ota1_gain, ota1_phase_margin and ota2_phase_margin rows (benches/ota1.sp,
       benches/ota2.sp); the kt_int1 rows on the extracted OTA.
   * - 22
     - kt_bias's mirrors are not cascoded, an estimated -0.23 C reading shift from 3.0 to
       3.6 V.
     - low
     - Measured by the supply row, cascoded if it misses.
     - supply_shift row: 0 C in the CI run of a30dba3 (both supplies gave the same code).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A preamp gain of 3 needs MOhm loads, which slow the decision far past 50 ns or cost
       110 to 140 uA.
     - high
     - Dropped; the thresholds are held within half a bin over the seeds instead.
     - Own rows flash_threshold_error and flash_decision.
   * - 24
     - Toggling the chopper once a cycle leaves 1/64 of the offset, and a swap on the edge
       that opens P2 can land while the sampling caps are still connected.
     - medium
     - The sequence + - - +, latched in kt_phases while phi1 is high.
     - Own rows offset_residual and offset_static; ``tests/test_rtl.py`` chopper sequence.
   * - 25
     - DVDD arriving with EN already high never clears kt_digital, so READY can stand over
       a random CODE.
     - high
     - kt_digital is held in reset asynchronously while EN or bias_ok is low, and kt_bias
       is held off until DVDD is present.
     - ``tests/test_rtl.py`` reset test that starts with every flop unknown and EN high
       (it finds 71 unknown output bits on the logic without the fix); own rows
       mode_nodvdd_ready and mode_nodvdd_current.
   * - 26
     - A reader with a two-flop synchroniser on READY can still read a torn word.
     - medium
     - The reader's rule: sample READY and CODE on the same edge and keep CODE only if
       READY was high. OFFSET is static while EN is high.
     - doc/datasheet.md; the READY/CODE timing test of ``tests/test_rtl.py``.

Third review
------------

The netlists after the chopper, the DVDD-present detector and the drawn first integrator
were read block by block. The flash and the bias were rerun at 125 C and 3.0 V and on a
rising AVDD with the real bias and common mode, kt_int1's sign-off was rerun, the extracted
kt_sc1 was read net by net, and the whole-circuit deck was profiled at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - One conversion costs 2791 to 3763 s of CPU and CI 92 minutes. Device evaluation is
       78 % of the time and scales with the 990 PSP103 devices (flash 295, kt_phases 297,
       stdcell buffers 164), and deck settings alone cannot reach the goal.
     - high
     - KLU in the whole-circuit deck, stdcell buffers only on the lines that drive an
       analog block, kt_phases and kt_comp with fewer devices and fewer gate stages.
     - ``tools/speed_side_by_side.py``, one batch against 5daa2be at tt and 25 C
       (doc/notes/conversion-speed.md), and the conversion bench's cpu_s in CI.
   * - 28
     - At 125 C and 3.0 V, with the comparator currents from kt_bias and U2's common mode
       at VCM, the tail of each U2 pair is in triode and the flash gain reaches 1.08 at tt
       and 1.13 at ss. The flash bench used ideal sources and a fixed common mode.
     - high
     - Headroom for the U2 pair at 3.0 V and VCM's highest level: tails of 12 um / 2 um
       at gm/ID 12. Input pairs of W/L 1/8 first, which lost their linear range at ss and
       -40 C with mismatch; they are W/L 1/12 (doc/notes/comparator-headroom.md, Linear
       range). The flash bench takes the comparator currents, VCM and the ladder enable
       from kt_bias's operating point at the run's corner and seed
       (``benches/flash_bias.sp``) and feeds the transient from them
       (doc/notes/flash-bench.md).
     - Own rows flash_gain, flash_gain_max, flash_threshold_error and flash_decision, and
       their copies flash_gain_hot, flash_gain_max_hot, flash_threshold_error_hot and
       flash_decision_hot at tt and ss, 125 C and 3.0 V, with 20 seeds; tt_hot_low and
       ss_hot_low in ``tools/crossings.toml``.
   * - 29
     - On a rising AVDD with EN high, bias_ok rises at 0.88 to 1.57 V and the first
       integration starts at 1.60 V at tt, so the first READY stands over a code taken
       below the supply range.
     - high
     - bias_ok also needs AVDD above a level with hysteresis, tripping between 2.6 and
       2.8 V at every corner, through a monitor that draws under 1 uA.
     - Own rows bias_ok_trip_rise, bias_ok_trip_fall and bias_ok_monitor_current at
       every corner; own rows mode_ramp_bias_ok, mode_ramp_start, mode_ramp_ready and
       mode_ramp_shift at tt.
   * - 30
     - kt_sc1's 48 dummy caps have their plates tied to each other only, 461 fF of floating
       metal coupled into the summing nodes, right plates and outputs.
     - medium
     - Dummy plates tied to VSS.
     - kt_int1 LVS and extraction (``signoff run signoff/kt_int1.toml``).
   * - 31
     - kt_sc1's switches are placed in netlist order by a column search with channel
       tracks: both halves' switches sit under one half, each transmission gate's devices
       are about 100 um apart, and the chopper runs sump, sumn, sump, sumn.
     - medium
     - An explicit placement list: each half under its own array and mirrored, each
       gate's NMOS and PMOS side by side, the chopper in common-centroid order. Each net's
       metal 2 level is given in a table beside the slot lists, with no search.
     - kt_int1 DRC and LVS; the extracted node capacitances in doc/notes/sc1-layout.md.
   * - 32
     - Bottom-plate lines run under other groups' units, with 15 to 42 fF between the
       halves' plates and outputs, and α moves by about -0.1 %.
     - medium
     - Bottom-plate lines between the unit columns, with VSS between laa, lab, lua and
       lub, between OTAOP and OTAON, and between VCM and VCMB.
     - The extracted couplings and parasitic per unit before and after in
       doc/notes/sc1-layout.md; the conversion on the extracted core in CI.
   * - 33
     - kt_int1's gain and phase-margin rows build their own loop and never simulate the
       extracted kt_sc1.
     - medium
     - The rows use a loop built from the extracted kt_sc1 (clocks held in phase two,
       chopper straight, broken at OTAP and OTAN), biased from kt_bias, at every corner.
       The offset row runs at every corner.
     - kt_int1 rows int1_ota_gain, int1_ota_phase_margin and int1_offset_residual.
   * - 34
     - OTA1's matching stops at one-dimensional common centroid, with no end dummies,
       unequal well distances and one substrate strip.
     - low
     - End dummies, interleaved current sources, equal well distances and a
       substrate-tap ring.
     - kt_int1 DRC and LVS.
   * - 35
     - Rows of the pending list give a wrong reason (offset-seeds), leave out the views
       and seeds behind their figures (crossings) or give one corner only
       (bias-ok-low-avdd).
     - low
     - Each row says what was and was not run.
     - ``signoff/pending``, read row by row.
   * - 36
     - The flash strobed in I63 on U2 as I62 left it, and comparator 4 decided on a
       cleared int2.
     - high
     - FL for the cycle after I63, whose reset waits for its falling edge.
     - Row residue_count (benches/residue.py).
