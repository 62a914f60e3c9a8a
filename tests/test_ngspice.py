import pytest

from measure.ngspice import SimulationError, failures, header, spice_number, trim_pins, value

CLEAN = "Circuit: x\nInitial Transient Solution\niout_ua = 1.0e+01\n"


def test_clean_log_passes():
    assert failures(CLEAN) == []


def test_gmin_warning_alone_passes_but_source_stepping_fails():
    assert failures("Warning: Dynamic gmin stepping failed\n" + CLEAN) == []
    assert len(failures("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")) == 1


@pytest.mark.parametrize("line", [
    "Error: measure  rise1  when(WHEN) : out of interval",
    " meas tran rise1 when v(refresh)=0.6 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "/work/ci/build/rtl/refresh_sequencer_cosim.vvp: Unable to open input file.",
])
def test_failures_void_the_run(line):
    assert failures(CLEAN + line + "\n") == [line]


def test_value_needs_exactly_one():
    assert value("i0 = -1.5e-05\n", "i0") == -1.5e-05
    with pytest.raises(SimulationError):
        value("i0 = 1\ni0 = 2\n", "i0")
    with pytest.raises(SimulationError):
        value("i0 = garbled\n", "i0")
    with pytest.raises(SimulationError):
        value("", "i0")


def test_trim_pins_drive_each_bit_to_its_rail():
    lines = trim_pins(0b1000).splitlines()
    assert lines == ["Rtrim0 trim0 0 1k", "Rtrim1 trim1 0 1k", "Rtrim2 trim2 0 1k", "Rtrim3 trim3 vdd 1k"]
    assert trim_pins(0b0001).splitlines()[0] == "Rtrim0 trim0 vdd 1k"
    with pytest.raises(ValueError):
        trim_pins(16)


def test_header_replaces_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 105\n.param vdd=1.32\n")
    text = header(path, temp=27, vdd=1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "105" not in text
    path.write_text("* no temperature here\n.param vdd=1.32\n")
    with pytest.raises(SimulationError):
        header(path, temp=27)


def test_header_must_load_the_ihp_kit():
    from measure.ngspice import check_kit
    good = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    check_kit(good)
    with pytest.raises(SimulationError):
        check_kit(".lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SimulationError):
        check_kit("* a header without model libraries\n")


@pytest.mark.parametrize("text, number", [("10u", 10e-6), ("1m", 1e-3), ("2.5meg", 2.5e6), ("1e-3", 1e-3), ("-4n", -4e-9),
                                          ("100", 100.0), ("1M", 1e-3)])
def test_spice_number(text, number):
    assert spice_number(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "10x", "1 m", "ten", None])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


class FakeNgspice:
    """Stands in for subprocess.run: gives the logs in turn and keeps each deck that it was given."""

    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, command, cwd, **_):
        import pathlib
        import subprocess
        self.decks.append((pathlib.Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, self.logs.pop(0), "")


def fake_run(monkeypatch, tmp_path, logs):
    from measure import ngspice
    fake = FakeNgspice(logs)
    monkeypatch.setattr(ngspice.subprocess, "run", fake)
    return fake, lambda: ngspice.run(tmp_path, "deck", "title", "* header", "cells.spice", "R1 a 0 1\n.control\nop\n.endc")


def test_run_retries_a_stop_on_convergence(monkeypatch, tmp_path):
    stopped = "Warning: source stepping failed\nNote: Transient op started\n"
    fake, run = fake_run(monkeypatch, tmp_path, [stopped, CLEAN])
    assert run() == CLEAN
    assert ".options noopiter" not in fake.decks[0]
    assert ".options noopiter\n.control" in fake.decks[1]
    assert (tmp_path / "deck.attempt1.log").read_text() == stopped
    assert (tmp_path / "deck.log").read_text() == CLEAN


def test_run_takes_each_retry_once_then_fails(monkeypatch, tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n"
    fake, run = fake_run(monkeypatch, tmp_path, [stopped] * 3)
    with pytest.raises(SimulationError):
        run()
    assert len(fake.decks) == 3 and ".options method=trap" in fake.decks[2]


def test_run_does_not_retry_other_failures(monkeypatch, tmp_path):
    fake, run = fake_run(monkeypatch, tmp_path, ["Error: unknown subckt: bias_filter\n", CLEAN])
    with pytest.raises(SimulationError):
        run()
    assert len(fake.decks) == 1
