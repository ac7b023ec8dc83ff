import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
RUN_SCRIPT = REPOSITORY / "flow" / "run.sh"
SDC = REPOSITORY / "flow" / "soutia_seq.sdc"
RESULTS = "results/ihp-sg13g2/soutia_seq/base"
ROUTE_LOG = "logs/ihp-sg13g2/soutia_seq/base/5_2_route.log"
LIBERTY_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_LIMIT_SECONDS = 300

# One corner a session, so that no clock latency mixes corners.
TIMING_TCL = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
"""

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
# With no timed path OpenSTA gives a slack of about 1e39.
NO_PATH = 1e20


class FlowError(Exception):
    pass


def route_violations(log):
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"violation count {counts[-1]!r} is not a whole number")
    return int(counts[-1])


def read_slack(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {name} in the timing log, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{name} {found[0]!r} is not a number")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"{name} is {found[0]}, so no path was timed")
    return value


def corner_slacks(log):
    warning = re.search(r"^Warning: There (?:is|are) .*$", log, re.M)
    if warning:
        raise FlowError(f"check_setup: {warning[0]}")
    return read_slack(log, "setup_slack"), read_slack(log, "hold_slack")


def time_corner(work, corner):
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR / CORNERS[corner]
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(liberty=liberty, results=work / RESULTS, sdc=SDC))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMING_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"openroad timing at {corner} ran over {TIMING_LIMIT_SECONDS} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"openroad timing at {corner} exited with {result.returncode}, see {log}")
    return corner_slacks(result.stdout)


def work_folder(option, name):
    """The flow's folder: the one given, else NAME in signoff's run folder."""
    if option:
        return Path(option)
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / name
    raise FlowError("give --work or set SIGNOFF_DIR")


def main(argv):
    parser = argparse.ArgumentParser(
        description="Run the stock OpenROAD flow on soutia_seq and print its sign-off figures.")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow)")
    args = parser.parse_args(argv[1:])

    work = work_folder(args.work, "flow")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    work = work.resolve()

    # FLOW
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=REPOSITORY, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")

    # ROUTE
    violations = route_violations((work / ROUTE_LOG).read_text())

    # TIMING
    setup = []
    hold = []
    for corner in CORNERS:
        corner_setup, corner_hold = time_corner(work, corner)
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError) as error:
        sys.exit(f"flowcheck: {error}")
