import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def spice_pins(text, name):
    # pins of one subcircuit, continuation lines joined
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found.group(1).split()


def verilog_ports(text, name):
    found = re.search(rf"\bmodule\s+{name}\b.*?\((.*?)\);", text, re.S)
    if not found:
        raise ValueError(f"no module {name}")
    body = re.sub(r"//[^\n]*", "", found.group(1))
    # the last word of each declaration, past any parameter list
    body = re.sub(r"^\s*#\s*\(.*?\)\s*\(", "", body, flags=re.S)
    return [declaration.split()[-1] for declaration in body.split(",") if declaration.strip()]


def test_pins_of_a_continued_subcircuit():
    text = ".subckt top vdd vss\n+ a b\nx1 a b cell\n.ends\n"
    assert spice_pins(text, "top") == ["vdd", "vss", "a", "b"]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        spice_pins(".subckt other a b\n.ends\n", "top")


def test_ports_in_order():
    text = "module top (\n  inout wire vdd,\n  input wire a, // first\n  output logic b\n);\nendmodule\n"
    assert verilog_ports(text, "top") == ["vdd", "a", "b"]


@pytest.mark.parametrize("view", ["rtl/achillea_analog.sv", "views/achillea_analog.sv"])
def test_views_follow_the_spice_top(view):
    spice = spice_pins((ROOT / "spice/achillea_analog.spice").read_text(), "achillea_analog")
    ports = verilog_ports((ROOT / view).read_text(), "achillea_analog")
    assert ports == spice


def test_top_ties_every_block_supply_to_vdd():
    text = (ROOT / "spice/achillea_analog.spice").read_text()
    blocks = spice_pins(text, "achillea_analog_blocks")
    supplies = [pin for pin in blocks if pin.startswith("vdd_")]
    wrapper = re.sub(r"\n\+", " ", text.split(".ends achillea_analog\n")[0])
    instance = re.search(r"^xblocks\s+(.*)$", wrapper, re.M).group(1).split()
    assert instance[-1] == "achillea_analog_blocks"
    assert instance[:len(supplies)] == ["vdd"] * len(supplies)
    assert instance[len(supplies):-1] == blocks[len(supplies):]


def test_missing_module_fails():
    with pytest.raises(ValueError):
        verilog_ports("module other (input wire a);\nendmodule\n", "top")


def test_swapped_pins_differ():
    first = spice_pins(".subckt top a b\n.ends\n", "top")
    second = verilog_ports("module top (input wire b, input wire a);\nendmodule\n", "top")
    assert first != second
