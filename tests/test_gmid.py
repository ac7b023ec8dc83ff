import numpy as np
import pytest

from soutia import gmid, measure, ngspice


def synthetic_table():
    vgs = np.round(np.arange(0, 1.2001, 0.01), 6)
    vds = np.round(np.arange(0.05, 1.2001, 0.05), 6)
    gate, drain = np.meshgrid(vgs, vds)
    slope, thermal, threshold, specific = 1.3, 0.02585, 0.35, 0.5e-6
    argument = (gate - threshold) / (2 * slope * thermal)
    squares = gmid.WIDTH / 1e-6
    current = specific * squares * np.log1p(np.exp(argument)) ** 2 * (1 + 0.1 * drain)
    gm = (specific * squares * 2 * np.log1p(np.exp(argument)) / (1 + np.exp(-argument))
          / (2 * slope * thermal) * (1 + 0.1 * drain))
    values = {name: np.ones_like(current) * 1e-15 for name in gmid.QUANTITIES}
    values.update(ids=current, gm=gm, gds=current * 0.1 / (1 + 0.1 * drain))
    return gmid.Table("nmos", 1e-6, gmid.WIDTH, vgs, vds, values)


def test_table_density_round_trip():
    table = synthetic_table()
    for density in (1e-8, 1e-7, 1e-6, 1e-5):
        vgs = table.vgs_for_density(density, 0.45)
        assert table.at("density", vgs, 0.45) == pytest.approx(density, rel=0.01)


def test_table_diode_voltage():
    table = synthetic_table()
    vgs = table.diode_vgs(1e-6)
    assert table.at("density", vgs, vgs) == pytest.approx(1e-6, rel=0.01)


def test_table_gm_id_round_trip():
    table = synthetic_table()
    vgs = table.vgs_for_gm_id(15.0, 0.5)
    assert table.at("gm_id", vgs, 0.5) == pytest.approx(15.0, rel=0.01)


def test_table_refuses_points_outside():
    table = synthetic_table()
    with pytest.raises(gmid.TableError):
        table.at("gm_id", 0.4, 1.5)
    with pytest.raises(measure.MeasureError):
        table.at("gm_id", 1.5, 0.5)
    with pytest.raises(gmid.TableError):
        table.column("unknown")
    tables = gmid.Tables(ngspice.CORNERS["typ"], {("nmos", 1e-6): table})
    with pytest.raises(gmid.TableError):
        tables.get("nmos", 2e-6)


def test_short_sweep_file_is_refused(tmp_path):
    lengths = [1e-6]
    names = ["v(gn)", "v(dn)"] + [
        f"@n.x{kind[0]}0.nsg13_lv_{kind}[{quantity}]" for kind in gmid.KINDS for quantity in gmid.QUANTITIES
    ]
    rows = [" ".join(["1.0"] * (len(names) + 1)) for _ in range(10)]
    path = tmp_path / "gmid_typ.txt"
    path.write_text(" ".join(["v-sweep"] + names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, ngspice.CORNERS["typ"], lengths)
