#!/usr/bin/env python3
"""Wake-up of the whole circuit: EN to the first integration cycle, CMFB caps 1 V off."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import whole  # noqa: E402

STOP_US = 24
CM_TOLERANCE = 0.01     # VCM and output common modes against their settled values, volts
FLAT = 0.01             # spread of the last three samples whose mean is taken as the settled level
OFF_BY = 1.0            # initial error on every CMFB cap, volts
CYCLES = 65             # one conversion: a reset cycle and 64 integration cycles

# Each CMFB cap starts 1 V above its nominal VCMB - VCM (about -0.6 V); the outputs
# start at 0 V with every other node, so the CMFB node starts at 0.4 V.
INITIAL = "\n".join(
    f".ic v(xdut.{block}.{node})={OFF_BY - 0.6:.2f}"
    for block in ("xint1", "xint2")
    for node in ("cmfb", "xsc.crpb", "xsc.crnb"))


def phase_one_ends(time, clock, supply):
    """Times just before each falling clock edge, where the phase-one outputs have settled."""
    return measure.crossings(time, clock, supply / 2, rising=False) - 10e-9


def settled_from(times, errors, tolerance):
    """First sample time after which every error stays within tolerance."""
    outside = np.where(np.abs(errors) > tolerance)[0]
    if len(times) == 0:
        raise measure.MeasureError("no sample to judge")
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise measure.MeasureError("not settled by the last sample")
    return float(times[outside[-1] + 1])


def final_value(samples, name):
    """Settled level, which the last three samples must show."""
    if len(samples) < 4 or np.ptp(samples[-3:]) > FLAT:
        raise measure.MeasureError(f"{name} is still moving at the end of the record")
    return float(np.mean(samples[-3:]))


def first_settled_start(starts, settled, period):
    """First conversion start at or after the settling time; later starts follow every period."""
    if len(starts) == 0:
        raise measure.MeasureError("no conversion started")
    later = starts[starts >= settled]
    if len(later):
        return float(later[0])
    count = np.ceil((settled - starts[-1]) / period)
    return float(starts[-1] + count * period)


def evaluate(waves, supply):
    """Wake-up time, first conversion start, settling time and the settled common-mode offsets."""
    time = waves["time"]
    starts = measure.crossings(time, waves["v(xdut.rst)"], supply / 2, rising=False)
    edges = measure.crossings(time, waves["v(clk)"], supply / 2, rising=True)
    if len(edges) < 2:
        raise measure.MeasureError("no clock")
    period = CYCLES * float(np.median(np.diff(edges)))

    # every level is taken at the end of phase one, clear of the switching edges
    ends = phase_one_ends(time, waves["v(clk)"], supply)
    ends = ends[ends > whole.EN_RISE]
    vcm = np.interp(ends, time, waves["v(xdut.vcm)"])
    settled = settled_from(ends, vcm - final_value(vcm, "VCM"), CM_TOLERANCE)

    # The common modes settle to a small static offset from VCM, which the CMFB leaves. Only
    # the wake cycles are judged, because in a conversion the common mode follows the signal.
    wake = ends[ends < starts[0]] if len(starts) else ends
    vcm_wake = np.interp(wake, time, waves["v(xdut.vcm)"])
    offsets = []
    for plus, minus in (("u1p", "u1n"), ("u2p", "u2n")):
        common = 0.5 * (np.interp(wake, time, waves[f"v(xdut.{plus})"])
                        + np.interp(wake, time, waves[f"v(xdut.{minus})"])) - vcm_wake
        final = final_value(common, f"{plus[:2]} common mode")
        settled = max(settled, settled_from(wake, common - final, CM_TOLERANCE))
        offsets.append(final)

    start = first_settled_start(starts, settled, period)
    return (start - whole.EN_RISE, starts[0] - whole.EN_RISE, settled - whole.EN_RISE,
            offsets[0], offsets[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/wakeup"))
    args = parser.parse_args()

    deck, _, _ = whole.build(Path(args.out), STOP_US, initial=INITIAL)
    waves = whole.simulate(deck)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", whole.kit.CORNERS[whole.corner_name()]["dvdd"]))
    try:
        start, first_cycle, settled, offset1, offset2 = evaluate(waves, dvdd)
    except measure.MeasureError as error:
        sys.exit(f"wake-up failed: {error}")
    print(f"first_cycle_us = {first_cycle * 1e6:.3f}")
    print(f"settled_us = {settled * 1e6:.3f}")
    print(f"cm1_offset_mv = {offset1 * 1e3:.1f}")
    print(f"cm2_offset_mv = {offset2 * 1e3:.1f}")
    print(f"start_us = {start * 1e6:.3f}")


if __name__ == "__main__":
    main()
