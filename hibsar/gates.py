"""The controller's gate netlist from Yosys as a SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path

from . import files

# supply pins of the cells: in the SPICE netlist and absent from Liberty
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
RESERVED = {"vdd", "vss", "0", "gnd"}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
TOKEN = re.compile(r"(\\\S+)|(\d+'[bB][01xXzZ_]+)|([A-Za-z_][\w$]*)|(\d+)|([()\[\]{};,.:=#])")
SPACE = re.compile(r"\s*")


class NetlistError(Exception):
    """A netlist or a cell view that cannot be converted."""


def cell_pins(text):
    """{cell: [pins in .subckt order]} from a SPICE library."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("the cell netlist holds no .subckt")
    return cells


def pin_directions(text):
    """{cell: {pin: direction}} from a Liberty file."""
    cells = {}
    for chunk in re.split(r"\bcell\s*\(", text)[1:]:
        name = re.match(r'\s*"?(\w+)"?\s*\)', chunk)
        if not name:
            raise NetlistError(f"cannot read the Liberty cell at '{chunk[:40]}'")
        pins = {}
        for part in re.split(r"\bpin\s*\(", chunk)[1:]:
            pin = re.match(r'\s*"?(\w+)"?\s*\)\s*\{', part)
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', part)
            if not pin or not direction:
                raise NetlistError(f"cannot read a pin of the Liberty cell {name[1]}")
            # a clock gate's latch node is a pin of Liberty's statetable, never of the instance
            if direction[1] != "internal":
                pins[pin[1]] = direction[1]
        cells[name[1]] = pins
    if not cells:
        raise NetlistError("the Liberty file holds no cell")
    return cells


def tokens(text):
    """(kind, value, line) of every token, comments and attributes left out."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    found, position, line = [], 0, 1
    while True:
        space = SPACE.match(text, position)
        line += space[0].count("\n")
        position = space.end()
        if position == len(text):
            return found
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read '{text[position:position + 30]}'")
        escaped, constant, name, number, symbol = match.groups()
        if escaped:
            found.append(("name", escaped[1:], line))
        elif constant:
            found.append(("constant", constant, line))
        elif name:
            found.append(("keyword" if name in KEYWORDS else "name", name, line))
        elif number:
            found.append(("number", int(number), line))
        else:
            found.append(("symbol", symbol, line))
        position = match.end()


class Reader:
    """A structural Verilog module as Yosys writes it: declarations, assigns and cell instances."""

    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0
        self.name = None
        self.ports, self.ranges, self.directions = [], {}, {}
        self.assigns, self.instances = [], []

    def peek(self):
        return self.tokens[self.position][:2] if self.position < len(self.tokens) else ("end", None)

    def fail(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise NetlistError(f"line {line}: {message}")

    def take(self, kind, value=None):
        token = self.peek()
        if token[0] != kind or (value is not None and token[1] != value):
            self.fail(f"expected {value or kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek() == ("symbol", value):
            self.position += 1
            return True
        return False

    def module(self):
        self.take("keyword", "module")
        self.name = self.take("name")
        self.take("symbol", "(")
        if not self.accept(")"):
            self.ports.append(self.take("name"))
            while self.accept(","):
                self.ports.append(self.take("name"))
            self.take("symbol", ")")
        self.take("symbol", ";")
        while self.peek() != ("keyword", "endmodule"):
            kind, value = self.peek()
            if kind == "keyword" and value in ("input", "output", "inout", "wire"):
                self.declaration()
            elif kind == "keyword" and value == "assign":
                self.assignment()
            elif kind == "name":
                self.instance()
            else:
                self.fail(f"unexpected {value!r} in module {self.name}")
        self.take("keyword", "endmodule")
        if self.peek()[0] != "end":
            self.fail("the netlist holds more than one module")
        missing = [port for port in self.ports if port not in self.directions]
        if missing:
            raise NetlistError(f"ports without a direction: {', '.join(missing)}")
        return self

    def declaration(self):
        kind = self.take("keyword")
        if kind == "inout":
            self.fail("inout ports are not supported")
        span = None
        if self.accept("["):
            high = self.take("number")
            self.take("symbol", ":")
            low = self.take("number")
            self.take("symbol", "]")
            span = (high, low)
        while True:
            name = self.take("name")
            if self.ranges.get(name, span) != span:
                self.fail(f"{name} is declared with two ranges")
            self.ranges[name] = span
            if kind != "wire":
                if name not in self.ports:
                    self.fail(f"{name} is declared {kind} but is not a port")
                if not re.fullmatch(r"[A-Za-z_]\w*", name):
                    self.fail(f"port {name} is no plain name")
                self.directions[name] = kind
            if not self.accept(","):
                break
        self.take("symbol", ";")

    def expression(self):
        """Bits of a net expression, most significant first: (name, index) pairs, or '0' and '1' for constants."""
        if self.accept("{"):
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take("symbol", "}")
            return bits
        kind, value = self.peek()
        if kind == "constant":
            self.position += 1
            width, digits = value.split("'")
            digits = digits[1:].replace("_", "").lower()
            if len(digits) != int(width) or set(digits) - {"0", "1"}:
                self.fail(f"constant {value} is not {width} bits of 0 and 1")
            return list(digits)
        name = self.take("name")
        if name not in self.ranges:
            self.fail(f"{name} is not declared")
        span = self.ranges[name]
        if self.accept("["):
            high = self.take("number")
            low = self.take("number") if self.accept(":") else high
            self.take("symbol", "]")
            if span is None or not min(span) <= min(high, low) <= max(high, low) <= max(span):
                self.fail(f"{name}[{high}:{low}] lies outside its declaration")
        elif span is None:
            return [(name, None)]
        else:
            high, low = span
        return bit_range(name, high, low)

    def assignment(self):
        self.take("keyword", "assign")
        target = self.expression()
        self.take("symbol", "=")
        source = self.expression()
        if len(target) != len(source):
            self.fail(f"an assign joins {len(source)} bits to {len(target)}")
        self.take("symbol", ";")
        self.assigns += list(zip(target, source))

    def instance(self):
        cell = self.take("name")
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        while not self.accept(")"):
            if pins:
                self.take("symbol", ",")
            self.take("symbol", ".")
            pin = self.take("name")
            self.take("symbol", "(")
            bits = [] if self.peek() == ("symbol", ")") else self.expression()
            self.take("symbol", ")")
            if pin in pins:
                self.fail(f"{name}: pin {pin} is connected twice")
            if len(bits) > 1:
                self.fail(f"{name}: pin {pin} is given {len(bits)} bits")
            pins[pin] = bits[0] if bits else None
        self.take("symbol", ";")
        self.instances.append((cell, name, pins))


def bit_range(name, high, low):
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def node_name(name, index=None, plain=False):
    """SPICE node of a net bit. A port keeps its name with the index appended, as the benches name the pins."""
    if not plain:
        name = re.sub(r"\W", "_", name)
    return name if index is None else f"{name}{index}"


def groups(assigns):
    """Sets of bits that assigns join into one net."""
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for target, source in assigns:
        first, second = root(target), root(source)
        if first != second:
            parent[first] = second
    found = {}
    for bit in parent:
        found.setdefault(root(bit), {root(bit)}).add(bit)
    return list(found.values())


def subcircuit(verilog, cells, directions, source="", capacitances=None):
    """SPICE text of the module of a gate netlist: its port bits, then vdd and vss.

    capacitances maps net bits, (name, index) as the netlist names them, to a capacitance in F from the net to vss.
    """
    module = Reader(verilog).module()
    nodes, owners, canonical, joins = {}, {}, {}, []

    def claim(name, owner):
        if name.lower() in RESERVED or owners.setdefault(name.lower(), owner) != owner:
            raise NetlistError(f"two nets would share the node name {name}")
        return name

    def node_of(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if bit not in nodes:
            nodes[bit] = claim(node_name(*bit, plain=bit[0] in module.directions), bit)
        return nodes[bit]

    # assigns: one node a net, a constant net on its supply
    for members in groups(module.assigns):
        supplies = {CONSTANTS[bit] for bit in members if bit in CONSTANTS}
        if len(supplies) > 1:
            raise NetlistError("an assign joins 0 and 1")
        wired = sorted(set(members) - set(CONSTANTS), key=lambda bit: (bit[0] not in module.directions, str(bit)))
        outer = [bit for bit in wired if bit[0] in module.directions]
        node, joined = (supplies.pop(), outer) if supplies else (node_of(wired[0]), outer[1:])
        for bit in wired:
            if bit in joined:
                # a node has one name, so a second port on the net is joined to it through 0 V
                joins.append((node_of(bit), node))
                canonical[node_of(bit)] = node
            else:
                nodes[bit] = node

    outer_bits = [bit for port in module.ports for bit in
                  ([(port, None)] if module.ranges[port] is None else bit_range(port, *module.ranges[port]))]
    drivers = {"vdd": ["supply"], "vss": ["supply"]}
    loads = []
    for bit in outer_bits:
        node = node_of(bit)
        if module.directions[bit[0]] == "input":
            drivers.setdefault(canonical.get(node, node), []).append(f"input {node}")
        else:
            loads.append((node, f"output {node}"))

    lines = []
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the cell netlist")
        if cell not in directions:
            raise NetlistError(f"{instance}: cell {cell} is not in the Liberty file")
        unknown = sorted(set(pins) - set(directions[cell]))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no signal pin {', '.join(unknown)}")
        missing = sorted(set(directions[cell]) - set(cells[cell]))
        if missing:
            raise NetlistError(f"{cell}: Liberty pins {', '.join(missing)} are not in the cell netlist")
        connected = []
        for pin in cells[cell]:
            direction = directions[cell].get(pin)
            bit = pins.get(pin)
            if direction is None:
                if pin not in SUPPLIES:
                    raise NetlistError(f"{cell}: pin {pin} is neither a supply nor in the Liberty file")
                connected.append(SUPPLIES[pin])
            elif bit is None and direction == "output":
                connected.append(claim(node_name(f"{instance}_{pin.lower()}"), (instance, pin)))
            elif bit is None:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
            else:
                node = node_of(bit)
                if direction == "output":
                    drivers.setdefault(canonical.get(node, node), []).append(f"{instance}.{pin}")
                elif direction == "input":
                    loads.append((node, f"{instance}.{pin}"))
                else:
                    raise NetlistError(f"{cell}: pin {pin} is {direction}")
                connected.append(node)
        lines.append(f"x{node_name(instance)} {' '.join(connected)} {cell}")

    # every load and every output port has one driver
    for node, load in loads:
        found = drivers.get(canonical.get(node, node), [])
        if len(found) != 1:
            raise NetlistError(f"{load}: net {node} has {len(found) or 'no'} drivers {', '.join(found)}".rstrip())
    for node, found in drivers.items():
        if len(found) > 1:
            raise NetlistError(f"net {node} has {len(found)} drivers: {', '.join(found)}")

    # wiring
    wires = []
    for index, (bit, value) in enumerate((capacitances or {}).items()):
        if bit not in nodes:
            raise NetlistError(f"no cell or port of the netlist uses the net {node_name(*bit, plain=True)}")
        if not value >= 0:
            raise NetlistError(f"net {node_name(*bit, plain=True)} is given a capacitance of {value}")
        wires.append(f"cwire{index} {nodes[bit]} vss {value:.6g}")

    title = f"* {module.name}, gate netlist" + (f" from {source}" if source else "")
    ports = wrap([".subckt", module.name] + [node_of(bit) for bit in outer_bits] + ["vdd", "vss"])
    joins = [f"vjoin{index} {first} {second} 0" for index, (first, second) in enumerate(joins)]
    return "\n".join([title, *ports, *lines, *joins, *wires, f".ends {module.name}", ""])


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="gate netlist written by Yosys")
    parser.add_argument("--cells", type=Path, required=True, help="the kit's SPICE netlist of the cells")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty of the same cells, read for pin directions")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    texts = {}
    for path in (args.verilog, args.cells, args.liberty):
        try:
            texts[path] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            sys.exit(f"{path}: cannot be read ({error.strerror if isinstance(error, OSError) else 'not text'})")
    try:
        text = subcircuit(texts[args.verilog], cell_pins(texts[args.cells]), pin_directions(texts[args.liberty]), source=args.verilog.name)
        with files.replacing(args.out) as (part,):
            part.write_text(text)
    except NetlistError as error:
        sys.exit(f"{args.verilog}: {error}")
    except OSError as error:
        sys.exit(f"{args.out}: cannot be written ({error.strerror})")


if __name__ == "__main__":
    main()
