import math
import sys
from pathlib import Path

import pytest

from soutia import montecarlo
from soutia.montecarlo import Die, Limit, MonteCarloError

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = {
    "settling": Limit(None, 1.0, "%"),
    "bandwidth": Limit(1.0, None, "MHz"),
    "offset": Limit(-15.0, 15.0, "mV"),
}
UNITS = {figure: limit.unit for figure, limit in LIMITS.items()}
HEADER = "row,where,value,unit,netlist\n"
ROWS = {"settling": ("mc_settling", "%"), "bandwidth": ("mc_bandwidth", "MHz"), "offset": ("mc_offset", "mV")}


def die_log(settling, bandwidth, offset):
    return (f"ready_after_ns = 1.8858504000e+03\nsettle_err_pct = {settling}\n"
            f"vos_mv = {offset}\nrise_ns = 2.2508100000e+02\nbw_mhz = {bandwidth}\n")


def write_run(folder, dies, in_values=True):
    """A run folder as the command leaves it; dies maps corner to {sample: (settling, bandwidth, offset) or None}.

    None stands for a die whose simulation failed. As the command does, values.csv lists a row's
    dies only where none of them failed.
    """
    values = HEADER
    any_failed = any(figures is None for corner_dies in dies.values() for figures in corner_dies.values())
    for corner, corner_dies in dies.items():
        for sample, figures in corner_dies.items():
            run = folder / "spec" / "mc" / f"{corner}_vdd_1.08_sample_{sample}"
            run.mkdir(parents=True)
            if figures is None:
                (run / "run.log").write_text((CASES / "mc_die_failed.log").read_text())
                continue
            (run / "run.log").write_text(die_log(*figures))
            if in_values and not any_failed:
                for figure, value in zip(("settling", "bandwidth", "offset"), figures):
                    row, unit = ROWS[figure]
                    values += f'{row},"{corner} vdd=1.08 sample {sample}",{value},{unit},schematic\n'
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def judged(folder, corners, samples):
    values, _ = montecarlo.read_values(folder / "spec" / "values.csv", corners, samples, UNITS)
    dies = montecarlo.read_dies(folder, corners, samples)
    montecarlo.check_agreement(dies, values)
    return {corner: montecarlo.judge_corner(corner, dies[corner], LIMITS) for corner in corners}


def binomial_cdf(failures, dies, rate):
    return sum(math.comb(dies, k) * rate ** k * (1 - rate) ** (dies - k) for k in range(failures + 1))


# CONFIDENCE BOUND

def test_no_failure_in_100_dies_bounds_the_rate_below_3_percent():
    bound = montecarlo.failure_bound(0, 100)
    assert bound == pytest.approx(1 - 0.05 ** (1 / 100), rel=1e-9)
    assert bound == pytest.approx(0.02951, abs=1e-5)


def test_three_failures_in_100_dies():
    bound = montecarlo.failure_bound(3, 100)
    assert bound == pytest.approx(0.07571, abs=1e-5)
    assert binomial_cdf(3, 100, bound) == pytest.approx(0.05, rel=1e-6)


def test_every_die_failing_bounds_the_rate_at_one():
    assert montecarlo.failure_bound(5, 5) == 1.0


@pytest.mark.parametrize("failures, dies", [(-1, 10), (11, 10), (0, 0)])
def test_impossible_counts_are_refused(failures, dies):
    with pytest.raises(MonteCarloError):
        montecarlo.failure_bound(failures, dies)


# POPULATION

def test_mean_and_sample_sigma():
    mean, sigma = montecarlo.mean_and_sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))


def test_one_die_is_no_population():
    with pytest.raises(MonteCarloError):
        montecarlo.mean_and_sigma([4.0])


# WORST DIE

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, values, worst", [
    ("settling", [0.2, 0.9, 0.4], 0.9),
    ("bandwidth", [1.6, 1.1, 1.4], 1.1),
    ("offset", [3.0, -7.5, 6.0], -7.5),
])
def test_worst_die_in_either_order(order, figure, values, worst):
    dies = [Die(sample, {figure: value}) for sample, value in enumerate(values, start=1)][::order]
    sample, value = montecarlo.worst_die(dies, figure)
    assert value == worst
    assert sample == values.index(worst) + 1


def test_worst_die_skips_dies_without_the_figure():
    dies = [Die(1, {}), Die(2, {"settling": 0.3}), Die(3, {"settling": math.nan})]
    assert montecarlo.worst_die(dies, "settling") == (2, 0.3)
    assert montecarlo.worst_die([Die(1, {})], "settling") is None


# RUN LOGS

def test_figures_of_a_die_from_its_log():
    die = montecarlo.read_log(CASES / "mc_die.log", 1)
    assert die.errors == []
    assert die.values == pytest.approx({"settling": 3.1760954352e-04, "bandwidth": 1.5549957571, "offset": -0.6537})


def test_failed_simulation_is_seen_in_its_log():
    die = montecarlo.read_log(CASES / "mc_die_failed.log", 1)
    assert die.run_failed
    assert die.errors[0] == "Error: Transient op failed, timestep too small"
    assert die.values == {}


@pytest.mark.parametrize("text, message", [
    (None, "no log"),
    ("\n\n", "empty log"),
    ("settle_err_pct = 0.0l\n", "not a number"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n", "twice"),
])
def test_unreadable_log_is_an_error(tmp_path, text, message):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.read_log(path, 1)


def test_missing_run_of_a_die_is_an_error(tmp_path):
    write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)}})
    with pytest.raises(MonteCarloError, match="no run of slow_hot sample 3"):
        montecarlo.read_dies(tmp_path, ["slow_hot"], 3)


def test_run_of_another_corner_is_an_error(tmp_path):
    write_run(tmp_path, {"fast_hot": {1: (0.01, 1.5, 1.0)}})
    with pytest.raises(MonteCarloError, match="not a die of this run"):
        montecarlo.read_dies(tmp_path, ["slow_hot"], 1)


# JUDGEMENT

def test_yield_counts_settling_and_bandwidth_die_by_die(tmp_path):
    dies = {sample: (0.01, 1.5, 2.0 if sample % 2 else -2.0) for sample in range(1, 101)}
    dies[7] = (1.2, 1.5, 2.0)
    dies[41] = (0.01, 0.95, 2.0)
    dies[81] = (1.5, 0.8, 2.0)
    result = judged(write_run(tmp_path, {"slow_hot": dies}), ["slow_hot"], 100)["slow_hot"]
    assert [sample for sample, _ in result.failures] == [7, 41, 81]
    assert len(result.failures[2][1]) == 2
    assert result.die_yield == pytest.approx(0.97)
    assert result.failure_bound == pytest.approx(0.07571, abs=1e-5)
    assert result.worst["settling"] == (81, 1.5)
    assert result.worst["bandwidth"] == (81, 0.8)


def test_offset_is_judged_on_mean_and_3_sigma_never_die_by_die(tmp_path):
    # every die lies within 15 mV, but the population's 3 sigma does not
    dies = {sample: (0.01, 1.5, 14.0 if sample % 2 else -14.0) for sample in range(1, 101)}
    result = judged(write_run(tmp_path, {"slow_hot": dies}), ["slow_hot"], 100)["slow_hot"]
    assert result.failures == []
    assert result.die_yield == 1.0
    assert result.offset_mean == pytest.approx(0.0)
    assert result.offset_sigma == pytest.approx(14.0 * math.sqrt(100 / 99))
    assert not result.offset_holds


def test_offset_within_limits_holds(tmp_path):
    dies = {sample: (0.01, 1.5, float(sample)) for sample in range(1, 6)}
    result = judged(write_run(tmp_path, {"slow_hot": dies}), ["slow_hot"], 5)["slow_hot"]
    assert result.offset_holds
    assert result.offset_high == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_failed_simulation_fails_the_die_and_is_listed(tmp_path):
    dies = {1: (0.01, 1.5, 1.0), 2: None, 3: (0.01, 1.5, 3.0), 4: (0.01, 1.5, 4.0)}
    result = judged(write_run(tmp_path, {"slow_hot": dies}), ["slow_hot"], 4)["slow_hot"]
    assert result.dies == 4
    assert [sample for sample, _ in result.failures] == [2]
    assert result.failures[0][1] == ["the simulation failed (Error: Transient op failed, timestep too small)"]
    assert result.offset_dies == 3
    assert result.offset_mean == pytest.approx(8.0 / 3)


def test_figures_of_a_run_with_an_error_are_not_used(tmp_path):
    write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0), 3: (0.01, 1.5, 3.0)}})
    log = tmp_path / "spec" / "mc" / "slow_hot_vdd_1.08_sample_3" / "run.log"
    log.write_text(die_log(5.0, 0.5, 40.0) + "Error: RHS invalid\n")
    (tmp_path / "spec" / "values.csv").write_text(HEADER)
    result = judged(tmp_path, ["slow_hot"], 3)["slow_hot"]
    assert result.failures == [(3, ["the simulation failed (Error: RHS invalid)"])]
    assert result.offset_dies == 2
    assert result.worst["settling"] == (1, 0.01)
    assert result.worst["offset"] == (2, 2.0)


def test_die_missing_one_figure_fails(tmp_path):
    write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)}}, in_values=False)
    log = tmp_path / "spec" / "mc" / "slow_hot_vdd_1.08_sample_2" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz", "bandwidth_mhz"))
    result = judged(tmp_path, ["slow_hot"], 2)["slow_hot"]
    assert result.failures == [(2, ["no bandwidth figure"])]


def test_offset_of_fewer_than_two_dies_is_missed(tmp_path):
    result = judged(write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: None}}), ["slow_hot"], 2)["slow_hot"]
    assert result.offset_mean is None
    assert not result.offset_holds


def test_corners_are_kept_apart(tmp_path):
    runs = {"slow_cold": {1: (0.01, 0.9, 1.0), 2: (0.01, 0.9, 2.0)},
            "slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)}}
    results = judged(write_run(tmp_path, runs), ["slow_cold", "slow_hot"], 2)
    assert [len(results[corner].failures) for corner in ("slow_cold", "slow_hot")] == [2, 0]


# VALUES FILE

def test_values_file_must_agree_with_the_logs(tmp_path):
    write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)}})
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",2.0,mV", ",2.5,mV"))
    with pytest.raises(MonteCarloError, match="sample 2 is 2.5 in values.csv"):
        judged(tmp_path, ["slow_hot"], 2)


def test_values_file_leaving_out_good_dies_is_an_error(tmp_path):
    write_run(tmp_path, {"slow_hot": {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)}}, in_values=False)
    with pytest.raises(MonteCarloError, match="leaves out 2 dies"):
        judged(tmp_path, ["slow_hot"], 2)


def test_missing_values_file_is_an_error(tmp_path):
    with pytest.raises(MonteCarloError, match="no values file"):
        montecarlo.read_values(tmp_path / "values.csv", ["slow_hot"], 2, UNITS)


def test_empty_values_file_is_an_error(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(MonteCarloError, match="empty"):
        montecarlo.read_values(path, ["slow_hot"], 2, UNITS)


@pytest.mark.parametrize("text, message", [
    ("row;where;value\n", "header"),
    (HEADER + "mc_settling,slow_hot sample 1,0.01\n", "fields"),
    (HEADER + 'mc_settling,"slow_hot vdd=1.08 sample 1",0.0l,%,schematic\n', "not a number"),
    (HEADER + 'mc_settling,"slow_hot vdd=1.08",0.01,%,schematic\n', "no corner and sample"),
    (HEADER + 'mc_settling,"fast_hot vdd=1.08 sample 1",0.01,%,schematic\n', "was not run"),
    (HEADER + 'mc_settling,"slow_hot vdd=1.08 sample 3",0.01,%,schematic\n', "outside"),
    (HEADER + 'mc_gain,"slow_hot vdd=1.08 sample 1",0.01,%,schematic\n', "unknown row"),
    (HEADER + 'mc_bandwidth,"slow_hot vdd=1.08 sample 1",1500,kHz,schematic\n', "not 'MHz'"),
    (HEADER + 'mc_settling,"slow_hot vdd=1.08 sample 1",0.01,%,schematic\n' * 2, "twice"),
])
def test_garbled_values_file_is_an_error(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.read_values(path, ["slow_hot"], 2, UNITS)


# WHOLE JUDGEMENT AND RECORD

def test_main_gives_no_yield_for_a_garbled_values_file(tmp_path, capsys):
    runs = {corner: {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)} for corner in montecarlo.CORNERS}
    write_run(tmp_path, runs)
    (tmp_path / "spec" / "values.csv").write_text("garbled\n")
    record = tmp_path / "montecarlo.md"
    status = montecarlo.main(["--judge-only", "--out", str(tmp_path), "--samples", "2", "--record", str(record)])
    assert status == 2
    assert "yield" not in capsys.readouterr().out
    assert not record.exists()


def test_limits_come_from_the_specification():
    limits, corners = montecarlo.read_specification()
    assert limits["settling"].high is not None and limits["settling"].low is None
    assert limits["bandwidth"].low is not None and limits["bandwidth"].high is None
    assert limits["offset"].low == -limits["offset"].high
    assert set(montecarlo.CORNERS) <= set(corners)


def test_record_of_a_run_with_a_failed_die(tmp_path, capsys):
    runs = {corner: {sample: (0.01 * sample, 1.0 + 0.2 * sample, sample - 2.0) for sample in (1, 2, 3)}
            for corner in montecarlo.CORNERS}
    runs["slow_cold"][4] = None
    runs["slow_hot"][4] = (0.04, 1.8, 2.0)
    write_run(tmp_path, runs)
    record = tmp_path / "montecarlo.md"
    status = montecarlo.main(["--judge-only", "--out", str(tmp_path), "--samples", "4", "--record", str(record)])
    output = capsys.readouterr().out
    assert status == 1
    assert "slow_cold: sample 4 failed: the simulation failed" in output
    written = record.read_text()
    assert "| slow_cold | 4 | 1 | 75.00% |" in written
    assert "| slow_hot | 4 | 0 | 100.00% |" in written
    assert "| slow_hot | settling | 4 | 0.04 % |" in written
    assert "| slow_cold | 4 | the simulation failed" in written


# CALLS OF THE COMMAND

FAKE_SIGNOFF = """#!{python}
import shutil
import sys
arguments = sys.argv[1:]
shutil.copytree({prepared!r}, arguments[arguments.index("--out") + 1])
print("Not a sign-off. Schematic of soutia_seq, soutia_bias; runs in build/mc/spec")
sys.exit({status})
"""


def fake_signoff(tmp_path, status):
    """A stand-in for the command that leaves two good dies a corner and exits with status."""
    runs = {corner: {1: (0.01, 1.5, 1.0), 2: (0.01, 1.5, 2.0)} for corner in montecarlo.CORNERS}
    prepared = write_run(tmp_path / "prepared", runs)
    path = tmp_path / "signoff"
    path.write_text(FAKE_SIGNOFF.format(python=sys.executable, prepared=str(prepared), status=status))
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("status, expected", [(0, 0), (1, 2), (2, 2)])
def test_exit_of_the_command(tmp_path, capsys, status, expected):
    record = tmp_path / "montecarlo.md"
    arguments = ["--signoff", fake_signoff(tmp_path, status), "--out", str(tmp_path / "run"),
                 "--samples", "2", "--record", str(record)]
    assert montecarlo.main(arguments) == expected
    assert record.exists() == (expected == 0)
    if expected == 0:
        assert "| Netlists | as the command reports them: Schematic of soutia_seq, soutia_bias |" in record.read_text()
