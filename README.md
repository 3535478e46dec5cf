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

@RESULTS@

Rows that are not met or not built yet stand in `signoff/pending`, which CI prints. The
model, the drawn first integrator, the logic's signoff benches and its flow are not built
yet, so the accuracy, resolution, agreement, extracted OTA and logic rows are open.

## Commands

One conversion at typical and 25 C, printing the code and the temperature:

    tools/install.sh && make conversion

The project's tests and `signoff run` on every configuration in signoff/:

    tools/install.sh && make test

`tools/install.sh` installs make, patch and the Python venv module with apt where they are
missing, and numpy, pytest and matplotlib from PyPI into build/venv. ngspice 45 with d_cosim
and OSDI, Icarus Verilog, Yosys, the IHP SG13G2 kit under PDK_ROOT and `signoff` must be on
the machine; the script stops with a message where one is missing. CI runs `.ci/run`, which
does the same with an empty HOME.

@TIMES@

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it on the PATH. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which is where kaytherm is now.

## Contents

| folder | what it holds |
|---|---|
| spice/ | one block a file: kt_bias, kt_sc1, kt_ota1, kt_sc2, kt_ota2, kt_comp, kt_ladder, kt_phases, kt_logic, and the levels kt_int1, kt_int2, kt_flash, kaytherm |
| rtl/ | kt_digital.sv (sequencer and decimator) and kt_cosim.sv, its wrapper for d_cosim |
| benches/ | ngspice decks and the whole-circuit benches (conversion, supply, wakeup, powerdown) |
| model/ | the datasheet mapping; the error model is not built yet |
| tools/ | gm/ID and delay tables, the kt_bias temperature sweep, plots, install |
| tests/ | measurement, netlist and logic tests, planted faults |
| doc/ | datasheet, design review, design notes |
