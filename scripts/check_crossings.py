#!/usr/bin/env python3

import argparse
import json
import re
import sys

GATES = {
    "$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
    "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_",
}
FLOP_FAMILIES = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
                 "$_ALDFF_", "$_ALDFFE_")


def flop_family(cell_type):
    for family in FLOP_FAMILIES:
        if cell_type.startswith(family):
            return family
    return None


# the R and S pins of $_SDFF cells are synchronous, all others asynchronous
def pin_roles(cell_type):
    family = flop_family(cell_type)
    data = {"D", "E"}
    asynchronous = {"AD", "L"}
    if family.startswith("$_SDFF"):
        data |= {"R"}
    else:
        asynchronous |= {"R", "S"}
    return data, asynchronous


class Netlist:
    def __init__(self, module, async_inputs):
        self.cells = module["cells"]
        self.ports = module["ports"]
        self.names = {}
        for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = name if len(net["bits"]) == 1 else f"{name}[{index}]"

        self.input_bits = {}
        self.output_bits = set()
        for name, port in self.ports.items():
            for bit in port["bits"]:
                if port["direction"] == "input":
                    self.input_bits[bit] = name
                else:
                    self.output_bits.add(bit)
        self.async_inputs = set(async_inputs)
        missing = self.async_inputs - {name for name, port in self.ports.items() if port["direction"] == "input"}
        if missing:
            raise SystemExit(f"check_crossings: no input port {', '.join(sorted(missing))}")

        self.driver = {}
        self.loads = {}
        self.flops = {}
        for name, cell in self.cells.items():
            cell_type = cell["type"]
            if cell_type not in GATES and flop_family(cell_type) is None:
                raise SystemExit(f"check_crossings: cell {name} of type {cell_type} is not handled")
            for pin, bits in cell["connections"].items():
                for bit in bits:
                    if not isinstance(bit, int):
                        continue
                    if cell["port_directions"][pin] == "output":
                        self.driver[bit] = (name, pin)
                    else:
                        self.loads.setdefault(bit, []).append((name, pin))
            if flop_family(cell_type):
                clock = cell["connections"]["C"][0]
                if clock not in self.input_bits:
                    raise SystemExit(f"check_crossings: flip-flop {self.flop_name(name)} is clocked by "
                                     f"{self.names.get(clock, clock)}, not by an input port")
                edge = "falling" if cell_type[len(flop_family(cell_type))] == "N" else "rising"
                self.flops[name] = (self.input_bits[clock], edge)
        self.clocks = sorted({domain for domain, _ in self.flops.values()})
        self.cone_cache = {}

    def flop_name(self, cell):
        return self.names.get(self.cells[cell]["connections"]["Q"][0], cell)

    # clocks and asynchronous inputs that reach a bit through gates
    def sources(self, bit):
        if not isinstance(bit, int):
            return frozenset()
        if bit in self.cone_cache:
            return self.cone_cache[bit]
        # an empty entry first, so a combinational loop ends the walk
        self.cone_cache[bit] = frozenset()
        if bit in self.input_bits:
            name = self.input_bits[bit]
            found = frozenset([name]) if name in self.async_inputs else frozenset()
        elif bit not in self.driver:
            found = frozenset()
        else:
            cell, _ = self.driver[bit]
            if cell in self.flops:
                found = frozenset([self.flops[cell][0]])
            else:
                found = frozenset()
                connections = self.cells[cell]["connections"]
                directions = self.cells[cell]["port_directions"]
                for pin, bits in connections.items():
                    if directions[pin] == "input":
                        for source in bits:
                            found |= self.sources(source)
        self.cone_cache[bit] = found
        return found

    def direct_source(self, bit):
        if bit in self.input_bits and self.input_bits[bit] in self.async_inputs:
            return self.input_bits[bit]
        cell, _ = self.driver.get(bit, (None, None))
        return self.flops[cell][0] if cell in self.flops else None


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# A reset from another domain may enter only through a reset synchroniser: a
# chain of at least two plain flip-flops of one domain on the same reset net,
# the first loading a constant and each next one the Q of the one before, every
# Q but the last driving only the next stage. Returns the chain's flops in
# order, or a reason.
def reset_chain(netlist, cell):
    domain = netlist.flops[cell][0]
    reset_bit = netlist.cells[cell]["connections"].get("R", [None])[0]
    stages = [other for other, (other_domain, _) in netlist.flops.items()
              if other_domain == domain and netlist.cells[other]["connections"].get("R", [None])[0] == reset_bit]
    for stage in stages:
        cell_type = netlist.cells[stage]["type"]
        if not cell_type.startswith("$_DFF_") or len(cell_type) != len("$_DFF_PN0_"):
            return None, f"{netlist.flop_name(stage)} is a {cell_type}, not a plain flip-flop with a reset"
    first = [stage for stage in stages if not isinstance(netlist.cells[stage]["connections"]["D"][0], int)]
    if len(first) != 1:
        return None, f"{len(first)} flip-flops on its reset load a constant, not one"
    chain = first
    while len(chain) < len(stages):
        q_bit = netlist.cells[chain[-1]]["connections"]["Q"][0]
        loads = netlist.loads.get(q_bit, [])
        following = [load for load, pin in loads if load in stages and pin == "D"]
        if len(loads) != 1 or len(following) != 1 or q_bit in netlist.output_bits:
            return None, f"{netlist.flop_name(chain[-1])} does not drive the next stage alone"
        chain.append(following[0])
    if len(chain) < 2:
        return None, "the synchroniser has one stage"
    return chain, None


def check(netlist):
    crossings = []
    reset_crossings = []
    violations = []
    for cell, (domain, edge) in sorted(netlist.flops.items(), key=lambda item: natural(netlist.flop_name(item[0]))):
        cell_type = netlist.cells[cell]["type"]
        connections = netlist.cells[cell]["connections"]
        data_pins, async_pins = pin_roles(cell_type)
        name = netlist.flop_name(cell)

        for pin in sorted(async_pins & connections.keys()):
            foreign = {source for source in netlist.sources(connections[pin][0]) if source != domain}
            if not foreign:
                continue
            origin = ", ".join(sorted(foreign))
            chain, reason = reset_chain(netlist, cell) if pin == "R" else (None, f"pin {pin} is not a reset")
            if chain is None:
                violations.append(f"{name}: asynchronous pin {pin} is fed from {origin}, and {reason}")
            elif cell == chain[0]:
                stages = ", then ".join(netlist.flop_name(stage) for stage in chain)
                reset_crossings.append(f"{origin} -> {domain}: reset through {stages}")

        foreign = set()
        for pin in data_pins & connections.keys():
            foreign |= {source for source in netlist.sources(connections[pin][0]) if source != domain}
        if not foreign:
            continue

        origin = ", ".join(sorted(foreign))
        problems = []
        d_bit = connections["D"][0]
        if netlist.direct_source(d_bit) not in foreign or len(foreign) > 1:
            problems.append(f"its D input is not taken straight from a flip-flop of {origin}")
        if flop_family(cell_type) != "$_DFF_":
            problems.append(f"it is a {cell_type}, with an enable or a synchronous reset")

        q_bit = connections["Q"][0]
        loads = netlist.loads.get(q_bit, [])
        second = None
        if q_bit in netlist.output_bits:
            problems.append("its output leaves the netlist")
        if len(loads) != 1:
            problems.append(f"it drives {len(loads)} loads, not one")
        else:
            load_cell, load_pin = loads[0]
            if load_cell not in netlist.flops or load_pin != "D":
                problems.append(f"it drives pin {load_pin} of a {netlist.cells[load_cell]['type']} cell, "
                                "not the D input of a flip-flop")
            elif netlist.flops[load_cell][0] != domain:
                problems.append(f"its second flip-flop is clocked by {netlist.flops[load_cell][0]}")
            else:
                second = netlist.flop_name(load_cell)

        if problems:
            violations.append(f"{name} ({domain} {edge}, from {origin}): " + "; ".join(problems))
        else:
            crossings.append(f"{origin} -> {domain}: {name} ({edge} edge), then {second}")
    return crossings, reset_crossings, violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from the Yosys write_json command")
    parser.add_argument("--top", help="module to check (the only module by default)")
    parser.add_argument("--async", dest="async_inputs", action="append", default=[], metavar="PORT",
                        help="an input with no clock, checked as a domain of its own")
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        modules = json.load(handle)["modules"]
    if arguments.top is None and len(modules) != 1:
        raise SystemExit(f"check_crossings: the netlist holds {len(modules)} modules, flatten it or give --top")
    module = modules[arguments.top] if arguments.top else next(iter(modules.values()))

    netlist = Netlist(module, arguments.async_inputs)
    crossings, reset_crossings, violations = check(netlist)
    print(f"crossing check: {len(netlist.flops)} flip-flops, clocks {' '.join(netlist.clocks)}, "
          f"asynchronous inputs {' '.join(sorted(netlist.async_inputs)) or 'none'}")
    for line in crossings + reset_crossings:
        print(f"  {line}")
    for line in violations:
        print(f"VIOLATION {line}")
    print(f"crossings = {len(crossings)}")
    print(f"reset_crossings = {len(reset_crossings)}")
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
