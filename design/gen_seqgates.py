#!/usr/bin/env python3
# ============================================================================
# gen_seqgates.py  writes seqgates.sp from the flow's gate netlist
# ============================================================================
import argparse
import collections
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULE = "* " + "=" * 76
FLOW_NETLIST = "build/seq_flow/results/ihp-sg13g2/sawram_seq/base/6_final.v"
KIT_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ports in the order of rtl/sawram_seq.sv, then the supplies
SEQUENCER_PORTS = ["clk", "rst_n", "ret", "vdd_ok", "ret_ack", "ready", "wl_en", "clamp", "s1", "s2", "s3", "s4", "st"]
SUPPLIES = ["VDD", "VSS"]

# Fill cells hold no device in the kit's SPICE and are left out. Decap and
# antenna cells are kept, because their devices leak.
PHYSICAL_ONLY = re.compile(r"sg13g2_fill_\d+$")

# An output left open only leaves a net dangling. Any other open pin fails.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


class NetlistError(Exception):
    pass


Instance = collections.namedtuple("Instance", "cell name pins line")
Module = collections.namedtuple("Module", "name ports directions wires instances")


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def kit_pins(text):
    """Pin order of every .subckt in the kit's SPICE, by cell name."""
    joined = re.sub(r"\n\s*\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"kit SPICE: a .subckt line without a name: {line!r}")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("kit SPICE: no .subckt found")
    return pins


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<literal>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<mark>[(),.;:\[\]=])
""", re.X)


def tokens(text):
    """(kind, value, line) for the structural Verilog that the flow writes."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match[0]
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            yield kind, value, line
        line += value.count("\n") if kind == "space" else 0
        position = match.end()


class Parser:
    def __init__(self, text):
        self.tokens = list(tokens(text))
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("the netlist ends before endmodule")
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        found = self.peek()
        if kind and found[0] != kind or value and found[1] != value:
            wanted = value or kind
            raise NetlistError(f"line {found[2]}: expected {wanted}, found {found[1]!r}")
        self.index += 1
        return found

    def names(self):
        """NAME {, NAME} ; with no range, since the flow writes every bit apart."""
        found = [self.take("name")[1]]
        while self.peek()[1] == ",":
            self.take()
            found.append(self.take("name")[1])
        self.take(value=";")
        return found

    def module(self):
        self.take(value="module")
        name = self.take("name")[1]
        self.take(value="(")
        ports = [self.take("name")[1]]
        while self.peek()[1] == ",":
            self.take()
            ports.append(self.take("name")[1])
        self.take(value=")")
        self.take(value=";")

        directions, wires, instances = {}, set(), []
        while True:
            keyword, word, line = self.peek()
            if keyword == "name" and word == "endmodule":
                self.take()
                break
            if keyword != "name":
                raise NetlistError(f"line {line}: expected a declaration or an instance, found {word!r}")
            if word in ("input", "output", "inout"):
                self.take()
                if self.peek()[1] == "[":
                    raise NetlistError(f"line {line}: bus port; the converter takes single bits only")
                for port in self.names():
                    directions[port] = word
            elif word == "wire":
                self.take()
                if self.peek()[1] == "[":
                    raise NetlistError(f"line {line}: bus wire; the converter takes single bits only")
                wires.update(self.names())
            elif word in ("assign", "reg", "always", "initial", "parameter", "supply0", "supply1"):
                raise NetlistError(f"line {line}: '{word}' is not gate-level structure")
            else:
                instances.append(self.instance())

        if self.index != len(self.tokens):
            raise NetlistError(f"line {self.tokens[self.index][2]}: text after endmodule")
        return Module(name, ports, directions, wires, instances)

    def instance(self):
        cell, line = self.take("name")[1], self.peek()[2]
        name = self.take("name")[1]
        self.take(value="(")
        pins = {}
        while self.peek()[1] != ")":
            if pins:
                self.take(value=",")
            self.take(value=".")
            pin = self.take("name")[1]
            self.take(value="(")
            net = None
            if self.peek()[1] != ")":
                kind, net, where = self.take()
                if kind != "name":
                    raise NetlistError(f"line {where}: pin {pin} of {name} is tied to {net!r}, which is no net")
                if self.peek()[1] == "[":
                    raise NetlistError(f"line {where}: bit select on {net}; the converter takes single bits only")
            self.take(value=")")
            if pin in pins:
                raise NetlistError(f"line {line}: pin {pin} of {name} is given twice")
            pins[pin] = net
        self.take(value=")")
        self.take(value=";")
        return Instance(cell, name, pins, line)


def parse_verilog(text):
    return Parser(text).module()


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"\W", "_", name)


def to_spice(module, pins, source, subckt, order=None):
    """The module as one .subckt of kit cells, pins in the kit's order."""
    order = list(order or module.ports)
    if sorted(order) != sorted(module.ports):
        raise NetlistError(f"ports {sorted(module.ports)} do not match the order given, {sorted(order)}")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")

    # node names, distinct after sanitising and in any case
    nets = {}
    taken = {supply.lower(): supply for supply in SUPPLIES}
    for net in [*module.ports, *sorted(module.wires)]:
        node = spice_name(net)
        if node.lower() in taken and taken[node.lower()] != net:
            raise NetlistError(f"nets {taken[node.lower()]} and {net} both become node {node}")
        taken[node.lower()] = net
        nets[net] = node

    # instances
    lines, counts, left_out, names = [], collections.Counter(), collections.Counter(), {}
    drivers, readers = collections.defaultdict(list), collections.defaultdict(list)
    for instance in module.instances:
        where = f"line {instance.line}: {instance.cell} {instance.name}"
        if PHYSICAL_ONLY.match(instance.cell):
            if any(net for net in instance.pins.values()):
                raise NetlistError(f"{where}: a fill cell with signal pins")
            left_out[instance.cell] += 1
            continue
        if instance.cell not in pins:
            raise NetlistError(f"{where}: the kit has no such cell")
        order_of_cell = pins[instance.cell]
        signal_pins = [pin for pin in order_of_cell if pin not in SUPPLIES]
        if extra := sorted(set(instance.pins) - set(signal_pins)):
            raise NetlistError(f"{where}: the kit cell has no pin {', '.join(extra)}")

        nodes = []
        for pin in order_of_cell:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            net = instance.pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{where}: input pin {pin} is not connected")
                nodes.append(f"open_{spice_name(instance.name)}_{pin}")
                continue
            if net not in nets:
                raise NetlistError(f"{where}: net {net} on pin {pin} is not declared")
            (drivers if pin in OUTPUT_PINS else readers)[net].append(f"{instance.name}.{pin}")
            nodes.append(nets[net])

        element = "X" + spice_name(instance.name)
        if element.lower() in names:
            raise NetlistError(f"instances {names[element.lower()]} and {instance.name} both become {element}")
        names[element.lower()] = instance.name
        lines.append((element, nodes, instance.cell))
        counts[instance.cell] += 1

    # one driver for every net that is read or leaves the block
    for net in nets:
        driven = drivers.get(net, [])
        if module.directions.get(net) == "input":
            if driven:
                raise NetlistError(f"input {net} is also driven by {', '.join(driven)}")
        elif len(driven) > 1:
            raise NetlistError(f"net {net} has {len(driven)} drivers: {', '.join(driven)}")
        elif not driven and (readers.get(net) or module.directions.get(net) == "output"):
            raise NetlistError(f"net {net} is read but nothing drives it")

    if not lines:
        raise NetlistError("the netlist holds no kit cell")

    width = max(len(element) for element, _, _ in lines)
    header = [RULE, f"* {subckt}.sp  mode sequencer as the flow's kit cells", RULE,
              "* Generated by design/gen_seqgates.py from the flow's netlist",
              f"* {source}; do not edit by hand.",
              "* Fill cells hold no device and are left out: "
              + (", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())) or "none placed") + ".",
              "* No wiring parasitics.", "", f"* {sum(counts.values())} cells"]
    header += [f"*   {cell:<24}{count:>4}" for cell, count in sorted(counts.items())]
    header.append("")
    body = [f".subckt {subckt} {' '.join(nets[port] for port in order)} {' '.join(SUPPLIES)}", ""]
    body += [f"{element:<{width}}  {' '.join(nodes)}  {cell}" for element, nodes, cell in lines]
    body += ["", f".ends {subckt}", ""]
    return "\n".join(header + body)


def convert(verilog_path, kit_path, source, subckt="seqgates", order=None):
    for path, what in ((verilog_path, "gate netlist"), (kit_path, "kit SPICE")):
        if not Path(path).is_file():
            raise NetlistError(f"{what} {path} does not exist")
    module = parse_verilog(Path(verilog_path).read_text())
    return to_spice(module, kit_pins(Path(kit_path).read_text()), source, subckt, order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sequencer's gate netlist as kit-cell SPICE.")
    parser.add_argument("--verilog", default=FLOW_NETLIST, help="the flow's netlist, from the project's root")
    parser.add_argument("--kit", default=os.path.expandvars(KIT_SPICE))
    parser.add_argument("--out", default="design/seqgates.sp")
    args = parser.parse_args(argv)

    try:
        text = convert(ROOT / args.verilog, args.kit, args.verilog, "seqgates", SEQUENCER_PORTS)
    except NetlistError as error:
        sys.exit(f"gen_seqgates: {error}")
    (ROOT / args.out).write_text(text)
    print(f"gen_seqgates: wrote {args.out}")


if __name__ == "__main__":
    main()
