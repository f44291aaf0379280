"""PTAT/CTAT weighting from the fitted stripe law and the pnp sweeps."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from tools.fitter import SweepError, fit_sweep_file
from tools.measure import MeasurementError, read_wrdata

COLD = -40.0
ROOM = 27.0
HOT = 125.0

DESIGN = Path(__file__).resolve().parent.parent / "design"
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
STRIPE_WIDTH = 1.41
R1_STRIPES = 2
PTAT_GUESS = 5.1e-6
ITERATIONS = 5
CONVERGED = 1e-7
NGSPICE_LIMIT = 600


class WeightingError(ValueError):
    """Inputs that give no valid weighting."""


def resistor_ratio(dveb_cold, dveb_hot, veb_cold, veb_hot, f_cold, f_hot):
    """R1/R2 that makes dVEB/R1 + VEB/R2 equal at both ends.

    Both resistors are taken to follow one law, R(T) = R(Tnom) f(T).
    """
    try:
        values = [float(value) for value in
                  (dveb_cold, dveb_hot, veb_cold, veb_hot, f_cold, f_hot)]
    except (TypeError, ValueError):
        raise WeightingError("inputs must be numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise WeightingError(f"inputs must be finite, got {values}")
    dveb_cold, dveb_hot, veb_cold, veb_hot, f_cold, f_hot = values
    if f_cold <= 0 or f_hot <= 0:
        raise WeightingError(f"law factors must be positive, got {f_cold} and {f_hot}")

    numerator = dveb_hot / f_hot - dveb_cold / f_cold
    denominator = veb_cold / f_cold - veb_hot / f_hot
    if denominator == 0:
        raise WeightingError("VEB/f is equal at both ends, so no ratio cancels the drift")
    ratio = numerator / denominator
    if ratio <= 0:
        raise WeightingError(f"R1/R2 comes out as {ratio:g}, which no pair of resistors gives")
    return ratio


def output_current(dveb, veb, r1, r2):
    return dveb / r1 + veb / r2


def ptat_share(dveb, veb, r1_over_r2):
    """PTAT fraction of the sum at one temperature."""
    return dveb / (dveb + veb * r1_over_r2)


# Kit and ngspice

def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WeightingError("PDK_ROOT is not set")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise WeightingError(f"kit library not found: {library}")
    sections = re.findall(r"^\.lib\s+(\S+)\s*$", library.read_text(), flags=re.MULTILINE)
    if corner not in sections:
        raise WeightingError(f"corner {corner} is not a section of {library}")
    return library


def prepare_deck(source, target, library, corner):
    """Copy a design deck with its .lib line pointed at the kit in use."""
    text = Path(source).read_text()
    pattern = re.compile(r"^\.lib\s+\S+\s+\S+\s*$", flags=re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise WeightingError(f"{source}: expected exactly one .lib line")
    Path(target).write_text(pattern.sub(f".lib {library} {corner}", text))


def run_ngspice(deck, directory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise WeightingError("ngspice is not on the PATH")
    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=directory,
                                capture_output=True, text=True, timeout=NGSPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise WeightingError(f"{deck.name}: ngspice took longer than {NGSPICE_LIMIT} s") from None
    log = result.stdout + result.stderr
    (Path(directory) / f"{deck.stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise WeightingError(f"{deck.name}: ngspice failed (exit {result.returncode})\n{tail}")


def deck_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(path).read_text(),
                      flags=re.MULTILINE)
    if not match:
        raise WeightingError(f"{path}: no .param {name}")
    return float(match.group(1))


def emitter_voltage(veb, current, target):
    """VEB at one emitter current, interpolated on ln(I)."""
    if not np.all(np.diff(current) > 0):
        raise WeightingError("emitter current does not rise along the sweep")
    if not current[0] <= target <= current[-1]:
        raise WeightingError(
            f"{target:g} A is outside the swept {current[0]:g} to {current[-1]:g} A")
    return float(np.interp(math.log(target), np.log(current), veb))


def emitter_curves(directory, celsius):
    path = Path(directory) / f"pnp_sweep_{celsius:g}.dat"
    columns = read_wrdata(path)
    if len(columns) != 4:
        raise WeightingError(f"{path}: {len(columns)} columns, expected 4")
    veb, q1, q8, q3 = columns
    return {"q1": (veb, q1), "q8": (veb, q8), "q3": (veb, q3)}


def design_weighting(corner="tt", keep=None):
    library = kit_library(corner)
    length = deck_parameter(DESIGN / "res_sweep.sp", "length")

    with tempfile.TemporaryDirectory(prefix="weighting_") as scratch:
        directory = Path(keep) if keep else Path(scratch)
        directory.mkdir(parents=True, exist_ok=True)

        # Stripe law
        prepare_deck(DESIGN / "res_sweep.sp", directory / "res_sweep.sp", library, corner)
        run_ngspice(directory / "res_sweep.sp", directory)
        law = fit_sweep_file(directory / "res_sweep.dat", length, STRIPE_WIDTH)

        # Emitter curves
        prepare_deck(DESIGN / "pnp_sweep.sp", directory / "pnp_sweep.sp", library, corner)
        run_ngspice(directory / "pnp_sweep.sp", directory)
        curves = {celsius: emitter_curves(directory, celsius) for celsius in (COLD, ROOM, HOT)}

    def r1(celsius):
        return R1_STRIPES * float(law.resistance(celsius, length, STRIPE_WIDTH))

    def dveb(celsius, current):
        q1 = emitter_voltage(*curves[celsius]["q1"], current)
        q8 = emitter_voltage(*curves[celsius]["q8"], current)
        return q1 - q8

    # I_P = dVEB/R1 at each temperature. dVEB hardly moves with current, so
    # a few fixed-point steps from the 5.1 uA estimate settle it.
    ptat = {}
    for celsius in (COLD, ROOM, HOT):
        current = PTAT_GUESS
        for _ in range(ITERATIONS):
            update = dveb(celsius, current) / r1(celsius)
            change = abs(update - current) / current
            current = update
            if change < CONVERGED:
                break
        else:
            raise WeightingError(f"I_P at {celsius:g} C did not settle in {ITERATIONS} steps")
        ptat[celsius] = current

    # Q3 runs on half of I_P
    dv = {celsius: dveb(celsius, ptat[celsius]) for celsius in ptat}
    veb = {celsius: emitter_voltage(*curves[celsius]["q3"], ptat[celsius] / 2)
           for celsius in ptat}
    factor = {celsius: float(law.factor(celsius)) for celsius in ptat}

    r1_over_r2 = resistor_ratio(dv[COLD], dv[HOT], veb[COLD], veb[HOT],
                                factor[COLD], factor[HOT])
    r2_room = r1(ROOM) / r1_over_r2
    return {
        "law": law,
        "length": length,
        "r2_over_r1": 1.0 / r1_over_r2,
        "ptat_share_27c_pct": 100.0 * ptat_share(dv[ROOM], veb[ROOM], r1_over_r2),
        "r1_27c": r1(ROOM),
        "r2_27c": r2_room,
        "ip": ptat,
        "dveb": dv,
        "veb_q3": veb,
        "i_sum": {celsius: output_current(dv[celsius], veb[celsius], r1(celsius),
                                          r2_room * factor[celsius] / factor[ROOM])
                  for celsius in ptat},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.weighting",
        description="Run the design sweeps on the kit and print the R2/R1 weighting.")
    parser.add_argument("--corner", default="tt", help="section of the kit library (default tt)")
    parser.add_argument("--keep", metavar="DIR", help="keep decks, logs and sweeps in DIR")
    arguments = parser.parse_args(argv)

    try:
        result = design_weighting(arguments.corner, arguments.keep)
    except (WeightingError, MeasurementError, SweepError) as error:
        print(f"weighting: error: {error}", file=sys.stderr)
        return 1

    law = result["law"]
    print(f"corner = {arguments.corner}")
    print(f"stripe_length_um = {result['length']:g}")
    print(f"rsh = {law.rsh:.6g}")
    print(f"tc1 = {law.tc1:.6g}")
    print(f"tc2 = {law.tc2:.6g}")
    print(f"tnom = {law.tnom:g}")
    for celsius in (COLD, ROOM, HOT):
        tag = f"{celsius:g}c".replace("-", "m")
        print(f"ip_{tag}_ua = {result['ip'][celsius] * 1e6:.5g}")
        print(f"dveb_{tag}_mv = {result['dveb'][celsius] * 1e3:.5g}")
        print(f"veb_q3_{tag}_mv = {result['veb_q3'][celsius] * 1e3:.5g}")
        print(f"isum_{tag}_ua = {result['i_sum'][celsius] * 1e6:.5g}")
    print(f"r1_27c_ohm = {result['r1_27c']:.6g}")
    print(f"r2_27c_ohm = {result['r2_27c']:.6g}")
    print(f"r2_over_r1 = {result['r2_over_r1']:.6g}")
    print(f"r2_unit_stripes = {result['r2_over_r1'] * R1_STRIPES:.4g}")
    print(f"ptat_share_27c_pct = {result['ptat_share_27c_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
