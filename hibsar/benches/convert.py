"""Whole-circuit conversion against the model: 2 us in power-down, wake-up, 16 DC levels and two across a segment boundary."""

from .. import kit, measure, model, standby
from . import blocks, whole
from .setting import ROOT, Setting, command, progress, require

LSB = 1.6 / 1024
POWER_DOWN_END = 2.003e-6
LEAKAGE_WINDOW = (1.0e-6, 1.9e-6)
CAL_LOAD = (0.3e-6, 0.4e-6)
FRAME = 16 * whole.CLOCK
# the first sampling instant after pd falls: synchroniser, cycle 15 and cycles 0 to 2
FIRST_SAMPLE_BOUNDS = (POWER_DOWN_END + 40e-9, POWER_DOWN_END + 110e-9)
COMMON_MODE_EDGE = 0.025
BOUNDARY_RAW = 1024 + 3 * model.SEGMENT
# the levels nearest full scale, where one top plate starts near ground
FULL_SCALE_LEVELS = (0, 15)
# the residue is read after the last capacitor has settled and before the eleventh decision
RESIDUE_BEFORE_STROBE = 13e-9
GATES = ROOT / "build" / "gates" / "hibsar_ctrl.sp"
PINS = ("vdd", "vref", "vcm")
METERS = {"vdd": "vsupply_meter", "vref": "vref_meter", "vcm": "vcm_meter"}


def differential_input(volts, common_mode=0.4):
    return common_mode + volts / 2, common_mode - volts / 2


def bin_edges(converter, word, volts, common_mode):
    """The input span, at this common mode, over which the model gives the same output code as at volts."""
    def code(value):
        return model.correct(converter.convert(*differential_input(value, common_mode)), word)

    target, edges = code(volts), []
    for direction in (-1, 1):
        inside, outside = volts, volts + direction * 4 * LSB
        if code(outside) == target:
            raise ValueError(f"the model's code {target} is wider than 4 LSB at {volts:.4f} V")
        for _ in range(40):
            middle = (inside + outside) / 2
            inside, outside = (middle, outside) if code(middle) == target else (inside, middle)
        edges.append(inside)
    return edges


def levels(converter, word):
    """(vinp, vinn) of every frame: 16 levels at their code's centre, four of them at the common-mode edges, then two across a boundary."""
    found = []
    for index in range(16):
        volts = -0.75 + 0.1 * index
        common_mode = 0.4 + (COMMON_MODE_EDGE if index in (1, 14) else -COMMON_MODE_EDGE if index in (2, 13) else 0.0)
        low, high = bin_edges(converter, word, volts, common_mode)
        found.append(differential_input((low + high) / 2, common_mode))

    below, above = 0.0, 0.2
    for _ in range(50):
        middle = (below + above) / 2
        below, above = (middle, above) if converter.convert(*differential_input(middle)) < BOUNDARY_RAW else (below, middle)
    found += [differential_input(whole_bin_centre(converter, word, above, direction)) for direction in (-1, 1)]
    return found


def whole_bin_centre(converter, word, threshold, direction):
    """Centre of the nearest output code that lies wholly on one side of a raw threshold.

    The missing codes at a segment boundary leave the next raw threshold one raw code away, so a level put half an
    LSB from the boundary sits on a threshold of the output code. A code that straddles the boundary is skipped.
    """
    volts = threshold + direction * 1e-6
    for _ in range(4):
        low, high = bin_edges(converter, word, volts, 0.4)
        if low >= threshold or high <= threshold:
            return (low + high) / 2
        volts = (low if direction < 0 else high) + direction * 1e-6
    raise ValueError(f"no output code lies wholly beside the boundary at {threshold:.5f} V")


def frames(levels_found):
    """PWL steps that change the input mid-way between sampling instants, whatever the exact wake-up latency."""
    change = (FIRST_SAMPLE_BOUNDS[0] + FIRST_SAMPLE_BOUNDS[1]) / 2 + FRAME / 2
    vinp, vinn = [(0, levels_found[0][0])], [(0, levels_found[0][1])]
    for index, (positive, negative) in enumerate(levels_found[1:]):
        vinp.append((change + FRAME * index, positive))
        vinn.append((change + FRAME * index, negative))
    return vinp, vinn, change


def stimulus(word):
    bits = {f"cal_word_in{bit}": [(0, bool(word >> bit & 1))] for bit in range(4)}
    return bits | {"rst_n": [(0, False), (50e-9, True)], "pd": [(0, True), (POWER_DOWN_END, False)],
                   "cal_load": [(0, False), (CAL_LOAD[0], True), (CAL_LOAD[1], False)], "cal": [(0, False)]}


def supply_power(values):
    """Power into the macro: each pin's mean level times its mean current, over the conversions."""
    missing = [name for pin in PINS for name in (f"{pin}_level", f"{pin}_current") if name not in values]
    if missing:
        raise measure.MeasurementError(f"no {', '.join(missing)} for the power")
    return sum(values[f"{pin}_level"] * values[f"{pin}_current"] for pin in PINS)


def standby_currents(values):
    """{pin: current} in power-down. A pin that takes current back still carries it, so each counts by its size."""
    missing = [f"{pin}_leakage" for pin in PINS if f"{pin}_leakage" not in values]
    if missing:
        raise measure.MeasurementError(f"no {', '.join(missing)} for the power-down current")
    return {pin: abs(values[f"{pin}_leakage"]) for pin in PINS}


def latch_split(lowest, highest, vdd):
    """Smallest |cmp_p - cmp_n| over the power-down window, from the least and greatest cmp_p - cmp_n in it.

    A latch closer to balance than vdd/2 fails: it draws microamperes that silicon's noise would never leave it in.
    """
    if lowest > highest:
        raise measure.MeasurementError(f"the latch split's least value {lowest:.4g} V exceeds its greatest {highest:.4g} V")
    split = lowest if lowest > 0 else -highest if highest < 0 else 0.0
    if split < vdd / 2:
        raise measure.MeasurementError(f"the comparator's output latch was split by only {split:.3g} V in power-down, under vdd/2")
    return split


def wakeup(conversions, power_down_end):
    """Time from the fall of pd to the first strobe whose code lies within 1 LSB of the model.

    conversions holds (strobe time, code error in LSB) of every conversion.
    """
    valid = [strobe for strobe, error in conversions if strobe > power_down_end and error <= 1]
    if not valid:
        raise measure.MeasurementError("no conversion came within 1 LSB of the model after power-down")
    return min(valid) - power_down_end


def main():
    setting = Setting.from_environment()
    vvp = whole.build()
    require(GATES, "gates")
    # the controller's cells are read from the kit after the whole-circuit run
    kit.root()

    progress(f"block runs for the model at {setting.corner}")
    parameters = blocks.parameters(setting)
    converter = parameters.converter
    word = model.calibrate(converter, parameters.step)
    if word is None:
        raise SystemExit("the model finds no calibration word at this corner")
    for name, value in parameters.describe().items():
        print(f"{name} = {value:.6g}")
    print(f"cal_word_model = {word}")

    chosen = levels(converter, word)
    vinp, vinn, first_change = frames(chosen)
    stop = first_change + FRAME * (len(chosen) - 1) + 0.5 * FRAME
    window = (FIRST_SAMPLE_BOUNDS[1] + FRAME, stop - 20e-9)
    during = f"from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n"
    leaking = f"from={LEAKAGE_WINDOW[0] * 1e9:.1f}n to={LEAKAGE_WINDOW[1] * 1e9:.1f}n"
    measures = ["let latch_split = v(cmp_p) - v(cmp_n)"]
    for pin in PINS:
        measures += [f"meas tran {pin}_current avg i({METERS[pin]}) {during}", f"meas tran {pin}_level avg v({pin}) {during}",
                     f"meas tran {pin}_leakage avg i({METERS[pin]}) {leaking}"]
    measures += [f"meas tran latch_split_{kind} {kind} latch_split {leaking}" for kind in ("min", "max")]
    for probe in whole.PROBES:
        node = probe.split(".")[-1]
        for kind in ("min", "max"):
            measures.append(f"meas tran {node}_{kind} {kind} v({probe}) from={POWER_DOWN_END * 1e9 + 40:.1f}n to={stop * 1e9:.1f}n")
    names = [line.split()[2] for line in measures if line.startswith("meas ")]
    measures += ["let top_difference = v(xdut.topp) - v(xdut.topn)", "wrdata top_difference.txt top_difference"]
    deck = whole.deck(setting, setting.link(vvp, "controller.vvp"), stimulus(word), vinp, vinn, stop, measures,
                      whole.USER_OUTPUTS + ["track"])
    progress(f"whole circuit, {stop * 1e6:.2f} us simulated")
    values = measure.printed(setting.run(deck, "whole", minutes=55), names)
    changes = measure.value_changes((setting.folder / "whole.vcd").read_text())
    top = measure.table(setting.folder / "top_difference.txt", ["difference"])

    samples = measure.falling_edges(changes["d_track"])
    strobes = [edge for edge in measure.rising_edges(changes["d_dvalid"]) if edge > POWER_DOWN_END]
    if not strobes or not samples:
        raise measure.MeasurementError("the circuit gave no conversion after power-down")
    if not FIRST_SAMPLE_BOUNDS[0] <= samples[0] <= FIRST_SAMPLE_BOUNDS[1]:
        raise measure.MeasurementError(f"the first sample came at {samples[0] * 1e9:.1f} ns, outside the bench's assumed window")

    # the word register is loaded during power-down and must still hold the word after it
    held = measure.word_at(changes, [f"d_cal_word{bit}" for bit in reversed(range(4))], strobes[-1])
    if held != word:
        raise measure.MeasurementError(f"the calibration register holds {held} after power-down, not the loaded {word}")
    print(f"cal_word = {held}")

    worst, worst_raw, full_scale = 0, 0, 0
    residue_errors, conversions = [], []
    for index, (positive, negative) in enumerate(chosen):
        if index >= len(samples):
            raise measure.MeasurementError(f"only {len(samples)} samples were taken for {len(chosen)} levels")
        later = [strobe for strobe in strobes if strobe > samples[index]]
        if not later or later[0] - samples[index] > FRAME:
            raise measure.MeasurementError(f"no strobe followed the sample at {samples[index] * 1e9:.1f} ns")
        circuit = measure.word_at(changes, ["d_" + name for name in whole.DOUT], later[0] + whole.CLOCK / 2)
        raw = measure.word_at(changes, ["d_" + name for name in whole.RAW], later[0] + whole.CLOCK / 2)
        expected_raw = converter.convert(positive, negative)
        expected = model.correct(expected_raw, word)
        error = abs(circuit - expected)
        print(f"level{index} = {positive - negative:.6f}")
        print(f"code{index} = {circuit}")
        print(f"model{index} = {expected}")
        print(f"raw{index} = {raw}")
        worst = max(worst, error)
        worst_raw = max(worst_raw, abs(raw - expected_raw))
        residue = -measure.value_at(top["time"], top["difference"], later[0] - RESIDUE_BEFORE_STROBE)
        residue_errors.append(residue - converter.residue(positive, negative, raw))
        print(f"residue_error{index}_uv = {residue_errors[-1] * 1e6:.4g}")
        if index in FULL_SCALE_LEVELS:
            full_scale = max(full_scale, error)
        conversions.append((later[0], error))

    for pin, name in (("vdd", "supply"), ("vref", "reference"), ("vcm", "common_mode")):
        print(f"{name}_uw = {values[pin + '_level'] * values[pin + '_current'] * 1e6:.4g}")
    for probe in whole.PROBES:
        node = probe.split(".")[-1]
        print(f"{node}_min_v = {values[node + '_min']:.5g}")
        print(f"{node}_max_v = {values[node + '_max']:.5g}")
    print(f"code_error_lsb = {worst}")
    print(f"raw_error_codes = {worst_raw}")
    print(f"residue_error_uv = {max(map(abs, residue_errors)) * 1e6:.4g}")
    print(f"residue_shift_uv = {sum(residue_errors) / len(residue_errors) * 1e6:.4g}")
    print(f"full_scale_error_lsb = {full_scale}")
    print(f"wakeup_ns = {wakeup(conversions, POWER_DOWN_END) * 1e9:.2f}")
    print(f"power_uw = {supply_power(values) * 1e6:.4g}")

    print(f"pd_latch_split_v = {latch_split(values['latch_split_min'], values['latch_split_max'], setting.vdd):.4g}")

    # the controller stays powered to keep the word: its gate netlist, cell by cell in its power-down state
    progress("the controller's power-down current on its gate netlist")
    controller, groups = standby.leakage(setting.run, setting.header, GATES)
    analog = standby_currents(values)
    print(f"pd_controller_groups = {groups}")
    for pin, current in analog.items():
        print(f"pd_{pin}_ua = {current * 1e6:.5g}")
    print(f"pd_analog_ua = {sum(analog.values()) * 1e6:.5g}")
    print(f"pd_controller_ua = {controller * 1e6:.5g}")
    print(f"pd_current_ua = {(sum(analog.values()) + controller) * 1e6:.5g}")


if __name__ == "__main__":
    command(main, "convert")
