import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools.measure import read_log_values
from tools.weighting import (WeightingError, output_current, prepare_deck, ptat_share,
                             resistor_ratio, run_ngspice)

ROOT = Path(__file__).parent.parent

# Round numbers near the kit's pnp at -40 and 125 C
DVEB_COLD, DVEB_HOT = 0.042, 0.072
VEB_COLD, VEB_HOT = 0.82, 0.53
F_COLD, F_HOT = 0.9, 1.2


def test_ratio_by_hand():
    # (0.072/1.2 - 0.042/0.9) / (0.82/0.9 - 0.53/1.2) = (1/75) / (169/360)
    ratio = resistor_ratio(DVEB_COLD, DVEB_HOT, VEB_COLD, VEB_HOT, F_COLD, F_HOT)
    assert ratio == pytest.approx(24 / 845, rel=1e-12)


def test_ratio_without_drift_by_hand():
    ratio = resistor_ratio(DVEB_COLD, DVEB_HOT, VEB_COLD, VEB_HOT, 1.0, 1.0)
    assert ratio == pytest.approx(3 / 29, rel=1e-12)


def test_ratio_makes_both_ends_equal():
    ratio = resistor_ratio(DVEB_COLD, DVEB_HOT, VEB_COLD, VEB_HOT, F_COLD, F_HOT)
    r1 = 10e3
    r2 = r1 / ratio
    cold = output_current(DVEB_COLD, VEB_COLD, r1 * F_COLD, r2 * F_COLD)
    hot = output_current(DVEB_HOT, VEB_HOT, r1 * F_HOT, r2 * F_HOT)
    assert cold == pytest.approx(hot, rel=1e-12)

    # A factor 2 in R2 leaves a tilt
    cold = output_current(DVEB_COLD, VEB_COLD, r1 * F_COLD, 2 * r2 * F_COLD)
    hot = output_current(DVEB_HOT, VEB_HOT, r1 * F_HOT, 2 * r2 * F_HOT)
    assert abs(cold / hot - 1) > 0.01


def test_ptat_share_by_hand():
    assert ptat_share(0.05, 0.5, 0.1) == pytest.approx(0.5)
    assert ptat_share(0.06, 0.5, 0.1) == pytest.approx(0.06 / 0.11)


def test_equal_veb_over_f_fails():
    with pytest.raises(WeightingError, match="equal at both ends"):
        resistor_ratio(DVEB_COLD, DVEB_HOT, 0.7, 0.7, 1.0, 1.0)


@pytest.mark.parametrize("arguments", [
    (DVEB_HOT, DVEB_COLD, VEB_COLD, VEB_HOT, F_COLD, F_HOT),
    (DVEB_COLD, DVEB_HOT, VEB_HOT, VEB_COLD, F_COLD, F_HOT),
])
def test_swapped_ends_give_negative_ratio(arguments):
    with pytest.raises(WeightingError, match="R1/R2 comes out as -"):
        resistor_ratio(*arguments)


@pytest.mark.parametrize("arguments, message", [
    ((DVEB_COLD, DVEB_HOT, VEB_COLD, VEB_HOT, 0.0, F_HOT), "must be positive"),
    ((DVEB_COLD, None, VEB_COLD, VEB_HOT, F_COLD, F_HOT), "must be numbers"),
    ((DVEB_COLD, "x", VEB_COLD, VEB_HOT, F_COLD, F_HOT), "must be numbers"),
    ((DVEB_COLD, DVEB_HOT, float("nan"), VEB_HOT, F_COLD, F_HOT), "must be finite"),
])
def test_bad_inputs_fail(arguments, message):
    with pytest.raises(WeightingError, match=message):
        resistor_ratio(*arguments)


def test_deck_needs_one_lib_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib a tt\n.lib b tt\n.end\n")
    with pytest.raises(WeightingError, match="exactly one .lib line"):
        prepare_deck(deck, tmp_path / "out.sp", "/kit/lib.spice", "tt")


def test_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a 0 nosuchcell\nr1 a 0 1k\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(WeightingError, match="ngspice failed"):
        run_ngspice(deck, tmp_path)


def run_command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "tools.weighting", *arguments],
                          cwd=ROOT, capture_output=True, text=True,
                          env=environment if environment is not None else os.environ)


def test_command_needs_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_command(environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_command_fails_on_wrong_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_command(environment=environment)
    assert result.returncode != 0
    assert "kit library not found" in result.stderr


def test_command_fails_on_unknown_corner():
    result = run_command("--corner", "nokit")
    assert result.returncode != 0
    assert "not a section" in result.stderr


def test_command_on_the_kit():
    # Runs both design decks on the kit at tt, about ten seconds
    result = run_command()
    assert result.returncode == 0, result.stderr
    figures = read_log_values(result.stdout, ["rsh", "tc1", "tc2", "r2_over_r1",
                                              "ptat_share_27c_pct", "isum_m40c_ua",
                                              "isum_125c_ua"])

    # The heads carry no TC, so a 21.3 um stripe sits below the body's 5.14e-4
    assert 300 < figures["rsh"] < 400
    assert 4.0e-4 < figures["tc1"] < 5.14e-4
    assert 0.5e-6 < figures["tc2"] < 2e-6

    assert 12 < figures["r2_over_r1"] < 16
    assert 45 < figures["ptat_share_27c_pct"] < 57
    assert figures["isum_m40c_ua"] == pytest.approx(figures["isum_125c_ua"], rel=1e-4)


@pytest.mark.parametrize("deck", ["res_sweep.sp", "pnp_sweep.sp"])
def test_design_decks_take_the_kit_from_pdk_root(deck, tmp_path):
    text = (ROOT / "design" / deck).read_text()
    lib_lines = [line for line in text.splitlines() if line.startswith(".lib")]
    assert lib_lines == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]

    prepare_deck(ROOT / "design" / deck, tmp_path / deck, "/kit/lib.spice", "hh")
    assert ".lib /kit/lib.spice hh\n" in (tmp_path / deck).read_text()
