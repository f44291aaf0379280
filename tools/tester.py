"""The production tester's procedure in ngspice, and the box sweep after it.

Run from the project root as a signoff command bench:
`python3 -m tools.tester function` or `python3 -m tools.tester box`.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tools import measure
from tools.trim import trim_code

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.inc"

SCK_PERIOD = 100e-9
PIN_EDGE = 3e-9
PTAT_FRAME = "1001"
CTAT_FRAME = "1010"
IDDQ_FRAME = "1000"
CODE_BEFORE_TRIM = 8
BOX_TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
ROOM = 27.0

# Share of I_C in the code-8 output, from the weighting, for the liveness check
SHARE_CTAT = (0.486, -1.466e-3, 3.9e-7)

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


def pins_deck(vdd, code, frames, reset_release):
    ramp = 10e-6
    lines = [f"vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})"]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit} drive_trim{bit} 0 pwl(0 0 {ramp:g} {level * vdd:g})")
    sck, sdi, cs = merge_frames(frames, vdd, ramp)
    lines += [f"vsck drive_sck 0 {pwl(sck)}",
              f"vsdi drive_sdi 0 {pwl(sdi)}",
              f"vcs drive_cs 0 {pwl(cs)}",
              f"vrst drive_rst 0 pwl(0 0 {reset_release:g} 0 {reset_release + PIN_EDGE:g} {vdd:g})",
              "vitest itest 0 0.6"]
    return "\n".join(lines)


def state_measures(tag, start, stop):
    window = f"from={start:g} to={stop:g}"
    lines = [f"meas tran {tag}_out{k} avg i(vprobe{k}) {window}" for k in range(8)]
    lines += [
        f"meas tran {tag}_ictat avg @m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id] {window}",
        f"meas tran {tag}_kick avg @m.xdut.xstartup.xmk.msky130_fd_pr__nfet_01v8[id] {window}",
    ]
    return lines


def state_names(tag):
    return [f"{tag}_out{k}" for k in range(8)] + [f"{tag}_ictat", f"{tag}_kick"]


def write_deck(title, header, netlist, pins, measures, stop):
    saves = " ".join([f"i(vprobe{k})" for k in range(8)] + [
        "i(vitest)",
        "@m.xdut.xctat.xmr.msky130_fd_pr__pfet_01v8_lvt[id]",
        "@m.xdut.xstartup.xmk.msky130_fd_pr__nfet_01v8[id]"])
    return "\n".join([
        title, header, netlist, pins, flatten(HARNESS), f".save {saves}",
        ".control", f"tran 0.1u {stop:g}", *measures, ".endc", ".end", ""])


def run_deck(text, directory, name):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TesterError("ngspice is not on the PATH")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    # One transient a process, because a second one in the same run loses Icarus.
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise TesterError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
    return log


# Procedure

def ctat_share(celsius):
    a, b, c = SHARE_CTAT
    offset = celsius - ROOM
    return a + b * offset + c * offset * offset


def check_live(values, tag, code, celsius):
    outputs = [values[f"{tag}_out{k}"] for k in range(8)]
    gain = (32 + code) / 40
    nominal = ctat_share(celsius) * (sum(outputs) / len(outputs)) / gain
    alive, reason = measure.liveness(outputs, values[f"{tag}_ictat"], nominal,
                                     values[f"{tag}_kick"])
    return outputs, alive, reason


def tester_run(context, directory):
    """Code-8 outputs, then the PTAT, CTAT and IDDQ readings at ITEST."""
    header, netlist, vdd = context
    frames = [(PTAT_FRAME, 46e-6), (CTAT_FRAME, 60e-6), (IDDQ_FRAME, 74e-6)]
    measures = state_measures("before", 40e-6, 44e-6) + [
        "meas tran ptat_test avg i(vitest) from=54u to=58u",
        "meas tran ctat_test avg i(vitest) from=68u to=72u",
        "meas tran iddq_test avg i(vitest) from=80u to=82u",
    ]
    text = write_deck("Tester readings at ITEST", header_at(header, ROOM), netlist,
                      pins_deck(vdd, CODE_BEFORE_TRIM, frames, 12e-6), measures, 82e-6)
    log = run_deck(text, directory, "tester")
    return measure.read_log_values(
        log, state_names("before") + ["ptat_test", "ctat_test", "iddq_test"])


def trimmed_run(context, directory, code, celsius, name):
    header, netlist, vdd = context
    text = write_deck(f"Trimmed outputs at {celsius:g} C", header_at(header, celsius), netlist,
                      pins_deck(vdd, code, [], 12e-6), state_measures("after", 56e-6, 60e-6),
                      60e-6)
    log = run_deck(text, directory, name)
    return measure.read_log_values(log, state_names("after"))


def signoff_context():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise TesterError(f"run under signoff: {missing} is not set") from None
    return (header, netlist, vdd), directory


def trim_at_room(context, directory):
    readings = tester_run(context, directory)
    before, alive, reason = check_live(readings, "before", CODE_BEFORE_TRIM, ROOM)
    if not alive:
        return None, readings, before, reason
    result = trim_code(readings["ptat_test"], readings["ctat_test"])
    return result, readings, before, ""


def function_bench():
    context, directory = signoff_context()
    result, readings, before, reason = trim_at_room(context, directory)
    if result is None:
        print(f"dead before trim: {reason}")
        for _ in range(8):
            print("iout_ua = 0")
        return
    worst, _ = measure.worst_of(before, measure.TARGET_CURRENT)
    print(f"untrimmed_err_pct = {(worst / measure.TARGET_CURRENT - 1) * 100:.4f}")
    print(f"ptat_test_ua = {readings['ptat_test'] * 1e6:.5f}")
    print(f"ctat_test_ua = {readings['ctat_test'] * 1e6:.5f}")
    print(f"iddq_test_na = {abs(readings['iddq_test']) * 1e9:.4f}")
    print(f"ratio = {result.ratio:.5f}")
    print(f"code = {result.code}")

    values = trimmed_run(context, directory, result.code, ROOM, "trimmed")
    outputs, alive, reason = check_live(values, "after", result.code, ROOM)
    if not alive:
        print(f"dead after trim: {reason}")
        outputs = [0.0] * 8
    for current in outputs:
        print(f"iout_ua = {current * 1e6:.5f}")


def box_bench():
    context, directory = signoff_context()
    result, _, _, reason = trim_at_room(context, directory)
    if result is None:
        print(f"dead before trim: {reason}")
        print("variation_pct = 100")
        return
    print(f"code = {result.code}")
    means = []
    for celsius in BOX_TEMPERATURES:
        values = trimmed_run(context, directory, result.code, celsius, f"box_{celsius:+d}")
        outputs, alive, reason = check_live(values, "after", result.code, celsius)
        if not alive:
            print(f"dead at {celsius} C: {reason}")
            print("variation_pct = 100")
            return
        means.append(sum(outputs) / len(outputs))
        label = f"m{-celsius}" if celsius < 0 else f"{celsius}"
        print(f"iout_{label}c_ua = {means[-1] * 1e6:.5f}")
    variation = measure.box_variation_pct(list(BOX_TEMPERATURES), means)
    print(f"variation_pct = {variation:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"function": function_bench, "box": box_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m tools.tester function|box", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except (TesterError, measure.MeasurementError, ValueError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
