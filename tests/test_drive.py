import math
from pathlib import Path

import pytest

from hibsar import drive, gates, standby
from hibsar import kit as pdk
from hibsar.benches import whole
from hibsar.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = (CASES / "drive_small.v").read_text()
# a small parasitics file written here for the reader's tests
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "small_ctrl"
*VENDOR "hand-written test case"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 net1
*2 net2
*3 q
*4 clk
*5 pre
*6 track
*7 up_p[0]
*8 up_p[1]
*9 state\\$_DFF_PN0_
*10 _1_
*11 _2_
*12 place3
*13 output4
*14 output5
*15 output6

*PORTS
clk I
pre O
track O
up_p[0] O
up_p[1] O

*D_NET *5 0.011172
*CONN
*P pre O
*I *12:X O *D sg13g2_buf_8
*CAP
1 pre 0.00153013
2 *12:X 0.00285948
3 *5:8 0.00438961
4 *5:8 *3 0.000273794
5 *5:8 *6 0.00166712
6 pre *7 0.000451886
*RES
1 *12:X *5:8 47.0776
2 *5:8 pre 15.6992
*END

*D_NET *6 0.00375712
*CONN
*P track O
*I *13:X O *D sg13g2_buf_1
*CAP
1 track 0.000812
2 *13:X 0.000637
3 *6:4 0.000641
4 *5:8 *6 0.00166712
*RES
1 *13:X *6:4 46.1688
2 *6:4 track 27.9904
*END

*D_NET *7 0.004672
*CONN
*P up_p[0] O
*I *14:X O *D sg13g2_buf_1
*CAP
1 up_p[0] 0.00151
2 *14:X 0.00092
3 *7:3 0.001790114
4 pre *7 0.000451886
*RES
1 *14:X *7:3 30.2
2 *7:3 up_p[0] 12.5
*END

*D_NET *8 0.001
*CONN
*P up_p[1] O
*I *15:X O *D sg13g2_buf_2
*CAP
1 up_p[1] 0.0004
2 *15:X 0.0006
*RES
1 *15:X up_p[1] 20
*END

*D_NET *3 0.00347379
*CONN
*I *9:Q O *D sg13g2_dfrbpq_1
*I *10:A I *D sg13g2_inv_1
*I *12:A I *D sg13g2_buf_8
*I *14:A I *D sg13g2_buf_1
*CAP
1 *9:Q 0.0011
2 *3:2 0.0021
3 *5:8 *3 0.000273794
*RES
1 *9:Q *3:2 10
2 *3:2 *10:A 5
3 *3:2 *12:A 7
4 *3:2 *14:A 9
*END
"""
SMALL_PORTS = ["pre", "track", "up_p0", "up_p1"]


@pytest.fixture(scope="module")
def liberty():
    path = pdk.stdcell() / standby.LIBERTY
    if not path.is_file():
        pytest.fail(f"the kit's Liberty file is missing: {path}")
    return path.read_text()


def flow_folder(tmp_path, verilog=VERILOG, spef=SPEF):
    design = tmp_path / "results" / drive.DESIGN
    design.mkdir(parents=True)
    (design / "6_final.v").write_text(verilog)
    (design / "6_final.spef").write_text(spef)
    return tmp_path


# readers

def test_drivers_of_the_small_netlist(liberty):
    found = drive.drivers(VERILOG, gates.pin_directions(liberty), SMALL_PORTS)
    assert found == {"pre": ("place3", "sg13g2_buf_8", "X"), "track": ("output4", "sg13g2_buf_1", "X"),
                     "up_p0": ("output5", "sg13g2_buf_1", "X"), "up_p1": ("output6", "sg13g2_buf_2", "X")}


def test_port_capacitance_and_driver_from_spef():
    nets = drive.spef_nets(SPEF)
    assert set(nets) == {"pre", "track", "up_p0", "up_p1"}
    assert nets["pre"] == (pytest.approx(11.172e-15), pytest.approx(62.7768), "place3", "X", "sg13g2_buf_8")
    assert nets["up_p0"][:2] == (pytest.approx(4.672e-15), pytest.approx(42.7))
    assert nets["up_p1"][:2] == (pytest.approx(1.0e-15), pytest.approx(20))
    in_other_units = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    assert drive.spef_nets(in_other_units)["pre"][:2] == (pytest.approx(11.172e-18), pytest.approx(62776.8))


def test_route_resistance_follows_the_tree():
    # a branch off the path to the port does not count
    resistors = [["1", "*1:X", "*9:1", "40"], ["2", "*9:1", "*9:2", "25"], ["3", "*9:2", "port", "10"], ["4", "*9:1", "*2:A", "500"]]
    assert drive.path_resistance(resistors, "*1:X", "port", "net") == pytest.approx(75)
    assert drive.path_resistance(resistors, "port", "*1:X", "net") == pytest.approx(75)
    assert drive.path_resistance([], "*1:X", "port", "net") == 0
    with pytest.raises(drive.DriveError, match="do not join"):
        drive.path_resistance(resistors[:2], "*1:X", "port", "net")
    with pytest.raises(drive.DriveError, match="unread resistor"):
        drive.path_resistance([["1", "*1:X", "port"]], "*1:X", "port", "net")


def test_routed_lines(tmp_path, liberty):
    found = drive.routed_lines(flow_folder(tmp_path), liberty, SMALL_PORTS)
    assert found["pre"] == ("place3", "sg13g2_buf_8", "X", pytest.approx(11.172e-15), pytest.approx(62.7768))
    assert found["track"] == ("output4", "sg13g2_buf_1", "X", pytest.approx(3.75712e-15), pytest.approx(74.1592))


def test_missing_port(tmp_path, liberty):
    with pytest.raises(drive.DriveError, match="no port sleep"):
        drive.drivers(VERILOG, gates.pin_directions(liberty), ["pre", "sleep"])
    with pytest.raises(drive.DriveError, match="no output"):
        drive.drivers(VERILOG, gates.pin_directions(liberty), ["clk"])
    without_track = SPEF.replace("*P track O", "")
    with pytest.raises(drive.DriveError, match="no net on port track"):
        drive.routed_lines(flow_folder(tmp_path, spef=without_track), liberty, SMALL_PORTS)


def test_missing_files(tmp_path, liberty):
    folder = flow_folder(tmp_path)
    (folder / "results" / drive.DESIGN / "6_final.spef").unlink()
    with pytest.raises(drive.DriveError, match="cannot be read"):
        drive.routed_lines(folder, liberty, SMALL_PORTS)


def test_garbled_netlist(liberty):
    directions = gates.pin_directions(liberty)
    with pytest.raises(drive.DriveError, match="cannot be read"):
        drive.drivers(VERILOG.replace(".X(track));", ".X(track);"), directions, SMALL_PORTS)
    twice = VERILOG.replace(" sg13g2_fill_1", " sg13g2_buf_1 extra (.A(q),\n    .X(track));\n sg13g2_fill_1")
    with pytest.raises(drive.DriveError, match="2 cell outputs"):
        drive.drivers(twice, directions, SMALL_PORTS)
    undriven = VERILOG.replace(" sg13g2_buf_1 output4 (.A(net1),\n    .X(track));\n", "")
    with pytest.raises(drive.DriveError, match="no cell outputs"):
        drive.drivers(undriven, directions, SMALL_PORTS)


def test_garbled_spef():
    with pytest.raises(drive.DriveError, match="capacitance unit"):
        drive.spef_nets(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(drive.DriveError, match="resistance unit"):
        drive.spef_nets(SPEF.replace("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"))
    with pytest.raises(drive.DriveError, match="does not end"):
        drive.spef_nets(SPEF[:SPEF.rindex("*END")])
    with pytest.raises(drive.DriveError, match="unread capacitor"):
        drive.spef_nets(SPEF.replace("2 *12:X 0.00285948", "2 *12:X 0.0028x5948"))
    with pytest.raises(drive.DriveError, match="add up"):
        drive.spef_nets(SPEF.replace("*D_NET *5 0.011172", "*D_NET *5 0.022344"))
    with pytest.raises(drive.DriveError, match="name map"):
        drive.spef_nets(SPEF.replace("*12 place3\n", ""))
    with pytest.raises(drive.DriveError, match="no net"):
        drive.spef_nets(SPEF[:SPEF.index("*D_NET")])


def test_netlist_and_spef_from_different_runs(tmp_path, liberty):
    other = SPEF.replace("*I *12:X O *D sg13g2_buf_8", "*I *12:X O *D sg13g2_buf_4")
    with pytest.raises(drive.DriveError, match="same flow run"):
        drive.routed_lines(flow_folder(tmp_path, spef=other), liberty, SMALL_PORTS)


# resistance

def test_line_delay_limits():
    # a step gives RC ln 2, a slow ramp RC
    assert drive.line_delay(1e-9, edge=1e-15) == pytest.approx(1e-9 * math.log(2), rel=1e-3)
    assert drive.line_delay(1e-13, edge=50e-12) == pytest.approx(1e-13, rel=1e-3)
    assert drive.line_delay(0) == 0


@pytest.mark.parametrize("ohm", [300.0, 4000.0, 20000.0])
def test_fitted_resistance_known_answer(ohm):
    light, heavy = (drive.line_delay(ohm * load) for load in drive.LOADS)
    assert drive.fitted_resistance(light, heavy) == pytest.approx(ohm, rel=1e-4)
    # the intrinsic delay of a cell does not move it
    assert drive.fitted_resistance(light + 30e-12, heavy + 30e-12) == pytest.approx(ohm, rel=1e-4)


def test_fitted_resistance_fails_without_growth():
    with pytest.raises(MeasurementError):
        drive.fitted_resistance(40e-12, 40e-12)
    with pytest.raises(MeasurementError):
        drive.fitted_resistance(40e-12, 30e-12)


def test_arcs_of_kit_cells(liberty):
    cells = standby.liberty_cells(liberty, ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1"])
    assert drive.arcs(cells["sg13g2_buf_1"], "X") == [("A", {}, True)]
    assert drive.arcs(cells["sg13g2_inv_1"], "Y") == [("A", {}, False)]
    assert drive.arcs(cells["sg13g2_nand2_1"], "Y") == [("A", {"B": 1}, False), ("B", {"A": 1}, False)]
    with pytest.raises(drive.DriveError, match="flop"):
        drive.arcs(cells["sg13g2_dfrbpq_1"], "Q")


IDEAL = """.subckt ideal_buffer X A VDD VSS
efollow inner VSS A VSS 1
rout inner X 2k
.ends
.subckt ideal_inverter Y A VDD VSS
einvert inner VSS VDD A 1
rout inner Y 5k
.ends
"""


@pytest.mark.parametrize("name, output, function, ohm", [("ideal_buffer", "X", "A", 2000), ("ideal_inverter", "Y", "!A", 5000)])
def test_ideal_cell_known_answer(tmp_path, name, output, function, ohm):
    library = tmp_path / "ideal.spice"
    library.write_text(IDEAL)
    cell = standby.Cell(name, ["A"], {output: standby.python_expression(function)})
    rise, fall = drive.output_resistance(cell, [output, "A", "VDD", "VSS"], output, "tt", 1.2, 27, library, tmp_path / "run")
    assert rise == pytest.approx(ohm, rel=0.02)
    assert fall == pytest.approx(ohm, rel=0.02)


def test_largest_arc_in_both_orders(monkeypatch, liberty):
    nand = standby.liberty_cells(liberty, ["sg13g2_nand2_1"])["sg13g2_nand2_1"]
    for first, second in ((1000.0, 3000.0), (3000.0, 1000.0)):
        resistances = {0: first, 1: second}

        def fake_run(deck, folder):
            lines = []
            for index, ohm in resistances.items():
                for load_index, load in enumerate(drive.LOADS):
                    delay = 20e-12 + drive.line_delay(ohm * load)
                    lines += [f"rise{index}_{load_index} = {delay:.9e}", f"fall{index}_{load_index} = {0.5 * delay:.9e}"]
            return "\n".join(lines)

        monkeypatch.setattr(pdk, "run", fake_run)
        rise, fall = drive.output_resistance(nand, ["Y", "A", "B", "VDD", "VSS"], "Y", "tt", 1.2, 27, "cells.spice", "unused")
        assert rise == pytest.approx(3000.0, rel=1e-3)
        assert fall < rise
    assert drive.worst(1000.0, 3000.0) == drive.worst(3000.0, 1000.0) == 3000.0


def test_missing_delay_fails(monkeypatch, liberty):
    buffer = standby.liberty_cells(liberty, ["sg13g2_buf_1"])["sg13g2_buf_1"]
    monkeypatch.setattr(pdk, "run", lambda deck, folder: "rise0_0 = 1e-11\nfall0_0 = 1e-11\nrise0_1 = 3e-11\n")
    with pytest.raises(MeasurementError, match="fall0_1"):
        drive.output_resistance(buffer, ["X", "A", "VDD", "VSS"], "X", "tt", 1.2, 27, "cells.spice", "unused")


# table and its check

def small_table(tmp_path):
    lines = {port: drive.Line(f"output{index}", "sg13g2_buf_1", "X", (2 + index % 5) * 1e-15, 30.0) for index, port in enumerate(drive.PORTS)}
    lines["pre"] = drive.Line("place1", "sg13g2_buf_8", "X", 11e-15, 60.0)
    resistances = {("sg13g2_buf_1", corner): (4000.0 + step, 3500.0 + step) for step, corner in enumerate(drive.CORNERS)}
    resistances |= {("sg13g2_buf_8", corner): (500.0 - step, 520.0 - step) for step, corner in enumerate(drive.CORNERS)}
    table, include = tmp_path / "lines.csv", tmp_path / "lines.sp"
    drive.write(lines, resistances, "small", table, include)
    return lines, table, include


def test_table_round_trip(tmp_path):
    lines, table, include = small_table(tmp_path)
    assert table.read_text().startswith("# generated by python3 -m hibsar.drive")
    assert include.read_text().startswith("* generated by python3 -m hibsar.drive")
    rows = drive.table(table)
    assert drive.line_drive(rows["pre"], "tt") == (580.0, pytest.approx(11e-15))
    assert drive.line_drive(rows["track"], "fast")[0] == 4032.0
    assert drive.stale(rows, lines) == []
    text = include.read_text()
    assert ".subckt drive_pre source line\nrdrive source line {vdd < 1.170 ? 579.0 : (vdd < 1.260 ? 580.0 : 578.0)}\n" in text
    assert "xroute line 0 cparasitic c=11.0000f" in text


def test_stale_table(tmp_path):
    lines, table, _ = small_table(tmp_path)
    rows = drive.table(table)
    changed = dict(lines, track=lines["track"]._replace(instance="output9", cell="sg13g2_buf_2"))
    assert drive.stale(rows, changed) == ["track is driven by sg13g2_buf_2 (output9), and the table has sg13g2_buf_1"]
    longer = dict(lines, pre=lines["pre"]._replace(capacitance=14e-15))
    assert drive.stale(rows, longer) == ["pre carries 14.00 fF of route, and the table has 11.00 fF"]
    # within 20 %, or within 1 fF on a short route
    assert drive.stale(rows, dict(lines, pre=lines["pre"]._replace(capacitance=12.9e-15))) == []
    assert drive.stale(rows, dict(lines, track=lines["track"]._replace(capacitance=lines["track"].capacitance + 0.9e-15))) == []


def test_missing_or_garbled_table(tmp_path):
    _, table, _ = small_table(tmp_path)
    text = table.read_text()
    with pytest.raises(drive.DriveError, match="cannot be read"):
        drive.table(tmp_path / "absent.csv")
    table.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sleep,")))
    with pytest.raises(drive.DriveError, match="no row for sleep"):
        drive.table(table)
    table.write_text(text.replace(",11.0000,", ",11.0x00,"))
    with pytest.raises(drive.DriveError, match="no number"):
        drive.table(table)
    table.write_text(text.replace("route_ff", "route"))
    with pytest.raises(drive.DriveError, match="columns"):
        drive.table(table)


def test_whole_circuit_lines_from_the_committed_table():
    assert set(whole.ANALOG_OUTPUTS) == set(drive.PORTS)
    rows = drive.table()
    lines = whole.controller("controller.vvp", "slow")
    for name in whole.ANALOG_OUTPUTS:
        resistance, capacitance = drive.line_drive(rows[name], "slow")
        assert f"r{name}_drive {name}_cell {name} {resistance:.1f}" in lines
        assert f"x{name}_route {name} 0 cparasitic c={capacitance * 1e15:.4f}f" in lines
    with pytest.raises(drive.DriveError):
        whole.controller("controller.vvp", "typical")


def test_check_command_on_a_flow_folder(tmp_path, liberty, monkeypatch, capsys):
    folder = flow_folder(tmp_path / "flow")
    monkeypatch.setattr(drive, "PORTS", SMALL_PORTS)
    lines = drive.routed_lines(folder, liberty, SMALL_PORTS)
    resistances = {(line.cell, corner): (4000.0, 3500.0) for line in lines.values() for corner in drive.CORNERS}
    table = tmp_path / "lines.csv"
    drive.write(lines, resistances, "flow", table, tmp_path / "lines.sp")
    monkeypatch.setattr("sys.argv", ["drive", "--check", str(folder), "--out", str(table)])
    drive.main()
    assert capsys.readouterr().out == ""
    table.write_text(table.read_text().replace("output6,sg13g2_buf_2", "output6,sg13g2_buf_1"))
    with pytest.raises(SystemExit, match="(?s)up_p1 is driven by sg13g2_buf_2 .*rerun python3 -m hibsar.drive"):
        drive.main()
