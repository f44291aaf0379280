"""Stripe law fit, R = Rsh (L/W) (1 + TC1 (T - Tnom) + TC2 (T - Tnom)^2)."""

# Sweep file format: wrdata of one vector over a temperature sweep, one point a line, "T_celsius R_ohms", no header

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tools.measure import MeasurementError, read_wrdata

KIT_TNOM = 30.0
MINIMUM_POINTS = 5
MINIMUM_SPAN = 50.0

# The kit's own sweeps of a 21.3 um stripe at tt, ss, ff, hh and ll fit within
# 0.002 ppm, the nine digits that wrdata writes, since the model is exactly
# quadratic. 10 ppm leaves room for a kit with a small voltage coefficient and
# is still far below what moves the weighting: a 10 ppm bow across -40 to
# 125 C is a TC2 error of 1.5e-9/K^2, about 0.1% of the kit's TC2.
RESIDUAL_LIMIT = 1e-5


class SweepError(MeasurementError):
    """A sweep that the fitter cannot use."""


@dataclass(frozen=True)
class StripeLaw:
    rsh: float
    tc1: float
    tc2: float
    tnom: float = KIT_TNOM

    def factor(self, celsius):
        delta = np.asarray(celsius, dtype=float) - self.tnom
        return 1.0 + self.tc1 * delta + self.tc2 * delta**2

    def resistance(self, celsius, length, width):
        return self.rsh * length / width * self.factor(celsius)


def fit_stripe(temperatures, resistances, length, width, tnom=KIT_TNOM):
    """Least-squares stripe law from a temperature sweep of one stripe."""
    temperatures = np.asarray(temperatures, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if not (length > 0 and width > 0):
        raise SweepError(f"length and width must be positive, got {length} and {width}")
    if temperatures.shape != resistances.shape or temperatures.ndim != 1:
        raise SweepError("temperatures and resistances must be two columns of equal length")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(resistances))):
        raise SweepError("sweep holds a value that is not a finite number")

    # Enough points over enough range
    if temperatures.size < MINIMUM_POINTS:
        raise SweepError(
            f"sweep has {temperatures.size} points, at least {MINIMUM_POINTS} are needed")
    span = temperatures.max() - temperatures.min()
    if span < MINIMUM_SPAN:
        raise SweepError(
            f"sweep spans {span:g} C, at least {MINIMUM_SPAN:g} C are needed")
    if np.unique(temperatures).size < 3:
        raise SweepError("sweep has fewer than 3 distinct temperatures")
    if np.any(resistances <= 0):
        raise SweepError(f"sweep holds a non-positive resistance ({resistances.min():g})")

    # A temperature sweep runs upward, as ngspice's dc temp writes it. A point
    # out of place would pair a resistance with the wrong temperature.
    steps = np.diff(temperatures)
    if np.any(steps <= 0):
        point = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise SweepError(
            f"temperatures are not in rising order: point {point + 1} is at "
            f"{temperatures[point]:g} C after {temperatures[point - 1]:g} C")

    # Quadratic in (T - Tnom)/100, scaled to keep the columns comparable
    scaled = (temperatures - tnom) / 100.0
    design = np.column_stack([np.ones_like(scaled), scaled, scaled**2])
    (r0, slope, curvature), *_ = np.linalg.lstsq(design, resistances, rcond=None)
    if r0 <= 0:
        raise SweepError(f"fitted resistance at Tnom is not positive ({r0:g})")

    # Residual against the law
    fitted = design @ np.array([r0, slope, curvature])
    residual = np.abs(resistances / fitted - 1.0)
    worst = int(np.argmax(residual))
    if residual[worst] > RESIDUAL_LIMIT:
        raise SweepError(
            f"sweep does not follow the stripe law: the point at "
            f"{temperatures[worst]:g} C is {residual[worst] * 1e6:.4g} ppm off the fit, "
            f"more than {RESIDUAL_LIMIT * 1e6:g} ppm")

    return StripeLaw(rsh=float(r0 * width / length),
                     tc1=float(slope / r0 / 100.0),
                     tc2=float(curvature / r0 / 1e4),
                     tnom=float(tnom))


def read_sweep(path):
    try:
        columns = read_wrdata(path)
    except MeasurementError as error:
        raise SweepError(str(error)) from None
    if len(columns) != 2:
        raise SweepError(
            f"{path}: {len(columns)} columns, expected 2 (temperature, resistance)")
    return columns


def fit_sweep_file(path, length, width, tnom=KIT_TNOM):
    temperatures, resistances = read_sweep(path)
    try:
        return fit_stripe(temperatures, resistances, length, width, tnom)
    except SweepError as error:
        raise SweepError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.fitter",
        description="Fit Rsh, TC1 and TC2 to a temperature sweep of one res_high_po stripe.")
    parser.add_argument("sweep", help="wrdata file, temperature in C and resistance in ohms")
    parser.add_argument("--length", type=float, required=True, help="stripe length in um")
    parser.add_argument("--width", type=float, required=True, help="stripe width in um")
    parser.add_argument("--tnom", type=float, default=KIT_TNOM,
                        help=f"reference temperature in C (default {KIT_TNOM:g})")
    arguments = parser.parse_args(argv)

    try:
        law = fit_sweep_file(arguments.sweep, arguments.length, arguments.width,
                             arguments.tnom)
    except SweepError as error:
        print(f"fitter: error: {error}", file=sys.stderr)
        return 1

    print(f"rsh = {law.rsh:.6g}")
    print(f"tc1 = {law.tc1:.6g}")
    print(f"tc2 = {law.tc2:.6g}")
    print(f"tnom = {law.tnom:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
