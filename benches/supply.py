"""Supply bench: mean supply current in refresh, with the sequencer as the kit's standard cells at transistor level."""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from benches.settle import steady_hold  # noqa: E402
from measure import ngspice, settle  # noqa: E402

MID_CODE = 0b1000
VOUT = 0.4
AVERAGED_PERIODS = 8
LEAD_IN = 1e-6

CELLS_SPICE = ngspice.ROOT / "build" / "rtl" / "refresh_sequencer_cells.spice"
CELLS_VERILOG = ngspice.ROOT / "build" / "rtl" / "refresh_sequencer_cells.v"
FLOP = "sg13g2_dfrbp_1"

# The synchronisers take four clocks and the settle phase 512, so the run ends in refresh.
LOGIC_CLOCKS = 528
# The state is read 100 ns after a rising edge, in the low half of the clock, so the
# transistor-level run starts with the clock low and its first rising edge 25 ns in.
CAPTURE_AFTER_EDGE = 100e-9

# Nodes of the kit's dfrbp_1. The slave keeps Q on net5 (net1 and net2 are its complement),
# and the master, transparent while CLK is low, keeps D on net4 and its complement on net6.
# Each pair is (driven node, gate node) of an inverter that must be in the cell.
FLOP_INVERTERS = [("Q", "net1"), ("net1", "net5"), ("Q_N", "net5"), ("net2", "net5"), ("net4", "net6")]


class StateError(ValueError):
    pass


# NETLISTS

def kit_stdcell_spice(header_text):
    """Path of the kit's standard-cell SPICE library that the corner's header includes."""
    found = re.findall(r'(?mi)^\.include\s+"?(\S*sg13g2_stdcell\.spice)"?\s*$', header_text)
    if len(found) != 1:
        raise StateError(f"the header includes the standard cells {len(found)} times")
    return pathlib.Path(found[0])


def kit_flop_pins(kit_text):
    """Pin order of the kit's flop, after a check that its state nodes are where this bench sets them."""
    match = re.search(rf"(?mis)^\.subckt\s+{FLOP}\s+([^\n]*)\n(.*?)^\.ends", kit_text)
    if not match:
        raise StateError(f"no {FLOP} in the kit's netlist")
    pins = match.group(1).split()
    devices = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    # a MOS line reads: name drain gate source bulk model
    pulled = {(device[1], device[2], device[5][-4:]) for device in devices if len(device) > 5}
    for driven, gate in FLOP_INVERTERS:
        if not {(driven, gate, "nmos"), (driven, gate, "pmos")} <= pulled:
            raise StateError(f"{FLOP} has no inverter from {gate} to {driven}")
    if not {"Q", "Q_N", "CLK", "D"} <= set(pins):
        raise StateError(f"{FLOP} pins: {pins}")
    return pins


def spice_flops(cells_text, pins):
    """{instance: (Q net, Q_N net)} of the flops in the cell netlist, whose pins follow the kit's order."""
    flops = {}
    for line in cells_text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[-1] != FLOP:
            continue
        if len(fields) != len(pins) + 2:
            raise StateError(f"flop line with {len(fields) - 2} nets: {line}")
        nets = dict(zip(pins, fields[1:-1]))
        flops[fields[0].lower()] = (nets["Q"], nets["Q_N"])
    if not flops:
        raise StateError("no flops in the cell netlist")
    return flops


def verilog_flops(netlist_text):
    """{instance: {pin: net}} of the flops in the mapped Verilog netlist."""
    flops = {}
    for match in re.finditer(rf"(?m)^\s*{FLOP}\s+(\S+)\s*\((.*?)\);", netlist_text, re.S):
        name, body = match.groups()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise StateError(f"flop instance name {name!r}")
        pins = dict(re.findall(r"\.(\w+)\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)", body))
        if not {"Q", "Q_N", "D", "CLK"} <= set(pins):
            raise StateError(f"flop {name} has pins {sorted(pins)}")
        flops[name] = pins
    if not flops:
        raise StateError("no flops in the Verilog netlist")
    return flops


def flop_map(spice, verilog):
    """{SPICE instance: Verilog instance}, matched by their Q and Q_N nets."""
    by_outputs = {(pins["Q"], pins["Q_N"]): name for name, pins in verilog.items()}
    if len(by_outputs) != len(verilog) or len(set(spice.values())) != len(spice):
        raise StateError("two flops share their Q and Q_N nets")
    unmatched = sorted(set(spice.values()) ^ set(by_outputs))
    if unmatched:
        raise StateError(f"flops in one netlist only, by Q and Q_N: {unmatched}")
    return {instance: by_outputs[outputs] for instance, outputs in spice.items()}


# GATE-LEVEL RUN

def testbench(flops, clocks, half_period_ns, capture_ns):
    """Icarus testbench that runs the mapped netlist into refresh and prints every flop's Q, Q_N and D."""
    reads = "\n".join(f'        $display("flop {name} %b %b %b", dut.{name}.Q, dut.{name}.Q_N, dut.{name}.D);'
                      for name in sorted(flops))
    return f"""`timescale 1ns/10ps
module supply_state_tb;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg bias_ok = 1'b0;
    wire refresh, bypass, ready;

    refresh_sequencer dut (.clk(clk), .rst_n(rst_n), .pd(1'b0), .bias_ok(bias_ok), .clk_lost(1'b0),
                           .refresh(refresh), .bypass(bypass), .ready(ready));

    always #{half_period_ns:g} clk = ~clk;

    initial begin
        #100 rst_n = 1'b1;
        #100 bias_ok = 1'b1;
        repeat ({clocks}) @(posedge clk);
        #{capture_ns:g};
{reads}
        $display("outputs %b %b %b %b", clk, ready, bypass, refresh);
        $finish;
    end
endmodule
"""


def read_states(log, flops):
    """{Verilog instance: (Q, D)} from the testbench's log, which must show the clock low and the refresh state."""
    states = {}
    outputs = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["flop"]:
            if len(fields) != 5 or not all(bit in ("0", "1") for bit in fields[2:]):
                raise StateError(f"unreadable flop line: {line!r}")
            name, q, q_n, d = fields[1], *(int(bit) for bit in fields[2:])
            if name in states or name not in flops:
                raise StateError(f"unexpected flop line: {line!r}")
            if q == q_n:
                raise StateError(f"flop {name} has Q equal to Q_N")
            states[name] = (q, d)
        elif fields[:1] == ["outputs"]:
            outputs.append(fields[1:])
    missing = sorted(set(flops) - set(states))
    if missing:
        raise StateError(f"no state for flops {missing}")
    if outputs != [["0", "1", "0", "0"]] and outputs != [["0", "1", "0", "1"]]:
        raise StateError(f"not in refresh with the clock low: outputs {outputs}")
    return states


def gate_level_states(folder, kit_spice):
    """{Verilog instance: (Q, D)} from an Icarus run of the mapped netlist with the kit's cell models."""
    verilog = verilog_flops(CELLS_VERILOG.read_text())
    models = kit_spice.parent.parent / "verilog"
    bench = pathlib.Path(folder) / "supply_state_tb.v"
    executable = pathlib.Path(folder) / "supply_state_tb.vvp"
    bench.write_text(testbench(verilog, LOGIC_CLOCKS, circuit.CLOCK / 2 * 1e9, CAPTURE_AFTER_EDGE * 1e9))
    sources = [bench, CELLS_VERILOG, models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"]
    for source in sources:
        if not source.is_file():
            raise StateError(f"missing {source}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "supply_state_tb", "-o", str(executable)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise StateError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, capture_output=True, text=True)
    (pathlib.Path(folder) / "supply_state.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StateError(f"vvp exit {run.returncode}")
    return verilog, read_states(run.stdout, verilog)


def flop_nodes(spice, mapping, states, vdd):
    """{node inside the sequencer: volts} for every flop's slave, master and outputs, the clock low."""
    nodes = {}

    def put(node, bit):
        volts = vdd if bit else 0.0
        if nodes.setdefault(node, volts) != volts:
            raise StateError(f"two values for {node}")

    for instance, (q_net, q_n_net) in spice.items():
        q, d = states[mapping[instance]]
        for node, bit in ((q_net, q), (q_n_net, 1 - q), (f"{instance}.net5", q), (f"{instance}.net1", 1 - q),
                          (f"{instance}.net2", 1 - q), (f"{instance}.net4", d), (f"{instance}.net6", 1 - d)):
            put(node, bit)
    return nodes


def sequencer_nodes(folder, header_text, vdd):
    kit_spice = kit_stdcell_spice(header_text)
    spice = spice_flops(CELLS_SPICE.read_text(), kit_flop_pins(kit_spice.read_text()))
    verilog, states = gate_level_states(folder, kit_spice)
    return flop_nodes(spice, flop_map(spice, verilog), states, vdd)


def main():
    env = ngspice.corner()
    vdd = env["vdd"]

    # RUN STATE
    # The hold node starts at its refresh steady state and the sequencer's flops in their
    # refresh state, so the run skips the supply ramp and the 64 us settle phase.
    pgate, hold = steady_hold(env, MID_CODE)
    print(f"hold_offset_mv = {(hold - pgate) * 1e3:.4f}")
    nodes = sequencer_nodes(env["dir"], ngspice.header(env["header"]), vdd)

    # SUPPLY CURRENT OVER EIGHT REFRESH PERIODS
    stop = LEAD_IN + AVERAGED_PERIODS * circuit.PERIOD
    body = circuit.refresh_with_cells(MID_CODE, VOUT, hold, nodes, circuit.CLOCK - CAPTURE_AFTER_EDGE, stop, LEAD_IN)
    log = ngspice.run(env["dir"], "supply", "Baylof supply current in refresh", ngspice.header(env["header"]),
                      env["netlist"], body)
    values = {name: ngspice.value(log, name) for name in
              ("supply", "delivered", "ready_min", "bypass_max", "duty", "pulse_period", "pulse_span")}
    refreshing = (values["ready_min"] > vdd / 2 and values["bypass_max"] < vdd / 2
                  and abs(values["duty"] / vdd - 0.125) < 0.02
                  and abs(values["pulse_period"] - circuit.PERIOD) < 10e-9
                  and abs(values["pulse_span"] - (AVERAGED_PERIODS - 1) * circuit.PERIOD) < 10e-9)
    if not refreshing:
        raise settle.SettleError(f"the sequencer is not refreshing one clock in eight: {values}")

    # the delivered output currents flow into the output sources, not out of vdd
    print(f"idd_ua = {-values['supply'] * 1e6:.4f}")
    print(f"delivered_ua = {values['delivered'] * 1e6:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, StateError, ValueError, KeyError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
