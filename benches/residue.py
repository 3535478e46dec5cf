#!/usr/bin/env python3
"""The seven comparators' count at the end of a conversion against the count of U2 after
the last integration cycle, on kt_int2, kt_flash, kt_phases and kt_bias as wired in kaytherm."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import whole  # noqa: E402

kit = whole.kit
ROOT = whole.ROOT
LEAF_CELLS = ("kt_bias", "kt_sc2", "kt_ota2", "kt_comp", "kt_ladder", "kt_phases")
LEVELS = ("kt_int2", "kt_flash")
REQUESTS = ("run", "rst", "pre", "vz", "fl", "chop")
CYCLES = 64
CONVERSIONS = 2
LEVEL_EDGES = 300        # clock edges of the logic run, past the second conversion
THRESHOLDS = range(-3, 4)

# U1 is held through 1.5 kOhm, about OTA1's output resistance in the integration phase,
# at one level a conversion. Of a run of equal cycles the bench keeps the first and the
# last, so a conversion keeps I0, I1, I63 and every cycle whose requests differ. These
# levels leave U2 after the last integration cycle clear of every threshold and a bin or more
# away from where it stood a cycle earlier.
U1_MV = (320, -220)

# TIMING
# The bench clock rises at 0.5 us and every 1 us after it. The logic runs through d_cosim
# behind the CLK input buffer, so its requests change about 1.2 ns after the bench edge.
FIRST_CYCLE_US = 3.5     # kt_bias has started and settled (1.9 us at slow)
REQUEST_DELAY_NS = 1.2
REQUEST_EDGE_NS = 0.1
SAMPLE_BEFORE_NS = 5     # levels are read this long before a clock edge
U1_MOVE_NS = (30, 50)    # after the read edge, while int2 is reset


class BenchError(Exception):
    pass


# LOGIC SEQUENCE
def logic_levels(folder):
    """Run kt_digital in Icarus and return its request levels, two lines a clock cycle."""
    image = Path(folder) / "logic_levels.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "logic_levels", "-o", str(image),
         str(ROOT / "benches/logic_levels.sv"), str(ROOT / "rtl/kt_digital.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"logic_levels does not compile cleanly:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+edges={LEVEL_EDGES}"], capture_output=True, text=True)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"logic_levels stopped:\n{run.stdout}{run.stderr}")
    return run.stdout


LINE = re.compile(r"(\d+)" + r" ([01])" * len(REQUESTS))


def cycles_from(text):
    """The request levels as (first half, second half) per clock cycle, each a tuple in the
    order of REQUESTS. Every line must parse, and the edges must run 0, 1, 2 ... in pairs."""
    halves = []
    for line in text.splitlines():
        if re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)", line):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"unparsed logic line: {line!r}")
        if int(match.group(1)) != len(halves):
            raise BenchError(f"logic line for edge {match.group(1)} where edge {len(halves)} is due")
        halves.append(tuple(int(bit) for bit in match.groups()[1:]))
    if len(halves) < 2 or len(halves) % 2:
        raise BenchError(f"{len(halves)} logic lines do not make whole clock cycles")
    return [(halves[k], halves[k + 1]) for k in range(0, len(halves), 2)]


def integrating(cycle):
    """RUN high and RST low through the whole cycle."""
    run, rst = REQUESTS.index("run"), REQUESTS.index("rst")
    return all(half[run] and not half[rst] for half in cycle)


def conversions(cycles):
    """(last integration cycle, read cycle) of each conversion: a run of exactly 64
    integration cycles and the cycle after it."""
    found, length = [], 0
    for index, cycle in enumerate(cycles):
        if integrating(cycle):
            length += 1
            continue
        if length and length != CYCLES:
            raise BenchError(f"{length} integration cycles end at cycle {index - 1}, not {CYCLES}")
        if length:
            found.append((index - 1, index))
        length = 0
    return found


def plan(cycles, count=CONVERSIONS):
    """The cycles that the bench runs, from the logic's first RUN through the read cycle of
    the count-th conversion. A run of equal cycles keeps its first and last, but the last
    integration cycle and the read cycle of each conversion always stay. CHOP reaches no
    block of this bench and is left out of the comparison.

    Returns the kept cycles and, for each conversion, the positions of its last integration
    cycle and its read cycle among them."""
    ends = conversions(cycles)
    if len(ends) < count:
        raise BenchError(f"the logic ran {len(ends)} conversions, not {count}")
    run = REQUESTS.index("run")
    start = next(index for index, cycle in enumerate(cycles) if cycle[0][run] or cycle[1][run])
    if any(any(half) for cycle in cycles[:start] for half in cycle):
        raise BenchError("a request rose before RUN")
    stop = ends[count - 1][1]
    marked = {index for pair in ends[:count] for index in pair}

    def body(cycle):
        return tuple(level for half in cycle for name, level in zip(REQUESTS, half) if name != "chop")

    kept = []
    for index in range(start, stop + 1):
        same_before = index > start and body(cycles[index - 1]) == body(cycles[index])
        same_after = index < stop and body(cycles[index + 1]) == body(cycles[index])
        if index in marked or not (same_before and same_after):
            kept.append(index)
    position = {index: place for place, index in enumerate(kept)}
    return [cycles[index] for index in kept], [(position[last], position[read]) for last, read in ends[:count]]


def request_wave(kept, name, high="{dvdd}"):
    """ngspice pwl of one request for the kept cycles, laid one a microsecond from
    FIRST_CYCLE_US, low at 0 and high at the given level."""
    bit = REQUESTS.index(name)
    points, level = [(0.0, 0)], 0
    for place, cycle in enumerate(kept):
        for half, levels in enumerate(cycle):
            if levels[bit] != level:
                edge = (FIRST_CYCLE_US + place + 0.5 * half) * 1e-6 + REQUEST_DELAY_NS * 1e-9
                points += [(edge, level), (edge + REQUEST_EDGE_NS * 1e-9, levels[bit])]
                level = levels[bit]
    return "pwl(" + " ".join(f"{time:.6g} {high if value else 0}" for time, value in points) + ")"


def u1_wave(reads):
    """U1's differential command in volts: U1_MV[c] through conversion c, moved while int2
    is reset after the read of the one before."""
    if len(reads) != len(U1_MV):
        raise BenchError(f"{len(reads)} conversions for {len(U1_MV)} U1 levels")
    points = [(0.0, U1_MV[0] / 1e3)]
    for read, level in zip(reads[:-1], U1_MV[1:]):
        moved = (FIRST_CYCLE_US + read + 0.5) * 1e-6
        points += [(moved + U1_MOVE_NS[0] * 1e-9, points[-1][1]), (moved + U1_MOVE_NS[1] * 1e-9, level / 1e3)]
    return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


# JUDGEMENT
def expected_count(u2, vrefq):
    """Thermometer count of an ideal flash: thresholds j VREFQ/8, j = -3 to 3."""
    return sum(u2 > j * vrefq / 8 for j in THRESHOLDS)


def margin_bins(u2, vrefq):
    """Distance of U2 from the nearest threshold, in bins of VREFQ/8."""
    return min(abs(u2 - j * vrefq / 8) for j in THRESHOLDS) / (vrefq / 8)


def comparator_count(levels, supply):
    """Ones among the seven comparator outputs; a level between the rails fails."""
    if len(levels) != 7:
        raise measure.MeasureError(f"expected 7 comparator levels, got {len(levels)}")
    return sum(measure.logic_level(value, supply) for value in levels)


def worst(errors):
    """The error of largest magnitude, with its sign; the first of equals."""
    if not errors:
        raise measure.MeasureError("no conversion to judge")
    return max(errors, key=abs)


def least_margin(results):
    """The smallest distance of U2 from a threshold over the conversions, in bins."""
    if not results:
        raise measure.MeasureError("no conversion to judge")
    return min(result["margin"] for result in results)


SAVES = ["v(u2p)", "v(u2n)", "v(vrefq)"] + [f"v(c{k})" for k in range(1, 8)]


def evaluate(waves, reads, supply):
    """Per conversion: U2 after its last integration cycle, the count that U2 gives, the
    comparator count at the falling edge of the read cycle where kt_digital samples it."""
    time = waves["time"]
    results = []
    for last, read in reads:
        ended = (FIRST_CYCLE_US + read) * 1e-6 - SAMPLE_BEFORE_NS * 1e-9
        sampled = (FIRST_CYCLE_US + read + 0.5) * 1e-6 - SAMPLE_BEFORE_NS * 1e-9
        u2 = measure.sample(time, waves["v(u2p)"], ended) - measure.sample(time, waves["v(u2n)"], ended)
        vrefq = measure.sample(time, waves["v(vrefq)"], ended)
        levels = [measure.sample(time, waves[f"v(c{k})"], sampled) for k in range(1, 8)]
        results.append(dict(u2=u2, vrefq=vrefq, count=comparator_count(levels, supply),
                            expected=expected_count(u2, vrefq), margin=margin_bins(u2, vrefq)))
    cleared_at = (FIRST_CYCLE_US + reads[-1][1] + 1) * 1e-6 - SAMPLE_BEFORE_NS * 1e-9
    cleared = measure.sample(time, waves["v(u2p)"], cleared_at) - measure.sample(time, waves["v(u2n)"], cleared_at)
    return results, cleared


# DECK
DECK = """kt_int2, kt_flash and kt_phases through the end of two conversions
.include {header}
.include {cells}
.include {stdcells}
{levels}

* SUPPLIES
vavdd avdd 0 pwl(0 0 100n {{vdd}})
vdvdd dvdd 0 pwl(0 0 100n {{dvdd}})

* CLOCK, ENABLE AND REFERENCE
vclk clk_src 0 pulse(0 {{dvdd}} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 0.2u 0 0.205u {{dvdd}})
ren en_src en 1k
vq vrefq_src 0 {vrefq}
rq vrefq_src vrefq 1k
xcq1 vrefq 0 cap_cmim w=9.07u l=9.07u
xcq2 vrefq 0 cap_cmim w=9.07u l=9.07u
xcq3 vrefq 0 cap_cmim w=9.07u l=9.07u
xcq4 vrefq 0 cap_cmim w=9.07u l=9.07u

* BIAS
* kt_ota1's bias input and the sampling load of kt_sc1 stand in for the first integrator.
.subckt ota_ref AVDD IBIAS
xm IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.8u pd=48.8u
.ends ota_ref
xbias avdd dvdd 0 en vbe1 vbe8 vcm ibo1 ibo2 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 enh bias_ok
+ dvok vrefq kt_bias
xlo1 avdd ibo1 ota_ref
cl1 vbe1 0 2p
cl8 vbe8 0 2p

* U1
* Held about VCM through OTA1's output resistance
vu1 u1cmd 0 {u1_wave}
bu1p u1p_src 0 v = v(vcm) + v(u1cmd)/2
bu1n u1n_src 0 v = v(vcm) - v(u1cmd)/2
ru1p u1p_src u1p 1.5k
ru1n u1n_src u1n 1.5k

* BLOCKS, AS IN KAYTHERM
xint2 avdd 0 u1p u1n vrefq vcm ibo2 u2p u2n p1 p1b p2 p2b p1d p1db p2d p2db sa sb
+ rsth rsthb preh prehb kt_int2
xflash avdd dvdd 0 vrefq enh u2p u2n ckm ckf ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7
+ c1 c2 c3 c4 c5 c6 c7 vh kt_flash
xphases avdd dvdd 0 clk run rst pre vz fl vh p1 p1b p2 p2b p1d p1db p2d p2db sa sb sc sd
+ rsth rsthb preh prehb ckm ckf chop dvok cs csb cx cxb kt_phases

* LOGIC
* kt_digital's requests, as its Icarus run gave them, through kt_logic's output buffers.
* Its input buffers load CLK, bias_ok and the comparator outputs.
{requests}
xin_clk clk_b clk dvdd 0 sg13g2_buf_1
xin_bias bias_ok_b bias_ok dvdd 0 sg13g2_buf_1
{inputs}

* WIRE LOADS
cw_vbe1 vbe1 0 40f
cw_vbe8 vbe8 0 40f
cw_vcm vcm 0 60f
cw_u1p u1p 0 20f
cw_u1n u1n 0 20f
cw_u2p u2p 0 30f
cw_u2n u2n 0 30f
cw_vh vh 0 10f
cw_clk clk 0 20f

{guide}
.option klu
.control
set num_threads=1
save {saves}
tran 2n {stop}u 0 {step_limit}n uic
rusage trantime
wrdata wave.txt {saves}
.endc
.end
"""


def build(folder, kept, reads):
    """Write the deck for the kept cycles into folder and return its text."""
    header, cells = kit.run_inputs(folder, LEAF_CELLS)
    stop_us = FIRST_CYCLE_US + reads[-1][1] + 1.1
    step_guide = whole.guide([whole.POWER_UP_US], stop_us)
    requests = []
    for name in REQUESTS:
        requests += [f"v{name} {name}_a 0 {request_wave(kept, name)}",
                     f"xout_{name} {name} {name}_a dvdd 0 sg13g2_buf_4"]
    return DECK.format(
        header=header, cells=cells, stdcells=kit.STDCELLS,
        levels="\n".join(f".include {ROOT / 'spice' / name}.sp" for name in LEVELS),
        vrefq=whole.VREFQ, u1_wave=u1_wave([read for _, read in reads]),
        requests="\n".join(requests),
        inputs="\n".join(f"xin_c{k} c{k}_b c{k} dvdd 0 sg13g2_buf_1" for k in range(1, 8)),
        guide=step_guide, stop=f"{stop_us:g}", saves=" ".join(SAVES),
        step_limit=whole.QUIET_STEP_NS if step_guide else whole.STEP_LIMIT_NS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/residue"))
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", kit.CORNERS[whole.corner_name()]["dvdd"]))

    try:
        kept, reads = plan(cycles_from(logic_levels(out)))
        kit.run(build(out, kept, reads), out)
        waves = measure.load_waves(out / "wave.txt", SAVES)
        results, cleared = evaluate(waves, reads, dvdd)
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        sys.exit(f"residue bench failed: {error}")

    for number, (result, level) in enumerate(zip(results, U1_MV), start=1):
        print(f"conversion {number}: U1 {level} mV, U2 after the last integration cycle "
              f"{result['u2'] * 1e3:.1f} mV ({result['margin']:.2f} bin from a threshold), "
              f"count {result['count']} where {result['expected']} is due", file=sys.stderr)
    print(f"count_error = {worst([result['count'] - result['expected'] for result in results])}")
    print(f"margin_bins = {least_margin(results):.3f}")
    print(f"u2_cleared_mv = {cleared * 1e3:.3f}")


if __name__ == "__main__":
    main()
