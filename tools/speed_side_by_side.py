#!/usr/bin/env python3
"""One conversion of an earlier netlist and deck and of the work tree's, side by side, with their CPU time."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
import whole  # noqa: E402

LEAF_CELLS = ("kt_bias", "kt_sc1", "kt_ota1", "kt_sc2", "kt_ota2", "kt_comp", "kt_ladder", "kt_phases")

def data_rows(log):
    """Accepted time points of the one transient in an ngspice batch log."""
    found = re.findall(r"^No\. of Data Rows : (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the log has {len(found)} data row counts, not one")
    rows = int(found[0])
    if rows < 1:
        raise ValueError("the log gives no time point")
    return rows


def stop_us(source):
    """The simulated length of one conversion, read off the STOP_US line of benches/conversion.py."""
    found = re.findall(r"^STOP_US = (\d+(?:\.\d+)?)\b", source, re.M)
    if len(found) != 1:
        raise ValueError(f"the bench has {len(found)} STOP_US lines, not one")
    return float(found[0])


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the conversion printed {len(found)} values of {name}")
    return found[0]


SAMPLE_BEFORE_NS = 2   # U1 and U2 are read this long before each rising CLK edge


def saved(tree):
    """The vectors that a tree's whole-circuit deck writes, in order."""
    source = (tree / "benches" / "whole.py").read_text()
    found = re.search(r"^SAVES = (.*?)\]\n", source, re.M | re.S)
    if not found:
        raise ValueError(f"{tree / 'benches' / 'whole.py'} has no SAVES list")
    names = eval(found.group(1) + "]", {"CODE_NETS": whole.CODE_NETS})  # the list is a literal but for CODE_NETS
    return names


def sampling_instants(time, clock, supply, start, stop):
    """Times just before each rising clock edge between start and stop, when the comparator decides."""
    high = clock > supply / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    edges = [time[i] + (supply / 2 - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]) for i in rising]
    instants = np.array([edge - SAMPLE_BEFORE_NS * 1e-9 for edge in edges if start < edge <= stop])
    if len(instants) == 0:
        raise ValueError("no rising clock edge in the conversion")
    return instants


def integrator_samples(waves, supply):
    """U1 and U2 (differential, volts) at the sampling instants from the end of reset to READY."""
    time = waves["time"]
    reset = waves["v(xdut.rst)"]
    low = np.nonzero((reset[:-1] > supply / 2) & (reset[1:] <= supply / 2))[0]
    ready = np.nonzero(waves["v(ready)"] > supply / 2)[0]
    if len(low) == 0 or len(ready) == 0:
        raise ValueError("the run has no end of reset or no READY")
    instants = sampling_instants(time, waves["v(clk)"], supply, time[low[0]], time[ready[0]])
    u1 = np.interp(instants, time, waves["v(xdut.u1p)"] - waves["v(xdut.u1n)"])
    u2 = np.interp(instants, time, waves["v(xdut.u2p)"] - waves["v(xdut.u2n)"])
    return u1, u2


def largest_difference(first, second):
    """Largest distance between two runs' samples, taken instant by instant."""
    if len(first) != len(second):
        raise ValueError(f"the runs have {len(first)} and {len(second)} sampling instants")
    return float(np.max(np.abs(np.asarray(first) - np.asarray(second))))


def netlist(tree, cell, schematic=False):
    """A drawn cell of the work tree is simulated as extracted, as signoff does."""
    extracted = tree / "build" / "extracted" / f"{cell}.spice"
    if tree == ROOT and extracted.is_file() and not schematic:
        print(f"{cell}: {extracted.relative_to(ROOT)}")
        return extracted
    return tree / "spice" / f"{cell}.sp"


def prepare(revision, folder):
    """Unpack a revision of the project and build its logic."""
    folder.mkdir(parents=True, exist_ok=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", revision], capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    subprocess.run(["make", "-C", str(folder), "rtl"], capture_output=True, check=True)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first", default="5daa2be", help="revision of the earlier netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--out", default="build/speed")
    parser.add_argument("--schematic", action="store_true", help="schematics in both runs, also of the drawn cells")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    header_text = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", kit.header(args.corner), flags=re.M)
    header = out / "header.spice"
    out.mkdir(parents=True, exist_ok=True)
    header.write_text(header_text)

    dvdd = kit.CORNERS[args.corner]["dvdd"]
    trees = {f"earlier ({args.first})": prepare(args.first, out / "first"), "work tree": ROOT}
    runs = {}
    for name, tree in trees.items():
        folder = out / ("first_run" if tree != ROOT else "tree_run")
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells.spice"
        cells.write_text("\n".join(netlist(tree, cell, args.schematic).read_text() for cell in LEAF_CELLS))
        env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                   SIGNOFF_CORNER=args.corner, SIGNOFF_DVDD=str(kit.CORNERS[args.corner]["dvdd"]))
        log = open(folder / "conversion.log", "w")
        process = subprocess.Popen([sys.executable, "benches/conversion.py", "--out", str(folder / "run")],
                                   cwd=tree, env=env, stdout=log, stderr=subprocess.STDOUT)
        runs[process.pid] = (name, folder, log, time.time())

    results = {}
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        name, folder, log, started = runs.pop(pid)
        log.close()
        output = (folder / "conversion.log").read_text()
        if status != 0:
            sys.exit(f"{name}: the conversion failed, see {folder / 'conversion.log'}")
        rows = data_rows((folder / "run" / "ngspice.log").read_text())
        waves = whole.measure.load_waves(folder / "run" / "wave.txt", saved(trees[name]))
        results[name] = dict(code=printed(output, "code"), reading=printed(output, "reading_c"),
                             iavdd=printed(output, "iavdd_ua"), cpu=usage.ru_utime + usage.ru_stime,
                             points=rows / stop_us((trees[name] / "benches" / "conversion.py").read_text()),
                             samples=integrator_samples(waves, dvdd))

    view = "schematics" if args.schematic else "the work tree's drawn cells extracted where built"
    print(f"{args.corner} at {args.temp:g} C, {view}, both runs at once, one ngspice thread each")
    print("| netlist and deck | code | reading | AVDD current | U1 at the last instant | U2 at the last instant | CPU | accepted time points per us |")
    print("|---|---|---|---|---|---|---|---|")
    for name in trees:
        result = results[name]
        u1, u2 = result["samples"]
        print(f"| {name} | {result['code']} | {result['reading']} C | {result['iavdd']} uA | {u1[-1] * 1e3:.3f} mV "
              f"| {u2[-1] * 1e3:.3f} mV | {result['cpu']:.0f} s ({result['cpu'] / 60:.1f} min) | {result['points']:.0f} |")
    first, tree = (results[name]["samples"] for name in trees)
    print(f"sampling instants = {len(first[0])}")
    print(f"u1_largest_difference_mv = {largest_difference(first[0], tree[0]) * 1e3:.4f}")
    print(f"u2_largest_difference_mv = {largest_difference(first[1], tree[1]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
