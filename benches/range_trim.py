"""Range trim bench: code nearest 10 uA at 27 C, 1.2 V and range 10b, then every range at the corner's supply and temperature."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import ngspice, output_range, trim  # noqa: E402

TARGET = 10e-6
TRIM_VOUT = 0.4
TRIM_RANGE = 2


def currents(env, code, vout, range_code, temp=None, vdd=None, name="static"):
    text = ngspice.header(env["header"], temp=temp, vdd=vdd)
    body = circuit.reset_held(code, vout, range_code=range_code)
    log = ngspice.run(env["dir"], name, "Baylof, reset held", text, env["netlist"], body)
    return [ngspice.value(log, f"i{index}") for index in range(4)]


def main():
    env = ngspice.corner()
    vout = float(os.environ.get("SIGNOFF_VOUT", "nan"))
    if not 0 < vout < env["vdd"]:
        raise ValueError("SIGNOFF_VOUT is missing or outside the supply")

    # TRIM AT 27 C, RANGE 10B
    def measure(code):
        return currents(env, code, TRIM_VOUT, TRIM_RANGE, temp=27, vdd=1.2, name=f"trim_{code}")[0]

    code, _, runs = trim.nearest_code(measure, TARGET)
    print(f"code = {code}")
    for each in sorted(runs):
        print(f"search_code{each}_ua = {runs[each] * 1e6:.4f}")

    # EVERY RANGE AT THE CORNER
    for range_code in output_range.RANGES:
        measured = currents(env, code, vout, range_code, name=f"range_{range_code}")
        for current, ratio in zip(measured, output_range.ratios(measured, range_code)):
            print(f"iout{range_code}_ua = {current * 1e6:.4f}")
            print(f"range_ratio = {ratio:.5f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, trim.TrimError, output_range.RangeError, ValueError) as error:
        print(f"range trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
