import numpy as np
import pytest

from measure.settle import SettleError, fixed_point, period_means, settle_time, spur_percent

PERIOD = 1e-6


def test_period_means_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    ends, means = period_means(time, time * 1e6, PERIOD, 2e-6)
    assert len(ends) == 8
    assert means[0] == pytest.approx(2.5, rel=1e-6)
    assert means[-1] == pytest.approx(9.5, rel=1e-6)


def test_fixed_point_of_a_linear_drift():
    # drift per refresh is -(v - 0.55)/137, the filter's refresh time constant in periods
    drift = lambda volts: -(volts - 0.55) / 137.0
    assert fixed_point(0.50, drift(0.50), 0.60, drift(0.60)) == pytest.approx(0.55, abs=1e-9)
    assert fixed_point(0.60, drift(0.60), 0.50, drift(0.50)) == pytest.approx(0.55, abs=1e-9)


def test_fixed_point_refuses_starts_that_do_not_bracket():
    drift = lambda volts: -(volts - 0.55) / 137.0
    with pytest.raises(SettleError):
        fixed_point(0.56, drift(0.56), 0.60, drift(0.60))


def test_fixed_point_refuses_an_unstable_drift():
    with pytest.raises(SettleError):
        fixed_point(0.50, -0.001, 0.60, 0.001)


def test_fixed_point_refuses_missing_values():
    with pytest.raises(SettleError):
        fixed_point(0.50, float("nan"), 0.60, -0.001)


def test_settle_time_of_a_known_exponential():
    # 5% step decaying with 20 us, so the 1% band is reached at 20 us * ln 5 = 32.2 us
    time = np.linspace(0, 200e-6, 20001)
    current = 10e-6 * (1 - 0.05 * np.exp(-time / 20e-6))
    ends, means = period_means(time, current, PERIOD, 0.0)
    result = settle_time(ends, means, 10e-6, 0.01, 0.0)
    assert result == pytest.approx(20e-6 * np.log(5), abs=1.5e-6)


def test_last_sample_is_not_taken_as_final():
    # a 137 us exponential cut at 150 us: its last sample is still 1.7% from the true final value
    time = np.linspace(0, 150e-6, 15001)
    current = 10e-6 * (1 - 0.05 * np.exp(-time / 137e-6))
    ends, means = period_means(time, current, PERIOD, 0.0)
    with pytest.raises(SettleError):
        settle_time(ends, means, 10e-6, 0.01, 0.0)
    # taking the last sample as final would have called it settled
    assert abs(means[-1] / means[-30] - 1) < 0.01


def test_settle_time_from_the_ramp_end():
    time = np.linspace(0, 200e-6, 20001)
    current = 10e-6 * (1 - 0.05 * np.exp(-time / 20e-6))
    ends, means = period_means(time, current, PERIOD, 0.0)
    assert settle_time(ends, means, 10e-6, 0.01, 10e-6) == pytest.approx(20e-6 * np.log(5) - 10e-6, abs=1.5e-6)


def test_spur_of_a_known_ripple():
    time = np.linspace(0, 3e-6, 3001)
    current = 10e-6 * (1 + 0.001 * np.sin(2 * np.pi * time / PERIOD))
    assert spur_percent(time, current, PERIOD, 1e-6) == pytest.approx(0.2, rel=0.01)


def test_spur_of_a_sawtooth_either_sign():
    time = np.linspace(0, 3e-6, 3001)
    phase = (time / PERIOD) % 1.0
    rising = 10e-6 * (1 + 0.002 * phase)
    falling = 10e-6 * (1 - 0.002 * phase)
    assert spur_percent(time, rising, PERIOD, 1e-6) == pytest.approx(0.2, rel=0.02)
    assert spur_percent(time, falling, PERIOD, 1e-6) == pytest.approx(0.2, rel=0.02)


def test_garbled_records_fail():
    with pytest.raises(SettleError):
        period_means([0, 1e-6], [1.0], PERIOD, 0.0)
    with pytest.raises(SettleError):
        period_means([0, 2e-6, 1e-6], [1.0, 1.0, 1.0], PERIOD, 0.0)
    with pytest.raises(SettleError):
        spur_percent([0, 1e-6, 2e-6], [1.0, float("nan"), 1.0], PERIOD, 0.0)
    with pytest.raises(SettleError):
        settle_time([1e-6, 2e-6], [1.0, 1.0], float("nan"), 0.01, 0.0)
