"""bias_filter alone: how far refresh lowers a 10 kHz tone on the pgate line against the closed switch."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.filter_tones import DUTY, REFRESH_HZ, SOURCE_RESISTANCE, fixture  # noqa: E402
from measure import ngspice, tone_gain  # noqa: E402
from measure.raw import RawError, read_columns  # noqa: E402

TONE_HZ = 10e3
TONE_AMPLITUDE = 10e-3  # at the source
SETTLE_PERIODS = 3  # two hold time constants; the run starts at the pgate level
FIT_PERIODS = 2
MAX_STEP = 10e-9

# The Ms gates of cascode_bias, with their drains on ground in place of the vbn diode.
LOAD = "".join(f"XMs{index} 0 hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u\n"
               for index in range(4))


def closed(env, header_text):
    """Switch held closed: the pgate level and the small-signal gain from vin to the hold node."""
    # the fixture writes its tone as a transient source, which becomes the ac source here
    body = fixture(SOURCE_RESISTANCE, "high", tones=[(TONE_HZ, TONE_AMPLITUDE, 0)], load=False) + LOAD
    body, count = re.subn(r"sin\([^)]*\)", "dc 0 ac 1", body)
    if count != 1:
        raise ngspice.SimulationError("the fixture has no single tone source")
    body += f"""
.control
set num_threads=1
op
let pgate = v(vin)
print pgate
ac lin 1 {TONE_HZ:g} {TONE_HZ:g}
let closed_gain = mag(v(hold) / v(vin))
print closed_gain
.endc
"""
    log = ngspice.run(env["dir"], "filter_closed", "bias_filter, switch closed", header_text, env["netlist"], body)
    return ngspice.value(log, "pgate"), ngspice.value(log, "closed_gain")


def refresh(env, header_text, pgate):
    """Refresh running, hold node started at the pgate level: the gain from vin to the hold node,
    fitted over whole tone periods once the hold node has settled."""
    record = "filter_refresh.dat"
    stop = (SETTLE_PERIODS + FIT_PERIODS) / TONE_HZ
    body = fixture(SOURCE_RESISTANCE, (1 / REFRESH_HZ, DUTY / REFRESH_HZ),
                   tones=[(TONE_HZ, TONE_AMPLITUDE, 0)], load=False) + LOAD + f"""
.ic v(hold)={pgate:.9f}
.control
set num_threads=1
save v(vin) v(hold)
tran 1n {stop:g} 0 {MAX_STEP:g}
wrdata {record} v(vin) v(hold)
.endc
"""
    ngspice.run(env["dir"], "filter_refresh", "bias_filter in refresh", header_text, env["netlist"], body)
    data = read_columns(pathlib.Path(env["dir"]) / record, 4)
    return tone_gain.gain(data[:, 0], data[:, 1], data[:, 3], TONE_HZ, SETTLE_PERIODS / TONE_HZ, FIT_PERIODS)


def main():
    env = ngspice.corner()
    header_text = ngspice.header(env["header"])
    pgate, closed_gain = closed(env, header_text)
    refresh_gain = abs(refresh(env, header_text, pgate))
    print(f"pgate_v = {pgate:.5f}")
    print(f"closed_gain_10k = {closed_gain:.5f}")
    print(f"refresh_gain_10k = {refresh_gain:.5f}")
    print(f"reduction_10k_db = {tone_gain.reduction_db(closed_gain, refresh_gain):.3f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, tone_gain.ToneError, RawError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
