#!/usr/bin/env python3
"""Datasheet plots: the bias sweep and one conversion's integrator outputs."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import whole  # noqa: E402

ALPHA = 7.0


def bias_plot(sweep, out):
    data = np.loadtxt(sweep)
    celsius, vbe1, vbe8 = data[:, 0], data[:, 1], data[:, 3]
    r = vbe1 + ALPHA * (vbe1 - vbe8)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(celsius, vbe1, label="VBE1")
    axis.plot(celsius, ALPHA * (vbe1 - vbe8), label="7 delta VBE")
    axis.plot(celsius, r, label="R = VBE1 + 7 delta VBE")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def conversion_plot(wave, out):
    data = np.loadtxt(wave)
    time = data[:, 0] * 1e6
    column = {name: data[:, 2 * k + 1] for k, name in enumerate(whole.SAVES)}
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(time, column["v(xdut.u1p)"] - column["v(xdut.u1n)"], label="U1", linewidth=0.8)
    axis.plot(time, column["v(xdut.u2p)"] - column["v(xdut.u2n)"], label="U2", linewidth=0.8)
    axis.plot(time, column["v(ready)"], label="READY", linewidth=0.8)
    axis.set_xlabel("time from supply ramp (us)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="build/bias_sweep/tt/sweep.txt")
    parser.add_argument("--wave", default="build/conversion/wave.txt")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    bias_plot(args.sweep, Path(args.out) / "bias_sweep_tt.png")
    conversion_plot(args.wave, Path(args.out) / "conversion_tt.png")


if __name__ == "__main__":
    main()
