import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import modes  # noqa: E402

SUPPLY = 1.2
STEP = 10e-9
TIME = np.arange(0, 100e-6 + STEP / 2, STEP)


def clock():
    phase = np.mod(TIME - 0.5e-6, 1e-6)
    return np.where((TIME >= 0.5e-6) & (phase < 0.5e-6), SUPPLY, 0.0)


def level(*edges):
    """Logic wave that starts low and toggles at each edge."""
    wave = np.zeros_like(TIME)
    for edge in edges:
        wave = np.where(TIME >= edge, SUPPLY - wave, wave)
    return wave


def word(code, since=0.0):
    """CODE bits that hold a word from a time on and are zero before it."""
    return [np.where(TIME >= since, SUPPLY * ((code >> bit) & 1), 0.0) for bit in range(14)]


def judge(ready, codes, enable=None, bias_ok=None):
    enable = level(0.2e-6) if enable is None else enable
    bias_ok = level(0.4e-6) if bias_ok is None else bias_ok
    return modes.ready_over_wrong_code(TIME, ready, codes, enable, bias_ok, clock(), SUPPLY)


# READY OVER A WRONG CODE

def test_clean_conversion_passes():
    assert judge(level(83.5e-6), word(5000, 82.5e-6)) == 0


def test_ready_never_high_passes():
    assert judge(level(), word(0)) == 0


def test_ready_over_zero_fails():
    assert judge(level(83.5e-6), word(0)) == 1


def test_early_ready_fails():
    assert judge(level(20.5e-6), word(5000, 19.5e-6)) == 1


def test_ready_counted_from_the_last_release():
    enable = level(0.2e-6, 12.55e-6, 12.95e-6)
    bias_ok = level(0.4e-6, 12.6e-6, 13.3e-6)
    assert judge(level(83.5e-6), word(5000, 82.5e-6), enable, bias_ok) == 1


def test_ready_left_high_after_enable_falls_fails():
    enable = level(0.2e-6, 90.2e-6)
    assert judge(level(83.5e-6), word(5000, 82.5e-6), enable) == 1


def test_ready_cleared_with_enable_passes():
    enable = level(0.2e-6, 90.2e-6)
    assert judge(level(83.5e-6, 90.22e-6), word(5000, 82.5e-6), enable) == 0


def test_ready_over_a_bit_between_rails_fails():
    codes = word(5000, 82.5e-6)
    codes[4] = np.full_like(TIME, 0.6)
    assert judge(level(83.5e-6), codes) == 1


def test_ready_high_from_the_start_fails():
    assert judge(level(0.0), word(5000)) == 1


def test_no_clock_fails():
    with pytest.raises(measure.MeasureError):
        modes.ready_over_wrong_code(TIME, level(), word(0), level(0.2e-6), level(0.4e-6),
                                    np.zeros_like(TIME), SUPPLY)


def test_garbled_ready_fails():
    ready = level()
    ready[500] = np.nan
    with pytest.raises(measure.MeasureError):
        judge(ready, word(0))


# WAKE RESTART

def test_restart_cycles_known_answer():
    enable = level(0.2e-6, 12.55e-6, 12.95e-6)
    bias_ok = level(0.4e-6, 12.6e-6, 13.3e-6)
    reset = level(2.5e-6, 10.5e-6, 15.5e-6, 21.5e-6)
    cycles = modes.restart_cycles(TIME, reset, enable, bias_ok, clock(), SUPPLY, after=12.95e-6)
    assert cycles == pytest.approx(8.2, abs=0.02)


def test_no_restart_fails():
    enable = level(0.2e-6, 12.55e-6, 12.95e-6)
    bias_ok = level(0.4e-6, 12.6e-6, 13.3e-6)
    reset = level(2.5e-6, 10.5e-6)
    with pytest.raises(measure.MeasureError):
        modes.restart_cycles(TIME, reset, enable, bias_ok, clock(), SUPPLY, after=12.95e-6)


def test_no_release_fails():
    enable = level(0.2e-6, 12.55e-6)
    reset = level(2.5e-6, 10.5e-6, 15.5e-6, 21.5e-6)
    with pytest.raises(measure.MeasureError):
        modes.restart_cycles(TIME, reset, enable, level(0.4e-6), clock(), SUPPLY, after=12.95e-6)


# AVDD RAMP

def test_ramp_levels_known_answer():
    ok, start = modes.ramp_levels(TIME, level(60e-6), level(63.5e-6, 70e-6), SUPPLY, 3.3, 100e-6)
    assert ok == pytest.approx(1.98, abs=0.001)
    assert start == pytest.approx(2.31, abs=0.001)


def test_ramp_without_bias_ok_fails():
    with pytest.raises(measure.MeasureError):
        modes.ramp_levels(TIME, level(), level(), SUPPLY, 3.3, 100e-6)
