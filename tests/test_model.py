import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
KNOWN = CASES / "known.params"
SOURCES = [CASES / "known_tb.sv", ROOT / "model" / "baylof_model.sv", ROOT / "rtl" / "refresh_sequencer.sv"]


# PARAMETER FILE IN PYTHON

def test_written_file_reads_back(tmp_path):
    values = model.read_parameters(KNOWN)
    path = tmp_path / "round.params"
    model.write_parameters(path, values, 27.0)
    again = model.read_parameters(path)
    assert again["temp"] == 27.0
    assert again["current_105_8"] == pytest.approx(14e-6)
    assert again["step"] == pytest.approx(0.01)


def test_writer_refuses_missing_or_infinite(tmp_path):
    values = model.read_parameters(KNOWN)
    short = dict(values)
    short.pop("drift")
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "a.params", short, 27.0)
    values["drift"] = math.nan
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "b.params", values, 27.0)


@pytest.mark.parametrize("change", ["drop", "garble", "twice", "unknown", "empty"])
def test_reader_refuses_bad_files(tmp_path, change):
    path = tmp_path / "bad.params"
    path.write_text(bad_file(change))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def bad_file(change):
    lines = KNOWN.read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("tau_bypass ")]
    elif change == "garble":
        lines = [line.replace("step 0.01", "step 0.0l") for line in lines]
    elif change == "twice":
        lines.append("trip 0.9")
    elif change == "unknown":
        lines.append("tau_bypas 5e-6")
    elif change == "empty":
        lines = []
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def test_time_constant_of_a_known_decay():
    time = np.linspace(0, 20e-6, 2001)
    assert model.time_constant(time, 0.02 * np.exp(-time / 6e-6), 2e-6, 12e-6) == pytest.approx(6e-6, rel=1e-3)
    assert model.time_constant(time, -0.01 * np.exp(-time / 3e-6), 1e-6, 5e-6) == pytest.approx(3e-6, rel=1e-3)


def test_time_constant_refuses_growth_and_short_records():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(model.ModelError):
        model.time_constant(time, np.exp(time / 5e-6), 1e-6, 5e-6)
    with pytest.raises(model.ModelError):
        model.time_constant(time, np.exp(-time / 5e-6), 1e-6, 20e-6)
    with pytest.raises(model.ModelError):
        model.time_constant([], [], 0, 1)


def test_drift_rate_of_a_ramp_with_ripple():
    time = np.linspace(0, 12e-6, 1201)
    value = 0.65 + 1.8 * time + 1e-7 * np.sin(2 * np.pi * time / 1e-6)
    assert model.drift_rate(time, value, 2e-6, 12e-6) == pytest.approx(1.8, rel=1e-2)
    assert model.drift_rate(time, 0.65 - 4.3 * time, 2e-6, 12e-6) == pytest.approx(-4.3, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.drift_rate(time, value, 2e-6, 20e-6)


def steps(start, a, d, count):
    errors = [start]
    for _ in range(count - 1):
        errors.append(errors[-1] - a * errors[-1] + d)
    return np.array(errors)


@pytest.mark.parametrize("order", [1, -1])
def test_refresh_step_from_two_runs_in_both_orders(order):
    runs = [steps(-0.01, 0.007, 2e-6, 7), steps(0.01, 0.007, 2e-6, 7)][::order]
    a, d = model.refresh_step(*runs)
    assert a == pytest.approx(0.007, rel=1e-6)
    assert d == pytest.approx(2e-6, rel=1e-6)


def test_refresh_step_refuses_one_sided_and_unstable_runs():
    with pytest.raises(model.ModelError):
        model.refresh_step(steps(0.005, 0.007, 0, 7), steps(0.01, 0.007, 0, 7))
    with pytest.raises(model.ModelError):
        model.refresh_step(steps(-0.01, -0.01, 0, 7), steps(0.01, -0.01, 0, 7))
    with pytest.raises(model.ModelError):
        model.refresh_step([0.01, math.nan, 0.0099], steps(-0.01, 0.007, 0, 7))


def test_before_pulses_samples_each_period():
    time = np.linspace(0, 8e-6, 8001)
    samples = model.before_pulses(time, time * 1e6, 1e-6, 0.25e-6, 1, 3)
    assert samples == pytest.approx([1.75, 2.75, 3.75], abs=1e-9)
    with pytest.raises(model.ModelError):
        model.before_pulses(time, time, 1e-6, 0.25e-6, 6, 4)


def test_rise_time_takes_the_last_rise():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 3), 1.0, 0.0) + np.where(time > 7.005, 1.0, 0.0)
    assert model.rise_time(time, value, 0.5) == pytest.approx(7.005, abs=0.01)
    with pytest.raises(model.ModelError):
        model.rise_time(time, np.where(time < 5, 1.0, 0.0), 0.5)
    with pytest.raises(model.ModelError):
        model.rise_time(time, np.ones_like(time), 0.5)


@pytest.mark.parametrize("circuit", [[10.0, 10.1, 9.9, 10.3], [10.3, 9.9, 10.1, 10.0]])
def test_worst_error_in_either_order(circuit):
    assert model.worst_error_percent(10.0, circuit) == pytest.approx(100 * (10.0 - 10.3) / 10.3)
    assert model.worst_error_percent(10.2, [10.0, 10.4][::1]) == pytest.approx(2.0)
    assert model.worst_error_percent(10.2, [10.4, 10.0]) == pytest.approx(2.0)


def test_worst_error_refuses_missing_currents():
    with pytest.raises(model.ModelError):
        model.worst_error_percent(10.0, [])
    with pytest.raises(model.ModelError):
        model.worst_error_percent(10.0, [10.0, 0.0])


def test_model_figures_refuses_garble():
    assert model.model_figures("model iout_ua = 9.98\nmodel refresh_offset_mv = -0.01\n") == {
        "iout_ua": 9.98, "refresh_offset_mv": -0.01}
    with pytest.raises(model.ModelError):
        model.model_figures("model iout_ua = 9.98\nmodel iout_ua = 9.97\n")
    with pytest.raises(model.ModelError):
        model.model_figures("model iout_ua = nine\n")


# MODEL IN ICARUS

@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path_factory.mktemp("model") / "known_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "known_tb", "-o", str(path)] + [str(source) for source in SOURCES],
                   check=True)
    return path


def run(executable, params):
    result = subprocess.run(["vvp", "-n", str(executable), f"+baylof_params={params}"], capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def cases(log):
    found = {}
    for name, fields in re.findall(r"(?m)^case (\w+) (.*)$", log):
        found[name] = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", fields)}
    return found


@pytest.fixture(scope="module")
def known(executable):
    code, log = run(executable, KNOWN)
    assert code == 0, log
    return cases(log)


def test_model_is_off_below_the_trip(known):
    assert known["below"] == {"bias_ok": 0, "iout": 0.0}
    assert known["dropped"]["bias_ok"] == 0 and known["dropped"]["iout"] == 0.0


def test_bias_ok_rises_after_the_start_up_delay(known):
    # the ramp starts at 1 ns and passes the 0.9 V trip 9 us later, and the delay is 5 us
    assert known["settled"]["rise"] == pytest.approx(14001.0, abs=1.0)
    assert known["recovered"]["delay"] == pytest.approx(5000.0, abs=1.0)


def test_settled_offset_and_current(known):
    # offset (q/C + Ig/C T) / a = (1 uV + 2 uV) / 0.01, current 10 uA less 1 mA/V of it
    assert known["settled"]["ready"] == 1
    assert known["settled"]["offset"] == pytest.approx(0.3e-3, rel=1e-4)
    assert known["settled"]["iout"] == pytest.approx(9.7e-6, rel=1e-6)


def test_stopped_clock_drifts_at_ig_over_c(known):
    assert known["stopped"]["elapsed"] == pytest.approx(100e-6, rel=1e-6)
    assert known["stopped"]["hold_change"] == pytest.approx(0.2e-3, rel=1e-6)


def test_one_refresh_pulse_applies_the_step_and_charge(known):
    pulse = known["pulse"]
    assert pulse["width"] == pytest.approx(125e-9)
    expected = pulse["before"] * (1 - 0.01) + 1e-6 + 2.0 * pulse["width"]
    assert pulse["after"] == pytest.approx(expected, abs=1e-12)


def test_temperature_interpolates_the_table(executable, tmp_path):
    # 66 C lies halfway from 27 to 105 C, where the mid code reads 10 and 14 uA
    params = tmp_path / "warm.params"
    params.write_text(KNOWN.read_text() + "temp 66\n")
    code, log = run(executable, params)
    assert code == 0, log
    assert cases(log)["settled"]["iout"] == pytest.approx(12e-6 - 0.3e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["drop", "garble", "twice", "unknown", "empty"])
def test_model_stops_on_a_bad_file(executable, tmp_path, change):
    params = tmp_path / "bad.params"
    params.write_text(bad_file(change))
    code, log = run(executable, params)
    assert code != 0 and "baylof_model" in log and "case settled" not in log


def test_model_stops_on_a_missing_file(executable, tmp_path):
    code, log = run(executable, tmp_path / "none.params")
    assert code != 0 and "cannot open" in log


def test_clock_loss_holds_refresh_and_relaxes_with_rc(known):
    # after 150 us without an edge, refresh is held high and the hold node relaxes with the 20 us RC
    # to pgate plus Ig/C x RC = 2 V/s x 20 us
    assert known["lost"]["detect"] == pytest.approx(150000.0, abs=1.0)
    assert known["lost"]["refresh"] == 1
    assert known["held"]["error"] == pytest.approx(40e-6, rel=1e-3)
    # the first edge comes half a period after the restart, and the fall 0.3 us later at an edge
    assert 300.0 <= known["returned"]["release"] <= 300.0 + 2 * 62.5 + 62.5


def test_range_scales_the_current(known):
    assert known["range"]["after"] == pytest.approx(2 * known["range"]["before"], rel=1e-6)
    assert known["range"]["before"] == pytest.approx(10e-6 - 1e-3 * 40e-6, rel=1e-3)


def test_pd_resets_at_once_and_wakes_as_a_cold_start(known):
    assert known["pd"] == {"bias_ok": 0, "refresh": 1, "bypass": 1, "ready": 0, "iout": 0.0}
    # the supply is above the trip, so bias_ok follows the start-up delay of 5 us
    assert known["woken"]["delay"] == pytest.approx(5000.0, abs=1.0)


def test_reference_settling_reaches_the_hold_node(executable, tmp_path):
    # pgate starts 50 mV high and decays with 4 us, measured with the hold capacitor on it, so one
    # tau_reference after bias_ok the hold node, still on the bypass, is 50 mV e^-1 from its value.
    params = tmp_path / "settling.params"
    params.write_text(KNOWN.read_text().replace("reference_offset 0.0", "reference_offset 0.05"))
    code, log = run(executable, params)
    assert code == 0, log
    expected = 0.05 * math.exp(-1)
    assert cases(log)["early"]["error"] == pytest.approx(expected, rel=1e-3)
    assert cases(log)["settled"]["iout"] == pytest.approx(9.7e-6, rel=1e-4)


def test_settling_without_reference_offset(known):
    assert known["early"]["error"] == pytest.approx(0.0, abs=1e-9)


# REFERENCE SETTLING AND CLOCK WATCH

@pytest.mark.parametrize("offset", [0.04, -0.03])
def test_settling_of_a_known_exponential(offset):
    time = np.linspace(0, 40e-6, 40001)
    value = 0.6 + np.where(time < 10e-6, 0.2, offset * np.exp(-(time - 10e-6) / 3e-6))
    found, tau = model.settling(time, value, 0.6, 10e-6)
    assert found == pytest.approx(offset, rel=1e-3)
    assert tau == pytest.approx(3e-6, rel=1e-2)


def test_settling_refuses_a_record_that_has_not_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(model.ModelError):
        model.settling(time, 0.6 + 0.05 * np.exp(-time / 20e-6), 0.6, 1e-6)
    with pytest.raises(model.ModelError):
        model.settling(time, np.full_like(time, np.nan), 0.6, 1e-6)


def square(time, stops, vdd=1.2):
    """An 8 MHz square wave that holds its level over each (start, end, level) of stops."""
    phase = np.floor(np.round(time / 62.5e-9, 6)) % 2
    for start, end, level in stops:
        phase = np.where((time >= start) & (time < end), level, phase)
    return vdd * phase


def test_clock_watch_times_of_known_edges():
    time = np.arange(40000) * 1e-9
    stops = [(10e-6, 20e-6, 1), (25e-6, 30e-6, 0)]
    clock = square(time, stops)
    lost = np.zeros_like(time)
    # the clock is already high from 9.9375 us and low from 25 us, and its first edges back are at
    # 20 us and 30.0625 us
    lost[(time > 13e-6) & (time < 20.5e-6)] = 1.2      # 3.0625 us after the last edge, 0.5 us after the return
    lost[(time > 27e-6) & (time < 30.25e-6)] = 1.2     # 2 us and 0.1875 us
    detect, release = model.clock_watch_times(time, clock, lost, 1.2, [(10e-6, 20e-6), (25e-6, 30e-6)], 2e-6)
    assert detect == pytest.approx([3.0625e-6, 2e-6], abs=5e-9)
    assert release == pytest.approx([0.5e-6, 0.1875e-6], abs=5e-9)


def test_clock_watch_times_refuse_a_false_rise_and_a_missed_stop():
    time = np.arange(40000) * 1e-9
    stops = [(10e-6, 20e-6)]
    clock = square(time, [(10e-6, 20e-6, 1)])
    false_rise = np.where((time > 5e-6) & (time < 5.1e-6), 1.2, 0.0)
    with pytest.raises(model.ModelError):
        model.clock_watch_times(time, clock, false_rise, 1.2, stops, 2e-6)
    with pytest.raises(model.ModelError):
        model.clock_watch_times(time, clock, np.zeros_like(time), 1.2, stops, 2e-6)


# LOGGED VALUES

def test_logged_value_reads_one_and_the_worst_of_many(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("settle_us = 12.5\nother = 3\nsettle_us = 39.25\nsettle_us = 20\nmodel_settle_us = 31.0\n")
    assert model.logged_value(log, "model_settle_us") == pytest.approx(31.0)
    assert model.logged_value(log, "settle_us", worst=True) == pytest.approx(39.25)
    reversed_log = tmp_path / "reversed.log"
    reversed_log.write_text("settle_us = 39.25\nsettle_us = 12.5\n")
    assert model.logged_value(reversed_log, "settle_us", worst=True) == pytest.approx(39.25)


def test_logged_value_refuses_missing_repeated_or_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("settle_us = 12.5\nsettle_us = 13\nbad_us = fast\nnan_us = nan\n")
    with pytest.raises(model.ModelError):
        model.logged_value(log, "settle_us")
    with pytest.raises(model.ModelError):
        model.logged_value(log, "model_settle_us")
    with pytest.raises(model.ModelError):
        model.logged_value(log, "bad_us")
    with pytest.raises(model.ModelError):
        model.logged_value(log, "nan_us")
    with pytest.raises(model.ModelError):
        model.logged_value(tmp_path / "absent.log", "settle_us")
