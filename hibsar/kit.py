"""Device models of the kit, and ngspice runs outside the sign-off."""

import os
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

SECTIONS = {
    "tt": {"MOSlv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ"},
    "slow": {"MOSlv": "mos_ss", "RES": "res_wcs", "CAP": "cap_wcs"},
    "fast": {"MOSlv": "mos_ff", "RES": "res_bcs", "CAP": "cap_bcs"},
}


class KitError(Exception):
    """PDK_ROOT is unset, or names a folder without the kit."""


def root():
    """The kit's install folder, $PDK_ROOT/ihp-sg13g2."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError(f"PDK_ROOT is unset: set it to the folder that holds {KIT}")
    path = Path(value) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT is {value}, which holds no {KIT}")
    return path


def models():
    return root() / "libs.tech" / "ngspice"


def stdcell():
    return root() / "libs.ref" / "sg13g2_stdcell"


def model_lines(corner="tt"):
    return [f".lib {models()}/models/corner{part}.lib {section}" for part, section in SECTIONS[corner].items()]


def init_file(folder):
    """ngspice reads this in place of the user's own start-up file."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((models() / "osdi").glob("*.osdi"))]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, folder):
    """Run a deck in batch mode and return its output. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_file(folder)
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    return done.stdout
