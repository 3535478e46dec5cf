# kaytherm

kaytherm is an on-die temperature sensor for a PMIC on IHP SG13G2. A 1:8 pair of npn13G2
transistors gives VBE and delta VBE, a second-order switched-capacitor incremental modulator
balances 7 delta VBE against VBE for 64 clock cycles with single-bit feedback, and a 3-bit
flash reads the second integrator's residue at the end. The logic adds the residue below the
loop's count and returns a 14-bit code with a READY flag. One code is about 0.026 C, and the
datasheet's mapping turns it into degrees.

```
            VBE1,VBE8        U1            U2
 kt_bias ───────────► int1 ─────► int2 ─────┬──► middle comparator ──► v (every cycle)
 (delta VBE/R core,    ▲           ▲        └──► 6 flash comparators ─┐
  1:8 sensing pair)    │ v·R       │ v·VREFQ        ▲                 ├► 7-bit thermometer
      │ bias_ok        └─ kt_phases┘            kt_ladder (VREFQ)     │
 CLK, EN ──► kt_digital (sequencer, CoI decimator, offset) ◄──────────┘──► CODE[13:0], READY
```

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit b013510 with an
empty HOME (`signoff run` on signoff/kaytherm.toml and signoff/kt_int1.toml). In every
whole-circuit run of it, kt_ota1 and kt_sc1 are extracted from their layout (capacitance
only) and the other blocks are schematics with estimated wire loads. The flash rows come
from the schematic, with 20 mismatch seeds where the row says so.

The drawn first integrator (kt_ota1 and kt_sc1, from `tools/layout_int1.py`) passes DRC and
LVS in that run, and `signoff run signoff/kt_int1.toml` ended in SIGNOFF PASS (DRC clean, LVS
matched, both OTA1 rows met on the extracted kt_sc1). Its own offset row was not measured at
slow in that run, where the offset run at nice 10 had not finished within its 30 minutes.
A whole-circuit run started by hand shared the 8 cores for the first 35 minutes of that CI
run.

| row | limit | result | where | view |
|---|---|---|---|---|
| untrimmed reading error | 2.5 C | 0.001 C (-39.999 C read) | tt, -40 C | first integrator extracted |
| untrimmed reading error | 2.5 C | 0.594 C (24.406 C read) | tt, 25 C | first integrator extracted |
| untrimmed reading error | 2.5 C | 0.129 C (124.871 C read) | tt, 125 C | first integrator extracted |
| reading at the other corners (agreement row, model not built) | | -40.625 C at -40 C; 126.121 C at 125 C | slow; fast | first integrator extracted |
| AVDD current converting | 140 uA | 116.92 uA | tt, 25 C | first integrator extracted |
| reading shift, AVDD 3.0 to 3.6 V | 0.5 C | 0.417 C (24.615 C at 3.0 V, 24.198 C at 3.6 V) | tt | first integrator extracted |
| EN to the first integration cycle | 20 us | 9.30 to 12.30 us | fast to slow | first integrator extracted |
| reference current within 1 % after EN | 10 us | 1.90 us | slow | schematic |
| AVDD current, EN low | 2 uA | 0.155 uA | fast | first integrator extracted |
| DVDD current, EN low (reported) (without kt_digital's gates, which run as RTL) | none | 0.677 uA | fast | first integrator extracted |
| OTA1 DC gain | 60 dB | 73.8 dB | fast | in the extracted kt_sc1 loop |
| OTA1 phase margin | 55 deg | 96.7 deg | slow | in the extracted kt_sc1 loop |
| OTA2 phase margin | 55 deg | 87.5 deg | fast | schematic |
| one conversion's CPU (plan, 30 minutes) | 1800 s | 1953 to 2313 s, eight at once beside kt_int1's sign-off and a whole-circuit run started by hand (pending row conversion-cpu) | all conversions | first integrator extracted |
| AVDD trip of bias_ok, rising and falling (own) | 2.6 to 2.8 V | 2.738 to 2.744 V and 2.648 to 2.653 V | tt, slow, fast | schematic |
| supply monitor current (own) | 1 uA | 0.60 uA | fast | schematic |
| AVDD at bias_ok and at the first integration on a 10 us ramp (own) | 2.6 V | 3.130 V and 3.3 V, reading shift 0 C | tt | first integrator extracted |
| first integrator offset, chopped (own) | none | -0.0028 C (tt), -0.0033 C (fast), not measured at slow (see above) | tt, fast | extracted (kt_int1.toml) |
| flash threshold gain (own) | 0.9 to 1.1 | 0.987 to 1.019 | tt, slow, fast, and tt and ss at 125 C and 3.0 V | schematic |
| flash threshold error over 20 seeds (own) | 0.5 bin | 0.182, 0.382 and 0.200 bin | tt, slow, fast | schematic |
| flash threshold error over 20 seeds at 125 C and 3.0 V (own) | 0.5 bin | 0.230 bin (tt) and 0.212 bin (ss) | tt, ss | schematic |
| flash decision time over 20 seeds (own) | 50 ns | 11.0 ns | slow (slowest); 7.5 ns at 125 C and 3.0 V | schematic |
| phi1 and phi2 gaps (own) | 10 to 20 ns | 12.43 to 16.97 ns | fast to slow | schematic |
| seven-comparator count less the count of U2 after the last integration cycle, two conversions (own, binding) | 0 | 0 (U2 0.43 bin or more from a threshold) | tt, slow, fast | schematic |
| accuracy, resolution, agreement | model | not built; accuracy already missed by kt_bias with mismatch seeds | | |

Rows that are not met or not built yet stand in `signoff/pending`, which CI prints. The
model, the logic's signoff benches and its flow are not built yet, so the accuracy,
resolution, agreement and logic rows are open.

## Commands

One conversion at typical and 25 C, printing the code and the temperature:

    tools/install.sh && make conversion

The flash alone at typical and 25 C with nominal devices (thresholds, decision time, AVDD
current):

    tools/install.sh && make flash

The project's tests and `signoff run` on every configuration in signoff/:

    tools/install.sh && make test

`tools/install.sh` installs make, patch and the Python venv module with apt where they are
missing, and numpy, pytest and matplotlib from PyPI into build/venv. ngspice 45 with d_cosim
and OSDI, Icarus Verilog, Yosys, the IHP SG13G2 kit under PDK_ROOT and `signoff` must be on
the machine; the script stops with a message where one is missing. CI runs `.ci/run`, which
does the same with an empty HOME.

The drawn first integrator (kt_ota1 and kt_sc1) is built from its script by `make gds`,
which `make test` runs first. The GDS is never committed.

One conversion (81 us of the whole circuit, EN to READY) runs on one ngspice thread, prints
the simulated time every 5 us while it runs, and ends with the code, the temperature and its
own CPU time (cpu_s). The plan allows 30 minutes. `tools/speed_side_by_side.py --schematic`
ran the netlist and deck of commit 5daa2be and those of commit 9dd9fe9 side by side in one
batch (tt, 25 C, every block from its schematic, one thread each, about six busy cores):

| netlist and deck | PSP103 devices | code | reading | AVDD current | U1 at the last sampling instant | U2 at the last sampling instant | CPU | accepted time points per us |
|---|---|---|---|---|---|---|---|---|
| 5daa2be | 990 | 7252 | 25.032 C | 113.72 uA | -161.786 mV | -447.264 mV | 2556 s (42.6 min) | 1043 |
| 9dd9fe9 | 706 | 7252 | 25.032 C | 115.12 uA | -161.779 mV | -447.394 mV | 1244 s (20.7 min) | 876 |

The newer netlist has KLU in its deck, kt_phases with 147 devices instead of 297, comparators
with 35 devices instead of 42, and stdcell buffers only on the logic lines that drive an
analog block. CODE and READY leave the logic through d_cosim's bridges, and OFFSET enters it
through them, with no stdcell buffer. Only RUN, RST, PRE, VZ, FL and CHOP, and the inputs
CLK, EN, BIAS_OK and C1 to C7, pass through sg13g2 buffers. The earlier deck stopped at 77 us and the newer at 80 us (81 us since), because the AVDD trip
holds bias_ok longer (doc/notes/bias-ok.md). U1 and U2 at the 67 sampling
instants and the differences between the runs are in doc/notes/conversion-speed.md. The
comparator's hold-latch gates were swapped after 9dd9fe9 (commit 105933f), with the same
device count, and its input pairs went from W/L 1/8 to 1/12 in 9038606, with the same
device count; the conversions of the CI run of 9038606 read the same codes as those of
105933f at every corner and temperature. Since commit 3b626c1 all seven comparators read U2
after the 64th integration cycle (doc/notes/residue-read.md). Against the CI run of
9038606, the CI run of b013510 read 8 codes (one bin, 0.21 C) higher at tt and -40 C, at
slow, at fast and at 3.0 V, 8 codes lower at tt and 25 C and at 3.6 V, and 16 lower at tt
and 125 C.

The whole `.ci/run` took 73 minutes on 8 cores for 9038606 (535 minutes of CPU), 77 for
8143b8c (598) and 82 for b013510, whose first 35 minutes shared the cores with a
whole-circuit run started by hand, against the aim of 60; doc/notes/conversion-speed.md
(CI time) gives where the time goes.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it on the PATH. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which is where kaytherm is now.

`make signoff` (and so `make test`) starts `signoff run` on every configuration at once:
signoff/kaytherm.toml, whose whole-circuit runs are the longest chain, and the others at
low priority (nice 10) on the cores that its last runs leave idle. Each run writes its log to
build/signoff-logs/, and the logs are printed in turn once all have ended; the target fails
if any run failed.

## Contents

| folder | what it holds |
|---|---|
| spice/ | one block a file: kt_bias, kt_sc1, kt_ota1, kt_sc2, kt_ota2, kt_comp, kt_ladder, kt_phases, kt_logic, and the levels kt_int1, kt_int2, kt_flash, kaytherm |
| rtl/ | kt_digital.sv (sequencer and decimator) and kt_cosim.sv, its wrapper for d_cosim |
| benches/ | ngspice decks of the blocks (bias, OTAs, flash, offset, phases), the flash bench's driver (flash.py, which solves kt_bias first with flash_bias.sp), the residue read (residue.py, with the logic's requests from logic_levels.sv in Icarus) and the whole-circuit benches (conversion, supply, wakeup, powerdown, DVDD collapse, enable and supply modes) |
| model/ | the datasheet mapping; the error model is not built yet |
| tools/ | gm/ID and delay tables, the kt_bias temperature sweep, the first integrator's layout script (kt_ota1, kt_sc1), plots, install, the crossed corners for hand runs, the side-by-side speed run |
| tests/ | measurement, netlist and logic tests, planted faults |
| doc/ | datasheet, design review, design notes |
