import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flash  # noqa: E402

BIAS_LOG = """Note: Simulation executed from .control section
kt_vcm = 1.27106
kt_enh = 3
kt_bias_ok = 1.08
kt_ib1 = 7.9E-07
kt_ib2 = 7.8E-07
kt_ib3 = 8.1E-07
kt_ib4 = 8.0E-07
kt_ib5 = 7.7E-07
kt_ib6 = 8.2E-07
kt_ib7 = 7.6E-07
"""


def test_values_known_answer():
    found = flash.values("comparator 1: threshold -413 mV\ngain_min = 0.97166\ndecision_ns = 9.89\n")
    assert found == {"gain_min": 0.97166, "decision_ns": 9.89}


def test_values_garbled_or_repeated_fails():
    with pytest.raises(flash.BenchError):
        flash.values("gain_min = 0.9.7\n")
    with pytest.raises(flash.BenchError):
        flash.values("gain_min = 0.97\ngain_min = 0.98\n")


def test_bias_parameters_known_answer():
    text = flash.bias_parameters(flash.values(BIAS_LOG), 1.08)
    assert ".param kt_vcm=1.27106\n" in text
    assert ".param kt_ib3=8.1e-07\n" in text
    assert ".param kt_ib7=7.6e-07\n" in text
    assert "kt_bias_ok" not in text


@pytest.mark.parametrize("name, value", [("kt_vcm", 0.4), ("kt_bias_ok", 0.2), ("kt_ib5", 2e-9), ("kt_ib1", -7.9e-7)])
def test_bias_parameters_dead_bias_fails(name, value):
    found = flash.values(BIAS_LOG)
    found[name] = value
    with pytest.raises(flash.BenchError):
        flash.bias_parameters(found, 1.08)


def test_bias_parameters_missing_line_fails():
    found = flash.values(BIAS_LOG)
    del found["kt_ib4"]
    with pytest.raises(flash.BenchError, match="kt_ib4"):
        flash.bias_parameters(found, 1.08)


def test_deck_takes_leaf_cells_from_the_netlist():
    body = "title\n.option num_threads=1\n.include spice/kt_bias.sp\n.include spice/kt_flash.sp\n.include bias.spice\nr1 a 0 1k\n"
    lines = flash.deck(body, "/h/header.spice", "/h/cells.spice").splitlines()
    assert lines[:3] == ["title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {ROOT / 'spice' / 'kt_flash.sp'}" in lines
    assert ".include spice/kt_bias.sp" not in lines
    assert ".include bias.spice" in lines and "r1 a 0 1k" in lines


def test_both_decks_name_the_same_bias_parameters():
    bias = (ROOT / "benches/flash_bias.sp").read_text()
    search = (ROOT / "benches/flash.sp").read_text()
    for name in flash.BIAS:
        assert f'echo "{name} = $&{name}"' in bias
        if name != "kt_bias_ok":
            assert "{" + name + "}" in search


def test_power_up_replaces_the_operating_point():
    body = (ROOT / "benches/flash_bias.sp").read_text()
    text = flash.power_up(body)
    assert "\nop\n" not in text
    assert f"\n{flash.POWER_UP}\n" in text
    with pytest.raises(flash.BenchError):
        flash.power_up(body.replace("\nop\n", "\n"))


def test_power_up_reads_the_last_point():
    text = flash.power_up((ROOT / "benches/flash_bias.sp").read_text())
    assert "let kt_vcm = v(vcm)[length(time) - 1]\n" in text
    assert "let kt_ib7 = i(vm7)[length(time) - 1]\n" in text


def test_power_up_ramps_the_supplies():
    text = flash.power_up((ROOT / "benches/flash_bias.sp").read_text())
    assert "vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})\n" in text
    assert "vdvdd dvdd 0 dc {dvdd} pwl(0 0 100n {dvdd})\n" in text
    assert "vq vqsrc 0 dc 1.09 pwl(0 0 100n 1.09)\n" in text
