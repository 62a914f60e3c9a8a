"""Clock-stop bench: the whole circuit in refresh with the clock stopped for 1 ms high, then 1 ms low."""

import math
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
FIRST_STOP = 96e-6  # bias_ok, the synchroniser and the 512 settle clocks end by 87 us at ss_cold
STOP = 1e-3
AFTER = 200e-6
REENTRY = 21e-6     # end of the first stop's window to the low stop: 3 us at the fixed point, 16 us of refresh
# The clock edges are breakpoints and the step shrinks at each of them. While the clock is
# stopped, a 1 us longest step lets ngspice cross the 1 ms in a few thousand steps.
LONGEST = 1e-6
GUARD = 8e-6        # breakpoints from the stop over the watch's trip
FIX_WINDOW = 3e-6   # the hold node held at the fixed point after ready rises, three refresh pulses
GUARD_STEP = 20e-9
# Each clock edge costs about 30 steps, so the 296 us of running clock set the run time. In a
# 30 us trial at tt, reltol 3e-3 took 2.6 times less CPU than the header's 1e-4 and moved an
# output's mean by 0.03%.
RELTOL = 3e-3
RECORD = "clock_stop.dat"
VECTORS = ["v(clk)", "v(clk_lost)", "v(refresh)", "v(ready)", "v(xdut.pgate_hold)",
           "i(Vout0)", "i(Vout1)", "i(Vout2)", "i(Vout3)"]


def clock_pulses(name, delay, count, bottom):
    return (f"V{name} {name}_top {bottom} pulse(0 {{vdd}} {delay:.9g} 100p 100p "
            f"{circuit.CLOCK / 2 - 100e-12:g} {circuit.CLOCK:g} {count})")


def schedule():
    """Clock source lines for a run that stops the clock high for STOP and, after AFTER and a new
    start at the fixed point, low for STOP.

    Returns (lines, [(level, last edge, return edge)], start of the second fixed-point window,
    end of the run)."""
    clock = circuit.CLOCK
    first = int(round(FIRST_STOP / clock))
    between = int(round((AFTER + REENTRY) / clock))
    after = int(round(AFTER / clock)) + 8

    # a held level takes over at the rise where the next pulse would start, and the second train
    # begins half a clock after the fall that returns the clock
    stopped_high = first * clock
    returned_high = stopped_high + STOP
    # the second train's last fall starts the low stop
    stopped_low = returned_high + between * clock
    returned_low = stopped_low + STOP
    lines = [
        clock_pulses("first", 0.0, first, "0"),
        f"Vheld held_top first_top pwl(0 0 {stopped_high:.9g} 0 {stopped_high + 100e-12:.9g} {{vdd}} "
        f"{returned_high:.9g} {{vdd}} {returned_high + 100e-12:.9g} 0)",
        clock_pulses("second", returned_high + clock / 2, between, "held_top"),
        clock_pulses("third", returned_low, after, "second_top"),
        "Rclock third_top clk 1k",
    ]

    # The watch's keeper flips its timer within a few ns. Taken inside a 1 us step, that flip
    # stopped the run with a time step too small in block runs at tt and ss_cold, so a source of
    # no effect puts a breakpoint every 20 ns where the watch trips.
    steps = range(int(GUARD / GUARD_STEP) + 1)
    guard = " ".join(f"{stopped + index * GUARD_STEP:.9g} 0" for stopped in (stopped_high, stopped_low) for index in steps)
    lines.append(f"Vguard guard 0 pwl(0 0 {guard})\nRguard guard 0 1k")
    stops = [("high", stopped_high, returned_high), ("low", stopped_low, returned_low)]
    reentry = returned_high + AFTER + 2 * circuit.PERIOD
    return "\n".join(lines), stops, reentry, returned_low + AFTER + 2 * circuit.PERIOD


def fixed_point_start(hold, vdd, reentry):
    """Bench switches that hold the hold node at the refresh fixed point for FIX_WINDOW after ready
    rises, and again from reentry on, so that each stop begins from that point and not with the
    residue of the bypass or of the stop before."""
    return f"""
Vfix fix 0 {hold:.6f}
Sfix_ready fix fix_mid ready 0 fix_switch
Sfix_window fix_mid xdut.pgate_hold vdd window fix_switch
Rwindow ready window 1Meg
Cwindow window 0 {FIX_WINDOW / math.log(2) / 1e6:.4g}
Vreentry reentry 0 pwl(0 0 {reentry:.9g} 0 {reentry + 100e-12:.9g} {{vdd}} {reentry + FIX_WINDOW:.9g} {{vdd}} {reentry + FIX_WINDOW + 100e-12:.9g} 0)
Sfix_reentry fix xdut.pgate_hold reentry 0 fix_switch
.model fix_switch sw vt={vdd / 2:.4g} vh=0.05 ron=10 roff=1e14
"""


def body(clock_lines, stop, hold, vdd, reentry):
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
{fixed_point_start(hold, vdd, reentry)}
.options reltol={RELTOL:g}
{circuit.XSPICE_TRTOL}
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

    # REFRESH FIXED POINT
    # By shooting, as the settle bench finds it. The run starts refresh there, because the bypass
    # leaves a residue that decays with 137 us and would otherwise pass for the stop's effect.
    pgate, hold = settle_bench.steady_hold(env, CODE)
    time, columns = settle_bench.shoot(env, CODE, hold, pgate, "shoot_final")
    last = (settle_bench.SHOOT_PERIODS - 1) * circuit.PERIOD
    finals = [settle.period_means(time, columns[:, 2 + index], circuit.PERIOD, last)[1][0] for index in range(4)]
    print(f"hold_final_v = {hold:.6f}")
    print(f"hold_offset_mv = {(hold - pgate) * 1e3:.4f}")

    # WHOLE CIRCUIT WITH THE CLOCK STOPPED HIGH, THEN LOW
    clock_lines, stops, reentry, end = schedule()
    circuit.link_sequencer(env["dir"])
    ngspice.run(env["dir"], "clock_stop", "Baylof, clock stopped high then low in refresh", ngspice.header(env["header"]),
                env["netlist"], body(clock_lines, end, hold, vdd, reentry))
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / RECORD, 2 * len(VECTORS)))
    time = data[:, 0]
    clock, lost, refresh, ready = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    hold_wave, currents = data[:, 9], -data[:, 11:18:2]

    half = vdd / 2
    for level, stopped, returned in stops:
        # refresh must run before the stop and stay closed from the detection to the return
        if np.interp(stopped - circuit.PERIOD, time, ready) < half:
            raise clock_stop.ClockStopError(f"the sequencer is not in refresh when the clock stops {level}")
        detect = clock_stop.detect_time(time, clock, lost, half, stopped - circuit.CLOCK, returned)
        held = (time > stopped + detect + 10e-9) & (time < returned)
        if np.any(refresh[held] < half):
            raise clock_stop.ClockStopError(f"refresh opened while the clock was stopped {level}")
        release = clock_stop.release_time(time, clock, lost, half, returned, 4 * circuit.CLOCK)
        print(f"detect_{level}_us = {detect * 1e6:.4f}")
        print(f"release_{level}_ns = {release * 1e9:.2f}")

        # deviation of each output from its value before the stop
        drift = []
        shifts = []
        for index in range(4):
            before = settle.period_means(time, currents[:, index], circuit.PERIOD, stopped - circuit.PERIOD)[1][0]
            shifts.append(clock_stop.largest_deviation(time, currents[:, index], before, circuit.PERIOD, stopped,
                                                       returned + AFTER))
            print(f"clock_stop_pct = {shifts[-1]:.4f}")
            drift.append(100 * abs(before / finals[index] - 1))
        print(f"clock_stop_{level}_pct = {max(shifts):.4f}")
        print(f"before_stop_{level}_pct = {max(drift):.4f}")
        print(f"hold_at_return_{level}_mv = {(np.interp(returned, time, hold_wave) - hold) * 1e3:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, clock_stop.ClockStopError, ValueError, OSError) as error:
        print(f"clock_stop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
