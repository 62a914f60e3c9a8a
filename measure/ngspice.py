"""Decks for the command benches: the corner's header, the cells, the top level and a body."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that the sign-off command set in the environment."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"]
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("not set: " + ", ".join("SIGNOFF_" + name for name in missing))
    values = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    for name in ("header", "netlist"):
        if not pathlib.Path(values[name]).is_file():
            raise SimulationError(f"missing {values[name]}")
    check_kit(pathlib.Path(values["header"]).read_text())
    return values


def check_kit(header_text):
    """The header must load its MOS models from the IHP SG13G2 kit, the only kit Baylof is drawn in."""
    libraries = re.findall(r"(?mi)^\.lib\s+\"?(\S+?)\"?\s+\S+\s*$", header_text)
    mos = [path for path in libraries if "cornerMOSlv" in path]
    if not mos or not all("/ihp-sg13g2/" in path for path in mos):
        raise SimulationError("the header does not load the ihp-sg13g2 sg13_lv models")


def header(path, temp=None, vdd=None):
    """The header text, with its temperature and supply replaced where given."""
    text = pathlib.Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


# Solver settings for a second and third attempt of a run that stops on convergence: the operating
# point by gmin stepping from the start, then trapezoidal integration. Runs of the whole circuit
# stop so now and then at one corner or another, and in one CI run the first setting solved an
# operating point of the model bench and the second a supply ramp of the range trim bench.
RETRIES = [".options noopiter", ".options method=trap"]
CONVERGENCE = re.compile(r"(?i)source stepping failed|transient op|timestep too small")


def with_options(body, options):
    """body with an .options line placed before its .control block, or at its end."""
    lines = body.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines[:index] + [options] + lines[index:]) + "\n"
    return body.rstrip("\n") + "\n" + options + "\n"


def run(folder, name, title, header_text, netlist, body, timeout=3600):
    """Write NAME.sp in folder and run it in ngspice. Returns the log text.

    A run that stops on convergence is run again with each of RETRIES in turn, and the log of each
    failed attempt is kept as NAME.attemptN.log. Any other ngspice error, a failed measurement, a
    time-out or a last attempt that fails raises SimulationError."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    for attempt, options in enumerate([None] + RETRIES):
        text = body if options is None else with_options(body, options)
        deck.write_text(
            f"{title}\n{header_text}\n.include {netlist}\n.include {ROOT}/circuits/baylof.spice\n{text}\n.end\n"
        )
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout
            )
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{deck} ran past {timeout} s") from error
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        bad = failures(log)
        if result.returncode == 0 and not bad:
            return log
        message = f"{deck}: exit {result.returncode}; " + "; ".join(bad[:3])
        if attempt == len(RETRIES) or not CONVERGENCE.search(log):
            raise SimulationError(message)
        (folder / f"{name}.attempt{attempt + 1}.log").write_text(log)


def failures(log):
    """Lines of an ngspice log that void its run.

    gmin stepping that fails before source stepping succeeds is only a warning; any other failure,
    an error, a time step too small or a file that could not be opened voids the run."""
    return [line for line in log.splitlines()
            if re.search(r"(?i)\berror\b|failed|timestep too small|unable to open", line)
            and not re.search(r"(?i)gmin stepping failed", line)]


def value(log, name):
    """The one value that a log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} values of {name} in the log")
    return float(found[0])


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as SPICE writes it (10u, 1m, 2.5meg, 1e-3), without units after the scale."""
    match = re.fullmatch(r"\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*", str(text).lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def trim_pins(code):
    """Source lines that set trim3..trim0 through 1 kOhm from vdd or ground."""
    if not 0 <= code <= 15:
        raise ValueError("trim code out of range")
    lines = []
    for bit in range(4):
        rail = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"Rtrim{bit} trim{bit} {rail} 1k")
    return "\n".join(lines)


def mode_pins(pd=False, range_code=2):
    """Source lines that set pd, range1 and range0 through 1 kOhm from vdd or ground."""
    if not 0 <= range_code <= 3:
        raise ValueError("range code out of range")
    lines = [f"Rpd pd {'vdd' if pd else '0'} 1k"]
    for bit in (1, 0):
        rail = "vdd" if (range_code >> bit) & 1 else "0"
        lines.append(f"Rrange{bit} range{bit} {rail} 1k")
    return "\n".join(lines)
