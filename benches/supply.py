#!/usr/bin/env python3
"""Reading at 3.0 V and 3.6 V AVDD, two conversions run as two processes."""
import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = (3.0, 3.6)


def reading_of(output):
    """The reading_c figure of one conversion's output; ValueError when absent."""
    found = re.findall(r"^reading_c = (\S+)$", output, re.M)
    if len(found) != 1:
        raise ValueError("the conversion printed no single reading_c")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply"))
    script = Path(__file__).resolve().parent / "conversion.py"
    runs = []
    for avdd in SUPPLIES:
        out = folder / f"avdd_{avdd:.1f}"
        runs.append(subprocess.Popen([sys.executable, str(script), "--avdd", str(avdd), "--out", str(out)],
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    readings = []
    for avdd, run in zip(SUPPLIES, runs):
        output, errors = run.communicate()
        if run.returncode != 0:
            sys.exit(f"conversion at {avdd} V failed: {errors.strip()}")
        readings.append(reading_of(output))

    low, high = readings
    print(f"reading_3v0_c = {low:.3f}")
    print(f"reading_3v6_c = {high:.3f}")
    print(f"shift_c = {abs(high - low):.3f}")


if __name__ == "__main__":
    main()
