"""Clock-stop bench: the whole circuit in refresh with the clock stopped for 1 ms high, then low."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from benches import settle as settle_bench  # noqa: E402
from measure import clock_stop, ngspice, settle  # noqa: E402
from measure.raw import drop_repeated_times, read_columns  # noqa: E402

CODE = 8
VOUT = 0.4
RAMP = 10e-6
FIRST_STOP = 64e-6  # bias_ok, the synchroniser and the 256 settle clocks end by 50 us at ss_cold
STOP = 1e-3
AFTER = 200e-6
# The clock edges are breakpoints and the step shrinks at each of them. While the clock is
# stopped, a 1 us longest step lets ngspice cross the 1 ms in a few thousand steps.
LONGEST = 1e-6
RECORD = "clock_stop.dat"
VECTORS = ["v(clk)", "v(clk_lost)", "v(refresh)", "v(ready)", "v(xdut.pgate_hold)",
           "i(Vout0)", "i(Vout1)", "i(Vout2)", "i(Vout3)"]


def clock_pulses(name, delay, count):
    return (f"V{name} {name}_top {name}_bottom pulse(0 {{vdd}} {delay:.9g} 100p 100p "
            f"{circuit.CLOCK / 2 - 100e-12:g} {circuit.CLOCK:g} {count})")


def schedule():
    """Edge times of the clock: it runs, stops high, runs, stops low, runs.

    Returns (clock source lines, [(case, last edge, return edge)], end of the run)."""
    clock = circuit.CLOCK
    first = int(round(FIRST_STOP / clock))
    high_from = first * clock  # a rise where the next pulse would start
    high_to = high_from + STOP  # the fall that returns the clock
    second_at = high_to + clock / 2
    second = int(round(AFTER / clock))
    low_from = second_at + (second - 1) * clock + clock / 2  # the last fall of the second train
    third_at = low_from + STOP
    third = int(round(AFTER / clock))
    end = third_at + third * clock
    # The three trains and the held level add up in series.
    lines = "\n".join([
        clock_pulses("first", 0.0, first).replace("first_bottom", "0"),
        f"Vheld held_top first_top pwl(0 0 {high_from:.9g} 0 {high_from + 100e-12:.9g} {{vdd}} "
        f"{high_to:.9g} {{vdd}} {high_to + 100e-12:.9g} 0)",
        clock_pulses("second", second_at, second).replace("second_bottom", "held_top"),
        clock_pulses("third", third_at, third).replace("third_bottom", "second_top"),
        "Rclock third_top clk 1k",
    ])
    cases = [("high", high_from, high_to), ("low", low_from, third_at)]
    return lines, cases, end


def body(clock_lines, stop):
    saved = " ".join(VECTORS)
    return f"""
.include {ngspice.ROOT}/benches/sequencer_cosim.inc
{circuit.sequencer_model()}
Vsupply vsrc 0 pwl(0 0 {RAMP:g} {{vdd}})
Rsupply vsrc vdd 1
{ngspice.trim_pins(CODE)}
{ngspice.mode_pins()}
{clock_lines}
Rrst rst_n vdd 1k
Xseq vdd 0 clk rst_n pd bias_ok clk_lost refresh bypass ready sequencer_cosim
Cready ready 0 5f
{circuit.DUT}
{circuit.outputs(VOUT)}
.control
set num_threads=1
save {saved}
tran 5n {stop:.9g} 0 {LONGEST:g}
wrdata {RECORD} {saved}
.endc
"""


def main():
    env = ngspice.corner()
    vdd = env["vdd"]

    # VALUE BEFORE THE STOP
    # The outputs' refresh steady state, by shooting. The run below reaches refresh from the
    # bypass, 137 us from that state, so its own last period before the stop is no reference.
    pgate, hold = settle_bench.steady_hold(env, CODE)
    time, columns = settle_bench.shoot(env, CODE, hold, "shoot_final")
    last = (settle_bench.SHOOT_PERIODS - 1) * circuit.PERIOD
    finals = [settle.period_means(time, columns[:, 2 + index], circuit.PERIOD, last)[1][0] for index in range(4)]
    print(f"hold_final_v = {hold:.6f}")
    print(f"hold_offset_mv = {(hold - pgate) * 1e3:.4f}")

    # WHOLE CIRCUIT WITH THE CLOCK STOPPED
    clock_lines, cases, end = schedule()
    circuit.link_sequencer(env["dir"])
    ngspice.run(env["dir"], "clock_stop", "Baylof, clock stopped in refresh", ngspice.header(env["header"]),
                env["netlist"], body(clock_lines, end))
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / RECORD, 2 * len(VECTORS)))
    time = data[:, 0]
    clock, lost, refresh, ready = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    hold_wave, currents = data[:, 9], -data[:, 11:18:2]

    half = vdd / 2
    if np.interp(cases[0][1] - circuit.PERIOD, time, ready) < half:
        raise clock_stop.ClockStopError("the sequencer is not in refresh when the clock stops")
    for case, stopped, returned in cases:
        # refresh must stay high from the detection to the return
        detect = clock_stop.detect_time(time, clock, lost, half, stopped, returned)
        held = (time > stopped + detect + 10e-9) & (time < returned)
        if np.any(refresh[held] < half):
            raise clock_stop.ClockStopError(f"refresh opened while the clock was stopped {case}")
        if np.interp(returned + 10 * circuit.PERIOD, time, lost) > half:
            raise clock_stop.ClockStopError(f"clk_lost still high 10 us after the clock returned ({case})")
        print(f"clock_loss_detect_us = {detect * 1e6:.4f}")
        before = stopped - circuit.PERIOD
        drift = []
        for index in range(4):
            shift = clock_stop.largest_deviation(time, currents[:, index], finals[index], circuit.PERIOD, stopped,
                                                 returned + AFTER)
            print(f"clock_stop_pct = {shift:.4f}")
            drift.append(clock_stop.largest_deviation(time, currents[:, index], finals[index], circuit.PERIOD,
                                                      before, stopped))
        print(f"before_stop_pct = {max(drift):.4f}")
        hold_end = np.interp(returned, time, hold_wave)
        print(f"hold_at_return_mv = {(hold_end - hold) * 1e3:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, clock_stop.ClockStopError, ValueError, OSError) as error:
        print(f"clock_stop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
