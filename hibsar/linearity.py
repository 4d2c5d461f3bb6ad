"""Measurements of the converter's transfer: DNL and INL from a ramp, SNDR from a coherent sine, sine fits, noise integrals."""

import dataclasses
import math

import numpy

from .measure import MeasurementError

BOLTZMANN = 1.380649e-23


@dataclasses.dataclass
class Transfer:
    dnl: list
    inl: list
    missing: list

    @property
    def worst_dnl(self):
        return max(abs(value) for value in self.dnl)

    @property
    def worst_inl(self):
        return max(abs(value) for value in self.inl)


def transfer(codes, levels):
    """DNL and INL in LSB from the output codes of a uniform ramp that covers every one of levels codes.

    The end codes are open-ended and left out. A code that the ramp never hits is missing, and its DNL is -1.
    """
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or codes.size < 4 * levels:
        raise MeasurementError(f"a ramp over {levels} codes needs at least {4 * levels} conversions, not {codes.size}")
    if codes.min() != 0 or codes.max() != levels - 1:
        raise MeasurementError(f"the ramp reaches codes {codes.min()} to {codes.max()}, not 0 to {levels - 1}")
    hits = numpy.bincount(codes, minlength=levels)[1:levels - 1].astype(float)
    width = hits.sum() / hits.size
    dnl = hits / width - 1
    edges = numpy.concatenate(([0.0], numpy.cumsum(hits))) / width
    inl = edges - numpy.arange(edges.size)
    missing = [int(code) + 1 for code in numpy.flatnonzero(hits == 0)]
    return Transfer(dnl.tolist(), inl.tolist(), missing)


@dataclasses.dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    power_db: list


def spectrum(samples, cycles):
    """SNDR of a coherently sampled sine that makes cycles whole periods in the record, without a window."""
    samples = numpy.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 64:
        raise MeasurementError(f"a spectrum needs a record of at least 64 samples, not {count}")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not coherent with one bin per period")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not finite")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the record holds no sine, or a sine without any error")
    spurs = numpy.delete(power, [0, cycles])
    floor = max(power.max() * 1e-30, 1e-300)
    return Spectrum(10 * math.log10(signal / rest), 10 * math.log10(signal / spurs.max()),
                    (10 * numpy.log10(numpy.maximum(power, floor) / signal)).tolist())


@dataclasses.dataclass
class SineFit:
    offset: float
    amplitude: list
    phase: list
    residual: float

    def relative(self, harmonic):
        """Amplitude and phase of a harmonic against the fundamental, as the same sine at any frequency would carry it."""
        return self.amplitude[harmonic - 1] / self.amplitude[0], self.phase[harmonic - 1] - harmonic * self.phase[0]


def fit_sine(samples, cycles_per_sample, harmonics=5):
    """Least-squares fit of offset + sum of A_k sin(k w n + phi_k), k = 1 .. harmonics, to samples taken at n = 0, 1, ..."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * harmonics + 3:
        raise MeasurementError(f"a fit of {harmonics} harmonics needs at least {2 * harmonics + 3} samples")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    angle = 2 * math.pi * cycles_per_sample * numpy.arange(samples.size)
    columns = [numpy.ones(samples.size)]
    for harmonic in range(1, harmonics + 1):
        columns += [numpy.sin(harmonic * angle), numpy.cos(harmonic * angle)]
    matrix = numpy.column_stack(columns)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("harmonics fold onto each other at this frequency and record length")
    solution = numpy.linalg.lstsq(matrix, samples, rcond=None)[0]
    residual = samples - matrix @ solution
    sines, cosines = solution[1::2], solution[2::2]
    return SineFit(float(solution[0]), numpy.hypot(sines, cosines).tolist(), numpy.arctan2(cosines, sines).tolist(),
                   float(numpy.sqrt(numpy.mean(residual ** 2))))


def integrated_noise(frequencies, density, window):
    """rms of a noise density (V/sqrt(Hz), single-sided) after an integrator that averages over window seconds.

    The integrate-and-dump weighting is sinc^2(pi f T), whose noise bandwidth is 1 / (2 T).
    """
    frequencies, density = numpy.asarray(frequencies, dtype=float), numpy.asarray(density, dtype=float)
    if frequencies.size < 10 or frequencies.shape != density.shape or numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasurementError("the noise spectrum needs at least ten rising frequencies, each with a density")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise MeasurementError("the noise density holds a negative or non-finite value")
    if window <= 0 or frequencies[-1] < 20 / window:
        raise MeasurementError(f"the spectrum must reach at least 20 / T = {20 / window:.3g} Hz")
    weight = numpy.sinc(frequencies * window) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequencies))))


def integration_gain(split_high, split_low, input_high, input_low):
    """Differential integration-node voltage per volt of differential input, from two runs at different inputs."""
    values = (split_high, split_low, input_high, input_low)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("the integration gain needs four finite values")
    if input_high <= input_low:
        raise MeasurementError("the two inputs must differ, the first the higher")
    gain = (split_high - split_low) / (input_high - input_low)
    if gain == 0:
        raise MeasurementError("the integration nodes did not move with the input")
    return gain


def reset_noise(capacitance_p, capacitance_n, kelvin, gain):
    """Input-referred rms of the kT/C that the opening reset switches leave on both integration nodes."""
    values = (capacitance_p, capacitance_n, kelvin, gain)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("the reset noise needs finite capacitances, temperature and gain")
    if capacitance_p <= 0 or capacitance_n <= 0 or kelvin <= 0 or gain == 0:
        raise MeasurementError("the reset noise needs positive capacitances and temperature and a nonzero gain")
    return math.sqrt(BOLTZMANN * kelvin * (1 / capacitance_p + 1 / capacitance_n)) / abs(gain)


def combined_noise(*parts):
    """rms sum of independent noise parts."""
    if not parts or not all(isinstance(part, (int, float)) and math.isfinite(part) and part >= 0 for part in parts):
        raise MeasurementError("every noise part must be a finite rms value of at least zero")
    return math.sqrt(sum(part ** 2 for part in parts))
