import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import supply  # noqa: E402
from benches.supply import StateError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "supply_state"
KIT_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
KIT_PINS = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
HEADER = f'.temp 27\n.param vdd=1.2\n.include "{KIT_SPICE}"\n'


def case_flops(pins=KIT_PINS):
    spice = supply.spice_flops((CASES / "cells.spice").read_text(), pins)
    verilog = supply.verilog_flops((CASES / "cells.v").read_text())
    return spice, verilog


# KIT AND NETLISTS

def test_kit_flop_pins():
    assert supply.kit_flop_pins(KIT_SPICE.read_text()) == KIT_PINS


def test_kit_flop_with_its_slave_node_renamed_is_refused():
    text = KIT_SPICE.read_text()
    start = text.index(".subckt sg13g2_dfrbp_1 ")
    cell = text[start:text.index(".ends", start)]
    with pytest.raises(StateError):
        supply.kit_flop_pins(cell.replace("net5", "slave") + ".ends\n")


def test_kit_library_is_taken_from_the_header():
    assert supply.kit_stdcell_spice(HEADER) == KIT_SPICE
    with pytest.raises(StateError):
        supply.kit_stdcell_spice(".temp 27\n")


def test_flops_are_matched_by_q_and_q_n():
    spice, verilog = case_flops()
    assert spice == {"x1": ("_46_", "_3_"), "x2": ("_49_", "bypass")}
    assert sorted(verilog) == ["_108_", "_99_"]
    assert supply.flop_map(spice, verilog) == {"x1": "_99_", "x2": "_108_"}


def test_flops_read_in_another_pin_order_do_not_match():
    spice, verilog = case_flops(["Q_N", "Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
    with pytest.raises(StateError):
        supply.flop_map(spice, verilog)


def test_a_flop_missing_from_one_netlist_is_refused():
    spice, verilog = case_flops()
    del verilog["_108_"]
    with pytest.raises(StateError):
        supply.flop_map(spice, verilog)


def test_empty_netlists_are_refused():
    with pytest.raises(StateError):
        supply.spice_flops(".subckt refresh_sequencer_cells\n.ends\n", KIT_PINS)
    with pytest.raises(StateError):
        supply.verilog_flops("module refresh_sequencer();\nendmodule\n")


# GATE-LEVEL STATES

def test_states_and_nodes_of_a_known_log():
    spice, verilog = case_flops()
    states = supply.read_states((CASES / "icarus.log").read_text(), verilog)
    assert states == {"_108_": (1, 1), "_99_": (0, 1)}
    nodes = supply.flop_nodes(spice, supply.flop_map(spice, verilog), states, 1.2)
    assert nodes == {
        "_49_": 1.2, "bypass": 0.0, "x2.net5": 1.2, "x2.net1": 0.0, "x2.net2": 0.0, "x2.net4": 1.2, "x2.net6": 0.0,
        "_46_": 0.0, "_3_": 1.2, "x1.net5": 0.0, "x1.net1": 1.2, "x1.net2": 1.2, "x1.net4": 1.2, "x1.net6": 0.0,
    }


def test_unknown_state_is_refused():
    _, verilog = case_flops()
    with pytest.raises(StateError):
        supply.read_states((CASES / "icarus_unknown.log").read_text(), verilog)


@pytest.mark.parametrize("change", [
    ("flop _99_ 0 1 1\n", ""),                      # a flop left out
    ("flop _99_ 0 1 1\n", "flop _99_ 0 1 1\n" * 2),  # a flop twice
    ("flop _99_ 0 1 1", "flop _99_ 0 0 1"),          # Q equal to Q_N
    ("outputs 0 1 0 0", "outputs 1 1 0 0"),          # clock high
    ("outputs 0 1 0 0", "outputs 0 0 1 1"),          # still settling
    ("outputs 0 1 0 0\n", ""),                       # run cut short
])
def test_garbled_log_is_refused(change):
    _, verilog = case_flops()
    text = (CASES / "icarus.log").read_text()
    assert change[0] in text
    with pytest.raises(StateError):
        supply.read_states(text.replace(change[0], change[1]), verilog)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(supply, "CELLS_VERILOG", tmp_path / "missing.v")
    with pytest.raises(FileNotFoundError):
        supply.gate_level_states(tmp_path, KIT_SPICE)


# BUILT NETLISTS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")
def test_built_sequencer_reaches_refresh(tmp_path):
    nodes = supply.sequencer_nodes(tmp_path, HEADER, 1.2)
    flops = supply.spice_flops(supply.CELLS_SPICE.read_text(), KIT_PINS)
    assert len(nodes) == 7 * len(flops) == 7 * 16
    assert nodes["ready"] == 1.2 and nodes["bypass"] == 0.0
    # The 529 edges after reset are four for the synchronisers, 512 to settle and 13 in refresh, which
    # leave a phase of 5. Only count[8:3] and phase bit 1 are low.
    low = [instance for instance in flops if nodes[f"{instance}.net5"] == 0.0]
    assert len(low) == 7
    # refresh comes from an OR of the refresh flop and clk_lost, so the flop's output is read
    gate = [line.split() for line in supply.CELLS_SPICE.read_text().splitlines() if line.startswith("X")
            and line.split()[1] == "refresh"]
    assert len(gate) == 1 and gate[0][-1] == "sg13g2_or2_1"
    refresh_q = [net for net in gate[0][2:4] if net != "clk_lost"]
    assert len(refresh_q) == 1 and nodes[refresh_q[0]] == 0.0
