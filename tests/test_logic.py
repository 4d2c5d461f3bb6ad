import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hibsar import measure, model
from hibsar.benches import logic
from hibsar.benches.setting import SimulationError

ROOT = Path(__file__).resolve().parents[1]

PORTS = """
  input  logic clk, rst_n, pd, cal, cal_load, cmp_p, cmp_n,
  input  logic [3:0] cal_word_in,
  output logic pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse,
  output logic [10:0] up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n,
  output logic [9:0] dout,
  output logic dvalid,
  output logic [10:0] raw,
  output logic [3:0] cal_word,
  output logic cal_busy, cal_fail
"""


def stand_in(path, dout):
    """A controller that only strobes, with every output known except what dout says."""
    path.write_text(f"""`timescale 1ps/1ps
module hibsar_ctrl ({PORTS});
  logic [3:0] count = '0;
  always @(posedge clk) count <= count + 1'b1;
  assign dvalid = count == '0;
  assign {{pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse}} = '0;
  assign {{up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n}} = '0;
  assign dout = {dout};
  assign {{raw, cal_word, cal_busy, cal_fail}} = '0;
endmodule
""")
    return path


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return logic.logic_run(tmp_path_factory.mktemp("good"))


def test_good_rtl_passes_every_check(good):
    found, failed, cases, text = good
    assert not failed, "\n".join(failed[:20])
    assert found["failures"] == 0
    assert found["checks"] > 1_000_000
    assert sum(cases["conversions"].values()) > 1000
    played, queued = map(int, re.search(r"vectors played: (\d+) of (\d+)", text).groups())
    assert played == queued > 2000


def test_reset_of_the_rtl(tmp_path):
    found = logic.reset_run(tmp_path)
    assert found["reset_unknowns"] == 0
    assert found["reset_samples"] > 200


def test_reset_counts_a_planted_unknown(tmp_path):
    known = logic.reset_run(tmp_path, [stand_in(tmp_path / "known.sv", "'0")])
    assert known["reset_unknowns"] == 0
    # one unknown bit in each of the four controllers
    planted = logic.reset_run(tmp_path, [stand_in(tmp_path / "planted.sv", "{6'd0, 1'bx, 3'd0}")])
    assert planted["reset_unknowns"] == 4


@pytest.mark.parametrize("text", [
    "",
    "checks = 10\nfailures = 0\n",
    "checks = 10\nlogic_tb done\n",
    "checks = 10\nfailures = none\nlogic_tb done\n",
    "checks = 10\nfailures = 1\nlogic_tb done\n",
    "FAIL [x: y] at 1 ns: z\nchecks = 10\nfailures = 0\nlogic_tb done\n",
    "checks = 0\nfailures = 0\nlogic_tb done\n",
    "checks = 10\nfailures = 0.5\nlogic_tb done\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(measure.MeasurementError):
        logic.results(text, ["checks", "failures"], "logic_tb done")


def test_clean_output_reads():
    text = "FAIL [a: b] at 1 ns: c\ngroup a: 10 checks, 1 failures\nchecks = 10\nfailures = 1\nlogic_tb done\n"
    found, failed = logic.results(text, ["checks", "failures"], "logic_tb done")
    assert found == {"checks": 10, "failures": 1}
    assert failed == ["FAIL [a: b] at 1 ns: c"]


def fake_tools(folder, vvp_output, vvp_status=0):
    """iverilog that writes its image and vvp that prints vvp_output."""
    folder.mkdir()
    iverilog = folder / "iverilog"
    iverilog.write_text('#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n')
    vvp = folder / "vvp"
    vvp.write_text(f"#!/bin/sh\nprintf '{vvp_output}'\nexit {vvp_status}\n")
    for tool in (iverilog, vvp):
        tool.chmod(0o755)
    return folder


@pytest.mark.parametrize("output, status", [("", 0), ("checks = 12\\nfailures\\n", 0),
                                            ("checks = 12\\nfailures = 0\\n", 0),
                                            ("checks = 12\\nfailures = 0\\nlogic_tb done\\n", 1)])
def test_bench_fails_without_a_whole_icarus_run(tmp_path, output, status):
    tools = fake_tools(tmp_path / "bin", output, status)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = os.environ | {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "SIGNOFF_DIR": str(run_folder)}
    done = subprocess.run([sys.executable, "-m", "hibsar.benches.logic"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_vvp_error_raises(tmp_path):
    bench = tmp_path / "fatal.sv"
    bench.write_text("module fatal; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(SimulationError):
        logic.icarus(tmp_path, "fatal", "fatal", [bench])


def test_switching_follows_the_model():
    rows = logic.switching()
    assert [row[1] for row in rows] == list(model.SWITCH_ORDER)
    # decision 0: P plate on ground, N plate on vref; decision 1 the other way round
    assert all(row[2:4] == [logic.DOWN, logic.UP] and row[5:7] == [logic.UP, logic.DOWN] for row in rows)
    assert logic.preset_masks() == (sum(1 << group for group in model.PRESET_P), sum(1 << group for group in model.PRESET_N))


def test_vectors_cover_the_cases():
    out = logic.vectors()
    converted = {int(line.split()[1]) for line in out.lines if line.startswith("convert")}
    assert set(logic.boundary_codes()) <= converted
    plans = [line for line in out.lines if line.startswith("# ")]
    assert any("crossing at step frame 192" in line for line in plans)
    assert sum(line.startswith("calibrate") for line in out.lines) == 27
    assert {int(line.split()[1]) for line in out.lines if line.startswith("load ")} == set(range(16))
