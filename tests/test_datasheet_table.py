# ------------------------------------------------------------------------------
# test_datasheet_table.py  results table of the datasheet
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"
RUN = CASES / "datasheet_run"


@pytest.fixture
def configuration():
    return table.load_configuration(CONFIG)


def values(numbers):
    return [table.Value("typical", f"vin={index}", 0, "", number, "schematic") for index, number in enumerate(numbers)]


def test_known_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "results.rst"
    table.write_table([("tests/cases/datasheet_config.toml", ["tests/cases/datasheet_run"])],
                      "tests/cases/datasheet_pending", out)
    assert out.read_text() == (CASES / "datasheet_expected.rst").read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    gain = table.Row("gain", "loop", minimum=66)
    assert table.worst(gain, values([74.2, 72.8, 73.1][::order])).number == 72.8
    error = table.Row("error", "loop", maximum=0.01)
    assert table.worst(error, values([0.0016, 0.0039, 0.0][::order])).number == 0.0039
    window = table.Row("window", "gain", minimum=0.99, maximum=1.01)
    assert table.worst(window, values([1.0031, 0.9991, 0.9997][::order])).number == 1.0031
    # equal margins on either side of the window
    assert table.worst(window, values([1.005, 0.995][::order])).number == 0.995


def test_worst_past_the_limit_stands():
    gain = table.Row("gain", "loop", minimum=66)
    assert table.worst(gain, values([70.0, 65.0, 66.5])).number == 65.0


def test_pending_reason_only_for_missing_rows(configuration):
    gathered = table.gather(configuration, [RUN])
    lines = "\n".join(table.table_lines([configuration], {configuration.name: gathered}, table.read_pending(PENDING)))
    assert "not run, the model is not built yet" in lines
    assert "listed, though" not in lines


def test_sources(configuration):
    assert table.source(configuration, "amp_loop", "schematic") == "extracted"
    assert table.source(configuration, "step", "schematic") == "schematic"
    assert table.source(configuration, "step", "layout") == "extracted"
    assert table.source(configuration, "model", "schematic") == "model"
    with pytest.raises(table.TableError):
        table.source(configuration, "step", "drawn")


def test_garbled_line_fails(configuration, tmp_path):
    with pytest.raises(table.TableError, match="7x.1"):
        table.read_values(CASES / "datasheet_garbled", configuration)
    out = tmp_path / "results.rst"
    assert table.main(["--config", str(CONFIG), str(CASES / "datasheet_garbled"),
                       "--pending", str(PENDING), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_inputs_fail(configuration, tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path, configuration)
    with pytest.raises(table.TableError):
        table.load_configuration(tmp_path / "absent.toml")
    with pytest.raises(table.TableError):
        table.read_pending(tmp_path / "pending")


def test_two_runs_of_one_point_must_agree(configuration):
    assert table.gather(configuration, [RUN, RUN]) == table.gather(configuration, [RUN])
    with pytest.raises(table.TableError, match="74.3"):
        table.gather(configuration, [RUN, CASES / "datasheet_conflict"])


def test_mismatch_cells():
    error = table.Row("error", "loop", maximum=0.01, samples=3)
    samples = [table.Value("cold", "", sample, "", number, "schematic")
               for sample, number in ((1, 0.002), (2, 0.004), (3, 0.001))]
    assert table.mismatch_text(error, samples, "typical") == "0.004 (cold, sample 2 of 3)"
    same = [table.Value("typical", "", sample, "", 0.0, "schematic") for sample in (1, 2, 3)]
    assert table.mismatch_text(error, same, "typical") == "0 (3 samples)"
    mean = [table.Value("typical", "", 0, "mean", 0.003, "schematic")]
    assert table.mismatch_text(error, mean, "typical") == "0.003 (mean)"
