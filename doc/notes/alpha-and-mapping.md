# Choice of alpha, VREFQ and the first mapping

We swept kt_bias over temperature with a .dc analysis (`python3 tools/bias_sweep.py --corner CORNER`,
schematic, 5 K steps from -40 to 125 C, each output loaded by a PMOS diode). The sensing pair
runs at about 4 uA at 25 C. Every npn13G2 in kt_bias runs with selft=0, as in every bench
(doc/notes/hbt-self-heating.md).

| corner | VBE1 at -40 / 25 / 125 C (V) | delta VBE (mV) | VCM (V) |
|---|---|---|---|
| tt | 0.782 / 0.707 / 0.585 | 42.4 / 54.8 / 74.4 | 1.33 / 1.40 / 1.52 |

R = VBE1 + alpha delta VBE for each allowed alpha, tt:

| alpha | R at -40 / 25 / 125 C (V) | R peak to peak (mV) | A (K) | linear-fit residual (K p-p) |
|---|---|---|---|---|
| 7.0 | 1.079 / 1.091 / 1.106 | 27 | 843 | 0.52 |
| 7.5 | 1.100 / 1.118 / 1.143 | 43 | 829 | 0.11 |
| 8.0 | 1.121 / 1.146 / 1.180 | 59 | 818 | 0.64 |
| 8.5 | 1.142 / 1.173 / 1.218 | 75 | 809 | 1.14 |

R is flattest at alpha = 7 at all three corners (27 mV tt, 30 mV slow, 25 mV fast), so we
take alpha = 7: Cu = 2 units and alpha Cu = 14 units of 0.125 pF per half, Cint1 = 8 units.
The flatter R keeps R2/R within 1.3 % of one over the range, which matters more to the
residue and the DAC than the 0.4 K of extra bow in mu, and the bow is taken up by the
mapping fit.

VREFQ is R at 25 C at tt, 1.0907 V, so the benches apply 1.09 V.

## First mapping

The decimator takes R2/R as one, so the code follows mu (1 + (1 - R2/R)/16), since S is
about 63 mu. Fitting T = A mu + B to that over the tt sweep gives

- A = 840.4 K, B = 2.52 K, fit residual 0.55 K peak to peak
- T = 0.026054 CODE - 163.92 C, with CODE = 32256 mu - 4096

The slow and fast sweeps give A = 848.5 and 835.6 K. Read through the tt mapping, their ideal
codes at 25 C give 23.7 C (slow) and 25.5 C (fast), and that offset is what the OFFSET word
trims. These numbers are in model/mapping.py until the model
fixes a and b from the block runs.
