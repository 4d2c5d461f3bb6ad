"""The controller's power in operation: its routed netlist simulated with the routed delays, and OpenSTA on that activity."""

import math
import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import kit, model
from .benches import logic
from .benches.setting import ROOT, SimulationError
from .flow import DESIGN
from .measure import NUMBER, MeasurementError, printed

BENCH = ROOT / "benches" / "power_tb.sv"
SCRIPT = ROOT / "flow" / "power.tcl"
LIBERTY = Path("lib") / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (Path("verilog") / "sg13g2_stdcell.v", Path("verilog") / "sg13g2_udp.v")
SCOPE = "power_tb/dut"
ROUTED = ("6_final.v", "6_final.sdc", "6_final.spef")
MINUTES = 5

SCENARIOS = {"convert": "controller_power_uw", "calibrate": "controller_cal_power_uw",
             "power_down": "controller_pd_clocked_power_uw"}
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
COLUMNS = ("internal", "switching", "leakage", "total")
ORIGINS = ("vcd", "saif", "input", "unannotated")
MINIMUM_FRACTION = 0.9

# frames before and in each window, with whole periods of the sine in the window
SETTLE = 4
FRAMES = 32
PERIODS = 5
GAP = 2.5
SEED = 3
FRAME_NS = 16 * 12.5


# decisions

def sine_levels(count, frames=FRAMES, periods=PERIODS, first=SETTLE):
    """Full-scale sine in calibration-resolution codes for count frames. Frame first starts the window."""
    return [model.MID_SCALE * (1 + math.sin(2 * math.pi * periods * (index - first) / frames)) for index in range(count)]


def conversions(conv, levels, word, noise=logic.NOISE, seed=SEED):
    """(raw, dout) of the model for each level, with the comparator's noise from a seeded generator."""
    rng = random.Random(seed)
    raws = [logic.differential(conv, level, noise, rng) for level in levels]
    return [(raw, model.correct(raw, word)) for raw in raws]


def calibration_frames(run, word):
    """(kind, raw, dout) of every preset and step frame of a calibration, dout with the word held during it."""
    frames = []
    for steps, codes in zip(run.steps, run.repeats):
        frames.append(("preset", codes[0], model.correct(codes[0], word)))
        frames += [("step", code, model.correct(code, word)) for code in codes[1:steps + 1]]
    return frames


def write_decisions(folder, frames=FRAMES, settle=SETTLE):
    """The model's codes for the bench in folder, and the word loaded before each scenario."""
    conv = logic.converter(GAP)
    run = logic.Calibration.from_model(f"gap {GAP}", conv, logic.STEP, logic.NOISE, SEED)
    if run.word is None:
        raise ValueError(f"the model's calibration of the gap {GAP} fails: counts {run.counts}")
    normal = conversions(conv, sine_levels(settle + frames + 4, frames, first=settle), run.word)
    (folder / "power_normal.txt").write_text("".join(f"normal {raw} {dout}\n" for raw, dout in normal))
    calibration = calibration_frames(run, run.word)
    (folder / "power_calibration.txt").write_text("".join(f"{kind} {raw} {dout}\n" for kind, raw, dout in calibration))
    return run.word


# copies for Icarus

def escaped_instances(netlist):
    """Instance names of the netlist that are escaped identifiers, without the backslash."""
    return re.findall(r"(?m)^\s*sg13g2_\w+\s+\\(\S+)\s", netlist)


def matching_parenthesis(text, start):
    depth = 0
    for index in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[index], 0)
        if depth == 0:
            return index
    raise MeasurementError("the SDF has an unbalanced parenthesis")


def simulation_copies(netlist, sdf):
    """The netlist and SDF for Icarus, and {name in the copy: name in the netlist}.

    Icarus's $sdf_annotate splits every instance path at its dots, escaped or not, so escaped instances
    (drive_reg.fall_q[0]$_DFF_NN0_) are renamed in both copies. It runs no timing checks and cannot
    choose a typical value from the header's min::max triples, so those entries are left out of its copy.
    """
    names = escaped_instances(netlist)
    renamed = {name: "escaped_" + re.sub(r"\W", "_", name) for name in names}
    plain = set(re.findall(r"(?m)^\s*sg13g2_\w+\s+(\w+)\s", netlist))
    if len(set(renamed.values())) != len(renamed) or plain & set(renamed.values()):
        raise MeasurementError("renaming the escaped instances for Icarus makes two instances alike")
    netlist = re.sub(r"(?m)^(\s*sg13g2_\w+\s+)\\(\S+)\s", lambda match: match[1] + renamed[match[2]] + " ", netlist)

    def rename(match):
        return renamed.get(re.sub(r"\\(.)", r"\1", match[0]), match[0])

    sdf = re.sub(r"(?:\\.|[\w$])+", rename, sdf)
    leftover = [name for name in renamed.values() if name not in sdf]
    if leftover:
        raise MeasurementError(f"the SDF names no delay of {len(leftover)} escaped instances, e.g. {leftover[0]}")
    sdf = re.sub(r"(?m)^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)\n", "", sdf)
    while (start := sdf.find("(TIMINGCHECK")) >= 0:
        sdf = sdf[:start] + sdf[matching_parenthesis(sdf, start) + 1:]
    return netlist, sdf, {new: old for old, new in renamed.items()}


def window_dump(text, names, start_ps, end_ps):
    """The dump with the netlist's instance names restored, cut at the window's end, which it must span exactly."""
    header, separator, body = text.partition("$enddefinitions")
    if not separator or not re.search(r"\$timescale\s+1\s*ps\s+\$end", header):
        raise MeasurementError("the dump has no definitions or a time unit other than 1 ps")
    count = 0

    def restore(match):
        nonlocal count
        if match[2] not in names:
            return match[0]
        count += 1
        return match[1] + names[match[2]] + match[3]

    header = re.sub(r"(\$scope module )(\S+)( \$end)", restore, header)
    if count != len(names):
        raise MeasurementError(f"the dump holds {count} of the {len(names)} renamed instances")
    times = [(int(match[1]), match.start()) for match in re.finditer(r"(?m)^#(\d+)$", body)]
    if not times or times[0][0] != start_ps:
        raise MeasurementError(f"the dump does not start at the window's start, {start_ps} ps")
    after = [position for stamp, position in times if stamp > end_ps]
    if end_ps not in {stamp for stamp, _ in times}:
        raise MeasurementError(f"the dump has no time stamp at the window's end, {end_ps} ps")
    return header + separator + (body[:after[0]] if after else body)


# OpenSTA's reports

def sections(text):
    """{name: lines} of the text under each '== name' line that flow/power.tcl prints."""
    found, name = {}, None
    for line in text.splitlines():
        header = re.fullmatch(r"== (\w+)", line.strip())
        if header:
            name = header[1]
            if name in found:
                raise MeasurementError(f"the report has two sections {name}")
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.strip())
    return found


def section(text, name):
    found = sections(text)
    if name not in found:
        raise MeasurementError(f"the report has no section {name}")
    return found[name]


def power_table(lines):
    """{group: {internal, switching, leakage, total}} in W from report_power, with its sums and shares checked."""
    table, shares = {}, {}
    for line in lines:
        if re.fullmatch(r"-+", line) or re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", line) \
                or re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", line):
            continue
        row = re.fullmatch(rf"(\w+)((?:\s+{NUMBER}){{4}})\s+({NUMBER})%", line)
        if row and row[1] in GROUPS + ("Total",):
            if row[1] in table:
                raise MeasurementError(f"the power report has two rows {row[1]}")
            table[row[1]] = dict(zip(COLUMNS, map(float, row[2].split())))
            shares[row[1]] = float(row[3])
            continue
        column_shares = re.fullmatch(rf"({NUMBER})%\s+({NUMBER})%\s+({NUMBER})%", line)
        if column_shares and "columns" not in shares:
            shares["columns"] = tuple(map(float, column_shares.groups()))
            continue
        raise MeasurementError(f"unread line in the power report: {line!r}")
    missing = [group for group in GROUPS + ("Total", "columns") if group not in table and group not in shares]
    if missing:
        raise MeasurementError(f"the power report has no row {', '.join(missing)}")
    total = table["Total"]["total"]
    if not total > 0:
        raise MeasurementError("the power report gives no total power")
    for group, row in table.items():
        if any(not math.isfinite(value) or value < 0 for value in row.values()):
            raise MeasurementError(f"the power report gives a negative or unknown figure for {group}")
        if not math.isclose(row["internal"] + row["switching"] + row["leakage"], row["total"], rel_tol=1e-3, abs_tol=1e-3 * total):
            raise MeasurementError(f"internal, switching and leakage power of {group} do not add up to its total")
        if abs(100 * row["total"] / total - shares[group]) > 0.2:
            raise MeasurementError(f"the share of {group} differs from its power over the total")
    for column in COLUMNS:
        if not math.isclose(sum(table[group][column] for group in GROUPS), table["Total"][column], rel_tol=1e-3, abs_tol=1e-3 * total):
            raise MeasurementError(f"the groups' {column} power does not add up to the total")
    for column, share in zip(COLUMNS, shares["columns"]):
        if abs(100 * table["Total"][column] / total - share) > 0.2:
            raise MeasurementError(f"the share of {column} power differs from its power over the total")
    return table


def annotation(lines):
    """(pins annotated from the dump, all pins) from read_vcd's line and report_activity_annotation."""
    counts, announced = {}, None
    for line in lines:
        read = re.fullmatch(r"Annotated (\d+) pin activities\.", line)
        row = re.fullmatch(r"(\w+)\s+(\d+)", line)
        if read and announced is None:
            announced = int(read[1])
        elif row and row[1] in ORIGINS and row[1] not in counts:
            counts[row[1]] = int(row[2])
        else:
            raise MeasurementError(f"unread line in the annotation report: {line!r}")
    if announced is None or "unannotated" not in counts:
        raise MeasurementError("the annotation report lacks read_vcd's count or the unannotated pins")
    annotated = counts.get("vcd", 0)
    if annotated != announced:
        raise MeasurementError(f"read_vcd annotated {announced} pins, the annotation report counts {annotated}")
    pins = sum(counts.values())
    if pins == 0:
        raise MeasurementError("the annotation report counts no pin")
    return annotated, pins


def parasitics(lines):
    """(drivers without parasitics, drivers partly without) from report_parasitic_annotation."""
    found = {}
    for line in lines:
        row = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if not row or row[2] in found:
            raise MeasurementError(f"unread line in the parasitics report: {line!r}")
        found[row[2]] = int(row[1])
    if len(found) != 2:
        raise MeasurementError("the parasitics report lacks a count")
    return found["unannotated"], found["partially unannotated"]


def scenario_figures(text, minimum=MINIMUM_FRACTION):
    """Power table, annotated fraction and parasitics of one scenario's OpenSTA run. Too few annotated pins raise."""
    annotated, pins = annotation(section(text, "vcd") + section(text, "annotation"))
    fraction = annotated / pins
    if fraction < minimum:
        raise MeasurementError(f"only {annotated} of {pins} pins have activity from the dump ({fraction:.3f}, at least {minimum})")
    return {"table": power_table(section(text, "power")), "fraction": fraction, "pins": pins,
            "parasitics": parasitics(section(text, "parasitics"))}


# runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on the path")
    return path


def run(arguments, folder, name, environment=None, minutes=MINUTES):
    """Run a tool in folder, keep what it printed in name.log, and return it. A failure raises."""
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env=os.environ | (environment or {}))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} did not finish within {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name} failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return output


def sta(folder, name, design, **settings):
    """flow/power.tcl in OpenSTA on the routed design at the typical corner. Warnings and errors fail it."""
    environment = {"LIBERTY": str(kit.stdcell() / LIBERTY), "NETLIST": str(design / "6_final.v"),
                   "SDC": str(design / "6_final.sdc"), "SPEF": str(design / "6_final.spef"), **settings}
    output = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, name, environment)
    problems = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if problems:
        raise MeasurementError(f"OpenSTA reported {len(problems)} warnings or errors, e.g. {problems[0]!r}; see {folder / (name + '.log')}")
    return output


def compile_bench(folder, sources, tops=()):
    """The bench on sources into folder/power_tb.vvp, with further top modules of sources beside it.

    The kit's cell models need -gspecify for the SDF. Icarus then makes their delayed_* nets of $setuphold
    and $recrem copies of the pins, never toggles their notifiers, and drops their ifnone paths on an edge
    with a 'sorry', which leaves each of those arcs its conditional paths to take the delays.
    """
    roots = [word for top in ("power_tb", *tops) for word in ("-s", top)]
    run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-I", str(ROOT / "benches"), *roots,
         "-o", "power_tb.vvp", *map(str, sources), str(BENCH)], folder, "power_tb_compile")


def simulate(folder, scenario, word, names, settle=SETTLE, frames=FRAMES, options=()):
    """One scenario of the bench: its output checked and its dump cut to a window of frames after settle frames."""
    dump = folder / f"{scenario}.vcd"
    arguments = [f"+scenario={scenario}", "+normal=power_normal.txt", "+calibration=power_calibration.txt",
                 "+sdf=power_sim.sdf", f"+vcd={dump.name}", f"+settle={settle}", f"+frames={frames}", f"+word={word}",
                 f"+cal_word={word}", *options]
    text = run([tool("vvp"), "-n", "power_tb.vvp", *arguments], folder, f"power_tb_{scenario}")
    sdf_problems = [line for line in text.splitlines() if line.startswith(("SDF ERROR", "SDF WARNING"))]
    if sdf_problems:
        raise SimulationError(f"Icarus could not annotate every delay, e.g. {sdf_problems[0]!r}")
    found, failed = logic.results(text, ["checks", "failures", "frames_checked", "window_frames_checked"], "power_tb done")
    if failed or found["failures"]:
        raise SimulationError(f"the {scenario} bench failed {found['failures']} checks, e.g. {failed[0] if failed else ''}")
    expected = 0 if scenario == "power_down" else frames
    if found["window_frames_checked"] != expected:
        raise MeasurementError(f"the {scenario} window holds {found['window_frames_checked']} checked frames, not {expected}")
    window = printed(text, ["window_start_ps", "window_end_ps"])
    start, end = int(window["window_start_ps"]), int(window["window_end_ps"])
    if end - start != round(frames * FRAME_NS * 1000):
        raise MeasurementError(f"the {scenario} window lasts {end - start} ps, not {frames} frames")
    dump.write_text(window_dump(dump.read_text(), names, start, end))
    return found | {"window_start_ps": start, "window_end_ps": end}


def measure(work):
    """{scenario: figures} of the routed design in the flow folder work. Writes its files in work/power."""
    design = Path(work) / "results" / DESIGN
    for name in ROUTED:
        if not (design / name).is_file():
            raise FileNotFoundError(f"{design / name} is missing: the routed design is incomplete")
    folder = Path(work) / "power"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    seconds = {}

    start = time.monotonic()
    word = write_decisions(folder)
    seconds["decisions"] = time.monotonic() - start

    start = time.monotonic()
    sta(folder, "power_delays", design, SDF=str(folder / "power_delays.sdf"))
    netlist, sdf, names = simulation_copies((design / "6_final.v").read_text(), (folder / "power_delays.sdf").read_text())
    (folder / "power_sim.v").write_text(netlist)
    (folder / "power_sim.sdf").write_text(sdf)
    seconds["delays"] = time.monotonic() - start

    start = time.monotonic()
    compile_bench(folder, [folder / "power_sim.v", *(kit.stdcell() / path for path in CELL_MODELS)])
    checks = {scenario: simulate(folder, scenario, word, names) for scenario in SCENARIOS}
    seconds["simulation"] = time.monotonic() - start

    start = time.monotonic()
    figures = {}
    for scenario in SCENARIOS:
        text = sta(folder, f"power_{scenario}", design, VCD=str(folder / f"{scenario}.vcd"), SCOPE=SCOPE)
        figures[scenario] = scenario_figures(text) | {"checks": checks[scenario]}
    seconds["power"] = time.monotonic() - start
    return figures, seconds


def report(figures, seconds):
    for scenario, found in figures.items():
        table = found["table"]
        groups = ", ".join(f"{group.lower()} {1e6 * table[group]['total']:.1f}" for group in GROUPS[:3])
        columns = ", ".join(f"{column} {1e6 * table['Total'][column]:.{digits}f}" for column, digits in zip(COLUMNS, (1, 1, 3)))
        print(f"{scenario}: {1e6 * table['Total']['total']:.1f} uW ({groups}, or {columns}), {found['fraction']:.4f} of "
              f"{found['pins']} pins annotated from the dump, {found['checks']['checks']} checks on "
              f"{found['checks']['frames_checked']} frames, {found['parasitics'][0]} drivers without parasitics", file=sys.stderr)
    print("power steps took " + ", ".join(f"{step} {value:.1f} s" for step, value in seconds.items()), file=sys.stderr)
    for scenario, name in SCENARIOS.items():
        print(f"{name} = {1e6 * figures[scenario]['table']['Total']['total']:.2f}")
    print(f"controller_annotated_fraction = {min(found['fraction'] for found in figures.values()):.4f}")
    for group in GROUPS:
        print(f"controller_{group.lower()}_power_uw = {1e6 * figures['convert']['table'][group]['total']:.2f}")


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m hibsar.power WORK_HOME")
    try:
        figures, seconds = measure(arguments[0])
    except (SimulationError, MeasurementError, kit.KitError, OSError, ValueError) as error:
        raise SystemExit(f"controller power: {error}")
    report(figures, seconds)


if __name__ == "__main__":
    main(sys.argv[1:])
