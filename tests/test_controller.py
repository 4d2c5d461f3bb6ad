import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hibsar import kit as pdk

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M)}


def compile_rtl(image, top, *sources, parameters=()):
    command = [tool("iverilog"), "-g2012", "-I", str(ROOT / "benches"), "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    subprocess.run(command + RTL + [str(source) for source in sources], check=True)


@pytest.mark.parametrize(
    "preset_n, preset_code, duty",
    [("6'b000010", 1048, 0.5), ("6'b000000", 1032, 0.5), ("6'b000010", 1048, 0.45), ("6'b000010", 1048, 0.55)],
)
def test_controller_bench(tmp_path, preset_n, preset_code, duty):
    image = tmp_path / "bench.vvp"
    compile_rtl(
        image,
        "controller_smoke_tb",
        CASES / "controller_smoke_tb.sv",
        parameters=[("PRESET_N", preset_n), ("PRESET_CODE", preset_code), ("DUTY", duty)],
    )
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, check=True)
    result = figures(run.stdout)
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed[:20])
    assert result["failures"] == 0
    assert result["reset_unknowns"] == 0
    assert result["checks"] > 10000


def test_cosim_smoke(tmp_path):
    compile_rtl(tmp_path / "hibsar_cosim.vvp", "hibsar_cosim")
    run = subprocess.run(
        [tool("ngspice"), "-b", str(CASES / "cosim_smoke.sp")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        check=True,
    )
    result = figures(run.stdout)

    # rst_n rises at 36 ns and the fifth rising clock edge after it, at 92.55 ns,
    # wakes the controller. d_cosim adds 300 ps and the two bridges about 100 ps.
    assert result["wake"] == pytest.approx(92.95e-9, abs=0.1e-9)

    strobes = [result[f"strobe{k}"] for k in range(1, 5)]
    assert strobes[0] - result["wake"] == pytest.approx(200e-9, abs=0.1e-9)
    for earlier, later in zip(strobes, strobes[1:]):
        assert later - earlier == pytest.approx(200e-9, abs=0.1e-9)

    # all ones with w = 3, then all zeros after cmp_p falls at 700 ns
    assert [result[f"raw{k}"] for k in range(1, 5)] == [2047, 2047, 2047, 0]
    assert [result[f"dout{k}"] for k in range(1, 5)] == [929, 929, 929, 0]


def cones(folder):
    """Wires in the logic cone, back to the flip-flops, of every clock gate's enable and of every flip-flop's data input."""
    liberty = pdk.stdcell() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    sources = " ".join(str(ROOT / "rtl" / name) for name in ("synchronizer.sv", "clock_gate.sv", "dual_edge_reg.sv", "hibsar_ctrl.sv"))
    cone = "%ci*:-$aldff[Q] w:* %i"
    script = (f"read_liberty -lib {liberty}; read_slang -D SYNTHESIS --top hibsar_ctrl {sources}; "
              "hierarchy -top hibsar_ctrl; proc; flatten; opt_clean; "
              f"tee -q -o gates.txt select -list t:sg13g2_slgcp_1 %ci1:+[GATE] {cone}; "
              f"tee -q -o flops.txt select -list t:$aldff %ci1:+[D] {cone}")
    subprocess.run([tool("yosys"), "-q", "-p", script], cwd=folder, check=True)
    return [{line.split("/", 1)[1] for line in (folder / name).read_text().split()} for name in ("gates.txt", "flops.txt")]


def test_gate_enables_follow_the_frame(tmp_path):
    # cmp_p settles after the gate's latch has closed, so no enable may depend on it
    gates, flops = cones(tmp_path)
    assert "cmp_p" in flops
    assert {"cycle", "sleep", "frame_start"} <= gates
    assert "cmp_p" not in gates
    assert "cmp_n" not in gates
