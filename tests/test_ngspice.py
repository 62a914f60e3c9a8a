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
