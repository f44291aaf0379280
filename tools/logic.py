"""Icarus bench of the test logic around the chip model, and its reset test.

Run from the project root as a signoff command bench: `python3 -m tools.logic`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import Callable, NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/test_ctrl.sv", "rtl/matte_bias_model.sv")
DEFAULT_WORK = Path("build") / "logic"

IVERILOG = "iverilog"
VVP = "vvp"
IVERILOG_FLAGS = ("-g2012", "-Wall")
TIMEOUT = 120

# Figure printed when a bench could not run or its log could not be read
FAILED = 1000

# Two selects, ITEST and eight outputs in each range
RESET_OUTPUTS = 19

# Each check names its range, and the bench must check the model in both
RANGES = ("10 uA range", "1 uA range")

BENCH_LINE = re.compile(r"logic bench: (\d+) checks, (\d+) failures")
RESET_LINE = re.compile(r"logic reset: (\d+) outputs, (\d+) unknown")
FINISH_LINE = re.compile(r".+:\d+: \$finish called at \d+ \(\w+\)")
PASS_PREFIX = "pass  "
FAIL_PREFIX = "FAIL  "


class LogicError(RuntimeError):
    """A bench that did not run, or a log that cannot be read."""


# Logs

def _scan(text, closing, label):
    """The numbers of the one closing line, and the count of FAIL lines.

    Every line must be a pass or FAIL line, the closing line or vvp's
    $finish line, so a runtime warning or a stray message fails the log.
    """
    numbers = None
    fail_lines = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(PASS_PREFIX) or FINISH_LINE.fullmatch(line):
            continue
        if line.startswith(FAIL_PREFIX):
            fail_lines += 1
            continue
        match = closing.fullmatch(line)
        if match and numbers is None:
            numbers = (int(match.group(1)), int(match.group(2)))
            continue
        if match:
            raise LogicError(f"{label} log has a second closing line at line {number}")
        raise LogicError(f"{label} log line {number} not understood: {line!r}")
    if numbers is None:
        raise LogicError(f"{label} log has no closing line")
    return numbers, fail_lines


def parse_bench_log(text):
    """Failures counted by the logic bench, from its log."""
    (checks, failures), fail_lines = _scan(text, BENCH_LINE, "logic bench")
    if checks == 0:
        raise LogicError("logic bench made no checks")
    if failures > checks:
        raise LogicError(f"logic bench counts {failures} failures in {checks} checks")

    # Monitors print a FAIL line for each event and count one failure, so
    # only the presence of FAIL lines has to agree with the count.
    if (failures == 0) != (fail_lines == 0):
        raise LogicError(f"logic bench counts {failures} failures but prints {fail_lines} FAIL lines")
    checked = [line for line in text.splitlines()
               if line.startswith(PASS_PREFIX) or line.startswith(FAIL_PREFIX)]
    for name in RANGES:
        if not any(f", {name}" in line for line in checked):
            raise LogicError(f"logic bench made no check in the {name}")
    return failures


def parse_reset_log(text):
    """Outputs left unknown after reset, from the reset test's log."""
    (outputs, unknown), fail_lines = _scan(text, RESET_LINE, "logic reset")
    if outputs != RESET_OUTPUTS:
        raise LogicError(f"logic reset checked {outputs} outputs, not {RESET_OUTPUTS}")
    if unknown > outputs:
        raise LogicError(f"logic reset counts {unknown} unknown of {outputs} outputs")
    if unknown != fail_lines:
        raise LogicError(f"logic reset counts {unknown} unknown but prints {fail_lines} FAIL lines")
    return unknown


# Simulation

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def _call(command, label, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{label} took longer than {TIMEOUT} s") from None
    except OSError as error:
        raise LogicError(f"{label} did not start: {error}") from None
    return result


def compile_bench(top, bench, work, root=ROOT, iverilog=IVERILOG):
    """Compile one bench with the test logic and the model, and return the vvp file.

    The sources are named relative to the root, so that the file names in
    the log stay free of the checkout's path. A warning fails as an error.
    """
    for source in (*SOURCES, bench):
        if not (root / source).is_file():
            raise LogicError(f"{source} is missing")
    program = work / f"{top}.vvp"
    if program.exists():
        program.unlink()
    command = [_tool(iverilog), *IVERILOG_FLAGS, "-s", top, "-o", str(program),
               *SOURCES, bench]
    result = _call(command, "iverilog", root)
    messages = (result.stdout + result.stderr).strip()
    (work / f"{top}.compile.log").write_text(messages + "\n")
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {bench} ({result.returncode}): {messages[-800:]}")
    if messages:
        raise LogicError(f"iverilog warned on {bench}: {messages[-800:]}")
    if not program.is_file():
        raise LogicError(f"iverilog wrote no {program.name}")
    return program


def run_bench(program, work, root=ROOT, vvp=VVP):
    """Run a compiled bench in vvp and return its log."""
    result = _call([_tool(vvp), "-n", str(program)], "vvp", root)
    text = result.stdout + result.stderr
    (work / f"{program.stem}.log").write_text(text)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {program.name}: {text[-800:]}")
    return text


class Bench(NamedTuple):
    figure: str
    top: str
    source: str
    parse: Callable[[str], int]
    closing: re.Pattern


BENCHES = (
    Bench("failures", "logic_tb", "benches/logic_tb.sv", parse_bench_log, BENCH_LINE),
    Bench("unknown_outputs", "logic_reset_tb", "benches/logic_reset_tb.sv", parse_reset_log,
          RESET_LINE),
)


def figure_of(bench, work, root=ROOT, iverilog=IVERILOG, vvp=VVP):
    """The bench's figure, or FAILED with the reason when it cannot be had."""
    try:
        program = compile_bench(bench.top, bench.source, work, root, iverilog)
        text = run_bench(program, work, root, vvp)
        value = bench.parse(text)
    except LogicError as error:
        print(f"{bench.top} did not give a figure: {error}")
        return FAILED, False
    for line in text.splitlines():
        if bench.closing.fullmatch(line):
            print(line)
    return value, True


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / DEFAULT_WORK).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ran = True
    for bench in BENCHES:
        value, ok = figure_of(bench, work)
        print(f"{bench.figure} = {value}")
        ran &= ok
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main())
