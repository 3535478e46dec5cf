"""Kit model headers and ngspice runs for the design scripts."""
import os
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parent.parent

# Same process, supply and temperature as the signoff corners
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", temp=25, vdd=3.3, dvdd=1.2),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=3.0, dvdd=1.08),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=3.6, dvdd=1.32),
}


def header(corner):
    """Library calls, options and parameters of one corner."""
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        ".option seed=1 reltol=1e-4 method=gear",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param dvdd={c['dvdd']}",
    ]) + "\n"


def run_inputs(folder, cells):
    """The run's model header and leaf-cell netlist: the files that signoff names in
    SIGNOFF_HEADER and SIGNOFF_NETLIST, or, outside signoff, files written into folder for
    the corner in SIGNOFF_CORNER (tt if unset) and for the named cells of spice/. Written
    files are named by absolute path, since ngspice runs in the run's own folder."""
    folder = Path(folder).resolve()
    header_path = os.environ.get("SIGNOFF_HEADER")
    if not header_path:
        header_path = folder / "header.spice"
        header_path.write_text(header(os.environ.get("SIGNOFF_CORNER", "tt")))
    cells_path = os.environ.get("SIGNOFF_NETLIST")
    if not cells_path:
        cells_path = folder / "cells.spice"
        cells_path.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    return header_path, cells_path


def run(deck, folder):
    """Run one deck in batch mode in its own folder; fail loudly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}: {result.stderr[-500:]}")
    return result.stdout
