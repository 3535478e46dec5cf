import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import speed_side_by_side as speed  # noqa: E402

LOG = """Initial Transient Solution
No. of Data Rows : 128243
Transient analysis time = 3219.67
"""


def test_data_rows_known_answer():
    assert speed.data_rows(LOG) == 128243


@pytest.mark.parametrize("log", ["", LOG + LOG, LOG.replace("128243", "12x43"), LOG.replace("128243", "0")])
def test_data_rows_refuses_a_missing_repeated_garbled_or_empty_count(log):
    with pytest.raises(ValueError):
        speed.data_rows(log)


def test_printed_figure():
    assert speed.printed("ready = 1\ncode = 7252\n", "code") == "7252"
    with pytest.raises(ValueError):
        speed.printed("ready = 0\n", "code")


def test_stop_us_known_answer():
    assert speed.stop_us("import os\nSTOP_US = 77          # READY at 75.5 us\n") == 77
    assert speed.stop_us("STOP_US = 82\nSETTLE_NS = 200\n") == 82


def test_stop_us_refuses_a_missing_repeated_or_garbled_line():
    for source in ("SETTLE_NS = 200\n", "STOP_US = 77\nSTOP_US = 82\n", "STOP_US = 7x7\n"):
        with pytest.raises(ValueError):
            speed.stop_us(source)


# U1 AND U2 AT THE SAMPLING INSTANTS

SUPPLY = 1.2


def square_clock(time, period=1e-6, rise_at=0.5e-6):
    """A clock that rises at rise_at, rise_at + period, ... with 1 ns edges."""
    phase = np.mod(time - rise_at, period)
    return np.where(phase < period / 2, SUPPLY, 0.0) * 1.0


def test_sampling_instants_fall_just_before_each_rising_edge():
    time = np.arange(0, 5e-6, 0.1e-9)
    clock = square_clock(time)
    instants = speed.sampling_instants(time, clock, SUPPLY, 1e-6, 4e-6)
    assert np.allclose(instants, [1.5e-6 - 2e-9, 2.5e-6 - 2e-9, 3.5e-6 - 2e-9], atol=0.2e-9)


def test_sampling_instants_refuse_a_clock_that_never_rises():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(ValueError):
        speed.sampling_instants(time, np.zeros_like(time), SUPPLY, 0, 5e-6)


def waves_for(u1_slope, u2_level):
    time = np.arange(0, 5e-6, 0.1e-9)
    zero = np.zeros_like(time)
    return {"time": time, "v(clk)": square_clock(time),
            "v(xdut.rst)": np.where(time < 1e-6, SUPPLY, 0.0), "v(ready)": np.where(time > 4e-6, SUPPLY, 0.0),
            "v(xdut.u1p)": u1_slope * time, "v(xdut.u1n)": zero,
            "v(xdut.u2p)": zero, "v(xdut.u2n)": zero + u2_level}


def test_integrator_samples_known_answer():
    u1, u2 = speed.integrator_samples(waves_for(1e3, 0.25), SUPPLY)
    assert np.allclose(u1, [1.498e-3, 2.498e-3, 3.498e-3], atol=1e-6)
    assert np.allclose(u2, [-0.25] * 3)


def test_integrator_samples_refuse_a_run_without_ready():
    waves = waves_for(1e3, 0.25)
    waves["v(ready)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        speed.integrator_samples(waves, SUPPLY)


def test_largest_difference_in_both_orders():
    first, second = [0.1, -0.2, 0.3], [0.1, 0.2, 0.25]
    assert speed.largest_difference(first, second) == pytest.approx(0.4)
    assert speed.largest_difference(second, first) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        speed.largest_difference(first, second[:2])


def test_saved_vectors_of_the_work_tree():
    names = speed.saved(speed.ROOT)
    assert names[0] == "v(ready)" and "v(xdut.u2n)" in names and "v(code13)" in names
