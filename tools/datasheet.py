"""Datasheet plots and figures from the signoff sim runs of `make datasheet`.

Run from the project root: `python3 -m tools.datasheet [--runs build/datasheet] [--doc doc]`.
"""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tools import measure
from tools.measure import MeasurementError
from tools.tester import BOX_TEMPERATURES

CONFIG = "signoff/matte_bias.toml"
BOX_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_hot_high")
TT_BENCHES = ("line", "load", "startup", "loop_ptat", "loop_ctat", "noise")
TT_VDD = 1.8

# Run folders below the --out folders of make datasheet
BOX_RUN = "box/spec/box/{corner}_temp_27"
TT_RUNS = {
    "line": "tt/spec/line/tt",
    "load": "tt/spec/load/tt",
    "startup": "tt/spec/startup/tt_temp_27",
    "loop_ptat": "tt/spec/loop_ptat/tt",
    "loop_ctat": "tt/spec/loop_ctat/tt",
    "noise": "tt/spec/noise/tt",
}
DATA_FILES = {
    "line": "line_supply.dat",
    "load": "load_output.dat",
    "startup": "startup_wave.dat",
    "loop_ptat": "loop_ptat.dat",
    "loop_ctat": "loop_ctat.dat",
    "noise": "noise_density.dat",
}

# Slow sweeps of the line and load decks, after the reference has settled
LINE_WINDOW = (50e-6, 130e-6)
LINE_SUPPLY = (1.62, 1.98)
LOAD_WINDOW = (50e-6, 130e-6)
LOAD_LOW = 0.3
LOAD_HEADROOM = 0.5
SWEEP_TOLERANCE = 5e-3

# Outputs that the trim can still bring to 10 uA at code 8, as the decks judge
# liveness. A curve outside them comes from a dead or broken run.
LIVE_UA = (8.42, 12.7)

MIN_POINTS = 20
NOISE_BAND = (10.0, 1e6)
LOOP_NAMES = {"loop_ptat": "PTAT loop", "loop_ctat": "CTAT loop"}
NOISE_FIGURES = ("iout0_ua", "density_10_pa", "density_1k_pa", "density_100k_pa",
                 "density_1meg_pa", "integrated_na", "r1_share_1k_pct", "r2_share_1k_pct",
                 "poly_share_1k_pct", "density_1k_no_poly_pa")

PIXELS = (640, 400)
DPI = 100


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be drawn from."""


class Curve(NamedTuple):
    x: np.ndarray
    y: np.ndarray


class BoxRun(NamedTuple):
    temperatures: np.ndarray
    currents_ua: np.ndarray
    code: int
    variation_pct: float
    core: str


class StartupRun(NamedTuple):
    time_us: np.ndarray
    supply: np.ndarray
    current_ua: np.ndarray
    figures: dict
    core: str


class LoopRun(NamedTuple):
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    figures: dict
    core: str


class SweepRun(NamedTuple):
    curve: Curve
    figures: dict
    core: str


class NoiseRun(NamedTuple):
    curve: Curve
    figures: dict
    core: str


class Inputs(NamedTuple):
    box: dict
    line: SweepRun
    load: SweepRun
    startup: StartupRun
    loops: dict
    noise: NoiseRun


# Data files

def read_columns(path, vectors, min_points=MIN_POINTS):
    """Scale and vectors of a wrdata file of `vectors` vectors.

    wrdata writes a scale column before each vector's column, and every scale
    column must be the same.
    """
    try:
        columns = measure.read_wrdata(path)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if len(columns) != 2 * vectors:
        raise DatasheetError(f"{path}: {len(columns)} columns, expected {2 * vectors} "
                             f"(a scale and a value for each of {vectors} vectors)")
    scale = columns[0]
    for index in range(1, vectors):
        if not np.array_equal(columns[2 * index], scale):
            raise DatasheetError(f"{path}: scale column {2 * index + 1} differs from the first")
    if scale.size < min_points:
        raise DatasheetError(f"{path}: {scale.size} points, expected at least {min_points}")
    if np.any(np.diff(scale) <= 0):
        raise DatasheetError(f"{path}: the scale does not rise from line to line")
    return scale, [columns[2 * index + 1] for index in range(vectors)]


def check_live(path, current_ua, what):
    low, high = LIVE_UA
    if np.any(current_ua < low) or np.any(current_ua > high):
        raise DatasheetError(
            f"{path}: IOUT0 {what} runs from {current_ua.min():.3f} to {current_ua.max():.3f} uA, "
            f"outside the live range {low} to {high} uA")


def sweep_curve(path, window, low, high, what):
    """The swept quantity and IOUT0 in uA, inside a time window of a slow sweep."""
    time, (swept, current) = read_columns(path, 2)
    inside = (time >= window[0]) & (time <= window[1])
    swept = swept[inside]
    current_ua = current[inside] * 1e6
    if swept.size < MIN_POINTS:
        raise DatasheetError(f"{path}: {swept.size} points from {window[0] * 1e6:g} to "
                             f"{window[1] * 1e6:g} us, expected at least {MIN_POINTS}")
    if np.any(np.diff(swept) < -1e-6):
        raise DatasheetError(f"{path}: the {what} falls during the sweep")
    if abs(swept[0] - low) > SWEEP_TOLERANCE or abs(swept[-1] - high) > SWEEP_TOLERANCE:
        raise DatasheetError(f"{path}: the {what} runs from {swept[0]:.4f} to {swept[-1]:.4f} V, "
                             f"expected {low:g} to {high:g} V")
    check_live(path, current_ua, f"across the {what} sweep")
    return Curve(swept, current_ua)


def line_curve(path):
    return sweep_curve(path, LINE_WINDOW, *LINE_SUPPLY, "supply")


def load_curve(path, vdd=TT_VDD):
    return sweep_curve(path, LOAD_WINDOW, LOAD_LOW, vdd - LOAD_HEADROOM, "output voltage")


def startup_wave(path):
    """Time in us, supply in V and IOUT0 in uA from the start-up deck."""
    time, (supply, current) = read_columns(path, 2)
    if time[0] != 0:
        raise DatasheetError(f"{path}: the waveform starts at {time[0]:g} s, not at 0")
    current_ua = current * 1e6
    check_live(path, current_ua[-1:], "at the end of the run")
    return time * 1e6, supply, current_ua


def loop_curve(path):
    """Frequency in Hz, loop gain in dB and phase in degrees."""
    frequency, (gain_db, phase_deg) = read_columns(path, 2)
    if frequency[0] <= 0:
        raise DatasheetError(f"{path}: frequency {frequency[0]:g} is not positive")
    return frequency, gain_db, phase_deg


def noise_curve(path):
    """Frequency in Hz and output noise density in pA/sqrt(Hz)."""
    frequency, (density,) = read_columns(path, 1)
    low, high = NOISE_BAND
    if abs(frequency[0] / low - 1) > 1e-3 or abs(frequency[-1] / high - 1) > 1e-3:
        raise DatasheetError(f"{path}: the sweep runs from {frequency[0]:g} to "
                             f"{frequency[-1]:g} Hz, expected {low:g} to {high:g} Hz")
    if np.any(density <= 0):
        raise DatasheetError(f"{path}: a noise density is not positive")
    return Curve(frequency, density * 1e12)


# Printed figures

def read_figures(path, names, failure=None):
    """Named figures of a run's log. A log holding the deck's failure line fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if failure is not None:
        for line in text.splitlines():
            if line.strip().startswith(failure):
                raise DatasheetError(f"{path}: {line.strip()}")
    try:
        return measure.read_log_values(text, names)
    except MeasurementError as error:
        raise DatasheetError(f"{path}: {error}") from None


def box_label(celsius):
    return f"m{-celsius}" if celsius < 0 else f"{celsius}"


def box_figure_names():
    return [f"iout_{box_label(celsius)}c_ua" for celsius in BOX_TEMPERATURES]


def box_run(folder):
    """Mean output after trim against temperature from one box run's command.log."""
    path = Path(folder) / "command.log"
    names = box_figure_names()
    figures = read_figures(path, names + ["code", "variation_pct"])
    currents = np.array([figures[name] for name in names])
    if np.any(currents <= 0):
        raise DatasheetError(f"{path}: an output is not positive")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise DatasheetError(f"{path}: code {code:g} is not a trim code from 0 to 15")
    return BoxRun(np.array(BOX_TEMPERATURES, dtype=float), currents, int(code),
                  figures["variation_pct"], core_view(folder))


def core_view(folder):
    """Whether a run simulated bjt_core from its extraction or its schematic."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    for line in path.read_text(errors="replace").splitlines()[:5]:
        if line.startswith("* bjt_core, extracted"):
            return "extracted"
    return "schematic"


# Inputs

def run_folder(runs, relative):
    folder = Path(runs) / relative
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder not found")
    return folder


def read_inputs(runs):
    """Every input of the datasheet, read and checked before anything is drawn."""
    box = {corner: box_run(run_folder(runs, BOX_RUN.format(corner=corner)))
           for corner in BOX_CORNERS}
    folders = {bench: run_folder(runs, TT_RUNS[bench]) for bench in TT_BENCHES}

    def data(bench):
        return folders[bench] / DATA_FILES[bench]

    def log(bench):
        return folders[bench] / "run.log"

    line = SweepRun(line_curve(data("line")), read_figures(log("line"), ["change_pct"]),
                    core_view(folders["line"]))
    load = SweepRun(load_curve(data("load")), read_figures(log("load"), ["change_pct"]),
                    core_view(folders["load"]))
    time_us, supply, current_ua = startup_wave(data("startup"))
    startup = StartupRun(time_us, supply, current_ua,
                         read_figures(log("startup"), ["t90_us", "settle_us", "peak_pct"]),
                         core_view(folders["startup"]))
    loops = {}
    for bench in LOOP_NAMES:
        frequency, gain_db, phase_deg = loop_curve(data(bench))
        figures = read_figures(log(bench), ["ugf_hz", "pm_deg", "lf_gain"],
                               failure="no valid loop gain")
        if not frequency[0] < figures["ugf_hz"] < frequency[-1]:
            raise DatasheetError(f"{log(bench)}: crossover {figures['ugf_hz']:g} Hz lies "
                                 f"outside the sweep of {data(bench)}")
        loops[bench] = LoopRun(frequency, gain_db, phase_deg, figures, core_view(folders[bench]))
    noise_figures = read_figures(log("noise"), list(NOISE_FIGURES),
                                 failure="no valid noise figures")
    for name in NOISE_FIGURES:
        if noise_figures[name] <= 0:
            raise DatasheetError(f"{log('noise')}: {name} = {noise_figures[name]:g} "
                                 "is not positive")
    noise = NoiseRun(noise_curve(data("noise")), noise_figures, core_view(folders["noise"]))
    return Inputs(box, line, load, startup, loops, noise)


# Figures table

def sim_command(bench, corner):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0"


def figure_rows(inputs):
    """(figure, value, unit, core, command) for every value that the plots show."""
    rows = []
    for corner, run in inputs.box.items():
        command = sim_command("box", corner)
        room = run.currents_ua[list(BOX_TEMPERATURES).index(27)]
        rows.append((f"Trim code, {corner}", f"{run.code}", "", run.core, command))
        rows.append((f"Mean output after trim at 27 C, {corner}", f"{room:.3f}", "uA",
                     run.core, command))
        rows.append((f"Mean output after trim, -40 to 125 C, {corner}",
                     f"{run.currents_ua.min():.3f} to {run.currents_ua.max():.3f}", "uA",
                     run.core, command))
        rows.append((f"Box variation after trim, {corner}", f"{run.variation_pct:.3f}", "%",
                     run.core, command))
    line, load = inputs.line, inputs.load
    rows.append(("IOUT0 at 1.62 V and 1.98 V supply",
                 f"{line.curve.y[0]:.3f} and {line.curve.y[-1]:.3f}", "uA", line.core,
                 sim_command("line", "tt")))
    rows.append(("Largest output change, 1.62 to 1.98 V", f"{line.figures['change_pct']:.3f}",
                 "%", line.core, sim_command("line", "tt")))
    rows.append((f"IOUT0 at {LOAD_LOW:g} V and {TT_VDD - LOAD_HEADROOM:g} V output",
                 f"{load.curve.y[0]:.3f} and {load.curve.y[-1]:.3f}", "uA", load.core,
                 sim_command("load", "tt")))
    rows.append(("Largest output change over the load range", f"{load.figures['change_pct']:.3f}",
                 "%", load.core, sim_command("load", "tt")))
    startup = inputs.startup
    for name, figure, unit in (("t90_us", "Start-up to 90% of the settled output", "us"),
                               ("settle_us", "Start-up to within 3% of the settled output", "us"),
                               ("peak_pct", "Peak output during start-up", "% of settled")):
        rows.append((f"{figure}, 27 C", f"{startup.figures[name]:.2f}", unit, startup.core,
                     sim_command("startup", "tt")))
    for bench, run in inputs.loops.items():
        label = LOOP_NAMES[bench]
        command = sim_command(bench, "tt")
        rows.append((f"{label} gain at {run.frequency[0]:g} Hz", f"{run.gain_db[0]:.1f}", "dB",
                     run.core, command))
        rows.append((f"{label} crossover", f"{run.figures['ugf_hz'] / 1e3:.1f}", "kHz",
                     run.core, command))
        rows.append((f"{label} phase margin", f"{run.figures['pm_deg']:.1f}", "deg",
                     run.core, command))
    noise = inputs.noise.figures
    command = sim_command("noise", "tt")
    core = inputs.noise.core
    for name, figure, unit in (
            ("iout0_ua", "IOUT0 at the noise operating point", "uA"),
            ("density_10_pa", "Output noise density at 10 Hz", "pA/sqrt(Hz)"),
            ("density_1k_pa", "Output noise density at 1 kHz", "pA/sqrt(Hz)"),
            ("density_100k_pa", "Output noise density at 100 kHz", "pA/sqrt(Hz)"),
            ("density_1meg_pa", "Output noise density at 1 MHz", "pA/sqrt(Hz)"),
            ("integrated_na", "Output noise, 10 Hz to 1 MHz", "nA rms"),
            ("r1_share_1k_pct", "Share of R1 in the noise power at 1 kHz", "%"),
            ("r2_share_1k_pct", "Share of R2 in the noise power at 1 kHz", "%"),
            ("poly_share_1k_pct", "Share of every res_high_po stripe at 1 kHz", "%"),
            ("density_1k_no_poly_pa", "Density at 1 kHz with the stripes noiseless",
             "pA/sqrt(Hz)")):
        rows.append((figure, f"{noise[name]:.4g}", unit, core, command))
    return rows


def figures_markdown(rows):
    lines = [
        "# Datasheet figures",
        "",
        "Every value comes from a transistor-level run of signoff/matte_bias.toml. Core says "
        "whether bjt_core was simulated from its extraction or its schematic, and every other "
        "block is a schematic. `make datasheet` makes the same runs in two calls, with "
        "--out folders under build/datasheet, and draws the plots in doc/ from them.",
        "",
        "| Figure | Value | Unit | Core | Command |",
        "|---|---|---|---|---|",
    ]
    for figure, value, unit, core, command in rows:
        lines.append(f"| {figure} | {value} | {unit} | {core} | `{command}` |")
    return "\n".join(lines) + "\n"


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") \
            from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI), dpi=DPI,
                                sharex=rows > 1, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    figure.clf()


def plot_temperature(plt, box, path):
    figure, (axis,) = new_figure(plt)
    for corner, run in box.items():
        axis.plot(run.temperatures, run.currents_ua, marker="o", markersize=3,
                  label=f"{corner}, code {run.code}")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Mean output after trim (uA)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_sweep(plt, run, xlabel, path):
    figure, (axis,) = new_figure(plt)
    axis.plot(run.curve.x, run.curve.y)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("IOUT0 (uA)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_startup(plt, run, path):
    figure, (axis,) = new_figure(plt)
    settle = run.figures["settle_us"]
    end = min(run.time_us[-1], max(40.0, 2 * settle))
    shown = run.time_us <= end
    axis.plot(run.time_us[shown], run.current_ua[shown], color="C0", label="IOUT0")
    axis.axvline(settle, color="C0", linestyle="--", linewidth=1,
                 label=f"within 3% of the settled output, {settle:.1f} us")
    axis.set_xlabel("Time from the start of the supply ramp (us)")
    axis.set_ylabel("IOUT0 (uA)")
    axis.set_xlim(0, end)
    axis.grid(True, alpha=0.3)
    supply_axis = axis.twinx()
    supply_axis.plot(run.time_us[shown], run.supply[shown], color="C7", label="VDD")
    supply_axis.set_ylabel("VDD (V)")
    lines = axis.get_lines() + supply_axis.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower right")
    save(figure, path)


def plot_loops(plt, loops, path):
    figure, (gain_axis, phase_axis) = new_figure(plt, rows=2)
    for index, (bench, run) in enumerate(loops.items()):
        color = f"C{index}"
        ugf = run.figures["ugf_hz"]
        label = (f"{LOOP_NAMES[bench]}, crossover {ugf / 1e3:.0f} kHz, "
                 f"margin {run.figures['pm_deg']:.1f} deg")
        gain_axis.semilogx(run.frequency, run.gain_db, color=color, label=label)
        phase_axis.semilogx(run.frequency, run.phase_deg, color=color)
        for axis in (gain_axis, phase_axis):
            axis.axvline(ugf, color=color, linestyle="--", linewidth=1)
        phase_axis.plot([ugf], [run.figures["pm_deg"] - 180], marker="o", color=color)
    gain_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    save(figure, path)


def plot_noise(plt, run, path):
    figure, (axis,) = new_figure(plt)
    axis.loglog(run.curve.x, run.curve.y,
                label=f"IOUT0, {run.figures['integrated_na']:.2f} nA rms from 10 Hz to 1 MHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def draw(inputs, doc):
    plt = pyplot()
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    plot_temperature(plt, inputs.box, doc / "output_temperature.png")
    plot_sweep(plt, inputs.line, "Supply (V)", doc / "output_supply.png")
    plot_sweep(plt, inputs.load, "Output voltage (V)", doc / "output_load.png")
    plot_startup(plt, inputs.startup, doc / "startup.png")
    plot_loops(plt, inputs.loops, doc / "loop_gain.png")
    plot_noise(plt, inputs.noise, doc / "output_noise.png")
    plt.close("all")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.datasheet")
    parser.add_argument("--runs", default="build/datasheet",
                        help="folder holding the box and tt runs of make datasheet")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        inputs = read_inputs(args.runs)
        rows = figure_rows(inputs)
        draw(inputs, args.doc)
        table = Path(args.runs) / "figures.md"
        table.write_text(figures_markdown(rows))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: plots in {args.doc}, figures in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
