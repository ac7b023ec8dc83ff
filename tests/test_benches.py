import os
import re
from pathlib import Path

import pytest

from soutia import ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
BLOCKS = ["soutia_amp", "soutia_fb", "soutia_clamp", "soutia_core", "soutia_bias"]
CLAMP_OFF = "xinv_clamp clamp_en vdd vdd 0 sg13g2_inv_1"
BIAS_ON = "xinv_bias bias_en 0 vdd 0 sg13g2_inv_1"


def ac_deck(replace=None):
    # The typical header that signoff writes, with this repository's blocks included by path.
    text = (REPOSITORY / "benches" / "ac.sp").read_text()
    title, body = text.split("\n", 1)
    stdcells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise ngspice.SimulationError("the kit's standard-cell SPICE is missing")
    body = re.sub(r"^\.include (circuits|benches)/", rf".include {REPOSITORY}/\1/", body, flags=re.MULTILINE)
    body = body.replace(".control\n", ".control\n" + ngspice.control_start() + "\n", 1)
    if replace:
        old, new = replace
        assert old in body
        body = body.replace(old, new)
    header = [
        ngspice.model_lines(ngspice.CORNERS["typ"]),
        ".param vdd=1.2",
        f".include {stdcells}",
        ngspice.circuit_includes(BLOCKS),
    ]
    return "\n".join([title] + header + [body])


def figures(log):
    return {name for name in ("tz_dbohm", "bw_mhz") if re.search(rf"^{name}\s*=", log, re.MULTILINE)}


# OPERATING-POINT GUARD OF THE SMALL-SIGNAL BENCHES

def test_ac_bench_prints_figures_when_awake(tmp_path):
    log = ngspice.run(ac_deck(), "awake", tmp_path)
    assert figures(log) == {"tz_dbohm", "bw_mhz"}
    assert "operating point wrong" not in log


@pytest.mark.parametrize("name, replace", [
    ("clamped", (CLAMP_OFF, "xinv_clamp clamp_en 0 vdd 0 sg13g2_inv_1")),
    ("unbiased", (BIAS_ON, "xinv_bias bias_en vdd vdd 0 sg13g2_inv_1")),
])
def test_ac_bench_prints_nothing_when_clamped_or_unbiased(tmp_path, name, replace):
    log = ngspice.run(ac_deck(replace), name, tmp_path)
    assert figures(log) == set()
    assert "operating point wrong" in log
