"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated in ngspice.

Each table holds, for one device type and channel length, a sweep of the gate voltage
at a fixed drain voltage with the source and bulk on their rail. Columns:
l_um vgs id_per_w gm_id gm_gds ft_hz vth. Currents are per um of width.
"""

import argparse
import math
from pathlib import Path

from . import kit

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 2.0
VDS = 0.6
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth")


def deck(device, length_um, corner, temp):
    sign = 1 if device == "nmos" else -1
    instance = f"n.xm.nsg13_lv_{device}"
    source = "0" if device == "nmos" else "vdd"
    lines = [f"* gm/ID sweep, {device}, l={length_um}u", *kit.model_lines(corner),
             f".temp {temp}", "vdd vdd 0 1.2",
             f"vd d 0 {0.6 if device == 'nmos' else 0.6}",
             "vg g 0 0",
             f"xm d g {source} {source} sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1"
             f" as={WIDTH_UM * 0.34:.3f}p ad={WIDTH_UM * 0.34:.3f}p ps={2 * WIDTH_UM + 0.68:.2f}u pd={2 * WIDTH_UM + 0.68:.2f}u",
             ".control", "set num_threads=1",
             *(f"save @{instance}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vth")), "save g"]
    if sign > 0:
        lines += ["dc vg 0 1.2 0.01"]
    else:
        lines += ["alter vd dc=0.6", "dc vg 1.2 0 -0.01"]
    lines += [f"let ids = abs(@{instance}[ids])", f"let gm = abs(@{instance}[gm])", f"let gds = abs(@{instance}[gds])",
              f"let cgg = abs(@{instance}[cgg])", f"let vth = abs(@{instance}[vth])",
              f"let vgs = {'v(g)' if sign > 0 else '1.2 - v(g)'}",
              "wrdata table.txt vgs ids gm gds cgg vth", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(device, length_um, corner, temp, folder):
    folder = Path(folder) / f"{device}_{length_um}"
    kit.run(deck(device, length_um, corner, temp), folder)
    rows = []
    for line in (folder / "table.txt").read_text().split("\n")[1:]:
        words = line.split()
        if len(words) < 12:
            continue
        vgs, ids, gm, gds, cgg, vth = (float(words[index]) for index in (1, 3, 5, 7, 9, 11))
        if ids <= 0 or vgs < 0.05:
            continue
        rows.append((length_um, vgs, ids / WIDTH_UM, gm / ids, gm / gds if gds > 0 else math.inf,
                     gm / (2 * math.pi * cgg) if cgg > 0 else 0.0, vth))
    if not rows:
        raise RuntimeError(f"no rows from the {device} sweep at l={length_um}u")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.SECTIONS))
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    try:
        kit.root()
    except kit.KitError as error:
        raise SystemExit(f"gmid: {error}") from None
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        rows = [row for length in LENGTHS_UM for row in table(device, length, args.corner, args.temp, out / "runs")]
        path = out / f"{device}_{args.corner}.csv"
        with open(path, "w") as stream:
            stream.write(",".join(COLUMNS) + "\n")
            stream.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)
        print(f"{path}: {len(rows)} rows")


if __name__ == "__main__":
    main()
