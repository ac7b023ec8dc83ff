import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Nets of the macro's pins and the soutia_afe nets that each one joins.
PIN_NETS = {"IIN": ["IIN"], "VOUT": ["OUT", "FB"]}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def value(text):
    text = text.lower()
    scale = 1.0
    if text and text[-1] in UNITS:
        text, scale = text[:-1], UNITS[text[-1]]
    try:
        return float(text) * scale
    except ValueError as error:
        raise ExtractionError(f"capacitance {text!r} is not a number") from error


def capacitors(netlist):
    """Capacitors of a flat netlist as (node, node, farads)."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1], words[2], value(words[3])))
    if not found:
        raise ExtractionError("the netlist has no capacitors")
    return found


def net_capacitance(netlist, nets):
    """Total capacitance of a group of nets to everything outside the group, in fF."""
    group = set(nets)
    total = defaultdict(float)
    seen = set()
    for first, second, farads in capacitors(netlist):
        inside = [node for node in (first, second) if node in group]
        for node in (first, second):
            seen.add(node)
        if len(inside) == 1:
            total[inside[0]] += farads
    missing = group - seen
    if missing:
        raise ExtractionError(f"no capacitor on {', '.join(sorted(missing))}")
    return sum(total.values()) * 1e15


def pin_wires(macro, afe):
    """Capacitance that the wires between each pin and soutia_afe add, in fF."""
    return {pin: net_capacitance(macro, [pin]) - net_capacitance(afe, nets) for pin, nets in PIN_NETS.items()}


def main(argv):
    parser = argparse.ArgumentParser(
        description="Print the capacitance of the wires from the macro's IIN and VOUT pins to soutia_afe.")
    parser.add_argument("macro", type=Path, help="extracted soutia")
    parser.add_argument("afe", type=Path, help="extracted soutia_afe")
    args = parser.parse_args(argv[1:])
    wires = pin_wires(args.macro.read_text(), args.afe.read_text())
    for pin, farads in wires.items():
        print(f"{pin.lower()}_pin_wire_ff = {farads:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ExtractionError, OSError) as error:
        sys.exit(f"pinwires: {error}")
