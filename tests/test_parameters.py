import pytest

from hibsar import model
from hibsar.benches import blocks
from hibsar.benches.setting import Setting
from hibsar.measure import MeasurementError

VCM, VREF = 0.4, 0.8
# MSB and sampling unit weights per unit, and LSB weights per unit, of each side
UNIT = {"p": (0.01, 0.0008), "n": (0.0098, 0.0007)}
# up and down steps differ by 2 % either way, and their mean is the weight
SPREAD = {"p": 0.02, "n": -0.02}
# (input, top plate) of the two samples
SAMPLES = {"p": ((0.76, 0.1666), (0.06, 0.6216)), "n": ((0.04, 0.627792), (0.74, 0.188752))}


def weight(side, group):
    msb, lsb = UNIT[side]
    return model.UNITS[group] * (lsb if group in model.LSB else msb)


def printed_run(**changed):
    """ngspice's printed lines for a made-up run, with some names changed or left out (None)."""
    values = {"pedestal_p": VCM, "pedestal_n": VCM, "pedestal_vcm": VCM, "stair_before": 0.4, "stair_after": 0.40084}
    for side in "pn":
        for group in range(model.GROUPS):
            for direction, plate, sign in (("up", (0.0, VREF), 1 + SPREAD[side]), ("down", (VREF, 0.0), 1 - SPREAD[side])):
                step = weight(side, group) * sign * (plate[1] - plate[0])
                values |= {f"plate_{side}{group}_{direction}_before": plate[0], f"plate_{side}{group}_{direction}_after": plate[1],
                           f"top_{side}{group}_{direction}_before": VCM, f"top_{side}{group}_{direction}_after": VCM + step}
        for index, (level, top) in enumerate(SAMPLES[side]):
            values |= {f"input{index}_{side}": level, f"sample{index}_{side}": top}
    values |= changed
    return "\n".join(f"{name} = {value}" if isinstance(value, str) else f"{name}                =  {value:.9e}"
                     for name, value in values.items() if value is not None)


class FakeSetting(Setting):
    def __init__(self, folder, first_rise=656e-9, **changed):
        super().__init__("tt", 1.2, VREF, VCM, 27.0, folder, folder / "header.sp", folder / "netlist.sp")
        self.first_rise, self.changed = first_rise, changed

    def run(self, deck, name, minutes=30):
        if name == "comparator":
            return f"first_rise          =  {self.first_rise:.9e}\n"
        return printed_run(**self.changed)


def test_parameters_of_a_known_run(tmp_path):
    found = blocks.parameters(FakeSetting(tmp_path))
    assert found.converter.positive.weights == pytest.approx([weight("p", group) for group in range(model.GROUPS)])
    assert found.converter.negative.weights == pytest.approx([weight("n", group) for group in range(model.GROUPS)])
    figures = found.describe()
    # gain: 64 units of the MSB unit; ratio: MSB unit over LSB unit
    assert figures["gain_p"] == pytest.approx(0.64)
    assert figures["gain_n"] == pytest.approx(0.6272)
    assert figures["ratio_p"] == pytest.approx(12.5)
    assert figures["ratio_n"] == pytest.approx(14.0)
    # (0.1666 + 0.6216) / 2 - 0.4 - 0.64 * (0.4 - 0.41) = +0.5 mV; the N samples were made with +2 mV
    assert figures["pedestal_p_mv"] == pytest.approx(0.5)
    assert figures["pedestal_n_mv"] == pytest.approx(2.0)
    # -(0.1666 - 0.6216) / (0.76 - 0.06)
    assert figures["sampled_gain_p"] == pytest.approx(0.65)
    assert figures["sampled_gain_n"] == pytest.approx(0.6272)
    # the last clock edge before 656 ns is at 655 ns, 605 ns into a ramp of 4 uV/ns from -2 mV
    assert figures["offset_mv"] == pytest.approx(0.42)
    assert figures["step_uv"] == pytest.approx(280.0)


def test_offset_below_the_ramp_centre_is_negative(tmp_path):
    # edge at 405 ns: -2 mV + 355 ns * 4 uV/ns
    assert blocks.parameters(FakeSetting(tmp_path, first_rise=406e-9)).converter.offset == pytest.approx(-0.58e-3)


def test_a_falling_staircase_gives_a_negative_step(tmp_path):
    assert blocks.parameters(FakeSetting(tmp_path, stair_after=0.39916)).step == pytest.approx(-280e-6)


@pytest.mark.parametrize("name", ["plate_p3_up_after", "plate_n9_down_after"])
def test_a_plate_that_does_not_move_fails(tmp_path, name):
    level = 0.0 if "up" in name else VREF
    with pytest.raises(MeasurementError, match="moved only"):
        blocks.parameters(FakeSetting(tmp_path, **{name: level}))


@pytest.mark.parametrize("changed", [{"top_n4_down_after": None}, {"sample1_p": None}, {"stair_after": "0.4x1"},
                                     {"input0_n": "failed"}])
def test_a_missing_or_garbled_line_fails(tmp_path, changed):
    with pytest.raises(MeasurementError):
        blocks.parameters(FakeSetting(tmp_path, **changed))


def test_a_missing_comparator_trip_fails(tmp_path):
    setting = FakeSetting(tmp_path)
    setting.run = lambda deck, name, minutes=30: "first_rise failed\n" if name == "comparator" else printed_run()
    with pytest.raises(MeasurementError):
        blocks.parameters(setting)
