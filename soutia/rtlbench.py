import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from model.fit import FitError, fit_blocks, signoff_environment
from soutia import ngspice

REPOSITORY = ngspice.REPOSITORY
RTL = REPOSITORY / "rtl" / "soutia_seq.sv"
ROUTED = REPOSITORY / "build" / "rtl" / "soutia_seq_routed.v"
MODEL_SOURCE = REPOSITORY / "model" / "soutia.va"
BENCHES = REPOSITORY / "benches"
DECK = BENCHES / "seq_model.sp"
COSIM = BENCHES / "soutia_seq_cosim.sv"
DELAYS = BENCHES / "soutia_seq_delays.sdf"
RESET_BENCH = BENCHES / "soutia_seq_reset_tb.sv"
CELL_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
TOOL_LIMIT_SECONDS = 120

# The deck's vvp file and delay file are named in benches/seq_model.sp and
# benches/soutia_seq_cosim.sv, relative to the folder that ngspice runs in.
COSIM_TARGET = "soutia_seq_cosim.vvp"
DELAYS_TARGET = "soutia_seq_delays.sdf"

# Lines of the co-simulation that ngspice itself does not treat as errors
COSIM_FAILURES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"d_cosim failed",
        r"no entry function",
        r"unable to open",
        r"^\s*SDF (ERROR|WARNING)",
    )
]


class BenchError(Exception):
    pass


# RESULT LINES

def read_count(log, name):
    """The whole number printed once in the log as 'name = value'.

    ngspice prints whole numbers in exponent form (3.000000e+00), Icarus as digits.
    """
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} in the log, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{name} {found[0]!r} is not a number") from error
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise BenchError(f"{name} {found[0]!r} is not a count")
    return int(value)


def check_cosim_log(log, name):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in COSIM_FAILURES):
            raise BenchError(f"{name}: {line.strip()}")


# TOOLS

def run_tool(command, name, folder):
    log_path = Path(folder) / f"{name}.log"
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TOOL_LIMIT_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: {command[0]} ran past {TOOL_LIMIT_SECONDS} s") from error
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"kit cell models missing: {path}")
    return paths


def compile_icarus(sources, top, target, folder, specify=False):
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"source missing: {path}")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)]
    if specify:
        command.append("-gspecify")
    command += [str(path) for path in list(sources) + cell_models()]
    return run_tool(command, f"{Path(target).stem}.compile", folder)


def compile_model(folder):
    target = Path(folder) / "soutia.osdi"
    target.unlink(missing_ok=True)
    run_tool(["openvaf", str(MODEL_SOURCE), "-o", str(target)], "openvaf", folder)
    if not target.is_file():
        raise BenchError("openvaf wrote no soutia.osdi")
    return target


# SELF-CHECKING BENCH AROUND THE MODEL

def deck_text(osdi, header, parameters):
    """benches/seq_model.sp with signoff's corner, the fitted parameters, absolute includes and the model's OSDI."""
    if not DECK.is_file():
        raise BenchError(f"deck missing: {DECK}")
    title, *body = DECK.read_text().splitlines()
    lines = [title, f".include {header}"]
    lines += [f".param fit_{name}={value:.6g}" for name, value in parameters.items()]
    for line in body:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            path = REPOSITORY / include.group(1)
            if not path.is_file():
                raise BenchError(f"{DECK.name} includes a missing file: {include.group(1)}")
            line = f".include {path}"
        elif line.strip().lower() == ".control":
            line = "\n".join([".control", ngspice.control_start(), f"pre_osdi {osdi}"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def fitted_parameters(header, netlist, folder, temperature):
    # The model bench's own fit, on the same extracted core and bias at the same corner
    try:
        parameters, _ = fit_blocks(header, netlist, folder, temperature)
    except (ngspice.SimulationError, FitError) as error:
        raise BenchError(f"model fit: {error}") from error
    return parameters


def model_bench(folder, header, parameters):
    log = compile_icarus([COSIM, RTL], "soutia_seq_cosim", folder / COSIM_TARGET, folder, specify=True)
    if "Omitting $sdf_annotate" in log:
        raise BenchError("iverilog left out the delay cells' annotation")
    if not DELAYS.is_file():
        raise BenchError(f"delay file missing: {DELAYS}")
    shutil.copyfile(DELAYS, folder / DELAYS_TARGET)
    osdi = compile_model(folder)
    try:
        log = ngspice.run(deck_text(osdi, header, parameters), "seq_model", folder)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error
    check_cosim_log(log, "seq_model")
    return read_count(log, "failures"), read_count(log, "checks")


# RESET TEST

def reset_test(design, name, folder):
    if not Path(design).is_file():
        raise BenchError(f"netlist missing: {design} (make rtl-netlists builds it)")
    target = folder / f"{name}.vvp"
    compile_icarus([RESET_BENCH, design], "soutia_seq_reset_tb", target, folder)
    log = run_tool(["vvp", "-n", str(target)], name, folder)
    return read_count(log, "failures"), read_count(log, "reset_unknowns")


# BENCH

def run_bench(folder, header, netlist, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    start = time.perf_counter()

    parameters = fitted_parameters(header, netlist, folder / "fit", temperature)
    figures += [("fit_a0_db", round(20 * math.log10(parameters["a0"]), 2)),
                ("fit_rf_kohm", round(parameters["rf"] / 1e3, 3))]
    failures, checks = model_bench(folder, header, parameters)
    figures += [("seq_model_failures", failures), ("seq_model_checks", checks)]
    total_failures = failures
    total_unknowns = 0

    for design, name in ((RTL, "reset_rtl"), (ROUTED, "reset_routed")):
        failures, unknowns = reset_test(design, name, folder)
        figures += [(f"{name}_failures", failures), (f"{name}_unknowns", unknowns)]
        total_failures += failures
        total_unknowns += unknowns

    figures += [("failures", total_failures), ("reset_unknowns", total_unknowns),
                ("run_s", round(time.perf_counter() - start, 1))]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(
        description="Run the sequencer's bench around the model and its reset test in Icarus.")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv[1:])

    if args.work:
        folder = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("give --work or set SIGNOFF_DIR")

    try:
        header, netlist, _, temperature = signoff_environment()
    except ngspice.SimulationError as error:
        raise BenchError(f"{error}; the fit needs signoff's netlists (make rtl-bench runs signoff sim)") from error
    figures = run_bench(folder.resolve(), header, netlist, temperature)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError) as error:
        sys.exit(f"rtlbench: {error}")
