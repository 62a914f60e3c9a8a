"""Records of the Baylof model that are too long for CI, from the parameters of one model bench run.

The stopped clock is held against one transistor run of the whole circuit, started at the
steady hold voltage with both switches open for 40 us, in the same run folder and corner."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.model import MID_CODE, switch_run  # noqa: E402
from measure import icarus, model, ngspice  # noqa: E402

STOPPED_RUN = 40e-6
STOPPED_FIT = (5e-6, 40e-6)
RAMPS_US = [10, 100, 1000, 10000]
SOURCES = [ngspice.ROOT / "benches" / "model_records_tb.sv", ngspice.ROOT / "model" / "baylof_model.sv",
           ngspice.ROOT / "rtl" / "refresh_sequencer.sv"]


def records(folder, parameters, *arguments):
    output, errors = icarus.run_bench(folder / "model_records_tb.vvp", [f"+baylof_params={parameters}", *arguments])
    if "FATAL" in output + errors:
        raise model.ModelError(f"vvp {' '.join(arguments)}: {(output + errors).strip()[-300:]}")
    return [line[len("record "):] for line in output.splitlines() if line.startswith("record ")]


def main():
    folder = pathlib.Path(sys.argv[1]).resolve()
    parameters = folder / "baylof_model.params"
    values = model.read_parameters(parameters)
    vdd = float(sys.argv[2])
    icarus.compile_bench("model_records_tb", SOURCES, folder / "model_records_tb.vvp")

    # TRIM TRANSFER
    for label, temp in model.TEMPERATURES.items():
        warm = folder / f"records_{label}.params"
        text = "".join(line + "\n" for line in parameters.read_text().splitlines() if not line.startswith("temp "))
        warm.write_text(f"temp {temp:g}\n" + text)
        for line in records(folder, warm, "+mode=transfer", f"+vdd={vdd:g}"):
            print(f"transfer {temp:g} C {line}")

    # SUPPLY RAMPS AND DROP
    for ramp in RAMPS_US:
        for line in records(folder, parameters, "+mode=ramp", f"+ramp_us={ramp}", f"+vdd={vdd:g}"):
            print(f"ramp {ramp} us {line}")
    for line in records(folder, parameters, "+mode=drop", f"+vdd={vdd:g}"):
        print(f"drop {line}")

    # STOPPED CLOCK, MODEL AND TRANSISTORS
    for line in records(folder, parameters, "+mode=stopped", f"+vdd={vdd:g}"):
        print(f"stopped model {line}")
    env = {"dir": str(folder), "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
    pgate = values[f"pgate_27_{MID_CODE}"]
    hold = pgate + (values["charge_step"] + values["drift"] * 1e-6) / values["step"]
    time, wave = switch_run(env, "records_stopped", False, False, hold, STOPPED_RUN)
    rate = model.drift_rate(time, wave, *STOPPED_FIT)
    print(f"stopped circuit drift_mv_per_ms = {rate:.4f}")
    print(f"stopped model parameter drift_mv_per_ms = {values['drift']:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, icarus.IcarusError, ValueError, OSError, IndexError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
