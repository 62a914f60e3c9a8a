import numpy as np
import pytest

from measure.wake import WakeError, check_pulses, pulses, wake_time

PERIOD = 1e-6
FINAL = 10e-6


def record(pulse_list, taus, stop=300e-6, points=60001):
    """pd high during each pulse, the output off in pd and back with its own time constant after it."""
    time = np.linspace(0, stop, points)
    pd = np.zeros_like(time)
    current = np.full_like(time, FINAL)
    for (rise, fall), tau in zip(pulse_list, taus):
        pd[(time >= rise) & (time < fall)] = 1.2
        current[(time >= rise) & (time < fall)] = 0.0
        after = time >= fall
        current[after] = np.minimum(current[after], FINAL * (1 - np.exp(-(time[after] - fall) / tau)))
    return time, pd, current


def test_pulses_are_found_with_their_edges():
    time, pd, _ = record([(20e-6, 21e-6), (100e-6, 110e-6)], [5e-6, 5e-6])
    found = pulses(time, pd, 0.6)
    assert len(found) == 2
    assert found[0] == pytest.approx((20e-6, 21e-6), abs=1e-8)
    assert found[1] == pytest.approx((100e-6, 110e-6), abs=1e-8)


def test_wake_times_of_known_exponentials_in_both_orders():
    # the 1% band is reached at tau ln 100: 4.6 tau, read at the next period end
    for taus in ([2e-6, 8e-6], [8e-6, 2e-6]):
        time, pd, current = record([(20e-6, 21e-6), (100e-6, 110e-6)], taus)
        found = pulses(time, pd, 0.6)
        ends = [found[1][0], time[-1]]
        for (rise, fall), end, tau in zip(found, ends, taus):
            result = wake_time(time, current, FINAL, fall, end, PERIOD)
            assert tau * np.log(100) - 1e-6 <= result <= tau * np.log(100) + 1e-6


def test_wake_time_is_counted_from_the_fall_of_pd():
    time, pd, current = record([(100e-6, 150e-6)], [4e-6])
    result = wake_time(time, current, FINAL, 150e-6, time[-1], PERIOD)
    assert result == pytest.approx(4e-6 * np.log(100), abs=1e-6)
    assert result < 50e-6


def test_a_wake_that_ends_outside_the_band_fails():
    time, pd, current = record([(100e-6, 110e-6)], [60e-6])
    with pytest.raises(ValueError):
        wake_time(time, current, FINAL, 110e-6, time[-1], PERIOD)


def test_a_missing_pulse_fails():
    time, pd, _ = record([(20e-6, 21e-6)], [5e-6])
    with pytest.raises(WakeError):
        check_pulses(pulses(time, pd, 0.6), [(20e-6, 21e-6), (100e-6, 110e-6)], 1e-9)


def test_a_pulse_of_the_wrong_width_fails():
    time, pd, _ = record([(20e-6, 30e-6)], [5e-6])
    with pytest.raises(WakeError):
        check_pulses(pulses(time, pd, 0.6), [(20e-6, 21e-6)], 1e-9)


def test_pd_high_at_the_end_fails():
    time, pd, _ = record([(20e-6, 400e-6)], [5e-6])
    with pytest.raises(WakeError):
        pulses(time, pd, 0.6)


def test_garbled_record_fails():
    time, pd, current = record([(20e-6, 21e-6)], [5e-6])
    current[5000] = np.nan
    with pytest.raises(ValueError):
        wake_time(time, current, FINAL, 21e-6, time[-1], PERIOD)
    with pytest.raises(ValueError):
        pulses(time[:-1], pd, 0.6)
