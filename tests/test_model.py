import pytest

from hibsar import model

LSB_11 = 0.8 / 1024


def ideal(gap=0.0, offset=0.0):
    return model.Converter(model.ideal_side(gap), model.ideal_side(gap), offset)


def differential(converter, volts):
    return converter.convert(0.4 + volts / 2, 0.4 - volts / 2)


def test_codes_rise_with_input():
    converter = ideal()
    assert differential(converter, -0.7998) == 0
    assert differential(converter, 0.7998) == 2047
    assert differential(converter, 0.3 * LSB_11) == 1024
    assert differential(converter, -0.3 * LSB_11) == 1023


def test_code_of_a_known_input():
    converter = ideal()
    # 100.4 codes above mid-scale: a factor of 2 in the scale would give 1074 or 1225
    assert differential(converter, 100.4 * LSB_11) == 1124


def test_offset_moves_the_threshold_with_its_sign():
    # outp rises when topn - topp exceeds the offset, and topn - topp = gain * (vinp - vinn)
    converter = ideal(offset=10 * LSB_11 * 0.97)
    assert differential(converter, 9.6 * LSB_11) == 1023
    assert differential(converter, 10.4 * LSB_11) == 1024
    converter = ideal(offset=-10 * LSB_11 * 0.97)
    assert differential(converter, -9.6 * LSB_11) == 1024


def test_gap_removes_codes_on_both_sides_of_every_boundary():
    # r = 13.5: thresholds 14 and 15 of each segment lie beyond its boundary
    converter = ideal(gap=5.0)
    codes = {differential(converter, step * 1e-5) for step in range(-20000, 20000)}
    for boundary in (1024, 1024 + 32, 1024 - 64):
        assert {boundary - 2, boundary - 1, boundary, boundary + 1} & codes == set()
        assert {boundary - 3, boundary + 2} <= codes


def test_ratio_of_an_ideal_side():
    assert model.ideal_side().ratio == pytest.approx(16)
    assert model.ideal_side(2.5).ratio == pytest.approx(14.75)


@pytest.mark.parametrize("word", [1, 2, 3, 4])
def test_correction(word):
    assert model.correct(0, word) == 0
    assert model.correct(31, word) == 15
    assert model.correct(32, word) == (32 - word) >> 1
    assert model.correct(2047, word) == (2047 - 63 * word) >> 1
    assert model.correct(1024 + 5, word) == (1029 - 32 * word) >> 1


def test_correction_rejects_out_of_range():
    with pytest.raises(ValueError):
        model.correct(2048, 0)
    with pytest.raises(ValueError):
        model.correct(5, 16)


@pytest.mark.parametrize("gap,word", [(2.0, 2), (4.0, 4)])
def test_calibrated_transfer_has_no_missing_code(gap, word):
    converter = ideal(gap)
    assert model.calibrate(converter, 0.28e-3) == word
    outputs = {model.correct(differential(converter, step * 2e-5), word) for step in range(-39000, 39000)}
    assert set(range(min(outputs), max(outputs) + 1)) == outputs


def test_missing_codes_counts_the_falling_crossing():
    assert model.missing_codes([1030, 1026, 1025, 1021, 1020]) == 3
    # a rising crossing is not counted
    assert model.missing_codes([1020, 1026, 1027, 1022]) == 4
    assert model.missing_codes([1030, 1029]) is None


def test_calibration_word_rounds_the_mean():
    assert model.calibration_word([2, 2, 3, 3, 2, 3, 2, 3]) == 3
    assert model.calibration_word([2, 2, 2, 2, 2, 2, 3, 3]) == 2
    with pytest.raises(ValueError):
        model.calibration_word([2, 2, 2])
    with pytest.raises(ValueError):
        model.calibration_word([2, 2, 2, None, 2, 2, 2, 2])


def test_staircase_falls_by_the_step():
    converter = ideal()
    codes = converter.staircase(4 * LSB_11 * 0.97 / 2, 10)
    # the preset starts 24 codes above mid-scale; each step lowers the code by about 2
    assert codes[0] in (1047, 1048)
    assert codes[10] - codes[0] in (-21, -20, -19)


def test_side_needs_eleven_weights():
    with pytest.raises(ValueError):
        model.Side((0.1,) * 10)


def test_residue_decides_the_last_bit():
    converter = ideal(gap=2.5, offset=0.2e-3)
    for volts in (-0.5003, -0.0171, 0.0002, 0.3337, 0.7011):
        vinp, vinn = 0.4 + volts / 2, 0.4 - volts / 2
        raw = converter.convert(vinp, vinn)
        residue = converter.residue(vinp, vinn, raw)
        assert (residue > 0.2e-3) == bool(raw & 1)
        # within one LSB unit of the threshold, and far from it with the first bit flipped
        assert abs(residue - 0.2e-3) < 1e-3
        assert abs(converter.residue(vinp, vinn, raw ^ 1 << 10)) > 0.3
