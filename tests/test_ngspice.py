from pathlib import Path

import pytest

from soutia import ngspice

CASES = Path(__file__).resolve().parent / "cases"


def test_printed_figure_is_read(tmp_path):
    log = ngspice.run((CASES / "divider.sp").read_text(), "divider", tmp_path)
    assert ngspice.read_prints(log, ["ratio"])["ratio"] == pytest.approx(0.25)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_prints(log, ["ratio", "absent"])


@pytest.mark.parametrize("deck", ["broken.sp", "missing_vector.sp"])
def test_failed_simulation_raises(tmp_path, deck):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run((CASES / deck).read_text(), deck[:-3], tmp_path)


def test_complex_table_is_read():
    columns = ngspice.read_table(CASES / "ac_table.txt", ["v(out)", "v(fb)"], complex_values=True)
    assert columns["scale"] == pytest.approx([1e3, 1e4, 1e5])
    assert columns["v(out)"][2] == pytest.approx(0.7169568 - 0.45047724j)
    assert columns["v(fb)"] == pytest.approx([1, 1, 1])


@pytest.mark.parametrize("file_name, names, complex_values", [
    ("garbled_table.txt", ["v(out)"], True),
    ("nan_table.txt", ["v(out)"], True),
    ("missing_table.txt", ["v(out)"], True),
    ("ac_table.txt", ["v(out)"], False),
    ("ac_table.txt", ["v(absent)"], True),
])
def test_garbled_tables_raise(file_name, names, complex_values):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(CASES / file_name, names, complex_values)
