#!/usr/bin/env python3
"""AVDD current of the whole circuit after DVDD collapses while EN is high and a conversion runs."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import whole  # noqa: E402

COLLAPSE_US = (15, 16)      # DVDD falls to 0, inside the first conversion
CONVERTING_US = (12, 14)    # reference window before the collapse
AFTER_US = 20               # the current is taken this long after DVDD has gone
WINDOW_US = 2
GUARD_AFTER_US = 3          # step held short this long after DVDD has gone
STOP_US = COLLAPSE_US[1] + AFTER_US + WINDOW_US / 2

# EN stays driven high through the collapse, the harder case for the AVDD-side shifters.
DVDD_WAVE = "pwl(0 0 100n {{dvdd}} {0}u {{dvdd}} {1}u 0)".format(*COLLAPSE_US)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/dvdd_collapse"))
    args = parser.parse_args()

    deck, _, _ = whole.build(Path(args.out), STOP_US, dvdd_wave=DVDD_WAVE,
                             guard_us=[(COLLAPSE_US[0], COLLAPSE_US[1] + GUARD_AFTER_US)])
    waves = whole.simulate(deck)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", whole.kit.CORNERS[whole.corner_name()]["dvdd"]))
    time = waves["time"]
    after = COLLAPSE_US[1] + AFTER_US
    try:
        started = measure.first_crossing(time, waves["v(xdut.rst)"], dvdd / 2, rising=False)
        if started * 1e6 > COLLAPSE_US[0]:
            raise measure.MeasureError("no conversion had started when DVDD fell")
        before = -measure.mean_current(time, waves["i(vavdd)"], *(t * 1e-6 for t in CONVERTING_US))
        iavdd = -measure.mean_current(time, waves["i(vavdd)"], (after - WINDOW_US / 2) * 1e-6,
                                      (after + WINDOW_US / 2) * 1e-6)
    except measure.MeasureError as error:
        sys.exit(f"DVDD collapse failed: {error}")
    print(f"converting_ua = {before * 1e6:.2f}")
    print(f"iavdd_ua = {iavdd * 1e6:.4f}")


if __name__ == "__main__":
    main()
