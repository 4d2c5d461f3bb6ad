import pytest

from hibsar import plots
from hibsar.measure import MeasurementError


def sample(folder, index, dnl):
    path = folder / "spec" / "model" / f"slow_sample_{index}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"cal_word = 2\ndnl_lsb = {dnl}\n")
    return path


@pytest.mark.parametrize("first, second", [(0.31, 0.62), (0.62, 0.31)])
def test_worst_draw_in_both_orders(tmp_path, first, second):
    one, other = sample(tmp_path, 1, first), sample(tmp_path, 2, second)
    worst, path = plots.worst_draw([one, other])
    assert worst == 0.62
    assert path == (one if first > second else other)


def test_worst_draw_needs_a_figure(tmp_path):
    path = sample(tmp_path, 1, "nan")
    with pytest.raises(MeasurementError):
        plots.worst_draw([path])
    with pytest.raises(MeasurementError):
        plots.worst_draw([])


def test_staircase_codes_end_at_the_circuit_crossing():
    text = "circuit codes: 1026 1025 1024 1022 1032 1031\nmodel codes: 1026 1025 1025 1024 1022 1022\n"
    found = plots.staircase_codes(text)
    assert found["circuit"] == [1026, 1025, 1024, 1022]
    assert found["model"] == [1026, 1025, 1025, 1024]


@pytest.mark.parametrize("text", ["model codes: 1026 1022\n", "circuit codes: 1026 1025 1025\nmodel codes: 1026 1022\n",
                                  "circuit codes: 1026 1022\nmodel codes: 1026\n"])
def test_staircase_codes_missing_or_without_crossing(text):
    with pytest.raises(MeasurementError):
        plots.staircase_codes(text)


def test_runs_need_the_run_without_mismatch(tmp_path):
    sample(tmp_path, 2, 0.3)
    with pytest.raises(MeasurementError):
        plots.runs(tmp_path, "model", "slow")
