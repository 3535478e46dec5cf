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
import kit  # noqa: E402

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
.control
set num_threads=1
* The logic's bridges lower trtol to 1 for the whole circuit, which xtrtol undoes. The 0.5 ns
* step limit is what keeps the run alive: a latch or an inverter fed by the RC delay that
* snaps inside a longer step sends Newton off to hundreds of volts, PSP103 returns NaN there,
* and every retry starts from that iterate (doc/notes/newton-divergence.md).
set xtrtol=7
save {saves}
tran 2n {stop}u 0 0.5n uic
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


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


EN_RISE = 0.2e-6


def build(folder, stop_us, avdd=None, offset=0, initial="", enable=True,
          avdd_wave=None, dvdd_wave=None, enable_wave=None):
    """Write the deck into folder; return its path, the die temperature and AVDD.

    The waves are ngspice source values (for example a pwl) that replace the standard
    supply ramps and EN step; they may use the parameters avdd_bench and dvdd.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_name()

    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        header.write_text(kit.header(corner))
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not cells:
        cells = folder / "cells.spice"
        cells.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in LEAF_CELLS))

    text = Path(header).read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise SystemExit(f"{header} has no .temp or no vdd parameter")

    bits = [(offset >> bit) & 1 for bit in range(10)]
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
        initial=initial, stop=stop_us, saves=" ".join(SAVES))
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


def simulate(deck):
    """Run ngspice on one thread in the deck's folder; return the waves by name."""
    folder = deck.parent
    logic = ROOT / LOGIC
    if not logic.exists():
        raise SystemExit(f"{logic} is missing: run make rtl")
    (folder / LOGIC).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic, folder / LOGIC)

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi {kit.OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    wave = folder / "wave.txt"
    if result.returncode != 0 or not wave.exists():
        raise SystemExit(f"ngspice failed, see {folder / 'ngspice.log'}")
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] != 2 * len(SAVES):
        raise SystemExit(f"{wave} does not hold {len(SAVES)} vectors")
    waves = {"time": data[:, 0]}
    for k, name in enumerate(SAVES):
        waves[name] = data[:, 2 * k + 1]
    return waves
