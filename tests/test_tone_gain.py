import math

import numpy as np
import pytest

from measure import tone_gain
from measure.tone_gain import ToneError

TONE = 10e3
RIPPLE = 1e6


def record(count=40000, stop=300e-6, seed=3):
    # uneven steps, as a simulator writes them, with a repeated breakpoint
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    time = np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)
    return np.insert(time, count // 2, time[count // 2])


def tone(time, amplitude, degrees, offset=0.7):
    return offset + amplitude * np.cos(2 * np.pi * TONE * time + math.radians(degrees))


def test_phasor_of_a_known_tone():
    time = record()
    value = tone(time, 2e-3, 30) + 5e-4 * np.sign(np.sin(2 * np.pi * RIPPLE * time))
    found = tone_gain.phasor(time, value, TONE, 100e-6, 2)
    assert abs(found) == pytest.approx(2e-3, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(30, abs=0.1)


def test_gain_and_its_phase():
    time = record()
    found = tone_gain.gain(time, tone(time, 5e-3, 0), tone(time, 0.6e-3, -80), TONE, 100e-6, 2)
    assert abs(found) == pytest.approx(0.12, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(-80, abs=0.1)


def test_decay_outside_the_window_is_ignored():
    time = record()
    settled = tone(time, 1e-3, 10)
    disturbed = settled + np.where(time < 100e-6, 0.05 * (1 - time / 100e-6), 0.0)
    assert tone_gain.phasor(time, disturbed, TONE, 100e-6, 2) == pytest.approx(
        tone_gain.phasor(time, settled, TONE, 100e-6, 2), abs=1e-7)


def test_reduction_in_both_orders():
    assert tone_gain.reduction_db(0.66, 0.165) == pytest.approx(12.04, abs=0.01)
    assert tone_gain.reduction_db(0.165, 0.66) == pytest.approx(-12.04, abs=0.01)
    assert tone_gain.reduction_db(-0.5j, 0.25) == pytest.approx(6.02, abs=0.01)


def test_window_beyond_the_record_fails():
    time = record()
    with pytest.raises(ToneError):
        tone_gain.phasor(time, tone(time, 1e-3, 0), TONE, 200e-6, 2)


def test_partial_periods_fail():
    time = record()
    with pytest.raises(ToneError):
        tone_gain.phasor(time, tone(time, 1e-3, 0), TONE, 100e-6, 1.5)


def test_garbled_records_fail():
    time = record()
    value = tone(time, 1e-3, 0)
    value[100] = np.nan
    with pytest.raises(ToneError):
        tone_gain.phasor(time, value, TONE, 100e-6, 1)
    with pytest.raises(ToneError):
        tone_gain.phasor(time[::-1], tone(time, 1e-3, 0), TONE, 100e-6, 1)
    with pytest.raises(ToneError):
        tone_gain.phasor(time[:10], tone(time, 1e-3, 0), TONE, 100e-6, 1)
    with pytest.raises(ToneError):
        tone_gain.phasor([], [], TONE, 0, 1)


def test_silent_source_fails():
    time = record()
    with pytest.raises(ToneError):
        tone_gain.gain(time, np.full_like(time, 0.7), tone(time, 1e-3, 0), TONE, 100e-6, 2)


def test_zero_or_missing_gain_fails():
    with pytest.raises(ToneError):
        tone_gain.reduction_db(0.5, 0)
    with pytest.raises(ToneError):
        tone_gain.reduction_db(float("nan"), 0.5)
