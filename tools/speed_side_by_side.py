#!/usr/bin/env python3
"""One conversion of an earlier netlist and of the work tree, side by side, with their CPU time."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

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


def netlist(tree, cell):
    """A drawn cell of the work tree is simulated as extracted, as signoff does."""
    extracted = tree / "build" / "extracted" / f"{cell}.spice"
    if tree == ROOT and extracted.is_file():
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
    parser.add_argument("--first", default="04714ba", help="revision of the earlier netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--out", default="build/speed")
    args = parser.parse_args()

    out = (ROOT / args.out).resolve()
    header_text = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", kit.header(args.corner), flags=re.M)
    header = out / "header.spice"
    out.mkdir(parents=True, exist_ok=True)
    header.write_text(header_text)

    trees = {f"first cut ({args.first})": prepare(args.first, out / "first"), "work tree": ROOT}
    runs = {}
    for name, tree in trees.items():
        folder = out / ("first_run" if tree != ROOT else "tree_run")
        folder.mkdir(parents=True, exist_ok=True)
        cells = folder / "cells.spice"
        cells.write_text("\n".join(netlist(tree, cell).read_text() for cell in LEAF_CELLS))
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
        results[name] = (printed(output, "code"), printed(output, "reading_c"),
                         usage.ru_utime + usage.ru_stime,
                         rows / stop_us((trees[name] / "benches" / "conversion.py").read_text()))

    print(f"{args.corner} at {args.temp:g} C, schematic, both runs at once, one ngspice thread each")
    print("| netlist | code | reading | CPU | accepted time points per us |")
    print("|---|---|---|---|---|")
    for name in trees:
        code, reading, cpu, points = results[name]
        print(f"| {name} | {code} | {reading} C | {cpu / 60:.1f} min | {points:.0f} |")


if __name__ == "__main__":
    main()
