import importlib.util
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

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


def picture(tmp_path, gds, **environment):
    png = tmp_path / "cdac_layout.png"
    png.write_bytes(b"the last good picture")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "picture.py"), str(gds), str(png)], capture_output=True, text=True,
                          env=os.environ | environment)
    return done, png.read_bytes()


@pytest.mark.parametrize("case, message", [("missing", "make layout"), ("garbled", "cannot be read"), ("unset", "PDK_ROOT is unset"),
                                           ("wrong", "PDK_ROOT is /nowhere")])
def test_picture_ends_a_bad_input_with_one_line(tmp_path, case, message):
    gds = tmp_path / "cdac.gds"
    if case == "garbled":
        gds.write_text("not a layout\n")
    elif case != "missing":
        library = gdstk.Library("hibsar", unit=1e-6, precision=1e-9)
        library.add(cdac.Array(cdac.CA_SIDE).draw())
        library.write_gds(gds)
    done, kept = picture(tmp_path, gds, PDK_ROOT={"unset": "", "wrong": "/nowhere"}.get(case, os.environ.get("PDK_ROOT", "")))
    assert done.returncode == 1
    assert done.stderr.startswith("picture: ") and message in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert kept == b"the last good picture"
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(["cdac_layout.png"] + ([] if case == "missing" else ["cdac.gds"]))
