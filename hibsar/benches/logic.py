"""Controller bench: the model's vectors played through the RTL in Icarus, and the controller's reset test."""

import dataclasses
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import measure, model
from .setting import ROOT, SimulationError, command, progress

RTL = [ROOT / "rtl" / name for name in ("synchronizer.sv", "clock_gate.sv", "dual_edge_reg.sv", "hibsar_ctrl.sv")]
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
MINUTES = 10

STEPS = 192
LIMIT = 8
REPEATS = 8
# one code at calibration resolution, in volts of topn - topp, for the model's ideal sides (gain 0.97)
CODE = 2 * 0.8 * 0.97 / 2048
STEP = 0.36 * CODE
NOISE = 0.3 * CODE
# plate states in the vectors
UP, DOWN = 1, 2


def converter(gap=0.0, offset=0.0):
    return model.Converter(model.ideal_side(gap), model.ideal_side(gap), offset)


def differential(conv, codes, noise=0.0, rng=None):
    """The model's code for an input this many calibration-resolution codes above the bottom of the range."""
    volts = (codes - model.MID_SCALE) * 0.8 / model.MID_SCALE
    return conv.convert(0.4 + volts / 2, 0.4 - volts / 2, noise, rng)


def one_hot(group):
    side = model.Side(tuple(1.0 if index == group else 0.0 for index in range(model.GROUPS)))
    return model.Converter(side, side, vref=1.0, vcm=0.5)


def switching():
    """For each of the ten switching decisions and each decision value: group, P-plate and N-plate state.

    Read from the model's own switch(): a plate whose top plate rises went to vref, one that falls to ground.
    """
    rows = []
    for step in range(len(model.SWITCH_ORDER)):
        row = [step]
        for bit in (0, 1):
            moved = []
            for group in range(model.GROUPS):
                topp, topn = one_hot(group).switch(0.0, 0.0, step, bit)
                if topp or topn:
                    moved.append((group, UP if topp > 0 else DOWN, UP if topn > 0 else DOWN))
            if len(moved) != 1:
                raise ValueError(f"the model switches {len(moved)} groups after decision {step}")
            row += moved[0]
        if row[1] != row[4]:
            raise ValueError(f"the model switches different groups after decision {step} for 0 and 1")
        rows.append(row)
    return rows


def preset_masks():
    """(P groups on vref, N groups on ground) during a preset frame, read from the model's preset()."""
    p_up = n_down = 0
    for group in range(model.GROUPS):
        conv = one_hot(group)
        topp, topn = conv.preset()
        if topp < conv.vcm:
            p_up |= 1 << group
        elif topp > conv.vcm:
            raise ValueError(f"the model presets P group {group} on ground")
        if topn > conv.vcm:
            n_down |= 1 << group
        elif topn < conv.vcm:
            raise ValueError(f"the model presets N group {group} on vref")
    return p_up, n_down


def crossing_index(codes):
    """Index n of the first falling crossing D[n-1] >= mid-scale > D[n], or None."""
    return next((index for index, (before, after) in enumerate(zip(codes, codes[1:]), 1)
                 if before >= model.MID_SCALE > after), None)


@dataclasses.dataclass
class Calibration:
    """One calibration run as the model gives it: the staircases the controller runs and the outcome."""

    name: str
    repeats: list  # codes D[0..192] of every repeat the controller runs, up to the first failing one
    counts: list  # Nmc of those repeats (None: no crossing)
    word: int  # the model's word, or None for a failure
    steps: list = dataclasses.field(default_factory=list)  # step frames of each repeat the controller runs

    @classmethod
    def from_model(cls, name, conv, step, noise=0.0, seed=None):
        rng = random.Random(seed) if noise else None
        repeats, counts = [], []
        for _ in range(REPEATS):
            codes = conv.staircase(step, STEPS, noise=noise, rng=rng)
            count = model.missing_codes(codes)
            repeats.append(codes)
            counts.append(count)
            if count is None or count > LIMIT:
                break
        word = model.calibrate(conv, step, STEPS, LIMIT, noise=noise, rng=random.Random(seed) if noise else None)
        failed = counts[-1] is None or counts[-1] > LIMIT
        own = None if failed else model.calibration_word(counts)
        if word != own:
            raise ValueError(f"{name}: model.calibrate gives {word}, its repeats give {own}")
        steps = [STEPS if crossing_index(codes) is None else crossing_index(codes) for codes in repeats]
        return cls(name, repeats, counts, word, steps)

    @property
    def frames(self):
        return sum(1 + steps for steps in self.steps)

    def plan(self, word_before, word=None, fail=None):
        """The plan line and one line per repeat. word and fail override the model's outcome (power-down)."""
        if word is None:
            word = word_before if self.word is None else self.word
        if fail is None:
            fail = self.word is None
        lines = [f"plan {len(self.repeats)} {word} {int(fail)} {self.frames}"]
        lines += [f"repeat {steps} " + " ".join(map(str, codes)) for steps, codes in zip(self.steps, self.repeats)]
        return lines


def first_seed(name, predicate, conv, step=STEP, noise=NOISE, seeds=range(1, 400)):
    """The first seed whose calibration the predicate accepts; the search is fixed, so the vectors are too."""
    for seed in seeds:
        run = Calibration.from_model(f"{name} (seed {seed})", conv, step, noise, seed)
        if predicate(run):
            return run
    raise ValueError(f"no seed gives the calibration case {name}")


def step_crossing_at(conv, index):
    """A noiseless step whose first falling crossing is at step frame index, found by bisection."""
    low, high = 0.0, STEP
    for _ in range(60):
        middle = (low + high) / 2
        found = crossing_index(conv.staircase(middle, index + 1))
        if found is None or found > index:
            low = middle
        else:
            high = middle
        if found == index:
            return middle
    raise ValueError(f"no step puts the crossing at step frame {index}")


class Vectors:
    """Commands for benches/logic_tb.sv, with the word that the controller holds tracked as the model sees it."""

    def __init__(self):
        self.lines = []
        self.word = 0
        self.cases = {}
        self.group = None

    def add(self, *lines):
        self.lines += lines

    def start(self, group):
        self.group = group
        self.cases[group] = {}
        self.add(f"group {group}")

    def case(self, kind, count=1):
        self.cases[self.group][kind] = self.cases[self.group].get(kind, 0) + count

    def load(self, word):
        self.word = word
        self.add(f"load {word}")

    def convert(self, raws):
        for raw in raws:
            self.add(f"convert {raw} {model.correct(raw, self.word)}")
        self.add("flush")
        self.case("conversions", len(raws))

    def calibrate(self, run, event="none", frame=0, argument=0, word=None, fail=None):
        self.add(f"# {run.name}: counts {' '.join(map(str, run.counts))}, word {run.word}")
        self.add(*run.plan(self.word, word, fail))
        self.add(f"calibrate {event} {frame} {argument}")
        if word is not None:
            self.word = word
        elif run.word is not None:
            self.word = run.word
        self.case("calibration runs")


def boundary_codes():
    """Targets at and around every segment boundary, and both ends of the range."""
    codes = {0, 1, 2, 2045, 2046, 2047}
    for boundary in range(model.SEGMENT, 1 << model.BITS, model.SEGMENT):
        codes |= {boundary - 2, boundary - 1, boundary, boundary + 1}
    return sorted(codes)


def conversion_codes():
    """(name, raw codes) from the model: an ideal array, one with 2.5 missing codes per boundary, and noise."""
    ideal = converter()
    targets = boundary_codes()
    raws = [differential(ideal, code + 0.5) for code in targets]
    if raws != targets:
        missed = sorted(set(targets) - set(raws))
        raise ValueError(f"the ideal model does not give the targeted codes {missed[:8]}")
    gapped = converter(2.5)
    near = []
    for boundary in range(model.SEGMENT, 1 << model.BITS, model.SEGMENT):
        near += [differential(gapped, boundary + shift) for shift in (-3.3, -1.4, -0.6, 0.3, 1.2, 2.7)]
    near += [differential(gapped, level) for level in (0.2, 2047.8)]
    rng = random.Random(7)
    noisy = [differential(ideal, rng.uniform(0, 2048), noise=2 * CODE, rng=rng) for _ in range(64)]
    return ideal, targets, near, noisy


def vectors():
    """The commands for the testbench, with the model's expectations, and the number of cases in each group."""
    out = Vectors()
    out.add(*(f"order {' '.join(map(str, row))}" for row in switching()))
    p_up, n_down = preset_masks()
    out.add(f"preset {p_up} {n_down}")
    ideal, targets, near, noisy = conversion_codes()
    rng = random.Random(11)
    filler = [differential(ideal, rng.uniform(0, 2048)) for _ in range(64)]
    out.add(f"filler {len(filler)} " + " ".join(map(str, filler)), "start")

    # conversions: the ideal array at and around every boundary, the gapped array and noisy decisions
    out.start("conversions")
    for word in (0, 3, 8, 15):
        out.load(word)
        out.convert(targets)
    for word in (2, 5):
        out.load(word)
        out.convert(near)
    out.load(7)
    out.convert(noisy)

    # calibration runs
    out.start("calibrations")
    runs = []
    for gap in (0, 1, 2, 3, 4.2, 5, 6, 7, 8):
        runs.append(first_seed(f"gap {gap}", lambda run: run.word is not None and len(set(run.counts)) > 1, converter(gap)))
    covered = {count for run in runs for count in run.counts}
    if not set(range(LIMIT + 1)) <= covered:
        raise ValueError(f"the calibration runs count only {sorted(covered)}")
    for remainder in (3, 4, 5):
        runs.append(first_seed(f"sum {remainder} mod 8", lambda run, remainder=remainder: run.word is not None
                               and sum(run.counts) % REPEATS == remainder and len(set(run.counts)) > 1, converter(4.2)))
    last_step = step_crossing_at(converter(2.5), STEPS)
    runs.append(Calibration.from_model("crossing at step frame 192", converter(2.5), last_step))
    late = step_crossing_at(converter(2.5), STEPS + 1)
    runs.append(Calibration.from_model("crossing at step frame 193", converter(2.5), late))
    runs.append(Calibration.from_model("flat staircase", converter(2), 0.0, NOISE, 5))
    # preset below mid-scale and a rising staircase: a rising crossing only
    runs.append(Calibration.from_model("rising crossing only", converter(2, offset=30 * CODE), -STEP))
    ten = Calibration.from_model("ten missing codes", converter(10), STEP)
    runs.append(ten)
    runs.append(first_seed("nine missing codes in a later repeat", lambda run: run.word is None and len(run.repeats) > 3
                           and run.counts[-1] == LIMIT + 1, converter(9)))
    checks = {"crossing at step frame 192": lambda run: run.word is not None and run.steps == [STEPS] * REPEATS,
              "crossing at step frame 193": lambda run: run.word is None and run.counts == [None],
              "flat staircase": lambda run: run.word is None and run.counts == [None],
              "rising crossing only": lambda run: run.word is None and run.counts == [None] and run.repeats[0][0] < model.MID_SCALE
              and max(run.repeats[0]) >= model.MID_SCALE,
              "ten missing codes": lambda run: run.word is None and run.counts == [10]}
    for run in runs:
        if run.name in checks and not checks[run.name](run):
            raise ValueError(f"the calibration case {run.name} no longer tests what it is for: {run.counts}")
    out.load(13)
    for run in runs:
        out.calibrate(run)
    out.convert(targets[::8])

    # power-down and calibration requests at awkward edges
    out.start("edges")
    plain = first_seed("edges", lambda run: run.word is not None and len(set(run.counts)) > 1, converter(2))
    other = first_seed("edges, other", lambda run: run.word is not None and run.word != plain.word, converter(6))
    out.load(11)
    out.calibrate(plain, "pd", 150, word=11, fail=True)
    out.calibrate(plain, "pd_pulse", 300, word=11, fail=True)
    out.calibrate(plain, "pd_last", 0, 0, word=11, fail=True)
    out.calibrate(plain, "pd_last", 0, 1)
    out.add(f"pd_pulse {targets[40]} {model.correct(targets[40], out.word)}")
    out.add("pd_glitch")
    out.add(f"pd_edge {targets[100]} {model.correct(targets[100], out.word)}")
    out.case("power-down and cal events", 3)
    out.calibrate(other, "cal_edge")
    out.add("cal_in_pd", "cal_at_wake")
    out.case("power-down and cal events", 2)
    out.calibrate(plain, "after_wake")
    out.calibrate(plain, "cal", 200)
    out.calibrate(other, "load", 120, 9)
    out.calibrate(ten, "load", 20, 4)
    out.add("load_in_pd 14")
    out.word = 14
    out.case("power-down and cal events")
    out.convert([targets[7], targets[130], 2047])
    for offset in (3100, 9400):
        out.add(f"wake {targets[60]} {model.correct(targets[60], out.word)} {offset}")
        out.case("power-down and cal events")

    # preloads: every word, and dout afterwards
    out.start("preloads")
    for word in range(16):
        out.load(word)
        out.convert([0, 31, 32, 1023, 1024, 1055, 2047, targets[word * 12 % len(targets)]])
    out.add("end")
    return out


def write_vectors(folder):
    """Vectors and the model's correction table into folder. Returns {group: {kind of case: number}}."""
    out = vectors()
    (folder / "logic_vectors.txt").write_text("\n".join(out.lines) + "\n")
    table = [f"{model.correct(raw, word):03x}" for word in range(16) for raw in range(1 << model.BITS)]
    (folder / "logic_correct.hex").write_text("\n".join(table) + "\n")
    return out.cases


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on the path")
    return path


def icarus(folder, name, top, sources, arguments=(), minutes=MINUTES):
    """Compile sources with top as the root and run them in vvp in folder. Returns what vvp printed."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "benches"), "-s", top, "-o", str(image)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise SimulationError(f"iverilog failed on {name}; see {log}")
    try:
        done = subprocess.run([tool("vvp"), "-n", image.name, *arguments], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} did not finish within {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"vvp failed on {name} (exit {done.returncode}); see {log}")
    return done.stdout


def results(text, names, marker):
    """Figures of a testbench's output and its FAIL lines. A run that did not end, or whose counts disagree, raises."""
    if not re.search(rf"(?m)^{re.escape(marker)}$", text):
        raise measure.MeasurementError(f"the testbench did not print '{marker}': it did not finish")
    found = measure.printed(text, names)
    for name, value in found.items():
        if value < 0 or value != int(value):
            raise measure.MeasurementError(f"{name} = {value} is no count")
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    if "failures" in found and len(failed) != found["failures"]:
        raise measure.MeasurementError(f"the testbench prints {len(failed)} FAIL lines and failures = {found['failures']:g}")
    if "checks" in found and found["checks"] == 0:
        raise measure.MeasurementError("the testbench made no check")
    return {name: int(value) for name, value in found.items()}, failed


def logic_run(folder, sources=RTL):
    """The self-checking bench: ({checks, failures}, FAIL lines, cases in each group)."""
    cases = write_vectors(folder)
    text = icarus(folder, "logic_tb", "logic_tb", [*sources, BENCH],
                  ["+vectors=logic_vectors.txt", "+table=logic_correct.hex"])
    found, failed = results(text, ["checks", "failures"], "logic_tb done")
    return found, failed, cases, text


def reset_run(folder, sources=RTL):
    """The reset test: {reset_unknowns, reset_samples}."""
    text = icarus(folder, "logic_reset_tb", "logic_reset_tb", [*sources, RESET_BENCH])
    found, _ = results(text, ["reset_unknowns", "reset_samples"], "logic_reset_tb done")
    if found["reset_samples"] == 0:
        raise measure.MeasurementError("the reset test sampled no output")
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("this bench runs under the sign-off ('signoff sim signoff/hibsar.toml logic'); SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    progress("the model's vectors through the controller in Icarus")
    found, failed, cases, text = logic_run(folder)
    for line in text.splitlines():
        if line.startswith("group "):
            print(line, file=sys.stderr)
    for group, kinds in cases.items():
        print(f"cases in {group}: " + ", ".join(f"{count} {kind}" for kind, count in kinds.items()), file=sys.stderr)
    progress("the controller's reset test")
    reset = reset_run(folder)
    for line in failed:
        print(line)
    print(f"checks = {found['checks']}")
    print(f"failures = {found['failures']}")
    print(f"reset_samples = {reset['reset_samples']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    command(main, "logic")
