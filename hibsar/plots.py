"""The datasheet's curves, drawn from the run folders of 'signoff sim' (make plots)."""

import argparse
import re
from pathlib import Path

import numpy

from . import files
from .measure import MeasurementError, printed

SIZE = (7.0, 3.6)
RESOLUTION = 100
PICTURES = ("linearity.png", "spectrum.png", "staircase.png")


def drawing():
    """matplotlib without a display. It is imported here, because CI runs the readers below without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def runs(folder, bench, corner):
    """Run folders of one bench at one corner: the run without mismatch first, then the samples in order."""
    base = Path(folder) / "spec" / bench
    found = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    nominal = base / corner
    if not (nominal / "command.log").is_file():
        raise MeasurementError(f"{nominal} holds no run; run 'make signoff' first")
    return nominal, found


def worst_draw(samples):
    """The sample whose dnl_lsb is largest, and that figure."""
    if not samples:
        raise MeasurementError("no mismatch sample was run")
    figures = [(printed((path / "command.log").read_text(), ["dnl_lsb"])["dnl_lsb"], path) for path in samples]
    return max(figures, key=lambda item: item[0])


def numbers(path, columns=1):
    """A table of numbers that a run wrote, with this many columns."""
    if not any(line.strip() and not line.startswith("#") for line in Path(path).read_text().splitlines()):
        raise MeasurementError(f"{path} holds no rows")
    try:
        found = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled ({error})") from None
    if found.shape[1] != columns:
        raise MeasurementError(f"{path} holds {found.shape[1]} columns, not {columns}")
    return found if columns > 1 else found[:, 0]


def linearity_plot(model_folder, target):
    _, samples = runs(model_folder, "model", "slow")
    worst, path = worst_draw(samples)
    tables = [numbers(path / name, 3) for name in ("transfer_raw.txt", "transfer.txt")]
    pyplot = drawing()
    figure, axes = pyplot.subplots(2, 2, figsize=(SIZE[0], 1.5 * SIZE[1]), sharex=True)
    for column, (table, title) in enumerate(zip(tables, ("before calibration (w = 0)", "after calibration"))):
        for row, (index, label) in enumerate(((1, "DNL (LSB)"), (2, "INL (LSB)"))):
            axis = axes[row][column]
            axis.plot(table[:, 0], table[:, index], linewidth=0.6)
            axis.set_ylabel(label)
            axis.grid(alpha=0.3)
        axes[0][column].set_title(title)
        axes[1][column].set_xlabel("output code")
    figure.suptitle(f"model, slow corner, worst of {len(samples)} draws ({path.name}, |DNL| {worst:.2f} LSB)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=RESOLUTION)


def spectrum_plot(model_folder, target):
    nominal, _ = runs(model_folder, "model", "slow")
    power = numbers(nominal / "spectrum.txt")
    figures = printed((nominal / "command.log").read_text(), ["sndr_db", "sfdr_db"])
    pyplot = drawing()
    frequency = numpy.arange(power.size) * 5.0 / (2 * (power.size - 1))
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.plot(frequency[1:], power[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"model, slow corner, 2.40 MHz at -0.5 dBFS, 4096 points: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=RESOLUTION)


def staircase_codes(text):
    """The circuit's and the model's codes that the staircase bench wrote to its log."""
    found = {}
    for name in ("circuit", "model"):
        match = re.search(rf"(?m)^{name} codes: ([\d ]+)$", text)
        if not match:
            raise MeasurementError(f"the staircase log holds no {name} codes")
        found[name] = [int(word) for word in match[1].split()]

    # the circuit's record runs on into the preset of its next repeat
    crossing = next((index for index, (before, after) in enumerate(zip(found["circuit"], found["circuit"][1:]), 1)
                     if before >= 1024 > after), None)
    if crossing is None or len(found["model"]) <= crossing:
        raise MeasurementError("the circuit's staircase does not cross mid-scale within the model's record")
    return {name: codes[:crossing + 1] for name, codes in found.items()}


def staircase_plot(folder, target):
    found = {}
    for corner in ("tt", "slow", "fast"):
        nominal, _ = runs(folder, "staircase", corner)
        found[corner] = staircase_codes((nominal / "command.log").read_text())
    pyplot = drawing()
    figure, axis = pyplot.subplots(figsize=SIZE)
    for (corner, codes), marker in zip(found.items(), ("o", "s", "^")):
        steps = numpy.arange(len(codes["circuit"]))
        axis.plot(steps, codes["circuit"], marker, markersize=3, fillstyle="none", label=f"transistors, {corner}")
        axis.plot(steps, codes["model"], "-", linewidth=0.6, color=axis.lines[-1].get_color(), label=f"model, {corner}")
    axis.axhline(1024, color="grey", linewidth=0.5)
    axis.set_xlabel("staircase step")
    axis.set_ylabel("raw code")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    axis.set_title("staircase across mid-scale, extracted array, against the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=RESOLUTION)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the sign-off's folder of one configuration, or a folder given to signoff sim --out")
    parser.add_argument("target", help="folder for the pictures")
    arguments = parser.parse_args()
    target = Path(arguments.target)
    if not Path(arguments.runs).is_dir():
        raise MeasurementError(f"{arguments.runs} is no run folder; run 'make signoff' first")
    with files.replacing(*(target / name for name in PICTURES)) as (linearity, spectrum, staircase):
        linearity_plot(arguments.runs, linearity)
        spectrum_plot(arguments.runs, spectrum)
        staircase_plot(arguments.runs, staircase)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, ImportError) as error:
        raise SystemExit(f"plots: {error}") from None
