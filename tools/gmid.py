#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_hv devices from an ngspice .dc sweep."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

DECK = """gm/ID sweep
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temp}
vd d 0 {vds}
vg g 0 0
vb b 0 {vb}
xm d g s b {device} w={w}u l={l}u as={ad}p ad={ad}p ps={pd}u pd={pd}u
vs s 0 {vs}
.control
set num_threads=1
dc vg {start} {stop} {step}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata {out} id gm
.endc
.end
"""


def sweep(device, length, corner="tt", temp=25, width=10.0, vds=1.0):
    """Drain current and gm against |VGS| at fixed |VDS|, source at the rail."""
    pmos = "pmos" in device
    ad = width * 0.38
    pd = 2 * (width + 0.38)
    supply = 3.3
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        out = work / "sweep.txt"
        if pmos:
            text = DECK.format(models=MODELS, corner=corner, temp=temp, vds=supply - vds, vb=supply,
                               vs=supply, device=device, w=width, l=length, ad=ad, pd=pd,
                               start=supply, stop=supply - 2.0, step=-0.01, out=out)
        else:
            text = DECK.format(models=MODELS, corner=corner, temp=temp, vds=vds, vb=0, vs=0,
                               device=device, w=width, l=length, ad=ad, pd=pd,
                               start=0, stop=2.0, step=0.01, out=out)
        (work / "sweep.sp").write_text(text)
        init = "\n".join(f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi"))
        (work / ".spiceinit").write_text(init + "\n")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not out.exists():
            sys.exit(f"ngspice failed for {device} L={length}: {result.stderr[-400:]}")
        data = np.loadtxt(out)
    vgs = np.abs(data[:, 0] - (supply if pmos else 0.0))
    drain = data[:, 1]
    gm = data[:, 3]
    return vgs, drain / width, gm / np.maximum(drain, 1e-30)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--lengths", default="0.45,1,2,4")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        rows = []
        for length in (float(x) for x in args.lengths.split(",")):
            vgs, density, gm_id = sweep(device, length, args.corner, args.temp)
            for target in (5, 8, 10, 12, 15, 18, 20, 22):
                index = np.where(gm_id >= target)[0]
                if len(index) == 0:
                    continue
                k = index[-1]
                rows.append((length, target, vgs[k], density[k] * 1e6))
        name = folder / f"{device}_{args.corner}_{int(args.temp)}.csv"
        with open(name, "w") as handle:
            handle.write("l_um,gm_id,vgs_v,id_per_w_ua_um\n")
            for row in rows:
                handle.write("%.2f,%g,%.3f,%.4g\n" % row)
        print(f"# {device} {args.corner} {args.temp:g} C (|VDS| = 1 V)")
        print(name.read_text())


if __name__ == "__main__":
    main()
