"""Known answers for the step guide of the whole-circuit deck (benches/whole.py)."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402


def test_spans_widen_to_the_clock_edges():
    assert whole.guarded_spans([(12.55, 12.96)], 24) == [(12.5, 13.0)]
    assert whole.guarded_spans([(0, 2)], 82) == [(0.0, 2.0)]


def test_spans_merge_in_either_order():
    merged = [(0.0, 3.5)]
    assert whole.guarded_spans([(0, 2), (1.7, 3.2)], 82) == merged
    assert whole.guarded_spans([(1.7, 3.2), (0, 2)], 82) == merged
    apart = [(0.0, 2.0), (4.5, 7.0)]
    assert whole.guarded_spans([(4.55, 6.9), (0, 2)], 82) == apart
    assert whole.guarded_spans([(0, 2), (4.55, 6.9)], 82) == apart


def test_spans_end_at_the_stop():
    assert whole.guarded_spans([(0, 2), (14.9, 40)], 37) == [(0.0, 2.0), (14.5, 37)]
    assert whole.guarded_spans([(0, 2), (40, 45)], 37) == [(0.0, 2.0)]


def test_empty_span_fails():
    with pytest.raises(ValueError):
        whole.guarded_spans([(3, 3)], 82)
    with pytest.raises(ValueError):
        whole.guarded_spans([(5, 4)], 82)


def test_no_guide_when_the_run_is_guarded_throughout():
    assert whole.guide([(0, 80)], 80) == ""
    assert whole.guide([(0, 2), (1.5, 80)], 80) == ""
    assert "kt_in(time, 0u, 2u)" in whole.guide([(0, 2)], 82)


DECK = """step guide alone
vclk clk 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)
rclk clk 0 1k
{guide}
.option reltol=1e-4 method=gear
.control
set xtrtol=7
tran 2n {stop}u 0 {step}n uic
wrdata guide.txt v(kt_guide)
.endc
.end
"""


@pytest.fixture(scope="module")
def guide_run(tmp_path_factory):
    """Time points and guide voltage of 6 us of the guide alone, guarded from 0 to 2 us."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("guide")
    stop = 6
    (folder / "guide.sp").write_text(DECK.format(guide=whole.guide([whole.POWER_UP_US], stop),
                                                 stop=stop, step=whole.QUIET_STEP_NS))
    result = subprocess.run(["ngspice", "-b", "guide.sp"], cwd=folder, capture_output=True, text=True)
    wave = folder / "guide.txt"
    assert result.returncode == 0 and wave.exists(), result.stdout[-2000:]
    data = np.loadtxt(wave)
    assert data[-1, 0] == pytest.approx(stop * 1e-6)
    return data[:, 0], data[:, 1]


def test_step_is_short_where_guarded(guide_run):
    time, _ = guide_run
    step = np.diff(time)
    start = time[:-1]
    after_edge = (start % 0.5e-6) < whole.EDGE_WINDOW_NS * 1e-9 - 1e-12
    guarded = (start < 2e-6) | after_edge
    assert step[guarded].max() < 0.55e-9


def test_step_grows_between_the_edges(guide_run):
    time, _ = guide_run
    step = np.diff(time)
    start = time[:-1]
    quiet = (start > 2e-6) & ((start % 0.5e-6) > 150e-9) & ((start % 0.5e-6) < 450e-9)
    assert np.median(step[quiet]) == pytest.approx(whole.QUIET_STEP_NS * 1e-9)


def test_guide_rises_at_its_e_fold_time(guide_run):
    time, volts = guide_run
    peak_at = 3.0e-6 + whole.EDGE_WINDOW_NS * 1e-9 / 2
    expected = whole.EDGE_WINDOW_NS / 2 / whole.GUIDE_TAU_NS
    assert math.log(np.interp(peak_at, time, volts)) == pytest.approx(expected, rel=0.02)
    assert np.interp(3.3e-6, time, volts) == pytest.approx(1.0)


# PROGRESS

def test_simulated_time_is_the_last_reference():
    log = b"Initial Transient Solution\n Reference value :  7.22235e-07\r Reference value :  1.47781e-05\r\n"
    assert whole.simulated_time(log) == pytest.approx(1.47781e-05)


def test_simulated_time_without_reference_is_none():
    assert whole.simulated_time(b"Circuit: kaytherm whole circuit\n") is None


def test_garbled_reference_fails():
    with pytest.raises(ValueError):
        whole.simulated_time(b" Reference value :  7.2e-0x7\r")
