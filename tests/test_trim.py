import pytest

from tools.trim import round_half_away, trim_code


def test_nominal_sum_gives_code_8():
    assert trim_code(5.1e-6, 4.9e-6).code == 8


def test_middle_code_by_hand():
    # 400 / 10.3 = 38.83, rounds to 39, code 7
    result = trim_code(5.3e-6, 5.0e-6)
    assert result.code == 7
    assert result.ratio == pytest.approx(1.06)


def test_gain_enters_the_code():
    # 400 / (1.05 x 9.0) = 42.33, rounds to 42, code 10
    assert trim_code(4.5e-6, 4.5e-6, gain=1.05).code == 10


def test_clamps():
    # 400 / 13 = 30.8 gives -1, 400 / 7 = 57.1 gives 25
    assert trim_code(6.5e-6, 6.5e-6).code == 0
    assert trim_code(3.5e-6, 3.5e-6).code == 15


def test_screening_ratio_keeps_its_order():
    assert trim_code(6e-6, 4e-6).ratio == pytest.approx(1.5)
    assert trim_code(4e-6, 6e-6).ratio == pytest.approx(2 / 3)


def test_half_step_rounds_away_from_zero():
    assert round_half_away(40.5) == 41
    assert round_half_away(39.5) == 40
    assert round_half_away(-2.5) == -3

    # 400 / 9.8765... is exactly 40.5 here, so code 9 where round() gives 8
    total = 4e-4 / 40.5
    assert 40 * 10e-6 / total == 40.5
    assert trim_code(total / 2, total / 2).code == 9


@pytest.mark.parametrize("i_ptat, i_ctat, gain", [
    (None, 5e-6, 1.0),
    (5e-6, None, 1.0),
    (0.0, 5e-6, 1.0),
    (5e-6, -5e-6, 1.0),
    (5e-6, 5e-6, 0.0),
    (float("nan"), 5e-6, 1.0),
    ("5e-6", 5e-6, 1.0),
])
def test_bad_reading_fails(i_ptat, i_ctat, gain):
    with pytest.raises(ValueError):
        trim_code(i_ptat, i_ctat, gain)
