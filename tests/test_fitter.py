import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools.fitter import SweepError, StripeLaw, fit_stripe, fit_sweep_file, main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Diffusion resistor of the Qucs-S paper on circuit simulation and compact
# modelling with open-source tools, section 4.1, "Diffusion resistor model
# extraction" (Fig. 11), swept there from -60 to 125 C
PAPER_RSH = 827.953
PAPER_TC1 = 2.212e-4
PAPER_TC2 = -6.324e-7
PAPER_LENGTH = 125.0
PAPER_WIDTH = 25.0
TOLERANCE = 1e-6


def write_sweep(path, rsh, tc1, tc2, tnom=30.0):
    law = StripeLaw(rsh, tc1, tc2, tnom)
    temperatures = np.arange(-60.0, 125.0 + 1e-9, 5.0)
    resistances = law.resistance(temperatures, PAPER_LENGTH, PAPER_WIDTH)
    # Same layout as ngspice wrdata
    lines = [f"{t: .8e}  {r: .8e} \n" for t, r in zip(temperatures, resistances)]
    path.write_text("".join(lines))
    return path


def recovered(law, rsh, tc1, tc2):
    return (law.rsh == pytest.approx(rsh, rel=TOLERANCE)
            and law.tc1 == pytest.approx(tc1, rel=TOLERANCE)
            and law.tc2 == pytest.approx(tc2, rel=TOLERANCE))


def test_paper_resistor_is_recovered(tmp_path):
    sweep = write_sweep(tmp_path / "paper.dat", PAPER_RSH, PAPER_TC1, PAPER_TC2)
    law = fit_sweep_file(sweep, PAPER_LENGTH, PAPER_WIDTH)
    assert law.rsh == pytest.approx(PAPER_RSH, rel=TOLERANCE)
    assert law.tc1 == pytest.approx(PAPER_TC1, rel=TOLERANCE)
    assert law.tc2 == pytest.approx(PAPER_TC2, rel=TOLERANCE)
    assert law.tnom == 30.0


def test_tnom_is_honoured(tmp_path):
    sweep = write_sweep(tmp_path / "paper27.dat", PAPER_RSH, PAPER_TC1, PAPER_TC2, tnom=27.0)
    law = fit_sweep_file(sweep, PAPER_LENGTH, PAPER_WIDTH, tnom=27.0)
    assert recovered(law, PAPER_RSH, PAPER_TC1, PAPER_TC2)

    # The same curve read against the kit's 30 C is a different law
    shifted = fit_sweep_file(sweep, PAPER_LENGTH, PAPER_WIDTH)
    assert not recovered(shifted, PAPER_RSH, PAPER_TC1, PAPER_TC2)


@pytest.mark.parametrize("rsh, tc1, tc2", [
    (PAPER_RSH, -PAPER_TC1, PAPER_TC2),
    (2 * PAPER_RSH, PAPER_TC1, PAPER_TC2),
    (PAPER_RSH, PAPER_TC1, -PAPER_TC2),
])
def test_wrong_curve_is_caught(tmp_path, rsh, tc1, tc2):
    sweep = write_sweep(tmp_path / "wrong.dat", rsh, tc1, tc2)
    law = fit_sweep_file(sweep, PAPER_LENGTH, PAPER_WIDTH)
    assert recovered(law, rsh, tc1, tc2)
    assert not recovered(law, PAPER_RSH, PAPER_TC1, PAPER_TC2)


def test_length_and_width_scale_rsh(tmp_path):
    sweep = write_sweep(tmp_path / "paper.dat", PAPER_RSH, PAPER_TC1, PAPER_TC2)
    law = fit_sweep_file(sweep, 2 * PAPER_LENGTH, PAPER_WIDTH)
    assert law.rsh == pytest.approx(PAPER_RSH / 2, rel=TOLERANCE)


@pytest.mark.parametrize("case, message", [
    ("sweep_text_line.dat", "not a line of numbers"),
    ("sweep_not_number.dat", "not a line of numbers"),
    ("sweep_one_column.dat", "1 columns, expected 2"),
    ("sweep_few_points.dat", "4 points"),
    ("sweep_no_range.dat", "spans 0 C"),
    ("sweep_narrow_range.dat", "spans 45 C"),
    ("sweep_zero_resistance.dat", "non-positive resistance"),
    ("sweep_negative_resistance.dat", "non-positive resistance"),
])
def test_garbled_sweep_fails(case, message):
    with pytest.raises(SweepError, match=message):
        fit_sweep_file(CASES / case, 21.3, 1.41)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="file not found"):
        fit_sweep_file(tmp_path / "absent.dat", 21.3, 1.41)


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(SweepError, match="no data"):
        fit_sweep_file(tmp_path / "empty.dat", 21.3, 1.41)


def test_bad_geometry_fails():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    with pytest.raises(SweepError, match="must be positive"):
        fit_stripe(temperatures, 1000.0 + temperatures, 0.0, 1.41)


def test_command_prints_law(tmp_path, capsys):
    sweep = write_sweep(tmp_path / "paper.dat", PAPER_RSH, PAPER_TC1, PAPER_TC2)
    assert main([str(sweep), "--length", "125", "--width", "25"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rsh"]) == pytest.approx(PAPER_RSH, rel=1e-5)
    assert float(printed["tc1"]) == pytest.approx(PAPER_TC1, rel=1e-5)
    assert float(printed["tc2"]) == pytest.approx(PAPER_TC2, rel=1e-5)


def run_fitter(case):
    return subprocess.run(
        [sys.executable, "-m", "tools.fitter", str(CASES / case),
         "--length", "21.3", "--width", "1.41"],
        cwd=ROOT, capture_output=True, text=True)


def test_command_fails_on_garbled_sweep():
    result = run_fitter("sweep_text_line.dat")
    assert result.returncode != 0
    assert "not a line of numbers" in result.stderr
    assert result.stdout == ""


def test_kit_sweep_fits_within_the_limit():
    # The kit's own tt sweep of one 21.3 um stripe, from design/res_sweep.sp
    law = fit_sweep_file(CASES / "sweep_kit_tt.dat", 21.3, 1.41)
    assert law.rsh == pytest.approx(343.632, rel=1e-5)
    assert law.tc1 == pytest.approx(4.92117e-4, rel=1e-5)
    assert law.tc2 == pytest.approx(1.16806e-6, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("sweep_one_point_high.dat", "point at 50 C is .* ppm off the fit"),
    ("sweep_out_of_order.dat", "not in rising order: point 2 is at 10 C after 120 C"),
    ("sweep_descending.dat", "not in rising order: point 2 is at 120 C after 125 C"),
])
def test_sweep_off_the_law_fails(case, message):
    with pytest.raises(SweepError, match=message):
        fit_sweep_file(CASES / case, 21.3, 1.41)


def test_swapped_pair_fails():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    law = StripeLaw(343.632, 4.92e-4, 1.17e-6)
    resistances = law.resistance(temperatures, 21.3, 1.41)
    temperatures[[10, 11]] = temperatures[[11, 10]]
    with pytest.raises(SweepError, match="point 12 is at 10 C after 15 C"):
        fit_stripe(temperatures, resistances, 21.3, 1.41)


@pytest.mark.parametrize("error_ppm, fails", [(5, False), (-5, False), (20, True), (-20, True)])
def test_residual_limit_is_10_ppm(error_ppm, fails):
    temperatures = np.arange(-40.0, 126.0, 5.0)
    law = StripeLaw(343.632, 4.92e-4, 1.17e-6)
    resistances = law.resistance(temperatures, 21.3, 1.41)
    resistances[0] *= 1 + error_ppm * 1e-6
    if fails:
        with pytest.raises(SweepError, match="at -40 C is .* ppm off the fit, more than 10 ppm"):
            fit_stripe(temperatures, resistances, 21.3, 1.41)
    else:
        assert fit_stripe(temperatures, resistances, 21.3, 1.41).tc1 == pytest.approx(
            4.92e-4, rel=1e-3)


def test_command_fails_on_sweep_off_the_law():
    result = run_fitter("sweep_one_point_high.dat")
    assert result.returncode != 0
    assert "does not follow the stripe law" in result.stderr
    assert result.stdout == ""
