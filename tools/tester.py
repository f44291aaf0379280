"""The production tester's procedure in ngspice, and the box sweep after it.

Run from the project root as a signoff command bench:
`python3 -m tools.tester function|box [--rest]`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from tools import measure
from tools.measure import TARGET_CURRENT
from tools.trim import (CODE_MAX, CODE_OFFSET, STEPS_PER_TARGET, TrimResult, round_half_away,
                        trim_code)

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.inc"
TOP = ROOT / "circuits" / "matte_bias.sp"

SCK_PERIOD = 100e-9
PIN_EDGE = 3e-9
SUPPLY_RAMP = 10e-6
PTAT_FRAME = "1001"
CTAT_FRAME = "1010"
IDDQ_FRAME = "1000"
CODE_BEFORE_TRIM = 8
BOX_TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
ROOM = 27.0

# RANGE high divides every output by the count of bank reference units
RANGE_RATIO = 10

# Share of I_C in the code-8 output, from the weighting, for the liveness check
SHARE_CTAT = (0.486, -1.466e-3, 3.9e-7)

# Every reading is the average of two adjacent windows, which must agree
# within 0.1%. That is a twenty-fifth of a trim step and a thirtieth of the
# 27 C row's 3%, so a reading that passes moves the code by no more than a
# rounding already does. Readings that belong near zero (the kick, and ITEST
# with nothing selected) are judged against their own scale instead.
SETTLE_FRACTION = 1e-3
SETTLE_FLOOR = 1e-6
KICK_FLOOR = measure.KICK_RELEASE
IDDQ_FLOOR = 0.01 * measure.TARGET_CURRENT

# A live part's copies sum to its code-8 output within 0.15% at the five
# corners, and their mismatch against the sum copies and the bank is about 0.5%
# sigma together, so 2.5% (one trim step) rejects copies that don't stand for
# the outputs. ITEST with nothing selected carries only the open gates' leakage.
COPY_AGREEMENT = 0.025
IDDQ_SHARE = 0.01

# Test mode timing
# TEST_RST_N rises once the start-up has settled within 0.1% at every corner.
# Its edge moves the test copies' channel charge onto the gate lines, and the
# outputs come back within 0.1% in under 6 us (test_frames at tt, ss_cold and
# ff_hot_high), so the first reading starts 12 us after it. The frames then
# follow 2 us after the code-8 reading and 14 us apart, each read from 8 us
# after it starts.
TEST_ENTRY = 40e-6
ENTRY_WAIT = 12e-6
READING = 4e-6
FRAME_GAP = 2e-6
FRAME_SPACING = 14e-6
FRAME_READ_DELAY = 8e-6
IDDQ_READING = 2e-6

# Trimmed outputs are read in mission mode, with TEST_RST_N low from power-up,
# first in the 10 uA range and then, after RANGE rises, in the 1 uA range with
# the same code. Both ranges come from one power-up, which halves the runs of
# the box. A range change settles within 3% in 1 us at every corner.
TRIMMED_READ = 56e-6
RANGE_RISE = 60e-6
SMALL_READ = 70e-6

# Largest time steps. ngspice's avg runs on to the first time step past the
# end of its window, so a step may be at most half the shortest half window
# (1 us at ITEST for IDDQ, 2 us elsewhere). The trimmed runs then take about a
# third fewer steps than at 0.1 us, with readings within 0.005%.
TESTER_STEP = 0.5e-6
TRIMMED_STEP = 1e-6

COSIM_WARNING = "co-simulator"

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath '{root}' )
"""


class TesterError(RuntimeError):
    """A simulation or reading that the procedure cannot use."""


# Pin waveforms

def frame_points(bits, start, vdd):
    """PWL points for TEST_SCK, TEST_SDI and TEST_CS_N sending bits MSB first.

    CS_N falls at start, SDI changes half a period before each rising SCK,
    and CS_N rises half a period after the last falling SCK.
    """
    if not bits or any(bit not in "01" for bit in bits):
        raise TesterError(f"a frame is a string of 0 and 1, got {bits!r}")
    sck = [(0.0, 0.0)]
    sdi = [(0.0, 0.0)]
    cs = [(0.0, vdd), (start, vdd), (start + PIN_EDGE, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        rise = start + (index + 1) * SCK_PERIOD
        change = rise - SCK_PERIOD / 2
        new_level = vdd if bit == "1" else 0.0
        sdi += [(change, level), (change + PIN_EDGE, new_level)]
        level = new_level
        sck += [(rise, 0.0), (rise + PIN_EDGE, vdd),
                (rise + SCK_PERIOD / 2, vdd), (rise + SCK_PERIOD / 2 + PIN_EDGE, 0.0)]
    end = start + (len(bits) + 1) * SCK_PERIOD
    cs += [(end, 0.0), (end + PIN_EDGE, vdd)]
    return sck, sdi, cs


def merge_frames(frames, vdd, ramp):
    """One PWL a pin for several frames, with CS_N following the supply ramp."""
    sck, sdi, cs = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0), (ramp, vdd)]
    last = 0.0
    for bits, start in frames:
        if start <= last + SCK_PERIOD:
            raise TesterError("frames overlap or are out of order")
        frame_sck, frame_sdi, frame_cs = frame_points(bits, start, vdd)
        sck += frame_sck[1:]
        sdi += frame_sdi[1:]
        cs += frame_cs[1:]
        last = frame_cs[-1][0]
    return sck, sdi, cs


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def code_bits(code):
    if not 0 <= code <= 15:
        raise TesterError(f"trim code out of range: {code}")
    return [(code >> bit) & 1 for bit in range(4)]


# Decks

def flatten(path, seen=()):
    """Text of a netlist with its .include lines inlined and $ROOT expanded."""
    path = Path(path)
    if path in seen:
        raise TesterError(f"{path}: included from itself")
    if not path.is_file():
        raise TesterError(f"{path}: file not found")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)))
            if not target.is_absolute():
                target = ROOT / target
            lines.append(flatten(target, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header_at(header, celsius):
    """The corner header with its temperature replaced."""
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {celsius:g}", header,
                          flags=re.MULTILINE)
    if count != 1:
        raise TesterError(f"the header has {count} .temp lines, expected 1")
    return text


def pins_deck(vdd, code, frames, test_entry=None, range_rise=None):
    """Pin sources from power-up.

    TEST_RST_N rises at test_entry and RANGE at range_rise, or each stays low
    when it is None.
    """
    ramp = SUPPLY_RAMP
    lines = [f"vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})"]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} drive_trim{bit} 0 pwl(0 0 {ramp:g} {level * vdd:g})")
    if range_rise is None:
        lines.append("vrange drive_range 0 0")
    else:
        if range_rise <= ramp:
            raise TesterError(f"RANGE would rise at {range_rise:g} s, inside the supply ramp")
        lines.append(f"vrange drive_range 0 pwl(0 0 {range_rise:g} 0 "
                     f"{range_rise + PIN_EDGE:g} {vdd:g})")
    sck, sdi, cs = merge_frames(frames, vdd, ramp)
    if test_entry is None:
        reset = "vrst drive_rst 0 0"
    else:
        if test_entry <= ramp:
            raise TesterError(f"TEST_RST_N would rise at {test_entry:g} s, inside the supply ramp")
        if frames and frames[0][1] < test_entry + ENTRY_WAIT - PIN_EDGE:
            raise TesterError(f"the first frame at {frames[0][1]:g} s comes less than "
                              f"{ENTRY_WAIT:g} s after TEST_RST_N rises")
        reset = (f"vrst drive_rst 0 pwl(0 0 {test_entry:g} 0 "
                 f"{test_entry + PIN_EDGE:g} {vdd:g})")
    lines += [f"vsck drive_sck 0 {pwl(sck)}",
              f"vsdi drive_sdi 0 {pwl(sdi)}",
              f"vcs drive_cs 0 {pwl(cs)}",
              reset,
              "vitest itest 0 0.6"]
    return "\n".join(lines)


def window_measures(name, quantity, start, stop):
    """Two adjacent half-window averages of one quantity, NAME_early and NAME_late."""
    middle = (start + stop) / 2
    return [f"meas tran {name}_early avg {quantity} from={start:g} to={middle:g}",
            f"meas tran {name}_late avg {quantity} from={middle:g} to={stop:g}"]


def window_names(names):
    return [f"{name}_{half}" for name in names for half in ("early", "late")]


def state_quantities(tag):
    quantities = [(f"{tag}_out{k}", f"i(vprobe{k})") for k in range(8)]
    quantities += [
        (f"{tag}_ictat", "@m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]"),
        (f"{tag}_kick", "@m.xdut.xstartup.xpn.msky130_fd_pr__nfet_01v8_lvt[id]"),
    ]
    return quantities


def state_measures(tag, start, stop):
    lines = []
    for name, quantity in state_quantities(tag):
        lines += window_measures(name, quantity, start, stop)
    return lines


def state_names(tag):
    return [name for name, _ in state_quantities(tag)]


def settle_floor(name):
    if name.endswith("_kick"):
        return KICK_FLOOR
    if name.startswith("iddq"):
        return IDDQ_FLOOR
    return SETTLE_FLOOR


def settled_readings(windows, names):
    """Readings from their half windows, and the reason when one still moves."""
    readings = {}
    reason = ""
    for name in names:
        try:
            early, late = windows[f"{name}_early"], windows[f"{name}_late"]
        except KeyError as missing:
            raise TesterError(f"no reading {missing}") from None
        readings[name] = (early + late) / 2
        change = measure.drift(early, late, settle_floor(name))
        if change > SETTLE_FRACTION and not reason:
            reason = (f"{name} moved from {early:.6g} to {late:.6g} A between two "
                      f"windows, {change * 100:.3g}% against {SETTLE_FRACTION * 100:g}%")
    return readings, reason


def write_deck(title, header, netlist, pins, measures, stop, max_step):
    saves = " ".join([f"i(vprobe{k})" for k in range(8)] + [
        "i(vitest)",
        "@m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]",
        "@m.xdut.xstartup.xpn.msky130_fd_pr__nfet_01v8_lvt[id]"])
    return "\n".join([
        title, header, netlist, pins, flatten(HARNESS), f".save {saves}",
        ".control", f"tran 0.1u {stop:g} 0 {max_step:g}", *measures, ".endc", ".end", ""])


def write_shared(path, data):
    """Write a file that runs going on at once in the same folder also read.

    A file that already holds the data is left alone. Otherwise the data goes
    to a name of this thread's own and is renamed over the file, so a reader
    sees the old file or the new one whole, never one half written.
    """
    path = Path(path)
    if path.is_file() and path.read_bytes() == data:
        return
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_bytes(data)
    os.replace(partial, path)


def stage_cosim(text, directory):
    """Copy each compiled design that d_cosim loads into the run folder.

    ngspice lowercases the file name in sim_args and stops on a space in it,
    so a design under a path with capitals loads nothing, with only a
    warning. We hand it a copy under a lowercase relative name instead.
    """
    staged = {}

    def replace(match):
        source = Path(match.group(1))
        if not source.is_file():
            raise TesterError(f"compiled logic not found: {source} (make rtl builds it)")
        name = re.sub(r"[^a-z0-9_.]", "_", source.name.lower())
        if staged.setdefault(name, source) != source:
            raise TesterError(f"two compiled designs would share the name {name}")
        write_shared(Path(directory) / name, source.read_bytes())
        return f'sim_args=["./{name}"]'

    return re.sub(r'sim_args\s*=\s*\[\s*"([^"]+)"\s*\]', replace, text)


def log_problems(log):
    """Error lines of an ngspice log, and d_cosim's warnings."""
    return [line for line in log.splitlines()
            if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)
            or COSIM_WARNING in line.lower()]


def run_deck(text, directory, name):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TesterError("ngspice is not on the PATH")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_shared(directory / ".spiceinit", SPICEINIT.format(root=ROOT).encode())
    deck = directory / f"{name}.sp"
    deck.write_text(stage_cosim(text, directory))
    # One transient a process, because a second one in the same run loses Icarus.
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    problems = log_problems(log)
    if result.returncode != 0 or problems:
        tail = "\n".join((problems or log.splitlines())[-10:])
        raise TesterError(f"{deck.name}: ngspice failed (exit {result.returncode})\n{tail}")
    return log


# Procedure

def ctat_share(celsius):
    a, b, c = SHARE_CTAT
    offset = celsius - ROOM
    return a + b * offset + c * offset * offset


def check_live(readings, tag, code, celsius, ratio=1):
    """Outputs and liveness, with outputs of the 1 uA range (ratio 10) judged at ten times."""
    outputs = [readings[f"{tag}_out{k}"] for k in range(8)]
    scaled = [current * ratio for current in outputs]
    gain = (CODE_OFFSET + code) / STEPS_PER_TARGET
    nominal = ctat_share(celsius) * (sum(scaled) / len(scaled)) / gain
    alive, reason = measure.liveness(scaled, readings[f"{tag}_ictat"], nominal,
                                     readings[f"{tag}_kick"], code)
    if ratio != 1 and reason:
        reason += f" (outputs scaled by {ratio:g})"
    return outputs, alive, reason


def copy_reason(readings, before):
    """Why the copy readings are not those of a live, trimmable part, or ''."""
    ptat, ctat, iddq = (readings[name] for name in ("ptat_test", "ctat_test", "iddq_test"))
    if ptat <= 0 or ctat <= 0:
        return (f"the PTAT and CTAT copies read {ptat:.4g} and {ctat:.4g} A, "
                f"where both must be positive")
    total = ptat + ctat
    steps = round_half_away(STEPS_PER_TARGET * TARGET_CURRENT / total)
    if not CODE_OFFSET <= steps <= CODE_OFFSET + CODE_MAX:
        return (f"the copies sum to {total:.4g} A, which no code from 0 to {CODE_MAX} "
                f"brings to {TARGET_CURRENT:g} A")
    mean = sum(before) / len(before)
    if abs(total / mean - 1) > COPY_AGREEMENT:
        return (f"the copies sum to {total:.4g} A against a code-8 output of {mean:.4g} A, "
                f"more than {COPY_AGREEMENT * 100:g}% apart")
    if abs(iddq) > IDDQ_SHARE * total:
        return (f"ITEST carries {iddq:.4g} A with nothing selected, more than "
                f"{IDDQ_SHARE * 100:g}% of the copies")
    return ""


TESTER_NAMES = state_names("before") + ["ptat_test", "ctat_test", "iddq_test"]


def tester_deck(context):
    """The tester's deck at 27 C and code 8.

    TEST_RST_N rises at TEST_ENTRY, and every reading and frame waits
    ENTRY_WAIT after it. The code-8 state is read first, then PTAT, CTAT and
    IDDQ at ITEST.
    """
    header, netlist, vdd = context
    first = TEST_ENTRY + ENTRY_WAIT
    starts = [first + READING + FRAME_GAP + FRAME_SPACING * k for k in range(3)]
    frames = list(zip((PTAT_FRAME, CTAT_FRAME, IDDQ_FRAME), starts))
    reads = [start + FRAME_READ_DELAY for start in starts]
    stop = reads[2] + IDDQ_READING
    measures = (state_measures("before", first, first + READING)
                + window_measures("ptat_test", "i(vitest)", reads[0], reads[0] + READING)
                + window_measures("ctat_test", "i(vitest)", reads[1], reads[1] + READING)
                + window_measures("iddq_test", "i(vitest)", reads[2], stop))
    return write_deck("Tester readings at ITEST", header_at(header, ROOM), netlist,
                      pins_deck(vdd, CODE_BEFORE_TRIM, frames, TEST_ENTRY), measures, stop,
                      TESTER_STEP)


def tester_run(context, directory):
    """Half windows of the tester's readings."""
    log = run_deck(tester_deck(context), directory, "tester")
    return measure.read_log_values(log, window_names(TESTER_NAMES))


def trimmed_deck(context, code, celsius):
    """Outputs at a code and temperature in mission mode, TEST_RST_N low throughout.

    The 10 uA range is read as "after", then RANGE rises and the 1 uA range is
    read as "small".
    """
    header, netlist, vdd = context
    stop = SMALL_READ + READING
    measures = (state_measures("after", TRIMMED_READ, TRIMMED_READ + READING)
                + state_measures("small", SMALL_READ, stop))
    return write_deck(f"Trimmed outputs at {celsius:g} C", header_at(header, celsius), netlist,
                      pins_deck(vdd, code, [], None, RANGE_RISE), measures, stop, TRIMMED_STEP)


TRIMMED_NAMES = state_names("after") + state_names("small")


def trimmed_run(context, directory, code, celsius, name):
    log = run_deck(trimmed_deck(context, code, celsius), directory, name)
    return measure.read_log_values(log, window_names(TRIMMED_NAMES))


# Netlist

def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instanced_cells(text):
    """Names of the subcircuits that a netlist instantiates, in order."""
    cells = []
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) < 2:
            raise TesterError(f"instance without a subcircuit: {line}")
        if fields[-1].lower() not in cells:
            cells.append(fields[-1].lower())
    return cells


def defined_cells(text):
    return {name.lower() for name in
            re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE)}


def complete_netlist(netlist, rest):
    """The netlist, with the schematics of the blocks that it leaves out when rest is set."""
    if not TOP.is_file():
        raise TesterError(f"{TOP}: file not found")
    missing = [cell for cell in instanced_cells(TOP.read_text())
               if cell not in defined_cells(netlist)]
    if not missing:
        return netlist
    if not rest:
        raise TesterError(f"the netlist defines no {', '.join(missing)} "
                          f"(--rest includes their schematics)")
    schematics = [flatten(ROOT / "circuits" / f"{cell}.sp") for cell in missing]
    return "\n".join([netlist, *schematics])


def signoff_context(rest=False):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise TesterError(f"run under signoff: {missing} is not set") from None
    return (header, complete_netlist(netlist, rest), vdd), directory


# Benches

class RoomTrim(NamedTuple):
    readings: dict
    before: list | None
    result: TrimResult | None
    reason: str


def trim_at_room(context, directory):
    """The tester's readings and code at 27 C, or the reason that it gives none."""
    readings, reason = settled_readings(tester_run(context, directory), TESTER_NAMES)
    if reason:
        return RoomTrim(readings, None, None, f"not settled before trim: {reason}")
    before, alive, reason = check_live(readings, "before", CODE_BEFORE_TRIM, ROOM)
    if not alive:
        return RoomTrim(readings, None, None, f"dead before trim: {reason}")
    reason = copy_reason(readings, before)
    if reason:
        return RoomTrim(readings, before, None, f"copy readings rejected: {reason}")
    result = trim_code(readings["ptat_test"], readings["ctat_test"])
    return RoomTrim(readings, before, result, "")


class RangeOutputs(NamedTuple):
    large: list
    small: list


def trimmed_outputs(context, directory, code, celsius, name):
    """Settled, live outputs at a code and temperature in both ranges, or None and the reason."""
    windows = trimmed_run(context, directory, code, celsius, name)
    readings, reason = settled_readings(windows, TRIMMED_NAMES)
    if reason:
        return None, f"not settled at {celsius:g} C: {reason}"
    large, alive, reason = check_live(readings, "after", code, celsius)
    if not alive:
        return None, f"dead at {celsius:g} C in the 10 uA range: {reason}"
    small, alive, reason = check_live(readings, "small", code, celsius, RANGE_RATIO)
    if not alive:
        return None, f"dead at {celsius:g} C in the 1 uA range: {reason}"
    return RangeOutputs(large, small), ""


def box_outputs(context, directory, code, prefix, workers=1):
    """The eight outputs in both ranges at each box temperature at one code.

    Returns the outputs read before the first temperature that fails, as
    RangeOutputs of lists by temperature, and the reason for that failure, or
    '' when every temperature was read. With workers above 1 the temperatures
    run at once, one ngspice each.
    """
    def run(celsius):
        return trimmed_outputs(context, directory, code, celsius, f"{prefix}_{celsius:+d}")

    if workers > 1:
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(run, BOX_TEMPERATURES))
    else:
        results = map(run, BOX_TEMPERATURES)
    points = RangeOutputs([], [])
    for outputs, reason in results:
        if outputs is None:
            return points, reason
        points.large.append(outputs.large)
        points.small.append(outputs.small)
    return points, ""


def mean(values):
    return sum(values) / len(values)


def box_means(context, directory, code, prefix, workers=1):
    """Mean of the eight outputs at each box temperature in both ranges, as box_outputs."""
    points, reason = box_outputs(context, directory, code, prefix, workers)
    return RangeOutputs([mean(outputs) for outputs in points.large],
                        [mean(outputs) for outputs in points.small]), reason


# Figures of each range, the 10 uA one under the names of the specification
RANGE_SUFFIXES = {"large": "", "small": "_1ua"}


def print_failed_outputs(reason):
    print(reason)
    for suffix in RANGE_SUFFIXES.values():
        for _ in range(8):
            print(f"iout{suffix}_ua = 0")
        print(f"iout_mean{suffix}_ua = 0")


def function_bench(rest=False):
    context, directory = signoff_context(rest)
    room = trim_at_room(context, directory)
    if room.before is not None:
        readings = room.readings
        worst, _ = measure.worst_of(room.before, TARGET_CURRENT)
        print(f"untrimmed_err_pct = {(worst / TARGET_CURRENT - 1) * 100:.4f}")
        print(f"ptat_test_ua = {readings['ptat_test'] * 1e6:.5f}")
        print(f"ctat_test_ua = {readings['ctat_test'] * 1e6:.5f}")
        print(f"iddq_test_na = {abs(readings['iddq_test']) * 1e9:.4f}")
    if room.result is None:
        print_failed_outputs(room.reason)
        return
    print(f"ratio = {room.result.ratio:.5f}")
    print(f"code = {room.result.code}")

    # The code found in the 10 uA range serves both ranges
    outputs, reason = trimmed_outputs(context, directory, room.result.code, ROOM, "trimmed")
    if outputs is None:
        print_failed_outputs(reason)
        return
    for field, suffix in RANGE_SUFFIXES.items():
        currents = getattr(outputs, field)
        for current in currents:
            print(f"iout{suffix}_ua = {current * 1e6:.5f}")
        print(f"iout_mean{suffix}_ua = {mean(currents) * 1e6:.5f}")


def print_failed_box(reason):
    print(reason)
    for suffix in RANGE_SUFFIXES.values():
        print(f"iout_mean{suffix}_ua = 0")
        print(f"variation{suffix}_pct = 100")


def box_bench(rest=False):
    context, directory = signoff_context(rest)
    room = trim_at_room(context, directory)
    if room.result is None:
        print_failed_box(room.reason)
        return
    print(f"code = {room.result.code}")
    points, reason = box_outputs(context, directory, room.result.code, "box")
    for field, suffix in RANGE_SUFFIXES.items():
        for celsius, outputs in zip(BOX_TEMPERATURES, getattr(points, field)):
            label = f"m{-celsius}" if celsius < 0 else f"{celsius}"
            print(f"iout_{label}c{suffix}_ua = {mean(outputs) * 1e6:.5f}")
    if reason:
        print_failed_box(reason)
        return

    # The 27 C point after trim, for the mismatch rows
    room_index = BOX_TEMPERATURES.index(int(ROOM))
    for field, suffix in RANGE_SUFFIXES.items():
        print(f"iout_mean{suffix}_ua = {mean(getattr(points, field)[room_index]) * 1e6:.5f}")

    # each output on its own, since one output can drift where the mean does not
    for field, suffix in RANGE_SUFFIXES.items():
        range_points = getattr(points, field)
        worst, index = measure.worst_box_pct(list(BOX_TEMPERATURES), range_points)
        means = [mean(outputs) for outputs in range_points]
        print(f"mean_variation{suffix}_pct = "
              f"{measure.box_variation_pct(list(BOX_TEMPERATURES), means):.4f}")
        print(f"worst_output{suffix} = {index}")
        print(f"variation{suffix}_pct = {worst:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.tester")
    parser.add_argument("bench", choices=["function", "box"])
    parser.add_argument("--rest", action="store_true",
                        help="include the schematics of the blocks that the netlist leaves out")
    arguments = parser.parse_args(argv)
    benches = {"function": function_bench, "box": box_bench}
    try:
        benches[arguments.bench](arguments.rest)
    except (TesterError, measure.MeasurementError, ValueError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
