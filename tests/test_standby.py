import re
from pathlib import Path

import pytest

from hibsar import gates, standby
from hibsar import kit as pdk
from hibsar.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
USED = ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_tiehi"]


@pytest.fixture(scope="module")
def kit():
    cells, liberty = pdk.stdcell() / standby.CELLS, pdk.stdcell() / standby.LIBERTY
    if not cells.is_file() or not liberty.is_file():
        pytest.fail(f"the kit's cell views are missing under {pdk.stdcell()}")
    return gates.cell_pins(cells.read_text()), standby.liberty_cells(liberty.read_text(), USED)


def netlist(kit, name):
    return standby.Netlist((CASES / name).read_text(), *kit)


def test_liberty_functions(kit):
    _, cells = kit
    flop = cells["sg13g2_dfrbpq_1"]
    assert flop.inputs == ["CLK", "D", "RESET_B"]
    assert (flop.flop["next"], flop.flop["clock"]) == ("D", "CLK")
    assert standby.evaluate(flop.flop["clear"], {"RESET_B": 0}) == 1
    nand = cells["sg13g2_nand2_1"].outputs["Y"]
    assert [standby.evaluate(nand, {"A": a, "B": b}) for a, b in ((0, 0), (0, 1), (1, 0), (1, 1))] == [1, 1, 1, 0]
    mux = standby.python_expression("(!S*A0)+(S*A1)")
    assert [standby.evaluate(mux, {"S": s, "A0": 0, "A1": 1}) for s in (0, 1)] == [0, 1]



def test_clock_gate_latch():
    liberty = (pdk.stdcell() / standby.LIBERTY).read_text()
    gate = standby.liberty_cells(liberty, ["sg13g2_slgcp_1"])["sg13g2_slgcp_1"]
    assert gate.inputs == ["CLK", "GATE", "SCE"]
    assert gate.latch["node"] == "int_GATE"
    follows = [standby.latch_state(gate, {"CLK": 0, "GATE": g, "SCE": s}, 1 - (g | s)) for g in (0, 1) for s in (0, 1)]
    assert follows == [0, 1, 1, 1]
    held = [standby.latch_state(gate, {"CLK": 1, "GATE": g, "SCE": 0}, state) for g in (0, 1) for state in (0, 1)]
    assert held == [0, 1, 0, 1]
    assert standby.evaluate(gate.outputs["GCLK"], {"CLK": 1, "int_GATE": 1}) == 1
    assert standby.evaluate(gate.outputs["GCLK"], {"CLK": 0, "int_GATE": 1}) == 0


@pytest.mark.parametrize("table", ['"L L : - : L, H L : - : Q"', '"L L : - : L, H : - : N"', '"L L : L : L"'])
def test_unread_state_table_fails(table):
    cell = "\n".join(['cell (g) {', f'statetable ("CLK GATE", "node") {{ table : {table}; }}',
                      'pin (node) {', 'direction : internal;', '}', 'pin (CLK) {', 'direction : input;', '}',
                      'pin (GATE) {', 'direction : input;', '}', 'pin (Q) {', 'direction : output;',
                      'state_function : "CLK * node";', '}', '}'])
    with pytest.raises(MeasurementError, match="state table"):
        standby.liberty_cells(cell, ["g"])

def test_liberty_rejects_what_it_cannot_read():
    with pytest.raises(MeasurementError):
        standby.python_expression("A & B")
    with pytest.raises(MeasurementError):
        standby.liberty_cells("cell (x) { pin (A) { direction : input; } }", ["x"])
    with pytest.raises(MeasurementError):
        standby.liberty_cells("cell (x) { pin (A) { direction : input; }", ["x"])
    with pytest.raises(MeasurementError):
        standby.liberty_cells("", ["x"])


def test_power_down_state_and_groups(kit):
    found = netlist(kit, "standby_small.sp").groups()
    # pd is high, so the flop holds 1, its inverse 0, and the nand sees 1 and 0
    assert found == {("sg13g2_dfrbpq_1", (("CLK", 0), ("D", 1), ("RESET_B", 1)), 1): 1,
                     ("sg13g2_inv_1", (("A", 1),), None): 1,
                     ("sg13g2_nand2_1", (("A", 1), ("B", 0)), None): 1}


def test_flop_not_set_by_reset_fails(kit):
    with pytest.raises(MeasurementError, match="power-up state"):
        netlist(kit, "standby_unset.sp").groups()


def test_ring_fails(kit):
    with pytest.raises(MeasurementError, match="settle"):
        netlist(kit, "standby_ring.sp").groups()


def test_unknown_cell_fails(kit):
    text = (CASES / "standby_small.sp").read_text().replace("sg13g2_nand2_1", "nokit_nand2")
    with pytest.raises(MeasurementError):
        standby.Netlist(text, *kit)


def fake_run(readings):
    """A stand-in for ngspice that prints each measurement the deck asks for."""
    def run(deck, name):
        lines = []
        for measured, vector in re.findall(r"(?m)^meas tran (\S+) \w+ (\S+)", deck):
            lines.append(f"{measured} = {readings(measured, vector)}")
        return "\n".join(lines)
    return run


def test_leakage_sums_counts_with_the_supply_sign(kit):
    def readings(name, vector):
        if name.startswith("supply_"):
            return -2e-9
        if name.startswith("input_"):
            return -1e-12
        return 0.0
    # the output of every cell at 0 V: only right for cells whose output is low
    path = CASES / "standby_small.sp"
    with pytest.raises(MeasurementError, match="not at their power-down level"):
        standby.leakage(fake_run(readings), "header.spice", path)

    deck, names, outputs = standby.cell_deck("header.spice", netlist(kit, "standby_small.sp").groups(), *kit)
    levels = {name: level for name, _, level in outputs}

    def right(name, vector):
        return 1.2 * levels[name] if name in levels else readings(name, vector)
    total, groups = standby.leakage(fake_run(right), "header.spice", path)
    assert groups == 3
    # three cells at 2 nA, and the inputs held high (flop D and RESET_B, inverter A, nand A) at 1 pA each
    assert total == pytest.approx(3 * 2e-9 + 4 * 1e-12)


def test_missing_reading_fails(kit):
    def run(deck, name):
        return "supply_g0 = -1e-9\n"
    with pytest.raises(MeasurementError):
        standby.leakage(run, "header.spice", CASES / "standby_small.sp")
