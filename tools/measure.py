"""Measurements on bench results, and readers for ngspice output."""

import math
import re
from pathlib import Path

import numpy as np

from tools.trim import CODE_MAX, CODE_OFFSET

TARGET_CURRENT = 10e-6
LIVE_BAND = 0.2
KICK_RELEASE = 10e-9
TEMPERATURE_MATCH = 1e-6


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
