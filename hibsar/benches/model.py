"""The model at one corner and mismatch draw: DNL after calibration from every draw, SNDR at 2.4 MHz from the draw without one."""

import dataclasses
import math
import random

import numpy

from .. import linearity, measure, model
from . import blocks
from .setting import Setting, command, progress

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.6
SAMPLE_RATE = 5e6
FRAME = 200e-9
RAMP_POINTS_PER_CODE = 256
# coherent input near 2.4 MHz: 1967 periods in 4096 samples
RECORD = 4096
CYCLES = 1967
AMPLITUDE = 0.8 * 10 ** (-0.5 / 20)

# An offset only shifts every threshold, so DNL and SNDR need it coarsely. The ramp spans 9 sigma of a draw
# at 0.5 mV a cycle.
OFFSET_SWEEP = (50e-9, 1.05e-6, -20e-3, 20e-3)

# comparator: integration from the clock edge until the latch nodes leave ground
CLOCK_EDGE = 10e-9
LATCH_START = 0.1
NOISE_BAND = (1e3, 1e12)
TIMING_INPUT = 0.5e-3

# sampler: one frame at mid-scale, then the sine, exactly 2.4 MHz; the fundamental and harmonics 2 to 5 fall in
# distinct bins of 25 frames
DC_LEVELS = (0.0,)
SINE_FRAMES = 25
SINE_CYCLES = 12
HARMONICS = 5
TOP_OPENS = 50e-9
TRACK_ENDS = 56.25e-9
READ_AT = 90e-9


def comparator_timing_deck(setting):
    """Two decisions on 2.5 pF plates, 0.5 mV apart either way, for how long the input pair integrates and how far
    the integration nodes split by then."""
    start = CLOCK_EDGE * 1e9
    lines = [setting.preamble("hibsar comparator integration time"), f".param split={TIMING_INPUT / 2}",
             "vsupply vdd 0 {vdd}", "vcm_level vcm 0 {vcm}",
             f"vclock clock_source 0 pulse(0 {{vdd}} {start}n 100p 100p 6.15n 12.5n)", "rclock clock_source clock 50",
             "vplate_p plate_p 0 {vcm + split}", "vplate_n plate_n 0 {vcm - split}",
             "rplate_p plate_p inp 1k", "rplate_n plate_n inn 1k",
             "xplate_p inp 0 cap_cmim w=40u l=40u", "xplate_n inn 0 cap_cmim w=40u l=40u",
             "xalone inp inn clock outp outn vdd 0 comparator",
             "xload_p outp 0 cparasitic c=5f", "xload_n outn 0 cparasitic c=5f",
             ".control", "set num_threads=1", "save v(clock) v(xalone.sp) v(xalone.sn) v(xalone.lp)"]
    for suffix, sign in (("", 1), ("_low", -1)):
        lines += [f"alterparam split={sign * TIMING_INPUT / 2}", "reset", f"tran 5p {start + 6}n",
                  "let node_split = v(xalone.sp) - v(xalone.sn)",
                  f"meas tran clock_edge{suffix} when v(clock)={setting.vdd / 2:.4f} rise=1",
                  f"meas tran latch_start{suffix} when v(xalone.lp)={LATCH_START} rise=1 td={start}n",
                  f"meas tran drain_end{suffix} find v(xalone.sp) when v(xalone.lp)={LATCH_START} rise=1 td={start}n",
                  f"meas tran node_split{suffix} find node_split when v(xalone.lp)={LATCH_START} rise=1 td={start}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def node_capacitance_deck(setting):
    """The comparator with its reset just open: clock high, integration and latch nodes on ground. Each integration
    node in turn is driven at 1 MHz, with the other held."""
    lines = [setting.preamble("hibsar comparator integration node capacitance"), "vsupply vdd 0 {vdd}", "vclock clock 0 {vdd}",
             "vinput inp 0 {vcm}", "vother inn 0 {vcm}",
             "xalone inp inn clock outp outn vdd 0 comparator",
             "xload_p outp 0 cparasitic c=5f", "xload_n outn 0 cparasitic c=5f",
             "vprobe_p xalone.sp 0 dc 0 ac 1", "vprobe_n xalone.sn 0 dc 0 ac 0",
             "vhold_lp xalone.lp 0 0", "vhold_ln xalone.ln 0 0",
             ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
             # a probe's current flows out of the node, so its sign is turned
             "let node_capacitance_p = -imag(i(vprobe_p)) / (2 * pi * 1e6)", "print node_capacitance_p",
             "alter vprobe_p acmag=0", "alter vprobe_n acmag=1", "ac lin 1 1meg 1meg",
             "let node_capacitance_n = -imag(i(vprobe_n)) / (2 * pi * 1e6)", "print node_capacitance_n",
             ".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Noise:
    thermal: float
    reset: float
    gain: float
    capacitance_p: float
    capacitance_n: float
    window: float

    @property
    def total(self):
        return linearity.combined_noise(self.thermal, self.reset)


def comparator_noise_deck(setting, drain):
    """The comparator with its clock high and its internal nodes held, through 1 MH, where they stand mid-way through integration.

    The inductors hold the operating point. Noise and gain see the same load, so the input-referred density
    does not depend on them. The output is the difference of the input pair's drains, referred to the positive input.
    """
    lines = [setting.preamble("hibsar comparator input noise"), "vsupply vdd 0 {vdd}", "vclock clock 0 {vdd}",
             "vinput inp 0 dc {vcm} ac 1", "vother inn 0 {vcm}",
             "xalone inp inn clock outp outn vdd 0 comparator",
             "xload_p outp 0 cparasitic c=5f", "xload_n outn 0 cparasitic c=5f",
             f"vdrain drain 0 {drain:.5f}", "lhold_sp xalone.sp drain 1meg", "lhold_sn xalone.sn drain 1meg",
             "lhold_lp xalone.lp 0 1meg", "lhold_ln xalone.ln 0 1meg",
             ".control", "set num_threads=1",
             f"noise v(xalone.sp, xalone.sn) vinput dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
             "setplot noise1", "wrdata comparator_noise.txt inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_noise(setting):
    """Input-referred rms noise of one decision: the .noise density weighted by the integration window, and the kT/C
    that the reset switches leave on the integration nodes, referred through the integration gain."""
    progress("comparator noise: integration time, node capacitance and .noise")
    names = ["clock_edge", "latch_start", "drain_end", "node_split", "latch_start_low", "node_split_low"]
    timing = measure.printed(setting.run(comparator_timing_deck(setting), "comparator_timing"), names)
    window = timing["latch_start"] - timing["clock_edge"]
    if not 0 < window < 5e-9:
        raise measure.MeasurementError(f"the comparator integrated for {window * 1e9:.3g} ns")
    setting.run(comparator_noise_deck(setting, timing["drain_end"] / 2), "comparator_noise")
    spectrum = measure.table(setting.folder / "comparator_noise.txt", ["density"])
    thermal = linearity.integrated_noise(spectrum["time"], spectrum["density"], window)

    gain = linearity.integration_gain(timing["node_split"], timing["node_split_low"], TIMING_INPUT, -TIMING_INPUT)
    nodes = measure.printed(setting.run(node_capacitance_deck(setting), "comparator_nodes"), ["node_capacitance_p", "node_capacitance_n"])
    reset = linearity.reset_noise(nodes["node_capacitance_p"], nodes["node_capacitance_n"], setting.temp + 273.15, gain)
    return Noise(thermal, reset, gain, nodes["node_capacitance_p"], nodes["node_capacitance_n"], window)


def sampler_deck(setting):
    """Both samplers, top switches and arrays through real frames: one at mid-scale, then a sine near 2.4 MHz."""
    frames = len(DC_LEVELS) + SINE_FRAMES
    sine_start = FRAME * len(DC_LEVELS)
    frequency = SINE_CYCLES / SINE_FRAMES * SAMPLE_RATE
    stop = FRAME * frames + 20e-9
    lines = [setting.preamble("hibsar sampler at 2.4 MHz"), setting.supplies(), blocks.top_level(), ""]

    # input: DC steps in series with a sine that starts on a sampling instant, through 1 kOhm
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points = [f"0 {sign * DC_LEVELS[0] / 2:+.4f}"]
        for index, level in enumerate(DC_LEVELS[1:], start=1):
            points += [f"{index * FRAME * 1e9 - 100:.3f}n {sign * DC_LEVELS[index - 1] / 2:+.4f}",
                       f"{index * FRAME * 1e9 - 99:.3f}n {sign * level / 2:+.4f}"]
        phase = -360 * frequency * TOP_OPENS
        lines += [f"{name}_level {name}_board {name}_sine pwl({' '.join(points)})",
                  f"{name}_sine {name}_sine 0 sin({{vcm}} {sign * AMPLITUDE / 2:.6f} {frequency:.6g} {sine_start * 1e9:.3f}n 0 {phase:.4f})",
                  f"r{name} {name}_board {name} 1k"]

    # frame timing as the controller drives it, from cycle 15
    starts = [FRAME * index for index in range(frames)]
    lines += ["", "v_cmp_clk cmp_clk 0 0", "v_sleep sleep 0 0", "v_tsg_en tsg_en 0 0", "v_tsg_pulse tsg_pulse 0 0"]
    lines.append(blocks.logic("v_pre", "pre", [edge for start in starts for edge in ((start + 1e-9, 1), (start + 7.25e-9, 0))]))
    lines.append(blocks.logic("v_track", "track", [edge for start in starts for edge in ((start + 7.25e-9, 1), (start + 1e-9 + TRACK_ENDS, 0))]))
    lines.append(blocks.logic("v_top_rst", "top_rst", [(0, 1)] + [edge for start in starts for edge in ((start + 1e-9 + TOP_OPENS, 0), (start + FRAME + 1e-9, 1))]))
    for side in "pn":
        for group in range(model.GROUPS):
            lines.append(f"v_up_{side}{group} up_{side}{group} 0 0")
            lines.append(f"v_down_bar_{side}{group} down_bar_{side}{group} 0 {{vdd}}")
            released = [edge for start in starts for edge in ((start + 1e-9, 1), (start + 1e-9 + TRACK_ENDS, 0))] if group in model.SAMPLED else []
            lines.append(blocks.logic(f"v_hold_bar_{side}{group}", f"hold_bar_{side}{group}", released) if released
                         else f"v_hold_bar_{side}{group} hold_bar_{side}{group} 0 0")
    lines += ["ccmp_p cmp_p 0 5f", "ccmp_n cmp_n 0 5f", ""]

    lines += [".control", "set num_threads=1", "save v(xdut.topp) v(xdut.topn)", f"tran 1n {stop * 1e9:.0f}n"]
    names = []
    for index, start in enumerate(starts):
        for side in "pn":
            lines.append(f"meas tran top{index}_{side} find v(xdut.top{side}) at={(start + 1e-9 + READ_AT) * 1e9:.3f}n")
            names.append(f"top{index}_{side}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, frequency, sine_start


def sampler(setting):
    """Gain and harmonics of the sampled top-plate difference against the input sine."""
    text, names, frequency, sine_start = sampler_deck(setting)
    progress("sampler at 2.4 MHz for the model's sine fit")
    values = measure.printed(setting.run(text, "sampler", minutes=20), names)
    first = len(DC_LEVELS)
    # sampling inverts the input
    samples = [values[f"top{index}_n"] - values[f"top{index}_p"] for index in range(first, first + SINE_FRAMES)]
    return linearity.fit_sine(samples, SINE_CYCLES / SINE_FRAMES, HARMONICS)


def capacitance_deck(setting):
    """One array with its top plate and bridge node on vcm, the sampled plates driven together at 1 MHz."""
    lines = [setting.preamble("hibsar sampled capacitance"), "vcm_level vcm 0 {vcm}", "vtop_meter vcm top 0",
             "vmid_meter vcm mid 0", "vdrive sampled 0 dc {vcm} ac 1",
             "xarray top mid sampled sampled sampled sampled sampled sampled sampled vcm vcm vcm vcm vcm 0 cdac",
             ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
             "let sampled_capacitance = abs(imag(i(vtop_meter))) / (2 * pi * 1e6)",
             "print sampled_capacitance", ".endc", ".end", ""]
    return "\n".join(lines)


def sampled_capacitance(setting):
    """Capacitance from the sampled bottom plates to the top plate: it holds the input, and its kT/C is sampled."""
    progress("sampled capacitance")
    return measure.printed(setting.run(capacitance_deck(setting), "capacitance"), ["sampled_capacitance"])["sampled_capacitance"]


def ramp_codes(converter, word, points_per_code=RAMP_POINTS_PER_CODE):
    """Output codes over a ramp slightly wider than full scale, points_per_code to one output LSB."""
    levels = model.correct((1 << model.BITS) - 1, word) + 1
    step = FULL_SCALE / levels / points_per_code
    count = int(1.02 * FULL_SCALE / step)
    codes = []
    for index in range(count):
        volts = -0.51 * FULL_SCALE + step * index
        codes.append(model.correct(converter.convert(converter.vcm + volts / 2, converter.vcm - volts / 2), word))
    return codes, levels


def sine_codes(converter, word, noise, sampling_noise, harmonics, rng):
    """Output codes of the coherent sine, with sampler harmonics, kT/C noise and comparator noise on every decision."""
    codes = []
    for index in range(RECORD):
        angle = 2 * math.pi * CYCLES * index / RECORD
        volts = AMPLITUDE * (math.sin(angle) + sum(size * math.sin(order * angle + phase) for order, (size, phase) in harmonics.items()))
        volts += rng.gauss(0.0, sampling_noise)
        raw = converter.convert(converter.vcm + volts / 2, converter.vcm - volts / 2, noise, rng)
        codes.append(model.correct(raw, word))
    return codes


def main():
    setting = Setting.from_environment()
    parameters = blocks.parameters(setting, OFFSET_SWEEP)
    converter = parameters.converter
    for name, value in parameters.describe().items():
        print(f"{name} = {value:.6g}")
    parts = comparator_noise(setting)
    print(f"comparator_window_ns = {parts.window * 1e9:.4g}")
    print(f"comparator_gain = {parts.gain:.4g}")
    print(f"comparator_node_p_ff = {parts.capacitance_p * 1e15:.4g}")
    print(f"comparator_node_n_ff = {parts.capacitance_n * 1e15:.4g}")
    print(f"comparator_thermal_uv = {parts.thermal * 1e6:.4g}")
    print(f"comparator_reset_uv = {parts.reset * 1e6:.4g}")
    noise = parts.total
    print(f"comparator_noise_uv = {noise * 1e6:.4g}")

    draw = setting.seed or "none"
    word = model.calibrate(converter, parameters.step, noise=noise, rng=random.Random(f"calibration {draw}"))
    # a failed calibration keeps the previous word, which is 0 after reset, so the draw converts uncorrected
    # and its missing codes fail the DNL row
    if word is None:
        print("cal_fail = 1")
        word = 0
    print(f"cal_word = {word}")

    # the transfer without correction, for the datasheet's curves
    for name, used in (("transfer_raw.txt", 0), ("transfer.txt", word)):
        codes, levels = ramp_codes(converter, used)
        unreached = min(codes) + levels - 1 - max(codes)
        if unreached:
            continue
        found = linearity.transfer(codes, levels)
        numpy.savetxt(setting.folder / name, numpy.column_stack([numpy.arange(1, levels - 1), found.dnl, found.inl[:-1]]),
                      header="code dnl_lsb inl_lsb", fmt=["%d", "%.5f", "%.5f"])

    # end codes that a ramp wider than full scale never reaches are missing, each with a DNL of -1
    if unreached:
        print(f"missing_output_codes = {unreached}")
        print("dnl_lsb = 1")
    else:
        print(f"missing_output_codes = {len(found.missing)}")
        print(f"inl_lsb = {found.worst_inl:.4g}")
        print(f"dnl_lsb = {found.worst_dnl:.4g}")

    if setting.seed:
        return
    fit = sampler(setting)
    harmonics = {order: fit.relative(order) for order in range(2, HARMONICS + 1)}
    for order, (size, _) in harmonics.items():
        print(f"sampler_h{order}_dbc = {20 * math.log10(max(size, 1e-12)):.4g}")
    print(f"sampler_gain = {fit.amplitude[0] / AMPLITUDE:.6g}")
    print(f"sampler_fit_residual_uv = {fit.residual * 1e6:.4g}")
    capacitance = sampled_capacitance(setting)
    print(f"sampled_capacitance_pf = {capacitance * 1e12:.4g}")
    sampling_noise = math.sqrt(2 * BOLTZMANN * (setting.temp + 273.15) / capacitance)
    print(f"ktc_noise_uv = {sampling_noise * 1e6:.4g}")

    record = sine_codes(converter, word, noise, sampling_noise, harmonics, random.Random("sine"))
    result = linearity.spectrum(record, CYCLES)
    numpy.savetxt(setting.folder / "spectrum.txt", result.power_db, header="power_dbc", fmt="%.3f")
    print(f"sfdr_db = {result.sfdr_db:.4g}")
    print(f"sndr_db = {result.sndr_db:.4g}")


if __name__ == "__main__":
    command(main, "model")
