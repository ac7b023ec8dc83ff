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
LINE = re.compile(r"^(unrouted|no_macro|open_pin|macro_pin|supply_open|supply_connected|connectivity_done)\b(.*)$", re.M)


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


def check_connectivity(work):
    script = work / "connectivity.tcl"
    log = work / "connectivity.log"
    odb = work / RESULTS / "6_final.odb"
    if not odb.exists():
        raise FlowError(f"{odb} is missing")
    script.write_text(CHECK_TCL.format(odb=odb, macro=MACRO, supplies=" ".join(SUPPLIES), work=work))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=CHECK_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"openroad's connectivity check ran over {CHECK_LIMIT_SECONDS} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"openroad's connectivity check exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if line.startswith(("unrouted", "open_pin", "supply_open")):
            print(line)
    return unconnected_pins(result.stdout)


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

    # PINS AGAINST THE EXTRACTION
    # Under signoff the LEF is held to the extracted netlist of the same layout.
    if "SIGNOFF_NETLIST" in os.environ:
        pins = check_pins(MACRO_VIEWS[0].read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        print(f"the LEF's {len(pins)} pins are the extracted netlist's ports")

    # FLOW
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work), str(CONFIG)], cwd=REPOSITORY,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")

    # ROUTE AND CONNECTIVITY
    violations = route_violations((work / ROUTE_LOG).read_text())
    unconnected = check_connectivity(work)
    print(f"route_violations = {violations}")
    print(f"unconnected_pins = {unconnected}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError) as error:
        sys.exit(f"integrate: {error}")
