import pytest

from benches.power_down import PowerDownError, output_currents, output_voltage, split_supply

TOP = """.subckt baylof vdd vss pd clk iout0
* BLOCKS
Xref vdd vss pgate ngate pd beta_multiplier
Xmirrors vdd vss vbn vcn pd iout0 output_mirrors
Xwatch vdd vss clk pgate clk_lost clock_watch
Cw_pgate pgate vss 15f
.ends baylof
"""


def test_each_block_on_vdd_gets_its_own_supply_port():
    text, supplies = split_supply(TOP)
    assert supplies == {"ref": "vdd_ref", "mirrors": "vdd_mirrors", "watch": "vdd_watch"}
    lines = text.splitlines()
    assert lines[0] == ".subckt baylof_split vdd_ref vdd_mirrors vdd_watch vss pd clk iout0"
    assert "Xref vdd_ref vss pgate ngate pd beta_multiplier" in lines
    assert "Xmirrors vdd_mirrors vss vbn vcn pd iout0 output_mirrors" in lines
    assert "Xwatch vdd_watch vss clk pgate clk_lost clock_watch" in lines
    assert "Cw_pgate pgate vss 15f" in lines
    assert " vdd " not in text


def test_a_device_of_the_top_on_vdd_fails():
    with pytest.raises(PowerDownError):
        split_supply(TOP.replace("Cw_pgate pgate vss 15f", "Cw_pgate pgate vdd 15f"))


def test_a_missing_top_fails():
    with pytest.raises(PowerDownError):
        split_supply(TOP.replace(".subckt baylof ", ".subckt other "))
    with pytest.raises(PowerDownError):
        split_supply("")


def test_the_project_top_splits_into_every_block_on_vdd():
    from benches.power_down import TOP as PROJECT_TOP
    text = PROJECT_TOP.read_text()
    _, supplies = split_supply(text)
    on_vdd = [line.split()[0][1:].lower() for line in text.splitlines()
              if line.startswith("X") and "vdd" in line.split()[1:-1]]
    assert sorted(supplies) == sorted(on_vdd) and len(on_vdd) >= 6
    assert "mirrors" in supplies


# OUTPUT VOLTAGE AND CURRENTS

def test_output_voltage_as_written_in_the_row():
    assert output_voltage("0.4", 1.2) == 0.4
    assert output_voltage("1.0", 1.08) == 1.0
    assert output_voltage(None, 1.2) == 1.0


@pytest.mark.parametrize("setting", ["", "1.0V", "one", "nan", "-0.1", "1.3"])
def test_a_garbled_or_outside_output_voltage_fails(setting):
    with pytest.raises(PowerDownError):
        output_voltage(setting, 1.2)


def test_sunk_and_sourced_currents_give_their_magnitude():
    # ammeter means: a sunk current enters the output, so its source's current is negative
    values = {"o0": -3e-9, "o1": 5e-9, "o2": 0.0, "o3": -12e-9}
    currents = output_currents(values)
    assert [magnitude for magnitude, _ in currents] == pytest.approx([3e-9, 5e-9, 0.0, 12e-9])
    assert [sunk for _, sunk in currents] == pytest.approx([3e-9, -5e-9, 0.0, 12e-9])


def test_a_missing_output_current_fails():
    with pytest.raises(KeyError):
        output_currents({"o0": 1e-9, "o1": 1e-9, "o2": 1e-9})
