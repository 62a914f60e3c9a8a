"""Readers of the logic benches' Icarus output. Every line must be one that the bench prints."""

import re


class LogicLogError(ValueError):
    pass


FINISH = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(1ps\)$")
FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
FAILURE = re.compile(r"^FAIL( \d+)?: .+$")
CHECKPOINT = re.compile(r"^[a-z_ ]+[a-z]: ready=[01xz] bias_ok=[01xz] refresh=[01xz] bypass=[01xz] "
                        r"clk_lost=[01xz] iout0=\S+ unknown=(\d+)$")

# A change in these counts means that checks were added or lost, and must be deliberate.
BENCH_MINIMUM_CHECKS = 10000
RESET_CHECKPOINTS = 9


def _figures(lines, names):
    """{name: value} of the 'name = N' lines, each of which must appear exactly once."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name not in names:
                raise LogicLogError(f"unexpected figure: {line!r}")
            if name in found:
                raise LogicLogError(f"{name} printed twice")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicLogError("missing: " + ", ".join(missing))
    return found


def _finished(lines):
    if not lines or not FINISH.match(lines[-1]):
        raise LogicLogError("the simulation did not end at the bench's $finish")
    if sum(1 for line in lines if FINISH.match(line)) != 1:
        raise LogicLogError("more than one $finish")


def bench(text):
    """failures and checks of the self-checking bench around the model."""
    lines = text.strip().splitlines()
    _finished(lines)
    for line in lines[:-1]:
        if not (FIGURE.match(line) or FAILURE.match(line)):
            raise LogicLogError(f"unparsed line: {line!r}")
    figures = _figures(lines, ("ambiguous_samples", "checks", "failures"))
    printed = sum(1 for line in lines if FAILURE.match(line))
    if figures["checks"] < BENCH_MINIMUM_CHECKS:
        raise LogicLogError(f"only {figures['checks']} checks ran")
    if printed and not figures["failures"]:
        raise LogicLogError("failures printed but none counted")
    if figures["failures"] > figures["checks"] + 1:
        raise LogicLogError("more failures than checks")
    return figures


def reset(text):
    """unknown_outputs of the reset test, with its checkpoints counted."""
    lines = text.strip().splitlines()
    _finished(lines)
    unknowns = 0
    checkpoints = 0
    for line in lines[:-1]:
        match = CHECKPOINT.match(line)
        if match:
            checkpoints += 1
            unknowns += int(match.group(1))
        elif FAILURE.match(line):
            raise LogicLogError(f"the reset test failed: {line!r}")
        elif not FIGURE.match(line):
            raise LogicLogError(f"unparsed line: {line!r}")
    figures = _figures(lines, ("reset_checkpoints", "unknown_outputs"))
    if figures["reset_checkpoints"] != RESET_CHECKPOINTS or checkpoints != RESET_CHECKPOINTS:
        raise LogicLogError(f"{checkpoints} checkpoints, expected {RESET_CHECKPOINTS}")
    if figures["unknown_outputs"] != unknowns:
        raise LogicLogError("unknown_outputs differs from the checkpoints' sum")
    return figures
