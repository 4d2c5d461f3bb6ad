import re
from pathlib import Path

import pytest

from hibsar import gates, power_check, standby
from hibsar import kit as pdk
from hibsar.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
# a small parasitics file written here for the reader's tests
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "small"
*DATE "written by hand for tests/test_power_check.py"
*VENDOR "hibsar"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _0_
*2 sum\\.inner[0]
*3 one
*4 _1_
*5 _2_
*6 _4_

*PORTS
clk I
d[0] I
q[1] O

*D_NET *1 0.0025
*CONN
*I *4:Y O *D sg13g2_nand2_1
*I *5:D I *D sg13g2_dfrbpq_1
*CAP
1 *4:Y 0.001
2 *5:D 0.0012
3 *5:D *2:1 0.0003
*RES
1 *4:Y *5:D 40.5
*END

*D_NET *2 0.00175
*CONN
*I *4:B I *D sg13g2_nand2_1
*CAP
1 *2:1 0.00145
2 *2:1 *5:D 0.0003
*RES
1 *2:1 *4:B 12
*END

*D_NET d[0] 0.004
*CONN
*P d[0] I
*CAP
1 d[0] 0.004
*END

*D_NET *3 0
*CONN
*I *6:L_HI O *D sg13g2_tiehi
*CAP
*END
"""
SMALL = (CASES / "gates_small.v").read_text()

LOG = """time_ps clk rst_n pd cal cal_load cal_word_in cmp_p cmp_n
0 0 1 1 0 0 0000 0 1
2000 0 0 1 0 0 0000 0 1
6250 1 0 1 0 0 0000 0 1
6250 1 0 1 0 0 0000 0 1
7250 1 0 1 0 0 0100 1 0
12500 0 1 1 0 0 0100 1 0
"""


def test_known_pwl():
    changes = [(0.0, 0), (6.25e-9, 1), (12.5e-9, 0)]
    assert power_check.pwl_source("clk", "clk", changes) == \
        "vclk clk 0 pwl(0 0 6.2000n 0 6.3000n 1.2 12.4500n 1.2 12.5500n 0)"
    assert power_check.pwl_source("pd", "pd", [(0.0, 1)]) == "vpd pd 0 1.2"
    assert power_check.pwl_source("rst_n", "rst_n", [(0.0, 1), (2e-9, 0)], high=1.0, edge=1e-9) == \
        "vrst_n rst_n 0 pwl(0 1 1.5000n 1 2.5000n 0)"


def test_long_pwl_is_continued():
    changes = [(0.0, 0)] + [(index * 6.25e-9, index % 2) for index in range(1, 60)]
    text = power_check.pwl_source("clk", "clk", changes)
    lines = text.splitlines()
    assert len(lines) > 1 and all(line.startswith("+ ") for line in lines[1:])
    points = re.findall(r"(\S+)n ([\d.]+)", text)
    assert len(points) == 2 * 59
    assert points[-1] == ("368.8000", "1.2")


@pytest.mark.parametrize("changes", [[], [(1e-9, 0)], [(0.0, 0), (1e-9, 1), (1.05e-9, 0)], [(0.0, 0), (1e-9, 0)]])
def test_bad_pwl_fails(changes):
    with pytest.raises(MeasurementError):
        power_check.pwl_source("clk", "clk", changes)


def test_known_capacitances():
    found = power_check.spef_capacitances(SPEF)
    assert found == pytest.approx({"_0_": 2.5e-15, "sum\\.inner[0]": 1.75e-15, "d[0]": 4e-15, "one": 0.0}, abs=1e-21)
    femto = power_check.spef_capacitances(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert femto["_0_"] == pytest.approx(2.5e-18)


def test_net_names_of_the_spef():
    assert power_check.spef_bit("sum\\.inner[0]") == ("sum.inner", 0)
    assert power_check.spef_bit("code\\[10\\]") == ("code[10]", None)
    assert power_check.spef_bit("d[0]") == ("d", 0)
    assert power_check.spef_bit("net12") == ("net12", None)


@pytest.mark.parametrize("old, new", [
    ("*D_NET *1 0.0025", "*D_NET *1 0.005"),
    ("*D_NET *1 0.0025", "*D_NET *1 0.00125"),
    ("1 *4:Y 0.001", "1 *4:Y 0.0x01"),
    ("*D_NET *2 0.00175", "*D_NET *7 0.00175"),
    ("*D_NET *2 0.00175", "*D_NET *1 0.00175"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO"),
    ("*C_UNIT 1 PF\n", ""),
    ("*RES\n1 *2:1 *4:B 12\n*END\n", "*RES\n1 *2:1 *4:B 12\n"),
    ("*D_NET *3 0\n", "*D_NET *3\n"),
])
def test_garbled_spef_fails(old, new):
    assert old in SPEF
    with pytest.raises(MeasurementError):
        power_check.spef_capacitances(SPEF.replace(old, new, 1))


@pytest.mark.parametrize("cut", [0.0, 0.5, 0.8])
def test_truncated_spef_fails(cut):
    with pytest.raises(MeasurementError):
        power_check.spef_capacitances(SPEF[:int(len(SPEF) * cut)])


@pytest.fixture(scope="module")
def kit():
    return (gates.cell_pins((pdk.stdcell() / standby.CELLS).read_text()),
            gates.pin_directions((pdk.stdcell() / standby.LIBERTY).read_text()))


def test_capacitances_on_the_subcircuit(kit):
    capacitances = {power_check.spef_bit(net): value for net, value in power_check.spef_capacitances(SPEF).items()}
    text = gates.subcircuit(SMALL, *kit, capacitances=capacitances)
    assert re.findall(r"(?m)^cwire\d+ .*$", text) == ["cwire0 _0_ vss 2.5e-15", "cwire1 sum_inner0 vss 1.75e-15",
                                                      "cwire2 d0 vss 4e-15", "cwire3 one vss 0"]
    assert text.index("cwire3") < text.index(".ends small")
    with pytest.raises(gates.NetlistError, match="no cell or port"):
        gates.subcircuit(SMALL, *kit, capacitances={("sum.inner", 3): 1e-15})
    with pytest.raises(gates.NetlistError, match="capacitance of"):
        gates.subcircuit(SMALL, *kit, capacitances={("one", None): -1e-15})


def test_clock_gate_pins(kit):
    cells, directions = kit
    assert directions["sg13g2_slgcp_1"] == {"GCLK": "output", "CLK": "input", "GATE": "input", "SCE": "input"}
    assert cells["sg13g2_slgcp_1"] == ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]


def test_known_port_loads():
    text = ("set_load -pin_load 0.0400 [get_ports {cmp_clk}]\nset_load -pin_load 0.0200 [get_ports {dout[9]}]\n"
            "set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cal}]\n")
    assert power_check.port_loads(text) == {("cmp_clk", None): pytest.approx(40e-15), ("dout", 9): pytest.approx(20e-15)}
    for bad in (text.replace("0.0400", "O.04"), text + "set_load -pin_load 0.01 [get_ports {cmp_clk}]\n",
                "set_units -capacitance fF\n" + text, text.replace("[get_ports {dout[9]}]", "$chip")):
        with pytest.raises(MeasurementError):
            power_check.port_loads(bad)


def test_known_stimulus():
    changes = power_check.stimulus(LOG)
    assert changes["clk"] == [(0.0, 0), (6.25e-9, 1), (12.5e-9, 0)]
    assert changes["rst_n"] == [(0.0, 1), (2e-9, 0), (12.5e-9, 1)]
    assert changes["cal_word_in2"] == [(0.0, 0), (7.25e-9, 1)]
    assert changes["cal_word_in3"] == changes["cal_word_in0"] == [(0.0, 0)]
    assert changes["cmp_p"] == [(0.0, 0), (7.25e-9, 1)] and changes["cmp_n"] == [(0.0, 1), (7.25e-9, 0)]
    assert power_check.rising_edges(changes["clk"]) == [6.25e-9]


@pytest.mark.parametrize("old, new", [
    ("time_ps clk", "time clk"),
    ("7250 1 0 1 0 0 0100", "7250 1 0 1 0 0 01x0"),
    ("7250 1 0 1 0 0 0100", "7250 1 0 1 0 0 100"),
    ("12500 0 1", "5000 0 1"),
    ("0 0 1 1 0 0 0000 0 1\n", ""),
    ("12500 0 1 1 0 0 0100 1 0", "12500 0 1 1 0 0 0100 1"),
])
def test_garbled_stimulus_fails(old, new):
    assert old in LOG
    with pytest.raises(MeasurementError):
        power_check.stimulus(LOG.replace(old, new, 1))


def levels(dvalid, raw, dout):
    found = {"dvalid": dvalid}
    found |= {f"raw{bit}": raw >> bit & 1 for bit in range(11)}
    found |= {f"dout{bit}": dout >> bit & 1 for bit in range(10)}
    return found


def test_codes_at_dvalid():
    outputs = ["dvalid"] + [f"raw{bit}" for bit in range(11)] + [f"dout{bit}" for bit in range(10)]
    samples = [levels(0, 5, 3), levels(1, 1747, 819), levels(0, 1747, 819), levels(1, 823, 386)]
    values = {f"{node}_at{index}": 1.2 * sample[node] for index, sample in enumerate(samples) for node in outputs}
    values["raw0_at1"] = 1.1
    found = power_check.frame_codes(values, [1e-9 * index for index in range(4)], outputs)
    assert found == [(1747, 819), (823, 386)]
    power_check.check_codes(found, [(1747, 819), (823, 386)])
    for expected in ([(1747, 819), (823, 387)], [(823, 386), (1747, 819)], [(1747, 819)], [(1747, 819), (823, 386), (77, 36)]):
        with pytest.raises(MeasurementError):
            power_check.check_codes(found, expected)
    values["raw0_at1"] = 0.6
    with pytest.raises(MeasurementError, match="raw0"):
        power_check.frame_codes(values, [1e-9 * index for index in range(4)], outputs)


def test_deck_for_two_frames():
    sources = {"clk": [(0.0, 0), (6.25e-9, 1)], "rst_n": [(0.0, 1), (2e-9, 0)]}
    window = (5.25e-9, 5.25e-9 + 2 * 200e-9)
    text, outputs = power_check.deck("small.sp", "small", ["clk", "rst_n", "dvalid", "vdd", "vss"], sources,
                                     {"dvalid": 20e-15}, window[1] + 5e-9, window, [9.25e-9])
    assert "xdut clk rst_n dvalid supply 0 small" in text.splitlines()
    assert "vsupply supply 0 pwl(0 0 1n 1.2)" in text.splitlines()
    assert "cload_dvalid dvalid 0 2e-14" in text.splitlines()
    assert "fcharge 0 charge vsupply 1" in text.splitlines() and "ccharge charge 0 1e-12" in text.splitlines()
    assert re.findall(r"meas tran charge\d+ find v\(charge\) at=(\S+)n", text) == ["5.2500", "205.2500", "405.2500"]
    assert len(outputs) == 22 and "meas tran dout9_at0 find v(dout9) at=9.2500n" in text


def test_an_incomplete_flow_folder_fails(tmp_path):
    design = tmp_path / "results" / "ihp-sg13g2" / "hibsar_ctrl" / "base"
    design.mkdir(parents=True)
    (design / "6_final.v").write_text("module hibsar_ctrl (); endmodule\n")
    with pytest.raises(SystemExit, match="6_final.sdc is missing"):
        power_check.main([str(tmp_path), "--out", str(tmp_path / "check")])
    with pytest.raises(SystemExit):
        power_check.main([str(tmp_path), "--frames", "0"])
