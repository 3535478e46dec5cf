#!/usr/bin/env python3
"""Temperature sweep of kt_bias: VBE, delta VBE, R for each alpha, the mapping constant A."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

DECK = """kt_bias temperature sweep
{header}
.include {root}/spice/kt_bias.sp
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
ven en 0 {{dvdd}}
.subckt load AVDD PIN
xm PIN PIN AVDD AVDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends load
xl1 avdd o1 load
xl2 avdd o2 load
xlc1 avdd c1 load
xlc2 avdd c2 load
xlc3 avdd c3 load
xlc4 avdd c4 load
xlc5 avdd c5 load
xlc6 avdd c6 load
xlc7 avdd c7 load
vq vrefq 0 1.09
xb avdd dvdd 0 en vbe1 vbe8 vcm o1 o2 c1 c2 c3 c4 c5 c6 c7 enh ok dvok vrefq kt_bias
.nodeset v(xb.vgp)={{vdd-1.1}} v(xb.su)=0
.control
dc temp -40 125 5
wrdata sweep.txt v(vbe1) v(vbe8) v(vcm)
.endc
.end
"""

ALPHAS = (7.0, 7.5, 8.0, 8.5)
ALPHA = 7.0            # flattest R over the range
CYCLES = 64
CODE_PER_MU = 16 * CYCLES * (CYCLES - 1) // 2   # 32256
CODE_AT_ZERO = -4096


def decimated_mu(mu, rho):
    """mu as the decimator sees it when R2/R = rho is taken as 1 (S is about 63 mu)."""
    return mu * (1 + (1 - rho) / 16)


def fit_mapping(kelvin, mu):
    """Least-squares T = A mu + B over the sweep."""
    slope, offset = np.polyfit(mu, kelvin, 1)
    return slope, offset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/bias_sweep")
    args = parser.parse_args()

    folder = Path(args.out) / args.corner
    deck = DECK.format(header=kit.header(args.corner), root=kit.ROOT)
    kit.run(deck, folder)
    data = np.loadtxt(folder / "sweep.txt")
    celsius = data[:, 0]
    vbe1, vbe8, vcm = data[:, 1], data[:, 3], data[:, 5]
    dvbe = vbe1 - vbe8
    kelvin = celsius + 273.15

    print(f"corner {args.corner}")
    print(" T(C)   VBE1(V)  dVBE(mV)  VCM(V)")
    for t in (-40, 25, 125):
        k = int(np.argmin(abs(celsius - t)))
        print(f"{celsius[k]:5.0f}  {vbe1[k]:.4f}  {1e3 * dvbe[k]:7.2f}  {vcm[k]:.3f}")

    print("alpha  R(-40)  R(25)  R(125)  R p-p(mV)  A(K)    B(K)   fit residual p-p(K)")
    for alpha in ALPHAS:
        r = vbe1 + alpha * dvbe
        mu = alpha * dvbe / r
        slope, offset = fit_mapping(kelvin, mu)
        residual = kelvin - (slope * mu + offset)
        at = [r[int(np.argmin(abs(celsius - t)))] for t in (-40, 25, 125)]
        print(f"{alpha:4.1f}  {at[0]:.4f}  {at[1]:.4f}  {at[2]:.4f}  {1e3 * np.ptp(r):7.1f}  "
              f"{slope:6.1f}  {offset:6.1f}  {np.ptp(residual):6.2f}")

    # MAPPING AT THE CHOSEN ALPHA
    r = vbe1 + ALPHA * dvbe
    vrefq = float(np.interp(25.0, celsius, r))
    mu = decimated_mu(ALPHA * dvbe / r, vrefq / r)
    slope, offset = fit_mapping(kelvin, mu)
    residual = kelvin - (slope * mu + offset)
    gain = slope / CODE_PER_MU
    intercept = slope * -CODE_AT_ZERO / CODE_PER_MU + offset - 273.15
    print(f"alpha {ALPHA}, VREFQ = R(25 C) = {vrefq:.4f} V")
    print(f"A = {slope:.1f} K, B = {offset:.2f} K, residual p-p {np.ptp(residual):.2f} K (R2/R included)")
    print(f"T = {gain:.6f} * CODE + {intercept:.3f} C")


if __name__ == "__main__":
    main()
