import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import mapping  # noqa: E402


# CROSSINGS

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    wave = np.linspace(0, 1.2, 101)
    assert measure.first_crossing(time, wave, 0.6) == pytest.approx(0.5e-6, rel=1e-6)


def test_rising_and_falling_edges_are_told_apart():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    wave = np.array([0, 1, 1, 0, 0], dtype=float)
    assert measure.first_crossing(time, wave, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.first_crossing(time, wave, 0.5, rising=False) == pytest.approx(2.5)


def test_crossing_after_a_time():
    time = np.arange(8, dtype=float)
    wave = np.array([0, 1, 0, 1, 0, 1, 0, 1], dtype=float)
    assert measure.first_crossing(time, wave, 0.5, after=2.0) == pytest.approx(2.5)


def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.6)


def test_garbled_wave_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1], [0, 1, 2], 0.5)


# CODE WORD

def test_word_least_significant_first():
    levels = [1.2 if bit in (0, 13) else 0.0 for bit in range(14)]
    assert measure.decode_word(levels, 1.2) == 8193


def test_word_in_the_other_order():
    levels = [0.0 if bit in (0, 13) else 1.2 for bit in range(14)]
    assert measure.decode_word(levels, 1.2) == 16383 - 8193


def test_level_between_rails_fails():
    levels = [0.0] * 14
    levels[5] = 0.6
    with pytest.raises(measure.MeasureError):
        measure.decode_word(levels, 1.2)


def test_short_word_fails():
    with pytest.raises(measure.MeasureError):
        measure.decode_word([0.0] * 13, 1.2)


# MEAN CURRENT

def test_mean_of_a_square_wave():
    time = np.array([0, 1, 1, 2, 2, 3, 3, 4], dtype=float) * 1e-6
    current = np.array([2, 2, 0, 0, 2, 2, 0, 0], dtype=float) * 1e-6
    assert measure.mean_current(time, current, 0, 4e-6) == pytest.approx(1e-6)
    assert measure.mean_current(time, current, 0.1e-6, 0.9e-6) == pytest.approx(2e-6)
    assert measure.mean_current(time, current, 1.1e-6, 1.9e-6) == pytest.approx(0.0, abs=1e-12)


def test_window_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_current([0, 1], [1, 1], 0.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.mean_current([0, 1], [1, 1], 0.8, 0.2)


# MAPPING

def test_mapping_round_trip():
    for celsius in (-40, 25, 125):
        assert mapping.temperature(mapping.code_for(celsius)) == pytest.approx(celsius, abs=0.02)


def test_mapping_slope_is_one_code_in_a_fortieth_of_a_degree():
    step = mapping.temperature(8001) - mapping.temperature(8000)
    assert 0.02 < step < 0.03


# WAKE-UP AND SUPPLY FIGURES

import supply  # noqa: E402
import wakeup  # noqa: E402


def test_settled_from_the_last_excursion():
    times = np.arange(6, dtype=float)
    errors = np.array([0.5, 0.002, 0.03, 0.004, 0.001, 0.0])
    assert wakeup.settled_from(times, errors, 0.01) == 3.0
    assert wakeup.settled_from(times, -errors, 0.01) == 3.0


def test_settled_from_needs_a_settled_end():
    with pytest.raises(measure.MeasureError):
        wakeup.settled_from(np.arange(3.0), np.array([0.0, 0.0, 0.02]), 0.01)
    with pytest.raises(measure.MeasureError):
        wakeup.settled_from(np.array([]), np.array([]), 0.01)


def test_phase_one_ends_before_each_falling_clock_edge():
    time = np.array([0, 0.5, 0.502, 1.0, 1.002, 1.5, 1.502, 2.0, 2.002]) * 1e-6
    clock = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])
    ends = wakeup.phase_one_ends(time, clock, 1.2)
    assert ends == pytest.approx([1.001e-6 - 10e-9, 2.001e-6 - 10e-9])


def test_final_value_needs_a_flat_end():
    assert wakeup.final_value(np.array([0.5, 0.2, 0.1005, 0.1, 0.0995]), "x") == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        wakeup.final_value(np.array([0.5, 0.2, 0.13, 0.1]), "x")
    with pytest.raises(measure.MeasureError):
        wakeup.final_value(np.array([0.1, 0.1, 0.1]), "x")


def test_first_settled_start_inside_the_record():
    starts = np.array([10e-6, 75e-6])
    assert wakeup.first_settled_start(starts, 9e-6, 65e-6) == 10e-6
    assert wakeup.first_settled_start(starts, 10e-6, 65e-6) == 10e-6
    assert wakeup.first_settled_start(starts, 11e-6, 65e-6) == 75e-6


def test_first_settled_start_beyond_the_record():
    start = wakeup.first_settled_start(np.array([10e-6]), 12e-6, 65e-6)
    assert start == pytest.approx(75e-6)
    with pytest.raises(measure.MeasureError):
        wakeup.first_settled_start(np.array([]), 12e-6, 65e-6)


def test_reading_of_one_conversion():
    assert supply.reading_of("ready = 1\nreading_c = 24.875\nreading_error_c = 0.125\n") == 24.875
    with pytest.raises(ValueError):
        supply.reading_of("ready = 0\n")
    with pytest.raises(ValueError):
        supply.reading_of("reading_c = 1\nreading_c = 2\n")


# CONVERSION FIGURES

import conversion  # noqa: E402
import whole  # noqa: E402


def synthetic_conversion(code, supply=1.2):
    time = np.linspace(0, 82e-6, 8201)
    waves = {"time": time}
    waves["v(ready)"] = np.where(time > 78e-6, supply, 0.0)
    for bit, net in enumerate(whole.CODE_NETS):
        waves[f"v({net})"] = np.where((time > 77e-6) & ((code >> bit) & 1 == 1), supply, 0.0)
    waves["v(xdut.rst)"] = np.where((time > 3e-6) & (time < 11e-6), supply, 0.0)
    # 40 uA drawn, 60 uA in the first conversion's first cycle only
    waves["i(vavdd)"] = np.where((time > 10e-6) & (time < 11e-6), -60e-6, -40e-6)
    return waves


def test_conversion_known_answer():
    code, ready_at, iavdd = conversion.evaluate(synthetic_conversion(7247), 1.2, 3.3)
    assert code == 7247
    assert ready_at == pytest.approx(78e-6, abs=20e-9)
    assert iavdd == pytest.approx(40e-6 + 20e-6 / 65, rel=1e-3)


def test_conversion_without_ready_fails():
    waves = synthetic_conversion(100)
    waves["v(ready)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        conversion.evaluate(waves, 1.2, 3.3)


# RUN COST

CASES = Path(__file__).resolve().parent / "cases"


def test_run_cost_known_answer():
    cost = whole.run_cost((CASES / "ngspice_rusage.log").read_text())
    assert cost == {"cpu_s": 2891.53, "points": 204658, "rejected": 6337, "iterations": 901234}


def test_run_cost_missing_line_fails():
    text = (CASES / "ngspice_rusage.log").read_text().replace("Rejected timepoints", "Rejected")
    with pytest.raises(ValueError):
        whole.run_cost(text)


def test_run_cost_garbled_or_repeated_fails():
    text = (CASES / "ngspice_rusage.log").read_text()
    with pytest.raises(ValueError):
        whole.run_cost(text.replace("= 2891.53", "= 28x1"))
    with pytest.raises(ValueError):
        whole.run_cost(text + "Transient timepoints = 5\n")
    with pytest.raises(ValueError):
        whole.run_cost(text.replace("= 2891.53", "= 0"))


def test_load_waves_reads_pairs(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    waves = measure.load_waves(wave, ["v(a)", "v(b)"])
    assert list(waves["v(b)"]) == [2, 4] and list(waves["v(a)"]) == [1, 3] and list(waves["time"]) == [0, 1e-9]


def test_load_waves_wrong_count_missing_or_garbled_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.load_waves(wave, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.load_waves(tmp_path / "none.txt", ["v(a)"])
    wave.write_text("0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        measure.load_waves(wave, ["v(a)"])
