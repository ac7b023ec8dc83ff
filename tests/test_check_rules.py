import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import check_rules  # noqa: E402
from check_rules import ACTIV, METALS, NWELL, PSD  # noqa: E402

RULES = {rule.name: rule for rule in check_rules.WIDE_SPACE_RULES}


def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def violations_of(path, rule_name):
    layout, cell = check_rules.read_top_cell(path)
    if rule_name == check_rules.LATCHUP_RULE:
        return check_rules.check_latchup(layout, cell)
    return check_rules.check_wide_space(layout, cell, RULES[rule_name])


def two_lines(layer, wide_width, gap, narrow_width, run, wide_length=None):
    wide_length = run if wide_length is None else wide_length
    right = wide_width + gap
    return {METALS[layer]: [(0, 0, wide_width, wide_length), (right, 0, right + narrow_width, run)]}


def tie_and_n_plus(near, far):
    tie = (0, 0, 1, 1)
    return {ACTIV: [tie, (1 + near, 0, 1 + far, 1)], PSD: [tie]}


# LU.B
@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_n_plus_distance_to_tie(tmp_path, far, expected):
    path = write_gds(tmp_path / "lu.gds", tie_and_n_plus(far - 0.5, far))
    violations = violations_of(path, "LU.b")
    assert len(violations) == expected
    if expected:
        assert violations[0].rule == "LU.b"
        assert violations[0].box.right == pytest.approx(1 + far)


def test_every_part_of_n_plus_counts(tmp_path):
    path = write_gds(tmp_path / "lu.gds", tie_and_n_plus(5.0, 25.0))
    (violation,) = violations_of(path, "LU.b")
    assert violation.box.left == pytest.approx(21.0, abs=0.002)
    assert violation.box.right == pytest.approx(26.0)


def test_n_plus_in_nwell_is_not_counted(tmp_path):
    shapes = tie_and_n_plus(40.0, 42.0)
    shapes[NWELL] = [(40, -1, 44, 2)]
    assert violations_of(write_gds(tmp_path / "lu.gds", shapes), "LU.b") == []


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = tie_and_n_plus(30.0, 31.0)
    shapes[ACTIV].append((28, 0, 29, 1))
    shapes[PSD].append((28, 0, 29, 1))
    shapes[NWELL] = [(27, -1, 30, 2)]
    assert len(violations_of(write_gds(tmp_path / "lu.gds", shapes), "LU.b")) == 1


def test_n_plus_without_any_tie(tmp_path):
    path = write_gds(tmp_path / "lu.gds", {ACTIV: [(0, 0, 1, 1)]})
    assert len(violations_of(path, "LU.b")) == 1


def test_latchup_needs_activ(tmp_path):
    path = write_gds(tmp_path / "metal.gds", {METALS["Metal1"]: [(0, 0, 1, 1)]})
    with pytest.raises(check_rules.RuleInputError, match="Activ"):
        violations_of(path, "LU.b")


# METAL1
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, expected):
    path = write_gds(tmp_path / "m1.gds", two_lines("Metal1", 0.4, gap, 0.16, 5.0))
    violations = violations_of(path, "M1.e")
    assert len(violations) == expected
    if expected:
        assert violations[0].layer == "Metal1"
        assert violations[0].space == pytest.approx(gap)
        assert violations[0].box.left == pytest.approx(0.4)


def test_metal1_narrow_lines_keep_ordinary_space(tmp_path):
    path = write_gds(tmp_path / "m1.gds", two_lines("Metal1", 0.16, 0.21, 0.16, 5.0))
    assert violations_of(path, "M1.e") == []


def test_metal1_short_run(tmp_path):
    path = write_gds(tmp_path / "m1.gds", two_lines("Metal1", 0.4, 0.21, 0.16, 0.9, wide_length=5.0))
    assert violations_of(path, "M1.e") == []


# METAL2 TO METAL5
@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, run, expected", [(0.23, 5.0, 1), (0.25, 5.0, 0), (0.23, 0.9, 0)])
def test_metal_n_beside_wide_line(tmp_path, number, gap, run, expected):
    path = write_gds(tmp_path / "mn.gds", two_lines(f"Metal{number}", 0.5, gap, 0.2, run, wide_length=5.0))
    violations = violations_of(path, f"M{number}.e")
    assert len(violations) == expected
    assert all(violation.layer == f"Metal{number}" for violation in violations)


@pytest.mark.parametrize(
    "rule_name, width, gap, run",
    [("M1.e", 0.3, 0.21, 5.0), ("M2.e", 0.39, 0.23, 5.0), ("M4.f", 10.0, 0.59, 11.0), ("TM2.bR", 5.0, 4.9, 60.0)],
)
def test_line_at_width_limit_is_not_wide(tmp_path, rule_name, width, gap, run):
    layer = RULES[rule_name].layer
    path = write_gds(tmp_path / "limit.gds", two_lines(layer, width, gap, min(width, 2.0), run))
    assert violations_of(path, rule_name) == []


def test_notch_within_one_wide_polygon(tmp_path):
    arms = [(0, 0, 0.5, 3), (0.73, 0, 1.23, 3), (0, 0, 1.23, 0.5)]
    path = write_gds(tmp_path / "notch.gds", {METALS["Metal2"]: arms})
    (violation,) = violations_of(path, "M2.e")
    assert violation.space == pytest.approx(0.23)


# VERY WIDE LINES
@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize(
    "width, gap, run, expected",
    [(11.0, 0.59, 11.0, 1), (11.0, 0.61, 11.0, 0), (11.0, 0.59, 9.5, 0), (9.9, 0.59, 11.0, 0)],
)
def test_space_beside_very_wide_line(tmp_path, number, width, gap, run, expected):
    path = write_gds(tmp_path / "wide.gds", two_lines(f"Metal{number}", width, gap, 0.3, run, wide_length=11.0))
    assert len(violations_of(path, f"M{number}.f")) == expected
    assert violations_of(path, f"M{number}.e") == []


# TOPMETAL2
@pytest.mark.parametrize("gap, run, expected", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 45.0, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, run, expected):
    path = write_gds(tmp_path / "tm2.gds", two_lines("TopMetal2", 6.0, gap, 2.0, run, wide_length=60.0))
    violations = violations_of(path, "TM2.bR")
    assert len(violations) == expected
    assert all(violation.layer == "TopMetal2" for violation in violations)


# COMMAND
def clean_shapes():
    shapes = tie_and_n_plus(2.0, 3.0)
    shapes.update(two_lines("Metal1", 0.4, 0.3, 0.16, 5.0))
    return shapes


def test_command_clean_file(tmp_path, capsys):
    assert check_rules.main([str(write_gds(tmp_path / "clean.gds", clean_shapes()))]) == 0
    output = capsys.readouterr().out
    assert "LU.b: 0 violations" in output
    assert "M1.e: 0 violations" in output
    assert "TM2.bR: 0 violations (TopMetal2 not drawn)" in output


def test_command_reports_violation(tmp_path, capsys):
    shapes = clean_shapes()
    shapes.update(two_lines("Metal3", 0.5, 0.23, 0.2, 5.0))
    assert check_rules.main([str(write_gds(tmp_path / "fault.gds", shapes))]) == 1
    output = capsys.readouterr().out
    assert "M3.e  Metal3  space 0.230 um at (0.500, 0.000) to (0.730, 5.000)" in output
    assert "M3.e: 1 violation" in output


def test_command_chooses_top_cell(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", clean_shapes())
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("other").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    assert check_rules.main([str(path)]) == 2
    assert "--top" in capsys.readouterr().err
    assert check_rules.main([str(path), "--top", "top"]) == 0
    assert check_rules.main([str(path), "--top", "nocell"]) == 2


def write_bytes(path, data):
    path.write_bytes(data)
    return path


def write_no_cell(path):
    db.Layout().write(str(path))
    return path


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda tmp: tmp / "missing.gds", "no such file"),
        (lambda tmp: write_bytes(tmp / "garbage.gds", b"\x13\x37garbage\xff\x00" * 40), "cannot read"),
        (lambda tmp: write_bytes(tmp / "zero.gds", b""), "cannot read"),
        (lambda tmp: write_no_cell(tmp / "nocell.gds"), "no cell"),
        (lambda tmp: write_gds(tmp / "blank.gds", {}), "is empty"),
        (lambda tmp: write_gds(tmp / "other.gds", {(200, 0): [(0, 0, 1, 1)]}), "cannot run"),
        (lambda tmp: write_gds(tmp / "metal.gds", two_lines("Metal1", 0.4, 0.3, 0.16, 5.0)), "no Activ"),
        (lambda tmp: write_gds(tmp / "devices.gds", tie_and_n_plus(2.0, 3.0)), "wide-line spacing cannot run"),
    ],
)
def test_command_fails_when_rules_cannot_run(tmp_path, capsys, make, message):
    assert check_rules.main([str(make(tmp_path))]) == 2
    assert message in capsys.readouterr().err
