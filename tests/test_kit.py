import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hibsar import kit

ROOT = Path(__file__).resolve().parents[1]
DECK = "* start-up file check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_kit_path_comes_from_pdk_root(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.stdcell() == tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is unset"):
        kit.root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is unset"):
        kit.model_lines("slow")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    with pytest.raises(kit.KitError, match="elsewhere, which holds no ihp-sg13g2"):
        kit.models()


def start_up(tmp_path, **environment):
    shutil.copy(ROOT / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "check.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={name: value for name, value in (os.environ | environment).items() if value is not None})
    return done.stdout + done.stderr


def test_start_up_file_loads_the_models_under_pdk_root(tmp_path):
    text = (ROOT / ".spiceinit").read_text()
    lines = re.findall(r"(?m)^osdi (\S+)$", text)
    assert len(lines) == 4 and all(line.startswith("$PDK_ROOT/ihp-sg13g2/") for line in lines)
    assert "Error" not in start_up(tmp_path)
    assert re.search(r"Error: PDK_ROOT: no such variable", start_up(tmp_path, PDK_ROOT=None))
    assert re.search(r"Error opening osdi lib \"/nowhere/ihp-sg13g2", start_up(tmp_path, PDK_ROOT="/nowhere"))


@pytest.mark.parametrize("value", [None, "/nowhere"])
def test_make_stops_on_an_unset_or_wrong_kit(value):
    environment = {name: text for name, text in os.environ.items() if name != "PDK_ROOT"} | ({"PDK_ROOT": value} if value else {})
    done = subprocess.run(["make", "-n", "-B", "gates"], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert f"PDK_ROOT is '{value or ''}', which holds no ihp-sg13g2" in done.stderr


def test_make_sim_installs_what_it_imports():
    done = subprocess.run(["make", "-n", "sim"], cwd=ROOT, capture_output=True, text=True, check=True)
    commands = done.stdout.splitlines()
    install = next(index for index, line in enumerate(commands) if "pip install" in line and "numpy" in line)
    assert install < next(index for index, line in enumerate(commands) if "sim signoff/hibsar.toml convert" in line)


def test_gm_id_tables_need_the_kit(tmp_path):
    environment = {name: text for name, text in os.environ.items() if name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "hibsar.gmid", "--out", str(tmp_path / "gmid")], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    assert done.returncode == 1
    assert done.stderr == "gmid: PDK_ROOT is unset: set it to the folder that holds ihp-sg13g2\n"
    assert not (tmp_path / "gmid").exists()
