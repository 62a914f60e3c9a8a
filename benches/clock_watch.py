"""Clock watch bench: the reference, its start-up and the clock watch, the clock stopped high and low."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import clock_stop, ngspice  # noqa: E402
from measure.raw import read_columns  # noqa: E402

MID_CODE = 8
RAMP = 10e-6
STOPS = [(30e-6, 40e-6, 1), (50e-6, 60e-6, 0)]
LAST_STOP = 66e-6    # the clock stops high for good, and pd rises once clk_lost is high
PD_FROM = 72e-6
PD_SETTLED = 1e-6
RUN = 80e-6
RELEASE = 4 * circuit.CLOCK
RECORD = "watch.dat"


def main():
    env = ngspice.corner()
    level = env["vdd"] / 2
    points = circuit.clock_edges(STOPS + [(LAST_STOP, 2 * RUN, 1)], RUN)
    body = circuit.watch_with_reference(MID_CODE, RAMP, RUN, points, RECORD, pd_points=[(0.0, 0), (PD_FROM, 1)])
    ngspice.run(env["dir"], "watch", "Baylof clock watch with the reference", ngspice.header(env["header"]),
                env["netlist"], body)
    data = read_columns(pathlib.Path(env["dir"]) / RECORD, 6)
    time, clock, lost, pgate = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # STOPS
    running = [(0.0, STOPS[0][0])]
    for index, (start, end, _) in enumerate(STOPS):
        detect = clock_stop.detect_time(time, clock, lost, level, start, end, missing_ok=True)
        following = STOPS[index + 1][0] if index + 1 < len(STOPS) else LAST_STOP
        if detect is None:
            # A stop that clk_lost never saw reads as its whole length, a lower bound, so the row
            # fails with a figure.
            print(f"clock_loss_detect_us = {(end - start) * 1e6:.4f}")
            running.append((end, following))
            continue
        release = clock_stop.release_time(time, clock, lost, level, end, RELEASE)
        print(f"clock_loss_detect_us = {detect * 1e6:.4f}")
        print(f"clock_loss_release_ns = {release * 1e9:.2f}")
        running.append((end + release + 10e-9, following))

    # CLOCK RUNNING, FROM THE SUPPLY RAMP ON
    false = clock_stop.rises_within(time, lost, level, running)
    print(f"clock_loss_false = {false}")
    if false:
        raise clock_stop.ClockStopError(f"clk_lost rose {false} times with the clock running")

    # POWER-DOWN WITH THE CLOCK LOST
    # pd must pull clk_lost low and keep it there, and pgate must sit at vdd.
    if clock_stop.detect_time(time, clock, lost, level, LAST_STOP, PD_FROM, missing_ok=True) is None:
        print(f"clock_loss_detect_us = {(PD_FROM - LAST_STOP) * 1e6:.4f}")
    settled = time >= PD_FROM + PD_SETTLED
    if np.min(pgate[settled]) < env["vdd"] - 0.05:
        raise clock_stop.ClockStopError("pgate is not at vdd in power-down")
    highest = float(np.max(lost[settled]))
    print(f"pd_lost_max_v = {highest:.4f}")
    if highest > 0.1 * env["vdd"]:
        raise clock_stop.ClockStopError(f"clk_lost reached {highest:.3f} V in power-down")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, clock_stop.ClockStopError, ValueError, OSError) as error:
        print(f"clock watch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
