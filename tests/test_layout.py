import importlib.util
from collections import Counter
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout" / "cdac.py")
cdac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac)

PORTS = {"top", "mid", "m5", "m4", "m3", "m2", "m1", "m0", "s", "l3", "l2", "l1", "l0", "term", "vss"}


def places(rows):
    found = {}
    for row, line in enumerate(rows):
        for column, symbol in enumerate(line):
            found.setdefault(symbol, []).append((row, column))
    return found


def test_group_sizes():
    msb = Counter("".join(cdac.MSB_MAP))
    assert {cdac.MSB_NETS[k]: n for k, n in msb.items()} == {"m5": 32, "m4": 16, "m3": 8, "m2": 4, "m1": 2, "m0": 1, "s": 1}
    lsb = Counter("".join(cdac.LSB_MAP))
    assert {cdac.LSB_NETS[k]: n for k, n in lsb.items()} == {"l3": 8, "l2": 4, "l1": 2, "l0": 1, "term": 1}


def test_common_centroid():
    for rows in (cdac.MSB_MAP, cdac.LSB_MAP):
        centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
        for symbol, units in places(rows).items():
            row = sum(u[0] for u in units) / len(units)
            column = sum(u[1] for u in units) / len(units)
            if len(units) > 1:
                assert (row, column) == centre, symbol
            else:
                assert abs(row - centre[0]) == 0.5 and abs(column - centre[1]) == 0.5, symbol


def test_every_port_is_labelled(tmp_path):
    out = tmp_path / "cdac.gds"
    library = gdstk.Library("hibsar", unit=1e-6, precision=1e-9)
    library.add(cdac.Array(cdac.CA_SIDE).draw())
    library.write_gds(out)
    cell = gdstk.read_gds(out).top_level()[0]
    assert {label.text for label in cell.labels} == PORTS
