"""Model parameters at one corner from a short transistor run: array weights, pedestals, staircase step, comparator offset."""

import dataclasses

from .. import measure, model
from .setting import HELD_LATCH, Setting, command, progress

RESET_END = 40e-9
FIRST_GROUP = 80e-9
GROUP_SPACING = 30e-9
STAIRCASE_RESET = (420e-9, 460e-9)
PULSES = (500e-9, 700e-9, 900e-9)
PULSE_WIDTH = 12.5e-9
# two samples of opposite inputs, each a frame's track phase: top switches open at +50 ns, tracking ends at +56.25 ns
SAMPLES = (1100e-9, 1200e-9)
SAMPLE_SWING = 0.35
# every group is stepped up to vref and, after a fresh reset, down to ground: the mean of the two cancels the
# first-order voltage dependence of the top plate's junction capacitance
DOWN_RESET = (1300e-9, 1330e-9)
FIRST_DOWN_GROUP = 1340e-9
STOP = 1.68e-6
# the comparator runs in a deck of its own, because its regeneration would set the time step of the whole array
RAMP = (50e-9, 1.05e-6, -2e-3, 2e-3)
RAMP_STOP = 1.1e-6
CLOCK = 12.5e-9
GROUP_NODES = ("m0", "m1", "m2", "m3", "m4", "m5", "s", "l0", "l1", "l2", "l3")


def group_time(group, first=FIRST_GROUP):
    return first + GROUP_SPACING * group


def logic(name, node, edges):
    """A logic source at vdd with 50 ps edges. edges holds (time, level) pairs, and (0, 1) starts it high."""
    points = ["0 {vdd}" if edges and edges[0] == (0, 1) else "0 0"]
    for time, level in edges:
        if time == 0:
            continue
        before, after = ("0", "{vdd}") if level else ("{vdd}", "0")
        points += [f"{time * 1e9:.4f}n {before}", f"{time * 1e9 + 0.05:.4f}n {after}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def top_level():
    """The top level with every controller line on a node of the same name, and its comparator's output latch set.

    The benches that use it hold cmp_clk low, so the latch never resolves of itself.
    """
    ports = ["vinp", "vinn", "vref", "vcm", "vdd", "0", "pre", "track", "top_rst", "cmp_clk", "sleep", "tsg_en", "tsg_pulse"]
    for side in "pn":
        for kind in ("up", "down_bar", "hold_bar"):
            ports += [f"{kind}_{side}{group}" for group in range(model.GROUPS)]
    ports += ["cmp_p", "cmp_n"]
    return "\n".join(["xdut " + " ".join(ports) + " hibsar", HELD_LATCH])


def deck(setting):
    lines = [setting.preamble("hibsar model parameters"), setting.supplies()]
    lines += [top_level(), "", "* inputs through the source impedance: mid-scale, then opposite levels for the two samples"]
    first, second = SAMPLES
    for name, sign in (("vinp", 1), ("vinn", -1)):
        swing = sign * SAMPLE_SWING
        lines += [f"{name}_source {name}_board 0 pwl(0 {{vcm}} {first * 1e9 - 100}n {{vcm}} {first * 1e9 - 99}n {{vcm{swing:+}}}"
                  f" {first * 1e9 + 60}n {{vcm{swing:+}}} {first * 1e9 + 61}n {{vcm{-swing:+}}})",
                  f"r{name} {name}_board {name} 1k"]
    lines += ["", "* controller levels", "v_cmp_clk cmp_clk 0 0", "v_sleep sleep 0 0"]
    lines.append(logic("v_pre", "pre", [edge for start in SAMPLES for edge in ((start, 1), (start + 6.25e-9, 0))]))
    lines.append(logic("v_track", "track", [edge for start in SAMPLES for edge in ((start + 6.25e-9, 1), (start + 56.25e-9, 0))]))
    lines.append(logic("v_top_rst", "top_rst", [(0, 1), (RESET_END, 0), (STAIRCASE_RESET[0], 1), (STAIRCASE_RESET[1], 0)]
                       + [edge for start in SAMPLES for edge in ((start, 1), (start + 50e-9, 0))] + [(DOWN_RESET[0], 1), (DOWN_RESET[1], 0)]))
    lines.append(logic("v_tsg_en", "tsg_en", [(0, 1), (SAMPLES[0] - 50e-9, 0)]))
    lines.append(logic("v_tsg_pulse", "tsg_pulse", [edge for start in PULSES for edge in ((start, 1), (start + PULSE_WIDTH, 0))]))
    for side in "pn":
        for group in range(model.GROUPS):
            start, down = group_time(group), group_time(group, FIRST_DOWN_GROUP)
            lines.append(logic(f"v_up_{side}{group}", f"up_{side}{group}", [(start, 1), (start + GROUP_SPACING / 2, 0)]))
            lines.append(logic(f"v_down_bar_{side}{group}", f"down_bar_{side}{group}", [(0, 1), (down, 0), (down + GROUP_SPACING / 2, 1)]))
            released = [edge for sample in SAMPLES for edge in ((sample, 1), (sample + 56.25e-9, 0))] if group in model.SAMPLED else []
            lines.append(logic(f"v_hold_bar_{side}{group}", f"hold_bar_{side}{group}", [(start, 1), (start + GROUP_SPACING / 2, 0)]
                               + released + [(down, 1), (down + GROUP_SPACING / 2, 0)]))
    lines += ["ccmp_p cmp_p 0 5f", "ccmp_n cmp_n 0 5f", ""]
    lines += [".control", "set num_threads=1", "save v(xdut.topp) v(xdut.topn) v(vcm) v(vref) v(vinp) v(vinn) "
              + " ".join(f"v(xdut.bot_{side}_{node})" for side in "pn" for node in GROUP_NODES),
              f"tran 1n {STOP * 1e9:.0f}n"]
    probes = {"pedestal_p": ("v(xdut.topp)", RESET_END + 30e-9), "pedestal_n": ("v(xdut.topn)", RESET_END + 30e-9),
              "pedestal_vcm": ("v(vcm)", RESET_END + 30e-9)}
    for group in range(model.GROUPS):
        for direction, first in (("up", FIRST_GROUP), ("down", FIRST_DOWN_GROUP)):
            before, after = group_time(group, first) - 1e-9, group_time(group, first) + GROUP_SPACING / 2 - 1e-9
            for side in "pn":
                probes[f"top_{side}{group}_{direction}_before"] = (f"v(xdut.top{side})", before)
                probes[f"top_{side}{group}_{direction}_after"] = (f"v(xdut.top{side})", after)
                probes[f"plate_{side}{group}_{direction}_before"] = (f"v(xdut.bot_{side}_{GROUP_NODES[group]})", before)
                probes[f"plate_{side}{group}_{direction}_after"] = (f"v(xdut.bot_{side}_{GROUP_NODES[group]})", after)
    for index, sample in enumerate(SAMPLES):
        for side in "pn":
            probes[f"sample{index}_{side}"] = (f"v(xdut.top{side})", sample + 90e-9)
            probes[f"input{index}_{side}"] = (f"v(vin{side})", sample + 49e-9)
    probes["stair_before"] = ("v(xdut.topp)", PULSES[0] - 10e-9)
    probes["stair_after"] = ("v(xdut.topp)", PULSES[-1] + 190e-9)
    for name, (expression, time) in probes.items():
        lines.append(f"meas tran {name} find {expression} at={time * 1e9:.3f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(probes)


def comparator_deck(setting, sweep=RAMP):
    """The comparator alone, clocked at 80 MHz, with a slow differential ramp about vcm from 2.5 pF through 1 kOhm."""
    start, stop, low, high = sweep
    lines = [setting.preamble("hibsar comparator trip point"), setting.supplies(),
             "vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)", "rclock clock_source clock 50",
             f"vramp_p ramp_p 0 pwl(0 {{vcm{low / 2:+}}} {start * 1e9}n {{vcm{low / 2:+}}} {stop * 1e9}n {{vcm{high / 2:+}}})",
             f"vramp_n ramp_n 0 pwl(0 {{vcm{-low / 2:+}}} {start * 1e9}n {{vcm{-low / 2:+}}} {stop * 1e9}n {{vcm{-high / 2:+}}})",
             "rramp_p ramp_p inp 1k", "rramp_n ramp_n inn 1k",
             "xplate_p inp 0 cap_cmim w=40u l=40u", "xplate_n inn 0 cap_cmim w=40u l=40u",
             "xalone inp inn clock outp outn vdd 0 comparator",
             "xload_p outp 0 cparasitic c=5f", "xload_n outn 0 cparasitic c=5f",
             # a step of at most 0.5 ns: one mismatch draw at the slow corner stopped on a time step too small at a clock edge
             ".control", "set num_threads=1", "save v(outp)", f"tran 1n {RAMP_STOP * 1e9:.0f}n 0 0.5n",
             f"meas tran first_rise when v(outp)={setting.vdd / 2:.4f} rise=1 td=60n", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Parameters:
    converter: model.Converter
    step: float
    sampled_gain: dict = dataclasses.field(default_factory=dict)

    def describe(self):
        positive, negative = self.converter.positive, self.converter.negative
        return {"gain_p": positive.gain, "gain_n": negative.gain, **{f"sampled_gain_{side}": gain for side, gain in self.sampled_gain.items()},
                "ratio_p": positive.ratio, "ratio_n": negative.ratio,
                "pedestal_p_mv": positive.pedestal * 1e3, "pedestal_n_mv": negative.pedestal * 1e3,
                "offset_mv": self.converter.offset * 1e3, "step_uv": self.step * 1e6}


def ramp(time, sweep=RAMP):
    start, stop, low, high = sweep
    return low + (high - low) * min(max((time - start) / (stop - start), 0.0), 1.0)


def parameters(setting, sweep=RAMP):
    """Run the parameter deck at the setting's corner and return the model built from it.

    sweep is the comparator's ramp. Its span must hold the offset, and its slope sets the resolution.
    """
    text, names = deck(setting)
    progress("array, sampler and staircase run")
    values = measure.printed(setting.run(text, "blocks"), names)
    progress("comparator trip point")
    values |= measure.printed(setting.run(comparator_deck(setting, sweep), "comparator"), ["first_rise"])
    sides, large_signal = {}, {}
    for side in "pn":
        weights = []
        for group in range(model.GROUPS):
            ratios = []
            for direction in ("up", "down"):
                plate = values[f"plate_{side}{group}_{direction}_after"] - values[f"plate_{side}{group}_{direction}_before"]
                if abs(plate) < 0.3:
                    raise measure.MeasurementError(f"the plate of group {group} on side {side} moved only {plate:.3f} V {direction}")
                ratios.append((values[f"top_{side}{group}_{direction}_after"] - values[f"top_{side}{group}_{direction}_before"]) / plate)
            weights.append(sum(ratios) / 2)

        # A conversion ends with the top plate back near vcm, so the sampled charge acts through the weights
        # at vcm. The gain is their sum, and the two samples give only the pedestal and a check of the gain.
        sampled = model.Side(tuple(weights))
        top, other = values[f"sample0_{side}"], values[f"sample1_{side}"]
        level, other_level = values[f"input0_{side}"], values[f"input1_{side}"]
        pedestal = (top + other) / 2 - setting.vcm - sampled.gain * (setting.vcm - (level + other_level) / 2)
        sides[side] = model.Side(tuple(weights), pedestal)
        large_signal[side] = -(top - other) / (level - other_level)
    edges = [5e-9 + CLOCK * cycle for cycle in range(int(RAMP_STOP / CLOCK))]
    offset = measure.trip_point(edges, lambda time: ramp(time, sweep), values["first_rise"])
    step = (values["stair_after"] - values["stair_before"]) / len(PULSES)
    converter = model.Converter(sides["p"], sides["n"], offset, setting.vref, setting.vcm)
    return Parameters(converter, step, large_signal)


def main():
    setting = Setting.from_environment()
    found = parameters(setting)
    for name, value in found.describe().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main, "blocks")
