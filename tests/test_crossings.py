import pytest

from hibsar import crossings
from hibsar.measure import MeasurementError

LOG = """top_leak fast_hot_low: low_charge=-4.8178e-16, charge_fc=0.48178, settled=1.5598e-07, settle_ns=3.9788, float_charge_fc=0.16959
row top_leak, met on the schematic: 0.481778 fC (at most 1) at fast_hot_low
exit status 0
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| leak at tt | at most 1 | 0.2 | fC | tt | 0.2 | 0.2 | met on the schematic |
| leak | at most 1 | 1.48 | fC | fast_hot_low | 1.48 | 1.48 | missed on the schematic |
"""


def test_figures_of_a_run():
    assert crossings.figures(LOG, "top_leak", "fast_hot_low") == {"charge_fc": pytest.approx(0.48178), "settle_ns": pytest.approx(3.9788),
                                                                      "float_charge_fc": pytest.approx(0.16959)}


def test_failed_and_garbled_runs():
    assert crossings.figures(LOG.replace("exit status 0", "exit status 1"), "top_leak", "fast_hot_low")["charge_fc"] == pytest.approx(0.48178)
    assert crossings.figures("ngspice: Timestep too small\nexit status 1\n", "top_leak", "fast_hot_low") is None
    with pytest.raises(MeasurementError):
        crossings.figures(LOG.replace("exit status 0\n", ""), "top_leak", "fast_hot_low")
    with pytest.raises(MeasurementError):
        crossings.figures(LOG.replace("charge_fc=0.48178, ", ""), "top_leak", "fast_hot_low")


def test_rows_of_one_corner():
    assert crossings.rows(TABLE, "fast_hot_low") == [("leak", "at most 1", "1.48", "fC", "missed on the schematic")]
    with pytest.raises(MeasurementError):
        crossings.rows(TABLE + "| short | row |\n", "tt")


def test_every_crossing_is_configured():
    assert set(crossings.corners()) == {"fast_hot_low", "slow_hot_low", "slow_best_passives", "fast_worst_passives"}


def test_a_failed_table_leaves_the_document(tmp_path):
    out = tmp_path / "crossings.rst"
    out.write_text("the last good table\n")
    with pytest.raises(MeasurementError, match="run 'make crossings'"):
        crossings.main(["--out", str(out), "0eb3aa6", str(tmp_path / "runs"), "fast_hot_low"])
    assert out.read_text() == "the last good table\n"
    assert [path.name for path in tmp_path.iterdir()] == ["crossings.rst"]
    with pytest.raises(SystemExit):
        crossings.main(["0eb3aa6", str(tmp_path / "runs"), "fast_hot_low"])
