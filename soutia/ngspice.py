import concurrent.futures
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
MAX_PARALLEL_RUNS = 2
RUN_LIMIT_SECONDS = 170

OSDI_FILES = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Lines of a batch log that mean the results can't be trusted
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"simulation interrupted",
        r"timestep too small",
        r"doanalyses",
        r"aborted",
        r"no such vector",
        r"is not available",
        r"singular matrix",
        r"could ?n[o']t be loaded",
        r"cannot open",
    )
]


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def describe(self):
        return f"{self.name} ({self.process}, {self.vdd:.2f} V, {self.temp:g} C)"


CORNERS = {
    "typ": Corner("typ", "tt", 1.2, 27, "typ", "typ"),
    "slow_cold": Corner("slow_cold", "ss", 1.08, -20, "wcs", "wcs"),
    "slow_hot": Corner("slow_hot", "ss", 1.08, 85, "wcs", "wcs"),
}


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in ["models/cornerMOSlv.lib", "models/cornerRES.lib", "models/cornerCAP.lib"]:
        if not (folder / name).is_file():
            raise SimulationError(f"kit file missing: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/{name}")
    return folder


def model_lines(corner, mismatch=False):
    # ngspice expands no environment variable inside .lib, so the path is written out
    models = kit_folder() / "models"
    mos = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
    ])


def control_start():
    osdi = kit_folder() / "osdi"
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"pre_osdi {osdi / name}" for name in OSDI_FILES]
    return "\n".join(lines)


def circuit_includes(names):
    paths = [REPOSITORY / "circuits" / f"{name}.spice" for name in names]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"circuit missing: {path.relative_to(REPOSITORY)}")
    return "\n".join(f".include {path}" for path in paths)


def run(deck, name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=RUN_LIMIT_SECONDS,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {RUN_LIMIT_SECONDS} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def run_all(jobs):
    """Run (deck, name, folder) jobs, two at a time, and return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def read_prints(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    result = {}
    for name in names:
        value = values.get(name.lower())
        if value is None or not np.isfinite(value):
            raise SimulationError(f"value {name} missing from the ngspice log")
        result[name] = value
    return result


def read_table(path, names, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"data file missing: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"data file empty: {path}")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"unreadable number in {path}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SimulationError(f"garbled data file: {path}")

    columns = {"scale": data[:, 0]}
    for name in names:
        positions = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if complex_values:
            if len(positions) != 2:
                raise SimulationError(f"complex vector {name} missing from {path}")
            columns[name] = data[:, positions[0]] + 1j * data[:, positions[1]]
        else:
            if len(positions) != 1:
                raise SimulationError(f"vector {name} missing from {path}")
            columns[name] = data[:, positions[0]]
    return columns
