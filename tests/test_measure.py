from pathlib import Path

import pytest

from tools.measure import (MeasurementError, box_variation_pct, liveness, read_log_file,
                           read_log_values, read_wrdata, spread_pct, worst_of)

CASES = Path(__file__).parent / "cases"
TEMPERATURES = [-40.0, 27.0, 125.0]


# Box method

def test_box_by_hand():
    assert box_variation_pct(TEMPERATURES, [9.9e-6, 10e-6, 10.1e-6]) == pytest.approx(2.0)
    assert box_variation_pct(TEMPERATURES, [10.1e-6, 10e-6, 9.9e-6]) == pytest.approx(2.0)


def test_box_uses_the_27c_point():
    # Same spread, reference halved
    currents = [4.9e-6, 5e-6, 5.1e-6]
    assert box_variation_pct(TEMPERATURES, currents) == pytest.approx(4.0)
    temperatures = [-40.0, 0.0, 27.0, 125.0]
    assert box_variation_pct(temperatures, [9.7e-6, 10.3e-6, 10e-6, 10e-6]) == pytest.approx(6.0)


@pytest.mark.parametrize("temperatures, currents, message", [
    ([-40.0, 25.0, 125.0], [1e-5, 1e-5, 1e-5], "no point at 27 C"),
    ([-30.0, 27.0, 125.0], [1e-5, 1e-5, 1e-5], "no point at -40 C"),
    ([-40.0, 27.0, 120.0], [1e-5, 1e-5, 1e-5], "no point at 125 C"),
    ([-40.0, 27.0, 27.0, 125.0], [1e-5] * 4, "more than one point at 27 C"),
    (TEMPERATURES, [1e-5, 1e-5], "3 temperatures against 2 currents"),
    (TEMPERATURES, [1e-5, -1e-5, 1e-5], "not positive"),
    (TEMPERATURES, [1e-5, float("nan"), 1e-5], "not a finite number"),
    (TEMPERATURES, None, "currents is missing"),
    (TEMPERATURES, ["a", 1e-5, 1e-5], "not a list of numbers"),
])
def test_box_bad_input_fails(temperatures, currents, message):
    with pytest.raises(MeasurementError, match=message):
        box_variation_pct(temperatures, currents)


# Worst output

def test_worst_keeps_sign_and_index():
    assert worst_of([10.1e-6, 9.7e-6, 10.2e-6], 10e-6) == (pytest.approx(9.7e-6), 1)
    assert worst_of([9.7e-6, 10.1e-6, 10.4e-6], 10e-6) == (pytest.approx(10.4e-6), 2)


def test_worst_in_both_orders():
    assert worst_of([-3.0, 2.0], 0.0) == (-3.0, 0)
    assert worst_of([2.0, -3.0], 0.0) == (-3.0, 1)
    assert worst_of([3.0, -2.0], 0.0) == (3.0, 0)
    assert worst_of([-2.0, 3.0], 0.0) == (3.0, 1)


@pytest.mark.parametrize("values, target, message", [
    ([], 0.0, "empty"),
    (None, 0.0, "missing"),
    ([1.0, float("inf")], 0.0, "not a finite number"),
    ([1.0, 2.0], None, "target is missing"),
])
def test_worst_bad_input_fails(values, target, message):
    with pytest.raises(MeasurementError, match=message):
        worst_of(values, target)


# Liveness

LIVE_OUTPUTS = [10e-6] * 8


def test_live_reference():
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 2e-10) == (True, "")
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, -2e-10)[0]


@pytest.mark.parametrize("index, current", [(0, 7.9e-6), (7, 12.1e-6), (3, -10e-6), (5, 0.0)])
def test_one_output_out_of_band_is_dead(index, current):
    outputs = list(LIVE_OUTPUTS)
    outputs[index] = current
    alive, reason = liveness(outputs, 4.9e-6, 4.9e-6, 0.0)
    assert not alive
    assert f"output {index}" in reason


def test_band_edges():
    assert liveness([8.1e-6] * 8, 4.9e-6, 4.9e-6, 0.0)[0]
    assert liveness([11.9e-6] * 8, 4.9e-6, 4.9e-6, 0.0)[0]


@pytest.mark.parametrize("i_ctat", [3.8e-6, 6.0e-6, -4.9e-6])
def test_ctat_out_of_band_is_dead(i_ctat):
    alive, reason = liveness(LIVE_OUTPUTS, i_ctat, 4.9e-6, 0.0)
    assert not alive
    assert "I_C" in reason


@pytest.mark.parametrize("kick", [10e-9, 2e-8, -2e-8])
def test_kick_not_released_is_dead(kick):
    alive, reason = liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, kick)
    assert not alive
    assert "kick" in reason


def test_release_threshold_is_a_parameter():
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 5e-9)[0]
    assert not liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 5e-9, release=2e-9)[0]


@pytest.mark.parametrize("arguments, message", [
    (([], 4.9e-6, 4.9e-6, 0.0), "outputs is empty"),
    ((None, 4.9e-6, 4.9e-6, 0.0), "outputs is missing"),
    ((LIVE_OUTPUTS, None, 4.9e-6, 0.0), "i_ctat is missing"),
    ((LIVE_OUTPUTS, 4.9e-6, 0.0, 0.0), "i_ctat_nominal is not positive"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, "high"), "kick is not a number"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, float("nan")), "kick is not a finite number"),
])
def test_liveness_bad_input_fails(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        liveness(*arguments)


# Spread between outputs

def test_spread_by_hand():
    # Mean 10, sample sigma 1 (n - 1), so 10%
    assert spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    assert spread_pct([11.0, 9.0, 10.0]) == pytest.approx(10.0)
    # Two values: sigma = |a - b| / sqrt(2)
    assert spread_pct([9.9e-6, 10.1e-6]) == pytest.approx(0.2 / 2**0.5 / 10 * 100)


@pytest.mark.parametrize("values, message", [
    ([10e-6], "at least 2 values"),
    ([], "at least 2 values"),
    ([-10e-6, -11e-6], "mean is not positive"),
    ([10e-6, float("nan")], "not a finite number"),
    (None, "missing"),
])
def test_spread_bad_input_fails(values, message):
    with pytest.raises(MeasurementError, match=message):
        spread_pct(values)


# ngspice readers

def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" -4.00000000e+01  1.0e-05  2.0e-05 \n 1.25000000e+02  3.0e-05  4.0e-05 \n")
    temperature, first, second = read_wrdata(path)
    assert list(temperature) == [-40.0, 125.0]
    assert list(first) == [1e-5, 3e-5]
    assert list(second) == [2e-5, 4e-5]


@pytest.mark.parametrize("text, message", [
    ("1.0 2.0\n3.0 x\n", ":2: not a line of numbers"),
    ("1.0 2.0\n3.0\n", ":2: 1 columns, expected 2"),
    ("1.0 nan\n", ":1: value is not finite"),
    ("", "no data"),
])
def test_wrdata_garbled_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_log_values():
    values = read_log_file(CASES / "ngspice_measures.log",
                           ["iout0", "iout1", "i_ctat", "kick"])
    assert values == {"iout0": 1.00231e-05, "iout1": 9.98765e-06,
                      "i_ctat": 4.91e-06, "kick": 2.1e-10}


def test_log_missing_name_fails():
    with pytest.raises(MeasurementError, match="missing from the log: iout2"):
        read_log_file(CASES / "ngspice_measures.log", ["iout0", "iout2"])


@pytest.mark.parametrize("text, message", [
    ("iout0 = 1.0e-5\niout3 = failed\n", "iout3: value is not a number"),
    ("iout3 =\n", "iout3: value is not a number"),
    ("iout3 = nan\n", "iout3: value is not finite"),
    ("iout3 = 1e-5\niout3 = 2e-5\n", "iout3: given more than once"),
])
def test_log_garbled_value_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_log_values(text, ["iout3"])


def test_log_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_log_file(tmp_path / "absent.log", ["iout0"])
