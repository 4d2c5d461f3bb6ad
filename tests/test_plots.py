import subprocess
import sys
from pathlib import Path

import pytest

from hibsar import plots
from hibsar.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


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


def draw(runs, target):
    for name in plots.PICTURES:
        (target / name).write_bytes(b"the last good picture")
    done = subprocess.run([sys.executable, "-m", "hibsar.plots", str(runs), str(target)], cwd=ROOT, capture_output=True, text=True)
    return done, [(target / name).read_bytes() for name in plots.PICTURES]


@pytest.mark.parametrize("case, message", [("no folder", "no run folder"), ("no run", "holds no run"), ("no figure", "dnl_lsb"),
                                           ("garbled table", "transfer_raw.txt is garbled")])
def test_command_ends_a_bad_input_with_one_line(tmp_path, case, message):
    runs, target = tmp_path / "runs", tmp_path / "doc"
    target.mkdir()
    if case != "no folder":
        (runs / "spec" / "model").mkdir(parents=True)
    if case in ("no figure", "garbled table"):
        (runs / "spec" / "model" / "slow").mkdir()
        (runs / "spec" / "model" / "slow" / "command.log").write_text("cal_word = 2\n")
        path = sample(runs, 1, 0.4 if case == "garbled table" else "failed")
        (path / "transfer_raw.txt").write_text("# code dnl_lsb inl_lsb\n1 0.1 0.2\n2 0.1\n")
    done, kept = draw(runs, target)
    assert done.returncode == 1
    assert done.stderr.startswith("plots: ") and message in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert kept == [b"the last good picture"] * 3
    assert sorted(path.name for path in target.iterdir()) == sorted(plots.PICTURES)


def test_numbers_of_a_table(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("# code dnl_lsb inl_lsb\n1 0.5 -0.25\n2 -0.5 0.25\n")
    assert plots.numbers(path, 3).tolist() == [[1, 0.5, -0.25], [2, -0.5, 0.25]]
    with pytest.raises(MeasurementError, match="holds 3 columns, not 2"):
        plots.numbers(path, 2)
    path.write_text("# power_dbc\n0.0\n-120.5\n")
    assert plots.numbers(path).tolist() == [0.0, -120.5]
    path.write_text("# power_dbc\n")
    with pytest.raises(MeasurementError):
        plots.numbers(path)
