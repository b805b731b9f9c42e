# ------------------------------------------------------------------------------
# test_ngspice_log.py  which lines of an ngspice log void a run
# ------------------------------------------------------------------------------
from pathlib import Path

import parameters

CASES = Path(__file__).resolve().parent / "cases"
RESCUED = (CASES / "ngspice_op_rescued.log").read_text()
RESCUE_LINE = "Note: Transient op finished successfully"


def test_stepping_warnings_void_a_block_bench():
    assert any("singular matrix" in line for line in parameters.log_problems(RESCUED))


def test_a_rescued_op_passes_where_the_deck_ramps_its_supplies():
    assert parameters.log_problems(RESCUED, op_rescue=True) == []


def test_an_op_without_its_rescue_still_fails():
    text = RESCUED.replace(RESCUE_LINE, "Note: Transient op started again")
    assert parameters.log_problems(text, op_rescue=True)


def test_a_singular_matrix_after_the_rescue_still_fails():
    text = RESCUED + "Warning: singular matrix:  check node xdut.x2p\n"
    assert parameters.log_problems(text, op_rescue=True) == ["Warning: singular matrix:  check node xdut.x2p"]


def test_other_errors_before_the_rescue_still_fail():
    text = RESCUED.replace("Note: Starting source stepping", "Error: timestep too small")
    assert parameters.log_problems(text, op_rescue=True) == ["Error: timestep too small"]
