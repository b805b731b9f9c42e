# ------------------------------------------------------------------------------
# test_offset_sigmas.py  offset sigmas of the model's stable-input walks
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

import model_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_larger_sigma_of_each_record():
    sigmas = model_bench.read_offset_sigmas(CASES / "offset_sigmas_plain.txt")
    assert sigmas == {"comparator": pytest.approx(14.16), "ota1": pytest.approx(1.75)}


@pytest.mark.parametrize("name", ["offset_sigmas_garbled.txt", "offset_sigmas_missing.txt", "no_such_file.txt"])
def test_bad_sigma_file_fails(name):
    with pytest.raises(RuntimeError):
        model_bench.read_offset_sigmas(CASES / name)


def test_committed_sigmas_read():
    sigmas = model_bench.read_offset_sigmas()
    assert sigmas["comparator"] > 0 and sigmas["ota1"] > 0


# ---------------------------------------------------------------- records/offset_sigmas.py
def _script():
    spec = importlib.util.spec_from_file_location("offset_sigmas", ROOT / "records" / "offset_sigmas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _record(folder, values):
    for sample, value in enumerate(values, start=1):
        run = folder / "spec" / "ota1_offset" / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\noffset_mv = {value}\noutput_cm_v = 1.51\n")


def test_sample_offsets_in_order(tmp_path):
    _record(tmp_path, ["2.5", "-1.0", "4E-01"])
    assert _script().sample_offsets(tmp_path, "ota1_offset", "typical", samples=3) == [2.5, -1.0, 0.4]


@pytest.mark.parametrize("values", [["2.5", "-1.0"], ["2.5", "nan", "1.0"], ["2.5", "1000", "1.0"]])
def test_bad_record_fails(tmp_path, values):
    _record(tmp_path, values)
    with pytest.raises(RuntimeError):
        _script().sample_offsets(tmp_path, "ota1_offset", "typical", samples=3)
