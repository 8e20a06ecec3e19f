import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

HIERARCHICAL = """.subckt pfd_cp vdd vss ref fdiv lead out ib en bleed_en
xpfd vdd vss ref fdiv up upb dn dnb lead pfd
xcp vdd vss up upb dn dnb out ib en bleed_en cp
.ends
.subckt pfd vdd vss ref fdiv up upb dn dnb lead
.ends
"""

FLAT = """.subckt pfd_cp vdd vss ref fdiv lead out ib en bleed_en
XM1 xpfd_qup xpfd_x1_net5 vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends
"""


@pytest.fixture
def loop_bench(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("loop_bench_nets", ROOT / "benches/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def use_netlist(monkeypatch, tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_schematic_netlist_keeps_the_hierarchy(loop_bench, monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, HIERARCHICAL)
    assert loop_bench.cell_net("xpc.xpfd.x1.net5") == "xpc.xpfd.x1.net5"
    assert loop_bench.cell_net("xpc.up") == "xpc.up"


def test_extracted_netlist_is_flat_inside_the_cell(loop_bench, monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, FLAT)
    assert loop_bench.cell_net("xpc.xpfd.x1.net5") == "xpc.xpfd_x1_net5"
    assert loop_bench.cell_net("xpc.xpfd.qup") == "xpc.xpfd_qup"
    assert loop_bench.cell_net("xpc.up") == "xpc.up"


def test_deck_text_is_rewritten_in_probes_only(loop_bench, monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, FLAT)
    deck = ("xpc vdd 0 ref fdiv lead in ib_cp en bleed_en pfd_cp\n"
            ".ic v(xpc.xpfd.x1.net5)=0 v(xpc.up)=0 v(xlpf.zero)=0.6\n"
            "save v(xpc.xpfd.qdn) v(vctrl)\n")
    assert loop_bench.cell_nets(deck) == (
        "xpc vdd 0 ref fdiv lead in ib_cp en bleed_en pfd_cp\n"
        ".ic v(xpc.xpfd_x1_net5)=0 v(xpc.up)=0 v(xlpf.zero)=0.6\n"
        "save v(xpc.xpfd_qdn) v(vctrl)\n")


def test_a_missing_net_fails_the_run(loop_bench):
    log = "Warning : IC on non-existent node - xpc.xpfd_x1_net5, ignored\n"
    assert loop_bench.run_errors(log)


def test_whole_run_names_nets_inside_the_top(loop_bench, monkeypatch, tmp_path):
    use_netlist(monkeypatch, tmp_path, FLAT)
    assert loop_bench.inner("xpc.xpfd.qup", "full") == "xtop.xblocks.xpc.xpfd_qup"
    assert loop_bench.inner("xmmd.c1", "full") == "xtop.xblocks.xmmd.c1"
    assert loop_bench.inner("xpc.up", "ci") == "xpc.up"
    assert loop_bench.inner("clkp", "ci") == "clkp"
