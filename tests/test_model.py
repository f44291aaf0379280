"""Tests of the chip model's fits, block-run readers and model-bench reader."""

import math
from dataclasses import astuple, fields, replace

import numpy as np
import pytest

from tools.fitter import StripeLaw
from tools.measure import MeasurementError
from tools.model import (ModelError, ModelParameters, block_parameters, fit_dveb, fit_gain,
                         fit_range, fit_veb, max_error_pct, parameter_lines, read_model_log,
                         relative_slope)
from tools.tester import BOX_TEMPERATURES

KELVIN = 273.15
REFERENCE_KELVIN = 300.15
TIGHT = 1e-6

# Grid of the block run's temperature sweep, -40 to 125 C in 15 C steps
CELSIUS = np.arange(-40.0, 125.0 + 1e-9, 15.0)
TEMPERATURE_KELVIN = CELSIUS + KELVIN

# Known laws
DVEB = (1.8e-4, 1.2e-8, 3.0e-4)
VEB = (1.1, -1.3e-3, -4.2e-4)
GAIN = (0.9993, 7.5e-6, -6.0e-9)
RANGE = (9.991, -4.0e-6, 3.0e-8)
STRIPE = StripeLaw(343.5, 4.92e-4, 1.17e-6)


def dveb_law(kelvin, slope, curvature, offset):
    return kelvin * (slope + curvature * (kelvin - REFERENCE_KELVIN)) + offset


def veb_law(kelvin, gap, slope, curvature):
    return gap + slope * kelvin + curvature * kelvin * np.log(kelvin / REFERENCE_KELVIN)


def gain_law(celsius, gain, tc1, tc2):
    delta = celsius - 27.0
    return gain * (1 + tc1 * delta + tc2 * delta**2)


# dVEB, VEB and gain laws

FITS = [
    (fit_dveb, TEMPERATURE_KELVIN, dveb_law, DVEB),
    (fit_veb, TEMPERATURE_KELVIN, veb_law, VEB),
    (fit_gain, CELSIUS, gain_law, GAIN),
    (fit_range, CELSIUS, gain_law, RANGE),
]
FIT_NAMES = ["dveb", "veb", "gain", "range"]


def negated(coefficients):
    # Same magnitudes, every temperature term of the other sign
    return (coefficients[0], -coefficients[1], -coefficients[2])


@pytest.mark.parametrize("fit, axis, law, coefficients", FITS, ids=FIT_NAMES)
def test_law_is_recovered(fit, axis, law, coefficients):
    for known in (coefficients, negated(coefficients)):
        found = fit(axis, law(axis, *known))
        assert found == pytest.approx(known, rel=TIGHT)


@pytest.mark.parametrize("index", [0, 5, -1])
@pytest.mark.parametrize("factor", [1.01, 0.99])
@pytest.mark.parametrize("fit, axis, law, coefficients", FITS, ids=FIT_NAMES)
def test_point_off_the_law_fails(fit, axis, law, coefficients, index, factor):
    values = law(axis, *coefficients)
    values[index] *= factor
    with pytest.raises(ModelError, match="misses a point"):
        fit(axis, values)


@pytest.mark.parametrize("error, fails", [(3e-4, True), (-3e-4, True), (1e-4, False),
                                         (-1e-4, False)])
@pytest.mark.parametrize("fit, axis, law, coefficients", FITS, ids=FIT_NAMES)
def test_fit_limit_is_two_hundred_ppm(fit, axis, law, coefficients, error, fails):
    # The fit takes up about a tenth of a middle point's error
    values = law(axis, *coefficients)
    values[6] *= 1 + error
    if fails:
        with pytest.raises(ModelError, match="more than 0.02%"):
            fit(axis, values)
    else:
        assert fit(axis, values)[0] == pytest.approx(coefficients[0], rel=1e-3)


@pytest.mark.parametrize("fit, axis, law, coefficients", FITS, ids=FIT_NAMES)
def test_fit_bad_input_fails(fit, axis, law, coefficients):
    values = law(axis, *coefficients)
    with pytest.raises(ModelError, match="too few"):
        fit(axis[:4], values[:4])
    with pytest.raises(ModelError, match="unequal length"):
        fit(axis, values[:-1])
    for position in (0, 7):
        garbled = values.copy()
        garbled[position] = math.nan
        with pytest.raises(ModelError, match="not a finite number"):
            fit(axis, garbled)
        garbled_axis = axis.copy()
        garbled_axis[position] = math.nan
        with pytest.raises(ModelError, match="not a finite number"):
            fit(garbled_axis, values)


def test_veb_below_absolute_zero_fails():
    kelvin = TEMPERATURE_KELVIN - 300.0
    with pytest.raises(ModelError, match="absolute zero"):
        fit_veb(kelvin, np.linspace(0.8, 0.5, kelvin.size))


# Relative slope

SUPPLY = np.arange(1.62, 1.98 + 1e-9, 0.09)


@pytest.mark.parametrize("coefficient", [4e-3, -9.3e-4])
def test_relative_slope_keeps_its_sign(coefficient):
    current = 10e-6 * (1 + coefficient * (SUPPLY - 1.8))
    assert relative_slope(SUPPLY, current, 1.8, "supply") == pytest.approx(coefficient, rel=TIGHT)
    # Taken over the current at the point given, not at the middle of the sweep
    at_low_end = coefficient / (1 + coefficient * (1.62 - 1.8))
    assert relative_slope(SUPPLY, current, 1.62, "supply") == pytest.approx(at_low_end, rel=TIGHT)


@pytest.mark.parametrize("at", [1.6, 2.0, -1.8])
def test_relative_slope_outside_the_sweep_fails(at):
    with pytest.raises(ModelError, match="outside the sweep"):
        relative_slope(SUPPLY, 10e-6 * SUPPLY, at, "supply")


def test_relative_slope_bad_input_fails():
    current = 10e-6 * (1 + 4e-3 * (SUPPLY - 1.8))
    with pytest.raises(ModelError, match="supply: 3 points are too few"):
        relative_slope(SUPPLY[:3], current[:3], 1.7, "supply")
    with pytest.raises(ModelError, match="unequal length"):
        relative_slope(SUPPLY, current[:-1], 1.8, "supply")
    current[2] = math.nan
    with pytest.raises(ModelError, match="not a finite number"):
        relative_slope(SUPPLY, current, 1.8, "supply")
    current[2] = 10e-6 * 1.02
    with pytest.raises(ModelError, match="misses a point"):
        relative_slope(SUPPLY, current, 1.8, "supply")


def test_relative_slope_takes_a_small_bend():
    # A line may miss by 0.1%, where the laws of the core must hold 0.02%
    current = 10e-6 * (1 + 4e-3 * (SUPPLY - 1.8))
    current[-1] *= 1.0005
    assert relative_slope(SUPPLY, current, 1.8, "supply") > 0
    current[-1] *= 1.002
    with pytest.raises(ModelError, match="more than 0.1%"):
        relative_slope(SUPPLY, current, 1.8, "supply")


# Model against transistors

@pytest.mark.parametrize("model", [
    [10.2e-6, 10.1e-6, 10.0e-6],
    [10.1e-6, 10.0e-6, 10.2e-6],
    [9.8e-6, 10.1e-6, 10.0e-6],
    [10.1e-6, 10.0e-6, 9.8e-6],
])
def test_max_error_by_hand(model):
    assert max_error_pct(model, [10e-6] * 3) == pytest.approx(2.0)
    assert max_error_pct([10e-6] * 3, model) == pytest.approx(2.0)


def test_max_error_is_of_10_ua():
    # 0.1 uA off a 5 uA curve is 1% of 10 uA, not 2% of the curve
    assert max_error_pct([5.1e-6, 5.0e-6], [5.0e-6, 5.0e-6]) == pytest.approx(1.0)


def test_max_error_of_the_1_ua_range():
    # 10 nA off in the 1 uA range is 1% of its nominal, not 0.1%
    assert max_error_pct([1.01e-6, 1.0e-6], [1.0e-6, 1.0e-6], 1e-6) == pytest.approx(1.0)
    assert max_error_pct([1.0e-6, 0.99e-6], [1.0e-6, 1.0e-6], 1e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("nominal", [0.0, -1e-6, math.nan])
def test_max_error_bad_nominal_fails(nominal):
    with pytest.raises(ModelError, match="nominal output is not positive"):
        max_error_pct([1e-6], [1e-6], nominal)


@pytest.mark.parametrize("model, transistors, message", [
    ([10e-6, 10e-6], [10e-6] * 3, "differ in length"),
    ([10e-6] * 3, [10e-6, 10e-6], "differ in length"),
    ([], [], "differ in length"),
    ([10e-6, math.nan], [10e-6, 10e-6], "not a finite number"),
    ([10e-6, 10e-6], [math.nan, 10e-6], "not a finite number"),
])
def test_max_error_bad_input_fails(model, transistors, message):
    with pytest.raises(ModelError, match=message):
        max_error_pct(model, transistors)


# Model bench log

# The log is generated here rather than kept in tests/cases, since the reader
# needs all 128 output lines. Each point differs from every other one.
READINGS = {"itest_ptat": 5.123456789e-06, "itest_ctat": 4.987654321e-06, "itest_iddq": 0.0}


def model_current(celsius, code, ratio=1.0):
    return 10e-6 * (32 + code) / 40 * (1 + 2e-5 * (celsius - 27.0)) / ratio


# The 1 uA lines at a ratio that is not ten, so a reader that divides by ten shows
SMALL_RATIO = 9.9


def output_lines():
    return ([f"iout {celsius:.1f} {code} {model_current(celsius, code):.9e}"
             for celsius in BOX_TEMPERATURES for code in range(16)]
            + [f"iout_1ua {celsius:.1f} {code} {model_current(celsius, code, SMALL_RATIO):.9e}"
               for celsius in BOX_TEMPERATURES for code in range(16)])


def model_log(lines=None):
    readings = [f"{name} = {value:.9e}" for name, value in READINGS.items()]
    body = output_lines() if lines is None else lines
    return "\n".join([*readings, *body, "model bench done", ""])


def test_model_log_readings_and_curves():
    readings, curves = read_model_log(model_log())
    assert readings == pytest.approx(READINGS, rel=1e-9)
    assert sorted(curves) == ["10ua", "1ua"]
    for name, ratio in (("10ua", 1.0), ("1ua", SMALL_RATIO)):
        assert sorted(curves[name]) == list(range(16))
        for code in (0, 8, 15):
            known = [model_current(celsius, code, ratio) for celsius in BOX_TEMPERATURES]
            assert curves[name][code] == pytest.approx(known, rel=1e-9)


def test_model_log_in_any_line_order():
    _, curves = read_model_log(model_log(output_lines()[::-1]))
    assert curves["10ua"][3] == pytest.approx(
        [model_current(celsius, 3) for celsius in BOX_TEMPERATURES], rel=1e-9)
    assert curves["1ua"][3] == pytest.approx(
        [model_current(celsius, 3, SMALL_RATIO) for celsius in BOX_TEMPERATURES], rel=1e-9)


def test_model_log_keeps_the_sign():
    _, curves = read_model_log(replaced("iout 27.0 8 1.", "iout 27.0 8 -1."))
    assert curves["10ua"][8][3] == pytest.approx(-model_current(27.0, 8), rel=1e-9)
    assert curves["1ua"][8][3] == pytest.approx(model_current(27.0, 8, SMALL_RATIO), rel=1e-9)


def without(predicate):
    return model_log([line for line in output_lines() if not predicate(line.split())])


def replaced(old, new):
    text = model_log()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (model_log().replace("model bench done\n", ""), "did not finish"),
    (without(lambda fields: fields[2] == "15"), "iout at code 15 lacks"),
    (without(lambda fields: fields[0] == "iout" and fields[1:3] == ["50.0", "3"]),
     "iout at code 3 lacks"),
    (without(lambda fields: fields[1] == "100.0"), "iout at code 0 lacks"),
    (without(lambda fields: fields[0] == "iout_1ua"), "iout_1ua at code 0 lacks"),
    (without(lambda fields: fields[0] == "iout_1ua" and fields[1:3] == ["-40.0", "15"]),
     "iout_1ua at code 15 lacks"),
    (model_log(output_lines() + ["iout 27.0 8 1.000000000e-05"]),
     "iout at 27 C, code 8 given twice"),
    (model_log(output_lines() + ["iout_1ua 27.0 8 1.000000000e-06"]),
     "iout_1ua at 27 C, code 8 given twice"),
    (model_log(output_lines() + ["iout 30.0 8 1.000000000e-05"]), "code 8 lacks"),
    (replaced("iout 27.0 8 1.", "iout 27.0 8 x1."), "not an output line"),
    (replaced("iout 27.0 8 ", "iout 27.0 eight "), "not an output line"),
    (replaced("iout 27.0 8 ", "iout 27.0 8 1e-5 "), "not an output line"),
    (model_log(output_lines() + ["iout 27.0 8"]), "not an output line"),
    (model_log([line for line in output_lines() if not line.startswith("iout 27.0 8 ")]
               + ["iout 27.0 8 nan"]), "output is not finite"),
    (model_log().replace("itest_iddq", "itest_other"), "missing from the log: itest_iddq"),
    (replaced("itest_ptat = 5.123456789e-06", "itest_ptat = nan"), "itest_ptat: value is not finite"),
    (replaced("itest_ctat = 4.987654321e-06", "itest_ctat = 4.98x"), "itest_ctat: value is not a number"),
    (model_log() + "itest_ptat = 5.1e-06\n", "itest_ptat: given more than once"),
    ("", "missing from the log"),
    (model_log(output_lines() + ["iout 27.0 16 1.000000000e-05"]), "no such code"),
])
def test_model_log_garbled_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_model_log(text)


# Block runs

VDD = 1.8
LOAD_VOLTAGE = 0.854
LOG_VALUES = {"load_voltage": LOAD_VOLTAGE, "ptat_branch": 5.268e-6, "ptat_copy": 5.301e-6,
              "ctat_branch": 4.973e-6, "ctat_copy": 4.951e-6}
SUPPLY_COEFFICIENT = 4e-3
OUTPUT_COEFFICIENT = -9.3e-4
OUTPUT = np.arange(0.3, VDD - 0.5 + 1e-9, 0.25)


def write_columns(path, scale, *vectors):
    # wr_singlescale layout, the scale once and then one column a vector
    rows = zip(scale, *vectors)
    path.write_text("".join(" ".join(f"{value: .9e}" for value in row) + " \n" for row in rows))


def write_log(directory, values):
    text = "".join(f"{name} = {value:.9e}\n" for name, value in values.items())
    (directory / "blocks.log").write_text("Circuit: block runs for the chip model\n" + text)


def temperature_vectors(loop_error=None, iptat_factor=1.0):
    stripe = STRIPE.resistance(CELSIUS, 21.5, 1.41)
    dveb = dveb_law(TEMPERATURE_KELVIN, *DVEB)
    veb = veb_law(TEMPERATURE_KELVIN, *VEB)
    iptat = dveb / (2 * stripe) * iptat_factor
    ictat = veb / (27.3 * stripe)
    iout = gain_law(CELSIUS, *GAIN) * (iptat + ictat)
    if loop_error is None:
        loop_error = np.full(CELSIUS.size, 4e-6)
    iout_1ua = iout / gain_law(CELSIUS, *RANGE)
    return [dveb, veb, iptat, ictat, iout, stripe, loop_error, iout_1ua]


def write_block_run(directory):
    write_log(directory, LOG_VALUES)
    write_columns(directory / "model_temperature.dat", CELSIUS, *temperature_vectors())
    write_columns(directory / "model_supply.dat", SUPPLY,
                  10.01e-6 * (1 + SUPPLY_COEFFICIENT * (SUPPLY - VDD)))
    write_columns(directory / "model_output.dat", OUTPUT,
                  9.99e-6 * (1 + OUTPUT_COEFFICIENT * (OUTPUT - LOAD_VOLTAGE)))
    return directory


@pytest.fixture
def block_run(tmp_path):
    return write_block_run(tmp_path)


def test_block_parameters_by_hand(block_run):
    # The files hold nine digits, as wrdata writes them
    parameters = block_parameters(block_run, VDD)
    close = 1e-5
    assert parameters.TEST_PTAT_GAIN == pytest.approx(5.301 / 5.268, rel=TIGHT)
    assert parameters.TEST_CTAT_GAIN == pytest.approx(4.951 / 4.973, rel=TIGHT)
    assert parameters.SUPPLY_COEFFICIENT == pytest.approx(SUPPLY_COEFFICIENT, rel=close)
    assert parameters.SUPPLY_REFERENCE == VDD
    assert parameters.OUTPUT_COEFFICIENT == pytest.approx(OUTPUT_COEFFICIENT, rel=close)
    assert parameters.OUTPUT_REFERENCE == pytest.approx(LOAD_VOLTAGE, rel=TIGHT)
    stripe = (parameters.STRIPE_SHEET, parameters.STRIPE_TC1, parameters.STRIPE_TC2)
    assert stripe == pytest.approx((STRIPE.rsh, STRIPE.tc1, STRIPE.tc2), rel=close)
    assert parameters.STRIPE_TNOM == 30.0
    dveb = (parameters.DVEB_SLOPE, parameters.DVEB_CURVATURE, parameters.DVEB_OFFSET)
    assert dveb == pytest.approx(DVEB, rel=close)
    veb = (parameters.VEB_GAP, parameters.VEB_SLOPE, parameters.VEB_CURVATURE)
    assert veb == pytest.approx(VEB, rel=close)
    gain = (parameters.GAIN, parameters.GAIN_TC1, parameters.GAIN_TC2)
    assert gain == pytest.approx(GAIN, rel=close)
    ratio = (parameters.RANGE_RATIO, parameters.RANGE_TC1, parameters.RANGE_TC2)
    assert ratio == pytest.approx(RANGE, rel=close)


def test_dead_1ua_bank_fails(block_run):
    vectors = temperature_vectors()
    vectors[-1] = np.zeros(CELSIUS.size)
    write_columns(block_run / "model_temperature.dat", CELSIUS, *vectors)
    with pytest.raises(ModelError, match="iout_1ua is not positive"):
        block_parameters(block_run, VDD)


def test_1ua_bank_off_its_law_fails(block_run):
    # One temperature 0.1% off the ratio's quadratic, as a leak at 125 C would be
    vectors = temperature_vectors()
    vectors[-1][-1] *= 1.001
    write_columns(block_run / "model_temperature.dat", CELSIUS, *vectors)
    with pytest.raises(ModelError, match="range ratio: the law misses a point"):
        block_parameters(block_run, VDD)


@pytest.mark.parametrize("index", [0, -1])
def test_loop_error_above_the_limit_fails(block_run, index):
    loop_error = np.full(CELSIUS.size, 4e-6)
    loop_error[index] = 1.2e-4
    write_columns(block_run / "model_temperature.dat", CELSIUS,
                  *temperature_vectors(loop_error=loop_error))
    with pytest.raises(ModelError, match="120 uV between their inputs"):
        block_parameters(block_run, VDD)


@pytest.mark.parametrize("name", [
    "blocks.log", "model_temperature.dat", "model_supply.dat", "model_output.dat"])
def test_missing_file_fails(block_run, name):
    (block_run / name).unlink()
    with pytest.raises(MeasurementError, match="file not found"):
        block_parameters(block_run, VDD)


@pytest.mark.parametrize("name, value", [
    ("ptat_branch", 0.0), ("ptat_branch", -5.268e-6), ("ctat_branch", -4.973e-6)])
def test_dead_branch_fails(block_run, name, value):
    write_log(block_run, {**LOG_VALUES, name: value})
    with pytest.raises(ModelError, match="carries"):
        block_parameters(block_run, VDD)


@pytest.mark.parametrize("name, value", [("ptat_copy", -5.301e-6), ("ctat_copy", 0.0)])
def test_dead_copy_fails(block_run, name, value):
    write_log(block_run, {**LOG_VALUES, name: value})
    with pytest.raises(MeasurementError):
        block_parameters(block_run, VDD)


@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_dead_sweep_current_fails(block_run, factor):
    write_columns(block_run / "model_temperature.dat", CELSIUS,
                  *temperature_vectors(iptat_factor=factor))
    with pytest.raises(ModelError, match="iptat is not positive"):
        block_parameters(block_run, VDD)


def test_garbled_log_fails(block_run):
    text = (block_run / "blocks.log").read_text()
    (block_run / "blocks.log").write_text(text.replace("ptat_copy = 5", "ptat_copy = x5"))
    with pytest.raises(MeasurementError, match="ptat_copy: value is not a number"):
        block_parameters(block_run, VDD)
    (block_run / "blocks.log").write_text(text.replace("ctat_copy", "ctat_kopy"))
    with pytest.raises(MeasurementError, match="missing from the log: ctat_copy"):
        block_parameters(block_run, VDD)


def test_wrong_column_count_fails(block_run):
    vectors = temperature_vectors()
    write_columns(block_run / "model_temperature.dat", CELSIUS, *vectors[:-1])
    with pytest.raises(ModelError, match="8 columns, expected 9"):
        block_parameters(block_run, VDD)

    # Without wr_singlescale, wrdata repeats the scale before every vector
    repeated = [column for vector in vectors for column in (CELSIUS, vector)][1:]
    write_columns(block_run / "model_temperature.dat", CELSIUS, *repeated)
    with pytest.raises(ModelError, match="16 columns, expected 9"):
        block_parameters(block_run, VDD)

    write_block_run(block_run)
    write_columns(block_run / "model_supply.dat", SUPPLY, 10e-6 * SUPPLY, 10e-6 * SUPPLY)
    with pytest.raises(ModelError, match="3 columns, expected 2"):
        block_parameters(block_run, VDD)


def test_sweep_out_of_order_fails(block_run):
    write_columns(block_run / "model_output.dat", OUTPUT[::-1], 10e-6 * OUTPUT)
    with pytest.raises(ModelError, match="not in rising order"):
        block_parameters(block_run, VDD)


def test_load_voltage_outside_the_output_sweep_fails(block_run):
    write_log(block_run, {**LOG_VALUES, "load_voltage": 1.5})
    with pytest.raises(ModelError, match="output voltage: 1.5 lies outside the sweep"):
        block_parameters(block_run, VDD)


# Parameter overrides

# The model's defaults at tt
DEFAULTS = ModelParameters(
    343.461, 4.92309e-4, 1.16852e-6, 30.0, 1.80755e-4, 1.15752e-8, 3.51594e-4,
    1.10147, -1.32177e-3, -4.36088e-4, 0.999793, 7.19156e-6, -6.3674e-9,
    1.00006, 1.00002, 3.99993e-3, 1.8, -9.27911e-4, 0.854294, 10.0, 0.0, 0.0)


def test_parameter_lines():
    text = parameter_lines(DEFAULTS)
    assert text.endswith(")\n")
    lines = text.splitlines()
    assert len(lines) == len(fields(ModelParameters))
    assert all(line.endswith("),") for line in lines[:-1])
    for line, field, value in zip(lines, fields(ModelParameters), astuple(DEFAULTS)):
        name, _, number = line.strip().rstrip(",").removeprefix(".").partition("(")
        assert name == field.name
        assert float(number.removesuffix(")")) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_parameter_not_finite_fails(value):
    with pytest.raises(ModelError, match="parameter VEB_SLOPE is not a finite number"):
        parameter_lines(replace(DEFAULTS, VEB_SLOPE=value))
