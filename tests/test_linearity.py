import math
import random

import numpy
import pytest

from hibsar import linearity, model
from hibsar.benches import model as bench
from hibsar.measure import MeasurementError


def ramp(widths, points=64):
    """Codes of a uniform ramp over codes whose widths are given in LSB."""
    codes = []
    for code, width in enumerate(widths):
        codes += [code] * round(width * points)
    return codes


def test_uniform_ramp_has_no_dnl():
    found = linearity.transfer(ramp([1.0] * 100), 100)
    assert found.worst_dnl == pytest.approx(0.0, abs=1e-12)
    assert found.worst_inl == pytest.approx(0.0, abs=1e-12)
    assert found.missing == []


def test_missing_code_reads_minus_one():
    widths = [1.0] * 100
    widths[40], widths[41] = 0.0, 2.0
    found = linearity.transfer(ramp(widths), 100)
    assert found.missing == [40]
    assert found.dnl[39] == pytest.approx(-1.0)
    assert found.dnl[40] == pytest.approx(1.0)
    assert found.worst_dnl == pytest.approx(1.0)


def test_wide_code_and_inl_sign():
    # code 30 is 1.5 LSB wide, code 60 is 0.5 LSB wide: the transitions between them sit 0.5 LSB late
    widths = [1.0] * 100
    widths[30], widths[60] = 1.5, 0.5
    found = linearity.transfer(ramp(widths), 100)
    assert found.dnl[29] == pytest.approx(0.5)
    assert found.dnl[59] == pytest.approx(-0.5)
    assert found.inl[45] == pytest.approx(0.5)
    assert found.inl[10] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(1.7, 0.6), (0.6, 1.7)])
def test_worst_dnl_in_both_orders(first, second):
    widths = [1.0] * 100
    widths[20], widths[70] = first, second
    assert linearity.transfer(ramp(widths), 100).worst_dnl == pytest.approx(0.7, abs=0.02)


def test_ramp_short_of_full_scale_fails():
    with pytest.raises(MeasurementError):
        linearity.transfer(ramp([1.0] * 90), 100)
    with pytest.raises(MeasurementError):
        linearity.transfer([0, 99], 100)


def sine(count=4096, cycles=1967, amplitude=1.0, phase=0.3):
    angle = 2 * math.pi * cycles * numpy.arange(count) / count
    return amplitude * numpy.sin(angle + phase), angle


def test_ideal_quantiser_sndr():
    values, _ = sine(amplitude=511.5)
    result = linearity.spectrum(numpy.round(values), 1967)
    # 6.02 N + 1.76 dB for a full-scale sine on 10 bits
    assert result.sndr_db == pytest.approx(61.96, abs=0.5)


def test_known_harmonic_and_noise_floor():
    values, angle = sine()
    result = linearity.spectrum(values + 0.01 * numpy.sin(3 * angle), 1967)
    assert result.sndr_db == pytest.approx(40.0, abs=0.05)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.05)

    rng = numpy.random.default_rng(7)
    noisy = values + rng.normal(0.0, 1e-3, values.size)
    # 0.5 / 1e-6 in power
    assert linearity.spectrum(noisy, 1967).sndr_db == pytest.approx(57.0, abs=0.3)


def test_spectrum_rejects_bad_records():
    values, _ = sine()
    with pytest.raises(MeasurementError):
        linearity.spectrum(values, 2048)
    with pytest.raises(MeasurementError):
        linearity.spectrum(values[:32], 7)
    broken = values.copy()
    broken[5] = math.nan
    with pytest.raises(MeasurementError):
        linearity.spectrum(broken, 1967)


@pytest.mark.parametrize("count, cycles", [(32, 15), (25, 12)])
def test_sine_fit_known_harmonic_at_any_phase(count, cycles):
    for delay in (0.0, 0.7):
        angle = 2 * math.pi * cycles / count * numpy.arange(count) + delay
        samples = 0.01 + 0.5 * numpy.sin(angle) + 0.002 * numpy.sin(3 * angle + 0.4)
        fit = linearity.fit_sine(samples, cycles / count, 5)
        assert fit.offset == pytest.approx(0.01, abs=1e-9)
        assert fit.amplitude[0] == pytest.approx(0.5, rel=1e-9)
        size, phase = fit.relative(3)
        assert size == pytest.approx(0.004, rel=1e-6)
        assert math.remainder(phase - 0.4, 2 * math.pi) == pytest.approx(0.0, abs=1e-6)
        assert fit.relative(2)[0] < 1e-9


def test_sine_fit_rejects_folded_harmonics():
    # a quarter of the sampling rate puts the second harmonic on top of the offset
    with pytest.raises(MeasurementError):
        linearity.fit_sine(numpy.ones(32), 8 / 32, 5)
    with pytest.raises(MeasurementError):
        linearity.fit_sine(numpy.ones(8), 3 / 8, 5)


def test_white_noise_through_the_integrator():
    frequencies = numpy.logspace(3, 12, 400)
    density = numpy.full(frequencies.size, 10e-9)
    # the noise bandwidth of a 1 ns integrator is 500 MHz
    assert linearity.integrated_noise(frequencies, density, 1e-9) == pytest.approx(10e-9 * math.sqrt(5e8), rel=0.02)
    assert linearity.integrated_noise(frequencies, density, 2e-9) == pytest.approx(10e-9 * math.sqrt(2.5e8), rel=0.02)


def test_noise_spectrum_must_be_whole():
    frequencies = numpy.logspace(3, 12, 400)
    with pytest.raises(MeasurementError):
        linearity.integrated_noise(frequencies[::-1], numpy.full(400, 1e-9), 1e-9)
    with pytest.raises(MeasurementError):
        linearity.integrated_noise(frequencies, numpy.full(400, -1e-9), 1e-9)
    with pytest.raises(MeasurementError):
        linearity.integrated_noise(frequencies[:100], numpy.full(100, 1e-9), 1e-9)


def test_integration_gain_keeps_its_sign():
    # 2.4 mV either way for 0.5 mV either way: the nodes split opposite to the input
    assert linearity.integration_gain(-2.4e-3, 2.4e-3, 0.5e-3, -0.5e-3) == pytest.approx(-4.8)
    assert linearity.integration_gain(2.4e-3, -2.4e-3, 0.5e-3, -0.5e-3) == pytest.approx(4.8)
    assert linearity.integration_gain(1.0e-3, -1.4e-3, 0.5e-3, -0.5e-3) == pytest.approx(2.4)


def test_integration_gain_needs_two_inputs():
    with pytest.raises(MeasurementError):
        linearity.integration_gain(-2.4e-3, 2.4e-3, -0.5e-3, 0.5e-3)
    with pytest.raises(MeasurementError):
        linearity.integration_gain(-2.4e-3, 2.4e-3, 0.5e-3, 0.5e-3)
    with pytest.raises(MeasurementError):
        linearity.integration_gain(1e-3, 1e-3, 0.5e-3, -0.5e-3)
    with pytest.raises(MeasurementError):
        linearity.integration_gain(float("nan"), 2.4e-3, 0.5e-3, -0.5e-3)
    with pytest.raises(MeasurementError):
        linearity.integration_gain(None, 2.4e-3, 0.5e-3, -0.5e-3)


def test_reset_noise_of_both_nodes():
    # kT/C of 50 fF at 300 K is 288 uV on each node, 407 uV across both, 102 uV through a gain of 4
    assert linearity.reset_noise(50e-15, 50e-15, 300, 4) == pytest.approx(101.7e-6, rel=1e-3)
    assert linearity.reset_noise(50e-15, 50e-15, 300, -4) == pytest.approx(101.7e-6, rel=1e-3)
    assert linearity.reset_noise(100e-15, 100e-15, 300, 4) == pytest.approx(71.9e-6, rel=1e-3)
    assert linearity.reset_noise(50e-15, 100e-15, 300, 2) == pytest.approx(176.1e-6, rel=1e-3)
    assert linearity.reset_noise(100e-15, 50e-15, 300, 2) == pytest.approx(176.1e-6, rel=1e-3)


def test_reset_noise_rejects_what_it_cannot_refer():
    for values in ((-50e-15, 50e-15, 300, 4), (50e-15, 0, 300, 4), (50e-15, 50e-15, 0, 4), (50e-15, 50e-15, 300, 0),
                   (50e-15, 50e-15, float("inf"), 4), (50e-15, None, 300, 4), ("50f", 50e-15, 300, 4)):
        with pytest.raises(MeasurementError):
            linearity.reset_noise(*values)


def test_noise_parts_add_in_power():
    assert linearity.combined_noise(235e-6, 78e-6) == pytest.approx(247.6e-6, rel=1e-3)
    assert linearity.combined_noise(3e-6, 4e-6) == pytest.approx(5e-6)
    assert linearity.combined_noise(4e-6, 0.0) == pytest.approx(4e-6)
    for parts in ((), (235e-6, -78e-6), (235e-6, float("nan")), (235e-6, None)):
        with pytest.raises(MeasurementError):
            linearity.combined_noise(*parts)


def ideal_converter(gap):
    return model.Converter(model.ideal_side(gap), model.ideal_side(gap))


def test_bench_ramp_of_an_ideal_converter():
    codes, levels = bench.ramp_codes(ideal_converter(0.0), 0, points_per_code=16)
    assert levels == 1024
    assert linearity.transfer(codes, levels).worst_dnl < 0.07


def test_bench_ramp_finds_the_uncorrected_gap():
    # 5 codes at calibration resolution: 2.5 output codes at each of the 63 boundaries
    codes, levels = bench.ramp_codes(ideal_converter(5.0), 0, points_per_code=16)
    found = linearity.transfer(codes, levels)
    assert len(found.missing) >= 63
    assert found.worst_dnl == pytest.approx(1.0)
    codes, levels = bench.ramp_codes(ideal_converter(5.0), 5, points_per_code=16)
    assert linearity.transfer(codes, levels).worst_dnl < 0.1


def test_bench_sine_with_a_sampler_harmonic():
    converter = ideal_converter(0.0)
    clean = linearity.spectrum(bench.sine_codes(converter, 0, 0.0, 0.0, {}, random.Random(1)), bench.CYCLES)
    distorted = linearity.spectrum(bench.sine_codes(converter, 0, 0.0, 0.0, {3: (0.003, 0.0)}, random.Random(1)), bench.CYCLES)
    assert clean.sndr_db == pytest.approx(61.5, abs=0.6)
    # -50.5 dBc of third harmonic on top of the quantisation
    assert distorted.sndr_db == pytest.approx(49.8, abs=1.0)
