"""Measurements on simulation results: ngspice's printed values, tables and value-change dumps."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(Exception):
    """A result that is missing or cannot be read. It is never taken as zero."""


def printed(text, names):
    """{name: value} of lines 'name = number' in ngspice's output. A missing or failed name raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
        if not matches or re.search(rf"(?mi)^\s*{re.escape(name)}\b.*failed", text):
            raise MeasurementError(f"ngspice printed no value for {name}")
        value = float(matches[-1])
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        found[name] = value
    return found


def table(path, columns):
    """Rows of an ngspice wrdata file as {column: [values]}. wrdata writes the scale before every vector."""
    lines = [line.split() for line in open(path).read().split("\n") if line.strip()]
    if lines and not re.fullmatch(NUMBER, lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path} holds no rows")
    width = 2 * len(columns)
    if any(len(line) != width for line in lines):
        raise MeasurementError(f"{path} has rows that are not {width} numbers wide")
    values = [[float(word) for word in line] for line in lines]
    found = {"time": [row[0] for row in values]}
    for index, column in enumerate(columns):
        found[column] = [row[2 * index + 1] for row in values]
    return found


def value_changes(text):
    """{signal name: [(time in s, value)]} from a value-change dump. A value is '0', '1', 'x', 'z' or a bit string."""
    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not scale:
        raise MeasurementError("the dump has no $timescale")
    unit = float(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = {}
    for code, name in re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        names.setdefault(code, []).append(name)
    if not names or "$enddefinitions" not in text:
        raise MeasurementError("the dump declares no signal, or its definitions do not end")
    changes = {name: [] for codes in names.values() for name in codes}
    words = iter(re.findall(r"\S+", text.split("$enddefinitions", 1)[1].split("$end", 1)[1]))
    time = 0.0
    for word in words:
        if word.startswith("$"):
            continue
        if word.startswith("#"):
            time = int(word[1:]) * unit
            continue
        if word[0] in "bB":
            value, code = word[1:].lower(), next(words, None)
        elif word[0] in "01xXzZ":
            value, code = word[0].lower(), word[1:]
        else:
            raise MeasurementError(f"the dump holds a word that is no value change: {word}")
        if code not in names:
            raise MeasurementError(f"the dump changes an undeclared signal {code}")
        for name in names[code]:
            changes[name].append((time, value))
    return changes


def level_at(changes, time):
    """The value of a signal at a time, from its list of changes."""
    value = None
    for when, level in changes:
        if when > time:
            break
        value = level
    if value is None:
        raise MeasurementError(f"the signal has no value at {time:.4g} s")
    return value


def rising_edges(changes, rising=True):
    """Times at which a one-bit signal goes from 0 to 1 (or from 1 to 0)."""
    before, after = ("0", "1") if rising else ("1", "0")
    edges, previous = [], None
    for when, level in changes:
        if level == after and previous == before:
            edges.append(when)
        previous = level
    return edges


def falling_edges(changes):
    return rising_edges(changes, rising=False)


def word_at(changes, bits, time):
    """An unsigned word from one-bit signals, most significant first. An unknown bit raises."""
    value = 0
    for name in bits:
        level = level_at(changes[name], time)
        if level not in ("0", "1"):
            raise MeasurementError(f"{name} is {level} at {time:.4g} s")
        value = value << 1 | int(level)
    return value


def trip_point(edge_times, ramp, first_high):
    """Input at the clock edge whose decision first went high. ramp(t) gives the input at time t."""
    earlier = [edge for edge in edge_times if edge < first_high]
    if not earlier:
        raise MeasurementError("no clock edge comes before the output's first rise")
    return ramp(earlier[-1])


def value_at(times, values, time):
    """A sampled waveform at one instant, by linear interpolation."""
    if not times or not times[0] <= time <= times[-1]:
        raise MeasurementError(f"{time:.4g} s lies outside the record")
    later = next(index for index, when in enumerate(times) if when >= time)
    if times[later] == time or later == 0:
        return values[later]
    share = (time - times[later - 1]) / (times[later] - times[later - 1])
    return values[later - 1] + share * (values[later] - values[later - 1])


def average(times, values, start, stop):
    """Time average of a sampled waveform between start and stop, by the trapezoidal rule."""
    if not start < stop or times[0] > start or times[-1] < stop:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    area, previous = 0.0, None
    for time, value in zip(times, values):
        if previous and time > start and previous[0] < stop:
            low, high = max(previous[0], start), min(time, stop)
            slope = (value - previous[1]) / (time - previous[0])
            area += (high - low) * (previous[1] + slope * ((low + high) / 2 - previous[0]))
        previous = (time, value)
    return area / (stop - start)
