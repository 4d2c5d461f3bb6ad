"""The controller's power-down state on its gate netlist, and the supply current of its cells in that state."""

import collections
import dataclasses
import re
from pathlib import Path

from . import gates, kit
from .measure import MeasurementError, printed

CELLS = Path("spice") / "sg13g2_stdcell.spice"
LIBERTY = Path("lib") / "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = ("VDD", "VSS")

# inputs in power-down, as the bench holds them; cal_word_in carries a loaded word
LEVELS = {"rst_n": 1, "pd": 1, "cal": 0, "cal_load": 0, "cmp_p": 0, "cmp_n": 1,
          "cal_word_in3": 0, "cal_word_in2": 0, "cal_word_in1": 1, "cal_word_in0": 0}
RESET_CYCLES = 2
LOAD_CYCLES = 4
POWER_DOWN_CYCLES = 8

# the cell deck: each flop is loaded at 1 ns, inputs take their levels at 3 ns, the current is averaged after that
LOAD = (1e-9, 1.5e-9)
SETTLED = 3e-9
WINDOW = (10e-9, 30e-9)


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    flop: dict = None
    latch: dict = None

    @property
    def stored(self):
        return self.flop is not None or self.latch is not None


def python_expression(function):
    """A Liberty function over 0/1 integers: ! binds tightest, then *, ^ and +."""
    if not re.fullmatch(r"[\w!*+^() ]+", function):
        raise MeasurementError(f"the Liberty function '{function}' holds an unknown operator")
    return re.sub(r"\s+", " ", function.replace("!", "1-").replace("*", "&").replace("+", "|"))


def blocks(text, kind, name=r"\w+"):
    """(name, body) of every Liberty group 'kind (name) { body }' at any depth of text."""
    found = []
    for start in re.finditer(rf"\b{kind}\s*\(\s*\"?({name})\"?\s*(?:,\s*\"?(\w+)\"?\s*)?\)\s*{{", text):
        depth, index = 1, start.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, index)
            if not brace:
                raise MeasurementError(f"the Liberty group {kind} ({start[1]}) does not close")
            depth += 1 if brace[0] == "{" else -1
            index = brace.end()
        found.append((start[1], start[2], text[start.end():index - 1]))
    return found


def attribute(body, name):
    """A simple attribute of a group, outside its nested groups."""
    flat = re.sub(r"{[^{}]*}", "", body)
    while re.search(r"{[^{}]*}", flat):
        flat = re.sub(r"{[^{}]*}", "", flat)
    match = re.search(rf"(?m)^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", flat)
    return match[1].strip() if match else None


def liberty_cells(text, names):
    """The logic of each named cell from its Liberty group: outputs' functions, and the flop's next state and clear."""
    found = {}
    for name in names:
        cell = blocks(text, "cell", re.escape(name))
        if len(cell) != 1:
            raise MeasurementError(f"Liberty has {len(cell)} cells named {name}")
        body = cell[0][2]
        inputs, outputs = [], {}
        for pin, _, group in blocks(body, "pin"):
            direction = attribute(group, "direction")
            if direction == "input":
                inputs.append(pin)
            elif direction == "output":
                function = attribute(group, "function") or attribute(group, "state_function")
                if function is None:
                    raise MeasurementError(f"output {pin} of {name} has no function")
                outputs[pin] = python_expression(function)
            elif direction != "internal":
                raise MeasurementError(f"pin {pin} of {name} has direction {direction}")
        latch = statetable(name, body)
        flop = None
        for state, inverse, group in blocks(body, "ff"):
            fields = {key: attribute(group, key) for key in ("next_state", "clocked_on", "clear", "preset")}
            if fields["next_state"] is None or fields["clocked_on"] is None or fields["preset"] is not None:
                raise MeasurementError(f"the flop of {name} is not a plain edge-triggered flop with a clear: {fields}")
            flop = {"state": state, "inverse": inverse, "next": fields["next_state"], "clock": fields["clocked_on"],
                    "clear": python_expression(fields["clear"] or "0")}
        if not outputs:
            raise MeasurementError(f"{name} has no output in Liberty")
        found[name] = Cell(name, inputs, outputs, flop, latch)
    return found


def statetable(name, body):
    """The state table of a latch-based cell as {inputs, node, rows}, rows of (input pattern, next state), or None."""
    tables = re.findall(r'statetable\s*\(\s*"([^"]*)"\s*,\s*"(\w+)"\s*\)\s*{\s*table\s*:\s*"([^"]*)"\s*;\s*}', body)
    if not tables:
        if "statetable" in body:
            raise MeasurementError(f"the state table of {name} cannot be read")
        return None
    (inputs, node, table), = tables
    rows = []
    for row in table.replace("\\", "").split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs.split()) or fields[1] != ["-"] or fields[2] not in (["L"], ["H"], ["N"]):
            raise MeasurementError(f"the state table of {name} has a row that is not read: '{row.strip()}'")
        rows.append((tuple(fields[0]), fields[2][0]))
    return {"inputs": inputs.split(), "node": node, "rows": rows}


def latch_state(cell, values, state):
    """The latch's next state for the input values: its table's first matching row, N keeping state."""
    for pattern, level in cell.latch["rows"]:
        if all(want == "-" or (want == "H") == bool(values[pin]) for pin, want in zip(cell.latch["inputs"], pattern)):
            return state if level == "N" else int(level == "H")
    raise MeasurementError(f"the state table of {cell.name} has no row for {values}")


def evaluate(expression, values):
    try:
        return eval(expression, {"__builtins__": {}}, values) & 1
    except (NameError, SyntaxError) as error:
        raise MeasurementError(f"cannot evaluate '{expression}': {error}") from None


class Netlist:
    """The subcircuit written by hibsar.gates, with each instance's pins on nodes."""

    def __init__(self, subcircuit, cell_pins, cells):
        text = subcircuit.replace("\n+", " ")
        header = re.search(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)
        if not header:
            raise MeasurementError("the gate netlist has no .subckt line")
        self.ports = header[2].split()
        self.instances = []
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            cell = words[-1]
            if cell not in cell_pins or cell not in cells:
                raise MeasurementError(f"{words[0]} is a {cell}, which the cell netlist or Liberty lacks")
            pins = cell_pins[cell]
            if len(words) - 2 != len(pins):
                raise MeasurementError(f"{words[0]} has {len(words) - 2} nodes for the {len(pins)} pins of {cell}")
            self.instances.append((words[0], cells[cell], dict(zip(pins, words[1:-1]))))
        if not self.instances:
            raise MeasurementError("the gate netlist holds no cell")
        self.flops = [instance for instance in self.instances if instance[1].flop]
        self.stored = [instance for instance in self.instances if instance[1].stored]

    def settle(self, nodes, states):
        """Every node from the inputs and the flops' states, with each clear applied at once."""
        for _ in range(len(self.instances) + 2):
            changed = False
            for name, cell, pins in self.instances:
                values = {pin: nodes.get(pins[pin], 0) for pin in cell.inputs}
                if cell.flop:
                    if evaluate(cell.flop["clear"], values):
                        states[name] = 0
                    values[cell.flop["state"]], values[cell.flop["inverse"]] = states[name], 1 - states[name]
                if cell.latch:
                    states[name] = latch_state(cell, values, states[name])
                    values[cell.latch["node"]] = states[name]
                for pin, expression in cell.outputs.items():
                    level = evaluate(expression, values)
                    if nodes.get(pins[pin]) != level:
                        nodes[pins[pin]], changed = level, True
            if not changed:
                return nodes
        raise MeasurementError("the gate netlist does not settle: it holds a combinational loop")

    def clock(self, nodes, states, level):
        """Move clk to level, and load every flop whose clock pin rose."""
        before = {name: (nodes.get(pins[cell.flop["clock"]], 0), nodes.get(pins[cell.flop["next"]], 0))
                  for name, cell, pins in self.flops}
        nodes["clk"] = level
        self.settle(nodes, states)
        for name, cell, pins in self.flops:
            if nodes.get(pins[cell.flop["clock"]], 0) and not before[name][0]:
                states[name] = before[name][1]
        return self.settle(nodes, states)

    def power_down(self, start):
        """Nodes and flop states after reset and some cycles with pd high, the clock stopped low."""
        states = {name: start for name, _, _ in self.stored}
        nodes = {port: level for port, level in LEVELS.items()} | {"clk": 0, "rst_n": 0, "vdd": 1, "vss": 0}
        self.settle(nodes, states)
        nodes["rst_n"] = 1
        for cycle in range(RESET_CYCLES + LOAD_CYCLES + POWER_DOWN_CYCLES):
            nodes["cal_load"] = int(RESET_CYCLES <= cycle < RESET_CYCLES + LOAD_CYCLES)
            self.clock(nodes, states, 1)
            self.clock(nodes, states, 0)
        return nodes, states

    def groups(self):
        """{(cell, input levels, stored state): count} in power-down. Every flop must be set by the reset sequence."""
        (nodes, states), (other, other_states) = self.power_down(0), self.power_down(1)
        unset = [name for name in states if states[name] != other_states[name]]
        if unset:
            raise MeasurementError(f"{len(unset)} flops keep their power-up state through reset, e.g. {unset[0]}")
        found = collections.Counter()
        for name, cell, pins in self.instances:
            levels = tuple((pin, nodes[pins[pin]]) for pin in cell.inputs)
            found[(cell.name, levels, states.get(name))] += 1
        return found


def cell_deck(header, groups, cell_pins, cells):
    """One instance of every group on its own supply, each input high or low from its own source.

    Returns the deck, the current measurements (name, vector, count) and the output checks (name, expected level).
    """
    lines = ["* controller cells in their power-down states", f'.include "{header}"', f'.include "{kit.stdcell() / CELLS}"', ""]
    names, outputs = [], []
    for index, ((cell, levels, state), count) in enumerate(sorted(groups.items())):
        levels = dict(levels)
        nodes, sources = [], [f"vsupply_g{index} g{index}_vdd 0 {{vdd}}"]
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append(f"g{index}_vdd")
            elif pin == "VSS":
                nodes.append("0")
            elif pin in levels:
                node = f"g{index}_{pin.lower()}"
                nodes.append(node)
                sources.append(f"vin_g{index}_{pin.lower()} {node} 0 {source(cell, cells[cell], pin, levels, state)}")
            else:
                nodes.append(f"g{index}_{pin.lower()}")
        lines += [f"* {count} x {cell} " + " ".join(f"{pin}={level}" for pin, level in levels.items()) + ("" if state is None else f" state={state}"),
                  f"xg{index} {' '.join(nodes)} {cell}"] + sources
        names.append((f"supply_g{index}", f"i(vsupply_g{index})", count))
        for pin, level in levels.items():
            if level:
                names.append((f"input_g{index}_{pin.lower()}", f"i(vin_g{index}_{pin.lower()})", count))
        values = dict(levels)
        if cells[cell].flop:
            values[cells[cell].flop["state"]], values[cells[cell].flop["inverse"]] = state, 1 - state
        if cells[cell].latch:
            # the deck holds the inputs from the start, so the latch must be transparent to take its state
            if latch_state(cells[cell], levels, 1 - state) != state:
                raise MeasurementError(f"the latch of {cell} is closed in power-down and cannot be loaded")
            values[cells[cell].latch["node"]] = state
        for pin, expression in cells[cell].outputs.items():
            outputs.append((f"output_g{index}_{pin.lower()}", f"v(g{index}_{pin.lower()})", evaluate(expression, values)))
    lines += ["", ".control", "set num_threads=1", f"tran 0.1n {WINDOW[1] * 1e9:.1f}n"]
    lines += [f"meas tran {name} avg {vector} from={WINDOW[0] * 1e9:.1f}n to={WINDOW[1] * 1e9:.1f}n" for name, vector, _ in names]
    lines += [f"meas tran {name} find {vector} at={WINDOW[1] * 1e9:.1f}n" for name, vector, _ in outputs]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, outputs


def source(name, cell, pin, levels, state):
    """A pin's level, and for a flop's data and clock pins the pulse that first loads the stored state."""
    if not cell.flop:
        return level_text(levels[pin])
    data, clock = cell.flop["next"], cell.flop["clock"]
    if data not in levels or clock not in levels:
        raise MeasurementError(f"the flop of {name} is not loaded from one data pin on one clock pin")
    if pin == data:
        return f"pwl(0 {level_text(state)} {SETTLED * 1e9 - 0.1:.2f}n {level_text(state)} {SETTLED * 1e9:.2f}n {level_text(levels[pin])})"
    if pin == clock:
        rise, fall = LOAD
        points = f"0 0 {rise * 1e9:.2f}n 0 {rise * 1e9 + 0.05:.2f}n {{vdd}}"
        if not levels[pin]:
            points += f" {fall * 1e9:.2f}n {{vdd}} {fall * 1e9 + 0.05:.2f}n 0"
        return f"pwl({points})"
    return level_text(levels[pin])


def level_text(level):
    return "{vdd}" if level else "0"


def leakage(run, header, netlist_path):
    """Supply current of the controller in power-down, in amperes, and the number of groups simulated.

    run(deck, name) runs a deck and returns ngspice's output.
    """
    cell_pins = gates.cell_pins((kit.stdcell() / CELLS).read_text())
    text = Path(netlist_path).read_text()
    used = set(re.findall(r"(?m)^x\S*\s.*\s(sg13g2_\w+)\s*$", text.replace("\n+", " ")))
    cells = liberty_cells((kit.stdcell() / LIBERTY).read_text(), sorted(used))
    groups = Netlist(text, cell_pins, cells).groups()
    deck, names, outputs = cell_deck(header, groups, cell_pins, cells)
    values = printed(run(deck, "controller_standby"), [name for name, _, _ in names] + [name for name, _, _ in outputs])

    # every cell must stand in the state that the gate netlist gives it
    supply = max(abs(values[name]) for name in values if name.startswith("output_")) or 1.0
    wrong = [name for name, _, level in outputs if abs(values[name] - level * supply) > 0.1 * supply]
    if wrong:
        raise MeasurementError(f"{len(wrong)} cell outputs in the leakage deck are not at their power-down level, e.g. {wrong[0]}")
    # a source that delivers current reads negative
    total = -sum(values[name] * count for name, _, count in names)
    return total, len(groups)
