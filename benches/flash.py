#!/usr/bin/env python3
"""kt_flash thresholds, offset, decision time and supply current, on kt_bias's operating point.

benches/flash_bias.sp solves kt_bias with the flash at the corner and seed of the run. Its
seven comparator currents, VCM and the ladder's enable become the sources of
benches/flash.sp, whose transients search the seven thresholds by bisection, one transient
a round, and then time the decisions. The figures are printed as 'name = number'; the comparators' own lines go to
standard error.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

LEAF_CELLS = ("kt_bias", "kt_comp", "kt_ladder")
LEVELS = ("kt_flash",)
CURRENTS = tuple(f"kt_ib{k}" for k in range(1, 8))
BIAS = ("kt_vcm", "kt_enh", "kt_bias_ok") + CURRENTS
FIGURES = ("gain_min", "gain_max", "offset_mv", "threshold_error_bins", "vcm_v", "decision_ns", "iavdd_ua")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")
POWER_UP = "tran 10n 30u 0 20n uic"   # bias start-up takes 1.9 us at slow (bias bench)
VCM_MIN = 0.8           # V; below it kt_bias did not start
CURRENT_MIN = 0.1e-6    # A; a comparator line below it is dead


class BenchError(Exception):
    pass


def values(text):
    """The 'name = number' lines of a log, by name; a garbled number or a repeated name fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    return found


def bias_parameters(found, supply):
    """The .param lines for benches/flash.sp, after checking that kt_bias started."""
    missing = [name for name in BIAS if name not in found]
    if missing:
        raise BenchError(f"the bias run printed no {', '.join(missing)}")
    if found["kt_vcm"] < VCM_MIN or found["kt_bias_ok"] < supply / 2:
        raise BenchError(f"kt_bias not started: VCM {found['kt_vcm']:.3f} V, bias_ok {found['kt_bias_ok']:.3f} V")
    dead = [name for name in CURRENTS if found[name] < CURRENT_MIN]
    if dead:
        raise BenchError(f"no current on {', '.join(dead)}")
    return "".join(f".param {name}={found[name]:.6g}\n" for name in BIAS if name != "kt_bias_ok")


def deck(body, header, cells):
    """A bench deck with the run's header and cells; leaf cells come from the cells netlist."""
    lines = body.splitlines()
    out = [lines[0], f".include {header}", f".include {cells}"]
    for line in lines[1:]:
        match = re.match(r"\.include spice/(\w+)\.sp$", line.strip())
        if match and match.group(1) in LEVELS:
            out.append(f".include {ROOT / 'spice' / match.group(1)}.sp")
        elif not match:
            out.append(line)
    return "\n".join(out) + "\n"


def power_up(body):
    """The bias deck with a power-up transient from zero in place of its operating point,
    each figure taken at the transient's last point."""
    if body.count("\nop\n") != 1:
        raise BenchError("the bias deck has no single op line")
    text = body.replace("\nop\n", f"\n{POWER_UP}\n")
    text, count = re.subn(r"^(v(?:avdd|dvdd|q) \w+ 0) (\S+)$", r"\1 dc \2 pwl(0 0 100n \2)", text, flags=re.M)
    if count != 3:
        raise BenchError(f"the bias deck has {count} supply lines to ramp, not 3")
    text, count = re.subn(r"^(let kt_\w+ = [vi]\(\w+\))$", r"\1[length(time) - 1]", text, flags=re.M)
    if count != len(BIAS):
        raise BenchError(f"the bias deck reads {count} figures, not {len(BIAS)}")
    return text


def bias_run(body, header, cells, folder, supply):
    """kt_bias's outputs as .param lines: from the operating point, or, where ngspice finds
    none or finds kt_bias off (a DC solution too, since its start-up is a kick), from the
    end of a 30 us power-up with the supplies ramped from zero."""
    try:
        return bias_parameters(values(kit.run(deck(body, header, cells), folder)), supply)
    except (BenchError, RuntimeError):
        print(f"no started operating point in {folder / 'run.log'}; power-up transient instead", file=sys.stderr)
    return bias_parameters(values(kit.run(deck(power_up(body), header, cells), folder.with_name("bias_power_up"))),
                           supply)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flash"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header, cells = kit.run_inputs(out, LEAF_CELLS)
    text = Path(header).read_text()
    dvdd = re.search(r"^\.param\s+dvdd\s*=\s*(\S+)", text, re.M)
    if not dvdd:
        sys.exit(f"{header} has no dvdd parameter")

    try:
        parameters = bias_run((ROOT / "benches/flash_bias.sp").read_text(), header, cells, out / "bias",
                              float(dvdd.group(1)))
        (out / "search").mkdir(parents=True, exist_ok=True)
        (out / "search" / "bias.spice").write_text(parameters)
        log = kit.run(deck((ROOT / "benches/flash.sp").read_text(), header, cells), out / "search")
        found = values(log)
    except (BenchError, RuntimeError) as error:
        sys.exit(f"flash bench failed: {error}")
    for line in log.splitlines():
        if line.startswith(("comparator", "threshold search", "transient stopped", "kt_bias not")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        if name in found:
            print(f"{name} = {found[name]:g}")


if __name__ == "__main__":
    main()
