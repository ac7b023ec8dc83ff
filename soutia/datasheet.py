import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from soutia.netlist import CircuitError, parse_value
from soutia.ngspice import FAILURE_PATTERNS

REPOSITORY = Path(__file__).resolve().parent.parent
RUN = "build/signoff/soutia"
CONFIG = "signoff/soutia.toml"
MONTE_CARLO_RECORD = "doc/montecarlo.md"
MONTE_CARLO_VDD = 1.08
IBIAS_RECORD = "doc/ibias.md"
IBIAS_SWEEP = "Sweep of the line's capacitance"
IBIAS_HEADER = ["Corner", "Line (pF)", "IBIAS error at release (mV)", "Output error after READY (%)",
                "Peak into the sink (uA)", "VDD at wake, low-passed (uA)"]
IBIAS_LIMITS = (3.0, 1.0, 20.0)        # the rows wake_ibias_settled, settling_after_ready, wake_ibias_current
FIXTURE_LINE_PF = 2.0
FIXTURE = "benches/fixture.sp"
PLOTS = "build/datasheet/plots.json"
LIMITS_RUN = "build/datasheet/limits"
LIMIT_BENCHES = ("overload", "pdcap", "track")
# Command benches that simulate no analog cell
LOGIC_BENCHES = {
    "rtl": "RTL and routed netlist in Icarus, with the Verilog-A model in ngspice",
    "flow": "routed sequencer, timed in OpenROAD",
}
MACRO = "circuits/soutia.spice"
LAYOUT = "build/layout/soutia_core.gds"
LAYOUT_PICTURE = "doc/soutia_core_layout.png"
MACRO_LAYOUT = "build/layout/soutia.gds"
MACRO_LEF = "build/lef/soutia.lef"
MACRO_STUB = "layout/soutia.v"
MACRO_PICTURE = "doc/soutia_layout.png"
OUTPUT = "doc/datasheet.md"
COMMAND = "make datasheet"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
CELL_HEADER = re.compile(r"\*\s+(?P<cell>\w+)(?P<extracted>, extracted\b.*)?")
SUBCKT = re.compile(r"\.subckt\s+(?P<cell>\S+)", re.IGNORECASE)
CLOCK_PERIOD_NS = 125.0

# ngspice warns of a singular matrix on the first Newton step of some operating points of the
# extracted core and then converges by gmin stepping. Each bench checks its own operating point
# before it prints a figure, so that warning alone does not void a log here.
LOG_FAILURES = [pattern for pattern in FAILURE_PATTERNS if "singular" not in pattern.pattern]


class DatasheetError(Exception):
    pass


# PORTS
# checked against the macro's subcircuit line, so that a renamed or added pin fails

PORTS = [
    ("VDD", "supply", "1.08 V to 1.32 V, analog and sequencer"),
    ("VSS", "ground", "0 V"),
    ("IIN", "inout, analog", "photodiode cathode, anode on VSS. Photocurrent drawn out of IIN raises VOUT, "
                     "and the loop holds IIN at VREF"),
    ("VREF", "inout, analog", "0.45 V reference from the chip, the amplifier's non-inverting input and the clamp level. "
                      "It carries the photocurrent in sleep"),
    ("VOUT", "inout, analog", "VREF plus 100 kOhm times the photocurrent, into the ADC's 1 pF sampling capacitor"),
    ("IBIAS", "inout, analog", "10 uA drawn out of the pin by the chip's bias source. No current flows in power-down"),
    ("PD", "input", "power-down, high for sleep, asynchronous to CLK. PD must be high while VDD comes up"),
    ("CLK", "input", "8 MHz wake clock. It may keep running in sleep"),
    ("READY", "output", "rises once VOUT has settled after wake, low in sleep"),
]


# READING

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DatasheetError(f"{path}: empty {what}")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


@dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    about: str
    unit: str
    stretch: bool
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def title(self):
        """The row's definition up to its first comma, colon or semicolon."""
        return re.split(r"[,;:]", self.about, maxsplit=1)[0].strip()


@dataclass
class Config:
    name: str
    rows: dict
    corners: dict
    cells: set


def read_config(path, root=REPOSITORY):
    """Rows, corners and cells of a sign-off configuration and the files that it includes."""
    path = Path(path)
    top = read_toml(path)
    sources = [top]
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        sources.append(read_toml(Path(root) / include))

    rows, corners, cells = {}, {}, set()
    for source in sources:
        for row in source.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            rows[row["name"]] = SpecRow(row["name"], row["figure"], row.get("about", row["name"]),
                                        row.get("unit", ""), bool(row.get("stretch", False)),
                                        tuple(sorted(row.get("at", {}).items())))
        for corner in source.get("corner", []):
            corners[corner["name"]] = corner
        cells.update(source.get("library", {}).get("cells", []))
        cells.update(cell["name"] for cell in source.get("cell", []) if "name" in cell)
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    if not corners:
        raise DatasheetError(f"{path}: no corner")
    return Config(top.get("name", path.stem), rows, corners, cells)


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str


def split_markdown_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of the command's spec/table.md, in its order."""
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip()]
    if split_markdown_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is {lines[0]!r}, not the command's table")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: no separator line under the header")

    rows = []
    for number_of_line, line in enumerate(lines[2:], start=3):
        where = f"{path}:{number_of_line}"
        cells = split_markdown_row(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, corner, least, greatest, status = cells
        if not about or not status:
            raise DatasheetError(f"{where}: row without a name or a status")
        if not worst:
            if status != "not measured":
                raise DatasheetError(f"{where}: no value, yet the status is {status!r}")
            rows.append(TableRow(about, limit, None, unit, "", None, None, status))
            continue
        if not corner:
            raise DatasheetError(f"{where}: a value without a corner")
        rows.append(TableRow(about, limit, number(worst, where), unit, corner,
                             number(least, where), number(greatest, where), status))
    if not rows:
        raise DatasheetError(f"{path}: no row")
    return rows


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.split()[0].rstrip(",")


def read_values(path):
    """The command's values.csv by row name, in file order."""
    text = read_text(path, "values file")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {','.join(lines[0])!r}, not {','.join(VALUES_HEADER)!r}")
    values = {}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number_of_line}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, corner, value, unit, _ = fields
        if not row or not corner:
            raise DatasheetError(f"{where}: no row or no corner")
        values.setdefault(row, []).append(Value(corner, number(value, where), unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_log_figures(path, names):
    """Figures that a deck printed as "name = number", from its ngspice log.

    A log that reports a failure, a missing or garbled figure, or one printed twice
    with different values fails.
    """
    text = read_text(path, "run log")
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in LOG_FAILURES):
            raise DatasheetError(f"{path}: the run reports a failure: {line.strip()}")
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None or match["name"] not in wanted:
            continue
        value = number(match["value"], f"{path}: {match['name']}")
        if match["name"] in found and found[match["name"]] != value:
            raise DatasheetError(f"{path}: {match['name']} printed twice with different values")
        found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return found


def read_cells(path):
    """Each block of a run's cells.spice, True where the command says that it is extracted.

    The command heads each block with a comment naming its cell; the block holds that cell's
    subcircuit and those that it uses (the sequencer's kit cells).
    """
    blocks = []
    for line in read_text(path, "cells file").splitlines():
        header = CELL_HEADER.fullmatch(line.strip())
        if header is not None:
            blocks.append((header["cell"], header["extracted"] is not None, set()))
            continue
        subckt = SUBCKT.match(line.strip())
        if subckt is not None:
            if not blocks:
                raise DatasheetError(f"{path}: subcircuit {subckt['cell']} before any header naming its cell")
            blocks[-1][2].add(subckt["cell"])
    if not blocks:
        raise DatasheetError(f"{path}: no cell")
    cells = {}
    for cell, extracted, subckts in blocks:
        if cell not in subckts:
            raise DatasheetError(f"{path}: the block headed {cell} holds no subcircuit {cell}")
        cells[cell] = extracted
    return cells


def run_folders(run, bench, corners=None):
    """The run folders of a bench, by corner or, without corners, all of them."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: the run has no bench {bench}")
    if corners is None:
        folders = sorted(path for path in folder.iterdir() if path.is_dir())
        if not folders:
            raise DatasheetError(f"{folder}: no run")
        return folders
    missing = [corner for corner in corners if not (folder / corner).is_dir()]
    if missing:
        raise DatasheetError(f"{folder}: no run at {', '.join(missing)}")
    return [folder / corner for corner in corners]


def bench_netlists(run, bench, macro_cells):
    """Which of the macro's cells a bench ran extracted, and which from netlists; every run must agree."""
    seen = None
    for folder in run_folders(run, bench):
        cells = read_cells(folder / "cells.spice")
        cells = {cell: extracted for cell, extracted in cells.items() if cell in macro_cells}
        if seen is not None and cells != seen:
            raise DatasheetError(f"{folder}: other netlists than the bench's other runs")
        seen = cells
    if not seen:
        raise DatasheetError(f"{Path(run) / 'spec' / bench}: none of the macro's cells in cells.spice")
    return seen


def joined(names):
    names = sorted(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe_netlists(cells):
    """What a bench simulated, for a table cell."""
    extracted = [cell for cell, flag in cells.items() if flag]
    netlist = [cell for cell, flag in cells.items() if not flag]
    parts = []
    if extracted:
        parts.append(f"{joined(extracted)} extracted")
    if netlist:
        parts.append(f"{joined(netlist)} from {'its netlist' if len(netlist) == 1 else 'netlists'}")
    return ", ".join(parts)


def netlist_sentence(cells):
    """What a bench simulated, as a clause of a sentence."""
    extracted = [cell for cell, flag in cells.items() if flag]
    netlist = [cell for cell, flag in cells.items() if not flag]
    parts = []
    if extracted:
        parts.append(f"{joined(extracted)} {'runs' if len(extracted) == 1 else 'run'} from "
                     f"{'its extraction' if len(extracted) == 1 else 'their extractions'}")
    if netlist:
        verb = "" if extracted else ("runs " if len(netlist) == 1 else "run ")
        parts.append(f"{joined(netlist)} {verb}from {'its netlist' if len(netlist) == 1 else 'their netlists'}")
    return " and ".join(parts)


def bench_figures(run, bench, corners, names, log="run.log"):
    """Figures of one bench by corner, from its run logs (command.log for a command bench)."""
    return {folder.name: read_log_figures(folder / log, names)
            for folder in run_folders(run, bench, corners)}


# RESULTS

@dataclass
class Result:
    row: SpecRow
    table: TableRow
    netlists: str


def match_rows(table, config, values):
    """Joins each row of table.md to its [[spec]] row by its definition and checks it against values.csv."""
    by_about = {}
    for row in config.rows.values():
        by_about.setdefault(row.about, []).append(row)
    matched = []
    for table_row in table:
        candidates = by_about.get(table_row.about, [])
        if len(candidates) != 1:
            raise DatasheetError(f"table row {table_row.about!r} is not exactly one row of the configuration; "
                                 "the run is older than the configuration")
        row = candidates[0]
        if table_row.worst is not None:
            row_values = [value.value for value in values.get(row.name, [])]
            if not row_values:
                raise DatasheetError(f"row {row.name} has a value in table.md and none in values.csv")
            for shown, actual in ((table_row.least, min(row_values)), (table_row.greatest, max(row_values))):
                if not math.isclose(shown, actual, rel_tol=1e-3, abs_tol=1e-9):
                    raise DatasheetError(f"row {row.name}: table.md gives {shown:g}, values.csv {actual:g}")
        matched.append((row, table_row))
    return matched


def short_status(status):
    """The command's status without 'on the schematic', which is its word for a models configuration."""
    text = status.replace(" on the schematic", "")
    if not re.fullmatch(r"(met|missed|failed|not met)( \(stretch\))?", text):
        raise DatasheetError(f"status {status!r} is not one that this generator knows")
    return text


def figure_by_corner(config, values, run, figure, corners):
    """A bench's figure by corner: from values.csv where a row judges it, else from the run logs."""
    bench, name = figure.split(".")
    rows = [row for row in config.rows.values() if row.figure == figure]
    if rows:
        found = {value.corner: value.value for value in values.get(rows[0].name, [])
                 if value.where == value.corner}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"values.csv: no {rows[0].name} at {', '.join(missing)}")
        return {corner: found[corner] for corner in corners}
    logs = bench_figures(run, bench, corners, [name])
    return {corner: logs[corner][name] for corner in corners}


# WORST CORNER

def worst(by_corner, highest_is_worst):
    """Corner and value of the worst figure; the first corner wins a tie."""
    if not by_corner:
        raise DatasheetError("no value to take the worst of")
    pick = max if highest_is_worst else min
    corner = pick(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# MONTE CARLO RECORD

def markdown_sections(text):
    """Tables of a markdown document by the heading above them, each as a list of rows of cells."""
    sections = {}
    heading = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
            sections.setdefault(heading, [])
            continue
        cells = split_markdown_row(line)
        if cells is None or heading is None or all(re.fullmatch(r"-+", cell) for cell in cells):
            continue
        sections[heading].append(cells)
    return sections


@dataclass
class MonteCarlo:
    vdd: float
    run: dict
    dies: int = 0
    corners: dict = field(default_factory=dict)


@dataclass
class BiasLine:
    commit: str
    limit_pf: float
    corners: list
    sink_peak_ua: float
    vdd_peak_ua: float
    vdd_corner: str


def read_reference(path):
    """The fixture's VREF source: rref from the source to VREF, in Ohm, and cref from VREF to ground, in pF."""
    text = read_text(path, "bench fixture")
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].lower() in ("rref", "cref"):
            found[tokens[0].lower()] = tokens
    rref, cref = found.get("rref"), found.get("cref")
    if rref is None or cref is None or rref[2] != "vref" or cref[1:3] != ["vref", "0"]:
        raise DatasheetError(f"{path}: no rref into vref with cref from vref to 0")
    try:
        return parse_value(rref[3]), parse_value(cref[3]) * 1e12
    except CircuitError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_ibias_record(path):
    """make ibias's record: the largest line capacitance up to which every run met the three IBIAS rows.

    The limit is the largest swept capacitance at which, at every corner, that capacitance and every
    smaller one met the rows. A run that failed is a row of the table like any other.
    """
    text = read_text(path, "bias line record")
    rows = markdown_sections(text).get(IBIAS_SWEEP, [])
    if len(rows) < 2 or rows[0] != IBIAS_HEADER:
        raise DatasheetError(f"{path}: no sweep table under {IBIAS_SWEEP!r}")
    commit = re.search(r"\bon commit ([0-9a-f]{7,40})\b", text)
    if commit is None:
        raise DatasheetError(f"{path}: the sweep names no commit")
    runs = {}
    for cells in rows[1:]:
        if len(cells) != len(IBIAS_HEADER):
            raise DatasheetError(f"{path}: garbled sweep line {cells}")
        corner = cells[0]
        figures = [number(cell, f"{path}: {corner}") for cell in cells[1:]]
        runs.setdefault(corner, {})[figures[0]] = figures[1:]
    lines = sorted({line for by_line in runs.values() for line in by_line})
    if any(sorted(by_line) != lines for by_line in runs.values()):
        raise DatasheetError(f"{path}: the corners were not swept over the same capacitances")
    if FIXTURE_LINE_PF not in lines:
        raise DatasheetError(f"{path}: the sweep leaves out the fixture's {FIXTURE_LINE_PF:g} pF")
    limit = None
    for line in lines:
        if not all(all(value <= bound for value, bound in zip(by_line[line][:3], IBIAS_LIMITS))
                   for by_line in runs.values()):
            break
        limit = line
    if limit is None:
        raise DatasheetError(f"{path}: no capacitance met the rows at every corner")
    vdd_corner = max(runs, key=lambda corner: runs[corner][FIXTURE_LINE_PF][3])
    return BiasLine(commit[1], limit, list(runs),
                    max(by_line[line][2] for by_line in runs.values() for line in lines),
                    runs[vdd_corner][FIXTURE_LINE_PF][3], vdd_corner)


def percent(text, where):
    match = re.fullmatch(r"(?:at (?:most|least) )?(\S+)%", text)
    if match is None:
        raise DatasheetError(f"{where}: {text!r} is not a percentage")
    return number(match[1], where)


def read_montecarlo(path):
    """Run, yield and offset of the record that make mc writes."""
    text = read_text(path, "Monte Carlo record")
    title = re.search(r"^# Monte Carlo of the wake at (\S+) V$", text, re.MULTILINE)
    if title is None:
        raise DatasheetError(f"{path}: no title line giving the supply")
    sections = markdown_sections(text)
    for heading in ("Run", "Yield", "Offset"):
        if len(sections.get(heading, [])) < 2:
            raise DatasheetError(f"{path}: no table under {heading}")
    record = MonteCarlo(number(title[1], f"{path}: supply"), {})

    for cells in sections["Run"][1:]:
        if len(cells) != 2:
            raise DatasheetError(f"{path}: garbled run line {cells}")
        record.run[cells[0]] = cells[1].strip("`")
    for item in ("Command", "Commit", "Date", "Dies a corner"):
        if not record.run.get(item):
            raise DatasheetError(f"{path}: the run table has no {item}")
    dies = re.match(r"(\d+)\b", record.run["Dies a corner"])
    if dies is None or int(dies[1]) < 2:
        raise DatasheetError(f"{path}: dies a corner is {record.run['Dies a corner']!r}")
    record.dies = int(dies[1])

    yield_header = sections["Yield"][0]
    if yield_header[:4] != ["Corner", "Dies", "Failed", "Yield"] or len(yield_header) != 6:
        raise DatasheetError(f"{path}: yield table header {yield_header}")
    for cells in sections["Yield"][1:]:
        where = f"{path}: yield of {cells[0]}"
        if len(cells) != 6:
            raise DatasheetError(f"{where}: {len(cells)} cells, not 6")
        record.corners[cells[0]] = {
            "dies": int(number(cells[1], where)),
            "failed": int(number(cells[2], where)),
            "yield_pct": percent(cells[3], where),
            "failure_bound_pct": percent(cells[4], where),
            "yield_bound_pct": percent(cells[5], where),
        }

    offset_header = sections["Offset"][0]
    if offset_header[0] != "Corner" or len(offset_header) != 7:
        raise DatasheetError(f"{path}: offset table header {offset_header}")
    for cells in sections["Offset"][1:]:
        where = f"{path}: offset of {cells[0]}"
        if len(cells) != 7 or cells[0] not in record.corners:
            raise DatasheetError(f"{where}: garbled line or a corner without a yield")
        if not all(cells[2:6]):
            raise DatasheetError(f"{where}: no mean or sigma ({cells[6]})")
        record.corners[cells[0]].update({
            "offset_dies": int(number(cells[1], where)),
            "offset_mean_mv": number(cells[2], where),
            "offset_sigma_mv": number(cells[3], where),
            "offset_low_mv": number(cells[4], where),
            "offset_high_mv": number(cells[5], where),
            "offset_status": cells[6],
        })
    missing = [corner for corner, data in record.corners.items() if "offset_mean_mv" not in data]
    if missing or not record.corners:
        raise DatasheetError(f"{path}: no offset for {', '.join(missing) or 'any corner'}")
    return record


# RUN IDENTITY

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(path):
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=REPOSITORY, capture_output=True, text=True,
                          check=True).stdout.strip()


def work_tree():
    """Commit at HEAD and whether tracked files differ from it."""
    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from error
    return head, not changes


def changed_inputs(report, root=REPOSITORY):
    """Inputs of the run whose files now differ from the hashes that its report records."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = Path(root) / name
        if not path.is_file() or sha256(path) != digest:
            changed.append(name)
    return changed


def layout_size_um(path):
    try:
        import klayout.db as db
    except ImportError as error:
        raise DatasheetError("the klayout module is not installed") from error
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no layout")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise DatasheetError(f"{path}: empty layout")
    return box.width(), box.height()


@dataclass
class Pin:
    name: str
    use: str
    layer: str
    rects: list


@dataclass
class Abstract:
    width: float
    height: float
    pins: dict
    blocked: list


def read_lef(path):
    """Size, pins and blocked layers of the macro's LEF abstract, as Magic writes it."""
    text = read_text(path, "LEF abstract")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if size is None:
        raise DatasheetError(f"{path}: no SIZE line")
    width, height = number(size.group(1), path), number(size.group(2), path)
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = match.group(1), match.group(2)
        use = re.search(r"\bUSE\s+(\w+)", body)
        layers = set(re.findall(r"\bLAYER\s+(\S+)\s*;", body))
        rects = [tuple(number(value, path) for value in rect)
                 for rect in re.findall(r"\bRECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)]
        if len(layers) != 1 or not rects:
            raise DatasheetError(f"{path}: pin {name} needs shapes on exactly one layer, has {sorted(layers)}")
        pins[name] = Pin(name, use.group(1).lower() if use else "signal", layers.pop(), rects)
    obstruction = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.MULTILINE | re.DOTALL)
    if obstruction is None:
        raise DatasheetError(f"{path}: no OBS section")
    blocked = list(dict.fromkeys(re.findall(r"\bLAYER\s+(\S+)\s*;", obstruction.group(1))))
    return Abstract(width, height, pins, blocked)


def pin_place(pin, abstract):
    """The edge that a signal pin crosses and its centre along that edge, or the span of a strap."""
    x1, y1, x2, y2 = pin.rects[0]
    edges = [("left", x1 <= 0), ("right", math.isclose(x2, abstract.width, abs_tol=1e-3)),
             ("bottom", y1 <= 0), ("top", math.isclose(y2, abstract.height, abs_tol=1e-3))]
    if pin.use in ("power", "ground"):
        xs = sorted({value for rect in pin.rects for value in (rect[0], rect[2])})
        ys = [value for rect in pin.rects for value in (rect[1], rect[3])]
        return "strap", f"x {xs[0]:.2f} to {xs[-1]:.2f}, y {min(ys):.2f} to {max(ys):.2f}"
    touched = [edge for edge, touches in edges if touches]
    if len(touched) != 1:
        raise DatasheetError(f"pin {pin.name} touches {touched or 'no edge'} of the macro, not one edge")
    edge = touched[0]
    centre = (y1 + y2) / 2 if edge in ("left", "right") else (x1 + x2) / 2
    return edge, f"{'y' if edge in ('left', 'right') else 'x'} {centre:.2f}"


def read_plots(path, report_path, record_path):
    """The manifest of make datasheet's plots, which must come from this run and this record."""
    try:
        plots = json.loads(read_text(path, "plot manifest (run make datasheet)"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if plots.get("report_sha256") != sha256(report_path):
        raise DatasheetError(f"{path}: the plots come from another sign-off run; run make datasheet")
    if plots.get("montecarlo_sha256") != sha256(record_path):
        raise DatasheetError(f"{path}: the offset histogram comes from another make mc record")
    for name in ("transimpedance", "noise", "wake", "offset"):
        picture = plots.get("plots", {}).get(name)
        if not picture or not (REPOSITORY / picture).is_file():
            raise DatasheetError(f"{path}: no {name} plot")
    if not plots.get("wake_events"):
        raise DatasheetError(f"{path}: no wake events")
    return plots


# DATASHEET

@dataclass
class Data:
    config_path: str
    run_path: str
    report: dict
    report_time: str
    head: str
    clean: bool
    changed: list
    corners: dict
    results: list
    not_measured: list
    timing: dict
    vref: dict
    limits: dict
    montecarlo: MonteCarlo
    plots: dict
    limits_run: str
    limits_command: str
    limits_time: str
    limits_netlists: str
    layout_um: tuple
    abstract: Abstract
    macro_um: tuple
    ibias: dict
    macro_cells: dict
    generated_by: str
    cpd_max_pf: float
    bias_line: BiasLine
    reference: tuple


def modified(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def relative(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def gather(run, config_path, record_path, plots_path, limits_run, limits_command, generated_by, root=REPOSITORY):
    run = Path(root) / run
    limits_run = Path(root) / limits_run
    config = read_config(Path(root) / config_path, root)
    report = read_report(run / "report.json")
    if report["name"] != config.name:
        raise DatasheetError(f"{run}: the run is of {report['name']}, not of {config_path}")
    corners = list(config.corners)

    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    results, not_measured = [], []
    pending = {item["name"]: item.get("pending") or item.get("text", "")
               for item in report["checks"].get("spec", {}).get("items", [])}
    for row, table_row in match_rows(table, config, values):
        if table_row.worst is None:
            not_measured.append((row, pending.get(row.name) or "no reason recorded"))
            continue
        if row.bench in LOGIC_BENCHES:
            netlists = LOGIC_BENCHES[row.bench]
        else:
            netlists = describe_netlists(bench_netlists(run, row.bench, config.cells))
        results.append(Result(row, table_row, netlists))

    wake_names = ["clamp_after_ns", "ready_after_ns"]
    timing = bench_figures(run, "wake", corners, wake_names)
    vref = {
        "wake_peak_ua": figure_by_corner(config, values, run, "wake.iref_peak_ua", corners),
        "sleep_charge_pc": figure_by_corner(config, values, run, "wake.qref_sleep_pc", corners),
        "powerdown_ua": figure_by_corner(config, values, run, "supply.iref_pd_ua", corners),
    }
    ibias = {
        "peak_ua": figure_by_corner(config, values, run, "wake.ibias_peak_ua", corners),
        "pin_v": figure_by_corner(config, values, run, "wake.vibias_v", corners),
        "release_mv": figure_by_corner(config, values, run, "wake.ibias_err_mv", corners),
    }
    limits = {
        "overload": bench_figures(limits_run, "overload", corners, ["recovery_ns", "iin_excursion_mv", "iin_lowest_v"]),
        "pdcap": bench_figures(limits_run, "pdcap", corners, [name for bench, name in LIMIT_FIGURES
                                                              if bench == "pdcap"], log="command.log"),
        "track": bench_figures(limits_run, "track", corners, ["track_ns", "vout_dip_mv"]),
    }
    limit_cells = {}
    for bench in LIMIT_BENCHES:
        limit_cells.update(bench_netlists(limits_run, bench, config.cells))

    montecarlo = read_montecarlo(Path(root) / record_path)
    if not math.isclose(montecarlo.vdd, MONTE_CARLO_VDD):
        raise DatasheetError(f"{record_path}: the record is at {montecarlo.vdd:g} V, not {MONTE_CARLO_VDD:g} V")
    plots = read_plots(Path(root) / plots_path, run / "report.json", Path(root) / record_path)
    events = plots["wake_events"]
    missing = [corner for corner in corners if corner not in events]
    if missing:
        raise DatasheetError(f"{plots_path}: no wake events at {', '.join(missing)}")
    for corner in corners:
        timing[corner].update(events[corner])

    macro_cells = {}
    for bench in ("wake", "supply"):
        macro_cells.update(bench_netlists(run, bench, config.cells))
    head, clean = work_tree()
    return Data(
        config_path=str(config_path), run_path=relative(run, root),
        report=report, report_time=modified(run / "report.json"), head=head, clean=clean,
        changed=changed_inputs(report, root), corners={name: config.corners[name] for name in corners},
        results=results, not_measured=not_measured, timing=timing, vref=vref, limits=limits,
        montecarlo=montecarlo, plots=plots, limits_run=relative(limits_run, root), limits_command=limits_command,
        limits_time=modified(limits_run / "spec" / "values.csv"), limits_netlists=netlist_sentence(limit_cells),
        layout_um=layout_size_um(Path(root) / LAYOUT),
        abstract=read_lef(Path(root) / MACRO_LEF), macro_um=layout_size_um(Path(root) / MACRO_LAYOUT), ibias=ibias,
        macro_cells=macro_cells, generated_by=generated_by, cpd_max_pf=photodiode_max_pf(config),
        bias_line=read_ibias_record(Path(root) / IBIAS_RECORD), reference=read_reference(Path(root) / FIXTURE))


def check_ports(path=REPOSITORY / MACRO):
    text = read_text(path, "macro netlist")
    match = re.search(r"^\.subckt\s+soutia\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise DatasheetError(f"{path}: no .subckt soutia line")
    pins = match[1].split()
    if pins != [name for name, _, _ in PORTS]:
        raise DatasheetError(f"{path}: pins {' '.join(pins)} differ from the datasheet's port table")


def figure_text(value):
    return f"{value:.4g}"


def paragraph(text, first="", rest=""):
    return textwrap.fill(" ".join(text.split()), width=92, initial_indent=first, subsequent_indent=rest,
                         break_long_words=False, break_on_hyphens=False)


def bullet(text):
    return paragraph(text, "- ", "  ")


def corner_text(corner):
    passives = f", res {corner['res']}, cap {corner['cap']}" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


def render(data):
    corners = list(data.corners)
    report = data.report
    width, height = data.layout_um
    run_name = f"`signoff run {data.config_path}`"
    first_edges = {f"{data.timing[corner]['first_edge_after_ns']:.1f}" for corner in corners}
    if len(first_edges) != 1:
        raise DatasheetError(f"the wake bench's first CLK edge differs between corners: {sorted(first_edges)}")
    first_edge = first_edges.pop()
    unlaid = [cell for cell, extracted in data.macro_cells.items() if not extracted]
    schematic_note = "" if not unlaid else (
        f" The command reports its rows as met on the schematic, as {joined(unlaid)} "
        f"{'has' if len(unlaid) == 1 else 'have'} no layout.")
    if data.clean and not data.changed:
        tree = f"the work tree at {data.head} with no change to a tracked file, and every input of the run matches it"
    else:
        state = "a clean work tree" if data.clean else "uncommitted changes"
        tree = f"the work tree at {data.head} with {state}"
        if data.changed:
            tree += (f". These inputs of the run differ from the work tree, so the run is not of commit "
                     f"{data.head}: {', '.join(data.changed)}")
        else:
            tree += ", and every input of the run matches the work tree"
    run_sentence = (f"The figures below come from the sign-off run {run_name}, whose report in {data.run_path} "
                    f"was written at {data.report_time} and ends SIGNOFF {report['verdict']}. "
                    + (f"The report names commit {report['commit']}. " if report.get("commit") else
                       "The report records neither the command's options nor a commit. ")
                    + f"The datasheet was generated from {tree}.")

    lines = [
        "# Soutia photodiode transimpedance amplifier",
        "",
        paragraph(f"Generated by `{data.generated_by}` (soutia/datasheet.py and soutia/plots.py) from the sign-off "
                  f"run in {data.run_path} and the record of make mc. Do not edit it by hand."),
        "",
        paragraph(
            "Soutia is a transimpedance amplifier hard macro for the photodiode of a proximity and "
            "ambient-light sensor on IHP SG13G2. It holds the photodiode cathode at a 0.45 V reference and "
            "drives VOUT to VREF plus 100 kOhm times the photocurrent, with at least 1 MHz of bandwidth, "
            "into the 1 pF sampling capacitor of the chip's ADC. Full scale is 4 uA, which takes VOUT to "
            "about 0.85 V. The supply range is 1.08 V to 1.32 V and the temperature range -20 C to 85 C. "
            "A power-down pin stops every analog current, and a sequencer counting an 8 MHz clock wakes the "
            "macro in a fixed number of cycles, so that VOUT has settled when READY rises."),
        "",
        paragraph(
            "The analog core contains a PMOS-input two-stage Miller amplifier, an rppd feedback resistor "
            "with a cap_cmim across it, and a transmission-gate clamp, and measures "
            f"{width:.1f} um by {height:.1f} um as drawn. With the bias it forms soutia_afe, which the macro "
            f"places with the PD input and the sequencer. In the sign-off run below, "
            f"{netlist_sentence(data.macro_cells)}."),
        "",
        "## Ports",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {direction} | {description} |" for name, direction, description in PORTS]
    lines += macro_lines(data)

    lines += [
        "",
        "## Wake-up",
        "",
        paragraph(
            "While PD is high, the bias is off, the sequencer's clock is gated, and the clamp ties VOUT and "
            "IIN to VREF. When PD falls the bias turns on at once, the clamp releases VOUT on the 4th "
            "rising CLK edge, and READY rises on the 16th. PD passes a two-flop synchroniser before the "
            "count, so both events may come one cycle later where PD falls close to a CLK edge. When PD "
            "rises the bias turns off and the clamp closes at once, and READY falls."),
        "",
        paragraph(
            "The table gives the timing of the wake bench, in which the first rising CLK edge comes "
            f"{first_edge} ns after PD falls. The edges are counted on its waveform, and the times of the "
            "clamp release and READY are those that the bench prints. With another phase of CLK they move "
            f"by up to one period of {CLOCK_PERIOD_NS:g} ns."),
        "",
        "| Corner | PD to bias_en (ns) | Clamp release (CLK edge) | Clamp release (ns) | READY (CLK edge) | READY (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        timing = data.timing[corner]
        lines.append(
            f"| {corner} | {timing['bias_after_ns']:.1f} | {timing['clamp_edge']} | "
            f"{timing['clamp_after_ns']:.1f} | {timing['ready_edge']} | {timing['ready_after_ns']:.1f} |")

    wake_corner, wake_peak = worst(data.vref["wake_peak_ua"], True)
    sleep_corner, sleep_charge = worst(data.vref["sleep_charge_pc"], True)
    ref_ohm, ref_pf = data.reference
    lines += [
        "",
        "### Current into VREF",
        "",
        paragraph(
            "VREF is the chip's reference and must supply the macro's own transients. The figures here are "
            "the current of the benches' 0.45 V source, which reaches VREF through "
            f"{ref_ohm:g} Ohm with {ref_pf:g} pF from VREF to VSS. While the clamp holds the "
            "waking amplifier as a follower of VREF, that source supplies at most "
            f"{figure_text(wake_peak)} uA ({wake_corner}) with 2 uA of photocurrent. That RC low-passes the "
            f"pin's current with a time constant of {ref_ohm * ref_pf / 1e3:g} ns, so the pin's own peak is at "
            "least the source's and larger for shorter pulses. The benches do not measure it, and a "
            "reference without that decoupling must supply it. Entering sleep, the clamp returns the charge of VOUT and the "
            "ADC's capacitor into VREF, at most "
            f"{figure_text(sleep_charge)} pC ({sleep_corner}) with 4 uA flowing. The reference buffer and "
            "the decoupling on VREF must take both as short pulses. In sleep VREF also carries the "
            "photocurrent."),
        "",
        "| Corner | Peak from the benches' source while clamped at wake, 2 uA (uA) | Charge at sleep entry, 4 uA (pC) | Power-down, dark (uA) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner} | {figure_text(data.vref['wake_peak_ua'][corner])} | "
                     f"{figure_text(data.vref['sleep_charge_pc'][corner])} | "
                     f"{figure_text(data.vref['powerdown_ua'][corner])} |")

    lines += [
        "",
        "## Results",
        "",
        paragraph(run_sentence),
        "",
        paragraph(
            "The corners are " + ", ".join(corner_text(corner) for corner in data.corners.values()) + ". "
            "Worst is the worst value over the corners or samples that the row names, and the range runs "
            "over the same. The netlist column gives what each row's bench simulated." + schematic_note),
        "",
        "| Row | Limit | Worst | Where | Range | Netlists | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in data.results:
        table = result.table
        unit = f" {table.unit}" if table.unit else ""
        spread = "one value" if table.least == table.greatest else \
            f"{figure_text(table.least)} to {figure_text(table.greatest)}"
        lines.append(f"| {result.row.title} | {table.limit}{unit} | {figure_text(table.worst)}{unit} | "
                     f"{table.where} | {spread} | {result.netlists} | {short_status(table.status)} |")
    if data.not_measured:
        lines += ["", "These rows were not measured by the run and stand as open items:", ""]
        lines += [bullet(f"{row.title} ({row.name}): {reason}") for row, reason in data.not_measured]

    lines += monte_carlo_lines(data)
    lines += limit_lines(data)
    lines += simulation_lines()
    lines += curve_lines(data)
    return "\n".join(lines) + "\n"


def macro_lines(data):
    abstract = data.abstract
    bias = data.bias_line
    width, height = data.macro_um
    if not (math.isclose(width, abstract.width, abs_tol=1e-3) and math.isclose(height, abstract.height, abs_tol=1e-3)):
        raise DatasheetError(f"{MACRO_LEF} gives {abstract.width:g} um by {abstract.height:g} um, "
                             f"{MACRO_LAYOUT} {width:g} um by {height:g} um: the LEF is stale")
    missing = [name for name, _, _ in PORTS if name not in abstract.pins]
    if missing:
        raise DatasheetError(f"{MACRO_LEF}: no pin {', '.join(missing)}")
    lines = [
        "",
        "## Hard macro",
        "",
        paragraph(
            f"The macro measures {width:.2f} um by {height:.2f} um ({width * height:,.0f} um2). It contains "
            "soutia_afe (core and bias), the Schmitt input on PD and the sequencer's block, routed by the "
            "stock OpenROAD flow, and the wires between them, drawn by layout/soutia.py. The table gives "
            f"each pin as {MACRO_LEF} has it, with the origin at the lower left corner. Every signal pin "
            "crosses its edge on the layer whose preferred direction runs into the macro and lies on a "
            "routing track, so the macro must be placed on a multiple of 0.42 um in x and 0.48 um in y."),
        "",
        "| Pin | Edge | Layer | Position (um) |",
        "|---|---|---|---|",
    ]
    for name, _, _ in PORTS:
        edge, where = pin_place(abstract.pins[name], abstract)
        lines.append(f"| {name} | {edge} | {abstract.pins[name].layer} | {where} |")
    lines += [
        "",
        f"![soutia as drawn, {width:.1f} um by {height:.1f} um]({Path(MACRO_PICTURE).name})",
        "",
        "### Views",
        "",
        "| View | File | Made by |",
        "|---|---|---|",
        f"| GDS | {MACRO_LAYOUT} | make layout |",
        f"| LEF abstract | {MACRO_LEF} | make lef (Magic) |",
        f"| Verilog stub | {MACRO_STUB} | hand-written |",
        "| C-only extracted netlist | build/extracted/soutia.spice | make pex |",
        "| schematic | circuits/soutia.spice and the routed sequencer's build/rtl/soutia_seq.spice | make rtl-netlists |",
        "| Verilog-A model of the analog part | model/soutia.va, fitted at each corner | make model |",
        "",
        "### Integration",
        "",
        bullet("PD must be high while VDD comes up, so that the sequencer starts from its reset state."),
        bullet("A testbench of the chip that drives CLK from a plain pulse source must bound the "
               "simulator's step to a tenth of the CLK edge, a rule shown for 1 ns edges only (see "
               "Simulating the macro)."),
        bullet("VDD and VSS are TopMetal1 straps across the macro's height, for the vias of the chip's "
               "TopMetal2 grid."),
        bullet("The LEF blocks " + ", ".join(abstract.blocked) + " over the whole outline, with an opening "
               "around each signal pin on the pin's own layer as wide as that layer's spacing, so the chip "
               "routes over the macro only on TopMetal2. VDD and VSS are one TopMetal1 pin each over the "
               "strap's whole length."),
        bullet("IIN, VREF, VOUT and IBIAS are inout in the LEF and in the stub, because they carry current "
               "both ways and no logic drives them. The chip's top must bring them out as inout ports too. "
               "In the integrator's run (flow/integrate/) a top whose VOUT port was an output got a logic "
               "buffer between the macro's VOUT and the port from the stock flow's port buffering, whatever "
               "the stub declared."),
        bullet("The stock OpenROAD flow as installed here stops in the repair after global routing with "
               "RSZ-0074 on every net that an inout macro pin drives, because it counts the pin as the "
               "net's driver and as a load. The integrator's run therefore sets SKIP_INCREMENTAL_REPAIR = 1. "
               "Port buffering and the repair after placement still run."),
        bullet("IBIAS sits at BP once awake, so the chip's sink must stay in saturation at the voltages "
               "below. The sink pulls the pin to 0 V in sleep, and at every wake the macro charges the line "
               "back to MB's working level through MB, first through the 65 kOhm gate resistor and then "
               "through a bypass across it that a replica of MB closes near that level. The sign-off benches "
               f"give the line {FIXTURE_LINE_PF:g} pF. make ibias swept it at "
               f"{joined(bias.corners)} (doc/ibias.md, commit {bias.commit}), and IBIAS stayed within 3 mV "
               "of its settled voltage when the clamp opened, the output within 1% over the microsecond "
               f"after READY and the sink's current within 20 uA up to {bias.limit_pf:g} pF, the largest "
               f"capacitance swept. The sink saw at most {figure_text(bias.sink_peak_ua)} uA. Charging "
               f"{FIXTURE_LINE_PF:g} pF draws up to {figure_text(bias.vdd_peak_ua)} uA from VDD at wake "
               f"({bias.vdd_corner}, low-passed over 10 ns)."),
        "",
        "| Corner | IBIAS when awake (V) | Peak current out of IBIAS at wake (uA) | IBIAS error when the clamp opens (mV) |",
        "|---|---|---|---|",
    ]
    for corner in data.corners:
        lines.append(f"| {corner} | {figure_text(data.ibias['pin_v'][corner])} | "
                     f"{figure_text(data.ibias['peak_ua'][corner])} | "
                     f"{figure_text(data.ibias['release_mv'][corner])} |")
    return lines


def monte_carlo_lines(data):
    record = data.montecarlo
    run = record.run
    dies = record.dies
    lines = [
        "",
        f"## Monte Carlo at {record.vdd:g} V",
        "",
        paragraph(
            f"make mc simulates the whole macro's wake with mismatch, {dies} dies a corner with fixed seeds, "
            "and judges settling at READY and the step-response bandwidth die by die. The yield is the share of dies "
            "that meet both, and its bound is the one-sided exact binomial bound at 95% confidence. The "
            "offset is judged as the mean plus and minus 3 sigma of the dies. The record was written on "
            f"{run['Date']} by `{run['Command']}` at commit {run['Commit']}."),
        "",
        "| Corner | Dies | Failed | Yield | Yield at 95% confidence | Offset mean (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in record.corners.items():
        lines.append(
            f"| {corner} | {figures['dies']} | {figures['failed']} | {figures['yield_pct']:.2f}% | "
            f"at least {figures['yield_bound_pct']:.2f}% | {figures['offset_mean_mv']:.3f} | "
            f"{figures['offset_low_mv']:.2f} | {figures['offset_high_mv']:.2f} |")
    lines += [
        "",
        f"![Output offset of every die]({Path(data.plots['plots']['offset']).name})",
        "",
        paragraph(f"Output offset with no photocurrent at {record.vdd:g} V, one count a die, from the run logs "
                  f"that make mc left in {data.plots['montecarlo_folder']}. Their mean and sigma equal the "
                  "record's."),
    ]
    return lines


# rows that hold both loops at the datasheet's largest photodiode
CPD_ROWS = ("stability_cpd_max", "follower_stability_cpd_max")


def photodiode_max_pf(config):
    """The photodiode capacitance, in pF, at which both loops' rows are run; the two must agree."""
    values = set()
    for name in CPD_ROWS:
        if name not in config.rows:
            raise DatasheetError(f"{config.name}: no row {name}")
        at = dict(config.rows[name].at)
        if "cpd" not in at:
            raise DatasheetError(f"{config.name}: row {name} sets no photodiode capacitance")
        values.add(str(at["cpd"]))
    if len(values) != 1:
        raise DatasheetError(f"{config.name}: rows {' and '.join(CPD_ROWS)} use {sorted(values)}")
    text = values.pop()
    if not text.endswith("p"):
        raise DatasheetError(f"{config.name}: photodiode capacitance {text!r} is not in pF")
    return number(text[:-1], f"{config.name}: photodiode capacitance")


# figure: (title, unit, highest is worst)
LIMIT_FIGURES = {
    ("overload", "recovery_ns"): ("Recovery from 40 uA to within 1% at 2 uA", "ns", True),
    ("overload", "iin_excursion_mv"): ("IIN away from VREF during the overload", "mV", True),
    ("overload", "iin_lowest_v"): ("Lowest IIN during the overload", "V", False),
    ("pdcap", "main_cpd50_pf"): ("Photodiode capacitance for 50 deg, main loop", "pF", False),
    ("pdcap", "follower_cpd50_pf"): ("Photodiode capacitance for 50 deg, clamped follower", "pF", False),
    ("pdcap", "cpd_limit_pf"): ("Photodiode capacitance for 50 deg, lower of the two loops", "pF", False),
    ("pdcap", "main_cpd45_pf"): ("Photodiode capacitance for 45 deg, main loop", "pF", False),
    ("track", "track_ns"): ("ADC track time to 1% from ground, 4 uA", "ns", True),
    ("track", "vout_dip_mv"): ("VOUT dip as the ADC capacitor connects", "mV", True),
}


def limit_lines(data):
    corners = list(data.corners)
    worst_of = {}
    for (bench, name), (_, _, highest) in LIMIT_FIGURES.items():
        worst_of[bench, name] = worst({corner: data.limits[bench][corner][name] for corner in corners}, highest)
    recovery_corner, recovery = worst_of["overload", "recovery_ns"]
    cpd_corner, cpd = worst_of["pdcap", "cpd_limit_pf"]
    track_corner, track = worst_of["track", "track_ns"]
    lines = [
        "",
        "## Operating limits",
        "",
        paragraph(
            "Three benches give the limits that an integrator needs. Each simulates soutia_afe (pdcap, like "
            "stab, soutia_core with soutia_bias) with the bias on and the clamp off, in the fixture of the "
            "sign-off benches, and prints nothing where its operating point is wrong or a measure fails. "
            "They have no row, and the sign-off run runs only the benches that a row uses, so make datasheet "
            f"runs them at every corner of the configuration. The runs in {data.limits_run}, made by "
            f"`{data.limits_command}` on the work tree at generation, ended at {data.limits_time}. In them "
            f"{data.limits_netlists}."),
        "",
        bullet(
            "**Overload.** With 2 uA settled, the photocurrent steps to 40 uA (ten times full scale) for "
            "3 us with 10 ns edges, then returns to 2 uA. VOUT saturates near VDD. The bench's photodiode has "
            "no junction of its own, so IIN falls below VSS until junctions of the macro on IIN conduct. "
            "VOUT is back within 1% of its settled 2 uA signal above VREF at most "
            f"{figure_text(recovery)} ns ({recovery_corner}) after the current returns."),
        bullet(
            "**Photodiode capacitance.** The photodiode capacitance is swept from 1 pF in steps of 10%, and "
            "the loop gain is taken at each step twice: for the main loop with the Tian probe of the stab "
            "bench, and for the clamped follower of the four clamped cycles with the probe of the follower "
            "bench. Both loops keep 50 deg or more up to the lower of their two limits, "
            f"{figure_text(cpd)} pF at the worst corner ({cpd_corner}). The specification's photodiode is "
            f"2 pF, and the rows stability_cpd_max and follower_stability_cpd_max hold both loops at "
            f"{data.cpd_max_pf:g} pF at every corner of the sign-off run. The wake bench with a 4.5 pF "
            "photodiode (`signoff sim signoff/soutia.toml wake --corner slow_cold --at cpd=4.5p,2p --at "
            "cibias=10p,2p` at commit fb69efb) met every row but one: the output error while READY is high "
            "over the bench's PD pulses reached 1.56% at slow_cold, against 0.04% with 2 pF and the 1% "
            "that the project's row holds at 2 pF. The bias line's capacitance made no difference to it."),
        bullet(
            "**ADC track time.** With 4 uA settled, the ADC's 1 pF capacitor is reset to ground and then "
            "connected to VOUT by a transmission gate of kit devices (NMOS 4 um, PMOS 10 um, both 0.13 um "
            "long) driven with 1 ns edges. The capacitor is within 1% of its final value "
            f"{figure_text(track)} ns ({track_corner}) after the gate closes, and the ADC must track at least "
            "that long."),
        "",
        "| Limit | " + " | ".join(corners) + " | Worst |",
        "|---|" + "---|" * (len(corners) + 1),
    ]
    for (bench, name), (title, unit, _) in LIMIT_FIGURES.items():
        cells = [figure_text(data.limits[bench][corner][name]) for corner in corners]
        corner, value = worst_of[bench, name]
        lines.append(f"| {title} ({unit}) | " + " | ".join(cells) + f" | {figure_text(value)} ({corner}) |")
    return lines


def simulation_lines():
    return [
        "",
        "## Simulating the macro",
        "",
        paragraph(
            "The sequencer runs on the kit's cell transistors, whose PSP model gives ngspice no voltage "
            "limiting. A long time step across a CLK edge can leave Newton without convergence in the clock "
            "gate and stop the run with 'Timestep too small'. A testbench that drives CLK from a plain pulse "
            "source must therefore bound the step to a tenth of the CLK edge, for example `tran 5n 4u 0 0.1n` "
            "for 1 ns edges. On the flat extraction a fifth of a 1 ns edge stopped one run at slow_cold, and "
            "a tenth let every run through. The bound makes a run several times longer. doc/clock.md "
            "records the wake of the flat extraction at every corner and two phases of CLK against PD with "
            "1 ns edges. No run with 0.5 ns edges has ended under the rule, so it is shown for 1 ns edges "
            "only."),
        "",
        paragraph(
            "An operating point of the awake macro should start IBIAS near its working level, for example "
            "`.nodeset v(ibias)={vdd-0.4}`. MB's gate resistor carries no steady current, so on the first "
            "Newton step its segments float with IBIAS, and ngspice can find the matrix singular. The "
            "follower bench did so at slow_hot_fast_passives without the nodeset."),
    ]


def curve_lines(data):
    plots = data.plots["plots"]
    corners = list(data.corners)
    sleep_after = {f"{data.timing[corner]['pd_rise_after_us']:.2f}" for corner in corners}
    if len(sleep_after) != 1:
        raise DatasheetError(f"the wake bench's PD rises at different times: {sorted(sleep_after)}")

    def rerun(bench):
        return (f"from the {bench} decks that the sign-off run left in {data.run_path}/spec/{bench}, rerun "
                "with ngspice by soutia/plots.py with a wrdata line added. Each rerun printed the same figures "
                "as the run")

    return [
        "",
        "## Curves",
        "",
        f"![Transimpedance against frequency]({Path(plots['transimpedance']).name})",
        "",
        paragraph(f"Transimpedance against frequency at every corner, {rerun('ac')}."),
        "",
        f"![Input-referred noise density]({Path(plots['noise']).name})",
        "",
        paragraph(f"Input-referred current noise density at every corner, {rerun('noise')}."),
        "",
        f"![Wake transient]({Path(plots['wake']).name})",
        "",
        paragraph(
            f"Wake at every corner against the time from PD falling, {rerun('wake')}. The photocurrent is "
            f"2 uA at wake and 4 uA later. With READY high the bench applies PD pulses of 0.5, 0.6 and 0.7 VDD and "
            "a full-swing pulse of 3 ns. READY falls at once on each pulse that crosses the Schmitt input's "
            "threshold, and the wake starts again. "
            f"PD rises for sleep {sleep_after.pop()} us after it first fell."),
        "",
        f"![soutia_core as drawn]({Path(LAYOUT_PICTURE).name})",
        "",
        paragraph(f"soutia_core as drawn, {data.layout_um[0]:.1f} um by {data.layout_um[1]:.1f} um, from "
                  "make layout-plot."),
    ]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m soutia.datasheet")
    parser.add_argument("--run", default=RUN, help="the sign-off run's folder, relative to the repository")
    parser.add_argument("--config", default=CONFIG, help="the configuration that the run signed off")
    parser.add_argument("--montecarlo", default=MONTE_CARLO_RECORD, help="make mc's record")
    parser.add_argument("--plots", default=PLOTS, help="manifest written by soutia.plots")
    parser.add_argument("--limits", default=LIMITS_RUN, help="the run folder of the operating-limit benches")
    parser.add_argument("--limits-command", required=True, help="the command that ran them")
    parser.add_argument("--out", default=OUTPUT)
    return parser.parse_args(argv)


def generating_command(options, argv):
    """make datasheet, with its variables, where the options are those that it passes; else this command."""
    if (options.limits, options.montecarlo, options.plots, options.out) != (LIMITS_RUN, MONTE_CARLO_RECORD,
                                                                           PLOTS, OUTPUT):
        return shlex.join(["python3", "-m", "soutia.datasheet", *argv])
    command = COMMAND
    if options.run != RUN:
        command += f" DATASHEET_RUN={options.run}"
    if options.config != CONFIG:
        command += f" DATASHEET_CONFIG={options.config}"
    return command


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        check_ports()
        if not (REPOSITORY / LAYOUT_PICTURE).is_file():
            raise DatasheetError(f"{LAYOUT_PICTURE}: no layout picture (make layout-plot)")
        data = gather(options.run, options.config, options.montecarlo, options.plots, options.limits,
                      options.limits_command, generating_command(options, argv))
        text = render(data)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    out = REPOSITORY / options.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
