"""Logic bench: the sequencer inside the real-number model in Icarus, self-checking run and reset test."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import logic_log, ngspice  # noqa: E402

ROOT = ngspice.ROOT
SOURCES = [ROOT / "rtl" / "refresh_sequencer.sv", ROOT / "model" / "baylof_model.sv"]
BENCHES = {"baylof_model_tb": logic_log.bench, "baylof_reset_tb": logic_log.reset}


def simulate(folder, top):
    """Output of one testbench, compiled with the RTL and the model. Any tool error raises."""
    executable = folder / f"{top}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(executable),
                                  *map(str, SOURCES), str(ROOT / "tb" / f"{top}.sv")],
                                 cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog {top}: exit {compile_run.returncode}: {compile_run.stderr.strip()[:500]}")
    run = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise RuntimeError(f"vvp {top}: exit {run.returncode}: {run.stderr.strip()[:500]}")
    return run.stdout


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
