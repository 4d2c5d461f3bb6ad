"""Whole-circuit conversion against the model: 2 us in power-down, wake-up, 16 DC levels and two across a segment boundary."""

from .. import measure, model, standby
from . import blocks, whole
from .setting import ROOT, Setting, command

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


def main():
    setting = Setting.from_environment()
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
    measures = [f"meas tran supply_current avg i(vsupply_meter) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
                f"meas tran reference_current avg i(vref_meter) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
                f"meas tran common_mode_current avg i(vcm_meter) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
                f"meas tran leakage_current avg i(vsupply_meter) from={LEAKAGE_WINDOW[0] * 1e9:.1f}n to={LEAKAGE_WINDOW[1] * 1e9:.1f}n",
                f"meas tran vdd_level avg v(vdd) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
                f"meas tran vref_level avg v(vref) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
                f"meas tran vcm_level avg v(vcm) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n"]
    for probe in whole.PROBES:
        node = probe.split(".")[-1]
        for kind in ("min", "max"):
            measures.append(f"meas tran {node}_{kind} {kind} v({probe}) from={POWER_DOWN_END * 1e9 + 40:.1f}n to={stop * 1e9:.1f}n")
    names = [line.split()[2] for line in measures]
    measures += ["let top_difference = v(xdut.topp) - v(xdut.topn)", "wrdata top_difference.txt top_difference"]
    deck = whole.deck(setting, setting.link(whole.build(), "controller.vvp"), stimulus(word), vinp, vinn, stop, measures,
                      whole.USER_OUTPUTS + ["track"])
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

    worst, worst_raw, full_scale, first_valid = 0, 0, 0, None
    residue_errors = []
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
        if first_valid is None and error <= 1:
            first_valid = later[0]

    supply, reference, common = values["supply_current"], values["reference_current"], values["common_mode_current"]
    power = values["vdd_level"] * supply + values["vref_level"] * reference + values["vcm_level"] * common
    print(f"supply_uw = {values['vdd_level'] * supply * 1e6:.4g}")
    print(f"reference_uw = {values['vref_level'] * reference * 1e6:.4g}")
    print(f"common_mode_uw = {values['vcm_level'] * common * 1e6:.4g}")
    for probe in whole.PROBES:
        node = probe.split(".")[-1]
        print(f"{node}_min_v = {values[node + '_min']:.5g}")
        print(f"{node}_max_v = {values[node + '_max']:.5g}")
    print(f"code_error_lsb = {worst}")
    print(f"raw_error_codes = {worst_raw}")
    print(f"residue_error_uv = {max(map(abs, residue_errors)) * 1e6:.4g}")
    print(f"residue_shift_uv = {sum(residue_errors) / len(residue_errors) * 1e6:.4g}")
    print(f"full_scale_error_lsb = {full_scale}")
    if first_valid is None:
        raise measure.MeasurementError("no conversion came within 1 LSB of the model")
    print(f"wakeup_ns = {(first_valid - POWER_DOWN_END) * 1e9:.2f}")
    print(f"power_uw = {power * 1e6:.4g}")

    # the controller stays powered to keep the word: its gate netlist, cell by cell in its power-down state
    if not GATES.is_file():
        raise FileNotFoundError(f"{GATES} is missing: run 'make gates' first")
    controller, groups = standby.leakage(setting.run, setting.header, GATES)
    print(f"pd_controller_groups = {groups}")
    print(f"pd_analog_ua = {values['leakage_current'] * 1e6:.5g}")
    print(f"pd_controller_ua = {controller * 1e6:.5g}")
    print(f"pd_current_ua = {(values['leakage_current'] + controller) * 1e6:.5g}")


if __name__ == "__main__":
    command(main, "convert")
