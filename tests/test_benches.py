import pytest

from hibsar import measure, model
from hibsar.benches import blocks, convert, setting, staircase, whole


def converter(gap=2.5):
    return model.Converter(model.ideal_side(gap), model.ideal_side(gap), offset=0.1e-3)


def test_levels_sit_inside_their_code():
    chosen = converter()
    word = model.calibrate(chosen, 0.28e-3)
    levels = convert.levels(chosen, word)
    assert len(levels) == 18
    for positive, negative in levels[:16]:
        code = model.correct(chosen.convert(positive, negative), word)
        for shift in (-0.3, 0.3):
            volts = (positive - negative) + shift * convert.LSB
            common_mode = (positive + negative) / 2
            assert model.correct(chosen.convert(*convert.differential_input(volts, common_mode)), word) == code


def test_outer_levels_reach_both_common_mode_edges():
    levels = convert.levels(converter(), 2)
    modes = [round((positive + negative) / 2, 4) for positive, negative in levels]
    assert modes[1] == modes[14] == pytest.approx(0.425)
    assert modes[2] == modes[13] == pytest.approx(0.375)
    assert all(0 <= volts <= 0.8 for pair in levels for volts in pair)


@pytest.mark.parametrize("gap, offset", [(2.5, 0.1e-3), (2.0, -0.3e-3), (3.1, 0.25e-3)])
def test_boundary_pair_straddles_the_segment_with_margin(gap, offset):
    chosen = model.Converter(model.ideal_side(gap), model.ideal_side(gap), offset=offset)
    word = model.calibrate(chosen, 0.28e-3)
    below, above = convert.levels(chosen, word)[16:]
    assert chosen.convert(*below) < convert.BOUNDARY_RAW <= chosen.convert(*above)
    assert 0 < (above[0] - above[1]) - (below[0] - below[1]) < 4 * convert.LSB
    # each keeps its output code when the circuit's thresholds move by 0.3 LSB either way
    for positive, negative in (below, above):
        code = model.correct(chosen.convert(positive, negative), word)
        for shift in (-0.3, 0.3):
            moved = convert.differential_input(positive - negative + shift * convert.LSB)
            assert model.correct(chosen.convert(*moved), word) == code


def test_frames_change_between_samples():
    levels = [(0.4 + step / 100, 0.4 - step / 100) for step in range(5)]
    vinp, vinn, first = convert.frames(levels)
    assert convert.FIRST_SAMPLE_BOUNDS[1] < first < convert.FIRST_SAMPLE_BOUNDS[0] + convert.FRAME
    assert [time for time, _ in vinp[1:]] == pytest.approx([first + convert.FRAME * index for index in range(4)])
    assert [level for _, level in vinn] == [negative for _, negative in levels]


def test_ramp_and_stimulus():
    start, stop, low, high = blocks.RAMP
    assert blocks.ramp(start) == pytest.approx(low)
    assert blocks.ramp((start + stop) / 2) == pytest.approx((low + high) / 2)
    assert blocks.ramp(stop + 1e-6) == pytest.approx(high)
    bits = convert.stimulus(5)
    assert [bits[f"cal_word_in{bit}"][0][1] for bit in range(4)] == [True, False, True, False]


def test_sources_step_with_real_edges():
    line = whole.steps("vpd", "pd", [(0, True), (2e-6, False)])
    assert line == "vpd pd 0 pwl(0 {vdd} 2000.0000n {vdd} 2000.1000n 0)"
    assert len(whole.INPUTS) == 11 and len(whole.OUTPUTS) == 7 + 66 + 28


def dumped(strobes, busy=150e-9, top_opens=(), tracking_ends=()):
    """Controller outputs as the staircase bench reads them: (time, raw code) strobes and edges in seconds."""
    def edges(times, rising):
        levels = [(0.0, "0" if rising else "1")]
        for time in times:
            levels += [(time, "1" if rising else "0"), (time + 1e-9, "0" if rising else "1")]
        return levels

    changes = {"d_cal_busy": [(0.0, "0"), (busy, "1")], "d_top_rst": edges(top_opens, False),
               "d_track": edges(tracking_ends, False), "d_dvalid": edges([time for time, _ in strobes], True)}
    for bit in range(11):
        changes[f"d_raw{bit}"] = [(0.0, "0")] + [(time - 2e-9, str(code >> bit & 1)) for time, code in strobes]
    return changes


def test_calibration_codes_start_at_the_preset_frame():
    strobes = [(350e-9, 1025), (550e-9, 1032), (750e-9, 1031), (950e-9, 1022)]
    # a normal frame opens its top switches at 200 ns and stops tracking 6.25 ns later; the preset frame opens at 400 ns
    changes = dumped(strobes, top_opens=(200e-9, 400e-9), tracking_ends=(206.25e-9,))
    assert staircase.calibration_codes(changes) == [1032, 1031, 1022]
    assert model.missing_codes(staircase.calibration_codes(changes)) == 8


def test_calibration_codes_need_a_calibration():
    changes = dumped([(350e-9, 1025)], top_opens=(200e-9,), tracking_ends=(206.25e-9,))
    changes["d_cal_busy"] = [(0.0, "0")]
    with pytest.raises(measure.MeasurementError):
        staircase.calibration_codes(changes)
    changes = dumped([(350e-9, 1025)], top_opens=(200e-9,), tracking_ends=(206.25e-9,))
    with pytest.raises(measure.MeasurementError):
        staircase.calibration_codes(changes)


def test_mean_step_reads_cycle_three_of_each_frame():
    # topp - topn rises by 250 uV over cycle 1 of every frame, and the comparisons from 62.5 ns on move it
    # by a different amount in every frame
    frame = staircase.FRAME
    strobes = [1e-6 + frame * index for index in range(6)]
    times, difference = [], []
    for index, strobe in enumerate(strobes):
        base, kick = 250e-6 * index, 1e-3 * index * index
        for offset, level in ((0, base), (25e-9, base), (37.5e-9, base + 250e-6), (62.5e-9, base + 250e-6),
                              (63e-9, base + 250e-6 + kick), (frame - 1e-9, base + kick)):
            times.append(strobe + offset)
            difference.append(level)
    assert staircase.mean_step(strobes, times, difference, 5) == pytest.approx(250e-6)
    assert staircase.mean_step(strobes, times, [-value for value in difference], 5) == pytest.approx(-250e-6)
    with pytest.raises(measure.MeasurementError):
        staircase.mean_step(strobes, times, difference, 1)
    with pytest.raises(measure.MeasurementError):
        staircase.mean_step(strobes, times, difference, 7)


def printed_levels(**changed):
    values = {"vdd_level": 1.2, "vdd_current": 20e-6, "vref_level": 0.8, "vref_current": 3e-6,
              "vcm_level": 0.4, "vcm_current": -0.5e-6}
    return {name: value for name, value in (values | changed).items() if value is not None}


def test_supply_power_of_known_currents():
    # 1.2 * 20 + 0.8 * 3 - 0.4 * 0.5 uW: a pin that returns current gives its power back
    assert convert.supply_power(printed_levels()) == pytest.approx(26.2e-6)
    assert convert.supply_power(printed_levels(vref_current=-3e-6)) == pytest.approx(21.4e-6)
    with pytest.raises(measure.MeasurementError):
        convert.supply_power(printed_levels(vcm_current=None))
    with pytest.raises(measure.MeasurementError):
        convert.supply_power(printed_levels(vdd_level=None))


def test_standby_currents_count_each_pin_by_its_size():
    found = convert.standby_currents({"vdd_leakage": 0.2e-9, "vref_leakage": -0.03e-9, "vcm_leakage": 22.6e-9})
    assert found == pytest.approx({"vdd": 0.2e-9, "vref": 0.03e-9, "vcm": 22.6e-9})
    assert sum(found.values()) == pytest.approx(22.83e-9)
    with pytest.raises(measure.MeasurementError):
        convert.standby_currents({"vdd_leakage": 0.2e-9, "vref_leakage": 0.03e-9})


def test_latch_split_is_the_smallest_distance_from_balance():
    assert convert.latch_split(1.05, 1.2, 1.14) == pytest.approx(1.05)
    assert convert.latch_split(-1.2, -0.9, 1.14) == pytest.approx(0.9)
    with pytest.raises(measure.MeasurementError, match="only 0.3 V"):
        convert.latch_split(0.3, 1.2, 1.14)
    with pytest.raises(measure.MeasurementError, match="only 0.3 V"):
        convert.latch_split(-1.2, -0.3, 1.14)
    # a latch that crosses over in the window was balanced at some instant
    with pytest.raises(measure.MeasurementError, match="only 0 V"):
        convert.latch_split(-1.1, 1.1, 1.14)
    # the balanced latch that ngspice's operating point left at the slow corner
    with pytest.raises(measure.MeasurementError):
        convert.latch_split(0.0, 0.0, 1.14)
    with pytest.raises(measure.MeasurementError):
        convert.latch_split(1.2, 1.05, 1.14)


def test_wakeup_is_the_first_strobe_within_one_lsb():
    end = convert.POWER_DOWN_END
    conversions = [(end - 20e-9, 0), (end + 150e-9, 3), (end + 350e-9, 1), (end + 550e-9, 0)]
    assert convert.wakeup(conversions, end) == pytest.approx(350e-9)
    assert convert.wakeup(list(reversed(conversions)), end) == pytest.approx(350e-9)
    assert convert.wakeup([(end + 150e-9, 0), (end + 350e-9, 2)], end) == pytest.approx(150e-9)
    with pytest.raises(measure.MeasurementError):
        convert.wakeup([(end - 20e-9, 0), (end + 150e-9, 2)], end)
    with pytest.raises(measure.MeasurementError):
        convert.wakeup([], end)


@pytest.fixture
def environment(tmp_path, monkeypatch):
    """The variables that the sign-off gives a command bench, with its header and netlist present."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def refuse(*arguments, **keywords):
    raise AssertionError("the bench simulated before checking its inputs")


@pytest.mark.parametrize("missing, target", [("gates", "make gates"), ("vvp", "make rtl")])
def test_convert_checks_its_inputs_before_simulating(environment, monkeypatch, missing, target):
    monkeypatch.setattr(setting.Setting, "run", refuse)
    if missing == "gates":
        monkeypatch.setattr(convert, "GATES", environment / "hibsar_ctrl.sp")
    else:
        monkeypatch.setattr(whole, "ROOT", environment)
    with pytest.raises(FileNotFoundError, match=target):
        convert.main()


def test_staircase_checks_its_controller_before_simulating(environment, monkeypatch):
    monkeypatch.setattr(setting.Setting, "run", refuse)
    monkeypatch.setattr(whole, "ROOT", environment)
    with pytest.raises(FileNotFoundError, match="hibsar_cosim_near.vvp is missing: run 'make rtl'"):
        staircase.main()


def test_a_missing_netlist_from_the_sign_off_ends_the_bench(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(environment / "gone.spice"))
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        setting.Setting.from_environment()


def test_a_failed_check_ends_the_bench_with_one_line(capsys):
    def missing():
        setting.require("build/nothing.vvp", "rtl")

    with pytest.raises(SystemExit) as ended:
        setting.command(missing, "convert")
    assert ended.value.code == 1
    assert capsys.readouterr().err == "convert bench failed: build/nothing.vvp is missing: run 'make rtl' first\n"


def test_progress_goes_to_standard_error_without_a_figure(capsys):
    setting.progress("whole circuit, 4.51 us simulated")
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.endswith(": whole circuit, 4.51 us simulated\n") and "=" not in printed.err
