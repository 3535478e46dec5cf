#!/usr/bin/env python3
"""Supply currents of the whole circuit with EN low and the clock running."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import whole  # noqa: E402

STOP_US = 8
WINDOW_US = (4, 8)      # after the supply ramp and the first clock edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/powerdown"))
    args = parser.parse_args()

    deck, _, _ = whole.build(Path(args.out), STOP_US, enable=False)
    waves = whole.simulate(deck)
    start, stop = (value * 1e-6 for value in WINDOW_US)
    try:
        iavdd = -measure.mean_current(waves["time"], waves["i(vavdd)"], start, stop)
        idvdd = -measure.mean_current(waves["time"], waves["i(vdvdd)"], start, stop)
    except measure.MeasureError as error:
        sys.exit(f"power-down failed: {error}")
    print(f"iavdd_ua = {iavdd * 1e6:.4f}")
    print(f"idvdd_ua = {idvdd * 1e6:.4f}")


if __name__ == "__main__":
    main()
