import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import residue  # noqa: E402

VREFQ = 1.09
BIN = VREFQ / 8
SUPPLY = 1.2

# run rst pre vz fl chop
IDLE = (0, 0, 0, 0, 0, 0)
WAKE = (1, 1, 0, 0, 0, 0)
PRESET = (1, 1, 1, 0, 0, 0)
FIRST = (1, 0, 0, 1, 0, 0)
PLAIN = (1, 0, 0, 0, 0, 0)
CHOPPED = (1, 0, 0, 0, 0, 1)
READ = (1, 0, 0, 0, 1, 0)
CLEAR = (1, 1, 0, 0, 1, 0)


def whole(level):
    return (level, level)


def conversion():
    """I0 to I63 with the chopper's + - - +, then a read cycle whose reset waits for the falling edge."""
    cycles = [whole(FIRST)] + [whole(CHOPPED if (k % 4) in (1, 2) else PLAIN) for k in range(1, 64)]
    return cycles + [(READ, CLEAR)]


def sequence(conversions=2):
    cycles = [whole(IDLE)] * 3 + [whole(PRESET)] + [whole(WAKE)] * 5
    for _ in range(conversions):
        cycles += conversion()
    return cycles


def text(cycles):
    lines = []
    for cycle in cycles:
        for half in cycle:
            lines.append(f"{len(lines)} " + " ".join(str(level) for level in half))
    return "\n".join(lines) + "\nbenches/logic_levels.sv:34: $finish called at 150500000 (1ps)\n"


# LOGIC LINES
def test_cycles_from_known_answer():
    cycles = residue.cycles_from("0 0 0 0 0 0 0\n1 1 1 1 0 0 0\n2 1 0 0 1 0 1\n3 1 1 0 0 1 0\n")
    assert cycles == [(IDLE, PRESET), ((1, 0, 0, 1, 0, 1), CLEAR)]


def test_cycles_from_round_trip():
    cycles = sequence()
    assert residue.cycles_from(text(cycles)) == cycles


@pytest.mark.parametrize("bad", [
    "0 0 0 0 0 0 0\n1 0 0 0 0 0 x\n",          # unknown level
    "0 0 0 0 0 0 0\n1 0 0 0 0 0\n",            # short line
    "0 0 0 0 0 0 0\n2 0 0 0 0 0 0\n",          # edge skipped
    "0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n2 0 0 0 0 0 0\n",   # half a cycle
    "",
])
def test_cycles_from_garbled_fails(bad):
    with pytest.raises(residue.BenchError):
        residue.cycles_from(bad)


# CONVERSIONS
def test_integrating_needs_both_halves():
    assert residue.integrating(whole(PLAIN))
    assert not residue.integrating((READ, CLEAR))
    assert not residue.integrating((CLEAR, READ))
    assert not residue.integrating(whole(IDLE))


def test_conversions_known_answer():
    # 9 cycles before I0, so conversion k ends at 9 + 65 k + 63 and is read one cycle later
    assert residue.conversions(sequence()) == [(72, 73), (137, 138)]


def test_conversions_of_the_wrong_length_fail():
    cycles = sequence()
    del cycles[20]
    with pytest.raises(residue.BenchError, match="63 integration cycles"):
        residue.conversions(cycles)


def test_plan_keeps_the_ends_of_each_run_and_every_read():
    kept, reads = residue.plan(sequence())
    assert kept[:3] == [whole(PRESET), whole(WAKE), whole(WAKE)]
    # I0, I1 and I63 of each conversion, and its read cycle
    assert kept[3:7] == [whole(FIRST), whole(CHOPPED), whole(PLAIN), (READ, CLEAR)]
    assert kept[7:] == [whole(FIRST), whole(CHOPPED), whole(PLAIN), (READ, CLEAR)]
    assert reads == [(5, 6), (9, 10)]


def test_plan_of_a_strobe_in_the_last_integration_cycle():
    # FL in I63 and a whole reset cycle after it: I62 ends the run of plain cycles.
    cycles = sequence()
    for first in (9, 74):
        cycles[first + 63] = whole(READ)
        cycles[first + 64] = whole(WAKE)
    kept, reads = residue.plan(cycles)
    assert kept[3:8] == [whole(FIRST), whole(CHOPPED), whole(CHOPPED), whole(READ), whole(WAKE)]
    assert reads == [(6, 7), (11, 12)]


def test_plan_needs_enough_conversions():
    with pytest.raises(residue.BenchError, match="1 conversions"):
        residue.plan(sequence(conversions=1))


def test_plan_fails_on_a_request_before_run():
    cycles = sequence()
    cycles[1] = whole((0, 1, 0, 0, 0, 0))
    with pytest.raises(residue.BenchError, match="before RUN"):
        residue.plan(cycles)


# WAVES
def test_request_wave_known_answer():
    kept = [whole(PRESET), (READ, CLEAR), whole(PLAIN)]
    start = residue.FIRST_CYCLE_US * 1e-6 + residue.REQUEST_DELAY_NS * 1e-9
    edge = residue.REQUEST_EDGE_NS * 1e-9
    points = [float(value) for value in residue.request_wave(kept, "rst", high="1")[4:-1].split()]
    # high in the first cycle, low at the next rising edge, high at its falling edge, low again
    expected = [0, 0, start, 0, start + edge, 1, start + 1e-6, 1, start + 1e-6 + edge, 0,
                start + 1.5e-6, 0, start + 1.5e-6 + edge, 1, start + 2e-6, 1, start + 2e-6 + edge, 0]
    assert points == pytest.approx(expected, abs=1e-13)


def test_request_wave_default_level_is_dvdd():
    assert residue.request_wave([whole(READ)], "fl").endswith("{dvdd})")
    assert residue.request_wave([whole(READ)], "vz") == "pwl(0 0)"


def test_u1_wave_moves_after_each_read_but_the_last():
    points = [float(value) for value in residue.u1_wave([6, 10])[4:-1].split()]
    moved = (residue.FIRST_CYCLE_US + 6.5) * 1e-6
    assert points == pytest.approx([0, 0.32, moved + 30e-9, 0.32, moved + 50e-9, -0.22], abs=1e-13)
    with pytest.raises(residue.BenchError):
        residue.u1_wave([6])


# JUDGEMENT
@pytest.mark.parametrize("u2, count", [(0.05, 4), (-0.05, 3), (0.2, 5), (-0.2, 2), (0.3, 6), (-0.45, 0), (0.45, 7)])
def test_expected_count_known_answers(u2, count):
    assert residue.expected_count(u2, VREFQ) == count


def test_margin_bins_known_answer():
    assert residue.margin_bins(0.2, VREFQ) == pytest.approx((0.2 - BIN) / BIN)
    assert residue.margin_bins(-0.5 * BIN, VREFQ) == pytest.approx(0.5)


def test_comparator_count():
    assert residue.comparator_count([1.2, 1.18, 0.0, 0.02, 1.2, 0.0, 0.0], SUPPLY) == 3
    with pytest.raises(measure.MeasureError):
        residue.comparator_count([1.2, 0.6, 0, 0, 0, 0, 0], SUPPLY)
    with pytest.raises(measure.MeasureError):
        residue.comparator_count([1.2] * 6, SUPPLY)


@pytest.mark.parametrize("errors, result", [([0, 1], 1), ([1, 0], 1), ([-2, 1], -2), ([1, -2], -2), ([0, 0], 0)])
def test_worst_in_both_orders(errors, result):
    assert residue.worst(errors) == result


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        residue.worst([])


@pytest.mark.parametrize("margins", [(0.47, 0.43), (0.43, 0.47)])
def test_least_margin_in_both_orders(margins):
    assert residue.least_margin([{"margin": value} for value in margins]) == 0.43
    with pytest.raises(measure.MeasureError):
        residue.least_margin([])


def waves(u2_ends, counts, cleared=0.004):
    """Waves for two conversions read at positions 6 and 10: U2 holds each end value through
    the read cycle, and the comparators hold their outputs over the read's falling edge."""
    step = 1e-9
    time = np.arange(0, (residue.FIRST_CYCLE_US + 11.2) * 1e-6, step)
    u2 = np.zeros_like(time)
    outputs = np.zeros((7, len(time)))
    for read, level, count in zip((6, 10), u2_ends, counts):
        start = (residue.FIRST_CYCLE_US + read - 1) * 1e-6
        u2[(time >= start) & (time < start + 1.5e-6)] = level
        held = (time >= start + 1.2e-6) & (time < start + 1.6e-6)
        for k in range(count):
            outputs[k, held] = SUPPLY
    u2[time >= (residue.FIRST_CYCLE_US + 10.9) * 1e-6] = cleared
    found = {"time": time, "v(u2p)": 1.4 + u2 / 2, "v(u2n)": 1.4 - u2 / 2, "v(vrefq)": np.full_like(time, VREFQ)}
    for k in range(7):
        found[f"v(c{k + 1})"] = outputs[k]
    return found


def test_evaluate_known_answer():
    results, cleared = residue.evaluate(waves((-0.065, -0.33), (3, 1)), [(5, 6), (9, 10)], SUPPLY)
    assert [result["count"] for result in results] == [3, 1]
    assert [result["expected"] for result in results] == [3, 1]
    assert results[0]["u2"] == pytest.approx(-0.065)
    assert results[1]["margin"] == pytest.approx((0.33 - 2 * BIN) / BIN)
    assert cleared == pytest.approx(0.004)


def test_evaluate_sees_a_count_off_by_one():
    results, _ = residue.evaluate(waves((0.095, -0.44), (3, 1)), [(5, 6), (9, 10)], SUPPLY)
    assert [result["count"] - result["expected"] for result in results] == [-1, 1]


def test_evaluate_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        residue.evaluate(waves((0.0, 0.0), (4, 4)), [(5, 6), (9, 20)], SUPPLY)
