import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from soutia.flowcheck import FlowError, route_violations, work_folder

REPOSITORY = Path(__file__).resolve().parent.parent
RUN_SCRIPT = REPOSITORY / "flow" / "run.sh"
CONFIG = REPOSITORY / "flow" / "integrate" / "config.mk"
MACRO_VIEWS = [REPOSITORY / "build" / "lef" / "soutia.lef", REPOSITORY / "build" / "layout" / "soutia.gds"]
RESULTS = "results/ihp-sg13g2/soutia_top/base"
ROUTE_LOG = "logs/ihp-sg13g2/soutia_top/base/5_2_route.log"
MACRO = "tia"
SUPPLIES = ("VDD", "VSS")
ANALOG_PINS = ("IIN", "VREF", "VOUT", "IBIAS")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STUB = REPOSITORY / "layout" / "soutia.v"
CHECK_LIMIT_SECONDS = 300

# CONNECTIVITY
# Every signal net with two or more terminals must carry routed wire, every pin
# of the macro must be on a net, and each supply net must be one piece that
# reaches every instance, the macro included.
CHECK_TCL = """\
read_db {odb}
set block [ord::get_db_block]
foreach net [$block getNets] {{
    set type [$net getSigType]
    if {{$type eq "POWER" || $type eq "GROUND"}} {{ continue }}
    set terms [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
    if {{$terms >= 2 && [$net getWire] eq "NULL"}} {{
        puts "unrouted [$net getName] $terms"
    }}
}}
set inst [$block findInst {macro}]
if {{$inst eq "NULL"}} {{
    puts "no_macro {macro}"
}} else {{
    foreach iterm [$inst getITerms] {{
        set pin [[$iterm getMTerm] getName]
        set net [$iterm getNet]
        if {{$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{
            puts "open_pin {macro}/$pin"
        }} else {{
            puts "macro_pin {macro}/$pin [[$iterm getNet] getName]"
        }}
    }}
}}
foreach net {{{supplies}}} {{
    if {{[catch {{check_power_grid -net $net -error_file {work}/power_$net.rpt}} message]}} {{
        puts "supply_open $net"
    }} else {{
        puts "supply_connected $net"
    }}
}}
puts "connectivity_done"
"""

# WIRES OVER THE MACRO
# Every routed shape of a signal net on Metal1 to Metal5 that overlaps the
# macro's outline is listed, a via on both of its metals, unless the overlap lies
# inside one of the macro's pin shapes on the same net and layer.
WIRES_TCL = """\
if {{$inst eq "NULL"}} {{ exit 1 }}
set outline [$inst getBBox]
set pins {{}}
foreach iterm [$inst getITerms] {{
    foreach shape [$iterm getGeometries] {{
        lassign $shape layer rect
        lappend pins [list [$iterm getNet] [$layer getName] \\
            [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }}
}}
set paths [odb::dbWirePathItr]
set path [odb::dbWirePath]
set item [odb::dbWirePathShape]
foreach net [$block getNets] {{
    set type [$net getSigType]
    if {{$type eq "POWER" || $type eq "GROUND"}} {{ continue }}
    set wire [$net getWire]
    if {{$wire eq "NULL"}} {{ continue }}
    $paths begin $wire
    while {{[$paths getNextPath $path]}} {{
        while {{[$paths getNextShape $item]}} {{
            set shape [$item cget -shape]
            if {{[$shape isVia]}} {{
                set via [$shape getTechVia]
                if {{$via eq "NULL"}} {{ set via [$shape getVia] }}
                set layers [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName]]
            }} else {{
                set layers [list [[$shape getTechLayer] getName]]
            }}
            set x0 [expr {{max([$shape xMin], [$outline xMin])}}]
            set y0 [expr {{max([$shape yMin], [$outline yMin])}}]
            set x1 [expr {{min([$shape xMax], [$outline xMax])}}]
            set y1 [expr {{min([$shape yMax], [$outline yMax])}}]
            if {{$x0 >= $x1 || $y0 >= $y1}} {{ continue }}
            foreach layer $layers {{
                if {{[lsearch -exact {{{metals}}} $layer] < 0}} {{ continue }}
                set on_pin 0
                foreach pin $pins {{
                    lassign $pin pin_net pin_layer u0 v0 u1 v1
                    if {{$pin_net eq $net && $pin_layer eq $layer
                          && $x0 >= $u0 && $y0 >= $v0 && $x1 <= $u1 && $y1 <= $v1}} {{
                        set on_pin 1
                    }}
                }}
                if {{!$on_pin}} {{
                    puts "over_macro [$net getName] $layer $x0 $y0 $x1 $y1"
                }}
            }}
        }}
    }}
}}
puts "wires_done"
"""

# CELLS ON THE ANALOG NETS
# Every instance other than the macro on the nets of the macro's analog pins and
# of the top's analog ports, as a buffer or a repair would put there.
ANALOG_TCL = """\
set nets {{}}
foreach pin {{{analog}}} {{
    set iterm [$inst findITerm $pin]
    if {{$iterm ne "NULL" && [$iterm getNet] ne "NULL"}} {{
        lappend nets [$iterm getNet]
    }}
    set bterm [$block findBTerm $pin]
    if {{$bterm ne "NULL"}} {{
        lappend nets [$bterm getNet]
    }}
}}
set seen {{}}
foreach net [lsort -unique $nets] {{
    puts "analog_net [$net getName]"
    foreach iterm [$net getITerms] {{
        set other [$iterm getInst]
        if {{$other eq $inst || [lsearch -exact $seen $other] >= 0}} {{ continue }}
        lappend seen $other
        puts "analog_cell [$net getName] [$other getName] [[$other getMaster] getName]"
    }}
}}
puts "analog_done"
"""
LINE = re.compile(r"^(unrouted|no_macro|open_pin|macro_pin|supply_open|supply_connected|connectivity_done)\b(.*)$", re.M)
OVER_MACRO = re.compile(r"^over_macro (\S+) (\S+)(?: (-?\d+)){4}\s*$")
ANALOG_LINE = re.compile(r"^(analog_net|analog_cell) (.*)$")


def unconnected_pins(log, supplies=SUPPLIES):
    """Counts the pins left open in the check's log, which must have run to its end."""
    found = [(kind, rest.split()) for kind, rest in LINE.findall(log)]
    kinds = [kind for kind, _ in found]
    if "connectivity_done" not in kinds:
        raise FlowError("the connectivity check did not finish")
    if "no_macro" in kinds:
        raise FlowError(f"the routed top has no instance {MACRO}")
    if "macro_pin" not in kinds and "open_pin" not in kinds:
        raise FlowError(f"the connectivity check listed no pin of {MACRO}")
    judged = {words[0] for kind, words in found if kind in ("supply_open", "supply_connected")}
    if judged != set(supplies):
        raise FlowError(f"supply nets checked: {sorted(judged)}, expected {sorted(supplies)}")
    count = 0
    for kind, words in found:
        if kind == "unrouted":
            count += int(words[1])
        elif kind in ("open_pin", "supply_open"):
            count += 1
    return count


def wires_over_macro(log):
    """Counts the top's routed shapes inside the macro's outline, from a check that ran to its end."""
    if not re.search(r"^wires_done\s*$", log, re.M):
        raise FlowError("the check of wires over the macro did not finish")
    count = 0
    for line in log.splitlines():
        if line.startswith("over_macro"):
            if not OVER_MACRO.match(line):
                raise FlowError(f"garbled line {line!r}")
            count += 1
    return count


def analog_net_cells(log, pins=ANALOG_PINS):
    """Counts the cells on the analog nets, each of which the check must have listed."""
    if not re.search(r"^analog_done\s*$", log, re.M):
        raise FlowError("the check of the analog nets did not finish")
    nets, cells = set(), set()
    for line in log.splitlines():
        match = ANALOG_LINE.match(line)
        if not match:
            continue
        words = match[2].split()
        if match[1] == "analog_net" and len(words) == 1:
            nets.add(words[0])
        elif match[1] == "analog_cell" and len(words) == 3:
            cells.add(words[1])
        else:
            raise FlowError(f"garbled line {line!r}")
    missing = sorted(set(pins) - nets)
    if missing:
        raise FlowError(f"the analog nets {missing} were not checked")
    return len(cells)


def lef_pins(text, macro="soutia"):
    """Pin names of a macro in a LEF file."""
    body = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.M | re.S)
    if not body:
        raise FlowError(f"the LEF has no macro {macro}")
    pins = re.findall(r"^\s*PIN (\S+)", body[1], re.M)
    if not pins:
        raise FlowError(f"the LEF's macro {macro} has no pins")
    return pins


def netlist_ports(text, cell="soutia"):
    """Port names of a subcircuit, continuation lines included."""
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise FlowError(f"the netlist has no subcircuit {cell}")


def check_pins(lef, netlist):
    """The LEF that the top reads must have the ports of the netlist that was extracted."""
    pins, ports = lef_pins(lef), netlist_ports(netlist)
    if sorted(pins) != sorted(ports):
        raise FlowError(f"the LEF's pins {sorted(pins)} differ from the netlist's ports {sorted(ports)}")
    return pins


def lef_directions(text, macro="soutia"):
    """Direction of each pin of a macro in a LEF file."""
    body = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.M | re.S)
    if not body:
        raise FlowError(f"the LEF has no macro {macro}")
    directions = {}
    for name, pin in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body[1], re.M | re.S):
        found = re.findall(r"^\s*DIRECTION (\S+)(?: \S+)? ;", pin, re.M)
        if len(found) != 1:
            raise FlowError(f"the LEF's pin {name} has {len(found)} DIRECTION lines")
        directions[name] = found[0].lower()
    if not directions:
        raise FlowError(f"the LEF's macro {macro} has no pins")
    return directions


def stub_ports(text, module="soutia"):
    """Direction of each port of a Verilog module with ANSI port declarations, defined or not."""
    header = re.search(rf"^\s*module\s+{module}\s*\((.*?)\);", text, re.M | re.S)
    if not header:
        raise FlowError(f"the stub has no module {module}")
    body = re.sub(r"//[^\n]*", "", header[1])
    body = re.sub(r"^\s*`\w+.*$", "", body, flags=re.M)
    ports = {}
    for item in body.split(","):
        words = item.split()
        if not words:
            continue
        if (words[0] not in ("input", "output", "inout") or not set(words[1:-1]) <= {"wire", "logic"}
                or not re.fullmatch(r"[A-Za-z_]\w*", words[-1])):
            raise FlowError(f"the stub's port declaration {item.strip()!r} is not read")
        ports[words[-1]] = words[0]
    if not ports:
        raise FlowError(f"the stub's module {module} has no ports")
    return ports


def check_stub(lef, stub):
    """The stub must declare every pin of the LEF, in the LEF's direction."""
    pins, ports = lef_directions(lef), stub_ports(stub)
    if sorted(pins) != sorted(ports):
        raise FlowError(f"the stub's ports {sorted(ports)} differ from the LEF's pins {sorted(pins)}")
    differ = [f"{name} {ports[name]} against {pins[name]}" for name in sorted(pins) if ports[name] != pins[name]]
    if differ:
        raise FlowError(f"the stub and the LEF differ in direction: {', '.join(differ)}")
    return ports


def check_routed(work):
    """Runs the checks on the routed top and returns openroad's log."""
    script = work / "connectivity.tcl"
    log = work / "connectivity.log"
    odb = work / RESULTS / "6_final.odb"
    if not odb.exists():
        raise FlowError(f"{odb} is missing")
    script.write_text(CHECK_TCL.format(odb=odb, macro=MACRO, supplies=" ".join(SUPPLIES), work=work)
                      + WIRES_TCL.format(metals=" ".join(METALS))
                      + ANALOG_TCL.format(analog=" ".join(ANALOG_PINS)))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=CHECK_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"openroad's check of the routed top ran over {CHECK_LIMIT_SECONDS} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"openroad's check of the routed top exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if line.startswith(("unrouted", "open_pin", "supply_open", "over_macro", "analog_cell")):
            print(line)
    return result.stdout


def main(argv):
    parser = argparse.ArgumentParser(
        description="Place and route the Soutia macro in a small digital top with the stock OpenROAD flow.")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/integrate)")
    args = parser.parse_args(argv[1:])

    work = work_folder(args.work, "integrate")
    for view in MACRO_VIEWS:
        if not view.exists():
            raise FlowError(f"{view.relative_to(REPOSITORY)} is missing; run make lef first")
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    # PINS AGAINST THE EXTRACTION AND THE STUB
    # Under signoff the LEF is held to the extracted netlist of the same layout.
    lef = MACRO_VIEWS[0].read_text()
    if "SIGNOFF_NETLIST" in os.environ:
        pins = check_pins(lef, Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        print(f"the LEF's {len(pins)} pins are the extracted netlist's ports")
    ports = check_stub(lef, STUB.read_text())
    print(f"the stub's {len(ports)} ports have the LEF's directions")

    # FLOW
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work), str(CONFIG)], cwd=REPOSITORY,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")

    # ROUTED TOP
    violations = route_violations((work / ROUTE_LOG).read_text())
    log = check_routed(work)
    print(f"route_violations = {violations}")
    print(f"unconnected_pins = {unconnected_pins(log)}")
    print(f"wires_over_macro = {wires_over_macro(log)}")
    print(f"analog_net_cells = {analog_net_cells(log)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError) as error:
        sys.exit(f"integrate: {error}")
