import pytest

from hibsar import stress

CIRCUIT = """.subckt sampler vin gate_in vdd vss
xswitch out gate_in vin well sg13_lv_nmos w=1u l=0.13u
xwell well vdd vss isolbox w=2u l=2u
xwire out vss cparasitic c=1f
.ends sampler
"""


def test_bench_lines_are_current():
    text = stress.BENCH.read_text()
    assert stress.rewrite(text, stress.written_lines(stress.CIRCUIT.read_text(), text)) == text


def test_pairs_and_junctions_of_a_small_circuit():
    _, devices = stress.subcircuit(CIRCUIT, "sampler")
    pairs, reverse = stress.pairs(devices)
    assert frozenset(("gate_in", "well")) in pairs and frozenset(("out", "vin")) in pairs
    assert len(pairs) == 6 + 3
    # reverse bias is cathode minus anode: drain and source over the bulk, isolation over well and substrate
    assert set(reverse) == {("well", "out"), ("well", "vin"), ("well", "vdd"), ("vss", "vdd")}


def test_unknown_device_stops():
    with pytest.raises(SystemExit):
        stress.pairs(stress.subcircuit(CIRCUIT.replace("isolbox", "mystery"), "sampler")[1])
