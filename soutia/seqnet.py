#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUBCKT = "soutia_seq"
PORTS = ["PD", "CLK", "bias_en", "clamp_en", "READY"]
SUPPLIES = ["VDD", "VSS"]
CLOCK_GATE = "sg13g2_lgcp_1"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def read_pin_orders(path):
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # SPICE continuation lines start with "+"
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = name.strip("_") or "net"
    return "n" + name if name[0].isdigit() else name


# ngspice folds case, so names are kept unique in lower case.
class Namer:
    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}

    def take(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


def top_module(design):
    modules = design["modules"]
    if SUBCKT not in modules:
        raise NetlistError(f"module {SUBCKT} not in the JSON netlist")
    return modules[SUBCKT]


def name_nets(module):
    names = {}
    namer = Namer(SUPPLIES)

    # PORTS
    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports are {sorted(ports)}, expected {sorted(PORTS)}")
    for port in PORTS:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = namer.take(port)

    # PUBLIC NETS, THEN YOSYS'S OWN
    netnames = sorted(module["netnames"].items(),
                      key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for netname, net in netnames:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name", 0):
                wanted = f"n{bit}"
            elif len(bits) > 1:
                wanted = spice_name(f"{netname}_{index + net.get('offset', 0)}")
            else:
                wanted = spice_name(netname)
            names[bit] = namer.take(wanted)
    return names


def instances(module, pin_orders, net_names):
    namer = Namer([])
    open_nets = Namer(SUPPLIES + list(net_names.values()))
    lines = []
    flops = 0
    gated_clocks = set()
    buffered = {}
    clocked = []

    cells = sorted(module["cells"].items(),
                   key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for ordinal, (cell_name, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in pin_orders:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit's SPICE file")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        order = pin_orders[kind]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        if not set(connections) <= set(signal_pins):
            raise NetlistError(f"cell {cell_name} ({kind}) connects {sorted(connections)}, "
                               f"the kit's pins are {sorted(signal_pins)}")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue

            # The router's netlist leaves unused outputs out.
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"pin {pin} of {cell_name} ({kind}) is not connected")
                nodes.append(open_nets.take(f"{spice_name(cell_name)}_{pin}_open"))
                continue

            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of {cell_name} is tied to constant '{bit}'; "
                                   "map constants to tie cells")
            nodes.append(net_names[bit])

        if cell.get("hide_name", 0):
            wanted = f"x{ordinal}_{kind.removeprefix('sg13g2_')}"
        else:
            wanted = "x" + spice_name(cell_name)
        lines.append(f"{namer.take(wanted)} {' '.join(nodes)} {kind}")

        if kind == CLOCK_GATE:
            gated_clocks.add(connections["GCLK"][0])
        elif "CLK" in connections:
            flops += 1
            clocked.append((cell_name, connections["CLK"][0]))
        elif sorted(connections) == ["A", "X"]:
            buffered[connections["X"][0]] = connections["A"][0]

    # Every flop must sit behind the clock gate, or it is clocked in sleep. The
    # clock tree's buffers are followed back to the gate.
    for cell_name, bit in clocked:
        source = bit
        for _ in range(len(buffered) + 1):
            if source in gated_clocks or source not in buffered:
                break
            source = buffered[source]
        if source not in gated_clocks:
            raise NetlistError(f"flop {cell_name} is clocked by {net_names[bit]}, "
                               f"not by a {CLOCK_GATE} output")
    return lines, flops


def main(argv):
    parser = argparse.ArgumentParser(
        description="Write soutia_seq as a SPICE subcircuit of the kit's standard cells.")
    parser.add_argument("json", help="netlist written by Yosys's write_json")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="kit standard-cell SPICE file "
                        "(default: $PDK_ROOT/" + KIT_CELLS + ")")
    args = parser.parse_args(argv[1:])

    cells_path = args.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            raise NetlistError("PDK_ROOT is not set and --cells was not given")
        cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)

    with open(args.json) as handle:
        design = json.load(handle)
    module = top_module(design)
    pin_orders = read_pin_orders(cells_path)
    net_names = name_nets(module)
    lines, flops = instances(module, pin_orders, net_names)

    command = " ".join(["python3", "soutia/seqnet.py"] + argv[1:])
    text = [
        f"* Generated by soutia/seqnet.py from {args.json}, do not edit.",
        f"* {command}",
        f"* {len(lines)} cells, {flops} flops",
        "",
        f".subckt {SUBCKT} {' '.join(SUPPLIES + PORTS)}",
        *lines,
        f".ends {SUBCKT}",
        "",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(text))
    print(f"{args.output}: {len(lines)} cells, {flops} flops")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        sys.exit(f"seqnet: {error}")
