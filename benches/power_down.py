"""Power-down bench: supply and output currents with pd high, sequencer as the kit's standard cells."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import ngspice  # noqa: E402

MID_CODE = 0b1000
VOUT = 1.0  # where the row sets no output voltage
STOPPED_RUN = 20e-6
STOPPED_FROM = 10e-6
CLOCKED_RUN = 3e-6
CLOCKED_FROM = 1e-6

TOP = ngspice.ROOT / "circuits" / "baylof.spice"
CELLS_SPICE = ngspice.ROOT / "build" / "rtl" / "refresh_sequencer_cells.spice"


class PowerDownError(ValueError):
    pass


# SPLIT SUPPLY

def split_supply(top_text):
    """The top level as subcircuit baylof_split, each block on a supply port of its own.

    Returns (text, {instance: supply port}). The top may hold devices that do not touch vdd (wire
    loads), and every block that does takes vdd_INSTANCE in place of vdd."""
    match = re.search(r"(?mis)^\.subckt\s+baylof\s+([^\n]*)\n(.*?)^\.ends", top_text)
    if not match:
        raise PowerDownError("no subcircuit baylof in the top level")
    ports = match.group(1).split()
    if ports.count("vdd") != 1:
        raise PowerDownError("the top level has no single vdd port")
    supplies = {}
    lines = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            lines.append(line)
            continue
        if fields[0][0] in "xX" and "vdd" in fields[1:-1]:
            instance = fields[0][1:].lower()
            supply = f"vdd_{instance}"
            if supply in supplies.values():
                raise PowerDownError(f"two instances named {instance}")
            supplies[instance] = supply
            fields = [fields[0]] + [supply if net == "vdd" else net for net in fields[1:-1]] + [fields[-1]]
            lines.append(" ".join(fields))
        elif "vdd" in fields[1:]:
            raise PowerDownError(f"a device of the top level itself is on vdd: {line}")
        else:
            lines.append(line)
    if not supplies:
        raise PowerDownError("no block of the top level is on vdd")
    index = ports.index("vdd")
    split_ports = ports[:index] + list(supplies.values()) + ports[index + 1:]
    text = ".subckt baylof_split " + " ".join(split_ports) + "\n" + "\n".join(lines) + "\n.ends baylof_split\n"
    return text, supplies


# OUTPUTS

def output_voltage(setting, vdd):
    """The outputs' voltage from SIGNOFF_VOUT, the string written in the row, or VOUT if unset."""
    if setting is None:
        return VOUT
    try:
        vout = float(setting)
    except ValueError:
        raise PowerDownError(f"SIGNOFF_VOUT is not a voltage: {setting!r}") from None
    if not 0 <= vout <= vdd:
        raise PowerDownError(f"SIGNOFF_VOUT {setting!r} lies outside 0 V to the supply")
    return vout


def output_currents(values):
    """(magnitude, sunk) of each output's current in amperes, from the ammeters' mean currents.

    In pd an output held low can source current from vdd through its cascode, so the sunk
    current may be negative, and the limit applies to its magnitude."""
    currents = []
    for index in range(4):
        sunk = -values[f"o{index}"]
        currents.append((abs(sunk), sunk))
    return currents


# DECK

def deck(split_file, split_text, supplies, clocked, stop, average_from, vout):
    """Whole circuit with pd high, each block and the sequencer on an ammeter of its own.

    The clock, stopped low or running at 8 MHz, reaches the sequencer through the kit's input buffer,
    which counts with the sequencer. Prints the mean current of the supply and of each
    ammeter, the output currents, and the levels that show the power-down state."""
    ammeters = "\n".join(f"V{supply} vdd {supply} 0" for supply in supplies.values())
    top_ports = re.search(r"(?m)^\.subckt\s+baylof_split\s+(.*)$", split_text).group(1).split()
    nets = {"vss": "0"}
    instance = "Xdut " + " ".join(nets.get(port, port) for port in top_ports) + " baylof_split"
    if clocked:
        clock = f"Vclock csrc 0 pulse(0 {{vdd}} 0 100p 100p {circuit.CLOCK / 2 - 100e-12:g} {circuit.CLOCK:g})"
    else:
        clock = "Vclock csrc 0 0"
    ports = {**circuit.SEQUENCER_PORTS, "vdd": "vdd_sequencer"}
    # the pins' own 1 kOhm take the gate leakage of the inputs that they hold at vdd
    pins = re.sub(r"(?m) vdd ", " vdd_pins ", ngspice.trim_pins(MID_CODE) + "\n" + ngspice.mode_pins(pd=True) + "\n")
    names = ["supply", "sequencer", "pins"] + list(supplies) + [f"o{index}" for index in range(4)]
    measures = [f"meas tran supply avg i(Vsupply) from={average_from:g} to={stop:g}",
                f"meas tran sequencer avg i(Vvdd_sequencer) from={average_from:g} to={stop:g}",
                f"meas tran pins avg i(Vvdd_pins) from={average_from:g} to={stop:g}"]
    measures += [f"meas tran {name} avg i(V{supply}) from={average_from:g} to={stop:g}" for name, supply in supplies.items()]
    measures += [f"meas tran o{index} avg i(Vout{index}) from={average_from:g} to={stop:g}" for index in range(4)]
    levels = ["pgate", "pgate_hold", "ngate", "vbn", "vcn"]
    measures += [f"meas tran {node} avg v(xdut.{node}) from={average_from:g} to={stop:g}" for node in levels]
    state = ["bias_ok", "refresh", "bypass", "ready"]
    measures += [f"meas tran {node}_max max v({node}) from={average_from:g} to={stop:g}" for node in state]
    measures += [f"meas tran {node}_min min v({node}) from={average_from:g} to={stop:g}" for node in state]
    printed = names + levels + [f"{node}_max" for node in state] + [f"{node}_min" for node in state]
    return f"""
.include {split_file}
.include {CELLS_SPICE}
Vsupply vdd 0 {{vdd}}
Vvdd_sequencer vdd vdd_sequencer 0
{ammeters}
{clock}
Rclock csrc clk_pad 1k
Xbuf_clock clk clk_pad vdd_sequencer 0 sg13g2_buf_1
Vvdd_pins vdd vdd_pins 0
Rrst rst_n vdd_pins 1k
{pins}
Xseq {" ".join(ports.values())} refresh_sequencer_cells
Xbuf_refresh refresh refresh_q vdd_sequencer 0 sg13g2_buf_2
Xbuf_bypass bypass bypass_q vdd_sequencer 0 sg13g2_buf_2
Cready ready 0 5f
{instance}
{circuit.outputs(vout)}
.control
set num_threads=1
save i(Vsupply) i(Vvdd_sequencer) i(Vvdd_pins) {" ".join(f"i(V{supply})" for supply in supplies.values())} {" ".join(f"i(Vout{index})" for index in range(4))} {" ".join(f"v(xdut.{node})" for node in levels)} {" ".join(f"v({node})" for node in state)}
tran {5e-9 if clocked else 100e-9:g} {stop:g} 0 {20e-9 if clocked else 1e-6:g}
{chr(10).join(measures)}
print {" ".join(printed)}
.endc
"""


def run(env, split_text, supplies, clocked, vout):
    folder = pathlib.Path(env["dir"])
    split_file = folder / "baylof_split.spice"
    split_file.write_text(split_text)
    if not CELLS_SPICE.is_file():
        raise PowerDownError(f"{CELLS_SPICE} is not built (make cells)")
    name = "clocked" if clocked else "stopped"
    stop, average_from = (CLOCKED_RUN, CLOCKED_FROM) if clocked else (STOPPED_RUN, STOPPED_FROM)
    body = deck(split_file, split_text, supplies, clocked, stop, average_from, vout)
    log = ngspice.run(folder, f"power_down_{name}", f"Baylof in power-down, clock {name}",
                      ngspice.header(env["header"]), env["netlist"], body)
    names = ["supply", "sequencer", "pins", *supplies, "o0", "o1", "o2", "o3", "pgate", "pgate_hold", "ngate", "vbn", "vcn"]
    names += [f"{node}_{side}" for side in ("max", "min") for node in ("bias_ok", "refresh", "bypass", "ready")]
    return {key: ngspice.value(log, key) for key in names}


def check_state(values, vdd):
    """pd must hold the reference off and the sequencer in reset over the whole window."""
    low, high = 0.1 * vdd, 0.9 * vdd
    wrong = []
    for node in ("pgate", "pgate_hold"):
        if values[node] < vdd - 0.05:
            wrong.append(f"{node} {values[node]:.3f} V")
    for node in ("ngate", "vbn", "vcn"):
        if values[node] > 0.1:
            wrong.append(f"{node} {values[node]:.3f} V")
    for node in ("refresh", "bypass"):
        if values[f"{node}_min"] < high:
            wrong.append(f"{node} falls to {values[node + '_min']:.3f} V")
    for node in ("bias_ok", "ready"):
        if values[f"{node}_max"] > low:
            wrong.append(f"{node} rises to {values[node + '_max']:.3f} V")
    if wrong:
        raise PowerDownError("not powered down: " + ", ".join(wrong))


def check_parts(values, supplies):
    """The ammeters must account for the whole supply current, so that no branch is missed."""
    parts = values["sequencer"] + values["pins"] + sum(values[name] for name in supplies)
    if abs(parts + values["supply"]) > 0.01 * abs(values["supply"]) + 1e-12:
        raise PowerDownError(f"the parts add up to {parts:.4g} A against {-values['supply']:.4g} A")


def main():
    env = ngspice.corner()
    vdd = env["vdd"]
    vout = output_voltage(os.environ.get("SIGNOFF_VOUT"), vdd)
    split_text, supplies = split_supply(TOP.read_text())

    # CLOCK STOPPED
    stopped = run(env, split_text, supplies, clocked=False, vout=vout)
    check_state(stopped, vdd)
    check_parts(stopped, supplies)
    print(f"pd_supply_na = {-stopped['supply'] * 1e9:.4f}")
    print(f"pd_sequencer_na = {stopped['sequencer'] * 1e9:.4f}")
    print(f"pd_pins_na = {stopped['pins'] * 1e9:.4f}")
    for name in supplies:
        print(f"pd_{name}_na = {stopped[name] * 1e9:.4f}")
    print(f"vout_v = {vout:g}")
    for magnitude, sunk in output_currents(stopped):
        print(f"pd_output_na = {magnitude * 1e9:.4f}")
        print(f"pd_output_sunk_na = {sunk * 1e9:.4f}")

    # CLOCK RUNNING
    clocked = run(env, split_text, supplies, clocked=True, vout=vout)
    check_state(clocked, vdd)
    check_parts(clocked, supplies)
    print(f"pd_supply_clocked_ua = {-clocked['supply'] * 1e6:.4f}")
    print(f"pd_sequencer_clocked_ua = {clocked['sequencer'] * 1e6:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, PowerDownError, ValueError, KeyError, OSError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        sys.exit(1)
