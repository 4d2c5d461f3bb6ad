"""The controller's power in conversion from a transistor transient of its routed netlist, against OpenSTA's figure for the same frames."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import gates, kit, power
from .standby import CELLS
from .benches.setting import FAILURES, ROOT, SimulationError
from .measure import NUMBER, MeasurementError, printed

LOG = ROOT / "benches" / "power_stimulus_log.sv"
CORNER = "tt"
VDD = 1.2
TEMPERATURE = 25
EDGE = 100e-12
STEP = 100e-12
LONGEST_STEP = 1e-9
# ngspice found no operating point of the whole netlist in 14 minutes, so the run starts with every node at 0 V
# and the supply rises before the bench's reset at 2 ns
RAMP = 1e-9
# The supply's charge is integrated by the simulator on this capacitor. Over two cycles in reset, meas avg of the
# current at gear's time points read 4.3 % above it, and a trapezoidal run agreed with it within 0.02 %.
INTEGRATOR = 1e-12
FRAME = power.FRAME_NS * 1e-9
SAMPLE = 3e-9
SETTLE = 1
FRAMES = 2
MINUTES = 600

INPUTS = ("clk", "rst_n", "pd", "cal", "cal_load", "cal_word_in", "cmp_p", "cmp_n")
WIDTHS = {"cal_word_in": 4}
CODES = {"raw": 11, "dout": 10}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


# parasitics and loads

def spef_capacitances(text):
    """{net: total capacitance in F} of every *D_NET of a SPEF. Each total must equal the sum of its *CAP entries."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text)
    if not unit or unit[2].upper() not in UNITS or not re.fullmatch(NUMBER, unit[1]):
        raise MeasurementError("the SPEF has no *C_UNIT line that can be read")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0])) \
        if "*NAME_MAP" in text else {}

    found, net, total, caps, section = {}, None, 0.0, 0.0, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        if words[0] == "*D_NET":
            if net is not None:
                raise MeasurementError(f"line {number}: *D_NET {net} has no *END")
            if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                raise MeasurementError(f"line {number}: cannot read {line.strip()!r}")
            net = names.get(words[1], words[1])
            if words[1].startswith("*") and words[1] not in names:
                raise MeasurementError(f"line {number}: {words[1]} is not in the name map")
            if net in found:
                raise MeasurementError(f"line {number}: net {net} has two *D_NET")
            total, caps, section = float(words[2]), 0.0, None
        elif net is None:
            continue
        elif words[0] == "*END":
            if total < 0 or abs(caps - total) > 1e-3 * total + 1e-9:
                raise MeasurementError(f"net {net}: total {total:g} against {caps:g} in its *CAP entries")
            found[net], net = total * scale, None
        elif words[0].startswith("*"):
            section = words[0]
        elif section == "*CAP":
            if len(words) not in (3, 4) or not re.fullmatch(NUMBER, words[-1]):
                raise MeasurementError(f"line {number}: cannot read the capacitance {line.strip()!r}")
            caps += float(words[-1])
    if net is not None:
        raise MeasurementError(f"*D_NET {net} has no *END")
    if not found:
        raise MeasurementError("the SPEF holds no *D_NET")
    return found


def spef_bit(name):
    """(name, index) of a SPEF net as the Verilog netlist names it: a bus bit keeps its index, an escaped name is whole."""
    bus = re.fullmatch(r"((?:\\.|[^\\\[])+)\[(\d+)\]", name)
    if bus:
        return re.sub(r"\\(.)", r"\1", bus[1]), int(bus[2])
    return re.sub(r"\\(.)", r"\1", name), None


def port_loads(text):
    """{port bit: load in F} from the set_load lines of the routed design's constraints, which are in pF."""
    if re.search(r"(?m)^\s*set_units\b", text):
        raise MeasurementError("the constraints set their own units")
    loads = {}
    for line in text.splitlines():
        if not re.match(r"\s*set_load\b", line):
            continue
        row = re.fullmatch(rf"\s*set_load\s+(?:-pin_load\s+)?({NUMBER})\s+\[get_ports\s+\{{?([\w\[\]]+)\}}?\]\s*", line)
        if not row:
            raise MeasurementError(f"cannot read the load {line.strip()!r}")
        bit = spef_bit(row[2])
        if bit in loads:
            raise MeasurementError(f"port {row[2]} has two loads")
        loads[bit] = float(row[1]) * 1e-12
    return loads


# stimulus

def stimulus(text):
    """{input node: [(time in s, level)]} from the log that benches/power_stimulus_log.sv writes.

    A time step may be logged more than once, and its last line holds its levels.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["time_ps", *INPUTS]:
        raise MeasurementError("the stimulus log has no header of the controller's inputs")
    steps = {}
    for words in lines[1:]:
        if len(words) != len(INPUTS) + 1 or not words[0].isdigit():
            raise MeasurementError(f"cannot read the stimulus line {' '.join(words)!r}")
        levels = {}
        for name, value in zip(INPUTS, words[1:]):
            width = WIDTHS.get(name, 1)
            if len(value) != width or set(value) - {"0", "1"}:
                raise MeasurementError(f"{name} is {value} at {words[0]} ps, not {width} bits of 0 and 1")
            for position, digit in enumerate(value):
                levels[name if width == 1 else f"{name}{width - 1 - position}"] = int(digit)
        stamp = int(words[0])
        if steps and stamp < max(steps):
            raise MeasurementError(f"the stimulus log goes back in time at {stamp} ps")
        steps[stamp] = levels
    if 0 not in steps:
        raise MeasurementError("the stimulus log has no levels at time 0")
    changes = {node: [] for node in steps[0]}
    for stamp in sorted(steps):
        for node, level in steps[stamp].items():
            if not changes[node] or changes[node][-1][1] != level:
                changes[node].append((stamp / 1e12, level))
    return changes


def pwl_source(name, node, changes, high=VDD, edge=EDGE):
    """A voltage source on node from its level changes (time in s, level 0 or 1), each edge centred on its change.

    Centred edges cross mid-supply where Icarus changed the level, so the cells see the bench's timing.
    """
    if not changes or changes[0][0] != 0:
        raise MeasurementError(f"{node} has no level at time 0")
    if len(changes) == 1:
        return f"v{name} {node} 0 {high * changes[0][1]:g}"
    words = [f"v{name} {node} 0 pwl(0 {high * changes[0][1]:g}"]
    for (before, level_before), (when, level) in zip(changes, changes[1:]):
        if when - before < edge or level == level_before:
            raise MeasurementError(f"{node} changes at {when * 1e9:.4f} ns, within an edge of its last change or to the same level")
        words += [f"{(when - edge / 2) * 1e9:.4f}n {high * level_before:g}", f"{(when + edge / 2) * 1e9:.4f}n {high * level:g}"]
    words[-1] += ")"
    return "\n".join(gates.wrap(words))


def rising_edges(changes):
    return [when for when, level in changes[1:] if level]


# the transistor deck

def deck(subcircuit, module, ports, sources, loads, stop, window, samples):
    """The gate netlist on the kit's cells with the bench's inputs, and the supply's current over the window and its frames."""
    start, end = window
    frames = round((end - start) / FRAME)
    outputs = ["dvalid"] + [f"{name}{bit}" for name, width in CODES.items() for bit in range(width)]
    lines = [f"* {module} at {CORNER}, {VDD} V and {TEMPERATURE} C, transistor transient", *kit.model_lines(CORNER),
             f'.include "{kit.stdcell() / CELLS}"', f'.include "{subcircuit}"', f".temp {TEMPERATURE}",
             # the trapezoidal rule with 1 ns steps lost convergence as the supply rose, and gear integration did not
             ".options method=gear", "",
             # the supply node is not named vdd: ngspice reads vdd on a long instance line as a parameter
             f"vsupply supply 0 pwl(0 0 {RAMP * 1e9:g}n {VDD})",
             "fcharge 0 charge vsupply 1", f"ccharge charge 0 {INTEGRATOR:g}", "rcharge charge 0 1e15"]
    lines += gates.wrap(["xdut"] + [{"vdd": "supply", "vss": "0"}.get(port, port) for port in ports] + [module])
    lines += ["", *(pwl_source(node, node, changes) for node, changes in sources.items()), ""]
    lines += [f"cload_{node} {node} 0 {value:.6g}" for node, value in loads.items()]
    lines += ["", ".control", "set num_threads=1", "save v(charge) " + " ".join(f"v({node})" for node in outputs),
              f"tran {STEP * 1e9:g}n {stop * 1e9:.4f}n 0 {LONGEST_STEP * 1e9:g}n uic"]
    lines += [f"meas tran charge{index} find v(charge) at={(start + index * FRAME) * 1e9:.4f}n" for index in range(frames + 1)]
    lines += [f"meas tran {node}_at{index} find v({node}) at={when * 1e9:.4f}n"
              for index, when in enumerate(samples) for node in outputs]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), outputs


def frame_codes(values, samples, outputs):
    """(raw, dout) read at every sample with dvalid high. A level between 10 % and 90 % of the supply raises."""
    codes = []
    for index, when in enumerate(samples):
        levels = {}
        for node in outputs:
            value = values[f"{node}_at{index}"]
            if 0.1 * VDD < value < 0.9 * VDD:
                raise MeasurementError(f"{node} stands at {value:.3f} V at {when * 1e9:.2f} ns")
            levels[node] = int(value > VDD / 2)
        if levels["dvalid"]:
            codes.append(tuple(sum(levels[f"{name}{bit}"] << bit for bit in range(width)) for name, width in CODES.items()))
    return codes


def check_codes(found, expected):
    """The transistor run's codes at dvalid against the model's, in frame order."""
    if len(found) != len(expected):
        raise MeasurementError(f"the transistor run gives dvalid in {len(found)} frames, the bench in {len(expected)}")
    for index, (code, model) in enumerate(zip(found, expected)):
        if code != model:
            raise MeasurementError(f"frame {index}: raw {code[0]} and dout {code[1]} at dvalid, the model's {model[0]} and {model[1]}")


# runs

def ngspice(folder, name, text, minutes=MINUTES):
    """Run a deck in folder with its output written to name.log as it runs, where its progress can be followed."""
    (folder / f"{name}.sp").write_text(text)
    kit.init_file(folder)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run([power.tool("ngspice"), "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} did not finish within {minutes} minutes") from None
    output = log.read_text(errors="replace")
    failure = FAILURES.search(output)
    if done.returncode != 0 or failure:
        raise SimulationError(f"{name} failed ({failure[0] if failure else f'exit {done.returncode}'}); see {log}")
    return re.sub(rf"Reference value\s*:\s*{NUMBER}\s*", "", output)


def measure(work, folder, frames=FRAMES, settle=SETTLE, minutes=MINUTES):
    """(transistor figures, OpenSTA's figures, seconds) for frames of conversion after settle frames, in folder."""
    design = Path(work) / "results" / power.DESIGN
    for name in power.ROUTED:
        if not (design / name).is_file():
            raise FileNotFoundError(f"{design / name} is missing: the routed design is incomplete")
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    seconds = {}

    # gate-level bench and OpenSTA on the window
    start = time.monotonic()
    word = power.write_decisions(folder)
    power.sta(folder, "power_delays", design, SDF=str(folder / "power_delays.sdf"))
    netlist, sdf, names = power.simulation_copies((design / "6_final.v").read_text(), (folder / "power_delays.sdf").read_text())
    (folder / "power_sim.v").write_text(netlist)
    (folder / "power_sim.sdf").write_text(sdf)
    power.compile_bench(folder, [folder / "power_sim.v", *(kit.stdcell() / path for path in power.CELL_MODELS), LOG],
                        tops=["power_stimulus_log"])
    checks = power.simulate(folder, "convert", word, names, settle, frames, ["+stimulus=power_stimulus.txt"])
    text = power.sta(folder, "power_convert", design, VCD=str(folder / "convert.vcd"), SCOPE=power.SCOPE)
    logic = power.scenario_figures(text) | {"checks": checks}
    seconds["gate level"] = time.monotonic() - start

    # transistor deck
    start = time.monotonic()
    cells = gates.cell_pins((kit.stdcell() / CELLS).read_text())
    directions = gates.pin_directions((kit.stdcell() / power.LIBERTY).read_text())
    wires = spef_capacitances((design / "6_final.spef").read_text())
    capacitances = {spef_bit(net): value for net, value in wires.items()}
    subcircuit = gates.subcircuit((design / "6_final.v").read_text(), cells, directions, "6_final.v", capacitances)
    (folder / "hibsar_ctrl.sp").write_text(subcircuit)
    header = re.search(r"(?m)^\.subckt\s+(\S+)\s+(.*(?:\n\+.*)*)", subcircuit)
    module, ports = header[1], header[2].replace("\n+", " ").split()
    loads = {gates.node_name(*bit, plain=True): value for bit, value in port_loads((design / "6_final.sdc").read_text()).items()}
    sources = stimulus((folder / "power_stimulus.txt").read_text())
    driven = set(ports) - set(sources) - {"vdd", "vss"}
    if set(sources) - set(ports) or driven != set(loads):
        raise MeasurementError(f"the ports are not the logged inputs and the loaded outputs: {sorted(driven ^ set(loads))}")

    if len(sources["rst_n"]) < 2 or sources["rst_n"][1][0] < 2 * RAMP:
        raise MeasurementError("the bench does not reset the controller after the supply has risen")
    window = (checks["window_start_ps"] * 1e-12, checks["window_end_ps"] * 1e-12)
    stop = window[1] + 5e-9
    samples = [edge + SAMPLE for edge in rising_edges(sources["clk"]) if edge + SAMPLE < stop]
    text, outputs = deck(folder / "hibsar_ctrl.sp", module, ports, sources, loads, stop, window, samples)
    print(f"power_check: {len(subcircuit.splitlines())} netlist lines, transient to {stop * 1e9:.1f} ns", file=sys.stderr, flush=True)
    output = ngspice(folder, "power_check", text, minutes)
    charges = [f"charge{index}" for index in range(frames + 1)]
    values = printed(output, charges + [f"{node}_at{index}" for index in range(len(samples)) for node in outputs])
    seconds["transistor"] = time.monotonic() - start

    expected = [tuple(map(int, line.split()[1:])) for line in (folder / "power_normal.txt").read_text().splitlines()]
    check_codes(frame_codes(values, samples, outputs), expected[:checks["frames_checked"]])
    # the supply delivers current out of its positive node, which reads as a falling charge
    charge = [values[name] * INTEGRATOR for name in charges]
    transistor = {"power": -VDD * (charge[-1] - charge[0]) / (window[1] - window[0]),
                  "frames": [-VDD * (after - before) / FRAME for before, after in zip(charge, charge[1:])],
                  "nets": len(wires), "window": window}
    return transistor, logic, seconds


def report(transistor, logic, seconds):
    sta = logic["table"]["Total"]["total"]
    start, end = transistor["window"]
    print(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns, frames " + ", ".join(f"{1e6 * value:.1f}" for value in transistor["frames"])
          + f" uW on the transistors, {transistor['nets']} nets with capacitance from the SPEF, {logic['fraction']:.4f} of "
          f"{logic['pins']} pins annotated from the dump, {logic['checks']['frames_checked']} frames checked by the bench",
          file=sys.stderr)
    print("power check steps took " + ", ".join(f"{step} {value:.1f} s" for step, value in seconds.items()), file=sys.stderr)
    print(f"controller_power_spice_uw = {1e6 * transistor['power']:.2f}")
    print(f"controller_power_sta_uw = {1e6 * sta:.2f}")
    print(f"controller_power_ratio = {transistor['power'] / sta:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow folder that holds the routed design")
    parser.add_argument("--frames", type=int, default=FRAMES, help="conversion frames in the window")
    parser.add_argument("--settle", type=int, default=SETTLE, help="conversion frames before the window")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power_check")
    parser.add_argument("--minutes", type=float, default=MINUTES, help="time limit of the transistor transient")
    args = parser.parse_args(arguments)
    if args.frames < 1 or args.settle < 1:
        parser.error("--frames and --settle must be at least 1")
    try:
        figures = measure(args.work, args.out, args.frames, args.settle, args.minutes)
    except (SimulationError, MeasurementError, gates.NetlistError, kit.KitError, OSError, ValueError) as error:
        raise SystemExit(f"controller power check: {error}")
    report(*figures)


if __name__ == "__main__":
    main()
