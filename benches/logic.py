"""Logic bench: the sequencer inside the real-number model in Icarus, self-checking run and reset test."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import icarus, logic_log, ngspice  # noqa: E402

ROOT = ngspice.ROOT
SOURCES = [ROOT / "rtl" / "refresh_sequencer.sv", ROOT / "model" / "baylof_model.sv"]


def simulate(folder, top):
    """Output of one testbench, compiled with the RTL and the model. Any tool error raises."""
    executable = folder / f"{top}.vvp"
    icarus.compile_bench(top, [*SOURCES, ROOT / "tb" / f"{top}.sv"], executable, log=folder / f"{top}.compile.log")
    output, errors = icarus.run_bench(executable, folder=folder, log=folder / f"{top}.log")
    if errors.strip():
        raise RuntimeError(f"vvp {top}: {errors.strip()[:500]}")
    return output


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise RuntimeError("SIGNOFF_DIR is not a folder")
    bench = logic_log.bench(simulate(folder, "baylof_model_tb"))
    reset = logic_log.reset(simulate(folder, "baylof_reset_tb"))
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, logic_log.LogicLogError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
