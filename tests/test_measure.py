import pytest

from hibsar import measure
from hibsar.measure import MeasurementError

DUMP = """$date today $end
$timescale 1 ps $end
$scope module top $end
$var wire 1 ! dvalid $end
$var wire 1 " d1 $end
$var wire 1 # d0 $end
$upscope $end
$enddefinitions $end
#0
0!
0"
1#
#1000
1!
1"
0#
#2000
0!
#3000
1!
x"
"""


def test_printed_takes_the_last_value():
    text = "noise\nstep = 1.5e-04\nstep = 2.5e-04 \ngain = -3\n"
    assert measure.printed(text, ["step", "gain"]) == {"step": 2.5e-4, "gain": -3}


def test_printed_refuses_missing_and_failed():
    with pytest.raises(MeasurementError):
        measure.printed("gain = 3\n", ["step"])
    with pytest.raises(MeasurementError):
        measure.printed("step = 1\nstep = failed\n", ["step"])
    with pytest.raises(MeasurementError):
        measure.printed("step = nan\n", ["step"])


def test_value_changes_and_words():
    changes = measure.value_changes(DUMP)
    assert measure.rising_edges(changes["dvalid"]) == [pytest.approx(1e-9), pytest.approx(3e-9)]
    assert measure.falling_edges(changes["dvalid"]) == [pytest.approx(2e-9)]
    assert measure.falling_edges(changes["d0"]) == [pytest.approx(1e-9)]
    assert measure.word_at(changes, ["d1", "d0"], 0.5e-9) == 1
    assert measure.word_at(changes, ["d1", "d0"], 1.5e-9) == 2
    assert measure.word_at(changes, ["d0", "d1"], 1.5e-9) == 1
    with pytest.raises(MeasurementError):
        measure.word_at(changes, ["d1", "d0"], 3.5e-9)


def test_vectors_in_a_dump():
    text = DUMP.replace('$var wire 1 # d0 $end', '$var wire 1 # d0 $end\n$var wire 3 $ bus [2:0] $end') + "#4000\nb101 $\n"
    assert measure.value_changes(text)["bus"] == [(pytest.approx(4e-9), "101")]


def test_garbled_dumps_fail():
    with pytest.raises(MeasurementError):
        measure.value_changes(DUMP.replace("$timescale 1 ps $end", ""))
    with pytest.raises(MeasurementError):
        measure.value_changes(DUMP + "1%\n")
    with pytest.raises(MeasurementError):
        measure.value_changes(DUMP + "garbage\n")
    with pytest.raises(MeasurementError):
        measure.level_at([(1e-9, "1")], 0.5e-9)


def test_trip_point_takes_the_edge_before_the_rise():
    edges = [0, 10, 20, 30, 40]
    assert measure.trip_point(edges, lambda time: time * 0.1 - 2, 33) == pytest.approx(1)
    with pytest.raises(MeasurementError):
        measure.trip_point(edges, lambda time: time, -1)


def test_average_of_a_ramp_and_a_step():
    times, values = [0, 1, 2, 3, 4], [0, 1, 2, 3, 4]
    assert measure.average(times, values, 1, 3) == pytest.approx(2)
    assert measure.average([0, 1, 1.000001, 4], [0, 0, 6, 6], 0, 4) == pytest.approx(4.5, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.average(times, values, 1, 5)


def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1e-9 1.5 1e-9 -2.5\n")
    found = measure.table(path, ["a", "b"])
    assert found["time"] == [0.0, 1e-9] and found["a"] == [1.0, 1.5] and found["b"] == [-2.0, -2.5]
    path.write_text(" 0.0 1.0 0.0\n")
    with pytest.raises(MeasurementError):
        measure.table(path, ["a", "b"])


def test_value_at_interpolates():
    times, values = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
    assert measure.value_at(times, values, 0.5) == pytest.approx(1.0)
    assert measure.value_at(times, values, 2.5) == pytest.approx(-1.0)
    assert measure.value_at(times, values, 3.0) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        measure.value_at(times, values, 3.5)
    with pytest.raises(MeasurementError):
        measure.value_at([], [], 0.0)
