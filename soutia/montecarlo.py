import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import beta

from soutia.ngspice import FAILURE_PATTERNS

REPOSITORY = Path(__file__).resolve().parent.parent
CONFIG = "char/mc.toml"
BENCH = "mc"
LIMITS = REPOSITORY / "signoff" / "soutia.limits.toml"
CORNERS = ["slow_cold", "slow_hot"]
OUT = "build/mc"
RECORD = "doc/montecarlo.md"
CONFIDENCE = 0.95

# figure: (name printed by the deck, row of char/mc.toml, row of the specification)
FIGURES = {
    "settling": ("settle_err_pct", "mc_settling", "settling"),
    "bandwidth": ("bw_mhz", "mc_bandwidth", "bandwidth"),
    "offset": ("vos_mv", "mc_offset", "offset"),
}
DIE_FIGURES = ("settling", "bandwidth")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>\w+)(?: \w+=\S+)* sample (?P<sample>\d+)")
FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
LOG_FAILURES = FAILURE_PATTERNS + [re.compile(r"failed!\s*$")]


class MonteCarloError(Exception):
    pass


# LIMITS

@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    unit: str

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def describe(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}"
        return f"at least {self.low:g} {self.unit}"


def read_specification(path=LIMITS):
    """Limits of the judged rows and the corners, from the locked specification."""
    try:
        specification = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"specification {path}: {error}") from error
    rows = {row.get("name"): row for row in specification.get("spec", [])}
    limits = {}
    for figure, (_, _, name) in FIGURES.items():
        row = rows.get(name)
        if row is None or ("min" not in row and "max" not in row):
            raise MonteCarloError(f"specification {path}: no limit in row {name}")
        limits[figure] = Limit(row.get("min"), row.get("max"), row.get("unit", ""))
    corners = {corner.get("name"): corner for corner in specification.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise MonteCarloError(f"specification {path}: no corner {', '.join(missing)}")
    return limits, corners


# PER-DIE VALUES
# The command leaves a row of values.csv empty once one of its samples fails, so the dies
# are read from the run logs that it leaves, and values.csv must agree with them.

@dataclass
class Die:
    sample: int
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def run_failed(self):
        return bool(self.errors) or any(not math.isfinite(self.values.get(figure, math.nan)) for figure in FIGURES)


def read_log(path, sample):
    """A die's figures, and the lines of its ngspice log that report a failure."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MonteCarloError(f"{path}: empty log")
    names = {name: figure for figure, (name, _, _) in FIGURES.items()}
    die = Die(sample)
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in LOG_FAILURES):
            die.errors.append(line.strip())
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None or match["name"] not in names:
            continue
        figure = names[match["name"]]
        if figure in die.values:
            raise MonteCarloError(f"{path}: {match['name']} printed twice")
        try:
            die.values[figure] = float(match["value"])
        except ValueError as error:
            raise MonteCarloError(f"{path}: {match['name']} = {match['value']} is not a number") from error
    return die


def read_dies(folder, corners, samples):
    """Dies 1 to samples of each corner, from the run folders that the command leaves."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise MonteCarloError(f"{runs}: no run folder")
    run_name = re.compile(rf"(?P<corner>{'|'.join(map(re.escape, corners))})(?:_\w+?_[^_]+)*_sample_(?P<sample>\d+)")
    found = {}
    for path in runs.iterdir():
        match = run_name.fullmatch(path.name)
        if match is None or not 1 <= int(match["sample"]) <= samples:
            raise MonteCarloError(f"{path}: not a die of this run")
        found[match["corner"], int(match["sample"])] = path
    dies = {}
    for corner in corners:
        dies[corner] = []
        for sample in range(1, samples + 1):
            if (corner, sample) not in found:
                raise MonteCarloError(f"{runs}: no run of {corner} sample {sample}")
            dies[corner].append(read_log(found[corner, sample] / "run.log", sample))
    return dies


def read_values(path, corners, samples, units=None):
    """The command's values of each row by (figure, corner, sample), and the netlists it names."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no values file")
    text = path.read_text()
    if not text.strip():
        raise MonteCarloError(f"{path}: empty values file")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != VALUES_HEADER:
        raise MonteCarloError(f"{path}: header is {','.join(lines[0])!r}, not {','.join(VALUES_HEADER)!r}")

    figure_of_row = {row: figure for figure, (_, row, _) in FIGURES.items()}
    values = {}
    netlists = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MonteCarloError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        figure = figure_of_row.get(row)
        if figure is None:
            raise MonteCarloError(f"{path}:{number}: unknown row {row!r}")
        match = WHERE.fullmatch(where)
        if match is None:
            raise MonteCarloError(f"{path}:{number}: no corner and sample in {where!r}")
        corner, sample = match["corner"], int(match["sample"])
        if corner not in corners:
            raise MonteCarloError(f"{path}:{number}: corner {corner} was not run")
        if not 1 <= sample <= samples:
            raise MonteCarloError(f"{path}:{number}: sample {sample} outside 1 to {samples}")
        if units and unit != units[figure]:
            raise MonteCarloError(f"{path}:{number}: {row} in {unit!r}, not {units[figure]!r}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise MonteCarloError(f"{path}:{number}: value {value!r} is not a number") from error
        if (figure, corner, sample) in values:
            raise MonteCarloError(f"{path}:{number}: {row} given twice for {corner} sample {sample}")
        values[figure, corner, sample] = number_value
        netlists.add(netlist)
    return values, netlists


def check_agreement(dies, values):
    """Every value of values.csv equals its log's, and a row leaves out dies only where a run failed."""
    any_failed = any(die.run_failed for corner_dies in dies.values() for die in corner_dies)
    for figure, (_, row, _) in FIGURES.items():
        listed = 0
        for corner, corner_dies in dies.items():
            for die in corner_dies:
                value = values.get((figure, corner, die.sample))
                if value is None:
                    continue
                listed += 1
                if die.run_failed:
                    raise MonteCarloError(f"{row}: values.csv holds {corner} sample {die.sample}, "
                                          "whose log reports a failure")
                if not math.isclose(value, die.values[figure], rel_tol=1e-6, abs_tol=1e-12):
                    raise MonteCarloError(f"{row}: {corner} sample {die.sample} is {value:g} in values.csv "
                                          f"and {die.values[figure]:g} in its log")
        total = sum(len(corner_dies) for corner_dies in dies.values())
        if listed < total and not any_failed:
            raise MonteCarloError(f"{row}: values.csv leaves out {total - listed} dies, "
                                  "yet every log holds its figures")


# STATISTICS

def failure_bound(failures, dies, confidence=CONFIDENCE):
    """One-sided upper confidence bound on the failure rate, exact binomial (Clopper-Pearson)."""
    if dies < 1 or not 0 <= failures <= dies:
        raise MonteCarloError(f"{failures} failures in {dies} dies")
    if failures == dies:
        return 1.0
    return float(beta.ppf(confidence, failures + 1, dies - failures))


def mean_and_sigma(values):
    """Mean and sample standard deviation (n - 1) of a population of dies."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MonteCarloError("a population needs at least two dies")
    if not np.all(np.isfinite(values)):
        raise MonteCarloError("a population holds NaN or infinity")
    return float(values.mean()), float(values.std(ddof=1))


# worst is the largest of these keys; the first die wins a tie
WORST_KEYS = {
    "settling": lambda value: value,
    "bandwidth": lambda value: -value,
    "offset": abs,
}


def worst_die(dies, figure):
    """Sample number and value of the worst die for a figure, or None where no die has it."""
    candidates = [(die.sample, die.values[figure]) for die in dies
                  if math.isfinite(die.values.get(figure, math.nan))]
    if not candidates:
        return None
    return max(candidates, key=lambda candidate: WORST_KEYS[figure](candidate[1]))


# JUDGEMENT

def die_failures(die, limits):
    """Reasons for which a die fails; the offset is never judged die by die."""
    if die.errors:
        return [f"the simulation failed ({die.errors[0]})"]
    if not die.values:
        return ["the log holds no figure"]
    reasons = []
    for figure in FIGURES:
        value = die.values.get(figure)
        if value is None:
            reasons.append(f"no {figure} figure")
        elif not math.isfinite(value):
            reasons.append(f"{figure} is {value}")
        elif figure in DIE_FIGURES and not limits[figure].holds(value):
            reasons.append(f"{figure} {value:.4g} {limits[figure].unit}, limit {limits[figure].describe()}")
    return reasons


@dataclass
class CornerResult:
    corner: str
    dies: int
    failures: list
    failure_bound: float
    offset_dies: int
    offset_mean: float | None
    offset_sigma: float | None
    offset_holds: bool
    worst: dict

    @property
    def passed(self):
        return self.dies - len(self.failures)

    @property
    def die_yield(self):
        return self.passed / self.dies

    @property
    def offset_low(self):
        return None if self.offset_mean is None else self.offset_mean - 3 * self.offset_sigma

    @property
    def offset_high(self):
        return None if self.offset_mean is None else self.offset_mean + 3 * self.offset_sigma


def judge_corner(corner, dies, limits):
    failures = []
    for die in dies:
        reasons = die_failures(die, limits)
        if reasons:
            failures.append((die.sample, reasons))

    # figures of a run that reports an error are not trusted; an offset that can't be judged counts as missed
    trusted = [die for die in dies if not die.errors]
    offsets = [die.values["offset"] for die in trusted if math.isfinite(die.values.get("offset", math.nan))]
    mean = sigma = None
    offset_holds = False
    if len(offsets) >= 2:
        mean, sigma = mean_and_sigma(offsets)
        offset_holds = limits["offset"].holds(mean - 3 * sigma) and limits["offset"].holds(mean + 3 * sigma)

    return CornerResult(
        corner=corner,
        dies=len(dies),
        failures=failures,
        failure_bound=failure_bound(len(failures), len(dies)),
        offset_dies=len(offsets),
        offset_mean=mean,
        offset_sigma=sigma,
        offset_holds=offset_holds,
        worst={figure: worst_die(trusted, figure) for figure in FIGURES},
    )


# REPORT

def describe_corner(name, corner, vdd):
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
    text = f"{name} ({corner['process']}, {vdd:g} V, {corner['temp']:g} C"
    return text + (f", {passives})" if passives else ")")


def percent(share):
    return f"{100 * share:.2f}%"


def summary_lines(results, limits):
    lines = []
    for result in results:
        verdict = "met" if result.offset_holds else "MISSED"
        lines.append(
            f"{result.corner}: yield {result.passed}/{result.dies} = {percent(result.die_yield)}, "
            f"failure rate at most {percent(result.failure_bound)} at {CONFIDENCE:.0%} confidence "
            f"(yield at least {percent(1 - result.failure_bound)})")
        if result.offset_mean is None:
            lines.append(f"{result.corner}: offset not judged, as {result.offset_dies} of "
                         f"{result.dies} dies gave one and two are needed: {verdict}")
        else:
            lines.append(
                f"{result.corner}: offset mean {result.offset_mean:.3f} mV, sigma {result.offset_sigma:.3f} mV, "
                f"mean -3 sigma {result.offset_low:.2f} mV, mean +3 sigma {result.offset_high:.2f} mV "
                f"over {result.offset_dies} dies, limit {limits['offset'].describe()}: {verdict}")
        for figure in FIGURES:
            worst = result.worst[figure]
            shown = "no die has a value" if worst is None else \
                f"sample {worst[0]}, {worst[1]:.4g} {limits[figure].unit}"
            lines.append(f"{result.corner}: worst {figure} {shown}")
        for sample, reasons in result.failures:
            lines.append(f"{result.corner}: sample {sample} failed: {'; '.join(reasons)}")
    return lines


def record_text(results, limits, corners, run):
    vdd = run["vdd"]
    samples = results[0].dies
    introduction = [
        "The whole macro is simulated on transistors, the core from its C-only extraction and the "
        "synthesised sequencer included, once for each die, with a mismatch draw of the kit's models per "
        "die and the sign-off command's fixed seeds. "
        "The deck benches/mc.sp applies 2 uA before wake and takes the settling error when READY rises, "
        "then steps the photocurrent to zero for the output offset, then applies a 1 uA step whose "
        "10-90% rise time gives the bandwidth by the first-order relation 0.35 / tr.",
        f"Settling ({limits['settling'].describe()}) and bandwidth ({limits['bandwidth'].describe()}) are "
        "judged die by die, and the yield is the share of dies that meet both. A die whose simulation "
        "fails counts as failed and is listed. The bound beside the yield is the one-sided exact binomial "
        f"(Clopper-Pearson) bound at {CONFIDENCE:.0%} confidence. The offset limit of "
        f"{limits['offset'].describe()} applies to the mean plus and minus 3 sigma of the dies (sample "
        "standard deviation), so the offset is never counted die by die.",
        "Each die's figures are read from its run log, because the command's values.csv holds no value "
        "of a row once one of its dies fails. Where values.csv holds a value, it must equal the log's.",
    ]
    lines = [f"# Monte Carlo of the wake at {vdd:g} V", ""]
    for paragraph in introduction:
        lines += [textwrap.fill(paragraph, width=92), ""]
    lines += [
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Date | {run['date']} |",
        f"| Command | {run['command']} |",
        f"| Netlists | as the command reports them: {run['netlist']} |",
        f"| Commit | {run['commit']} |",
        f"| Corners | {'; '.join(describe_corner(name, corners[name], vdd) for name in CORNERS)} |",
        f"| Dies a corner | {samples}, seeds 1 to {samples} |",
        f"| Wall time | {run['wall_time']} |",
        "",
        "## Yield",
        "",
        f"| Corner | Dies | Failed | Yield | Failure rate at {CONFIDENCE:.0%} confidence | "
        f"Yield at {CONFIDENCE:.0%} confidence |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.corner} | {result.dies} | {len(result.failures)} | {percent(result.die_yield)} | "
            f"at most {percent(result.failure_bound)} | at least {percent(1 - result.failure_bound)} |")

    lines += [
        "",
        "## Offset",
        "",
        "| Corner | Dies | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        status = "met" if result.offset_holds else "missed"
        if result.offset_mean is None:
            lines.append(f"| {result.corner} | {result.offset_dies} | | | | | missed, fewer than two dies |")
            continue
        lines.append(
            f"| {result.corner} | {result.offset_dies} | {result.offset_mean:.3f} | {result.offset_sigma:.3f} | "
            f"{result.offset_low:.2f} | {result.offset_high:.2f} | {status} |")

    lines += [
        "",
        "## Worst dies",
        "",
        "| Corner | Figure | Sample | Value | Limit |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        for figure in FIGURES:
            worst = result.worst[figure]
            limit = limits[figure].describe() if figure in DIE_FIGURES else "mean and 3 sigma only"
            if worst is None:
                lines.append(f"| {result.corner} | {figure} | none | no value | {limit} |")
            else:
                lines.append(f"| {result.corner} | {figure} | {worst[0]} | "
                             f"{worst[1]:.4g} {limits[figure].unit} | {limit} |")

    lines += ["", "## Failed dies", ""]
    failures = [(result.corner, sample, reasons) for result in results for sample, reasons in result.failures]
    if failures:
        lines += ["| Corner | Sample | Reason |", "|---|---|---|"]
        lines += [f"| {corner} | {sample} | {'; '.join(reasons)} |" for corner, sample, reasons in failures]
    else:
        lines.append("No die failed.")
    return "\n".join(lines) + "\n"


# RUN

def signoff_command(signoff, samples, vdd, jobs, out):
    return [signoff, "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--samples", str(samples),
            "--at", f"vdd={vdd:g}", "-j", str(jobs), "--out", str(out)]


def run_signoff(command):
    """Runs the command with its output shown, and returns its exit code and the netlists it names."""
    print(f"$ {' '.join(command)}", flush=True)
    netlists = "not named by the command"
    try:
        with subprocess.Popen(command, cwd=REPOSITORY, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            for line in process.stdout:
                print(line, end="", flush=True)
                match = re.match(r"Not a sign-off\. (.*?); runs in", line)
                if match:
                    netlists = match[1]
    except OSError as error:
        raise MonteCarloError(f"{command[0]}: {error}") from error
    return process.returncode, netlists


def commit_text():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPOSITORY,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not read (no git repository)"
    return f"{head} with uncommitted changes" if changes else head


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m soutia.montecarlo")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--samples", type=int, default=100, help="dies a corner, at least 2")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default=OUT, help="the command's run folder, relative to the repository")
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the runs left in --out by an earlier run; nothing is simulated")
    parser.add_argument("--record", default=RECORD, help="markdown record, relative to the repository")
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("--samples must be at least 2")
    return options


def main(argv=None):
    options = arguments(argv)
    started = time.monotonic()
    out = REPOSITORY / options.out
    try:
        limits, corners = read_specification()
        units = {figure: limit.unit for figure, limit in limits.items()}
        if options.judge_only:
            command = f"none, the runs left in {options.out} judged again"
            status, netlists = 0, "not recorded"
        else:
            arguments_list = signoff_command(options.signoff, options.samples, options.vdd, options.jobs,
                                             options.out)
            command = f"`{' '.join(arguments_list)}`"
            status, netlists = run_signoff(arguments_list)
            # exit 1 is the command's answer when some runs gave no value; anything else is an error
            if status not in (0, 1):
                raise MonteCarloError(f"signoff sim ended with exit {status}")

        values, _ = read_values(out / "spec" / "values.csv", CORNERS, options.samples, units)
        dies = read_dies(out, CORNERS, options.samples)
        check_agreement(dies, values)
        if status != 0 and not any(die.run_failed for corner in CORNERS for die in dies[corner]):
            raise MonteCarloError("signoff sim failed, yet every log holds its figures; see its output")
        results = [judge_corner(corner, dies[corner], limits) for corner in CORNERS]
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2

    print("\n".join(summary_lines(results, limits)))
    run = {
        "vdd": options.vdd,
        "date": datetime.date.today().isoformat(),
        "command": command,
        "netlist": netlists,
        "commit": commit_text(),
        "wall_time": "not timed (judged from an earlier run)" if options.judge_only
        else f"{time.monotonic() - started:.0f} s, {options.jobs} simulation{'s' if options.jobs > 1 else ''} at once",
    }
    record = REPOSITORY / options.record
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(record_text(results, limits, corners, run))
    print(f"record written to {options.record}")

    failed = any(result.failures or not result.offset_holds for result in results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
