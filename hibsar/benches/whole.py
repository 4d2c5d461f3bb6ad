"""The whole circuit in ngspice: every analog block as transistors, the controller in d_cosim under Icarus."""

from .. import drive, model
from .setting import HELD_LATCH, ROOT, require

CLOCK = 12.5e-9
FIRST_EDGE = 1e-9
EDGE = 100e-12
BRIDGE_EDGE = f"{drive.EDGE * 1e12:.0f}p"
# Every method of ngspice's operating point fails on the whole circuit once vdd hangs on its bond wire, the transient
# one included, so vdd is held at the supply while the operating point is found. It moves by microvolts when let go.
HELD_SUPPLY = ".ic v(vdd)={vdd}"

# the controller's vectors in d_cosim order: each port of hibsar_cosim in turn, most significant bit first
INPUTS = ["clk", "rst_n", "pd", "cal", "cal_word_in3", "cal_word_in2", "cal_word_in1", "cal_word_in0", "cal_load", "cmp_p", "cmp_n"]
ANALOG_OUTPUTS = ["pre", "track", "top_rst", "cmp_clk", "sleep", "tsg_en", "tsg_pulse"] + [
    f"{kind}_{side}{group}" for kind in ("up", "down_bar", "hold_bar") for side in "pn" for group in reversed(range(model.GROUPS))]
USER_OUTPUTS = [f"dout{bit}" for bit in reversed(range(10))] + ["dvalid"] + [f"raw{bit}" for bit in reversed(range(11))] + [
    f"cal_word{bit}" for bit in reversed(range(4))] + ["cal_busy", "cal_fail"]
OUTPUTS = ANALOG_OUTPUTS + USER_OUTPUTS
DOUT = [f"dout{bit}" for bit in reversed(range(10))]
RAW = [f"raw{bit}" for bit in reversed(range(11))]
PROBES = ["xdut.topp", "xdut.topn", "xdut.midp", "xdut.midn"]


def rising_edges(start, stop):
    """Rising clock edges of the bench's clock between two times."""
    first = max(0, int((start - FIRST_EDGE) // CLOCK) + 1)
    return [FIRST_EDGE + CLOCK * cycle for cycle in range(first, int((stop - FIRST_EDGE) // CLOCK) + 1)]


def steps(name, node, changes, high="{vdd}", low="0", edge=EDGE):
    """A PWL source: changes holds (time, level) with level True, False or a number of volts."""
    def volts(level):
        return high if level is True else low if level is False else f"{level:.6g}"

    points = [f"0 {volts(changes[0][1])}"]
    for (time, level), (_, before) in zip(changes[1:], changes):
        points += [f"{time * 1e9:.4f}n {volts(before)}", f"{(time + edge) * 1e9:.4f}n {volts(level)}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def controller(vvp, corner, table=drive.TABLE):
    """The controller in d_cosim, its input bridges at vdd / 2, and its output bridges at vdd with 50 ps edges, each
    driving its line through the output resistance of the line's cell at the corner into the route's capacitance."""
    analog_inputs = {"cmp_n": "cmp_n", "cmp_p": "cmp_p"}
    lines = ["* controller",
             f"abridge_in [{' '.join(analog_inputs.get(name, name + '_pin') for name in INPUTS)}]"
             f" [{' '.join('d_' + name for name in INPUTS)}] input_bridge",
             ".model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
             f"acontroller [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] controller",
             f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=200p',
             f"abridge_out [{' '.join('d_' + name for name in ANALOG_OUTPUTS)}] [{' '.join(name + '_cell' for name in ANALOG_OUTPUTS)}] output_bridge",
             f".model output_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}", "",
             f"* controller lines, {table.name}"]
    rows = drive.table(table)
    for name in ANALOG_OUTPUTS:
        resistance, capacitance = drive.line_drive(rows[name], corner)
        lines += [f"r{name}_drive {name}_cell {name} {resistance:.1f}", f"x{name}_route {name} 0 cparasitic c={capacitance * 1e15:.4f}f"]
    return lines + [""]


def pins(stimulus, stop):
    """The controller's logic pins driven through 50 Ohm with 100 ps edges, each with its pad load."""
    lines = ["* logic pins"]
    cycles = int(stop / CLOCK) + 2
    lines.append(f"vclk_source clk_board 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p"
                 f" {(CLOCK / 2 - EDGE) * 1e9:.4f}n {CLOCK * 1e9}n {cycles})")
    lines += ["rclk clk_board clk_pin 50", "xpad_clk clk_pin 0 cparasitic c=20f"]
    for name in INPUTS:
        if name in ("clk", "cmp_p", "cmp_n"):
            continue
        lines.append(steps(f"v{name}_source", f"{name}_board", stimulus.get(name, [(0, False)])))
        lines += [f"r{name} {name}_board {name}_pin 50", f"xpad_{name} {name}_pin 0 cparasitic c=20f"]
    lines += ["xload_cmp_p cmp_p 0 cparasitic c=5f", "xload_cmp_n cmp_n 0 cparasitic c=5f", ""]
    return lines


def inputs(vinp, vinn):
    """vinp and vinn from PWL sources through 1 kOhm, with the pins' pad load."""
    return [steps("vinp_source", "vinp_board", vinp, edge=1e-9), "rinp vinp_board vinp 1k", "xpad_vinp vinp 0 cparasitic c=50f",
            steps("vinn_source", "vinn_board", vinn, edge=1e-9), "rinn vinn_board vinn 1k", "xpad_vinn vinn 0 cparasitic c=50f", ""]


def top():
    """The macro, with its ports in the order of circuits/hibsar.sp."""
    controls = ["pre", "track", "top_rst", "cmp_clk", "sleep", "tsg_en", "tsg_pulse"] + [
        f"{kind}_{side}{group}" for side in "pn" for kind in ("up", "down_bar", "hold_bar") for group in range(model.GROUPS)]
    ports = ["vinp", "vinn", "vref", "vcm", "vdd", "0"] + controls + ["cmp_p", "cmp_n"]
    return ["xdut " + " ".join(ports) + " hibsar", ""]


def deck(setting, vvp, stimulus, vinp, vinn, stop, measures=(), dumped=USER_OUTPUTS):
    """A whole-circuit deck. It writes the listed digital outputs to whole.vcd and prints the measures."""
    # reltol 1e-3 halves the run time of the whole circuit; a three-frame run gave the same codes as with 1e-4
    lines = [setting.preamble("hibsar whole circuit"), ".options reltol=1e-3", setting.supplies(), HELD_SUPPLY, *top(), HELD_LATCH, "",
             *inputs(vinp, vinn), *pins(stimulus, stop), *controller(vvp, setting.corner)]
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v({probe})" for probe in PROBES) + " v(cmp_p) v(cmp_n) v(vdd) v(vref) v(vcm) i(vsupply_meter) i(vref_meter) i(vcm_meter)",
              f"tran 1n {stop * 1e9:.1f}n", *measures,
              "eprvcd " + " ".join("d_" + name for name in dumped) + " > whole.vcd", ".endc", ".end", ""]
    return "\n".join(lines)


def build(name="hibsar_cosim"):
    return require(ROOT / "build" / "rtl" / f"{name}.vvp", "rtl")
