import pytest

from measure.trim import TrimError, nearest_code


def falling(code):
    return 13e-6 * (1 - 0.03 * code)


def test_nearest_code_of_a_falling_current():
    code, current, _ = nearest_code(falling, 10e-6)
    # 13 uA * (1 - 0.03 code) = 10 uA at code 7.7, and code 8 lies nearer than 7
    assert code == 8
    assert current == pytest.approx(falling(8))


def test_nearest_code_picks_the_lower_code_when_nearer():
    code, _, _ = nearest_code(falling, falling(5) - 0.1 * (falling(5) - falling(6)))
    assert code == 5
    code, _, _ = nearest_code(falling, falling(6) + 0.1 * (falling(5) - falling(6)))
    assert code == 6


def test_nearest_code_uses_few_runs():
    _, _, runs = nearest_code(falling, 10e-6)
    assert len(runs) <= 7


def test_rising_current_fails():
    with pytest.raises(TrimError):
        nearest_code(lambda code: 7e-6 * (1 + 0.03 * code), 10e-6)


def test_target_out_of_range_fails():
    with pytest.raises(TrimError):
        nearest_code(falling, 20e-6)


def test_missing_current_fails():
    with pytest.raises(TrimError):
        nearest_code(lambda code: float("nan"), 10e-6)
