import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/pfd_cp.spice"

# pfd nets that switch every reference cycle
SWITCHING = {"ref", "fdiv", "lead", "up", "upb", "dn", "dnb"}

# high-impedance nodes of the pump, and the source nodes that its switches steer
QUIET = {"out", "ib", "xcp_rep", "xcp_vbp", "xcp_vbn", "xcp_vcn", "xcp_vcp", "xcp_vbp0", "xcp_na", "xcp_pa",
         "xcp_tn", "xcp_tp", "xcp_vbl"}
STEERED = {"xcp_ap", "xcp_apr", "xcp_an", "xcp_anr", "xcp_bp", "xcp_bpd", "xcp_bpr", "xcp_bn", "xcp_bnd",
           "xcp_bnr", "xcp_abl"}
LIMIT_FF = {**{node: 1.0 for node in QUIET}, **{node: 3.0 for node in STEERED}}


def switching(net):
    return net in SWITCHING or net.startswith("xpfd_")


@pytest.fixture(scope="module")
def extracted():
    for tool in ("make", "klayout", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/pfd_cp.toml", "pfd_cp"], cwd=ROOT, check=True)
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def coupling(extracted):
    totals = defaultdict(float)
    for line in extracted.splitlines():
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        for node, other in ((first, second), (second, first)):
            if node in LIMIT_FF and switching(other):
                totals[node] += float(value)
    return totals


def test_every_pump_node_is_named(extracted):
    nets = set(extracted.split())
    missing = sorted(node for node in LIMIT_FF if node not in nets)
    assert not missing, f"not in the extracted netlist: {', '.join(missing)}"


@pytest.mark.parametrize("node", sorted(LIMIT_FF))
def test_pfd_coupling_into_pump_node(coupling, node):
    assert coupling[node] * 1e15 <= LIMIT_FF[node], f"{node}: {coupling[node] * 1e15:.2f} fF from the pfd's nets"
