import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kt_digital.sv"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl-tests"

CYCLES = 64
CODE_MAX = 16383
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")
COUNTER = re.compile(r"(\w+) = (-?\d+)")
FAILURE = re.compile(r"FAIL at .*")


# SIMULATION
def simulate(top, plusargs=()):
    """Compile one bench with the logic, run it to $finish and return its output lines."""
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(BENCHES / f"{top}.sv"), str(RTL)],
        capture_output=True, text=True, cwd=BUILD)
    messages = (compiled.stdout + compiled.stderr).strip()
    assert compiled.returncode == 0 and image.is_file(), f"{top} does not compile:\n{messages}"
    assert not messages, f"{top} compiles with messages:\n{messages}"

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=BUILD)
    (BUILD / f"{top}.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"{top} stopped with code {run.returncode}:\n{run.stdout}{run.stderr}"
    assert not run.stderr.strip(), f"{top} wrote to stderr:\n{run.stderr}"

    lines = run.stdout.splitlines()
    assert lines and FINISH.fullmatch(lines[-1]), f"{top} did not reach $finish:\n{run.stdout}"
    for line in lines:
        assert not re.search(r"FATAL|ERROR|WARNING", line), f"{top}: {line}"
    return lines[:-1]


def split_output(lines, counters, records=None):
    """Counters by name, the FAIL lines and the lines that match records; anything else fails."""
    values, failures, matched = {}, [], []
    for line in lines:
        counter = COUNTER.fullmatch(line)
        if counter and counter.group(1) in counters:
            assert counter.group(1) not in values, f"counter repeated: {line}"
            values[counter.group(1)] = int(counter.group(2))
        elif FAILURE.fullmatch(line):
            failures.append(line)
        elif records is not None and records.fullmatch(line):
            matched.append(records.fullmatch(line).groups())
        else:
            pytest.fail(f"unparsed line: {line!r}")
    missing = set(counters) - set(values)
    assert not missing, f"counters missing: {sorted(missing)}"
    return values, failures, matched


# FORMULA
def loop_bits(bits):
    """v[0..63] as the logic sees them, with v[0] forced to 0."""
    return [0] + [(bits >> n) & 1 for n in range(1, CYCLES)]


def sums(bits):
    v = loop_bits(bits)
    return sum(v), sum(sum(v[:n]) for n in range(CYCLES))


def formula(total_ones, total_sum, ones, offset):
    total = 16 * (total_sum + 2 * total_ones) + 8 * ones - 4124 + offset
    return min(max(total, 0), CODE_MAX)


# RESET
@pytest.mark.parametrize("plusargs", [(), ("+en_high",)], ids=["en_low", "en_high"])
def test_reset_leaves_no_unknown_output(plusargs):
    values, failures, _ = split_output(simulate("tb_kt_reset", plusargs), {"samples", "unknown_bits"})
    assert not failures
    assert values["samples"] == 204
    assert values["unknown_bits"] == 0


# READY AND CODE HANDSHAKE
HANDSHAKE_OFFSET = -37
HANDSHAKE_BITS = sum(1 << n for n in range(CYCLES) if n % 3 == 0 or n >= 48)
WORD = re.compile(r"word (\d+) (\d+)")
HANDSHAKE_COUNTERS = {"edges_checked", "en_low_samples", "rises", "falls", "changes", "abandons", "clears",
                      "failures"}


@pytest.fixture(scope="module")
def handshake():
    return split_output(simulate("tb_kt_ready"), HANDSHAKE_COUNTERS, WORD)


def test_handshake_rules_hold(handshake):
    values, failures, _ = handshake
    assert not failures, "\n".join(failures)
    assert values["failures"] == 0


def test_handshake_covers_every_case(handshake):
    values, _, words = handshake
    # 3 words at power-up, 12 ahead of the bias_ok drops and 1 more ahead of the last one,
    # 1 after the sweep and 3 around the en drops. A word published on the edge just
    # before a drop is cleared within the same sample window and is not counted.
    assert values["rises"] == 20 and len(words) == 20
    assert values["abandons"] == 12
    assert values["clears"] == 12
    assert values["falls"] >= 5
    assert values["changes"] >= values["rises"]
    assert values["edges_checked"] >= 2100
    assert values["en_low_samples"] >= 10


def test_handshake_words_follow_formula(handshake):
    _, _, words = handshake
    total_ones, total_sum = sums(HANDSHAKE_BITS)
    assert words
    for code, ones in words:
        assert int(code) == formula(total_ones, total_sum, int(ones), HANDSHAKE_OFFSET), (code, ones)
    assert len({code for code, _ in words}) == 8


# KNOWN ANSWERS
def tail(count):
    """Ones in the last count cycles, and in v[0], which the logic must ignore."""
    return ((1 << CYCLES) - (1 << (CYCLES - count))) | 1


def head(count):
    return (1 << (count + 1)) - 1


# bits, flash, offset, S, SS, CODE; S and SS worked out by hand for each bitstream:
# tail(t) gives S = t and SS = t(t - 1)/2, head(16) gives SS = 1 + ... + 16 + 16 * 46.
KNOWN_ANSWERS = {
    "tail24_r0":    (tail(24), 0b0000000,    0, 24,  276,  1060),   # 5184 - 4124
    "tail24_r7":    (tail(24), 0b1111111,    0, 24,  276,  1116),   # 1060 + 56
    "tail24_r3":    (tail(24), 0b1010100, -100, 24,  276,   984),   # 1060 + 24 - 100
    "head16":       (head(16), 0b0000000,  100, 16,  872, 10440),   # 14464 - 4124 + 100
    "low_edge":     (tail(22), 0b0000000, -270, 22,  231,     6),   # 4400 - 4124 - 270
    "low_clamp":    (tail(22), 0b0000000, -300, 22,  231,     0),   # -24
    "empty_clamp":  (tail(0),  0b0000000, -512,  0,    0,     0),   # -4636
    "high_edge":    (tail(49), 0b1111111,   60, 49, 1176, 16376),   # 20384 - 4124 + 56 + 60
    "high_clamp":   (tail(49), 0b1111111,  100, 49, 1176, 16383),   # 16416
    "full_clamp":   (tail(63), 0b1111111,  511, 63, 1953, 16383),   # 29707
}
FIRST_READY_EDGE = 76           # en and bias_ok rise after edge 0
CONVERSION_EDGES = CYCLES + 1
TRACE = re.compile(r"(\d+)" + r" ([01])" * 10 + r" (\d+)")


def test_known_answers_are_consistent():
    for name, (bits, flash, offset, total_ones, total_sum, code) in KNOWN_ANSWERS.items():
        assert sums(bits) == (total_ones, total_sum), name
        assert formula(total_ones, total_sum, bin(flash).count("1"), offset) == code, name


@pytest.fixture(scope="module")
def known_answers():
    BUILD.mkdir(parents=True, exist_ok=True)
    cases = BUILD / "known_answers.cases"
    schedule = BUILD / "known_answers.schedule"
    trace = BUILD / "known_answers.trace"
    trace.unlink(missing_ok=True)

    cases.write_text("".join(f"{bits:016x} {flash:02x} {offset & 0x3FF:03x} {code:04x}\n"
                             for bits, flash, offset, _, _, code in KNOWN_ANSWERS.values()))
    # en falls after the last word, before a conversion with random bits can publish
    last_ready = FIRST_READY_EDGE + CONVERSION_EDGES * (len(KNOWN_ANSWERS) - 1)
    schedule.write_text(f"0 1 1\n{last_ready + 3} 0 0\n")
    edges = last_ready + 6

    lines = simulate("tb_kt_digital", [f"+cases={cases}", f"+schedule={schedule}", f"+trace={trace}",
                                      f"+edges={edges}"])
    values, failures, _ = split_output(lines, {"cases", "failures"})

    assert trace.is_file(), "no trace written"
    rows = []
    for line in trace.read_text().splitlines():
        match = TRACE.fullmatch(line)
        assert match, f"unparsed trace line: {line!r}"
        rows.append([int(field) for field in match.groups()])
    assert [row[0] for row in rows] == list(range(edges)), "trace does not cover every edge"
    return values, failures, rows


def test_known_answers(known_answers):
    values, failures, rows = known_answers
    assert not failures, "\n".join(failures)
    assert values["failures"] == 0
    assert values["cases"] == len(KNOWN_ANSWERS)

    published = [row[11] for previous, row in zip(rows, rows[1:]) if row[10] and not previous[10]]
    assert published == [case[5] for case in KNOWN_ANSWERS.values()]


def test_sequence_phases(known_answers):
    _, _, rows = known_answers
    signals = {name: [row[index] for row in rows]
               for index, name in enumerate(["edge", "en", "bias_ok", "run", "rst", "rst_late", "pre", "vz", "fl",
                                             "chop", "ready"])}
    start = signals["run"].index(1)
    integration = start + 6
    assert start == 3, "the reset synchroniser takes two edges"
    assert [edge for edge, level in enumerate(signals["pre"]) if level] == [start]
    assert all(signals["rst"][start:integration]) and all(signals["rst_late"][start:integration])
    assert not signals["rst"][integration]

    for conversion in range(len(KNOWN_ANSWERS)):
        first = integration + conversion * CONVERSION_EDGES
        assert signals["vz"][first] and not signals["vz"][first + 1]
        assert not any(signals["rst"][first:first + CYCLES] + signals["rst_late"][first:first + CYCLES])
        # the flash reads U2 after I63, and the reset waits for that cycle's falling edge
        assert [signals["fl"][edge] for edge in range(first + CYCLES - 1, first + CYCLES + 2)] == [0, 1, 0]
        assert not signals["rst"][first + CYCLES] and signals["rst_late"][first + CYCLES]
        # + - - + from the first integration cycle, straight in the reset cycles
        assert signals["chop"][first:first + CYCLES] == [0, 1, 1, 0] * (CYCLES // 4)
        assert not signals["chop"][first - 1] and not signals["chop"][first + CYCLES]

    rises = [edge for edge in range(1, len(rows)) if signals["ready"][edge] and not signals["ready"][edge - 1]]
    assert rises == [FIRST_READY_EDGE + CONVERSION_EDGES * k for k in range(len(KNOWN_ANSWERS))]
