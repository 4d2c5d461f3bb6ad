"""Device-stress lines of the sampler_settle bench, written from the sampler's netlist.

Every terminal pair of every sampler device goes into stress_v, the MOS pairs that touch a
boosted node or the isolated well also into boost_stress_v, and every junction's reverse bias
into junction_v. The deck holds two written groups, the saved nodes ahead of
the transient and the pairs after it, each from its marker comment to the next end marker.
--check only says whether they are current.
"""

import argparse
import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuits" / "sampler.sp"
BENCH = ROOT / "benches" / "sampler_settle.sp"
SAVED = "* sampler nodes, written by python3 -m hibsar.stress from the sampler's netlist"
PAIRS = "* stress pairs, written by python3 -m hibsar.stress from the sampler's netlist"
END = "* end of written lines"
INSTANCE = "xdut"
SUBSTRATE = "vss"
# a failed let keeps this value, which no real maximum can reach
UNSET = "1e30"

TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "cap_cmim": ("top", "bottom"),
    "isolbox": ("well", "isolation", "substrate"),
}
# wire load estimates are not devices
SKIPPED = {"cparasitic"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# nodes that stand boosted, or on the input, for the whole track time
BOOSTED = ("gate", "boost", "cb")


def subcircuit(text, name):
    """Ports and devices of one subcircuit: a list of port names and (instance, model, nodes) triples."""
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if words[0].startswith("+") or not words[0].lower().startswith("x"):
                raise SystemExit(f"{name}: cannot read '{line.strip()}'")
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nodes[-1], nodes[:-1]))
    if ports is None:
        raise SystemExit(f"no subcircuit {name}")
    return ports, devices


def bench_nodes(text, ports):
    """Bench node of each port of the instance under test, and the prefix of its inner nodes."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == INSTANCE:
            if len(words) != len(ports) + 2:
                raise SystemExit(f"{INSTANCE} has {len(words) - 2} nodes, the sampler {len(ports)} ports")
            return dict(zip(ports, words[1:-1]))
    raise SystemExit(f"no {INSTANCE} in the bench")


def junctions(model, nodes):
    """(label, anode, cathode) of each junction: its reverse bias is v(cathode) - v(anode)."""
    named = dict(zip(TERMINALS[model], nodes))
    if model == "sg13_lv_nmos":
        return [(f"{name}-bulk", named["bulk"], named[name]) for name in ("drain", "source")]
    if model == "sg13_lv_pmos":
        # the n-well of a pMOS meets the substrate too, though the device model has no terminal for it
        return ([(f"bulk-{name}", named[name], named["bulk"]) for name in ("drain", "source")]
                + [("nwell-substrate", SUBSTRATE, named["bulk"])])
    if model == "isolbox":
        return [("well-isolation", named["well"], named["isolation"]),
                ("isolation-substrate", named["substrate"], named["isolation"])]
    return []


def pairs(devices):
    """Unique node pairs with the device terminals that share them, for stress and for junctions."""
    stress, reverse = {}, {}
    for instance, model, nodes in devices:
        if model in SKIPPED:
            continue
        if model not in TERMINALS or len(nodes) != len(TERMINALS[model]):
            raise SystemExit(f"{instance}: no terminal list for {model} with {len(nodes)} nodes")
        named = list(zip(TERMINALS[model], nodes))
        for (first_name, first), (second_name, second) in itertools.combinations(named, 2):
            if first != second:
                stress.setdefault(frozenset((first, second)), []).append(f"{instance}.{first_name}-{second_name}")
        for label, anode, cathode in junctions(model, nodes):
            if anode != cathode:
                reverse.setdefault((anode, cathode), []).append(f"{instance}.{label}")
    return stress, reverse


def boosted(devices, nodes=BOOSTED):
    """MOS terminal pairs with one end on a boosted node or the isolated well, keyed like pairs()."""
    present = {node for _, model, terminals in devices if model in MOS for node in terminals}
    missing = [node for node in nodes if node not in present]
    if missing:
        raise SystemExit(f"no MOS terminal on {', '.join(missing)}")
    found = {}
    for instance, model, terminals in devices:
        if model not in MOS:
            continue
        named = list(zip(TERMINALS[model], terminals))
        for (first_name, first), (second_name, second) in itertools.combinations(named, 2):
            if first != second and (first in nodes or second in nodes):
                found.setdefault(frozenset((first, second)), []).append(f"{instance}.{first_name}-{second_name}")
    return found


def probe(node, mapping):
    node = mapping.get(node, f"{INSTANCE}.{node}")
    return "0" if node == "0" else f"v({node})"


def difference(first, second, signed=False):
    if second == "0":
        value = first
    elif first == "0":
        value = f"-{second}"
    else:
        value = f"{first} - {second}"
    return value if signed else f"abs({value})"


def block(name, entries, expression, mapping):
    lines = [f"let {name} = vector({len(entries)}) * 0 - {UNSET}"]
    for index, (nodes, _) in enumerate(entries):
        lines.append(f"let {name}[{index}] = vecmax({expression(*(probe(node, mapping) for node in nodes))})")
    labels = [",".join(sharing) for _, sharing in entries]
    lines.append(f"set {name}_labels = ( {labels[0]}")
    lines += [f"+ {label}" for label in labels[1:]]
    lines.append("+ )")
    return lines


def written_lines(circuit_text, bench_text):
    ports, devices = subcircuit(circuit_text, "sampler")
    mapping = bench_nodes(bench_text, ports)
    stress, reverse = pairs(devices)
    stress_entries = [(tuple(sorted(nodes, key=str)), sharing) for nodes, sharing in stress.items()]
    boost_entries = [(tuple(sorted(nodes, key=str)), sharing) for nodes, sharing in boosted(devices).items()]
    reverse_entries = list(reverse.items())
    nodes = sorted({mapping.get(node, f"{INSTANCE}.{node}") for entry in stress_entries for node in entry[0]} - {"0"})
    saved = ["save " + " ".join(nodes)]
    written = block("stress_pairs", stress_entries, difference, mapping)
    written += block("boost_pairs", boost_entries, difference, mapping)
    written += block("junction_pairs", reverse_entries, lambda anode, cathode: difference(cathode, anode, signed=True), mapping)
    return {SAVED: saved, PAIRS: written}


def rewrite(bench_text, groups):
    current = bench_text.splitlines()
    for marker, lines in groups.items():
        if current.count(marker) != 1:
            raise SystemExit(f"the bench needs one '{marker}' line")
        start = current.index(marker)
        if END not in current[start:]:
            raise SystemExit(f"no '{END}' line after '{marker}'")
        stop = current.index(END, start)
        current = current[:start + 1] + lines + current[stop:]
    return "\n".join(current) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true", help="exit 1 if the bench's written lines are out of date")
    args = parser.parse_args()
    bench_text = BENCH.read_text()
    updated = rewrite(bench_text, written_lines(CIRCUIT.read_text(), bench_text))
    if args.check:
        if updated != bench_text:
            print(f"{BENCH.relative_to(ROOT)}: stress pairs out of date, run python3 -m hibsar.stress")
            sys.exit(1)
        return
    BENCH.write_text(updated)


if __name__ == "__main__":
    main()
