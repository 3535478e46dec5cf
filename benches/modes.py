#!/usr/bin/env python3
"""Enable and supply mode cases of the whole circuit: does READY ever stand over a wrong CODE?"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import supply  # noqa: E402
import whole  # noqa: E402
from model import mapping  # noqa: E402

WAKE = 6                # wake cycles of the logic
CONVERSION = 65         # a reset cycle and 64 integration cycles
SETTLE_NS = 200         # CODE is read this long after READY rises
RESET_NS = 50           # READY must have fallen this soon after EN or bias_ok

# CASES
# Only the AVDD ramp runs to a READY. The others stop a few cycles after the logic has
# started again, so they show that READY stays low and that the wake count restarted, not
# that the next conversion is right. A READY sooner than WAKE + 65 cycles after the last
# release of the logic's reset, or over CODE = 0, counts as a wrong CODE.
CASES = {
    # EN low for 400 ns between a rising and a falling clock edge, during the first conversion
    "pulse": dict(
        stop_us=24,
        enable_wave="pwl(0 0 0.2u 0 0.205u {dvdd} 12.55u {dvdd} 12.555u 0 12.95u 0 12.955u {dvdd})",
        guard_us=[(12.55, 14.955)],     # EN's pulse and the bias start-up after it
        restart_after_us=12.95),
    # EN low for one cycle in the middle of the wake cycles
    "wake": dict(
        stop_us=17,
        enable_wave="pwl(0 0 0.2u 0 0.205u {dvdd} 4.55u {dvdd} 4.555u 0 5.55u 0 5.555u {dvdd})",
        guard_us=[(4.55, 7.555)],       # EN's pulse and the bias start-up after it
        restart_after_us=5.55),
    # AVDD from 0 over 10 us with EN high, on to the first READY, against a conversion at
    # the full supply run beside it. At 0.33 V/us bias_ok still rises below the top of the
    # ramp at tt (trip at 2.74 V and about 1.2 us of monitor delay). READY comes about
    # 77 us after bias_ok.
    "ramp": dict(
        stop_us=88,
        avdd_wave="pwl(0 0 10u {avdd_bench})",
        guard_us=[(0, 10)],             # the supply moves
        full_supply=True),
    # DVDD and EN held at 0 while AVDD is up and CLK runs
    "nodvdd": dict(
        stop_us=8,
        dvdd_wave="0",
        enable_wave="0",
        current_window_us=(4, 8)),
}
RAMP_US = 10


def clock_period(time, clock, supply):
    """Median period of the rising clock edges."""
    edges = measure.crossings(time, clock, supply / 2, rising=True)
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    return float(np.median(np.diff(edges)))


def released(enable, bias_ok, supply):
    """1 while EN and bias_ok are both high, which lets the logic leave reset; else 0."""
    return ((np.asarray(enable) > supply / 2) & (np.asarray(bias_ok) > supply / 2)).astype(float)


def releases(time, enable, bias_ok, supply):
    """Times at which the logic is released from reset."""
    return measure.crossings(time, released(enable, bias_ok, supply), 0.5, rising=True)


def resets(time, enable, bias_ok, supply):
    """Times at which EN or bias_ok falls, which resets the logic at once."""
    return measure.crossings(time, released(enable, bias_ok, supply), 0.5, rising=False)


def ready_over_wrong_code(time, ready, codes, enable, bias_ok, clock, supply):
    """1 when READY is high over CODE = 0, over a word that is not at logic levels, while the
    logic is held in reset, or sooner than WAKE + 65 cycles after the last release; else 0."""
    time = np.asarray(time, dtype=float)
    period = clock_period(time, clock, supply)
    starts = releases(time, enable, bias_ok, supply)
    stops = resets(time, enable, bias_ok, supply)
    checks = np.concatenate((measure.crossings(time, clock, supply / 2, rising=False),
                             measure.crossings(time, ready, supply / 2, rising=True) + SETTLE_NS * 1e-9))
    checks = np.sort(checks[checks <= time[-1]])
    if np.asarray(ready)[0] > supply / 2:
        checks = np.concatenate(([time[0]], checks))
    for at in checks:
        if measure.sample(time, ready, at) <= supply / 2:
            continue
        earlier = starts[starts <= at]
        if len(earlier) == 0 or at - earlier[-1] < (WAKE + CONVERSION) * period:
            return 1
        if np.any((stops > earlier[-1]) & (stops < at - RESET_NS * 1e-9)):
            return 1
        try:
            code = measure.decode_word([measure.sample(time, wave, at) for wave in codes], supply)
        except measure.MeasureError:
            return 1
        if code == 0:
            return 1
    return 0


def restart_cycles(time, reset, enable, bias_ok, clock, supply, after):
    """Clock cycles from the first release after a time to the integration start that follows.

    The integrators' reset request is high through the wake cycles and falls when the first
    integration cycle starts, so a logic that restarted raises it again after the release.
    """
    time = np.asarray(time, dtype=float)
    period = clock_period(time, clock, supply)
    starts = releases(time, enable, bias_ok, supply)
    starts = starts[starts >= after]
    if len(starts) == 0:
        raise measure.MeasureError("the logic was not released after the disturbance")
    rose = measure.first_crossing(time, reset, supply / 2, rising=True, after=after)
    start = measure.first_crossing(time, reset, supply / 2, rising=False, after=max(rose, starts[0]))
    return (start - starts[0]) / period


def ramp_levels(time, bias_ok, reset, supply, avdd, ramp):
    """AVDD at the first rise of bias_ok and at the first integration start, for a linear ramp."""
    ok_at = measure.first_crossing(time, bias_ok, supply / 2, rising=True)
    start = measure.first_crossing(time, reset, supply / 2, rising=False, after=ok_at)
    return avdd * min(ok_at / ramp, 1.0), avdd * min(start / ramp, 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", required=True, choices=sorted(CASES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    case = CASES[args.case]

    out = Path(args.out or f"build/modes_{args.case}")
    full = None
    if case.get("full_supply"):
        full = subprocess.Popen([sys.executable, str(Path(__file__).resolve().parent / "conversion.py"),
                                 "--out", str(out / "full_supply")],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    deck, _, avdd = whole.build(out, case["stop_us"], avdd_wave=case.get("avdd_wave"),
                                dvdd_wave=case.get("dvdd_wave"), enable_wave=case.get("enable_wave"),
                                guard_us=case.get("guard_us", ()))
    waves = whole.simulate(deck)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", whole.kit.CORNERS[whole.corner_name()]["dvdd"]))
    time = waves["time"]
    codes = [waves[f"v({net})"] for net in whole.CODE_NETS]
    common = (waves["v(en)"], waves["v(xdut.bias_ok)"], waves["v(clk)"], dvdd)
    try:
        wrong = ready_over_wrong_code(time, waves["v(ready)"], codes, *common)
        figures = {"ready_over_wrong_code": f"{wrong}"}
        if "restart_after_us" in case:
            cycles = restart_cycles(time, waves["v(xdut.rst)"], *common, after=case["restart_after_us"] * 1e-6)
            figures["restart_cycles"] = f"{cycles:.2f}"
        if "avdd_wave" in case:
            ok_level, start_level = ramp_levels(time, waves["v(xdut.bias_ok)"], waves["v(xdut.rst)"], dvdd,
                                                avdd, RAMP_US * 1e-6)
            figures["bias_ok_avdd_v"] = f"{ok_level:.3f}"
            figures["start_avdd_v"] = f"{start_level:.3f}"
        if full is not None:
            ready_at = measure.first_crossing(time, waves["v(ready)"], dvdd / 2, rising=True)
            code = measure.decode_word([measure.sample(time, wave, ready_at + SETTLE_NS * 1e-9)
                                        for wave in codes], dvdd)
            figures["code"] = f"{code}"
            figures["reading_c"] = f"{mapping.temperature(code):.3f}"
        if "current_window_us" in case:
            start, stop = (value * 1e-6 for value in case["current_window_us"])
            iavdd = -measure.mean_current(time, waves["i(vavdd)"], start, stop)
            figures["iavdd_ua"] = f"{iavdd * 1e6:.4f}"
    except measure.MeasureError as error:
        sys.exit(f"mode case {args.case} failed: {error}")
    if full is not None:
        output, errors = full.communicate()
        if full.returncode != 0:
            sys.exit(f"the full-supply conversion failed: {errors.strip()}")
        reference = supply.reading_of(output)
        figures["full_supply_reading_c"] = f"{reference:.3f}"
        figures["reading_shift_c"] = f"{float(figures['reading_c']) - reference:.3f}"
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
