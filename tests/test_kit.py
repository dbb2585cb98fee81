"""Kit paths and corner name tests

Corner names of the grid, the CI sample and the kit round trip; a garbled
name, a kit other than sky130A and a missing hd cell stop with KitError.
Run with
    build/venv/bin/python -m pytest -q -s tests/test_kit.py
"""
import pytest

from ifvtlut import kit, settings
from ifvtlut.kit import KitError

GRID = [kit.corner_name("tt", temp, vdd) for temp in settings.GRID_TEMP for vdd in settings.GRID_VDD]


def test_every_corner_name_round_trips():
    names = GRID + list(settings.CI_CORNERS) + list(settings.KIT_CORNERS)
    for name in names:
        corner = kit.parse_corner(name)
        assert corner.name == name
        assert kit.corner_name(corner.process, corner.temp, corner.vdd) == name
    for temp in settings.GRID_TEMP:
        for vdd in settings.GRID_VDD:
            corner = kit.parse_corner(kit.corner_name("tt", temp, vdd))
            assert (corner.process, corner.temp) == ("tt", temp)
            assert corner.vdd == pytest.approx(vdd, abs=1e-12)
    print(f"{len(names)} corner names round trip, e.g. {GRID[0]}, {GRID[-1]}, "
          f"{settings.KIT_CORNERS[0]}")
    assert len(set(GRID)) == len(settings.GRID_TEMP) * len(settings.GRID_VDD)


# Use names that corner_name never writes
@pytest.mark.parametrize("name", ("tt_25C_1v80", "tt_025C_1v8", "xx_025C_1v80", "tt_m40C_1v80",
                                  "tt_025C_1.80", "tt_025C_1v80_extra", "TT_025C_1V80", ""))
def test_a_garbled_corner_name_raises(name):
    with pytest.raises(KitError) as caught:
        kit.parse_corner(name)
    print(f"{name!r}: {caught.value}")


def test_another_kit_name_raises_naming_it(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    for reader in (kit.kit_root, kit.model_library, kit.hd_spice):
        with pytest.raises(KitError) as caught:
            reader()
        print(f"PDK=nokit, {reader.__name__}: {caught.value}")
        assert "nokit" in str(caught.value)


def test_a_cell_missing_from_hd_raises():
    ports, transistors = kit.hd_subckt("inv_1")
    assert ports and len(transistors) == 2
    with pytest.raises(KitError) as caught:
        kit.hd_subckt("nocell_1")
    print(f"hd inv_1 has {len(transistors)} transistors; nocell_1: {caught.value}")
    assert "nocell_1" in str(caught.value)
