# kaytherm datasheet

kaytherm measures the die temperature of a PMIC on IHP SG13G2. It balances 7 delta VBE of a
1:8 npn13G2 pair against VBE in a second-order incremental modulator over 64 cycles of a
1 MHz clock, reads the second integrator's residue with a 3-bit flash, and returns a 14-bit
code. Every figure below names the run that made it. They come from transistor netlists in
which the first integrator (kt_ota1 and kt_sc1) is extracted from its layout and the other
blocks are schematics with estimated wire loads.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | logic supply, and the level of every digital pin |
| VSS | supply | 0 V | ground |
| VREFQ | input | 1.09 V | reference for the residue flash and the second integrator's DAC, from a source of 1 kOhm or less |
| CLK | input | DVDD | 1 MHz conversion clock |
| EN | input | DVDD | high to run; low powers down and resets the logic |
| OFF[9:0] | input | DVDD | offset word in two's complement, -512 to 511 codes, added to every code |
| CODE[13:0] | output | DVDD | result, valid while READY is high |
| READY | output | DVDD | high while CODE holds a finished conversion |

VREFQ feeds the 306 kOhm flash ladder (3.6 uA at tt) and the sampling caps of the second
integrator, with 0.5 pF of decoupling on the die.

## Operation

EN high starts the bias at once. bias_ok rises when the bias current has passed half of its
-40 C value and AVDD is above the supply monitor's rising trip (2.74 V). It falls again when
AVDD drops below the falling trip (2.65 V), so no integration runs below the supply range.
The logic synchronises bias_ok and counts six wake cycles. In the first of
them the CMFB caps of both integrators are preset, and the last is the first conversion's
reset cycle. A conversion is one reset cycle and 64 integration cycles, and conversions
repeat every 65 cycles while EN is high. All seven comparators read the second integrator
on the edge that ends the 64th integration cycle, and the integrators are reset from the
falling edge of the cycle that follows.

READY falls while the result is computed. CODE keeps the old word for one cycle after READY
falls, the new word is written on the next edge, and READY rises one cycle after that.

A reader on any clock must sample READY and CODE on the same edge and keep CODE only if that
READY sample was high. OFFSET is read on the edge that writes CODE, so it must be held
static while EN is high.

The logic is held in reset while EN or bias_ok is low, so READY and CODE are zero then, and
both clear at once when either falls. A conversion in progress is abandoned and the wake
count starts again when bias_ok returns. The bias block stays off while DVDD is absent, so
the logic also starts clean when DVDD arrives with EN already high.

| event | clock cycles | time at 1 MHz |
|---|---|---|
| EN to the first integration cycle | set by bias_ok, 2 synchroniser and 6 wake cycles | 9.3 us (fast), 10.3 us (tt), 12.3 us (slow) (clean-clone CI run of 9038606, wakeup bench, kt_ota1 and kt_sc1 extracted) |
| one conversion | 65 | 65 us |
| end of the 64th integration cycle to READY high | 3 | 3 us |

## Code and temperature

The logic computes CODE = 16 (SS + 2 S) + 8 r - 4124 + OFFSET, with S the number of ones
in the loop's bitstream, SS the sum of its running counts and r the number of ones in the
7-bit flash thermometer. CODE saturates at 0 and 16383. The untrimmed reading is

    T = 0.026054 CODE - 163.92 C

from a fit of T = A mu + B over a .dc temperature sweep of kt_bias at tt (A = 840.4 K,
B = 2.52 K, fit residual 0.55 K peak to peak; `tools/bias_sweep.py --corner tt`, schematic).
A one-point trim at 25 C sets OFFSET to the code error at that temperature. The error model
will fix a and b from block runs; until then these figures stand.

![kt_bias sweep](img/bias_sweep_tt.png)

The plot shows VBE1, 7 delta VBE and their sum R over temperature at tt (schematic of
kt_bias, `tools/bias_sweep.py --corner tt`, drawn by `tools/plots.py`).

## Characteristics

All figures are from the run of `.ci/run` on a clean clone of commit b013510 (`signoff run
signoff/kaytherm.toml` and `signoff run signoff/kt_int1.toml`), with kt_ota1 and kt_sc1
extracted from their layout in every whole-circuit run and in the OTA1 rows, and the other
blocks as schematics, unless the row says otherwise. The flash rows come from the schematic.

| characteristic | tt | slow | fast | limit |
|---|---|---|---|---|
| untrimmed reading error at -40, 25 and 125 C (tt) | 0.001, 0.594, 0.129 C | | | 2.5 C |
| reading at the corner's own temperature | 24.406 C at 25 C | -40.625 C at -40 C | 126.121 C at 125 C | |
| AVDD current converting | 116.92 uA (95.77 at -40 C, 149.55 at 125 C) | 82.34 uA | 171.25 uA | 140 uA at tt, 25 C |
| reading shift, AVDD 3.0 to 3.6 V | 0.417 C (24.615 C at 3.0 V, 24.198 C at 3.6 V) | | | 0.5 C |
| EN to the first integration cycle | 10.30 us | 12.30 us | 9.30 us | 20 us |
| output common-mode offset of int1 / int2 after wake-up | 46.4 / 82.4 mV | 42.9 / 74.9 mV | 46.4 / 86.7 mV | |
| reference current within 1 % after EN | 1.74 us | 1.90 us | 1.54 us | 10 us |
| AVDD trip of bias_ok, rising / falling | 2.741 / 2.651 V | 2.744 / 2.648 V | 2.738 / 2.653 V | 2.6 to 2.8 V |
| supply monitor current | 0.37 uA | 0.26 uA | 0.60 uA | 1 uA |
| AVDD at bias_ok and at the first integration, 10 us ramp | 3.130 V and 3.3 V, reading shift 0 C | | | 2.6 V |
| AVDD current, EN low | 0.102 uA | 0.096 uA | 0.155 uA | 2 uA |
| DVDD current, EN low (without kt_digital's gates, which run as RTL) | 0.016 uA | 0.007 uA | 0.677 uA | reported |
| OTA1 DC gain, in the extracted kt_sc1 loop | 74.2 dB | 73.9 dB | 73.8 dB | 60 dB |
| OTA1 phase margin, in the extracted kt_sc1 loop | 96.8 deg | 96.7 deg | 97.2 deg | 55 deg |
| OTA2 phase margin | 87.7 deg | 87.9 deg | 87.5 deg | 55 deg |
| flash threshold gain, least to greatest | 0.988 to 0.998 | 0.987 to 1.019 | 0.988 to 1.009 | 0.9 to 1.1 |
| flash threshold gain at 125 C and 3.0 V (tt, ss) | 0.988 to 1.019 | 0.987 to 1.019 | | 0.9 to 1.1 |
| flash threshold error, nominal devices | 0.016 bin | 0.025 bin | 0.026 bin | 0.5 bin |
| flash threshold error, worst of 20 seeds | 0.182 bin | 0.382 bin | 0.200 bin | 0.5 bin |
| flash threshold error, worst of 20 seeds at 125 C and 3.0 V (tt, ss) | 0.230 bin | 0.212 bin | | 0.5 bin |
| comparator decision, 5 mV overdrive, nominal devices | 7.4 ns | 9.3 ns | 6.7 ns | 50 ns |
| comparator decision, 5 mV overdrive, slowest of 20 seeds | 8.5 ns | 11.0 ns | 7.4 ns | 50 ns |
| seven-comparator count less the count of U2 after the 64th integration, two conversions (schematic) | 0 | 0 | 0 | 0 |

The flash rows come from the schematic; the bench takes kt_bias's operating point at each
corner and seed (doc/notes/flash-bench.md), and 20 seeds at tt, slow and fast and at 125 C
and 3.0 V gave every figure. The slowest decision at 125 C and 3.0 V over seeds is 7.5 ns.

Since commit 3b626c1 all seven comparators read the second integrator after the 64th
integration cycle. Before it the flash read U2 one cycle early and the middle comparator read
a cleared integrator, and the CI run of 9038606 read one or two bins (8 or 16 codes) away
from the codes above at every corner and temperature (doc/notes/residue-read.md).

The slow, tt and fast corners are ss at 3.0 V and -40 C, tt at 3.3 V and 25 C, and ff at
3.6 V and 125 C, with DVDD at 1.08, 1.2 and 1.32 V. The reading steps in bins of 8 codes
(0.21 C) where the residue changes by one. The 3.0, 3.3 and 3.6 V conversions at tt read one
bin apart, falling with the supply.

![one conversion](img/conversion_tt.png)

The plot shows the differential outputs of both integrators and READY over the wake-up and
the first conversion at tt and 125 C (CI run of commit b63e42d, schematic, drawn by
`tools/plots.py`).

## Limits of validity

- At 4 uA and 125 C the sensing pair's VBE is about 0.58 V, below the 0.65 V that the kit's
  HBT model names as the lower edge of its fitted range. The readings at 125 C rest on the
  model outside that range.
- Only the flash rows (threshold error and decision time) include device mismatch. The other transistor benches run
  without mismatch seeds until the error model takes block runs per seed. With mismatch seeds, kt_bias alone already
  misses the 2.5 C accuracy limit after a one-point trim at ss, tt and ff.
- Only the first integrator is drawn. The other blocks carry the wire loads estimated in
  their schematics, and no wire resistance is extracted.
