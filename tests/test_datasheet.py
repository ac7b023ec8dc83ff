import shutil
from pathlib import Path

import numpy as np
import pytest

from soutia import datasheet, plots
from soutia.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"


def copy_case(tmp_path, name, text=None):
    path = tmp_path / name
    if text is None:
        shutil.copy(CASES / name, path)
    else:
        path.write_text(text)
    return path


# TABLE AND VALUES

def test_table_known_answer():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert [row.worst for row in rows] == [1.5173, 8.7033, None]
    assert rows[0].least == 1.5173 and rows[0].greatest == 2.3002
    assert rows[1].least == -7.9944 and rows[1].where == "slow_cold, 3sigma of 30 samples"
    assert rows[2].status == "not measured"


@pytest.mark.parametrize("line", [
    "| bandwidth | at least 1 | 1.5173 | MHz | slow_hot | 1.5173 | met |",
    "| bandwidth | at least 1 | 1.5x | MHz | slow_hot | 1.5173 | 2.3 | met |",
    "| bandwidth | at least 1 | nan | MHz | slow_hot | 1.5173 | 2.3 | met |",
    "| bandwidth | at least 1 |  | MHz |  |  |  | met |",
    "| bandwidth | at least 1 | 1.5 | MHz |  | 1.5 | 2.3 | met |",
])
def test_garbled_table_line_fails(tmp_path, line):
    header = "\n".join((CASES / "datasheet_table.md").read_text().splitlines()[:2])
    with pytest.raises(DatasheetError):
        datasheet.read_table(copy_case(tmp_path, "table.md", f"{header}\n{line}\n"))


def test_table_with_another_header_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_table(copy_case(tmp_path, "table.md", "| Row | Worst |\n|---|---|\n| a | 1 |\n"))


def test_values_known_answer():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [value.value for value in values["bandwidth"]] == [1.878, 1.531229, 1.5173, 2.300248]
    assert values["offset"][0].corner == "slow_cold"
    assert values["bandwidth"][2].corner == "slow_hot"


@pytest.mark.parametrize("line", ["bandwidth,typ,1.878,MHz", "bandwidth,typ,fast,MHz,schematic",
                                  "bandwidth,typ,inf,MHz,schematic", "bandwidth,,1.8,MHz,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(DatasheetError):
        datasheet.read_values(copy_case(tmp_path, "values.csv", f"row,where,value,unit,netlist\n{line}\n"))


@pytest.mark.parametrize("reader", [datasheet.read_table, datasheet.read_values, datasheet.read_montecarlo,
                                    datasheet.read_cells, datasheet.read_report])
def test_missing_or_empty_file_fails(tmp_path, reader):
    with pytest.raises(DatasheetError):
        reader(tmp_path / "absent")
    with pytest.raises(DatasheetError):
        reader(copy_case(tmp_path, "empty", "\n"))


# ROWS OF THE CONFIGURATION

def test_rows_join_the_configuration():
    config = datasheet.read_config(CASES / "datasheet_config.toml", root=CASES)
    assert config.cells == {"soutia_core", "soutia_bias", "soutia_seq"}
    assert list(config.corners) == ["typ", "slow_hot"]
    assert config.rows["wake_vref_current"].bench == "wake"
    assert config.rows["bandwidth"].title == "-3 dB bandwidth of the transimpedance"
    matched = datasheet.match_rows(datasheet.read_table(CASES / "datasheet_table.md"), config,
                                   datasheet.read_values(CASES / "datasheet_values.csv"))
    assert [row.name for row, _ in matched] == ["bandwidth", "offset", "model_bandwidth"]


def test_table_that_disagrees_with_values_fails(tmp_path):
    config = datasheet.read_config(CASES / "datasheet_config.toml", root=CASES)
    text = (CASES / "datasheet_values.csv").read_text().replace("slow_hot,1.5173", "slow_hot,0.75865")
    with pytest.raises(DatasheetError):
        datasheet.match_rows(datasheet.read_table(CASES / "datasheet_table.md"), config,
                             datasheet.read_values(copy_case(tmp_path, "values.csv", text)))


def test_row_unknown_to_the_configuration_fails(tmp_path):
    config = datasheet.read_config(CASES / "datasheet_config.toml", root=CASES)
    text = (CASES / "datasheet_table.md").read_text().replace("extracted core |", "drawn core |")
    with pytest.raises(DatasheetError):
        datasheet.match_rows(datasheet.read_table(copy_case(tmp_path, "table.md", text)), config,
                             datasheet.read_values(CASES / "datasheet_values.csv"))


def test_status_is_shortened_and_an_unknown_one_fails():
    assert datasheet.short_status("met on the schematic") == "met"
    assert datasheet.short_status("met on the schematic (stretch)") == "met (stretch)"
    with pytest.raises(DatasheetError):
        datasheet.short_status("waived")


# RUN LOGS

def test_log_figures_known_answer():
    figures = datasheet.read_log_figures(CASES / "datasheet_wake.log", ["clamp_after_ns", "qref_sleep_pc"])
    assert figures == {"clamp_after_ns": 385.58250, "qref_sleep_pc": 0.67902867194}


def test_measure_lines_are_not_figures():
    with pytest.raises(DatasheetError):
        datasheet.read_log_figures(CASES / "datasheet_wake.log", ["t_pd_fall"])


def test_missing_figure_fails():
    with pytest.raises(DatasheetError, match="no figure recovery_ns"):
        datasheet.read_log_figures(CASES / "datasheet_wake.log", ["clamp_after_ns", "recovery_ns"])


@pytest.mark.parametrize("extra", ["clamp_after_ns = 3.9e+02\n", "ready_after_ns = 1.88e+03x\n",
                                   "Error: measure  t_back  when(WHEN) : out of interval\n",
                                   "doAnalyses: TRAN:  Timestep too small\n"])
def test_garbled_or_failed_log_fails(tmp_path, extra):
    text = (CASES / "datasheet_wake.log").read_text() + extra
    with pytest.raises(DatasheetError):
        datasheet.read_log_figures(copy_case(tmp_path, "run.log", text), ["clamp_after_ns", "ready_after_ns"])


def test_cells_extracted_or_netlist(tmp_path):
    assert datasheet.read_cells(CASES / "datasheet_cells.spice") == {
        "soutia_core": True, "soutia_seq": False, "soutia_bias": False}
    cells = {"soutia_core": True, "soutia_seq": False, "soutia_bias": False}
    assert datasheet.describe_netlists(cells) == "soutia_core extracted, soutia_bias and soutia_seq from netlists"
    assert datasheet.netlist_sentence(cells) == \
        "soutia_core runs from its extraction and soutia_bias and soutia_seq from their netlists"
    assert datasheet.netlist_sentence({"soutia_bias": False}) == "soutia_bias runs from its netlist"
    text = (CASES / "datasheet_cells.spice").read_text().replace(".subckt soutia_seq ", ".subckt soutia_sq ")
    with pytest.raises(DatasheetError):
        datasheet.read_cells(copy_case(tmp_path, "cells.spice", text))
    with pytest.raises(DatasheetError):
        datasheet.read_cells(copy_case(tmp_path, "cells.spice", ".subckt soutia_core A B\n.ends\n"))


def test_figure_without_a_row_comes_from_the_logs(tmp_path):
    config = datasheet.read_config(CASES / "datasheet_config.toml", root=CASES)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    for corner, peak in (("typ", "3.42"), ("slow_hot", "3.01")):
        folder = tmp_path / "spec" / "overload" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"recovery_ns = {peak}e+02\n")
    assert datasheet.figure_by_corner(config, values, tmp_path, "overload.recovery_ns", ["typ", "slow_hot"]) == \
        {"typ": 342.0, "slow_hot": 301.0}
    with pytest.raises(DatasheetError, match="no run at fast_hot"):
        datasheet.figure_by_corner(config, values, tmp_path, "overload.recovery_ns", ["typ", "fast_hot"])
    with pytest.raises(DatasheetError, match="no wake_vref_current"):
        datasheet.figure_by_corner(config, values, tmp_path, "wake.iref_peak_ua", ["typ"])


# WORST CORNER

def test_worst_in_both_orders():
    assert datasheet.worst({"typ": 853.0, "slow_hot": 1079.5}, True) == ("slow_hot", 1079.5)
    assert datasheet.worst({"slow_hot": 1079.5, "typ": 853.0}, True) == ("slow_hot", 1079.5)
    assert datasheet.worst({"typ": 9.74, "fast_hot": 7.14}, False) == ("fast_hot", 7.14)
    assert datasheet.worst({"fast_hot": 7.14, "typ": 9.74}, False) == ("fast_hot", 7.14)
    assert datasheet.worst({"typ": -0.41, "slow_cold": -0.50}, False) == ("slow_cold", -0.50)


# MONTE CARLO RECORD

def test_montecarlo_record_known_answer():
    record = datasheet.read_montecarlo(CASES / "datasheet_montecarlo.md")
    assert record.vdd == 1.08 and record.dies == 100
    assert record.run["Commit"] == "61676a9 with uncommitted changes"
    assert record.run["Command"].startswith("signoff sim char/mc.toml mc")
    cold, hot = record.corners["slow_cold"], record.corners["slow_hot"]
    assert (cold["yield_pct"], cold["yield_bound_pct"], cold["failure_bound_pct"]) == (100.0, 97.05, 2.95)
    assert (hot["failed"], hot["yield_pct"], hot["yield_bound_pct"]) == (2, 98.0, 93.84)
    assert (cold["offset_low_mv"], cold["offset_high_mv"], cold["offset_sigma_mv"]) == (-7.38, 7.59, 2.496)
    assert hot["offset_dies"] == 98 and hot["offset_mean_mv"] == -0.006


@pytest.mark.parametrize("old, new", [
    ("## Offset", "## Spread"),
    ("| Commit | 61676a9 with uncommitted changes |\n", ""),
    ("| slow_cold | 100 | 0.106 | 2.496 | -7.38 | 7.59 | met |", "| slow_cold | 100 | | | | | missed |"),
    ("| 98.00% |", "| most |"),
    ("at 1.08 V", "at low supply"),
    ("| Dies a corner | 100, seeds 1 to 100 |", "| Dies a corner | all |"),
])
def test_garbled_montecarlo_record_fails(tmp_path, old, new):
    text = (CASES / "datasheet_montecarlo.md").read_text()
    assert old in text
    with pytest.raises(DatasheetError):
        datasheet.read_montecarlo(copy_case(tmp_path, "montecarlo.md", text.replace(old, new)))


# WAVEFORMS

def wake_waveform(clamp_edge=4, ready_edge=16):
    """PD falls at 0.5 us, CLK rises at 10 ns + k 125 ns, the events follow their edges by 3 ns."""
    time = np.arange(0, 3.0e-6, 0.5e-9)
    vdd = 1.2
    pd = np.where((time < 0.5e-6) | (time > 2.9e-6), vdd, 0.0)
    clk = np.where(((time - 10e-9) % 125e-9 < 62.5e-9) & (time >= 10e-9), vdd, 0.0)
    edges_after_pd = 0.5e-6 + 10e-9 + 125e-9 * np.arange(30)
    clamp_open = edges_after_pd[clamp_edge - 1] + 3e-9
    ready_rise = edges_after_pd[ready_edge - 1] + 3e-9
    return {
        "scale": time,
        "v(pd)": pd,
        "v(clk)": clk,
        "v(xdut.bias_en)": np.where(time < 0.5e-6 + 2e-9, 0.0, vdd),
        "v(xdut.clamp_en)": np.where(time < clamp_open, vdd, 0.0),
        "v(ready)": np.where(time < ready_rise, 0.0, vdd),
    }


def test_wake_events_known_answer():
    events = plots.wake_events(wake_waveform())
    assert events["clamp_edge"] == 4 and events["ready_edge"] == 16
    assert events["bias_after_ns"] == pytest.approx(2.0, abs=0.6)
    assert events["first_edge_after_ns"] == pytest.approx(10.0, abs=0.6)
    assert events["pd_rise_after_us"] == pytest.approx(2.4, abs=0.001)
    late = plots.wake_events(wake_waveform(clamp_edge=5, ready_edge=17))
    assert late["clamp_edge"] == 5 and late["ready_edge"] == 17


def test_crossing_direction_matters():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert plots.crossing_time(time, signal, 0.5, rising=True) == pytest.approx(0.5)
    assert plots.crossing_time(time, signal, 0.5, rising=False) == pytest.approx(2.5)
    with pytest.raises(DatasheetError):
        plots.crossing_time(time, signal, 0.5, rising=True, after=1.0)
    with pytest.raises(DatasheetError):
        plots.crossing_time(time, np.array([0.0, np.nan, 1.0, 0.0]), 0.5, rising=True)


def test_wake_without_ready_fails():
    waveform = wake_waveform()
    waveform["v(ready)"] = np.zeros_like(waveform["scale"])
    with pytest.raises(DatasheetError):
        plots.wake_events(waveform)


def test_wrdata_goes_after_the_analysis_line():
    deck = "title\nr1 a 0 1k\n.control\nop\nac dec 50 1k 100meg\nprint x\n.endc\n.end\n"
    lines = plots.with_wrdata(deck, "ac").splitlines()
    at = lines.index("ac dec 50 1k 100meg")
    assert lines[at + 1:at + 5] == ["set wr_singlescale", "set wr_vecnames",
                                    "let datasheet_tz_ohm = mag(v(vout))", "wrdata datasheet.txt datasheet_tz_ohm"]
    assert lines[at + 5] == "print x"
    with pytest.raises(DatasheetError):
        plots.with_wrdata(deck.replace("ac dec", "noise v(out) i1 dec"), "ac")
    with pytest.raises(DatasheetError):
        plots.with_wrdata(deck.replace(".control\n", ""), "ac")


def test_generating_command_names_what_ran():
    def command(argv):
        return datasheet.generating_command(datasheet.arguments(argv), argv)

    assert command(["--limits-command", "x"]) == "make datasheet"
    assert command(["--run", "build/other", "--limits-command", "x"]) == \
        "make datasheet DATASHEET_RUN=build/other"
    assert command(["--limits", "build/trial", "--limits-command", "signoff sim c"]) == \
        "python3 -m soutia.datasheet --limits build/trial --limits-command 'signoff sim c'"


def test_repeated_time_points_keep_the_later_value():
    columns = {"scale": [0.0, 1.0, 1.0, 2.0], "v(pd)": [0.0, 0.2, 0.4, 0.6]}
    kept = plots.strictly_rising(columns)
    assert list(kept["scale"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(pd)"]) == [0.0, 0.4, 0.6]


def test_sleep_entry_is_the_last_rise_after_pulses():
    time = [0, 1, 2, 3, 4, 5, 6, 7]
    pd = [1, 0, 1, 0, 0, 1, 0, 1]
    assert plots.last_rising(time, pd, 0.5) == 6.5
    with pytest.raises(plots.DatasheetError):
        plots.last_rising(time, [1, 1, 1, 1, 1, 1, 1, 1], 0.5)


# LEF ABSTRACT
LEF = """VERSION 5.7 ;
MACRO soutia
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN IIN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 97.000 20.330 100.000 20.630 ;
    END
  END IIN
  PIN CLK
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT 30.090 48.000 30.390 50.000 ;
    END
  END CLK
  PIN VDD
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 0.500 42.200 20.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 21.500 42.200 49.500 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 100.000 50.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END soutia
END LIBRARY
"""


def test_lef_known_answer(tmp_path):
    abstract = datasheet.read_lef(copy_case(tmp_path, "soutia.lef", LEF))
    assert (abstract.width, abstract.height) == (100.0, 50.0)
    assert abstract.blocked == ["Metal1", "TopMetal1"]
    places = {name: datasheet.pin_place(pin, abstract) for name, pin in abstract.pins.items()}
    assert places == {"IIN": ("right", "y 20.48"), "CLK": ("top", "x 30.24"),
                      "VDD": ("strap", "x 40.00 to 42.20, y 0.50 to 49.50")}


@pytest.mark.parametrize("old, new", [
    ("  OBS\n", "  BLOCKAGES\n"),
    ("SIZE 100.000 BY 50.000", "SIZE 100.000"),
    ("      LAYER Metal4 ;\n", "      LAYER Metal4 ;\n      LAYER Metal5 ;\n"),
])
def test_garbled_lef_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        datasheet.read_lef(copy_case(tmp_path, "soutia.lef", LEF.replace(old, new)))


def test_pin_off_the_edge_fails(tmp_path):
    abstract = datasheet.read_lef(copy_case(tmp_path, "soutia.lef", LEF.replace("97.000 20.330 100.000", "96.000 20.330 99.000")))
    with pytest.raises(DatasheetError):
        datasheet.pin_place(abstract.pins["IIN"], abstract)


def photodiode_config(*values):
    rows = {name: datasheet.SpecRow(name, "stab.pm_deg", name, "deg", False, (("cpd", value),))
            for name, value in zip(datasheet.CPD_ROWS, values)}
    return datasheet.Config("soutia", rows, {"typ": {}}, set())


def test_photodiode_limit_known_answer():
    assert datasheet.photodiode_max_pf(photodiode_config("4.5p", "4.5p")) == 4.5


@pytest.mark.parametrize("values", [("4.5p", "5p"), ("4.5p",), ("4.5n", "4.5n"), ("4.5xp", "4.5xp")])
def test_photodiode_rows_that_disagree_or_are_missing_fail(values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.photodiode_max_pf(photodiode_config(*values))


# BIAS LINE RECORD

IBIAS_TABLE = """\
# Capacitance on the bias line

`make ibias` ran on commit abc1234 on 2026-12-26.

## Sweep of the line's capacitance

| Corner | Line (pF) | IBIAS error at release (mV) | Output error after READY (%) | Peak into the sink (uA) | VDD at wake, low-passed (uA) |
|---|---|---|---|---|---|
| slow_cold | 0 | 0.5 | 0.01 | 12 | 100 |
| slow_cold | 2 | 0.1 | 0.01 | 11 | 250 |
| slow_cold | 10 | {cold_10} | 0.01 | 10 | 500 |
| fast_hot | 0 | 0.6 | 0.01 | 15 | 120 |
| fast_hot | 2 | 0.1 | {hot_2} | 12 | 430 |
| fast_hot | 10 | 1.5 | 0.01 | 11 | 1100 |
"""


def test_bias_line_record_known_answer(tmp_path):
    path = copy_case(tmp_path, "ibias.md", IBIAS_TABLE.format(cold_10="0.7", hot_2="0.01"))
    record = datasheet.read_ibias_record(path)
    assert record.commit == "abc1234"
    assert record.limit_pf == 10
    assert record.sink_peak_ua == 15
    assert (record.vdd_peak_ua, record.vdd_corner) == (430, "fast_hot")


@pytest.mark.parametrize("cold_10, hot_2, limit", [("3.5", "0.01", 2), ("0.7", "1.2", 0)])
def test_bias_line_limit_stops_at_the_first_miss(tmp_path, cold_10, hot_2, limit):
    path = copy_case(tmp_path, "ibias.md", IBIAS_TABLE.format(cold_10=cold_10, hot_2=hot_2))
    assert datasheet.read_ibias_record(path).limit_pf == limit


@pytest.mark.parametrize("old, new", [
    ("| fast_hot | 2 | 0.1 |", "| fast_hot | 2 | n/a |"),
    ("| fast_hot | 10 | 1.5 | 0.01 | 11 | 1100 |", "| fast_hot | 5 | 1.5 | 0.01 | 11 | 1100 |"),
    ("on commit abc1234", "on a commit"),
    ("## Sweep of the line's capacitance", "## Sweep"),
    ("| slow_cold | 2 | 0.1 | 0.01 | 11 | 250 |\n", ""),
])
def test_garbled_bias_line_record_fails(tmp_path, old, new):
    text = IBIAS_TABLE.format(cold_10="0.7", hot_2="0.01")
    assert old in text
    path = copy_case(tmp_path, "ibias.md", text.replace(old, new))
    with pytest.raises(DatasheetError):
        datasheet.read_ibias_record(path)


def test_reference_read_from_the_fixture():
    assert datasheet.read_reference(datasheet.REPOSITORY / datasheet.FIXTURE) == pytest.approx((100, 10))


@pytest.mark.parametrize("old, new", [
    ("cref vref 0 10p\n", ""),
    ("rref vref_s vref 100", "rref vref_s vref_x 100"),
    ("cref vref 0 10p", "cref vref 0 ten"),
])
def test_fixture_without_the_reference_rc_fails(tmp_path, old, new):
    text = (datasheet.REPOSITORY / datasheet.FIXTURE).read_text()
    assert old in text
    path = copy_case(tmp_path, "fixture.sp", text.replace(old, new))
    with pytest.raises(DatasheetError):
        datasheet.read_reference(path)
