import math

import numpy as np
import pytest

from benches import filter_tones
from measure import filter_transfer as transfer
from measure.raw import RawError, read_columns

DUTY = 1 / 8
REFRESH_HZ = 1e6
LENGTH = 1e-3
STEP = 1e-8


# FOLDING OF A WHITE INPUT

def window_coefficients(duty, kmax, samples=4096):
    # Fourier coefficients of a sampled rectangular on-window, for the ideal duty-cycled filter
    time = np.arange(samples) / samples
    window = (time < duty).astype(float)
    return {k: np.mean(window * np.exp(-2j * np.pi * k * time)) for k in range(-kmax, kmax + 1)}


def ideal_transfers(duty, kmax, dc_gain=1.0, corner_hz=1.2e3, output_hz=5e3):
    coefficients = window_coefficients(duty, kmax)
    baseband = transfer.single_pole(output_hz, dc_gain, corner_hz)
    return {k: (output_hz, baseband * abs(coefficients[k] / coefficients[0])) for k in coefficients if k != 0}


def test_white_input_folds_to_one_over_duty():
    ratios = transfer.fold_ratios(ideal_transfers(DUTY, 8), 1.0, 1.2e3)
    assert len(ratios) == 16
    assert transfer.folded_gain(ratios) == pytest.approx(1 / DUTY, rel=0.10)
    # out to the first null the window keeps about 90% of 1/m, and all of it far beyond
    assert transfer.folded_gain(ratios) == pytest.approx(0.903 / DUTY, rel=0.01)
    wide = transfer.fold_ratios(ideal_transfers(DUTY, 400), 1.0, 1.2e3)
    assert transfer.folded_gain(wide) == pytest.approx(1 / DUTY, rel=0.01)


def test_folds_out_to_two_refreshes_fall_short():
    ratios = transfer.fold_ratios(ideal_transfers(DUTY, 2), 1.0, 1.2e3)
    assert transfer.folded_gain(ratios) < 0.7 / DUTY


def test_ideal_fold_ratios_match_the_window():
    ideal = transfer.ideal_fold_ratios(DUTY, 8)
    measured = transfer.fold_ratios(ideal_transfers(DUTY, 8), 1.0, 1.2e3)
    for k in ideal:
        assert measured[k] == pytest.approx(ideal[k], abs=2e-3)
    assert ideal[8] == pytest.approx(0, abs=1e-12)


def test_fold_ratio_is_a_power_ratio():
    folded = {1: (5e3, 0.5 * transfer.single_pole(5e3, 1.0, 1.2e3))}
    assert transfer.fold_ratios(folded, 1.0, 1.2e3)[1] == pytest.approx(0.25, rel=1e-9)


def test_no_folds_fails():
    with pytest.raises(transfer.TransferError):
        transfer.folded_gain({})


# SINGLE-POLE FIT AND KT/C

def test_known_pole_is_recovered():
    frequency = np.array([1e3, 2e3, 3e3, 5e3, 8e3, 13e3, 21e3])
    gain = 0.98 / (1 + 1j * frequency / 1.16e3)
    dc_gain, corner = transfer.fit_single_pole(frequency, gain)
    assert dc_gain == pytest.approx(0.98, rel=1e-6)
    assert corner == pytest.approx(1.16e3, rel=1e-6)


def test_kt_over_c_of_the_matching_pole():
    resistance, capacitance = 2.3e6, 60e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    ratio = transfer.kt_over_c_ratio(resistance, capacitance, 1.0, corner)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert transfer.check_kt_over_c(ratio) == ratio


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_corner_off_by_two_is_rejected(factor):
    resistance, capacitance = 2.3e6, 60e-12
    corner = factor / (2 * math.pi * resistance * capacitance)
    frequency = np.array([1e3, 2e3, 3e3, 5e3, 8e3])
    dc_gain, fitted = transfer.fit_single_pole(frequency, transfer.single_pole(frequency, 1.0, corner))
    ratio = transfer.kt_over_c_ratio(resistance, capacitance, dc_gain, fitted)
    assert ratio == pytest.approx(factor, rel=1e-6)
    with pytest.raises(transfer.TransferError):
        transfer.check_kt_over_c(ratio)


def test_transfer_cut_below_the_corner_fails():
    # with every point far above the corner the dc gain is not pinned down
    frequency = np.array([10e3, 13e3, 21e3, 34e3])
    with pytest.raises(transfer.TransferError):
        transfer.fit_single_pole(frequency, transfer.single_pole(frequency, 1.0, 1.2e3))


def test_short_or_unequal_fit_input_fails():
    with pytest.raises(transfer.TransferError):
        transfer.fit_single_pole([1e3, 2e3], [0.8, 0.5])
    with pytest.raises(transfer.TransferError):
        transfer.fit_single_pole([1e3, 2e3, 3e3], [0.8, 0.5])
    with pytest.raises(transfer.TransferError):
        transfer.fit_single_pole([1e3, 2e3, 3e3], [0.8, np.nan, 0.3])


def test_predicted_corner_adds_the_switched_capacitance():
    plain = transfer.predicted_corner(300e3, 60e-12, 0.0, DUTY, REFRESH_HZ)
    assert plain == pytest.approx(DUTY / (2 * math.pi * 300e3 * 60e-12), rel=1e-12)
    switched = transfer.predicted_corner(300e3, 60e-12, 22e-15, DUTY, REFRESH_HZ)
    assert switched / plain == pytest.approx(1 + 22e-15 * REFRESH_HZ * 300e3 / DUTY, rel=1e-12)


# TONE EXTRACTION

PLAN = transfer.tone_plan(1e3, REFRESH_HZ, [1, 2, 5], {1: 3, -1: 4, 8: 6})


def multitone(amplitudes, phases, frequencies, decay=0.0, tau=137e-6):
    time = np.arange(0, LENGTH * 1.001, STEP * 0.7)
    value = 0.55 + decay * np.exp(-time / tau)
    for amplitude, phase, frequency in zip(amplitudes, phases, frequencies):
        value = value + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, value


def test_plan_puts_folded_inputs_beside_refresh_harmonics():
    assert PLAN[3] == (1, 3e3, 1.003e6)
    assert PLAN[4] == (-1, 4e3, 0.996e6)
    assert PLAN[5] == (8, 6e3, 8.006e6)


def test_plan_refuses_shared_bins():
    with pytest.raises(transfer.TransferError):
        transfer.tone_plan(1e3, REFRESH_HZ, [1, 2], {1: 2})


def test_tones_come_back_with_amplitude_and_phase():
    frequencies = [1e3, 2e3, 5e3, 3e3]
    amplitudes = [1e-3, 0.5e-3, 2e-3, 0.25e-3]
    phases = [0.3, -1.2, 2.5, -2.9]
    time, value = multitone(amplitudes, phases, frequencies)
    grid, uniform = transfer.uniform(time, value, LENGTH, STEP)
    found = transfer.phasors(grid, uniform, frequencies, LENGTH)
    expected = np.array(amplitudes) * np.exp(1j * np.array(phases))
    assert np.allclose(found, expected, rtol=0, atol=2e-7)
    # a doubled amplitude or a swapped sign would be seen
    assert not np.isclose(found[0], 2 * expected[0], rtol=0, atol=2e-7)
    assert not np.isclose(found[1], -expected[1], rtol=0, atol=2e-7)


def test_decaying_start_is_taken_out():
    frequencies = [1e3, 2e3, 5e3]
    amplitudes = [1e-3, -0.5e-3, 0.2e-3]
    time, value = multitone(amplitudes, [0, 0, 0], frequencies, decay=0.5e-3)
    grid, uniform = transfer.uniform(time, value, LENGTH, STEP)
    plain = transfer.phasors(grid, uniform, frequencies, LENGTH)
    assert abs(plain[0] - amplitudes[0]) > 1e-5
    found, amount = transfer.phasors_without_decay(grid, uniform, frequencies, LENGTH, 137e-6)
    assert amount == pytest.approx(0.5e-3, rel=1e-3)
    assert np.allclose(found, amplitudes, rtol=0, atol=1e-7)


def test_transfers_divide_output_by_input():
    inputs = np.array([2e-3, 1e-3, 1e-3, 4e-3, 1e-3, 1e-3])
    outputs = np.array([1e-3, -0.5e-3, 0.1e-3, 0.2e-3, 0.1e-3, 0.0])
    baseband, folded = transfer.transfers(PLAN, inputs, outputs)
    assert baseband[1e3] == pytest.approx(0.5)
    assert baseband[2e3] == pytest.approx(-0.5)
    assert folded[1] == (3e3, pytest.approx(0.05))
    assert folded[-1] == (4e3, pytest.approx(0.1))


def test_missing_input_tone_fails():
    inputs = np.array([2e-3, 1e-3, 1e-3, 0.0, 1e-3, 1e-3])
    with pytest.raises(transfer.TransferError):
        transfer.transfers(PLAN, inputs, np.ones(6) * 1e-4)
    with pytest.raises(transfer.TransferError):
        transfer.transfers(PLAN, inputs[:5], np.ones(6) * 1e-4)


def test_short_record_fails():
    time, value = multitone([1e-3], [0], [1e3])
    keep = time < 0.8 * LENGTH
    with pytest.raises(transfer.TransferError):
        transfer.uniform(time[keep], value[keep], LENGTH, STEP)


def test_garbled_record_fails():
    time, value = multitone([1e-3], [0], [1e3])
    value[100] = np.nan
    with pytest.raises(transfer.TransferError):
        transfer.uniform(time, value, LENGTH, STEP)
    time[200] = time[198]
    with pytest.raises(transfer.TransferError):
        transfer.uniform(time, np.ones_like(time), LENGTH, STEP)


def test_repeated_breakpoint_is_accepted():
    time, value = multitone([1e-3], [0.4], [1e3])
    time = np.insert(time, 500, time[500])
    value = np.insert(value, 500, value[500])
    grid, uniform = transfer.uniform(time, value, LENGTH, STEP)
    found = transfer.phasors(grid, uniform, [1e3], LENGTH)
    assert found[0] == pytest.approx(1e-3 * np.exp(0.4j), abs=2e-7)


def test_longest_step_keeps_the_highest_fold_tone():
    # an input tone of k = 8 recorded at the tone run's longest step, resampled on its analysis grid
    frequency = 8.004e6
    expected = 1e-3 * np.exp(0.3j)

    def found(step):
        time = np.arange(0, LENGTH * 1.0001, step)
        value = 0.55 + np.real(expected * np.exp(2j * np.pi * frequency * time))
        grid, uniform = transfer.uniform(time, value, LENGTH, filter_tones.SAMPLE_STEP)
        return transfer.phasors(grid, uniform, [frequency], LENGTH)[0]

    # linear interpolation loses sinc^2 of the step in cycles, 2% at 10 ns
    assert found(filter_tones.MAX_STEP) == pytest.approx(expected, rel=0.03)
    # a step four times longer loses 30% of the tone
    assert abs(found(4 * filter_tones.MAX_STEP)) < 0.8 * abs(expected)


def test_off_bin_frequency_fails():
    grid = np.arange(100000) * STEP
    with pytest.raises(transfer.TransferError):
        transfer.phasors(grid, np.zeros_like(grid), [1.5e3], LENGTH)


def test_missing_or_garbled_record_file_fails(tmp_path):
    with pytest.raises(RawError):
        read_columns(tmp_path / "filter_tones.dat", 4)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.55 0 0.55\n1e-9 0.55 1e-9\n")
    with pytest.raises(RawError):
        read_columns(garbled, 4)


# BLOCK RUNS

def test_conductance_and_charge_from_drifts():
    # a hold node of 60 pF that moves towards its input with 437 nS, plus 2 uV a period of net charge
    capacitance, conductance, period = 60e-12, 437e-9, 1e-6
    factor = math.exp(-conductance * period / capacitance)

    def run(start):
        time = np.arange(0, 7) * period + period / 2
        level = [start]
        for _ in range(6):
            level.append(level[-1] * factor + 2e-6)
        return transfer.drift_per_period(time, np.array(level), period, period / 2, 1, 4)

    low, high = run(-10e-3), run(10e-3)
    assert transfer.conductance(low, high, capacitance, period) == pytest.approx(conductance, rel=2e-3)
    with pytest.raises(transfer.TransferError):
        transfer.conductance(high, low, capacitance, period)


def test_switched_capacitance_from_two_rates():
    conductance = lambda rate: DUTY / 300e3 + rate * 22e-15
    found = transfer.switched_capacitance(conductance(1e6), 1e6, conductance(0.5e6), 0.5e6)
    assert found == pytest.approx(22e-15, rel=1e-9)
    assert transfer.switched_capacitance(conductance(0.5e6), 0.5e6, conductance(1e6), 1e6) == pytest.approx(22e-15)
