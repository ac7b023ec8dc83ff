import pytest

from soutia import pinwires

AFE = """* soutia_afe
Cw0 FB OUT 5e-15
Cw1 IIN VSS 10f
Cw2 OUT VSS 20f
Cw3 FB VSS 4e-15
Cw4 IIN OUT 1f
"""

MACRO = """* soutia
Cw0 IIN VSS 12f
Cw1 IIN VOUT 1f
Cw2 VOUT VSS 30f
X0 VOUT IIN VSS VSS sg13_lv_nmos w=1u l=1u
"""


def test_known_wires():
    wires = pinwires.pin_wires(MACRO, AFE)
    assert wires["IIN"] == pytest.approx(2.0)
    # OUT and FB join into VOUT, so the cap between them is no load
    assert wires["VOUT"] == pytest.approx(31.0 - 25.0)


def test_units():
    assert pinwires.value("2.5f") == pytest.approx(2.5e-15)
    assert pinwires.value("3a") == pytest.approx(3e-18)
    assert pinwires.value("1e-12") == pytest.approx(1e-12)


def test_missing_net():
    with pytest.raises(pinwires.ExtractionError):
        pinwires.pin_wires(MACRO.replace("IIN", "IN"), AFE)
    with pytest.raises(pinwires.ExtractionError):
        pinwires.pin_wires(MACRO, AFE.replace("FB", "XFB"))


def test_garbled_or_empty():
    with pytest.raises(pinwires.ExtractionError):
        pinwires.pin_wires(MACRO.replace("12f", "12x"), AFE)
    with pytest.raises(pinwires.ExtractionError):
        pinwires.pin_wires("", AFE)
