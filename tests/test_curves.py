import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import curves  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet" / "curves"


def test_printed_values_skip_the_deck_lines():
    assert curves.printed(CASES / "run.log", "iout_ua") == [9.9, 10.1]


@pytest.mark.parametrize("name", ["garbled.log", "absent.log"])
def test_bad_log_fails(name):
    with pytest.raises(curves.CurveError):
        curves.printed(CASES / name, "iout_ua")


def test_noise_density_prefers_the_sign_off_run():
    frequency, closed, refresh, where = curves.noise_density(CASES / "ci", CASES / "sweeps")
    assert where == "ci"
    assert frequency[2] == 1e4
    assert (closed[2], refresh[2]) == (1e-11, 4e-12)


def test_garbled_noise_density_fails():
    with pytest.raises(curves.CurveError):
        curves.noise_density(CASES / "absent", CASES / "sweeps")


def test_crossing_takes_the_first_rise_after_the_start():
    time = np.arange(0.0, 100.0)
    wave = np.where((time >= 2) & (time < 4), 1.2, 0.0) + np.where(time >= 30, 1.2, 0.0)
    assert curves.crossing(time, wave, 0.6, 5.0) == 30.0
    assert curves.crossing(time, wave, 0.6, 0.0) == 2.0
    with pytest.raises(curves.CurveError):
        curves.crossing(time, wave, 1.5, 0.0)


def record(rise_us=16.0, ready_us=48.0):
    time = np.linspace(0.0, 90.0, 901)
    return {"time_us": time, "vdd": np.minimum(time / 10.0, 1.0) * 1.2,
            "bias_ok": np.where(time >= rise_us, 1.2, 0.0), "ready": np.where(time >= ready_us, 1.2, 0.0),
            "iout0_ua": np.full_like(time, 10.0)}


def iv_and_trim(codes):
    voltage = np.linspace(0.0, 1.3, 131)
    iv = {corner: (voltage, 10.0 * (1 + 0.01 * voltage)) for corner in curves.CORNERS}
    return iv, {corner: np.array(codes, dtype=float) for corner in curves.CORNERS}


def test_summary_of_a_known_transfer():
    # each code lowers the current by exactly 2.5% and the output conductance is 1%/V
    iv, trim = iv_and_trim(13.0 * 0.975 ** np.arange(16))
    frequency = np.array([1e3, 1e4, 1e5])
    rows, spot = curves.summary_rows(iv, trim, frequency, np.array([2e-11, 1e-11, 1e-12]),
                                     np.array([1e-11, 4e-12, 1e-12]), record())
    assert rows[0][4] == "2.50 to 2.50"
    assert rows[0][5] == f"{100 * (1.01 / 1.004 - 1):.2f}"
    assert spot["closed"] == pytest.approx(10.0)
    assert spot["refresh"] == pytest.approx(4.0)
    assert spot["bias_ok"] == pytest.approx(6.0)
    assert spot["ready"] == pytest.approx(38.0)


def test_summary_refuses_a_transfer_that_turns_back():
    codes = list(13.0 * 0.975 ** np.arange(16))
    codes[9], codes[10] = codes[10], codes[9]
    iv, trim = iv_and_trim(codes)
    with pytest.raises(curves.CurveError):
        curves.summary_rows(iv, trim, np.array([1e3, 1e5]), np.ones(2), np.ones(2), record())
