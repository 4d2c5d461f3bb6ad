"""The controller's lines to the macro as its routed layout drives them: each port's driving cell and route capacitance."""

import argparse
import collections
import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

from . import files, gates, kit, model, standby
from .flow import DESIGN
from .measure import NUMBER, MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "controller_lines.csv"
INCLUDE = ROOT / "benches" / "controller_lines.sp"
LIMITS = ROOT / "signoff" / "hibsar.limits.toml"
PORTS = ["pre", "track", "top_rst", "cmp_clk", "sleep", "tsg_en", "tsg_pulse"] + [
    f"{kind}_{side}{group}" for side in "pn" for kind in ("up", "down_bar", "hold_bar") for group in range(model.GROUPS)]
CORNERS = ("tt", "slow", "fast")
COLUMNS = ["port", "instance", "cell", "route_ff", "route_ohm"] + [f"{corner}_{edge}_ohm" for corner in CORNERS for edge in ("rise", "fall")]

# the resistance is fitted to the growth of the cell's 50 % delay between these loads, with the bridges' input edge
LOADS = (5e-15, 30e-15)
EDGE = 50e-12
# a route may move this much, relatively or absolutely, before the table counts as stale
TOLERANCE = (0.2, 1e-15)
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}


class DriveError(MeasurementError):
    """A routed netlist or SPEF that cannot give a port's driver or load, or a table that does not match them."""


Line = collections.namedtuple("Line", "instance cell pin capacitance resistance")


# routed netlist

def port_node(name, index):
    return gates.node_name(name, index, plain=True)


def drivers(verilog, directions, ports=PORTS):
    """{port: (instance, cell, pin)} of the cell output on each named output port's net."""
    try:
        module = gates.Reader(verilog).module()
    except gates.NetlistError as error:
        raise DriveError(f"the routed netlist cannot be read: {error}") from None
    bits = {}
    for name in module.ports:
        span = module.ranges[name]
        for bit in [(name, None)] if span is None else gates.bit_range(name, *span):
            bits[port_node(*bit)] = bit
    joined = {}
    for members in gates.groups(module.assigns):
        for bit in members:
            joined[bit] = frozenset(members)

    found = {}
    for port in ports:
        if port not in bits:
            raise DriveError(f"the routed netlist has no port {port}")
        if module.directions[bits[port][0]] != "output":
            raise DriveError(f"port {port} is no output of the routed netlist")
        net = joined.get(bits[port], {bits[port]})
        sources = []
        for cell, instance, pins in module.instances:
            for pin, bit in pins.items():
                if bit not in net:
                    continue
                if cell not in directions or pin not in directions[cell]:
                    raise DriveError(f"{instance}: the Liberty file gives no direction for pin {pin} of {cell}")
                if directions[cell][pin] == "output":
                    sources.append((instance, cell, pin))
        if len(sources) != 1:
            raise DriveError(f"port {port} is driven by {len(sources) or 'no'} cell outputs {sources or ''}".rstrip())
        found[port] = sources[0]
    return found


# parasitics

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def net_sections(body):
    """{section: [lines]} of one SPEF net, from its *CONN, *CAP, *RES and *INDUC headers."""
    found, current = {}, None
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
            current = found.setdefault(words[0][1:], [])
        elif current is None:
            raise DriveError(f"unread line ahead of a net's sections: {line.strip()!r}")
        else:
            current.append(words)
    return found


def path_resistance(resistors, start, end, net):
    """Resistance along the resistor tree of one SPEF net from one node to another. A net without resistors is lumped."""
    if not resistors:
        return 0.0
    neighbours = {}
    for words in resistors:
        if len(words) != 4 or not words[0].isdigit() or not re.fullmatch(NUMBER, words[3]):
            raise DriveError(f"unread resistor of the SPEF net {net}: {' '.join(words)!r}")
        for first, second in ((words[1], words[2]), (words[2], words[1])):
            neighbours.setdefault(first, []).append((second, float(words[3])))
    reached, waiting = {start: 0.0}, [start]
    while waiting:
        node = waiting.pop()
        for other, value in neighbours.get(node, []):
            if other not in reached:
                reached[other] = reached[node] + value
                waiting.append(other)
    if end not in reached:
        raise DriveError(f"the resistors of the SPEF net {net} do not join {start} to {end}")
    return reached[end]


def spef_nets(text):
    """{port: (total capacitance in F, resistance from the driver to the port in Ohm, driving instance, pin, cell)}
    of every SPEF net that reaches a port."""
    unit = re.search(r"(?m)^\*C_UNIT\s+(" + NUMBER + r")\s+(\w+)\s*$", text)
    if not unit or unit[2].upper() not in CAPACITANCE_UNITS:
        raise DriveError("the SPEF file gives no capacitance unit in PF or FF")
    scale = float(unit[1]) * CAPACITANCE_UNITS[unit[2].upper()]
    ohm = re.search(r"(?m)^\*R_UNIT\s+(" + NUMBER + r")\s+(\w+)\s*$", text)
    if not ohm or ohm[2].upper() not in RESISTANCE_UNITS:
        raise DriveError("the SPEF file gives no resistance unit in OHM or KOHM")
    ohm_scale = float(ohm[1]) * RESISTANCE_UNITS[ohm[2].upper()]
    names = {}
    mapping = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b", text)
    for line in mapping[1].splitlines() if mapping else []:
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
            raise DriveError(f"unread line in the SPEF name map: {line.strip()!r}")
        names[words[0]] = unescape(words[1])

    def name_of(word):
        if word.startswith("*"):
            if word not in names:
                raise DriveError(f"{word} is not in the SPEF name map")
            return names[word]
        return unescape(word)

    found = {}
    nets = re.split(r"(?m)^\*D_NET\s+", text)[1:]
    if not nets:
        raise DriveError("the SPEF file holds no net")
    for net_text in nets:
        header = re.match(r"(\S+)\s+(" + NUMBER + r")\s*\n", net_text)
        ending = re.search(r"(?m)^\*END\s*$", net_text)
        if not header or not ending:
            raise DriveError(f"a net of the SPEF file is garbled or does not end: {net_text[:60]!r}")
        net = name_of(header[1])
        sections = net_sections(net_text[header.end():ending.start()])
        if "CONN" not in sections or "CAP" not in sections:
            raise DriveError(f"the SPEF net {net} has no *CONN or no *CAP section")
        ports, outputs = [], []
        for words in sections["CONN"]:
            if words[0] == "*P" and len(words) >= 3:
                ports.append((name_of(words[1]), words[1]))
            elif words[0] == "*I" and len(words) >= 3 and ":" in words[1]:
                if words[2] == "O":
                    instance, pin = words[1].rsplit(":", 1)
                    cell = words[words.index("*D") + 1] if "*D" in words[:-1] else None
                    outputs.append((words[1], name_of(instance), pin, cell))
            else:
                raise DriveError(f"unread connection of the SPEF net {net}: {' '.join(words)!r}")
        total = 0.0
        for words in sections["CAP"]:
            if len(words) not in (3, 4) or not words[0].isdigit() or not re.fullmatch(NUMBER, words[-1]):
                raise DriveError(f"unread capacitor of the SPEF net {net}: {' '.join(words)!r}")
            total += float(words[-1])
        stated = float(header[2])
        if not math.isclose(total, stated, rel_tol=1e-4, abs_tol=1e-6):
            raise DriveError(f"the capacitors of the SPEF net {net} add up to {total:.6g}, and its header says {stated:.6g}")
        if len(outputs) > 1:
            raise DriveError(f"the SPEF net {net} has {len(outputs)} driving pins")
        for port, node in ports:
            bit = re.fullmatch(r"(\w+)\[(\d+)\]", port)
            key = port_node(bit[1], int(bit[2])) if bit else port
            if key in found:
                raise DriveError(f"port {port} is on two SPEF nets")
            if not outputs:
                found[key] = (stated * scale, 0.0, None, None, None)
                continue
            resistance = path_resistance(sections.get("RES", []), outputs[0][0], node, net) * ohm_scale
            found[key] = (stated * scale, resistance, *outputs[0][1:])
    return found


def routed_lines(folder, liberty, ports=PORTS):
    """{port: Line} of every controller line, from the routed netlist and its SPEF."""
    design = Path(folder) / "results" / DESIGN
    texts = {}
    for name in ("6_final.v", "6_final.spef"):
        try:
            texts[name] = (design / name).read_text()
        except OSError as error:
            raise DriveError(f"{design / name} cannot be read: {error.strerror}") from None
    cells = drivers(texts["6_final.v"], gates.pin_directions(liberty), ports)
    nets = spef_nets(texts["6_final.spef"])
    found = {}
    for port, (instance, cell, pin) in cells.items():
        if port not in nets:
            raise DriveError(f"the SPEF file has no net on port {port}")
        capacitance, resistance, *driver = nets[port]
        if driver != [instance, pin, cell]:
            raise DriveError(f"port {port} is driven by {instance}.{pin} ({cell}) in the netlist and by {driver} in the SPEF file,"
                             " which must come from the same flow run")
        found[port] = Line(instance, cell, pin, capacitance, resistance)
    return found


# output resistance

def line_delay(tau, edge=EDGE):
    """50 % delay of a ramp of the given edge through a resistance into a capacitance, tau = RC, from the ramp's middle."""
    if tau <= 0:
        return 0.0

    def level(time):
        if time <= edge:
            return (time - tau * (1 - math.exp(-time / tau))) / edge
        return 1 - tau / edge * (math.exp((edge - time) / tau) - math.exp(-time / tau))

    low, high = 0.0, edge + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - edge / 2


def fitted_resistance(light, heavy, loads=LOADS, edge=EDGE):
    """The resistance through which the bridges' ramp gives the same rise of 50 % delay from the light to the heavy load."""
    growth = heavy - light
    if not growth > 0:
        raise MeasurementError(f"the delay does not grow with the load ({light:.4g} s to {heavy:.4g} s)")

    def difference(ohm):
        return line_delay(ohm * loads[1], edge) - line_delay(ohm * loads[0], edge) - growth

    low, high = 1.0, 1e7
    if difference(low) > 0 or difference(high) < 0:
        raise MeasurementError(f"a delay growth of {growth:.4g} s lies outside 1 Ohm to 10 MOhm")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if difference(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def arcs(cell, output):
    """(input, levels of the other inputs, whether the output follows the input) for each input that can switch the output."""
    function = cell.outputs.get(output)
    if function is None:
        raise DriveError(f"{cell.name} has no output {output}")
    if cell.flop is not None:
        raise DriveError(f"{cell.name} is a flop; only a combinational cell's output resistance is measured")
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for levels in itertools.product((1, 0), repeat=len(others)):
            held = dict(zip(others, levels))
            low, high = (standby.evaluate(function, held | {pin: level}) for level in (0, 1))
            if low != high:
                found.append((pin, held, high == 1))
                break
    if not found:
        raise DriveError(f"no input of {cell.name} switches its output {output}")
    return found


def corners(path=LIMITS):
    """{corner: (vdd, temperature)} of the analog corners in the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriveError(f"{path} cannot be read: {error}") from None
    found = {entry["name"]: entry for entry in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DriveError(f"{path} has no corner {', '.join(missing)}")
    for corner in CORNERS:
        if kit.SECTIONS[corner]["MOSlv"] != f"mos_{found[corner]['process']}":
            raise DriveError(f"corner {corner} is process {found[corner]['process']} in the limits, and {kit.SECTIONS[corner]['MOSlv']} in hibsar.kit")
    return {corner: (float(found[corner]["vdd"]), float(found[corner]["temp"])) for corner in CORNERS}


def resistance_deck(cell, pins, output, corner, vdd, temp, library):
    """Each switching arc of one cell into the two loads, one instance an arc and load, from one ramp up and one down."""
    lines = [f"* output resistance of {cell.name} at {corner}", *kit.model_lines(corner), f".temp {temp}", f'.include "{library}"',
             f"vsupply vdd 0 {vdd}", f"vinput input 0 pwl(0 0 1n 0 {1 + EDGE * 1e9:.4f}n {vdd} 3n {vdd} {3 + EDGE * 1e9:.4f}n 0)"]
    measures, names = [], []
    half = vdd / 2
    for index, (pin, held, following) in enumerate(arcs(cell, output)):
        for load_index, load in enumerate(LOADS):
            node = f"out{index}_{load_index}"
            connected = {pin: "input", output: node, "VDD": "vdd", "VSS": "0"} | {name: "vdd" if level else "0" for name, level in held.items()}
            unknown = [name for name in pins if name not in connected]
            if unknown:
                raise DriveError(f"{cell.name}: pins {', '.join(unknown)} of its netlist are not in Liberty")
            lines += [f"xcell{index}_{load_index} {' '.join(connected[name] for name in pins)} {cell.name}",
                      f"cload{index}_{load_index} {node} 0 {load * 1e15:g}f"]
            for edge, trigger in (("rise", "rise" if following else "fall"), ("fall", "fall" if following else "rise")):
                name = f"{edge}{index}_{load_index}"
                measures.append(f"meas tran {name} trig v(input) val={half} {trigger}=1 targ v({node}) val={half} {edge}=1")
                names.append(name)
    lines += [".control", "set num_threads=1", "tran 0.5p 5n 0 0.5p", *measures, ".endc", ".end", ""]
    return "\n".join(lines), names


def output_resistance(cell, pins, output, corner, vdd, temp, library, folder):
    """(rise, fall) resistance in Ohm of a cell's output, each the largest over its switching inputs."""
    text, names = resistance_deck(cell, pins, output, corner, vdd, temp, library)
    try:
        printed = kit.run(text, folder)
    except RuntimeError as error:
        raise MeasurementError(str(error)) from None
    delays = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})", printed)
        if not match:
            raise MeasurementError(f"ngspice printed no {name} for {cell.name} at {corner}, see {Path(folder) / 'run.log'}")
        delays[name] = float(match[1])
    count = len(names) // (2 * len(LOADS))
    return tuple(max(fitted_resistance(delays[f"{edge}{index}_0"], delays[f"{edge}{index}_1"]) for index in range(count))
                 for edge in ("rise", "fall"))


# table

def worst(rise, fall):
    return max(rise, fall)


def write(lines, resistances, source, table_path, include_path):
    """The table that the benches read, and the deck include that the plain decks read, both from one run."""
    voltages = corners()
    order = sorted(CORNERS, key=lambda corner: voltages[corner][0])
    if len({voltages[corner][0] for corner in order}) != len(order):
        raise DriveError("two corners share a supply, so a plain deck cannot tell them apart")
    bounds = [(voltages[low][0] + voltages[high][0]) / 2 for low, high in zip(order, order[1:])]
    header = f"generated by python3 -m hibsar.drive from the routed controller in {source}: rerun it after every flow run that changes the controller"
    with files.replacing(table_path, include_path) as (table_part, include_part):
        with open(table_part, "w", newline="") as stream:
            stream.write(f"# {header}\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(COLUMNS)
            for port in PORTS:
                line = lines[port]
                writer.writerow([port, line.instance, line.cell, f"{line.capacitance * 1e15:.4f}", f"{line.resistance:.1f}"]
                                + [f"{value:.1f}" for corner in CORNERS for value in resistances[line.cell, corner]])
        text = [f"* {header}",
                "* each line: the larger of its cell's rise and fall resistance at the corner that vdd names"
                f" ({', '.join(f'{voltages[corner][0]} V {corner}' for corner in order)}) with its route's resistance,"
                " and its route's capacitance"]
        for port in PORTS:
            line = lines[port]
            values = [f"{worst(*resistances[line.cell, corner]) + line.resistance:.1f}" for corner in order]
            choice = values[-1]
            for bound, value in reversed(list(zip(bounds, values))):
                choice = f"vdd < {bound:.3f} ? {value} : {choice if '?' not in choice else f'({choice})'}"
            text += [f".subckt drive_{port} source line", f"rdrive source line {{{choice}}}",
                     f"xroute line 0 cparasitic c={line.capacitance * 1e15:.4f}f", f".ends drive_{port}"]
        include_part.write_text("\n".join(text) + "\n")


def table(path=TABLE):
    """{port: row} of the committed table, every resistance and the route capacitance as numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DriveError(f"{path} cannot be read ({error.strerror}): run python3 -m hibsar.drive on a flow run") from None
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or list(rows[0]) != COLUMNS:
        raise DriveError(f"{path} does not have the columns {', '.join(COLUMNS)}")
    found = {}
    for row in rows:
        try:
            numbers = {name: float(row[name]) for name in COLUMNS[3:]}
        except (TypeError, ValueError):
            raise DriveError(f"{path}: the row of {row['port']} holds a value that is no number") from None
        if not all(math.isfinite(value) and value >= 0 for value in numbers.values()) or not all(numbers[name] > 0 for name in COLUMNS[5:]):
            raise DriveError(f"{path}: the row of {row['port']} holds a negative value or a resistance of zero")
        found[row["port"]] = row | numbers
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise DriveError(f"{path} has no row for {', '.join(missing)}")
    return found


def line_drive(row, corner):
    """(resistance of the cell and the route in Ohm, route capacitance in F) of one table row at a corner."""
    if corner not in CORNERS:
        raise DriveError(f"the table has no resistance for corner {corner}")
    return worst(row[f"{corner}_rise_ohm"], row[f"{corner}_fall_ohm"]) + row["route_ohm"], row["route_ff"] * 1e-15


def stale(rows, lines):
    """What differs between the committed table and a routed netlist: a driving cell, or a route beyond the tolerance."""
    found = []
    for port in PORTS:
        line, row = lines[port], rows[port]
        if row["cell"] != line.cell:
            found.append(f"{port} is driven by {line.cell} ({line.instance}), and the table has {row['cell']}")
        committed = row["route_ff"] * 1e-15
        if abs(line.capacitance - committed) > max(TOLERANCE[0] * committed, TOLERANCE[1]):
            found.append(f"{port} carries {line.capacitance * 1e15:.2f} fF of route, and the table has {committed * 1e15:.2f} fF")
    return found


def generate(folder, table_path, include_path, runs):
    liberty = (kit.stdcell() / standby.LIBERTY).read_text()
    library = kit.stdcell() / standby.CELLS
    lines = routed_lines(folder, liberty, PORTS)
    used = sorted({line.cell for line in lines.values()})
    cells = standby.liberty_cells(liberty, used)
    pins = gates.cell_pins(library.read_text())
    outputs = {cell: sorted({line.pin for line in lines.values() if line.cell == cell}) for cell in used}
    resistances = {}
    for cell in used:
        for corner, (vdd, temp) in corners().items():
            for output in outputs[cell]:
                rise, fall = output_resistance(cells[cell], pins[cell], output, corner, vdd, temp, library,
                                               Path(runs) / f"{cell}_{output}_{corner}")
                previous = resistances.get((cell, corner), (0, 0))
                resistances[cell, corner] = (max(previous[0], rise), max(previous[1], fall))
            print(f"{cell} at {corner}: {resistances[cell, corner][0]:.0f} Ohm rising, {resistances[cell, corner][1]:.0f} Ohm falling",
                  file=sys.stderr)
    write(lines, resistances, Path(folder).resolve().name, table_path, include_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the flow's work folder, which holds results/" + str(DESIGN))
    parser.add_argument("--out", type=Path, default=TABLE, help="the table that the benches read")
    parser.add_argument("--include", type=Path, default=INCLUDE, help="the same lines as a deck include")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "drive", help="folder of the ngspice runs")
    parser.add_argument("--check", action="store_true", help="only compare the table with the flow run, and fail if it is stale")
    args = parser.parse_args()
    try:
        if args.check:
            rows = table(args.out)
            lines = routed_lines(args.folder, (kit.stdcell() / standby.LIBERTY).read_text(), PORTS)
            found = stale(rows, lines)
            if found:
                sys.exit("\n".join([f"{args.out} is stale against the routed controller in {args.folder}:", *found,
                                    f"rerun python3 -m hibsar.drive {args.folder} and commit {args.out.name} and {args.include.name}"]))
            print(f"{args.out.name}: the driving cells and routes of all {len(PORTS)} lines match the flow run", file=sys.stderr)
            return
        generate(args.folder, args.out, args.include, args.runs)
    except (MeasurementError, kit.KitError, OSError) as error:
        sys.exit(f"drive: {error}")


if __name__ == "__main__":
    main()
