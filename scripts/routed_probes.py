#!/usr/bin/env python3

import argparse
import re
import sys

# testbench probe: register in the RTL, read from its flip-flops
REGISTERS = {
    "loop_on": "control.loop_on",
    "ref_lost": "watchdog.ref_lost",
    "meter_done": "meter.done",
    "meter_count": "meter.count",
    "lead_q": "lead_q",
    "integer_part": "register_block.integer_part",
    "fraction": "register_block.fraction",
    "state_code": "control.state",
    "trim_phase": "trimmer.phase",
    "trim_saturated": "trimmer.saturated",
}

# nets of the netlist, for probes with no register of their own
NETS = {}

# as in sequencer.sv (TRIM is 7, LOCKED is 8) and trim_counter.sv (TRACK is 3)
DERIVED = {
    "lock_decided": "state_code == 4'd7 || state_code == 4'd8",
    "trim_done": "trim_phase == 2'd3 && !trim_saturated",
}


def fail(message):
    print(f"routed_probes: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--renamed", required=True)
    parser.add_argument("--wrapper", required=True)
    args = parser.parse_args()

    text = open(args.netlist).read()
    header = re.search(r"^module achillea_logic \(", text, re.MULTILINE)
    if not header:
        fail(f"no module achillea_logic in {args.netlist}")
    end = text.index("endmodule", header.end())
    body = text[header.end():end]

    # ports, in the netlist's own declarations
    ports = re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;", body, re.MULTILINE)
    if not ports:
        fail("no port declarations found")

    # Flip-flop instances are named \NAME[BIT]$_TYPE_. The kit's flops reset
    # to 0 only, so synthesis keeps a register that resets to 1 inverted, with
    # inverters at D and Q, and its probe takes ~Q.
    flops = {}
    pins = {}
    for cell, instance, name, bit, reset in re.findall(
            r"^\s*(sg13g2_\w+)\s+\\(([\w.]+)(?:\[(\d+)\])?\$_(?:DFFE?|SDFFE?)_[PN]+([01])P?_) ", body, re.MULTILINE):
        if not cell.startswith("sg13g2_dfrbp"):
            fail(f"{instance} is a {cell}, not a flip-flop with reset to 0")
        index = int(bit) if bit else None
        flops.setdefault(name, set()).add(index)
        pins[(name, index)] = f"{'~' if reset == '1' else ''}routed.\\{instance} .Q"

    # The netlist's module is renamed, and a module of the RTL's name and
    # ports around it gives the testbench the signals that it probes.
    lines = ["module achillea_logic ("]
    lines.append(",\n".join(f"    {direction} wire {width or ''}{name}" for direction, width, name in ports))
    lines.append(");")
    lines.append("")
    lines.append("    achillea_logic_routed routed (.*);")
    lines.append("")

    for probe, register in REGISTERS.items():
        bits = flops.get(register)
        if not bits:
            fail(f"no flip-flop of {register} in the netlist")
        if bits == {None}:
            lines.append(f"    wire {probe} = {pins[(register, None)]};")
            continue
        if None in bits or bits != set(range(max(bits) + 1)):
            fail(f"{register} has bits {sorted(bits, key=str)}, not a whole bus")
        width = max(bits) + 1
        concatenation = ", ".join(pins[(register, bit)] for bit in reversed(range(width)))
        lines.append(f"    wire [{width - 1}:0] {probe} = {{{concatenation}}};")

    for probe, net in NETS.items():
        if not re.search(r"\\" + re.escape(net) + r" ", body):
            fail(f"no net {net} in the netlist")
        lines.append(f"    wire {probe} = routed.\\{net} ;")

    lines.extend(f"    wire {probe} = {expression};" for probe, expression in DERIVED.items())
    lines.append("")
    lines.append("endmodule")

    with open(args.renamed, "w") as out:
        out.write(text[:header.start()] + "module achillea_logic_routed (" + text[header.end():])
    with open(args.wrapper, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
