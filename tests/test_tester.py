"""Tests of the tester's pin waveforms, deck plumbing and readings."""

import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from tools import tester

CASES = Path(__file__).parent / "cases"


def level_at(points, time):
    """Value of a PWL at a time, by linear interpolation."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def rising_edges(points, threshold):
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < threshold <= v1 and v1 > v0:
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


@pytest.mark.parametrize("bits", ["1001", "1010", "10010", "101"])
def test_frame_sends_bits_msb_first(bits):
    sck, sdi, cs = tester.frame_points(bits, 30e-6, 1.8)
    edges = rising_edges(sck, 0.9)
    assert len(edges) == len(bits)
    sampled = "".join("1" if level_at(sdi, edge) > 0.9 else "0" for edge in edges)
    assert sampled == bits
    for edge in edges:
        assert level_at(cs, edge) < 0.9
    assert level_at(cs, 30e-6 - 1e-9) > 0.9
    assert level_at(cs, cs[-1][0]) > 0.9


def test_frame_rejects_garbled_bits():
    with pytest.raises(tester.TesterError):
        tester.frame_points("10x1", 30e-6, 1.8)
    with pytest.raises(tester.TesterError):
        tester.frame_points("", 30e-6, 1.8)


def test_frames_must_not_overlap():
    with pytest.raises(tester.TesterError):
        tester.merge_frames([("1001", 30e-6), ("1010", 30.2e-6)], 1.8, 10e-6)


def test_code_bits_lsb_first():
    assert tester.code_bits(8) == [0, 0, 0, 1]
    assert tester.code_bits(7) == [1, 1, 1, 0]
    with pytest.raises(tester.TesterError):
        tester.code_bits(16)
    with pytest.raises(tester.TesterError):
        tester.code_bits(-1)


def test_header_temperature_replaced_once():
    header = "* tt\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in tester.header_at(header, -40)
    with pytest.raises(tester.TesterError):
        tester.header_at("* tt\n.param vdd=1.8\n", 27)
    with pytest.raises(tester.TesterError):
        tester.header_at(header + ".temp 125\n", 27)


def test_ctat_share_follows_weighting():
    # I_C share of the code-8 output: 58.6%, 48.6% and 34.6% at -40, 27 and 125 C
    assert tester.ctat_share(27) == pytest.approx(0.486, abs=1e-6)
    assert tester.ctat_share(-40) == pytest.approx(0.586, abs=2e-3)
    assert tester.ctat_share(125) == pytest.approx(0.346, abs=2e-3)


def test_flatten_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere/missing.inc\n")
    with pytest.raises(tester.TesterError):
        tester.flatten(deck)


def test_flatten_inlines_and_expands_root(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {inner}\n")
    text = tester.flatten(deck)
    assert str(tester.ROOT / "build" / "x.vvp") in text
    assert ".include" not in text


# Compiled logic and the ngspice log

def test_compiled_logic_is_staged_under_a_lowercase_name(tmp_path):
    source = tmp_path / "Caps Folder" / "Test_Ctrl.vvp"
    source.parent.mkdir()
    source.write_text("#! vvp\n")
    run = tmp_path / "Run Folder"
    run.mkdir()
    text = f'.model m d_cosim simulation="ivlng"\n+ sim_args=["{source}"] delay=300p\n'
    staged = tester.stage_cosim(text, run)
    assert 'sim_args=["./test_ctrl.vvp"]' in staged
    assert str(source) not in staged
    assert (run / "test_ctrl.vvp").read_text() == "#! vvp\n"


def test_missing_compiled_logic_fails(tmp_path):
    text = f'.model m d_cosim sim_args=["{tmp_path}/build/rtl/test_ctrl.vvp"]\n'
    with pytest.raises(tester.TesterError, match="compiled logic not found"):
        tester.stage_cosim(text, tmp_path)


def test_cosim_warning_fails_the_run():
    log = ("Circuit: tester readings at itest\n"
           "Instance: a.xdut.atest_ctrl   Message: Warning: mismatched XSPICE/co-simulator "
           "input counts: 4/0.\n"
           "before_out0_early = 1.0e-05\n")
    assert tester.log_problems(log) == [log.splitlines()[1]]
    assert tester.log_problems("ERROR: fatal error in ngspice, exit(1)\n")
    assert tester.log_problems("Circuit: tester readings at itest\nx = 1\n") == []


# Copy readings

LIVE_BEFORE = [10.25e-6] * 8


def copies(ptat, ctat, iddq=1.2e-12):
    return {"ptat_test": ptat, "ctat_test": ctat, "iddq_test": iddq}


def test_live_copies_pass():
    assert tester.copy_reason(copies(5.27e-6, 4.98e-6), LIVE_BEFORE) == ""


@pytest.mark.parametrize("ptat, ctat", [(1.6e-12, 1.6e-12), (0.0, 4.98e-6), (5.27e-6, -4.98e-6)])
def test_copies_of_a_dead_path_are_rejected(ptat, ctat):
    # The selects never rose in a folder with capitals: ITEST read 1.6 pA
    assert tester.copy_reason(copies(ptat, ctat), LIVE_BEFORE)


@pytest.mark.parametrize("total, accepted", [
    (400e-6 / 47.49, True), (400e-6 / 47.51, False),
    (400e-6 / 31.51, True), (400e-6 / 31.49, False),
])
def test_copies_outside_the_trim_range_are_rejected(total, accepted):
    # Half steps round away from zero, so 47.5 and 31.5 steps are the edges
    before = [total] * 8
    reason = tester.copy_reason(copies(total * 0.51, total * 0.49), before)
    assert (reason == "") is accepted, reason
    if not accepted:
        assert "no code from 0 to 15" in reason


@pytest.mark.parametrize("scale, accepted", [(1.024, True), (0.976, True), (1.026, False),
                                             (0.974, False), (2.0, False), (0.5, False)])
def test_copies_must_agree_with_the_outputs(scale, accepted):
    reason = tester.copy_reason(copies(5.27e-6 * scale, 4.98e-6 * scale), LIVE_BEFORE)
    assert (reason == "") is accepted, reason


@pytest.mark.parametrize("iddq, accepted", [(90e-9, True), (-90e-9, True), (120e-9, False),
                                            (-120e-9, False)])
def test_iddq_reading_must_be_near_zero(iddq, accepted):
    reason = tester.copy_reason(copies(5.27e-6, 4.98e-6, iddq), LIVE_BEFORE)
    assert (reason == "") is accepted, reason


# The 1 uA range

def pin_sources(text):
    return {line.split()[0]: line for line in text.splitlines()}


def source_points(text, name):
    """A deck's voltage source as (time, level) points, a DC source as one point."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    if "pwl(" not in line:
        return [(0.0, float(line.split()[-1]))]
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_range_pin_stays_low_without_a_rise():
    sources = pin_sources(tester.pins_deck(1.8, 8, [], 40e-6))
    assert sources["vrange"] == "vrange drive_range 0 0"
    assert sources["vtrim3"] == "vtrim3 drive_trim3 0 pwl(0 0 1e-05 1.8)"


def test_range_pin_rises_at_its_time():
    points = source_points(tester.pins_deck(1.8, 8, [], None, 60e-6), "vrange")
    assert rising_edges(points, 0.9) == [pytest.approx(60e-6, abs=1e-8)]
    assert level_at(points, 59e-6) == 0
    assert level_at(points, 61e-6) == pytest.approx(1.8)


def test_range_rise_inside_the_ramp_is_refused():
    with pytest.raises(tester.TesterError, match="RANGE would rise"):
        tester.pins_deck(1.8, 8, [], None, 5e-6)


# Test mode

HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"


def measure_windows(text):
    """(name, from, to) of every meas line in a deck."""
    windows = []
    for line in text.splitlines():
        if line.startswith("meas tran"):
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            windows.append((line.split()[2], float(fields["from"]), float(fields["to"])))
    return windows


def test_tester_raises_test_rst_n_and_waits_before_reading():
    text = tester.tester_deck((HEADER, "", 1.8))
    points = source_points(text, "vrst")
    rises = rising_edges(points, 0.9)
    assert rises == [pytest.approx(40e-6, abs=1e-8)]
    assert level_at(points, 39e-6) == 0
    assert level_at(points, 100e-6) == pytest.approx(1.8)
    windows = measure_windows(text)
    assert windows
    assert min(start for _, start, _ in windows) == pytest.approx(52e-6)
    first_frame = next(time for time, level in source_points(text, "vcs")
                       if time > 10e-6 and level < 0.9)
    assert first_frame >= 52e-6
    # The readings follow in order: the code-8 state, then PTAT, CTAT and IDDQ
    starts = {name: start for name, start, _ in windows}
    assert (starts["before_out0_early"] < starts["ptat_test_early"] < starts["ctat_test_early"]
            < starts["iddq_test_early"])


def test_trimmed_outputs_are_read_in_mission_mode_in_both_ranges():
    text = tester.trimmed_deck((HEADER, "", 1.8), 7, 27.0)
    assert source_points(text, "vrst") == [(0.0, 0.0)]
    windows = measure_windows(text)
    large = {(start, stop) for name, start, stop in windows if name.startswith("after_")}
    small = {(start, stop) for name, start, stop in windows if name.startswith("small_")}
    assert large == {(56e-6, 58e-6), (58e-6, 60e-6)}
    assert small == {(70e-6, 72e-6), (72e-6, 74e-6)}
    # RANGE rises after the 10 uA reading and well before the 1 uA one
    rise = rising_edges(source_points(text, "vrange"), 0.9)
    assert len(rise) == 1 and 60e-6 <= rise[0] < 70e-6 - 5e-6


def test_frames_too_soon_after_test_entry_are_refused():
    with pytest.raises(tester.TesterError, match="after TEST_RST_N rises"):
        tester.pins_deck(1.8, 8, [("1001", 45e-6)], 40e-6)
    assert "1.8)" in pin_sources(tester.pins_deck(1.8, 8, [("1001", 52e-6)], 40e-6))["vrst"]


def test_test_entry_inside_the_ramp_is_refused():
    with pytest.raises(tester.TesterError, match="inside the supply ramp"):
        tester.pins_deck(1.8, 8, [], 5e-6)


def state(outputs, ictat=4.94e-6, kick=1e-10):
    readings = {f"after_out{k}": current for k, current in enumerate(outputs)}
    readings.update(after_ictat=ictat, after_kick=kick)
    return readings


def test_1_ua_outputs_are_live_at_a_tenth():
    outputs, alive, reason = tester.check_live(state([1.0e-6] * 8), "after", 8, 27.0, 10)
    assert alive, reason
    assert outputs == [1.0e-6] * 8


@pytest.mark.parametrize("outputs, ratio", [
    ([10.0e-6] * 8, 10),   # 10 uA outputs read as the 1 uA range
    ([1.0e-6] * 8, 1),     # 1 uA outputs read as the 10 uA range
    ([1.0e-6] * 7 + [0.8e-6], 10),
])
def test_outputs_in_the_wrong_range_are_dead(outputs, ratio):
    _, alive, reason = tester.check_live(state(outputs), "after", 8, 27.0, ratio)
    assert not alive
    assert "output" in reason


def test_1_ua_liveness_still_checks_i_c():
    _, alive, reason = tester.check_live(state([1.0e-6] * 8, ictat=0.494e-6), "after", 8, 27.0, 10)
    assert not alive
    assert "I_C" in reason


def test_range_option():
    with pytest.raises(SystemExit):
        tester.main(["function", "--range", "middle"])


# Settled readings

def windows(pairs):
    values = {}
    for name, (early, late) in pairs.items():
        values[f"{name}_early"] = early
        values[f"{name}_late"] = late
    return values


def test_settled_readings_are_the_window_mean():
    readings, reason = tester.settled_readings(
        windows({"before_out0": (10e-6, 10.005e-6)}), ["before_out0"])
    assert reason == ""
    assert readings["before_out0"] == pytest.approx(10.0025e-6)


@pytest.mark.parametrize("early, late", [(10e-6, 10.02e-6), (10.02e-6, 10e-6)])
def test_moving_reading_fails(early, late):
    _, reason = tester.settled_readings(
        windows({"before_out0": (10e-6, 10e-6), "ptat_test": (early, late)}),
        ["before_out0", "ptat_test"])
    assert reason.startswith("ptat_test moved")


@pytest.mark.parametrize("name, early, late, settled", [
    ("before_kick", 0.1e-9, 0.105e-9, True),
    ("before_kick", 0.1e-9, 0.2e-9, False),
    ("iddq_test", 1e-12, 50e-12, True),
    ("iddq_test", 1e-12, 1e-9, False),
])
def test_readings_near_zero_use_their_scale(name, early, late, settled):
    _, reason = tester.settled_readings(windows({name: (early, late)}), [name])
    assert (reason == "") is settled, reason


def test_missing_window_fails():
    with pytest.raises(tester.TesterError, match="no reading"):
        tester.settled_readings({"ptat_test_early": 5e-6}, ["ptat_test"])


# Netlist of the drawn core

BLOCKS = ["bjt_core", "core_mirror", "ota_ptat", "ctat_branch", "ota_ctat", "bias", "startup",
          "output_bank", "test_mux"]


def test_top_level_blocks():
    assert tester.instanced_cells(tester.TOP.read_text()) == BLOCKS


def test_rest_includes_the_missing_schematics():
    core = (tester.ROOT / "circuits" / "bjt_core.sp").read_text()
    netlist = tester.complete_netlist(core, rest=True)
    assert sorted(tester.defined_cells(netlist)) == sorted(BLOCKS)
    assert netlist.lower().count(".subckt bjt_core ") == 1


def test_missing_blocks_fail_without_rest():
    core = (tester.ROOT / "circuits" / "bjt_core.sp").read_text()
    with pytest.raises(tester.TesterError, match="defines no core_mirror, ota_ptat, .*--rest"):
        tester.complete_netlist(core, rest=False)


def test_whole_netlist_is_kept():
    whole = "\n".join((tester.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in BLOCKS)
    assert tester.complete_netlist(whole, rest=False) == whole
    assert tester.complete_netlist(whole, rest=True) == whole


def test_unknown_bench_is_a_usage_error():
    with pytest.raises(SystemExit) as stop:
        tester.main(["trim"])
    assert stop.value.code == 2


# Whole procedure from a checkout with capitals and a space in its path

def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values.setdefault(name, []).append(float(value))
    return values


def test_function_bench_from_a_path_with_capitals_and_a_space(tmp_path):
    # About ten seconds: make rtl in the copy, then the two transients of the
    # function bench at tt with the core from the netlist and --rest.
    copy = tmp_path / "Caps Test" / "Matte Bias"
    for folder in ("tools", "circuits", "benches", "rtl"):
        shutil.copytree(tester.ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(tester.ROOT / "Makefile", copy)
    build = subprocess.run(["make", "rtl"], cwd=copy, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (copy / "build" / "rtl" / "test_ctrl.vvp").is_file()

    run = copy / "Run Folder"
    run.mkdir()
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(CASES / "header_tt.spice"),
                       SIGNOFF_NETLIST=str(copy / "circuits" / "bjt_core.sp"),
                       SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(run))
    result = subprocess.run([sys.executable, "-m", "tools.tester", "function", "--rest"],
                            cwd=copy, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # The tester read live copies, not the 1.6 pA of selects that never rose
    assert 4.0 < values["ptat_test_ua"][0] < 6.5
    assert 3.8 < values["ctat_test_ua"][0] < 6.2
    assert len(values["iout_ua"]) == 8
    assert all(9.7 <= current <= 10.3 for current in values["iout_ua"])
    assert 9.7 <= values["iout_mean_ua"][0] <= 10.3
    assert (run / "test_ctrl.vvp").is_file()
    assert "co-simulator" not in (run / "tester.log").read_text()


# Files shared by runs at once

def test_shared_file_is_written_and_replaced_whole(tmp_path):
    path = tmp_path / ".spiceinit"
    tester.write_shared(path, b"set ngbehavior=hsa\n")
    assert path.read_bytes() == b"set ngbehavior=hsa\n"
    tester.write_shared(path, b"set num_threads=1\n")
    assert path.read_bytes() == b"set num_threads=1\n"
    assert [entry.name for entry in tmp_path.iterdir()] == [".spiceinit"]


def test_shared_file_with_the_same_data_is_left_alone(tmp_path):
    path = tmp_path / "test_ctrl.vvp"
    tester.write_shared(path, b"compiled")
    before = path.stat().st_ino
    tester.write_shared(path, b"compiled")
    assert path.stat().st_ino == before


def test_shared_file_is_never_read_half_written(tmp_path):
    path = tmp_path / "test_ctrl.vvp"
    blocks = [bytes([value]) * 200_000 for value in (1, 2)]
    tester.write_shared(path, blocks[0])
    seen = []

    def writer(index):
        for _ in range(20):
            tester.write_shared(path, blocks[index % 2])

    def reader():
        for _ in range(200):
            seen.append(path.read_bytes())

    threads = [threading.Thread(target=writer, args=(k,)) for k in range(4)]
    threads.append(threading.Thread(target=reader))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen and all(data in blocks for data in seen)
