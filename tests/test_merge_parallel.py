# ------------------------------------------------------------------------------
# test_merge_parallel.py  merged devices of an extracted leaf
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

import merge_parallel

CASE = Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice"


def devices():
    return [line for line in merge_parallel.merge(CASE.read_text().splitlines()) if line.startswith("X")]


def test_flipped_fingers_become_one_device():
    mos = [line for line in devices() if "sg13_hv_nmos" in line]
    assert mos == ["X0 a g b vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=4p as=4p pd=6u ps=6u pre_layout=0"]


def test_units_of_one_size_take_m_and_dummies_go():
    caps = [line for line in devices() if "cap_cmim" in line]
    assert caps == ["X1 a b cap_cmim w=1.14u l=1.145u m=2"]
    assert not [line for line in devices() if "sg13_hv_pmos" in line]


def test_wiring_capacitance_is_kept():
    assert "Cw0 a b 1e-16" in merge_parallel.merge(CASE.read_text().splitlines())


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device"):
        merge_parallel.merge([".subckt leaf a b", "X0 a b rppd w=1u l=2u", ".ends leaf"])


def test_resistors_are_kept_and_their_dummies_go():
    text = (CASE.parent / "extracted_resistor.spice").read_text().splitlines()
    merged = [line for line in merge_parallel.merge(text) if line.startswith("X")]
    assert merged == ["X0 a a vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=2p as=2p pd=4u ps=4u pre_layout=0",
                      "X1 vss b vss rppd l=69.5u w=1u b=0"]
