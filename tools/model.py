"""The chip model's parameters from block runs, and the model against the transistors.

Run from the project root as a signoff command bench: `python3 -m tools.model`.
"""

import argparse
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from tools import fitter, measure, tester
from tools.measure import TARGET_CURRENT, MeasurementError
from tools.trim import CODE_MAX, trim_code

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model_blocks.sp"
BLOCK_ANALYSES = [ROOT / "benches" / f"model_blocks_{part}.inc"
                  for part in ("temperature", "supply", "output")]
MODEL_BENCH = ROOT / "benches" / "model_tb.sv"
MODEL_SOURCES = [ROOT / "rtl" / "test_ctrl.sv", ROOT / "rtl" / "matte_bias_model.sv"]

KELVIN = 273.15
ROOM = 27.0
VEB_REFERENCE_KELVIN = 300.15
UNIT_LENGTH = 21.5
STRIPE_WIDTH = 1.41
TEMPERATURES = tester.BOX_TEMPERATURES

# The laws must follow the block runs far closer than the 0.5% agreement
# asked of the model, so that what the comparison finds is the circuit's.
# 0.02% of a branch current is a tenth of a millivolt of VEB.
FIT_LIMIT = 2e-4

# The supply and output-voltage terms are straight lines, and the output
# current bends by a few hundredths of a percent as the output cascode nears
# triode at the top of the compliance range (0.0205% at ff_hot). They move
# the output by a tenth of a percent over their whole range, so a line
# within 0.1% is close enough.
LINEAR_LIMIT = 1e-3

# The ideal loop amplifiers leave a few uV between their inputs. 100 uV
# would already move I_P by 0.2%, so the block run fails there.
LOOP_ERROR_LIMIT = 1e-4

MODEL_TIMEOUT = 120


class ModelError(MeasurementError):
    """A block run, fit or model run that the bench cannot use."""


@dataclass(frozen=True)
class ModelParameters:
    STRIPE_SHEET: float
    STRIPE_TC1: float
    STRIPE_TC2: float
    STRIPE_TNOM: float
    DVEB_SLOPE: float
    DVEB_CURVATURE: float
    DVEB_OFFSET: float
    VEB_GAP: float
    VEB_SLOPE: float
    VEB_CURVATURE: float
    GAIN: float
    GAIN_TC1: float
    GAIN_TC2: float
    TEST_PTAT_GAIN: float
    TEST_CTAT_GAIN: float
    SUPPLY_COEFFICIENT: float
    SUPPLY_REFERENCE: float
    OUTPUT_COEFFICIENT: float
    OUTPUT_REFERENCE: float
    RANGE_RATIO: float
    RANGE_TC1: float
    RANGE_TC2: float


# Fits

def least_squares(design, values, name, limit=FIT_LIMIT):
    """Coefficients of a linear least-squares fit, which must follow every point within limit."""
    design = np.asarray(design, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or design.shape[0] != values.size:
        raise ModelError(f"{name}: columns of unequal length")
    if values.size < design.shape[1] + 2:
        raise ModelError(f"{name}: {values.size} points are too few for the fit")
    if not (np.all(np.isfinite(design)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: a value is not a finite number")
    if np.any(values == 0):
        raise ModelError(f"{name}: a value is zero")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = float(np.max(np.abs(design @ coefficients / values - 1.0)))
    if residual > limit:
        raise ModelError(f"{name}: the law misses a point by {residual * 100:.3g}%, "
                         f"more than {limit * 100:g}%")
    return coefficients


def fit_dveb(kelvin, dveb):
    """DVEB_SLOPE, DVEB_CURVATURE and DVEB_OFFSET of dVEB = T (slope + curvature (T - T0)) + offset.

    The pair's dVEB/T rises by about 0.7% from -40 to 125 C, because I_P
    rises with it, so a straight PTAT law misses by 0.1%.
    """
    kelvin = np.asarray(kelvin, dtype=float)
    design = np.column_stack([kelvin, kelvin * (kelvin - VEB_REFERENCE_KELVIN),
                              np.ones_like(kelvin)])
    slope, curvature, offset = least_squares(design, dveb, "dVEB")
    return float(slope), float(curvature), float(offset)


def fit_veb(kelvin, veb):
    """VEB_GAP, VEB_SLOPE and VEB_CURVATURE of VEB = gap + slope T + curvature T ln(T/T0)."""
    kelvin = np.asarray(kelvin, dtype=float)
    if np.any(kelvin <= 0):
        raise ModelError("VEB: a temperature is not above absolute zero")
    design = np.column_stack([np.ones_like(kelvin), kelvin,
                              kelvin * np.log(kelvin / VEB_REFERENCE_KELVIN)])
    gap, slope, curvature = least_squares(design, veb, "VEB")
    return float(gap), float(slope), float(curvature)


def fit_quadratic(celsius, values, name):
    """Value at 27 C, tc1 and tc2 of V (1 + tc1 dT + tc2 dT^2) about 27 C."""
    delta = np.asarray(celsius, dtype=float) - ROOM
    g0, g1, g2 = least_squares(np.column_stack([np.ones_like(delta), delta, delta**2]),
                               values, name)
    if g0 <= 0:
        raise ModelError(f"{name}: the fitted {name} at 27 C is not positive ({g0:g})")
    return float(g0), float(g1 / g0), float(g2 / g0)


def fit_gain(celsius, gain):
    """GAIN, GAIN_TC1 and GAIN_TC2 of G (1 + tc1 dT + tc2 dT^2) about 27 C."""
    return fit_quadratic(celsius, gain, "gain")


def fit_range(celsius, ratio):
    """RANGE_RATIO, RANGE_TC1 and RANGE_TC2, the 10 uA output over the 1 uA output, as the gain."""
    return fit_quadratic(celsius, ratio, "range ratio")


def relative_slope(x, y, at, name):
    """Slope of a straight-line fit of y against x, over y at x = at."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size == 0 or x.shape != y.shape:
        raise ModelError(f"{name}: columns empty or of unequal length")
    if not x.min() <= at <= x.max():
        raise ModelError(f"{name}: {at:g} lies outside the sweep, {x.min():g} to {x.max():g}")
    slope, offset = least_squares(np.column_stack([x, np.ones_like(x)]), y, name, LINEAR_LIMIT)
    return float(slope / (slope * at + offset))


# Block runs

def split_columns(path, names):
    """Vectors of a wrdata file written with wr_singlescale, by name, and the scale."""
    columns = measure.read_wrdata(path)
    if len(columns) != len(names) + 1:
        raise ModelError(f"{path}: {len(columns)} columns, expected {len(names) + 1}")
    scale = columns[0]
    if np.any(np.diff(scale) <= 0):
        raise ModelError(f"{path}: the sweep is not in rising order")
    return scale, dict(zip(names, columns[1:]))


def block_parameters(directory, vdd):
    """Model parameters from the files and log of a block run."""
    directory = Path(directory)
    values = measure.read_log_file(directory / "blocks.log",
                                   ["load_voltage", "ptat_branch", "ptat_copy",
                                    "ctat_branch", "ctat_copy"])
    celsius, sweep = split_columns(
        directory / "model_temperature.dat",
        ["dveb", "veb", "iptat", "ictat", "iout", "stripe", "loop_error", "iout_1ua"])
    worst_loop = float(np.max(sweep["loop_error"]))
    if worst_loop > LOOP_ERROR_LIMIT:
        raise ModelError(f"the ideal loops left {worst_loop * 1e6:.3g} uV between their "
                         f"inputs, more than {LOOP_ERROR_LIMIT * 1e6:g} uV")
    for name in ("iptat", "ictat", "iout", "iout_1ua"):
        if np.any(sweep[name] <= 0):
            raise ModelError(f"block run: {name} is not positive at every temperature")

    kelvin = celsius + KELVIN
    law = fitter.fit_stripe(celsius, sweep["stripe"], UNIT_LENGTH, STRIPE_WIDTH)
    dveb_slope, dveb_curvature, dveb_offset = fit_dveb(kelvin, sweep["dveb"])
    veb_gap, veb_slope, veb_curvature = fit_veb(kelvin, sweep["veb"])
    gain, gain_tc1, gain_tc2 = fit_gain(celsius, sweep["iout"] / (sweep["iptat"] + sweep["ictat"]))
    ratio, ratio_tc1, ratio_tc2 = fit_range(celsius, sweep["iout"] / sweep["iout_1ua"])

    supply, supply_sweep = split_columns(directory / "model_supply.dat", ["iout"])
    output, output_sweep = split_columns(directory / "model_output.dat", ["iout7"])
    for name in ("ptat_branch", "ptat_copy", "ctat_branch", "ctat_copy"):
        if values[name] <= 0:
            raise ModelError(f"block run: {name} carries {values[name]:g} A")

    return ModelParameters(
        STRIPE_SHEET=law.rsh, STRIPE_TC1=law.tc1, STRIPE_TC2=law.tc2, STRIPE_TNOM=law.tnom,
        DVEB_SLOPE=dveb_slope, DVEB_CURVATURE=dveb_curvature, DVEB_OFFSET=dveb_offset,
        VEB_GAP=veb_gap, VEB_SLOPE=veb_slope, VEB_CURVATURE=veb_curvature,
        GAIN=gain, GAIN_TC1=gain_tc1, GAIN_TC2=gain_tc2,
        TEST_PTAT_GAIN=values["ptat_copy"] / values["ptat_branch"],
        TEST_CTAT_GAIN=values["ctat_copy"] / values["ctat_branch"],
        SUPPLY_COEFFICIENT=relative_slope(supply, supply_sweep["iout"], vdd, "supply"),
        SUPPLY_REFERENCE=vdd,
        OUTPUT_COEFFICIENT=relative_slope(output, output_sweep["iout7"],
                                          values["load_voltage"], "output voltage"),
        OUTPUT_REFERENCE=values["load_voltage"],
        RANGE_RATIO=ratio, RANGE_TC1=ratio_tc1, RANGE_TC2=ratio_tc2)


def run_blocks(context, directory):
    """The three block analyses at once, each in its own ngspice, then their parameters.

    Their logs are joined in blocks.log, in the order of BLOCK_ANALYSES.
    """
    header, netlist, vdd = context
    for path in [BLOCKS, *BLOCK_ANALYSES]:
        if not path.is_file():
            raise ModelError(f"{path}: file not found")
    room = tester.header_at(header, ROOM)
    decks = [("\n".join(["Block runs for the chip model", room, netlist, BLOCKS.read_text(),
                          analysis.read_text(), ".end", ""]), analysis.stem)
             for analysis in BLOCK_ANALYSES]
    with ThreadPoolExecutor(len(decks)) as pool:
        logs = list(pool.map(lambda deck: tester.run_deck(deck[0], directory, deck[1]), decks))
    (Path(directory) / "blocks.log").write_text("".join(logs))
    return block_parameters(directory, vdd)


# Model run

def parameter_lines(parameters):
    """The model's parameter overrides, one `.NAME(value)` a line."""
    items = list(asdict(parameters).items())
    for name, value in items:
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return ",\n".join(f"        .{name}({value:.9g})" for name, value in items) + "\n"


RANGE_TAGS = {"10ua": "iout", "1ua": "iout_1ua"}


def read_model_log(text):
    """Tester readings, and the output against temperature and code in each range.

    The curves come back by range, "10ua" and "1ua", each by code.
    """
    readings = measure.read_log_values(text, ["itest_ptat", "itest_ctat", "itest_iddq"])
    lines = text.splitlines()
    if "model bench done" not in (line.strip() for line in lines):
        raise ModelError("the model bench did not finish")
    return readings, {name: read_curves(lines, tag) for name, tag in RANGE_TAGS.items()}


def read_curves(lines, tag):
    """Output against temperature for each code, from the lines that begin with tag."""
    curves = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            celsius, code, current = float(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise ModelError(f"model bench: not an output line: {line.strip()!r}") from None
        if not math.isfinite(current):
            raise ModelError(f"model bench: output is not finite: {line.strip()!r}")
        if not 0 <= code <= CODE_MAX:
            raise ModelError(f"model bench: no such code: {line.strip()!r}")
        curves.setdefault(code, {})
        if celsius in curves[code]:
            raise ModelError(f"model bench: {tag} at {celsius:g} C, code {code} given twice")
        curves[code][celsius] = current
    expected = [float(celsius) for celsius in TEMPERATURES]
    for code in range(CODE_MAX + 1):
        if sorted(curves.get(code, {})) != expected:
            raise ModelError(f"model bench: {tag} at code {code} lacks a temperature")
    return {code: [curves[code][celsius] for celsius in expected]
            for code in range(CODE_MAX + 1)}


def run_model(parameters, vdd, directory):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise ModelError("iverilog and vvp must be on the PATH")
    directory = Path(directory)
    (directory / "model_parameters.svh").write_text(parameter_lines(parameters))
    compiled = directory / "model_tb.vvp"
    sources = [str(path) for path in [*MODEL_SOURCES, MODEL_BENCH]]
    result = subprocess.run([iverilog, "-g2012", "-I", str(directory), "-s", "model_tb",
                             "-o", str(compiled), *sources],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run([vvp, "-n", str(compiled), f"+vdd={vdd:.6g}",
                             f"+load={parameters.OUTPUT_REFERENCE:.6g}"],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    log = result.stdout + result.stderr
    (directory / "model_tb.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"vvp failed (exit {result.returncode})")
    return read_model_log(log)


# Comparison

def max_error_pct(model, transistors, nominal=TARGET_CURRENT):
    """Largest difference between two curves, in % of the range's nominal output."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("the model and transistor curves differ in length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ModelError("a current is not a finite number")
    if not nominal > 0:
        raise ModelError(f"the nominal output is not positive: {nominal!r}")
    return float(np.max(np.abs(model - transistors)) / nominal * 100.0)


def model_bench():
    context, directory = tester.signoff_context()
    vdd = context[2]
    parameters = run_blocks(context, directory / "blocks")
    readings, curves = run_model(parameters, vdd, directory)

    # Tester's code from the model's own ITEST readings, for both ranges
    code = trim_code(readings["itest_ptat"], readings["itest_ctat"]).code
    room = TEMPERATURES.index(int(ROOM))
    print(f"code = {code}")
    # Both ranges come from the same transistor runs
    transistors, reason = tester.box_means(context, directory, code, "transistors",
                                           workers=len(TEMPERATURES))
    if reason:
        print(reason)
        print("max_err_pct = 100")
        return
    errors = []
    for name, field, ratio in (("10ua", "large", 1), ("1ua", "small", tester.RANGE_RATIO)):
        model = curves[name][code]
        curve = getattr(transistors, field)
        nominal = TARGET_CURRENT / ratio
        print(f"model_iout_{name}_ua = {model[room] * 1e6:.5f}")
        print(f"model_box_{name}_pct = {measure.box_variation_pct(list(TEMPERATURES), model):.4f}")
        for celsius, model_current, transistor_current in zip(TEMPERATURES, model, curve):
            print(f"{name} range at {celsius:+d} C: the model gives {model_current * 1e6:.5f} uA "
                  f"and the transistors {transistor_current * 1e6:.5f} uA")
        error = max_error_pct(model, curve, nominal)
        print(f"err_{name}_pct = {error:.4f}")
        errors.append(error)
    # The worse of the two ranges, each in % of its own nominal output
    print(f"max_err_pct = {max(errors):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.model")
    parser.parse_args(argv)
    try:
        model_bench()
    except (tester.TesterError, MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
