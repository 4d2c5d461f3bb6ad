"""Missing codes at the mid-scale boundary: a 32-step transistor staircase against the model's prediction."""

import sys

from .. import measure, model
from . import blocks, whole
from .setting import Setting, command, progress

STEPS = 32
PRESET_P = (0,)
PRESET_N = ()
POWER_DOWN_END = 100e-9
CAL_START = 130e-9
FRAME = 16 * whole.CLOCK
# frames after the model's crossing that the circuit is given before the run ends
SPARE_STEPS = 4
# from the strobe that starts a frame to the middle of its cycle 3
STEP_LEVEL_DELAY = 4.5 * whole.CLOCK


def calibration_strobes(changes):
    """dvalid edges from the end of the first preset frame on: the edge that starts step frame k strobes D[k - 1]."""
    busy = measure.rising_edges(changes["d_cal_busy"])
    if not busy:
        raise measure.MeasurementError("calibration never started")
    # a preset frame opens the top switches without tracking, where a normal frame stops tracking half a cycle later
    tracking_ends = measure.falling_edges(changes["d_track"])
    presets = [edge for edge in measure.falling_edges(changes["d_top_rst"]) if edge > busy[0]
               and not any(edge < end < edge + whole.CLOCK for end in tracking_ends)]
    if not presets:
        raise measure.MeasurementError("no preset frame followed the start of calibration")
    return [edge for edge in measure.rising_edges(changes["d_dvalid"]) if edge > presets[0]]


def calibration_codes(changes):
    """Raw codes of the first calibration repeat, D[0] first, from the controller's dumped outputs."""
    return [measure.word_at(changes, ["d_" + name for name in whole.RAW], strobe + whole.CLOCK / 2)
            for strobe in calibration_strobes(changes)]


def mean_step(strobes, times, difference, frames):
    """Mean rise of topp - topn from one step frame to the next, over step frames 1 to frames.

    Each level is read in cycle 3, after the pulse and before the first comparison.
    """
    if frames < 2 or len(strobes) < frames:
        raise measure.MeasurementError(f"{frames} step frames asked for, {len(strobes)} strobes dumped")
    levels = [measure.value_at(times, difference, strobe + STEP_LEVEL_DELAY) for strobe in strobes[:frames]]
    return (levels[-1] - levels[0]) / (frames - 1)


def main():
    setting = Setting.from_environment()
    vvp = whole.build("hibsar_cosim_near")
    progress(f"block runs for the model at {setting.corner}")
    parameters = blocks.parameters(setting)
    for name, value in parameters.describe().items():
        print(f"{name} = {value:.6g}")
    predicted = parameters.converter.staircase(parameters.step, STEPS, PRESET_P, PRESET_N)
    nmc_model = model.missing_codes(predicted)
    if nmc_model is None:
        raise measure.MeasurementError(f"the model's staircase does not cross mid-scale in {STEPS} steps: {predicted}")

    # the steps after a crossing do not change its count, so the run ends a few frames after the model's crossing
    crossing = next(index for index, (before, after) in enumerate(zip(predicted, predicted[1:]), 1) if before >= model.MID_SCALE > after)
    steps = min(STEPS, crossing + SPARE_STEPS)
    stop = CAL_START + FRAME * (steps + 4)
    stimulus = {"rst_n": [(0, False), (50e-9, True)], "pd": [(0, True), (POWER_DOWN_END, False)],
                "cal": [(0, False), (CAL_START, True)], "cal_load": [(0, False)]}
    held = [(0, setting.vcm)]
    written = ["let top_difference = v(xdut.topp) - v(xdut.topn)", "wrdata top_difference.txt top_difference"]
    deck = whole.deck(setting, setting.link(vvp, "controller.vvp"), stimulus, held, held, stop, written,
                      whole.USER_OUTPUTS + ["top_rst", "track"])
    progress(f"whole circuit, {stop * 1e6:.2f} us simulated")
    setting.run(deck, "whole", minutes=55)
    changes = measure.value_changes((setting.folder / "whole.vcd").read_text())

    codes = calibration_codes(changes)[:steps + 1]
    nmc = model.missing_codes(codes)
    print("circuit codes: " + " ".join(map(str, codes)), file=sys.stderr)
    print("model codes: " + " ".join(map(str, predicted)), file=sys.stderr)
    if nmc is None:
        raise measure.MeasurementError(f"the circuit's staircase does not cross mid-scale in {len(codes) - 1} steps,"
                                       f" {SPARE_STEPS} more than the model needs")
    print(f"nmc_model = {nmc_model}")
    print(f"nmc = {nmc}")
    print(f"nmc_error = {abs(nmc - nmc_model)}")

    # the step frames before the crossing; the frame after it presets the next repeat
    top = measure.table(setting.folder / "top_difference.txt", ["difference"])
    crossing_found = next(index for index, (before, after) in enumerate(zip(codes, codes[1:]), 1) if before >= model.MID_SCALE > after)
    step = mean_step(calibration_strobes(changes), top["time"], top["difference"], crossing_found)
    print(f"circuit_step_uv = {step * 1e6:.4g}")
    print(f"step_difference_pct = {100 * (step / parameters.step - 1):.3g}")


if __name__ == "__main__":
    command(main, "staircase")
