"""Wake bench: the whole circuit and the sequencer in d_cosim through a chain of pd pulses."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from benches.settle import shoot, steady_hold  # noqa: E402
from measure import ngspice, settle, wake  # noqa: E402
from measure.raw import drop_repeated_times, read_columns  # noqa: E402

MID_CODE = 0b1000
VOUT = 0.4
RAMP = 10e-6
EDGE = 100e-12
CLOCK = circuit.CLOCK
FIRST_PULSE = 40e-6  # in the settle phase, with the run latch set
WINDOW = 90e-6  # from each fall of pd to the next rise; at ss_cold the bypass opens about 70 us after it
OFFSET = CLOCK / 4  # pd edges of the clocked cases fall between clock edges

# Cases in the order of the run: name, pd width and the clock's state. A stopped clock stops low
# one refresh period before pd rises ("before") or on a rising edge together with pd ("same edge",
# held high), and returns at the fall of pd. In the 100 us pulse the clock runs for 1 us after each
# edge of pd and stops low in between ("inside"). The long pulses run mostly without the clock,
# because clock edges set most of the run's steps and pd already holds the analog blocks static.
INSIDE = 1e-6
CASES = [
    ("1us", 1e-6, "running"),
    ("10us", 10e-6, "running"),
    ("100us", 100e-6, "inside"),
    ("1ms_stopped_before", 1e-3, "before"),
    ("10us_stopped_same_edge", 10e-6, "same edge"),
]

# The clock's edges and the sequencer's events set the step while the clock runs. With the clock
# stopped nothing moves in pd, so the longest step is far above the clock's period. The run takes
# reltol 1e-3, which still resolves the 1% band, as the settle bench's slow ramp does.
MAX_STEP = 250e-9
RELTOL = 1e-3

RECORD = ["v(xdut.pgate_hold)", "v(xdut.pgate)", "i(Vout0)", "i(Vout1)", "i(Vout2)", "i(Vout3)", "v(refresh)",
          "v(bypass)", "v(ready)", "v(pd)", "v(bias_ok)"]


# STIMULUS

def schedule():
    """pd pulses as (rise, fall), clock segments as (first rising edge, pulses) and held-high spans as
    (rise, fall), and the end of the run."""
    pd = []
    segments = []
    held = []
    clock_from = 0.0
    rise = FIRST_PULSE
    for _, width, clock in CASES:
        if clock == "running":
            pd.append((rise + OFFSET, rise + OFFSET + width))
        elif clock == "inside":
            pd.append((rise + OFFSET, rise + OFFSET + width))
            segments.append((clock_from, round((rise + INSIDE - clock_from) / CLOCK)))
            clock_from = rise + width - INSIDE
        elif clock == "before":
            last_fall = rise - circuit.PERIOD
            segments.append((clock_from, round((last_fall - CLOCK / 2 - clock_from) / CLOCK) + 1))
            pd.append((rise, rise + width))
            clock_from = rise + width + CLOCK
        elif clock == "same edge":
            segments.append((clock_from, round((rise - clock_from) / CLOCK)))
            pd.append((rise, rise + width))
            held.append((rise, rise + width + CLOCK / 2))
            clock_from = rise + width + CLOCK
        else:
            raise ValueError(f"unknown clock state {clock}")
        rise = pd[-1][1] + WINDOW
    stop = rise
    segments.append((clock_from, round((stop - clock_from) / CLOCK)))
    return pd, segments, held, stop


def clock_lines(segments, held):
    """Series sources that together make the clock, each silent outside its own span."""
    lines = []
    node = "0"
    sources = [f"pulse(0 {{vdd}} {start:.9g} {EDGE:g} {EDGE:g} {CLOCK / 2 - EDGE:g} {CLOCK:g} {count})"
               for start, count in segments if count > 0]
    sources += [f"pulse(0 {{vdd}} {rise:.9g} {EDGE:g} {EDGE:g} {fall - rise - EDGE:.9g} 1 1)" for rise, fall in held]
    for index, source in enumerate(sources):
        lines.append(f"Vclock{index} clock{index} {node} {source}")
        node = f"clock{index}"
    lines.append(f"Rclock {node} clk 1k")
    return "\n".join(lines)


def pd_line(pulses):
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise:.9g} 0", f"{rise + EDGE:.9g} {{vdd}}", f"{fall:.9g} {{vdd}}", f"{fall + EDGE:.9g} 0"]
    return f"Vpd pd_source 0 pwl({' '.join(points)})\nRpd pd_source pd 1k"


def body(pulses, segments, held, stop, record):
    range_pins = "\n".join(line for line in ngspice.mode_pins().splitlines() if not line.startswith("Rpd "))
    saved = " ".join(RECORD)
    return f"""
.include {ngspice.ROOT}/benches/sequencer_cosim.inc
{circuit.sequencer_model()}
Vsupply vsrc 0 pwl(0 0 {RAMP:g} {{vdd}})
Rsupply vsrc vdd 1
{ngspice.trim_pins(MID_CODE)}
{range_pins}
{pd_line(pulses)}
{clock_lines(segments, held)}
Rrst rst_n vdd 1k
Xseq vdd 0 clk rst_n pd bias_ok clk_lost refresh bypass ready sequencer_cosim
Cready ready 0 5f
{circuit.DUT}
{circuit.outputs(VOUT)}
.options reltol={RELTOL:g}
{circuit.XSPICE_TRTOL}
.control
set num_threads=1
save {saved}
tran 5n {stop:.9g} 0 {MAX_STEP:g}
wrdata {record} {saved}
.endc
"""


# CHECKS

def level_at(time, value, moment):
    return float(np.interp(moment, time, value))


def check_sequence(time, columns, pulses, vdd):
    """bias_ok high before the first pulse and refresh running before the others, the sequencer reset at
    the end of each pulse, and refresh running at the end."""
    refresh, bypass, ready, bias_ok = columns[:, 6], columns[:, 7], columns[:, 8], columns[:, 10]
    wrong = []
    for index, (rise, fall) in enumerate(pulses):
        before = rise - 2 * CLOCK
        if index == 0:
            if level_at(time, bias_ok, before) < vdd / 2:
                wrong.append(f"bias_ok low before the pulse at {rise * 1e6:.3f} us")
        elif level_at(time, ready, before) < vdd / 2 or level_at(time, bypass, before) > vdd / 2:
            wrong.append(f"not in refresh before the pulse at {rise * 1e6:.3f} us")
        end = fall - 2 * EDGE
        if level_at(time, ready, end) > vdd / 2 or level_at(time, bypass, end) < vdd / 2 or level_at(time, refresh, end) < vdd / 2:
            wrong.append(f"the sequencer is not in reset at the end of the pulse at {rise * 1e6:.3f} us")
    tail = time > time[-1] - 10 * circuit.PERIOD
    high = refresh[tail] > vdd / 2
    rises = np.count_nonzero(high[1:] & ~high[:-1])
    if ready[-1] < vdd / 2 or bypass[-1] > vdd / 2 or rises not in (9, 10):
        wrong.append(f"not refreshing at the end: {rises} refresh pulses in the last 10 us")
    if wrong:
        raise settle.SettleError("; ".join(wrong))


def main():
    env = ngspice.corner()
    vdd = env["vdd"]

    # REFRESH STEADY STATE BY SHOOTING
    pgate, hold_final = steady_hold(env, MID_CODE)
    time, columns = shoot(env, MID_CODE, hold_final, pgate, "shoot_final")
    last = time[-1] - circuit.PERIOD
    finals = [settle.period_means(time, columns[:, 2 + index], circuit.PERIOD, last)[1][0] for index in range(4)]
    print(f"hold_final_v = {hold_final:.6f}")
    for final in finals:
        print(f"final_ua = {final * 1e6:.4f}")

    # CHAIN OF PD PULSES
    pulses, segments, held, stop = schedule()
    record = "pd_wake.dat"
    circuit.link_sequencer(env["dir"])
    ngspice.run(env["dir"], "pd_wake", "Baylof, pd pulses", ngspice.header(env["header"]), env["netlist"],
                body(pulses, segments, held, stop, record))
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / record, 2 * len(RECORD)))
    time, columns = data[:, 0], data[:, 1::2].copy()
    columns[:, 2:6] *= -1
    found = wake.pulses(time, columns[:, 9], vdd / 2)
    wake.check_pulses(found, pulses, 1e-9)
    check_sequence(time, columns, pulses, vdd)

    # WAKE TIMES
    worst = 0.0
    for index, ((name, _, _), (rise, fall)) in enumerate(zip(CASES, found)):
        end = found[index + 1][0] if index + 1 < len(found) else time[-1]
        times = [wake.wake_time(time, columns[:, 2 + output], finals[output], fall, end, circuit.PERIOD)
                 for output in range(4)]
        for value in times:
            print(f"pd_wake_us = {value * 1e6:.3f}")
        print(f"wake_{name}_us = {max(times) * 1e6:.3f}")
        worst = max(worst, *times)
        if name.startswith("1ms"):
            for output in range(4):
                tail = settle.period_means(time, columns[:, 2 + output], 9e-6, fall - 10e-6)[1][0]
                print(f"pd_output_tail_na = {tail * 1e9:.3f}")
    print(f"pd_wake_worst_us = {worst * 1e6:.3f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, wake.WakeError, ValueError, OSError) as error:
        print(f"pd wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
