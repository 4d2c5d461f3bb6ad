import subprocess
import sys
from pathlib import Path

import pytest

from hibsar import gates, standby
from hibsar import kit as pdk

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = (CASES / "gates_small.v").read_text()

# pins in the order of the kit's .subckt lines, written out here to check the converter's reading of them
EXPECTED = """* small, gate netlist
.subckt small clk rst_n d1 d0 q1 q0 flag zero vdd vss
x_1_ _0_ d1 sum_inner0 vdd vss sg13g2_nand2_1
x_2_ q1 clk _0_ rst_n vdd vss sg13g2_dfrbpq_1
x_3_ q0 _3__q_n clk d0 one vdd vss sg13g2_dfrbp_1
x_4_ one vdd vss sg13g2_tiehi
x_5_ sum_inner0 d0 vdd vss sg13g2_inv_1
x_6_ flag vdd q0 vdd vss sg13g2_xor2_1
vjoin0 zero vss 0
.ends small
"""


@pytest.fixture(scope="module")
def kit():
    return (gates.cell_pins((pdk.stdcell() / standby.CELLS).read_text()),
            gates.pin_directions((pdk.stdcell() / standby.LIBERTY).read_text()))


def test_small_netlist(kit):
    assert gates.subcircuit(SMALL, *kit) == EXPECTED


def test_kit_pin_order(kit):
    cells, directions = kit
    assert cells["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert directions["sg13g2_mux2_1"] == {"X": "output", "A0": "input", "A1": "input", "S": "input"}
    assert set(cells) == set(directions)


def test_two_ports_on_one_net(kit):
    text = SMALL.replace("assign zero = 1'b0;", "assign zero = q[1];")
    assert "vjoin0 zero q1 0" in gates.subcircuit(text, *kit)


@pytest.mark.parametrize("old, new, reason", [
    ("sg13g2_inv_1 _5_", "sg13g2_inv_9 _5_", "not in the cell netlist"),
    (".Y(\\sum.inner [0])", ".Z(\\sum.inner [0])", "no signal pin Z"),
    (".RESET_B(rst_n)", ".RESET_B(rst_n),\n    .VDD(clk)", "no signal pin VDD"),
    (".A(d[0]),\n    .Y", ".Y", "input A of sg13g2_inv_1 is not connected"),
    (".A(1'b1)", ".A(1'bx)", "not 1 bits of 0 and 1"),
    (".D(_0_)", ".D(_7_)", "_7_ is not declared"),
    (".B(q[0])", ".B(q[2])", "outside its declaration"),
    (".A(d[1]),", ".A(d),", "given 2 bits"),
    ("assign zero = 1'b0;", "assign zero = 2'b01;", "joins 2 bits to 1"),
    ("assign zero = 1'b0;", "assign flag = q[0];", "drivers"),
    (".L_HI(one)", ".L_HI(_0_)", "drivers"),
])
def test_bad_netlists_fail(kit, old, new, reason):
    assert old in SMALL
    with pytest.raises(gates.NetlistError, match=reason):
        gates.subcircuit(SMALL.replace(old, new, 1), *kit)


@pytest.mark.parametrize("cut", [0.3, 0.5, 0.9])
def test_truncated_netlist_fails(kit, cut):
    with pytest.raises(gates.NetlistError):
        gates.subcircuit(SMALL[:int(len(SMALL) * cut)], *kit)


def test_garbled_netlist_fails(kit):
    for text in ["", "module small(;", SMALL.replace(";", "", 3), SMALL.replace("endmodule", "endmodule\nmodule b(); endmodule"),
                 SMALL.replace("(", "[", 1), SMALL.replace("input clk;", "input @clk;")]:
        with pytest.raises(gates.NetlistError):
            gates.subcircuit(text, *kit)


def test_garbled_cell_views_fail():
    with pytest.raises(gates.NetlistError):
        gates.cell_pins("* no cells here\n")
    with pytest.raises(gates.NetlistError):
        gates.pin_directions("library (x) { }")
    with pytest.raises(gates.NetlistError):
        gates.pin_directions("library (x) { cell (a) { pin (A) { capacitance : 1; } } }")


def convert_netlist(tmp_path, verilog):
    out = tmp_path / "hibsar_ctrl.sp"
    out.write_text("* the last good netlist\n")
    done = subprocess.run([sys.executable, "-m", "hibsar.gates", str(verilog), "--cells", str(pdk.stdcell() / standby.CELLS),
                           "--liberty", str(pdk.stdcell() / standby.LIBERTY), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, out.read_text()


@pytest.mark.parametrize("text", [None, "module small(;\n", b"\xff\xfe\x00garbage"])
def test_command_ends_a_bad_input_with_one_line(tmp_path, text):
    verilog = tmp_path / "hibsar_ctrl.v"
    if isinstance(text, bytes):
        verilog.write_bytes(text)
    elif text is not None:
        verilog.write_text(text)
    done, kept = convert_netlist(tmp_path, verilog)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "Traceback" not in done.stderr
    assert "hibsar_ctrl.v" in done.stderr
    assert kept == "* the last good netlist\n"
