"""Tests of the logic bench's log reading, and one run of the real benches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = int(value)
    return values


# Known logs

def test_clean_bench_log_has_no_failures():
    assert logic.parse_bench_log(case("logic_bench_clean.log")) == 0


def test_planted_key_fault_log_counts_its_failures():
    assert logic.parse_bench_log(case("logic_bench_key_wrong_bits.log")) == 52


def test_clean_reset_log_has_no_unknown_output():
    assert logic.parse_reset_log(case("logic_reset_clean.log")) == 0


def test_reset_log_counts_unknown_outputs():
    assert logic.parse_reset_log(case("logic_reset_no_select_reset.log")) == 3


# Logs that must fail

@pytest.mark.parametrize("name", [
    "logic_bench_no_closing.log",
    "logic_bench_garbled_count.log",
    "logic_bench_count_without_failures.log",
])
def test_bad_bench_log_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_bench_log(case(name))


@pytest.mark.parametrize("name", [
    "logic_reset_truncated.log",
    "logic_reset_count_disagrees.log",
])
def test_bad_reset_log_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_reset_log(case(name))


def test_second_closing_line_fails():
    text = case("logic_bench_clean.log") + "logic bench: 234 checks, 0 failures\n"
    with pytest.raises(logic.LogicError):
        logic.parse_bench_log(text)


def test_reset_log_must_check_every_output():
    text = case("logic_reset_clean.log").replace("19 outputs", "11 outputs")
    with pytest.raises(logic.LogicError):
        logic.parse_reset_log(text)


@pytest.mark.parametrize("name", ["10 uA range", "1 uA range"])
def test_bench_log_without_a_range_fails(name):
    # Every check of that range dropped, the count kept in step
    lines = case("logic_bench_clean.log").splitlines()
    kept = [line for line in lines if not line.endswith(f", {name}")]
    dropped = len(lines) - len(kept)
    assert dropped > 10
    text = "\n".join(kept).replace("234 checks", f"{234 - dropped} checks") + "\n"
    with pytest.raises(logic.LogicError, match=f"no check in the {name}"):
        logic.parse_bench_log(text)


def test_failing_check_in_the_1_ua_range_counts():
    text = case("logic_bench_clean.log")
    old = "pass  code 3 scales every output by (32 + code)/40, 1 uA range"
    assert old in text
    text = text.replace(old, "FAIL  code 3 scales every output by (32 + code)/40, 1 uA range: "
                             "IOUT0 ratio 0.5")
    text = text.replace("234 checks, 0 failures", "234 checks, 1 failures")
    assert logic.parse_bench_log(text) == 1


# Benches that cannot run

def test_compile_error_gives_failing_figure(tmp_path):
    bench = logic.Bench("failures", "logic_broken_tb", "tests/cases/logic_broken_tb.sv",
                        logic.parse_bench_log, logic.BENCH_LINE)
    assert logic.figure_of(bench, tmp_path) == (logic.FAILED, False)


def test_missing_simulator_gives_failing_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "tools.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert figures(result.stdout) == {"failures": logic.FAILED,
                                      "unknown_outputs": logic.FAILED}
    assert "iverilog is not on the PATH" in result.stdout


# Real benches

def test_real_benches_pass(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "tools.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
