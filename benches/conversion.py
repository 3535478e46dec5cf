#!/usr/bin/env python3
"""One conversion of the whole circuit from EN through READY."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import whole  # noqa: E402
from model import mapping  # noqa: E402

STOP_US = 81          # READY rises at 76.5 to 79.5 us, fast to slow (CI run of 105933f); the AVDD trip holds bias_ok longer at slow
SETTLE_NS = 200      # CODE is read this long after READY rises


def evaluate(waves, supply, avdd_level):
    """Code, READY time and mean AVDD current of the first conversion."""
    time = waves["time"]
    ready_at = measure.first_crossing(time, waves["v(ready)"], supply / 2, rising=True)
    levels = [measure.sample(time, waves[f"v({net})"], ready_at + SETTLE_NS * 1e-9) for net in whole.CODE_NETS]
    code = measure.decode_word(levels, supply)

    # R, then I0 to I63: 65 cycles ending on the edge that strobes the flash
    start = measure.first_crossing(time, waves["v(xdut.rst)"], supply / 2, rising=False) - 1e-6
    iavdd = -measure.mean_current(time, waves["i(vavdd)"], start, start + 65e-6)
    return code, ready_at, iavdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/conversion"))
    parser.add_argument("--avdd", type=float, help="AVDD in volts instead of the corner's")
    parser.add_argument("--offset", type=int, default=0, help="OFFSET word, -512 to 511")
    args = parser.parse_args()

    deck, temp, avdd = whole.build(Path(args.out), STOP_US, avdd=args.avdd, offset=args.offset & 0x3FF)
    waves = whole.simulate(deck)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", whole.kit.CORNERS[whole.corner_name()]["dvdd"]))
    try:
        code, ready_at, iavdd = evaluate(waves, dvdd, avdd)
    except measure.MeasureError as error:
        print("ready = 0")
        sys.exit(f"conversion failed: {error}")

    try:
        cost = whole.run_cost((deck.parent / "ngspice.log").read_text())
    except ValueError as error:
        sys.exit(f"conversion ran but its cost is unknown: {error}")

    reading = mapping.temperature(code)
    print("ready = 1")
    print(f"ready_us = {ready_at * 1e6:.3f}")
    print(f"code = {code}")
    print(f"reading_c = {reading:.3f}")
    print(f"reading_error_c = {abs(reading - temp):.3f}")
    print(f"iavdd_ua = {iavdd * 1e6:.2f}")
    print(f"cpu_s = {cost['cpu_s']:.0f}")
    print(f"points_per_us = {cost['points'] / STOP_US:.0f}")
    print(f"rejected_points = {cost['rejected']:.0f}")


if __name__ == "__main__":
    main()
