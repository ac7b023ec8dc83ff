import pytest

from soutia import corners
from soutia.corners import CornersError

HEADER = "row,where,value,unit,netlist\n"
CORNERS = {"typ": {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27},
           "slow_cold": {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -20}}


def values_file(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_kinds_of_value_by_corner(tmp_path):
    path = values_file(tmp_path, (
        "bandwidth,typ,1.878,MHz,schematic\n"
        'offset,"slow_cold, 3sigma of 30 samples",-7.99,mV,schematic\n'
        'offset,"slow_cold, 3sigma of 30 samples",8.70,mV,schematic\n'
        'pm,"typ vdd=1.08 sample 1",66.8,deg,schematic\n'
        'pm,"typ vdd=1.08 sample 2",67.4,deg,schematic\n'))
    values = corners.read_values(path)
    text = corners.record_text("| Row |", values, CORNERS, {
        "date": "d", "command": "c", "commit": "x", "status": "0", "wall_time": "1 s"})
    assert "| bandwidth | MHz | 1.878 |  |" in text
    assert "| offset | mV |  | mean - 3 sigma -7.99, mean + 3 sigma 8.7 |" in text
    assert "| pm | deg | 66.8 to 67.4 (2 samples) |  |" in text


@pytest.mark.parametrize("body", ["bandwidth,typ,nan-ish,MHz,schematic\n", "bandwidth,typ,nan,MHz,schematic\n", "bandwidth,,1.0,MHz,schematic\n"])
def test_unreadable_value_fails(tmp_path, body):
    with pytest.raises(CornersError):
        corners.read_values(values_file(tmp_path, body))


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(CornersError):
        corners.read_values(tmp_path / "absent.csv")
    with pytest.raises(CornersError):
        corners.read_values(values_file(tmp_path, ""))


def test_corner_that_no_configuration_defines_fails(tmp_path):
    values = corners.read_values(values_file(tmp_path, "bandwidth,nowhere,1.0,MHz,schematic\n"))
    with pytest.raises(CornersError):
        corners.record_text("", values, CORNERS, {})


def test_two_values_of_a_single_row_fail(tmp_path):
    values = corners.read_values(values_file(tmp_path, "bw,typ,1.0,MHz,s\nbw,typ,1.1,MHz,s\n"))
    with pytest.raises(CornersError):
        corners.record_text("", values, CORNERS, {"date": "", "command": "", "commit": "", "status": "",
                                                  "wall_time": ""})
