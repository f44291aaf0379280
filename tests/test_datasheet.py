import shutil
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import (BOX_CORNERS, DatasheetError, box_run, core_view, line_curve,
                             load_curve, loop_curve, noise_curve, read_columns, read_figures,
                             read_inputs, startup_wave)

CASES = Path(__file__).parent / "cases"
PNGS = ("output_temperature.png", "output_supply.png", "output_load.png", "startup.png",
        "loop_gain.png", "output_noise.png")


def box_folder(tmp_path, log):
    folder = tmp_path / "box"
    folder.mkdir()
    shutil.copy(CASES / log, folder / "command.log")
    shutil.copy(CASES / "datasheet_cells.spice", folder / "cells.spice")
    return folder


def runs_tree(root):
    """A tree of run folders as make datasheet leaves it, made of the test cases."""
    for corner in BOX_CORNERS:
        folder = root / datasheet.BOX_RUN.format(corner=corner)
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_box_command.log", folder / "command.log")
        shutil.copy(CASES / "datasheet_cells.spice", folder / "cells.spice")
    logs = {"line": "datasheet_line_run.log", "load": "datasheet_load_run.log",
            "startup": "datasheet_startup_run.log", "loop_ptat": "datasheet_loop_run.log",
            "loop_ctat": "datasheet_loop_run.log", "noise": "datasheet_noise_run.log"}
    data = {"line": "datasheet_line_supply.dat", "load": "datasheet_load_output.dat",
            "startup": "datasheet_startup_wave.dat", "loop_ptat": "datasheet_loop.dat",
            "loop_ctat": "datasheet_loop.dat", "noise": "datasheet_noise_density.dat"}
    for bench, relative in datasheet.TT_RUNS.items():
        folder = root / relative
        folder.mkdir(parents=True)
        shutil.copy(CASES / logs[bench], folder / "run.log")
        shutil.copy(CASES / data[bench], folder / datasheet.DATA_FILES[bench])
        shutil.copy(CASES / "datasheet_cells.spice", folder / "cells.spice")
    return root


# Data files

def test_line_curve_known_answer():
    supply, current = line_curve(CASES / "datasheet_line_supply.dat")
    assert supply.size == 41
    assert supply[0] == pytest.approx(1.62)
    assert supply[-1] == pytest.approx(1.98)
    assert current[0] == pytest.approx(10.1)
    assert current[-1] == pytest.approx(10.2)


def test_load_curve_known_answer():
    voltage, current = load_curve(CASES / "datasheet_load_output.dat")
    assert voltage[0] == pytest.approx(0.3)
    assert voltage[-1] == pytest.approx(1.3)
    assert current[0] == pytest.approx(10.16)
    assert current[-1] == pytest.approx(10.14)


def test_load_curve_wrong_supply_fails():
    with pytest.raises(DatasheetError, match="expected 0.3 to 1.48 V"):
        load_curve(CASES / "datasheet_load_output.dat", vdd=1.98)


def test_startup_wave_known_answer():
    time_us, supply, current_ua = startup_wave(CASES / "datasheet_startup_wave.dat")
    assert time_us[-1] == pytest.approx(80.0)
    assert supply[-1] == pytest.approx(1.8)
    assert current_ua[-1] == pytest.approx(10.0)
    assert current_ua[0] == 0


def test_loop_curve_known_answer():
    frequency, gain_db, phase_deg = loop_curve(CASES / "datasheet_loop.dat")
    assert frequency[0] == pytest.approx(1e-3)
    assert gain_db[0] == pytest.approx(80.0, abs=1e-3)
    assert phase_deg[0] == pytest.approx(0.0, abs=0.1)
    assert phase_deg[-1] == pytest.approx(-90.0, abs=0.1)


def test_noise_curve_known_answer():
    frequency, density = noise_curve(CASES / "datasheet_noise_density.dat")
    assert frequency[40] == pytest.approx(1e3)
    assert density[40] == pytest.approx(14.1421, rel=1e-4)
    assert density[-1] == pytest.approx(10.005, rel=1e-4)


@pytest.mark.parametrize("reader, case, message", [
    (line_curve, "datasheet_line_garbled.dat", "not a line of numbers"),
    (line_curve, "datasheet_line_one_vector.dat", "2 columns, expected 4"),
    (line_curve, "datasheet_line_scale_differs.dat", "scale column 3 differs"),
    (line_curve, "datasheet_line_short.dat", "runs from 1.6200 to 1.9000 V"),
    (line_curve, "datasheet_line_dead.dat", "outside the live range"),
    (line_curve, "datasheet_missing.dat", "file not found"),
    (noise_curve, "datasheet_noise_narrow.dat", "expected 10 to 1e[+]06 Hz"),
    (noise_curve, "datasheet_line_supply.dat", "4 columns, expected 2"),
])
def test_bad_data_file_fails(reader, case, message):
    with pytest.raises(DatasheetError, match=message):
        reader(CASES / case)


def test_too_few_points_fails():
    with pytest.raises(DatasheetError, match="expected at least 1000"):
        read_columns(CASES / "datasheet_loop.dat", 2, min_points=1000)


# Printed figures

def test_loop_figures():
    figures = read_figures(CASES / "datasheet_loop_run.log", ["ugf_hz", "pm_deg", "lf_gain"],
                           failure="no valid loop gain")
    assert figures == {"ugf_hz": 1e4, "pm_deg": 90.0, "lf_gain": 1e4}


def test_invalid_loop_fails():
    with pytest.raises(DatasheetError, match="positive feedback"):
        read_figures(CASES / "datasheet_loop_invalid_run.log", ["pm_deg"],
                     failure="no valid loop gain")


def test_repeated_measures_are_not_read():
    figures = read_figures(CASES / "datasheet_startup_run.log", ["t90_us", "peak_pct"])
    assert figures == {"t90_us": 11.3, "peak_pct": 100.1}
    with pytest.raises(DatasheetError, match="more than once"):
        read_figures(CASES / "datasheet_startup_run.log", ["t_cross"])


def test_box_run_maps_names_to_temperatures(tmp_path):
    run = box_run(box_folder(tmp_path, "datasheet_box_command.log"))
    assert list(run.temperatures) == [-40, -20, 0, 27, 50, 75, 100, 125]
    assert run.currents_ua[0] == pytest.approx(9.79886)
    assert run.currents_ua[3] == pytest.approx(9.90051)
    assert run.currents_ua[-1] == pytest.approx(9.80457)
    assert run.code == 7
    assert run.variation_pct == pytest.approx(1.0389)
    assert run.core == "extracted"


@pytest.mark.parametrize("case, message", [
    ("datasheet_box_missing.log", "iout_100c_ua"),
    ("datasheet_box_dead.log", "missing from the log"),
    ("datasheet_box_half_code.log", "not a trim code"),
])
def test_bad_box_run_fails(tmp_path, case, message):
    with pytest.raises(DatasheetError, match=message):
        box_run(box_folder(tmp_path, case))


def test_core_view(tmp_path):
    assert core_view(box_folder(tmp_path, "datasheet_box_command.log")) == "extracted"
    (tmp_path / "box" / "cells.spice").write_text("* The cells of bench box\n.subckt bjt_core\n")
    assert core_view(tmp_path / "box") == "schematic"
    (tmp_path / "box" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice: file not found"):
        core_view(tmp_path / "box")


# Whole input tree

def test_read_inputs_known_answer(tmp_path):
    inputs = read_inputs(runs_tree(tmp_path))
    assert set(inputs.box) == set(BOX_CORNERS)
    assert inputs.loops["loop_ptat"].figures["pm_deg"] == 90.0
    assert inputs.noise.figures["density_1k_pa"] == pytest.approx(14.1421)
    rows = datasheet.figure_rows(inputs)
    table = datasheet.figures_markdown(rows)
    assert "| PTAT loop phase margin | 90.0 | deg | extracted |" in table
    assert "| Mean output after trim at 27 C, ss_cold | 9.901 | uA |" in table
    assert "`signoff sim signoff/matte_bias.toml noise --corner tt --samples 0`" in table


@pytest.mark.parametrize("change, message", [
    (lambda root: shutil.rmtree(root / "box/spec/box/ff_hot_temp_27"), "run folder not found"),
    (lambda root: (root / "tt/spec/loop_ctat/tt/loop_ctat.dat").unlink(), "file not found"),
    (lambda root: shutil.copy(CASES / "datasheet_noise_dead_run.log",
                              root / "tt/spec/noise/tt/run.log"), "the core is dead"),
    (lambda root: shutil.copy(CASES / "datasheet_noise_zero_run.log",
                              root / "tt/spec/noise/tt/run.log"), "r2_share_1k_pct = 0"),
    (lambda root: shutil.copy(CASES / "datasheet_loop_outside_run.log",
                              root / "tt/spec/loop_ptat/tt/run.log"), "outside the sweep"),
])
def test_bad_tree_fails_before_drawing(tmp_path, capsys, change, message):
    root = runs_tree(tmp_path / "runs")
    change(root)
    assert datasheet.main(["--runs", str(root), "--doc", str(tmp_path / "doc")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
    assert not (root / "figures.md").exists()


def test_plots_and_table(tmp_path):
    pytest.importorskip("matplotlib")
    import matplotlib.image

    root = runs_tree(tmp_path / "runs")
    doc = tmp_path / "doc"
    assert datasheet.main(["--runs", str(root), "--doc", str(doc)]) == 0
    for name in PNGS:
        assert matplotlib.image.imread(doc / name).shape[:2] == (400, 640)
    assert "Output noise density at 1 kHz" in (root / "figures.md").read_text()
