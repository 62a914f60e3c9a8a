"""Trim bench: code nearest 10 uA at 27 C and 1.2 V, then the outputs at the corner's supply and temperature."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import ngspice, trim  # noqa: E402

TARGET = 10e-6
TRIM_VOUT = 0.4


def currents(env, code, vout, temp=None, vdd=None, name="static"):
    text = ngspice.header(env["header"], temp=temp, vdd=vdd)
    log = ngspice.run(env["dir"], name, "Baylof, reset held", text, env["netlist"], circuit.reset_held(code, vout))
    return [ngspice.value(log, f"i{index}") for index in range(4)]


def main():
    env = ngspice.corner()
    vout = float(os.environ.get("SIGNOFF_VOUT", "nan"))
    if not 0 < vout < env["vdd"]:
        raise ValueError("SIGNOFF_VOUT is missing or outside the supply")

    def measure(code):
        return currents(env, code, TRIM_VOUT, temp=27, vdd=1.2, name=f"trim_{code}")[0]

    code, _, runs = trim.nearest_code(measure, TARGET)
    print(f"code = {code}")
    for each in sorted(runs):
        print(f"search_code{each}_ua = {runs[each] * 1e6:.4f}")
    for current in currents(env, code, vout, name="corner"):
        print(f"iout_ua = {current * 1e6:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
