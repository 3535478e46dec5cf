import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
FILES = sorted(SPICE.glob("*.sp"))
MOS = re.compile(r"\bsg13_(hv|lv)_(n|p)mos\b")


def logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuits(path):
    """Name, ports and body lines of each subcircuit in a file."""
    found, current = [], None
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = (words[1], words[2:], [])
            found.append(current)
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def nets_of(line):
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return words[1:-1]
    if kind in "crvlbie":
        return words[1:3]
    if kind == "a":
        return re.findall(r"[\w.]+", " ".join(words[1:-1]))
    return []


def test_files_are_found():
    assert len(FILES) >= 13


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_internal_nets_differ_from_ports(path):
    for name, ports, body in subcircuits(path):
        folded = {port.lower(): port for port in ports}
        for line in body:
            for net in nets_of(line):
                if net.lower() in folded:
                    assert net == folded[net.lower()], f"{name}: net {net} is port {folded[net.lower()]}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_mos_has_junctions(path):
    for name, _, body in subcircuits(path):
        for line in body:
            if MOS.search(line):
                for key in ("as=", "ad=", "ps=", "pd="):
                    assert key in line.lower(), f"{name}: {line.split()[0]} has no {key}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    for name, _, body in subcircuits(path):
        for line in body:
            words = line.split()
            if words[0].lower().startswith("x") and not MOS.search(line):
                cell = [word for word in words if "=" not in word][-1]
                if cell.startswith("kt_") or cell == "kaytherm":
                    assert not re.search(r"\bm\s*=", line), f"{name}: {words[0]} carries m="


def test_check_finds_a_port_clash(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt bad A Y VSS\nxm y A VSS VSS sg13_hv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u\n.ends bad\n")
    (name, ports, body), = subcircuits(bad)
    clashes = [net for line in body for net in nets_of(line) if net.lower() in {p.lower() for p in ports}
               and net not in ports]
    assert clashes == ["y"]
