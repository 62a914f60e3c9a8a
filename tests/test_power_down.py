import pytest

from benches.power_down import PowerDownError, split_supply

TOP = """.subckt baylof vdd vss pd clk iout0
* BLOCKS
Xref vdd vss pgate ngate pd beta_multiplier
Xmirrors vss vbn iout0 output_mirrors
Xwatch vdd vss clk pgate clk_lost clock_watch
Cw_pgate pgate vss 15f
.ends baylof
"""


def test_each_block_on_vdd_gets_its_own_supply_port():
    text, supplies = split_supply(TOP)
    assert supplies == {"ref": "vdd_ref", "watch": "vdd_watch"}
    lines = text.splitlines()
    assert lines[0] == ".subckt baylof_split vdd_ref vdd_watch vss pd clk iout0"
    assert "Xref vdd_ref vss pgate ngate pd beta_multiplier" in lines
    assert "Xmirrors vss vbn iout0 output_mirrors" in lines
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
    assert sorted(supplies) == sorted(on_vdd) and len(on_vdd) >= 5
