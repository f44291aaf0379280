"""Measurements on bench results, and readers for ngspice output."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tools.trim import CODE_MAX, CODE_OFFSET

TARGET_CURRENT = 10e-6
LIVE_BAND = 0.2
KICK_RELEASE = 10e-9
TEMPERATURE_MATCH = 1e-6
RETURN_BAND = 0.2
FAILING_PCT = 1000.0


class MeasurementError(ValueError):
    """An input that a measurement cannot use."""


def _finite_array(values, name):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a list of numbers: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be a flat list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a finite number")
    return array


def _finite_number(value, name):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return number


def _index_at(temperatures, celsius):
    hits = np.flatnonzero(np.abs(temperatures - celsius) < TEMPERATURE_MATCH)
    if hits.size == 0:
        raise MeasurementError(f"no point at {celsius:g} C")
    if hits.size > 1:
        raise MeasurementError(f"more than one point at {celsius:g} C")
    return int(hits[0])


def box_variation_pct(temperatures, currents):
    """Box-method variation, (I_max - I_min) / I(27 C), in percent."""
    temperatures = _finite_array(temperatures, "temperatures")
    currents = _finite_array(currents, "currents")
    if temperatures.size != currents.size:
        raise MeasurementError(
            f"{temperatures.size} temperatures against {currents.size} currents")

    # Both ends and the reference point
    _index_at(temperatures, -40.0)
    _index_at(temperatures, 125.0)
    reference = currents[_index_at(temperatures, 27.0)]
    if reference <= 0:
        raise MeasurementError(f"current at 27 C is not positive: {reference:g}")

    return float((currents.max() - currents.min()) / reference * 100.0)


def worst_box_pct(temperatures, outputs):
    """The largest box variation of any one output, in percent, and its index.

    outputs holds one list of output currents for each temperature, in the
    order of temperatures, with the same number of outputs in each.
    """
    if outputs is None:
        raise MeasurementError("outputs is missing")
    rows = [_finite_array(row, f"outputs at point {k}") for k, row in enumerate(outputs)]
    if not rows:
        raise MeasurementError("outputs is empty")
    counts = {row.size for row in rows}
    if len(counts) != 1 or 0 in counts:
        raise MeasurementError(f"the points hold different or no output counts: {sorted(counts)}")
    columns = np.array(rows).T
    variations = [box_variation_pct(temperatures, column) for column in columns]
    index = int(np.argmax(variations))
    return variations[index], index


def worst_of(values, target):
    """The value furthest from target, with its sign, and its index."""
    values = _finite_array(values, "values")
    target = _finite_number(target, "target")
    if values.size == 0:
        raise MeasurementError("values is empty")
    index = int(np.argmax(np.abs(values - target)))
    return float(values[index]), index


def trim_band(code):
    """Output range at a code from which the trim still reaches 10 uA.

    Code 15 lifts the least trimmable output to 10 uA, and code 0 lowers the
    greatest. The tester rounds to the nearest code, so a part up to half a
    step past either end still lands within half a step of 10 uA, and at code
    c the band is 10 uA (32 + c)/47.5 to 10 uA (32 + c)/31.5.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"code is not an integer: {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise MeasurementError(f"code is outside 0 to {CODE_MAX}: {code}")
    steps = CODE_OFFSET + int(code)
    return (TARGET_CURRENT * steps / (CODE_OFFSET + CODE_MAX + 0.5),
            TARGET_CURRENT * steps / (CODE_OFFSET - 0.5))


def liveness(outputs, i_ctat, i_ctat_nominal, kick, code, release=KICK_RELEASE):
    """Whether the reference is up at a trim code, and the reason when it is not.

    The kick is compared by magnitude, since its sign depends only on the
    bench's ammeter. The outputs are not: a reversed output is dead.
    """
    outputs = _finite_array(outputs, "outputs")
    if outputs.size == 0:
        raise MeasurementError("outputs is empty")
    i_ctat = _finite_number(i_ctat, "i_ctat")
    i_ctat_nominal = _finite_number(i_ctat_nominal, "i_ctat_nominal")
    kick = _finite_number(kick, "kick")
    release = _finite_number(release, "release")
    low, high = trim_band(code)
    if i_ctat_nominal <= 0:
        raise MeasurementError(f"i_ctat_nominal is not positive: {i_ctat_nominal:g}")
    if release <= 0:
        raise MeasurementError(f"release is not positive: {release:g}")

    for index, current in enumerate(outputs):
        if not low <= current <= high:
            return False, (f"output {index} is {current:.4g} A, outside "
                           f"{low:.4g} to {high:.4g} A at code {code}")
    if abs(i_ctat - i_ctat_nominal) > LIVE_BAND * i_ctat_nominal:
        return False, (f"I_C is {i_ctat:.4g} A, "
                       f"outside 20% of {i_ctat_nominal:.4g} A")
    if abs(kick) >= release:
        return False, f"kick is {kick:.4g} A, not below {release:g} A"
    return True, ""


def drift(early, late, floor):
    """Change between the averages of two adjacent windows, as a fraction.

    The change is taken against the larger of the two readings, or against
    floor when both are smaller, so readings near zero are judged on the
    scale that matters for them.
    """
    early = _finite_number(early, "early")
    late = _finite_number(late, "late")
    floor = _finite_number(floor, "floor")
    if floor <= 0:
        raise MeasurementError(f"floor is not positive: {floor:g}")
    return abs(late - early) / max(abs(early), abs(late), floor)


def c4(count):
    """Mean of the sample standard deviation of count normal values, over sigma."""
    if count < 2:
        raise MeasurementError(f"need at least 2 values, got {count}")
    return math.sqrt(2.0 / (count - 1)) * math.exp(
        math.lgamma(count / 2) - math.lgamma((count - 1) / 2))


def spread_pct(values):
    """Estimate of sigma over mean, in percent.

    The sample standard deviation (n - 1) reads low on average, by c4(n), which
    is 0.965 for eight outputs, so it is divided by c4(n).
    """
    values = _finite_array(values, "values")
    if values.size < 2:
        raise MeasurementError(f"need at least 2 values, got {values.size}")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean is not positive: {mean:g}")
    return float(values.std(ddof=1) / c4(values.size) / mean * 100.0)


# Range change

class RangeShape(NamedTuple):
    """Worst spike and return over the outputs and changes of a range bench.

    Each place is (change, output), both counted from 0.
    """
    spike_pct: float
    spike_at: tuple
    return_pct: float
    return_at: tuple


def range_change_pct(time, current, edge, before, after, end=None):
    """Spike and return of one output after RANGE changes, both in percent.

    The spike is the peak from the edge on, over the larger of the settled
    values before and after the change. The return is the peak once the
    output has come within 20% of its new settled value, over that value. A
    peak taken against the new value from the edge itself would read near
    1000% for any change from 10 to 1 uA, which is why the two are split.

    An output that falls into the band from above would read its own entry
    point, anything up to 120%, whatever it does afterwards. After such an
    entry the return is taken from the first point at which the output has
    stopped falling. The points skipped all lie inside the band, so this never
    turns a failing figure into a passing one.
    """
    time = _finite_array(time, "time")
    current = _finite_array(current, "current")
    if time.size != current.size:
        raise MeasurementError(f"{time.size} times against {current.size} currents")
    if time.size < 2:
        raise MeasurementError(f"need at least 2 points, got {time.size}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not rise from point to point")
    edge = _finite_number(edge, "edge")
    before = _finite_number(before, "before")
    after = _finite_number(after, "after")
    end = time[-1] if end is None else _finite_number(end, "end")
    if before <= 0 or after <= 0:
        raise MeasurementError(
            f"settled values are not positive: {before:g} before, {after:g} after")
    if not time[0] <= edge < end <= time[-1]:
        raise MeasurementError(
            f"edge at {edge:g} s and end at {end:g} s do not lie in order within "
            f"{time[0]:g} to {time[-1]:g} s")

    window = (time >= edge) & (time <= end)
    if not np.any(window):
        raise MeasurementError(f"no point between {edge:g} and {end:g} s")
    spike = current[window].max() / max(before, after) * 100.0

    # Peak from the first point within the band on
    inside = window & (np.abs(current - after) <= RETURN_BAND * after)
    if not np.any(inside):
        raise MeasurementError(
            f"the output never comes within {RETURN_BAND:.0%} of {after:g} A "
            f"between {edge:g} and {end:g} s")
    first = int(np.argmax(inside))
    if first > 0 and current[first - 1] > (1 + RETURN_BAND) * after:
        while (first + 1 < current.size and window[first + 1]
               and current[first + 1] < current[first]):
            first += 1
    returned = current[first:][window[first:]].max() / after * 100.0
    return float(spike), float(returned)


def worst_range_change(time, outputs, changes):
    """Worst spike and worst return over every output and every change.

    outputs holds one current trace for each output, on the points of time.
    changes holds (edge, end, befores, afters) for each change, with one
    settled value for each output before and after it. An end of None runs
    to the last point.
    """
    if outputs is None:
        raise MeasurementError("outputs is missing")
    traces = [_finite_array(trace, f"output {k}") for k, trace in enumerate(outputs)]
    if not traces:
        raise MeasurementError("outputs is empty")
    if not changes:
        raise MeasurementError("changes is empty")
    spike = returned = -math.inf
    spike_at = return_at = None
    for change, (edge, end, befores, afters) in enumerate(changes):
        befores = _finite_array(befores, f"settled values before change {change}")
        afters = _finite_array(afters, f"settled values after change {change}")
        if befores.size != len(traces) or afters.size != len(traces):
            raise MeasurementError(
                f"change {change} has {befores.size} and {afters.size} settled values "
                f"for {len(traces)} outputs")
        for output, trace in enumerate(traces):
            figures = range_change_pct(time, trace, edge, befores[output], afters[output], end)
            if figures[0] > spike:
                spike, spike_at = figures[0], (change, output)
            if figures[1] > returned:
                returned, return_at = figures[1], (change, output)
    return RangeShape(spike, spike_at, returned, return_at)


RANGE_OUTPUTS = 8
RANGE_DATA = "range_change.dat"


def range_change_figures(directory):
    """Figures of benches/range_change.sp from its run folder, as name and value pairs.

    The deck writes the time and the eight output currents into range_change.dat
    and prints the edges, its settled values and whether both ranges were live
    and settled into run.log.
    """
    directory = Path(directory)
    names = (["live", "edge_to_small_us", "edge_to_large_us"]
             + [f"{tag}_out{k}" for tag in ("first", "small", "large")
                for k in range(RANGE_OUTPUTS)])
    values = read_log_file(directory / "run.log", names)
    if values["live"] != 1:
        raise MeasurementError("dead or unsettled in one of the ranges")
    columns = read_wrdata(directory / RANGE_DATA)
    if len(columns) != RANGE_OUTPUTS + 1:
        raise MeasurementError(
            f"{RANGE_DATA}: {len(columns)} columns, expected time and {RANGE_OUTPUTS} outputs")

    def settled(tag):
        return [values[f"{tag}_out{k}"] for k in range(RANGE_OUTPUTS)]

    to_small = values["edge_to_small_us"] * 1e-6
    to_large = values["edge_to_large_us"] * 1e-6
    time, outputs = columns[0], columns[1:]
    changes = [(to_small, to_large, settled("first"), settled("small")),
               (to_large, None, settled("small"), settled("large"))]
    both = worst_range_change(time, outputs, changes)
    small = worst_range_change(time, outputs, changes[:1])
    large = worst_range_change(time, outputs, changes[1:])
    return [("to_small_spike_pct", small.spike_pct),
            ("to_small_return_pct", small.return_pct),
            ("to_large_spike_pct", large.spike_pct),
            ("to_large_return_pct", large.return_pct),
            ("spike_pct", both.spike_pct),
            ("return_pct", both.return_pct)]


# ngspice output

def read_wrdata(path):
    """Columns of an ngspice wrdata file, as float arrays.

    Every line must hold the same number of numbers. Blank lines are
    skipped, and any other text fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(
                f"{path}:{number}: not a line of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(
                f"{path}:{number}: value is not finite: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(
                f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: no data")
    return [np.array(column) for column in zip(*rows)]


_LOG_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]:-]*)\s*=\s*(\S*)")


def read_log_values(text, names):
    """Values of `name = value` lines in an ngspice log, for the names given.

    Only the first field after the equals sign is read, so `.meas` lines
    with a trailing `at=` still parse. A name that is missing, given twice,
    or whose value is not a finite number fails.
    """
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = _LOG_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        if name in found:
            raise MeasurementError(f"{name}: given more than once in the log")
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{name}: value is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: value is not finite: {field!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_log_file(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    return read_log_values(path.read_text(errors="replace"), names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.measure")
    parser.add_argument("figures", choices=["range_change"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        figures = range_change_figures(arguments.dir)
    except MeasurementError as error:
        # Failing figures with the reason, never a silent skip
        print(f"range change: {error}")
        print(f"spike_pct = {FAILING_PCT:g}")
        print(f"return_pct = {FAILING_PCT:g}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
