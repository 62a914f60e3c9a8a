"""Settle bench: trim at 27 C, refresh steady state by shooting, then the whole circuit from a supply ramp."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import clock_stop, ngspice, settle, trim  # noqa: E402
from measure.raw import drop_repeated_times, read_columns  # noqa: E402

TARGET = 10e-6
VOUT = 0.4
SPUR_VOUTS = (0.4, 1.0)
FAST_RAMP = 10e-6
AFTER_RAMP = 160e-6
COLD_START = 20e-6  # settled_pct is taken one refresh period from here on, after the ramp
SHOOT_PERIODS = 14
SHOOT_STEP = 0.010
SLOW_STEP = 25e-9
# first guesses of the shooting runs, in turn: (filter resistor's ends held at pgate, start-up latched)
SHOOT_GUESSES = [(True, True), (False, True), (True, False), (False, False)]


def static_currents(env, code, temp=None, vdd=None, name="static"):
    text = ngspice.header(env["header"], temp=temp, vdd=vdd)
    log = ngspice.run(env["dir"], name, "Baylof, reset held", text, env["netlist"], circuit.reset_held(code, VOUT))
    return [ngspice.value(log, f"i{index}") for index in range(4)], ngspice.value(log, "pgate")


def search(env):
    def measure(code):
        return static_currents(env, code, temp=27, vdd=1.2, name=f"trim_{code}")[0][0]

    code, current, _ = trim.nearest_code(measure, TARGET)
    return code, current


def shoot(env, code, hold, pgate, name, vout=VOUT):
    record = f"{name}.dat"
    text = ngspice.header(env["header"])
    # The filter resistor's ends float while the switches are open, and the operating point is
    # ill-conditioned. Tried alone on 64 to 80 shooting runs of the crossings, each first guess lost
    # one, and no run was lost to both of the first two, so a run that fails is run with the next.
    for attempt, (hold_ends, latched) in enumerate(SHOOT_GUESSES):
        body = circuit.refresh_running(code, vout, hold, pgate, SHOOT_PERIODS * circuit.PERIOD, record,
                                       hold_ends=hold_ends, latched=latched)
        try:
            ngspice.run(env["dir"], name if attempt == 0 else f"{name}_guess{attempt}", "Baylof, refresh running",
                        text, env["netlist"], body)
            break
        except ngspice.SimulationError as error:
            if attempt == len(SHOOT_GUESSES) - 1:
                raise
            print(f"{name}: {error}; run again with first guess {attempt + 1}", file=sys.stderr)
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / record, 16))
    columns = data[:, 1::2].copy()
    # the output sources see the sunk currents as negative
    columns[:, 2:6] *= -1
    return data[:, 0], columns


def drift_per_refresh(time, hold):
    # hold voltage just before each refresh pulse, over the last six periods
    samples = np.interp(np.arange(SHOOT_PERIODS - 6, SHOOT_PERIODS) * circuit.PERIOD - 2 * circuit.CLOCK, time, hold)
    return float(np.mean(np.diff(samples)))


def steady_hold(env, code):
    """Hold voltage of the refresh steady state, from two shooting runs that bracket it.

    Returns (pgate with the switch held closed, hold voltage)."""
    _, pgate = static_currents(env, code, name="closed")
    starts = [pgate - SHOOT_STEP, pgate + SHOOT_STEP]
    drifts = []
    for index, start in enumerate(starts):
        time, columns = shoot(env, code, start, pgate, f"shoot_{index}")
        drifts.append(drift_per_refresh(time, columns[:, 0]))
    return pgate, settle.fixed_point(starts[0], drifts[0], starts[1], drifts[1])


def refresh_spurs(env, code, hold, pgate):
    """Spur of each output in the last refresh period of a run from the fixed point, at each output voltage.

    Prints spur_pct for every output at every voltage, and the ripple of the hold node, vbn and vcn
    in the same period. Returns the record of the run at VOUT."""
    last = (SHOOT_PERIODS - 1) * circuit.PERIOD
    kept = None
    for vout in SPUR_VOUTS:
        time, columns = shoot(env, code, hold, pgate, f"shoot_final_{vout:g}V", vout=vout)
        if vout == VOUT:
            kept = time, columns
        for index in range(4):
            spur = settle.spur_percent(time, columns[:, 2 + index], circuit.PERIOD, last)
            print(f"spur_pct = {spur:.4f}")
            print(f"spur{index}_{vout * 10:02.0f}_pct = {spur:.4f}")
        for label, column in (("hold", 0), ("vbn", 6), ("vcn", 7)):
            window = columns[time >= last, column]
            print(f"ripple_{label}_{vout * 10:02.0f}_uv = {(window.max() - window.min()) * 1e6:.2f}")
    if kept is None:
        raise ValueError("the spur voltages leave out the settle run's own output voltage")
    return kept


def main():
    ramp = ngspice.spice_number(os.environ.get("SIGNOFF_RAMP", ""))
    if not 1e-6 <= ramp <= 10e-3:
        raise ValueError("ramp outside 1 us to 10 ms")
    stop = ramp + AFTER_RAMP
    env = ngspice.corner()
    code, trimmed = search(env)
    print(f"code = {code}")
    print(f"trimmed_27c_ua = {trimmed * 1e6:.4f}")

    # REFRESH STEADY STATE BY SHOOTING
    pgate, hold_final = steady_hold(env, code)
    time, columns = refresh_spurs(env, code, hold_final, pgate)
    last = (SHOOT_PERIODS - 1) * circuit.PERIOD
    finals = [settle.period_means(time, columns[:, 2 + index], circuit.PERIOD, last)[1][0] for index in range(4)]
    residual = drift_per_refresh(time, columns[:, 0])
    print(f"hold_final_v = {hold_final:.6f}")
    print(f"hold_offset_mv = {(hold_final - pgate) * 1e3:.4f}")
    print(f"residual_drift_uv = {residual * 1e6:.3f}")

    # WHOLE CIRCUIT FROM THE SUPPLY RAMP
    record = "powered_up.dat"
    # A slow ramp starts from the operating point at its middle, where the supply lies below every
    # trip and the circuit has followed the ramp quasi-statically. Its run takes a looser reltol and
    # a longest step of 25 ns, because from 0 V at 1e-4 and 5 ns it took about half an hour, and
    # the clock edges, which are breakpoints, set most of the steps. Both ramps take xtrtol 7, which
    # cut their CPU time by 27 to 30% at ss_cold and tt with every figure within 0.002%.
    slow = ramp > FAST_RAMP
    skip = ramp / 2 if slow else 0.0
    circuit.link_sequencer(env["dir"])
    body = circuit.powered_up(code, VOUT, ramp, stop, record, reltol=1e-3 if slow else None,
                              longest=SLOW_STEP if slow else None, skip=skip, xspice_trtol=True)
    ngspice.run(env["dir"], "powered_up", "Baylof, supply ramp", ngspice.header(env["header"]), env["netlist"], body)
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / record, 20))
    time = data[:, 0] + skip
    hold, pgate_wave, currents = data[:, 1], data[:, 3], -data[:, 5:13:2]
    refresh, bypass, ready = data[:, 13], data[:, 15], data[:, 17]
    print(f"clock_loss_false = {clock_stop.rises(time, data[:, 19], env['vdd'] / 2)}")

    # the sequencer must have left reset and be refreshing one clock in eight
    vdd = env["vdd"]
    tail = time > stop - 10 * circuit.PERIOD
    high = refresh > vdd / 2
    rises = np.count_nonzero(high[tail][1:] & ~high[tail][:-1])
    duty = np.trapezoid(high[tail].astype(float), time[tail]) / (time[tail][-1] - time[tail][0])
    if not (ready[-1] > vdd / 2 and bypass[-1] < vdd / 2 and rises in (9, 10) and abs(duty - 0.125) < 0.02):
        raise settle.SettleError(
            f"the sequencer is not refreshing: ready {ready[-1]:.2f} V, bypass {bypass[-1]:.2f} V, "
            f"{rises} refresh pulses, duty {duty:.3f} in the last 10 us"
        )
    opened = time[np.nonzero((bypass[:-1] > vdd / 2) & (bypass[1:] <= vdd / 2))[0][-1]]
    print(f"bypass_opens_us = {opened * 1e6:.3f}")
    error = np.interp(opened, time, hold) - np.interp(opened, time, pgate_wave)
    print(f"settle_phase_error_mv = {error * 1e3:.4f}")
    # The bypass opens with refresh still closed, and refresh opens one clock later. On the slow
    # ramp it opens while pgate still follows the supply, so the error is taken against pgate
    # there, less the refresh fixed point's own offset.
    after = opened + 2 * circuit.CLOCK
    offset = np.interp(after, time, hold) - np.interp(after, time, pgate_wave)
    print(f"bypass_open_error_mv = {(offset - (hold_final - pgate)) * 1e3:.4f}")

    worst = 0.0
    for index in range(4):
        ends, means = settle.period_means(time, currents[:, index], circuit.PERIOD, ramp)
        worst = max(worst, settle.settle_time(ends, means, finals[index], 0.01, ramp))
        print(f"iout_ua = {means[-1] * 1e6:.4f}")
        print(f"final_ua = {finals[index] * 1e6:.4f}")
        early = settle.period_means(time, currents[:, index], circuit.PERIOD, ramp + COLD_START)[1][0]
        print(f"settled_pct = {100 * early / finals[index]:.3f}")
    print(f"settle_us = {worst * 1e6:.3f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, clock_stop.ClockStopError, trim.TrimError, ValueError,
            OSError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
