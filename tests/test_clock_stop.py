import numpy as np
import pytest

from measure.clock_stop import (ClockStopError, crossings, detect_time, largest_deviation, release_time, rises,
                                rises_within)

PERIOD = 1e-6
CLOCK = 125e-9
VDD = 1.2


def stopped_clock(stop_at, level, lost_after, end=20e-6, step=1e-9):
    """An 8 MHz clock that stops at stop_at, high or low, and a lost flag that rises lost_after later."""
    time = np.arange(0, end, step)
    clock = np.where((time % CLOCK) < CLOCK / 2, VDD, 0.0)
    clock[time >= stop_at] = VDD if level == "high" else 0.0
    lost = np.where(time >= stop_at + lost_after, VDD, 0.0)
    return time, clock, lost


# DEVIATION

def test_deviation_of_a_known_dip():
    # 10 uA with a 0.3% dip for 5 us, sampled finely
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, 10e-6)
    current[(time >= 5e-6) & (time < 10e-6)] *= 0.997
    assert largest_deviation(time, current, 10e-6, PERIOD, 0.0, 20e-6) == pytest.approx(0.3, rel=1e-3)


def test_deviation_picks_the_larger_excursion_in_either_order():
    time = np.linspace(0, 20e-6, 20001)
    low_first = np.full_like(time, 10e-6)
    low_first[(time >= 2e-6) & (time < 4e-6)] *= 0.996
    low_first[(time >= 10e-6) & (time < 12e-6)] *= 1.002
    high_first = np.full_like(time, 10e-6)
    high_first[(time >= 2e-6) & (time < 4e-6)] *= 1.002
    high_first[(time >= 10e-6) & (time < 12e-6)] *= 0.996
    assert largest_deviation(time, low_first, 10e-6, PERIOD, 0.0, 20e-6) == pytest.approx(0.4, rel=1e-3)
    assert largest_deviation(time, high_first, 10e-6, PERIOD, 0.0, 20e-6) == pytest.approx(0.4, rel=1e-3)


def test_deviation_outside_the_window_is_ignored():
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, 10e-6)
    current[time < 5e-6] *= 0.99
    assert largest_deviation(time, current, 10e-6, PERIOD, 5e-6, 20e-6) == pytest.approx(0.0, abs=1e-9)


def test_deviation_refuses_a_missing_reference_or_window():
    time = np.linspace(0, 20e-6, 2001)
    current = np.full_like(time, 10e-6)
    with pytest.raises(ClockStopError):
        largest_deviation(time, current, 0.0, PERIOD, 0.0, 20e-6)
    with pytest.raises(ClockStopError):
        largest_deviation(time, current, 10e-6, PERIOD, 0.0, 30e-6)
    with pytest.raises(ClockStopError):
        largest_deviation(time, current[:-1], 10e-6, PERIOD, 0.0, 20e-6)
    current[100] = np.nan
    with pytest.raises(ClockStopError):
        largest_deviation(time, current, 10e-6, PERIOD, 0.0, 20e-6)


# DETECTION

def test_detect_time_stopped_high_and_low():
    # stopped inside a high phase, the last edge is the rise at 5 us; inside a low phase, the fall at 5.0625 us
    for level, stop_at, last_edge in (("high", 5.01e-6, 5e-6), ("low", 5.0725e-6, 5.0625e-6)):
        time, clock, lost = stopped_clock(stop_at, level, 2.5e-6)
        result = detect_time(time, clock, lost, VDD / 2, 4e-6, 15e-6)
        assert result == pytest.approx(stop_at + 2.5e-6 - last_edge, abs=2e-9)


def test_detect_time_counts_from_the_last_edge_not_the_window():
    time, clock, lost = stopped_clock(5e-6, "low", 2e-6)
    # the clock's last fall is at 4.9375 us, so 2.0625 us, wherever the window begins
    assert detect_time(time, clock, lost, VDD / 2, 4.5e-6, 15e-6) == pytest.approx(2.0625e-6, abs=2e-9)
    assert detect_time(time, clock, lost, VDD / 2, 3e-6, 15e-6) == pytest.approx(2.0625e-6, abs=2e-9)


def test_detect_time_refuses_a_flag_that_never_rises_or_is_high_already():
    time, clock, lost = stopped_clock(5e-6, "high", 30e-6)
    with pytest.raises(ClockStopError):
        detect_time(time, clock, lost, VDD / 2, 4e-6, 15e-6)
    time, clock, lost = stopped_clock(5e-6, "high", 2e-6)
    with pytest.raises(ClockStopError):
        detect_time(time, clock, lost, VDD / 2, 8e-6, 15e-6)


def test_detect_time_gives_none_for_a_missed_stop_only_when_asked():
    time, clock, lost = stopped_clock(5e-6, "low", 30e-6)
    assert detect_time(time, clock, lost, VDD / 2, 4e-6, 15e-6, missing_ok=True) is None
    time, clock, lost = stopped_clock(5e-6, "low", 2.5e-6)
    # the clock stops low after its fall at 4.9375 us
    assert detect_time(time, clock, lost, VDD / 2, 4e-6, 15e-6, missing_ok=True) == pytest.approx(2.5625e-6, abs=2e-9)
    # a flag already high is still an error
    time, clock, lost = stopped_clock(5e-6, "high", 2e-6)
    with pytest.raises(ClockStopError):
        detect_time(time, clock, lost, VDD / 2, 8e-6, 15e-6, missing_ok=True)


def test_detect_time_refuses_a_clock_still_running():
    time, clock, _ = stopped_clock(30e-6, "low", 0.0)
    lost = np.where(time >= 6e-6, VDD, 0.0)
    with pytest.raises(ClockStopError):
        detect_time(time, clock, lost, VDD / 2, 4e-6, 15e-6)


# FALSE RISES

def test_rises_of_known_pulses():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.zeros_like(time)
    wave[(time > 2e-6) & (time < 3e-6)] = VDD
    wave[(time > 6e-6) & (time < 6.5e-6)] = VDD
    assert rises(time, wave, VDD / 2) == 2
    assert rises(time, np.zeros_like(time), VDD / 2) == 0


def test_a_record_that_starts_high_counts_one_rise():
    time = np.linspace(0, 10e-6, 101)
    assert rises(time, np.full_like(time, VDD), VDD / 2) == 1


def test_a_glitch_below_the_level_is_no_rise():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.where((time > 2e-6) & (time < 3e-6), 0.55, 0.0)
    assert rises(time, wave, VDD / 2) == 0
    assert len(crossings(time, wave, VDD / 2)) == 0


def test_rises_refuse_a_garbled_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ClockStopError):
        rises(time[::-1], np.zeros_like(time), VDD / 2)
    with pytest.raises(ClockStopError):
        rises(time, np.zeros(50), VDD / 2)


# RELEASE

def returning_clock(returned, lost_fall, end=20e-6, step=1e-9):
    """A clock held low up to returned, then running, and a lost flag high until lost_fall."""
    time = np.arange(0, end, step)
    clock = np.where(((time - returned) % CLOCK) < CLOCK / 2, VDD, 0.0)
    clock[time < returned] = 0.0
    lost = np.where((time > 2e-6) & (time < lost_fall), VDD, 0.0)
    return time, clock, lost


def test_release_counts_from_the_first_returning_edge():
    time, clock, lost = returning_clock(10e-6, 10.2e-6)
    assert release_time(time, clock, lost, VDD / 2, 10e-6, 500e-9) == pytest.approx(200e-9, abs=2e-9)
    time, clock, lost = returning_clock(10e-6, 10.1e-6)
    assert release_time(time, clock, lost, VDD / 2, 10e-6, 500e-9) == pytest.approx(100e-9, abs=2e-9)


def test_release_refuses_a_late_or_early_fall():
    time, clock, lost = returning_clock(10e-6, 11e-6)
    with pytest.raises(ClockStopError):
        release_time(time, clock, lost, VDD / 2, 10e-6, 500e-9)
    time, clock, lost = returning_clock(10e-6, 9e-6)
    with pytest.raises(ClockStopError):
        release_time(time, clock, lost, VDD / 2, 10e-6, 500e-9)


def test_rises_within_count_only_inside_the_windows():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.zeros_like(time)
    wave[(time > 2e-6) & (time < 3e-6)] = VDD
    wave[(time > 6e-6) & (time < 6.5e-6)] = VDD
    assert rises_within(time, wave, VDD / 2, [(0.0, 1e-6), (5e-6, 7e-6)]) == 1
    assert rises_within(time, wave, VDD / 2, [(5e-6, 7e-6), (1e-6, 4e-6)]) == 2
    assert rises_within(time, wave, VDD / 2, [(3.5e-6, 5.5e-6)]) == 0
    assert rises_within(time, np.full_like(time, VDD), VDD / 2, [(0.0, 1e-6)]) == 1
