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


BOOTSTRAP = """.subckt sampler vin out enable vdd vss
xboot boost cb cap_cmim w=13u l=13u
xcharge boost gate refill boost sg13_lv_pmos w=0.3u l=0.13u
xswitch out gate vin cb sg13_lv_nmos w=1u l=0.13u
xbuffer enable_bar enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire gate vss cparasitic c=3f
.ends sampler
"""


def test_boosted_group_takes_mos_pairs_on_gate_boost_and_well():
    _, devices = stress.subcircuit(BOOTSTRAP, "sampler")
    group = stress.boosted(devices)
    assert group[frozenset(("boost", "gate"))] == ["xcharge.drain-gate", "xcharge.gate-bulk"]
    assert group[frozenset(("out", "cb"))] == ["xswitch.drain-bulk"]
    assert group[frozenset(("gate", "refill"))] == ["xcharge.gate-source"]
    # the capacitor, the buffer and the switch's drain to source stay out
    assert frozenset(("boost", "cb")) not in group
    assert frozenset(("out", "vin")) not in group
    assert not any("xbuffer" in label for labels in group.values() for label in labels)
    assert len(group) == 3 + 5


def test_boosted_group_needs_every_boosted_node():
    _, devices = stress.subcircuit(BOOTSTRAP.replace("vin cb", "vin vss"), "sampler")
    with pytest.raises(SystemExit):
        stress.boosted(devices)


def test_garbled_netlist_stops():
    with pytest.raises(SystemExit):
        stress.subcircuit(BOOTSTRAP.replace("xswitch out", "+ out"), "sampler")
    with pytest.raises(SystemExit):
        stress.subcircuit(BOOTSTRAP.replace("sampler vin", "sample vin"), "sampler")


def test_bench_judges_the_boosted_group():
    text = stress.BENCH.read_text()
    lines = stress.written_lines(stress.CIRCUIT.read_text(), text)[stress.PAIRS]
    boosted = [line for line in lines if line.startswith("let boost_pairs[")]
    assert boosted and all("xdut.gate" in line or "xdut.boost" in line or "xdut.cb" in line for line in boosted)
    assert 'echo "boost_stress_v = $&boost_stress"' in text
