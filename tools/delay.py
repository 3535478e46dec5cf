#!/usr/bin/env python3
"""Delay table of sg13_hv inverters on AVDD against load, for the switch drivers and latches."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LOADS_FF = (10, 30, 100, 300, 1000)
SIZES = ((1.0, 0.5), (4.0, 2.0))        # PMOS and NMOS width, um, at L = 0.45 um

DECK = """inverter delay
{header}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 1n 0.2n 0.2n 20n 40n)
xpre mid in vdd vdd sg13_hv_pmos w={wp}u l=0.45u as={ap}p ad={ap}p ps={pp}u pd={pp}u
xnre mid in 0 0 sg13_hv_nmos w={wn}u l=0.45u as={an}p ad={an}p ps={pn}u pd={pn}u
xp out mid vdd vdd sg13_hv_pmos w={wp}u l=0.45u as={ap}p ad={ap}p ps={pp}u pd={pp}u
xn out mid 0 0 sg13_hv_nmos w={wn}u l=0.45u as={an}p ad={an}p ps={pn}u pd={pn}u
cl out 0 {load}f
.control
tran 10p 42n
meas tran rise trig v(mid) val={half} fall=1 targ v(out) val={half} rise=1
meas tran fall trig v(mid) val={half} rise=1 targ v(out) val={half} fall=1
echo "delay $&rise $&fall"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/delay")
    args = parser.parse_args()

    print("corner  wp/wn(um)  load(fF)  rise(ns)  fall(ns)")
    for corner in kit.CORNERS:
        for wp, wn in SIZES:
            for load in LOADS_FF:
                deck = DECK.format(header=kit.header(corner), wp=wp, wn=wn, load=load, half=kit.CORNERS[corner]["vdd"] / 2,
                                   ap=0.34 * wp, pp=2 * wp + 0.68, an=0.34 * wn, pn=2 * wn + 0.68)
                output = kit.run(deck, Path(args.out) / f"{corner}_{wp}_{load}")
                words = [line.split() for line in output.splitlines() if line.startswith("delay ")]
                if len(words) != 1:
                    raise SystemExit(f"no delay measured at {corner}, {wp}/{wn} um, {load} fF")
                rise, fall = (1e9 * float(value) for value in words[0][1:])
                print(f"{corner:6s}  {wp:.1f}/{wn:.1f}    {load:6d}  {rise:8.2f}  {fall:8.2f}")


if __name__ == "__main__":
    main()
