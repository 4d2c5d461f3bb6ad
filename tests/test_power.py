import math
import re
from pathlib import Path

import pytest

from hibsar import model, power
from hibsar.benches import logic
from hibsar.benches.setting import SimulationError
from hibsar.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "power_convert.rpt").read_text()
WRONG_SCOPE = (CASES / "power_wrong_scope.rpt").read_text()
EMPTY_SDF = ('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "hibsar_ctrl")\n (DIVIDER /)\n (TIMESCALE 1ns)\n'
             ' (CELL\n  (CELLTYPE "hibsar_ctrl")\n  (INSTANCE)\n )\n)\n')


def power_lines(text):
    return power.section(text, "power")


def test_known_power_table():
    table = power.power_table(power_lines(REPORT))
    assert table["Total"] == {"internal": 1.777612e-03, "switching": 4.784131e-04, "leakage": 3.736460e-07, "total": 2.256399e-03}
    assert table["Clock"]["total"] == 9.443301e-04
    assert table["Sequential"]["total"] == 1.066251e-03
    assert table["Combinational"]["switching"] == 1.574670e-04
    assert table["Macro"]["total"] == table["Pad"]["total"] == 0.0


def test_a_factor_of_two_or_a_swapped_field_fails():
    doubled_total = REPORT.replace("1.066251e-03  47.3%", "2.132502e-03  47.3%")
    doubled_row = REPORT.replace("1.052707e-03 1.342927e-05 1.150039e-07 1.066251e-03  47.3%",
                                 "2.105414e-03 2.685854e-05 2.300078e-07 2.132502e-03  47.3%")
    halved_total = REPORT.replace("1.777612e-03 4.784131e-04 3.736460e-07 2.256399e-03",
                                  "0.888806e-03 2.392066e-04 1.868230e-07 1.128200e-03")
    swapped_columns = REPORT.replace("8.817246e-05 1.574670e-04", "1.574670e-04 8.817246e-05")
    swapped_rows = REPORT.replace("1.066251e-03  47.3%", "9.443301e-04  47.3%").replace("9.443301e-04  41.9%", "1.066251e-03  41.9%")
    swapped_shares = REPORT.replace("47.3%", "41.8%").replace("41.9%", "47.3%").replace("41.8%", "41.9%")
    for text in (doubled_total, doubled_row, halved_total, swapped_columns, swapped_rows, swapped_shares):
        assert text != REPORT
        with pytest.raises(MeasurementError):
            power.power_table(power_lines(text))


def test_a_garbled_missing_or_empty_power_report_fails():
    cases = [REPORT.replace("8.817246e-05", "8.8x7246e-05"),
             re.sub(r"(?m)^Macro .*\n", "", REPORT),
             REPORT.replace("Clock   ", "Clocks  "),
             REPORT + "Sequential           1.052707e-03 1.342927e-05 1.150039e-07 1.066251e-03  47.3%\n",
             REPORT.replace("Total                1.777612e-03", "Total               -1.777612e-03"),
             REPORT.split("== power")[0] + "== power\n"]
    for text in cases:
        with pytest.raises(MeasurementError):
            power.power_table(power_lines(text))
    for text in ("", REPORT.split("== power")[0]):
        with pytest.raises(MeasurementError):
            power.scenario_figures(text)


def test_known_annotation_and_parasitics():
    assert power.annotation(power.section(REPORT, "vcd") + power.section(REPORT, "annotation")) == (5885, 5885)
    assert power.parasitics(power.section(REPORT, "parasitics")) == (29, 0)
    found = power.scenario_figures(REPORT)
    assert found["fraction"] == 1.0
    assert found["pins"] == 5885
    assert found["table"]["Total"]["total"] == 2.256399e-03


def annotated(count, pins=5885):
    return (REPORT.replace("Annotated 5885 pin", f"Annotated {count} pin")
            .replace("vcd          5885", f"vcd          {count}").replace("unannotated     0", f"unannotated  {pins - count}"))


def test_a_fraction_below_the_limit_fails():
    assert power.scenario_figures(annotated(5297))["fraction"] == pytest.approx(5297 / 5885)
    with pytest.raises(MeasurementError, match="5296 of 5885"):
        power.scenario_figures(annotated(5296))
    with pytest.raises(MeasurementError):
        power.scenario_figures(WRONG_SCOPE)


def test_a_garbled_annotation_report_fails():
    cases = [REPORT.replace("Annotated 5885 pin", "Annotated 5800 pin"),
             REPORT.replace("unannotated     0\n", ""),
             REPORT.replace("Annotated 5885 pin activities.", "Annotated 5885 pin activities.\nWarning: clock clk vcd period 25 differs"),
             REPORT.replace("vcd          5885", "vcd          58x5"),
             REPORT.replace("Found 0 partially", "Found no partially"),
             REPORT.replace("== vcd", "== power")]
    for text in cases:
        with pytest.raises(MeasurementError):
            power.scenario_figures(text)


def test_decisions_for_a_known_code():
    ideal = logic.converter()
    assert power.conversions(ideal, [1000.5], 2, noise=0.0) == [(1000, 469)]
    assert model.correct(1000, 2) == (1000 - 2 * 31) >> 1 == 469
    assert power.conversions(ideal, [0.5, 2047.5], 0, noise=0.0) == [(0, 0), (2047, 1023)]
    run = logic.Calibration("known", [[1030, 1029, 1020, 1001]], [8], 1, [2])
    assert power.calibration_frames(run, 3) == [("preset", 1030, 467), ("step", 1029, 466), ("step", 1020, 463)]


def test_sine_over_the_window():
    levels = power.sine_levels(40, frames=32, periods=5, first=4)
    assert levels[4] == pytest.approx(1024)
    assert max(levels) == pytest.approx(2048, abs=1) and min(levels) == pytest.approx(0, abs=1)
    assert sum(levels[4:36]) == pytest.approx(32 * 1024)
    assert levels[36] == pytest.approx(levels[4])


def test_written_decisions(tmp_path):
    word = power.write_decisions(tmp_path)
    normal = [line.split() for line in (tmp_path / "power_normal.txt").read_text().splitlines()]
    calibration = [line.split() for line in (tmp_path / "power_calibration.txt").read_text().splitlines()]
    assert len(normal) == power.SETTLE + power.FRAMES + 4
    assert all(kind == "normal" and int(dout) == model.correct(int(raw), word) for kind, raw, dout in normal)
    assert len({raw for _, raw, _ in normal}) > 20
    assert calibration[0][0] == "preset" and calibration[1][0] == "step"
    assert sum(kind == "step" for kind, _, _ in calibration) > power.FRAMES
    assert all(int(dout) == model.correct(int(raw), word) for _, raw, dout in calibration)
    assert 0 < word < 16
    again = tmp_path / "again"
    again.mkdir()
    assert power.write_decisions(again) == word
    assert (again / "power_normal.txt").read_text() == (tmp_path / "power_normal.txt").read_text()


NETLIST = """module hibsar_ctrl (clk, q);
 input clk;
 output q;
 wire \\code[0] ;
 sg13g2_dfrbpq_1 \\drive_reg.fall_q[0]$_DFF_NN0_  (.RESET_B(net1),
    .D(\\code[0] ),
    .Q(q),
    .CLK(clk));
 sg13g2_buf_1 _2425_ (.A(q),
    .X(\\code[0] ));
endmodule
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "hibsar_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT _2425_/X drive_reg\\.fall_q\\[0\\]\\$_DFF_NN0_/D (0.001:0.001:0.001) (0.001:0.001:0.001))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE drive_reg\\.fall_q\\[0\\]\\$_DFF_NN0_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.201:0.206:0.211) (0.191:0.196:0.202))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.116:0.125:0.134))
    (HOLD (negedge D) (posedge CLK) (-0.038:-0.040:-0.043))
  )
 )
)
"""


def test_copies_for_icarus():
    netlist, sdf, names = power.simulation_copies(NETLIST, SDF)
    assert names == {"escaped_drive_reg_fall_q_0___DFF_NN0_": "drive_reg.fall_q[0]$_DFF_NN0_"}
    assert re.search(r"(?m)^ sg13g2_dfrbpq_1 escaped_drive_reg_fall_q_0___DFF_NN0_\s+\(\.RESET_B\(net1\),$", netlist)
    assert "\\code[0] " in netlist
    assert "(INSTANCE escaped_drive_reg_fall_q_0___DFF_NN0_)" in sdf
    assert "(INTERCONNECT _2425_/X escaped_drive_reg_fall_q_0___DFF_NN0_/D " in sdf
    assert "TIMINGCHECK" not in sdf and "VOLTAGE" not in sdf and "SETUP" not in sdf
    assert "(IOPATH CLK Q (0.201:0.206:0.211)" in sdf
    assert sdf.count("(") == sdf.count(")")


def test_copies_that_would_clash_or_lack_delays_fail():
    clash = NETLIST.replace(" sg13g2_buf_1 _2425_ ", " sg13g2_buf_1 escaped_drive_reg_fall_q_0___DFF_NN0_ ")
    with pytest.raises(MeasurementError):
        power.simulation_copies(clash, SDF)
    without = re.sub(r"\(CELL\n  \(CELLTYPE \"sg13g2_dfrbpq_1\".*", ")\n", SDF, flags=re.S)
    without = without.replace("    (INTERCONNECT _2425_/X drive_reg\\.fall_q\\[0\\]\\$_DFF_NN0_/D (0.001:0.001:0.001) (0.001:0.001:0.001))\n", "")
    with pytest.raises(MeasurementError):
        power.simulation_copies(NETLIST, without)


DUMP = """$date today $end
$timescale 1ps $end
$scope module power_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$scope module escaped_drive_reg_fall_q_0___DFF_NN0_ $end
$var wire 1 " Q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
0"
$end
#7250
1!
#13500
0!
#14000
$dumpall
0!
0"
$end
#14250
1!
#20500
0!
"""


def test_window_of_the_dump():
    names = {"escaped_drive_reg_fall_q_0___DFF_NN0_": "drive_reg.fall_q[0]$_DFF_NN0_"}
    text = power.window_dump(DUMP, names, 1000, 14000)
    assert "$scope module drive_reg.fall_q[0]$_DFF_NN0_ $end" in text
    assert "escaped_" not in text
    assert text.rstrip().endswith("$end") and "#14250" not in text and "#14000" in text
    with pytest.raises(MeasurementError):
        power.window_dump(DUMP, names, 1250, 14000)
    with pytest.raises(MeasurementError):
        power.window_dump(DUMP, names, 1000, 14100)
    with pytest.raises(MeasurementError):
        power.window_dump(DUMP, names | {"escaped_other": "other"}, 1000, 14000)
    with pytest.raises(MeasurementError):
        power.window_dump(DUMP.replace("1ps", "1ns"), names, 1000, 14000)


@pytest.fixture(scope="module")
def bench_on_the_rtl(tmp_path_factory):
    """The bench compiled on the RTL with an SDF that annotates nothing, and the model's codes."""
    folder = tmp_path_factory.mktemp("power_rtl")
    word = power.write_decisions(folder)
    (folder / "power_sim.sdf").write_text(EMPTY_SDF)
    power.compile_bench(folder, logic.RTL)
    return folder, word


@pytest.mark.parametrize("scenario", power.SCENARIOS)
def test_bench_on_the_rtl(bench_on_the_rtl, scenario):
    folder, word = bench_on_the_rtl
    found = power.simulate(folder, scenario, word, {})
    assert found["failures"] == 0
    assert found["checks"] > 1000
    assert found["frames_checked"] >= power.SETTLE - 1
    assert found["window_frames_checked"] == (0 if scenario == "power_down" else power.FRAMES)
    dump = (folder / f"{scenario}.vcd").read_text()
    stamps = [int(stamp) for stamp in re.findall(r"(?m)^#(\d+)$", dump)]
    assert stamps[-1] - stamps[0] == round(power.FRAMES * power.FRAME_NS * 1000)


def test_bench_catches_a_wrong_code(bench_on_the_rtl, tmp_path):
    folder, word = bench_on_the_rtl
    for name in ("power_tb.vvp", "power_sim.sdf", "power_calibration.txt"):
        (tmp_path / name).write_bytes((folder / name).read_bytes())
    lines = (folder / "power_normal.txt").read_text().splitlines()
    kind, raw, dout = lines[power.SETTLE + 5].split()
    lines[power.SETTLE + 5] = f"{kind} {raw} {int(dout) ^ 1}"
    (tmp_path / "power_normal.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="failed 1 checks"):
        power.simulate(tmp_path, "convert", word, {})


def test_bench_catches_a_wrong_calibration_frame(bench_on_the_rtl, tmp_path):
    folder, word = bench_on_the_rtl
    for name in ("power_tb.vvp", "power_sim.sdf", "power_normal.txt"):
        (tmp_path / name).write_bytes((folder / name).read_bytes())
    lines = (folder / "power_calibration.txt").read_text().splitlines()
    lines[3] = lines[3].replace("step", "preset")
    (tmp_path / "power_calibration.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        power.simulate(tmp_path, "calibrate", word, {})


def test_report_lines(capsys):
    found = power.scenario_figures(REPORT) | {"checks": {"checks": 10, "frames_checked": 36}}
    figures = {scenario: found for scenario in power.SCENARIOS}
    power.report(figures, {"decisions": 0.1})
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["controller_power_uw"]) == pytest.approx(2256.40)
    assert float(values["controller_clock_power_uw"]) == pytest.approx(944.33)
    assert float(values["controller_sequential_power_uw"]) == pytest.approx(1066.25)
    assert float(values["controller_combinational_power_uw"]) == pytest.approx(245.82)
    assert float(values["controller_annotated_fraction"]) == 1.0
    assert math.isclose(sum(float(values[f"controller_{group.lower()}_power_uw"]) for group in power.GROUPS),
                        float(values["controller_power_uw"]), abs_tol=0.05)
