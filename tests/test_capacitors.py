# ------------------------------------------------------------------------------
# test_capacitors.py  integrator capacitors against the coefficient table
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import ntf

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

# cmim_core of the kit at its typical corner: 1.5 fF/um^2 and 40 aF/um of edge
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04


def mim_ff(width_um, length_um):
    return AREA_FF_PER_UM2 * width_um * length_um + EDGE_FF_PER_UM * 2 * (width_um + length_um)


def instance_ff(path, name):
    """Capacitance of one instance, its units (m=) counted."""
    pattern = re.compile(rf"^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?",
                         re.I | re.M)
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise AssertionError(f"{path.name}: expected one {name}, found {len(found)}")
    width, length, units = found[0]
    return mim_ff(float(width), float(length)) * int(units or 1)


def test_mim_formula_against_the_unit_branch():
    # The smallest cmim, 1.14 um square, models at about 2.13 fF with its edge term
    assert mim_ff(1.14, 1.14) == pytest.approx(2.13, abs=0.01)


@pytest.mark.parametrize("name, key", [("XCintp", "cint2_pf"), ("XCintn", "cint2_pf"), ("XCsp", "cs2_pf"),
                                       ("XCsn", "cs2_pf"), ("XCrefa", "cref2_pf"), ("XCrefb", "cref2_pf")])
def test_second_integrator_follows_the_table(name, key):
    table = ntf.read_table()
    assert instance_ff(CIRCUITS / "integrator2_leaf.spice", name) / 1000 == pytest.approx(table[key], rel=0.005)


@pytest.mark.parametrize("name, key", [("XCintp", "cint1_pf"), ("XCintn", "cint1_pf"),
                                       ("XCinp", "cin_pf"), ("XCinn", "cin_pf")])
def test_first_integrator_follows_the_table(name, key):
    table = ntf.read_table()
    assert instance_ff(CIRCUITS / "integrator1_leaf.spice", name) / 1000 == pytest.approx(table[key], rel=0.005)


def test_units_are_counted(tmp_path):
    path = tmp_path / "units.spice"
    path.write_text("XCa t b cap_cmim w=10u l=10u m=4  $ four units\n")
    assert instance_ff(path, "XCa") == pytest.approx(4 * mim_ff(10, 10))


def test_missing_instance_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(AssertionError, match="expected one"):
        instance_ff(path, "XCintp")
