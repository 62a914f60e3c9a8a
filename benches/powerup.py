"""Power-up record for the datasheet: supply, bias_ok, ready and one output from a 10 us ramp."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import ngspice, settle  # noqa: E402
from measure.raw import drop_repeated_times, read_columns  # noqa: E402

CODE = 8
VOUT = 0.4
RAMP = 10e-6
STOP = 90e-6
RECORD = "powerup.dat"
VECTORS = ["v(vdd)", "v(bias_ok)", "v(refresh)", "v(bypass)", "v(ready)", "i(Vout0)"]


def first_rise(time, wave, level, after=0.0):
    above = (wave > level) & (time >= after)
    if not np.any(above):
        return None
    return float(time[np.argmax(above)])


def main():
    env = ngspice.corner()
    circuit.link_sequencer(env["dir"])
    body = circuit.powered_up(CODE, VOUT, RAMP, STOP, RECORD, vectors=VECTORS)
    ngspice.run(env["dir"], "powerup", "Baylof, power-up record", ngspice.header(env["header"]), env["netlist"], body)
    data = drop_repeated_times(read_columns(pathlib.Path(env["dir"]) / RECORD, 2 * len(VECTORS)))
    time = data[:, 0]
    vdd, bias_ok, ready, current = data[:, 1], data[:, 3], data[:, 9], -data[:, 11]

    # the record is of no use unless the sequencer came out of reset
    half = env["vdd"] / 2
    rise = first_rise(time, bias_ok, half, RAMP / 2)
    ready_at = first_rise(time, ready, half)
    if rise is None or ready_at is None or vdd[-1] < 0.99 * env["vdd"]:
        raise settle.SettleError("bias_ok or ready never rose in the record")
    print(f"bias_ok_after_ramp_us = {(rise - RAMP) * 1e6:.3f}")
    print(f"ready_after_ramp_us = {(ready_at - RAMP) * 1e6:.3f}")
    ends, means = settle.period_means(time, current, circuit.PERIOD, STOP - 5 * circuit.PERIOD)
    print(f"iout_ua = {means[-1] * 1e6:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, ValueError, OSError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
