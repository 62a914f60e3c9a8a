"""Icarus Verilog runs of the project's testbenches and models."""

import subprocess


class IcarusError(RuntimeError):
    pass


def _logged(result, log):
    output = result.stdout + result.stderr
    if log is not None:
        log.write_text(output)
    return output


def compile_bench(top, sources, executable, log=None):
    """Compile the testbench top from sources into executable. A failed compile raises."""
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(executable), *map(str, sources)],
                            capture_output=True, text=True)
    _logged(result, log)
    if result.returncode != 0:
        raise IcarusError(f"iverilog {top}: exit {result.returncode}: {result.stderr.strip()[:500]}")


def run_bench(executable, arguments=(), folder=None, log=None):
    """(stdout, stderr) of one vvp run. A non-zero exit raises."""
    result = subprocess.run(["vvp", "-n", str(executable), *arguments], cwd=folder, capture_output=True, text=True)
    output = _logged(result, log)
    if result.returncode != 0:
        raise IcarusError(f"vvp {executable.name}: exit {result.returncode}: {output.strip()[-500:]}")
    return result.stdout, result.stderr
