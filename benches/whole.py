"""Deck and run of the whole kaytherm circuit, inside signoff or by hand."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
import measure  # noqa: E402

LEAF_CELLS = ("kt_bias", "kt_sc1", "kt_ota1", "kt_sc2", "kt_ota2", "kt_comp", "kt_ladder", "kt_phases")
LEVELS = ("kt_logic", "kt_int1", "kt_int2", "kt_flash", "kaytherm")
CODE_NETS = [f"code{bit}" for bit in range(14)]
LOGIC = Path("build/rtl/kt_cosim.vvp")   # where the d_cosim card looks, from the run's folder

DECK = """kaytherm whole circuit
.include {header}
.include {cells}
.include {stdcells}
{levels}
.param avdd_bench={avdd}

* SUPPLIES
* Both ramp up from zero with every node, because the operating point with the sensing
* pair at zero current does not converge (the run starts with uic).
vavdd avdd 0 {avdd_wave}
vdvdd dvdd 0 {dvdd_wave}

* CLOCK, ENABLE AND REFERENCE
* 1 MHz with 2 ns edges through 100 Ohm; EN through 1 kOhm; VREFQ from a 1 kOhm bench source
vclk clk_src 0 pulse(0 {{dvdd}} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
ven en_src 0 {enable}
ren en_src en 1k
vq vrefq_src 0 {vrefq}
rq vrefq_src vrefq 1k

* DEVICE
xdut avdd dvdd 0 vrefq clk en {offset} {codes} ready kaytherm

* OUTPUT LOADS
{loads}
{initial}
{guide}
.option klu
.control
set num_threads=1
* The logic's bridges lower trtol to 1 for the whole circuit, which xtrtol undoes.
set xtrtol=7
save {saves}
tran 2n {stop}u 0 {step_limit}n uic
rusage trantime tranpoints accept rejected traniter
wrdata wave.txt {saves}
.endc
.end
"""

SAVES = ["v(ready)"] + [f"v({net})" for net in CODE_NETS] + [
    "i(vavdd)", "i(vdvdd)", "v(xdut.rst)", "v(xdut.bias_ok)", "v(xdut.vcm)",
    "v(xdut.u1p)", "v(xdut.u1n)", "v(xdut.u2p)", "v(xdut.u2n)", "v(clk)", "v(en)",
    "v(xdut.xint1.vcmb)", "v(xdut.xint1.cmfb)", "v(xdut.xint2.vcmb)", "v(xdut.xint2.cmfb)"]
VREFQ = 1.09

# STEP LIMIT
# Keep the step at 0.5 ns wherever a node can snap, after every clock edge and while a
# stimulus that is not tied to the clock moves. A latch or an inverter on the RC delay of
# kt_phases that snaps inside a longer step sends Newton off to hundreds of volts, and
# PSP103 returns NaN there (doc/notes/newton-divergence.md). Between those spans the step
# may grow to 10 ns (doc/notes/conversion-speed.md).
STEP_LIMIT_NS = 0.5      # whole run, where the guide is not used
QUIET_STEP_NS = 10
HALF_CYCLE_US = 0.5      # vclk edges sit on its multiples
EDGE_WINDOW_NS = 60      # phases and latches have settled by then
GUIDE_TAU_NS = 1.5       # gives steps of at most 0.5 ns
GUIDE_PERIOD_NS = 50
POWER_UP_US = (0, 2)     # supply ramps, EN and bias start-up

# The guide node is tied to nothing in the circuit. Its voltage exp(s) has s rising and
# falling at 1/GUIDE_TAU inside a guarded span and 0 elsewhere, so the truncation-error
# control of its capacitor sets the step there. s is continuous to avoid rejected points.
GUIDE = """* STEP GUIDE (numerical only, tied to no node of the circuit; see STEP LIMIT in benches/whole.py)
.param kt_tau={tau}n kt_win={window}n kt_per={period}n kt_half={half}u
.func kt_mod(t, l) {{t - l*floor(t/l)}}
.func kt_tri(p, l) {{max(0, min(p, l - p))/kt_tau}}
.func kt_in(t, a, b) {{u(t - a)*u(b - t)}}
bguide kt_guide 0 v = exp(kt_tri(kt_mod(time, kt_per), kt_per)*({spans}) + kt_tri(kt_mod(time, kt_half), kt_win)*(1 - ({spans})))
cguide kt_guide 0 1p
"""


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


EN_RISE = 0.2e-6


def guarded_spans(spans, stop_us):
    """Spans in us widened to the clock edges around them, merged, and cut at the stop."""
    widened = []
    for start, end in sorted(spans):
        if end <= start:
            raise ValueError(f"guarded span {start} to {end} us is empty")
        start = HALF_CYCLE_US * np.floor(max(start, 0) / HALF_CYCLE_US + 1e-9)
        end = HALF_CYCLE_US * np.ceil(end / HALF_CYCLE_US - 1e-9)
        if widened and start <= widened[-1][1]:
            widened[-1] = (widened[-1][0], max(end, widened[-1][1]))
        else:
            widened.append((start, end))
    return [(start, min(end, stop_us)) for start, end in widened if start < stop_us]


def guide(spans, stop_us):
    """The step guide's netlist for the guarded spans (us), or "" when they cover the run."""
    spans = guarded_spans(spans, stop_us)
    if spans and spans[0][0] <= 0 and spans[0][1] >= stop_us:
        return ""
    terms = " + ".join(f"kt_in(time, {start:g}u, {end:g}u)" for start, end in spans) or "0"
    return GUIDE.format(tau=GUIDE_TAU_NS, window=EDGE_WINDOW_NS, period=GUIDE_PERIOD_NS,
                        half=HALF_CYCLE_US, spans=terms)


def build(folder, stop_us, avdd=None, offset=0, initial="", enable=True,
          avdd_wave=None, dvdd_wave=None, enable_wave=None, guard_us=()):
    """Write the deck into folder; return its path, the die temperature and AVDD.

    The waves are ngspice source values (for example a pwl) that replace the standard
    supply ramps and EN step; they may use the parameters avdd_bench and dvdd. guard_us
    lists the spans (us) of the bench's own stimuli besides the power-up, where the step
    stays at 0.5 ns between the clock edges too.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = kit.run_inputs(folder, LEAF_CELLS)

    text = Path(header).read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise SystemExit(f"{header} has no .temp or no vdd parameter")

    bits = [(offset >> bit) & 1 for bit in range(10)]
    step_guide = guide([POWER_UP_US, *guard_us], stop_us)
    deck = DECK.format(
        header=header, cells=cells, stdcells=kit.STDCELLS,
        levels="\n".join(f".include {ROOT / 'spice' / name}.sp" for name in LEVELS),
        avdd=avdd if avdd is not None else "{vdd}",
        vrefq=VREFQ,
        avdd_wave=avdd_wave or "pwl(0 0 100n {avdd_bench})",
        dvdd_wave=dvdd_wave or "pwl(0 0 100n {dvdd})",
        enable=enable_wave or (f"pwl(0 0 {EN_RISE} 0 {EN_RISE + 5e-9} {{dvdd}})" if enable else "0"),
        offset=" ".join("dvdd" if bit else "0" for bit in bits),
        codes=" ".join(CODE_NETS),
        loads="\n".join(f"cl_{net} {net} 0 50f" for net in CODE_NETS + ["ready"]),
        initial=initial, stop=stop_us, saves=" ".join(SAVES), guide=step_guide,
        step_limit=QUIET_STEP_NS if step_guide else STEP_LIMIT_NS)
    path = folder / "whole.sp"
    path.write_text(deck)
    return path, float(temp.group(1)), float(avdd if avdd is not None else vdd.group(1))


COST = {
    "cpu_s": r"Transient analysis time = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
}


def run_cost(log):
    """CPU seconds, time points, rejected points and Newton iterations from ngspice's rusage lines."""
    cost = {}
    for name, pattern in COST.items():
        found = re.findall(pattern, log)
        if len(found) != 1:
            raise ValueError(f"the log has {len(found)} lines for {name}, not one")
        cost[name] = float(found[0])
    if cost["cpu_s"] <= 0 or cost["points"] < 1:
        raise ValueError("the log gives no transient time or no time point")
    return cost


PROGRESS_US = 5
REFERENCE = re.compile(rb"Reference value\s*:\s*(\S+)")


def simulated_time(text):
    """Last simulated time (s) that ngspice reported in its log, or None."""
    found = REFERENCE.findall(text)
    return float(found[-1]) if found else None


def report_progress(run, log_path, poll_s=5.0):
    """Wait for ngspice and say on stderr how far it has simulated, every PROGRESS_US."""
    shown = 0
    while True:
        try:
            run.wait(timeout=poll_s)
            return
        except subprocess.TimeoutExpired:
            pass
        with open(log_path, "rb") as log:
            log.seek(max(0, log_path.stat().st_size - 4096))
            now = simulated_time(log.read())
        if now is not None and now * 1e6 >= shown + PROGRESS_US:
            shown = PROGRESS_US * int(now * 1e6 / PROGRESS_US)
            cycle = max(0, int((now * 1e6 - HALF_CYCLE_US) // 1) + 1)
            print(f"whole: {shown} us simulated, clock cycle {cycle}", file=sys.stderr, flush=True)


def simulate(deck):
    """Run ngspice on one thread in the deck's folder; return the waves by name."""
    folder = deck.parent
    logic = ROOT / LOGIC
    if not logic.exists():
        raise SystemExit(f"{logic} is missing: run make rtl")
    (folder / LOGIC).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic, folder / LOGIC)

    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {kit.OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=env)
        try:
            report_progress(run, folder / "ngspice.log")
        except BaseException:
            run.kill()
            run.wait()
            raise
    if run.returncode != 0:
        raise SystemExit(f"ngspice failed, see {folder / 'ngspice.log'}")
    try:
        return measure.load_waves(folder / "wave.txt", SAVES)
    except ValueError as error:
        raise SystemExit(f"{error}, see {folder / 'ngspice.log'}") from None
