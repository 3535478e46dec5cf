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
repeat every 65 cycles while EN is high.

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
| EN to the first integration cycle | set by bias_ok, 2 synchroniser and 6 wake cycles | 10.3 us at every corner (clean-clone CI run of a30dba3, wakeup bench, schematic) |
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

All figures are from the run of `.ci/run` on a clean clone of commit d3e309f (`signoff run
signoff/kaytherm.toml`), with the first integrator extracted and the other blocks as
schematics, unless the row says otherwise.

| characteristic | tt | slow | fast | limit |
|---|---|---|---|---|
| untrimmed reading error at -40, 25 and 125 C (tt) | 0.209, 0.032, 0.496 C | | | 2.5 C |
| reading at the corner's own temperature | 25.032 C at 25 C | -40.416 C at -40 C | 126.330 C at 125 C | |
| AVDD current converting | 114.46 uA (93.38 at -40 C, 146.90 at 125 C) | 80.46 uA | 167.91 uA | 140 uA at tt, 25 C |
| reading shift, AVDD 3.0 to 3.6 V | 0 C (one code at both) | | | 0.5 C |
| EN to the first conversion, settled | 8.30 us | 8.30 us | 8.30 us | 20 us |
| output common-mode offset of int1 / int2 after wake-up | 38 / 69 mV | 40 / 64 mV | 28 / 69 mV | |
| reference current within 1 % after EN | 1.72 us | 1.86 us | 1.52 us | 10 us |
| AVDD trip of bias_ok, rising / falling (bias bench at 8e611f9, schematic) | 2.741 / 2.651 V | 2.744 / 2.648 V | 2.738 / 2.653 V | 2.6 to 2.8 V |
| supply monitor current (bias bench at 8e611f9, schematic) | 0.37 uA | 0.26 uA | 0.60 uA | 1 uA |
| AVDD current, EN low | 0.043 uA | 0.036 uA | 0.102 uA | 2 uA |
| DVDD current, EN low | 0.019 uA | 0.007 uA | 1.47 uA | reported |
| OTA1 DC gain, extracted | 74.7 dB | 73.9 dB | 75.7 dB | 60 dB |
| OTA1 phase margin, extracted | 91.4 deg | 91.3 deg | 91.4 deg | 55 deg |
| OTA2 phase margin | 87.7 deg | 87.9 deg | 87.5 deg | 55 deg |
| flash threshold gain, least to greatest | 0.988 to 0.998 | 0.987 to 0.998 | 0.988 to 0.998 | 0.9 to 1.1 |
| flash threshold error, worst of 20 seeds | 0.18 bin | 0.18 bin (by hand) | 0.15 bin (by hand) | 0.5 bin |
| comparator decision, 5 mV overdrive | 8.7 ns | 7.1 ns | 13.4 ns | 50 ns |

The slow, tt and fast corners are ss at 3.0 V and -40 C, tt at 3.3 V and 25 C, and ff at
3.6 V and 125 C, with DVDD at 1.08, 1.2 and 1.32 V. The reading steps in bins of 8 codes
(0.21 C) where the residue changes by one, so the 3.0 and 3.6 V conversions gave one code
while the 3.3 V conversion read one bin higher.

![one conversion](img/conversion_tt.png)

The plot shows the differential outputs of both integrators and READY over the wake-up and
the first conversion at tt and 125 C (CI run of commit b63e42d, schematic, drawn by
`tools/plots.py`).

## Limits of validity

- At 4 uA and 125 C the sensing pair's VBE is about 0.58 V, below the 0.65 V that the kit's
  HBT model names as the lower edge of its fitted range. The readings at 125 C rest on the
  model outside that range.
- Only the flash threshold error includes device mismatch. The other transistor benches run
  without mismatch seeds until the error model takes block runs per seed.
- Only the first integrator is drawn. The other blocks carry the wire loads estimated in
  their schematics, and no wire resistance is extracted.
