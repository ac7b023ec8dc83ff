#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0  # um from any part of N+ to a substrate tie

# Points on the 360-gon sit one database unit beyond the limit, so that its edges
# never cut inside the 20 um circle and no point within 20 um is flagged.
CIRCLE_POINTS = 360


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: str
    space: float  # um, smallest allowed
    width: float  # um, the line must be wider
    run: float  # um, the parallel run must be longer


WIDE_SPACE_RULES = (
    WideSpaceRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpaceRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(WideSpaceRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0) for number in range(2, 6)),
    *(WideSpaceRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0) for number in range(2, 6)),
    WideSpaceRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: db.DBox  # um
    space: float | None = None  # um, measured across the gap

    def __str__(self):
        place = f"({self.box.left:.3f}, {self.box.bottom:.3f}) to ({self.box.right:.3f}, {self.box.top:.3f})"
        if self.space is None:
            return f"{self.rule}  {self.layer}  N+ beyond {LATCHUP_DISTANCE:g} um of a substrate tie at {place}"
        return f"{self.rule}  {self.layer}  space {self.space:.3f} um at {place}"


class RuleInputError(Exception):
    pass


# READING
def read_top_cell(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"cannot read {path}: {str(error).strip()}") from error

    if layout.cells() == 0:
        raise RuleInputError(f"{path} holds no cell")

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleInputError(f"{path} has no cell named {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RuleInputError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleInputError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    return None if region.is_empty() else region


def empty_if_none(region):
    return db.Region() if region is None else region


def to_dbu(layout, value):
    return round(value / layout.dbu)


# LU.B
def n_plus_outside_wells(layout, cell):
    activ = layer_region(layout, cell, ACTIV)
    if activ is None:
        raise RuleInputError(f"{LATCHUP_RULE} cannot run: no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}")
    wells = empty_if_none(layer_region(layout, cell, NWELL)) + empty_if_none(
        layer_region(layout, cell, PWELL_BLOCK)
    )
    psd = empty_if_none(layer_region(layout, cell, PSD))
    nsd_block = empty_if_none(layer_region(layout, cell, NSD_BLOCK))
    n_plus = activ - psd - nsd_block - wells
    substrate_ties = (activ & psd) - wells
    return n_plus, substrate_ties


def tie_reach(layout, substrate_ties, distance=LATCHUP_DISTANCE):
    radius = to_dbu(layout, distance) + 1
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return substrate_ties.minkowski_sum(circle)


def check_latchup(layout, cell):
    n_plus, substrate_ties = n_plus_outside_wells(layout, cell)
    if n_plus.is_empty():
        return []

    beyond = n_plus - tie_reach(layout, substrate_ties)
    return [
        Violation(LATCHUP_RULE, "Activ", polygon.bbox().to_dtype(layout.dbu))
        for polygon in beyond.merged().each()
    ]


# SPACE BESIDE WIDE LINES
def check_wide_space(layout, cell, rule):
    metal = layer_region(layout, cell, METALS[rule.layer])
    if metal is None:
        raise RuleInputError(f"{rule.name} cannot run: no {rule.layer} in {cell.name}")

    # Opening by half the width keeps only parts strictly wider than the limit,
    # as the kit's deck does, and their outline follows the metal's own edges.
    half_width = to_dbu(layout, rule.width) // 2
    wide_edges = metal.sized(-half_width).sized(half_width).edges()
    longer_run = to_dbu(layout, rule.run) + 1

    # A plain space check on the metal also sees a notch within one polygon,
    # which a separation against the wide part skips.
    candidates = metal.space_check(
        to_dbu(layout, rule.space), False, db.Metrics.Projection, None, longer_run, None
    )
    violations = []
    for pair in candidates.each():
        wide_run = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if wide_run >= longer_run:
            violations.append(
                Violation(rule.name, rule.layer, pair.bbox().to_dtype(layout.dbu), pair.distance() * layout.dbu)
            )
    return violations


def drawn_metals(layout, cell):
    return {name for name, layer in METALS.items() if layer_region(layout, cell, layer) is not None}


# COMMAND
def run_rules(layout, cell):
    results = {}
    problems = []

    try:
        results[LATCHUP_RULE] = check_latchup(layout, cell)
    except RuleInputError as error:
        problems.append(str(error))

    drawn = drawn_metals(layout, cell)
    if not drawn:
        problems.append(f"wide-line spacing cannot run: no {', '.join(METALS)} in {cell.name}")
    for rule in WIDE_SPACE_RULES:
        results[rule.name] = check_wide_space(layout, cell, rule) if rule.layer in drawn else None
    return results, problems


def summary_line(rule_name, violations):
    if violations is None:
        layer = next(rule.layer for rule in WIDE_SPACE_RULES if rule.name == rule_name)
        return f"{rule_name}: 0 violations ({layer} not drawn)"
    noun = "violation" if len(violations) == 1 else "violations"
    return f"{rule_name}: {len(violations)} {noun}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell to check, needed when the file holds several")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_top_cell(arguments.gds, arguments.top)
    except RuleInputError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    results, problems = run_rules(layout, cell)
    for violations in results.values():
        for violation in violations or []:
            print(violation)
    for rule_name, violations in results.items():
        print(summary_line(rule_name, violations))

    if problems:
        for problem in problems:
            print(f"check_rules: {problem}", file=sys.stderr)
        return 2
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
