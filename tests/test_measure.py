import math
from pathlib import Path

import pytest

from tools.measure import (MeasurementError, box_variation_pct, c4, drift, liveness, main,
                           range_change_figures, range_change_pct, read_log_file,
                           read_log_values, read_wrdata, spread_pct, trim_band, worst_box_pct,
                           worst_of, worst_range_change)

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


# Box of each output

def test_worst_box_by_hand():
    # Output 1 moves 4%, output 0 2%
    outputs = [[9.9e-6, 9.8e-6], [10e-6, 10e-6], [10.1e-6, 10.2e-6]]
    assert worst_box_pct(TEMPERATURES, outputs) == (pytest.approx(4.0), 1)


def test_worst_box_in_both_orders():
    outputs = [[9.8e-6, 9.9e-6], [10e-6, 10e-6], [10.2e-6, 10.1e-6]]
    assert worst_box_pct(TEMPERATURES, outputs) == (pytest.approx(4.0), 0)
    outputs = [[9.9e-6, 9.8e-6], [10e-6, 10e-6], [10.1e-6, 10.2e-6]]
    assert worst_box_pct(TEMPERATURES, outputs) == (pytest.approx(4.0), 1)


def test_worst_box_not_the_mean():
    # Opposite drifts cancel in the mean of the two outputs
    outputs = [[9.9e-6, 10.1e-6], [10e-6, 10e-6], [10.1e-6, 9.9e-6]]
    assert worst_box_pct(TEMPERATURES, outputs)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("outputs, message", [
    (None, "outputs is missing"),
    ([], "outputs is empty"),
    ([[1e-5, 1e-5], [1e-5], [1e-5, 1e-5]], "different or no output counts"),
    ([[1e-5], [float("nan")], [1e-5]], "not a finite number"),
    ([[1e-5], [1e-5]], "3 temperatures against 2 currents"),
])
def test_worst_box_bad_input_fails(outputs, message):
    with pytest.raises(MeasurementError, match=message):
        worst_box_pct(TEMPERATURES, outputs)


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
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 2e-10, 8) == (True, "")
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, -2e-10, 8)[0]


@pytest.mark.parametrize("index, current", [(0, 8.4e-6), (7, 12.8e-6), (3, -10e-6), (5, 0.0)])
def test_one_output_out_of_band_is_dead(index, current):
    outputs = list(LIVE_OUTPUTS)
    outputs[index] = current
    alive, reason = liveness(outputs, 4.9e-6, 4.9e-6, 0.0, 8)
    assert not alive
    assert f"output {index}" in reason
    assert "at code 8" in reason


@pytest.mark.parametrize("code, low, high", [
    (8, 400e-6 / 47.5, 400e-6 / 31.5),
    (0, 320e-6 / 47.5, 320e-6 / 31.5),
    (15, 470e-6 / 47.5, 470e-6 / 31.5),
])
def test_trim_band_by_hand(code, low, high):
    assert trim_band(code) == (pytest.approx(low, rel=1e-12), pytest.approx(high, rel=1e-12))


@pytest.mark.parametrize("code", [0, 8, 15])
def test_band_edges_follow_the_code(code):
    low, high = trim_band(code)
    for current, alive in [(low * 1.001, True), (low * 0.999, False),
                           (high * 0.999, True), (high * 1.001, False)]:
        outputs = [10e-6] * 7 + [current]
        result = liveness(outputs, 4.9e-6, 4.9e-6, 0.0, code)
        assert result[0] is alive, (code, current, result)
        # Same outputs in the other order
        assert liveness(outputs[::-1], 4.9e-6, 4.9e-6, 0.0, code)[0] is alive


def test_band_is_not_a_fixed_20_percent():
    # 8.3 uA at code 8 is more than code 15 can lift to 10 uA
    assert not liveness([8.3e-6] * 8, 4.9e-6, 4.9e-6, 0.0, 8)[0]
    # Beyond 20% of 10 uA, and still trimmable at the end codes
    assert liveness([13.0e-6] * 8, 4.9e-6, 4.9e-6, 0.0, 15)[0]
    assert liveness([7.5e-6] * 8, 4.9e-6, 4.9e-6, 0.0, 0)[0]


@pytest.mark.parametrize("i_ctat", [3.8e-6, 6.0e-6, -4.9e-6])
def test_ctat_out_of_band_is_dead(i_ctat):
    alive, reason = liveness(LIVE_OUTPUTS, i_ctat, 4.9e-6, 0.0, 8)
    assert not alive
    assert "I_C" in reason


@pytest.mark.parametrize("kick", [10e-9, 2e-8, -2e-8])
def test_kick_not_released_is_dead(kick):
    alive, reason = liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, kick, 8)
    assert not alive
    assert "kick" in reason


def test_release_threshold_is_a_parameter():
    assert liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 5e-9, 8)[0]
    assert not liveness(LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 5e-9, 8, release=2e-9)[0]


@pytest.mark.parametrize("arguments, message", [
    (([], 4.9e-6, 4.9e-6, 0.0, 8), "outputs is empty"),
    ((None, 4.9e-6, 4.9e-6, 0.0, 8), "outputs is missing"),
    ((LIVE_OUTPUTS, None, 4.9e-6, 0.0, 8), "i_ctat is missing"),
    ((LIVE_OUTPUTS, 4.9e-6, 0.0, 0.0, 8), "i_ctat_nominal is not positive"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, "high", 8), "kick is not a number"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, float("nan"), 8), "kick is not a finite number"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 0.0, 16), "code is outside 0 to 15"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 0.0, -1), "code is outside 0 to 15"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 0.0, 8.0), "code is not an integer"),
    ((LIVE_OUTPUTS, 4.9e-6, 4.9e-6, 0.0, None), "code is not an integer"),
])
def test_liveness_bad_input_fails(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        liveness(*arguments)


# Settling

def test_drift_by_hand():
    assert drift(10e-6, 10.01e-6, 1e-6) == pytest.approx(0.01 / 10.01)
    assert drift(10.01e-6, 10e-6, 1e-6) == pytest.approx(0.01 / 10.01)
    assert drift(5e-6, -5e-6, 1e-6) == pytest.approx(2.0)


def test_drift_near_zero_uses_the_floor():
    # 0.1 nA to 0.3 nA is a third of the larger reading, but 2% of a 10 nA floor
    assert drift(0.1e-9, 0.3e-9, 10e-9) == pytest.approx(0.02)
    assert drift(0.3e-9, 0.1e-9, 10e-9) == pytest.approx(0.02)
    assert drift(0.0, 0.0, 10e-9) == 0.0


@pytest.mark.parametrize("arguments, message", [
    ((None, 1e-6, 1e-6), "early is missing"),
    ((1e-6, "x", 1e-6), "late is not a number"),
    ((1e-6, float("nan"), 1e-6), "late is not a finite number"),
    ((1e-6, 1e-6, 0.0), "floor is not positive"),
])
def test_drift_bad_input_fails(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        drift(*arguments)


# Spread between outputs

def test_c4_by_hand():
    # c4(2) = sqrt(2/pi), c4(3) = sqrt(pi)/2, and 0.9650 for eight outputs
    assert c4(2) == pytest.approx((2 / math.pi) ** 0.5, rel=1e-12)
    assert c4(3) == pytest.approx(math.pi**0.5 / 2, rel=1e-12)
    assert c4(8) == pytest.approx(0.96503, abs=1e-5)


def test_spread_by_hand():
    # Mean 10, sample sigma 1 (n - 1), over c4(3)
    assert spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0 / (math.pi**0.5 / 2))
    assert spread_pct([11.0, 9.0, 10.0]) == pytest.approx(10.0 / (math.pi**0.5 / 2))
    # Two values: sample sigma = |a - b| / sqrt(2), over sqrt(2/pi)
    assert spread_pct([9.9e-6, 10.1e-6]) == pytest.approx(
        0.2 / 2**0.5 / 10 * 100 / (2 / math.pi) ** 0.5)


def test_spread_of_eight_outputs_is_divided_by_c4():
    # Eight outputs alternating 9.9 and 10.1: sample sigma 0.1069, over 0.9650
    outputs = [9.9e-6, 10.1e-6] * 4
    sample = (8 * 0.1**2 / 7) ** 0.5
    assert spread_pct(outputs) == pytest.approx(sample / 0.96503 * 10, rel=1e-4)
    assert spread_pct(outputs) == pytest.approx(1.1078, abs=1e-3)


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


# Range change

def trace(points):
    """Time and current arrays from (time in us, current in uA) corners."""
    time = [t * 1e-6 for t, _ in points]
    current = [i * 1e-6 for _, i in points]
    return time, current


# 10 to 1 uA at 2 us: spike to 15 uA, dip to 0.5 uA, into the band at 0.85 uA,
# then a ring to 1.5 uA
TO_SMALL = [(0, 10), (2, 10), (2.1, 15), (3, 0.5), (4, 0.85), (5, 1.5), (6, 1), (10, 1)]
# 1 to 10 uA at 2 us: into the band at 8 uA, overshoot to 11 uA
TO_LARGE = [(0, 1), (2, 1), (3, 8.5), (4, 11), (5, 10), (10, 10)]


def test_range_change_by_hand():
    time, current = trace(TO_SMALL)
    spike, returned = range_change_pct(time, current, 2e-6, 10e-6, 1e-6)
    assert spike == pytest.approx(150.0)
    assert returned == pytest.approx(150.0)
    time, current = trace(TO_LARGE)
    spike, returned = range_change_pct(time, current, 2e-6, 1e-6, 10e-6)
    assert spike == pytest.approx(110.0)
    assert returned == pytest.approx(110.0)


def test_range_change_return_starts_in_the_band():
    # The 12 uA spike lies before the band and is the spike only
    time, current = trace([(0, 10), (2, 10), (2.1, 12), (3, 1.1), (4, 1.15), (5, 1), (10, 1)])
    spike, returned = range_change_pct(time, current, 2e-6, 10e-6, 1e-6)
    assert spike == pytest.approx(120.0)
    assert returned == pytest.approx(115.0)


def test_range_change_fall_into_the_band_is_no_return():
    # Falling through the band from above, the entry at 119% is no peak, and
    # the overshoot after the dip is
    time, current = trace([(0, 10), (2, 10), (2.1, 1.19), (2.2, 1.05), (2.3, 0.6),
                           (3, 1.1), (4, 1), (10, 1)])
    spike, returned = range_change_pct(time, current, 2e-6, 10e-6, 1e-6)
    assert spike == pytest.approx(100.0)
    assert returned == pytest.approx(110.0)
    time, current = trace([(0, 10), (2, 10), (2.1, 1.19), (2.2, 1.05), (2.3, 1), (10, 1)])
    assert range_change_pct(time, current, 2e-6, 10e-6, 1e-6)[1] == pytest.approx(100.0)
    # Risen into the band from below, the entry itself can be the peak
    time, current = trace([(0, 1), (2, 1), (3, 11.5), (4, 10), (10, 10)])
    assert range_change_pct(time, current, 2e-6, 1e-6, 10e-6)[1] == pytest.approx(115.0)


def test_range_change_dip_is_no_peak():
    # A dip below the new value, deeper than any rise, must not read as a peak
    time, current = trace([(0, 1), (2, 1), (3, 10.5), (4, 2), (5, 10), (10, 10)])
    spike, returned = range_change_pct(time, current, 2e-6, 1e-6, 10e-6)
    assert spike == pytest.approx(105.0)
    assert returned == pytest.approx(105.0)


def test_range_change_window():
    # A rise before the edge or after the end is not counted
    time, current = trace([(0, 1), (1, 3), (2, 1), (3, 10), (8, 10), (9, 14), (10, 10)])
    spike, returned = range_change_pct(time, current, 2e-6, 1e-6, 10e-6, end=8e-6)
    assert (spike, returned) == (pytest.approx(100.0), pytest.approx(100.0))


def test_worst_range_change_in_both_orders():
    # Output a has the worse spike and output b the worse return
    time, a = trace([(0, 10), (2, 10), (2.1, 16), (3, 1), (4, 1), (5, 1), (10, 1)])
    _, b = trace([(0, 10), (2, 10), (2.1, 11), (3, 1), (4, 1.3), (5, 1), (10, 1)])
    change = [(2e-6, None, [10e-6, 10e-6], [1e-6, 1e-6])]
    shape = worst_range_change(time, [a, b], change)
    assert shape.spike_pct == pytest.approx(160.0)
    assert shape.spike_at == (0, 0)
    assert shape.return_pct == pytest.approx(130.0)
    assert shape.return_at == (0, 1)
    shape = worst_range_change(time, [b, a], change)
    assert shape.spike_at == (0, 1)
    assert shape.return_at == (0, 0)
    assert (shape.spike_pct, shape.return_pct) == (pytest.approx(160.0), pytest.approx(130.0))


def test_worst_range_change_over_both_changes():
    small = trace(TO_SMALL)
    large = trace([(t + 10, i) for t, i in TO_LARGE[1:]])
    time = small[0] + large[0]
    current = small[1] + large[1]
    changes = [(2e-6, 12e-6, [10e-6], [1e-6]), (12e-6, None, [1e-6], [10e-6])]
    shape = worst_range_change(time, [current], changes)
    assert shape.spike_pct == pytest.approx(150.0)
    assert shape.spike_at == (0, 0)
    assert shape.return_pct == pytest.approx(150.0)
    shape = worst_range_change(time, [current], changes[1:])
    assert (shape.spike_pct, shape.return_pct) == (pytest.approx(110.0), pytest.approx(110.0))


@pytest.mark.parametrize("time, current, edge, before, after, message", [
    ([0, 1e-6, 2e-6], [1e-6, 1e-6], 0.5e-6, 1e-6, 1e-6, "3 times against 2 currents"),
    ([0, 2e-6, 1e-6], [1e-6] * 3, 0.5e-6, 1e-6, 1e-6, "does not rise"),
    ([0, 1e-6, 2e-6], [1e-6] * 3, 3e-6, 1e-6, 1e-6, "do not lie in order"),
    ([0, 1e-6, 2e-6], [1e-6] * 3, 0.5e-6, -1e-6, 1e-6, "not positive"),
    ([0, 1e-6, 2e-6], [1e-6] * 3, 0.5e-6, 1e-6, 0.0, "not positive"),
    ([0, 1e-6, 2e-6], [1e-6, float("nan"), 1e-6], 0.5e-6, 1e-6, 1e-6, "not a finite number"),
    ([0, 1e-6, 2e-6], [10e-6, 5e-6, 5e-6], 0.5e-6, 10e-6, 1e-6, "never comes within 20%"),
    ([0, 1e-6, 2e-6], None, 0.5e-6, 1e-6, 1e-6, "current is missing"),
    ([0, 1e-6, 2e-6], [1e-6] * 3, None, 1e-6, 1e-6, "edge is missing"),
])
def test_range_change_bad_input_fails(time, current, edge, before, after, message):
    with pytest.raises(MeasurementError, match=message):
        range_change_pct(time, current, edge, before, after)


def test_worst_range_change_count_mismatch_fails():
    time, current = trace(TO_SMALL)
    with pytest.raises(MeasurementError, match="2 and 1 settled values for 1 outputs"):
        worst_range_change(time, [current], [(2e-6, None, [10e-6, 10e-6], [1e-6])])


RANGE_TIMES = [0, 59, 60, 60.01, 60.5, 62, 109, 110, 110.5, 112, 159, 160]


def range_run(directory, live=1, small_peak=1.5, rows=None):
    """A run folder as the range_change deck leaves it, eight equal outputs but output 5."""
    log = [f"edge_to_small_us = 60", "edge_to_large_us = 110", f"live = {live}"]
    for k in range(8):
        log += [f"first_out{k} = 1.0e-05", f"small_out{k} = 1.0e-06", f"large_out{k} = 1.0e-05"]
    (directory / "run.log").write_text("\n".join(log) + "\n")
    if rows is None:
        rows = []
        for t in RANGE_TIMES:
            levels = {0: 10, 59: 10, 60: 10, 60.01: 13, 60.5: 0.9, 62: 1.2, 109: 1, 110: 1,
                      110.5: 9, 112: 10.4, 159: 10, 160: 10}
            outputs = [levels[t]] * 8
            if t == 62:
                outputs[5] = small_peak
            rows.append(" ".join(f"{v:.9e}" for v in [t * 1e-6] + [i * 1e-6 for i in outputs]))
    (directory / "range_change.dat").write_text("\n".join(rows) + "\n")


def test_range_figures_from_a_run(tmp_path):
    range_run(tmp_path)
    figures = dict(range_change_figures(tmp_path))
    assert figures["to_small_spike_pct"] == pytest.approx(130.0)
    assert figures["to_small_return_pct"] == pytest.approx(150.0)
    assert figures["to_large_spike_pct"] == pytest.approx(104.0)
    assert figures["to_large_return_pct"] == pytest.approx(104.0)
    assert figures["spike_pct"] == pytest.approx(130.0)
    assert figures["return_pct"] == pytest.approx(150.0)


def test_range_dead_run_fails(tmp_path):
    range_run(tmp_path, live=0)
    with pytest.raises(MeasurementError, match="dead or unsettled"):
        range_change_figures(tmp_path)


@pytest.mark.parametrize("rows, message", [
    (["0 1e-5 1e-5", "1e-6 x 1e-5"], "not a line of numbers"),
    (["0 1e-5 1e-5", "1e-6 1e-5 1e-5"], "3 columns, expected time and 8 outputs"),
    ([], "no data"),
])
def test_range_garbled_data_fails(tmp_path, rows, message):
    range_run(tmp_path, rows=rows)
    with pytest.raises(MeasurementError, match=message):
        range_change_figures(tmp_path)


def test_range_missing_files_fail(tmp_path):
    range_run(tmp_path)
    (tmp_path / "range_change.dat").unlink()
    with pytest.raises(MeasurementError, match="file not found"):
        range_change_figures(tmp_path)
    range_run(tmp_path)
    (tmp_path / "run.log").write_text("live = 1\n")
    with pytest.raises(MeasurementError, match="missing from the log"):
        range_change_figures(tmp_path)


def test_range_command_prints_failing_figures(tmp_path, capsys):
    assert main(["range_change", "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "file not found" in out
    assert "spike_pct = 1000" in out
    assert "return_pct = 1000" in out


def test_range_command_prints_figures(tmp_path, capsys):
    range_run(tmp_path, small_peak=1.1)
    assert main(["range_change", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spike_pct = 130.0000" in out
    assert "return_pct = 120.0000" in out
