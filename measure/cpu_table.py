"""CPU time of each run of a sign-off folder, from the decks' and the command benches' own logs."""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = (.*)$")
COMMAND = re.compile(r"(?m)^cpu_seconds = (.*)$")


class CpuTableError(ValueError):
    pass


def _numbers(pattern, text, path):
    values = []
    for found in pattern.findall(text):
        try:
            values.append(float(found))
        except ValueError:
            raise CpuTableError(f"{path}: unreadable time {found!r}") from None
    return values


def runs(folder):
    """{run folder relative to folder: CPU seconds}, one entry for each deck or command run.

    A deck's run.log adds up its analyses; a command bench prints its own total once."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise CpuTableError(f"no folder {folder}")
    table = {}
    for log in sorted(folder.rglob("run.log")) + sorted(folder.rglob("command.log")):
        text = log.read_text(errors="replace")
        key = str(log.parent.relative_to(folder))
        if log.name == "run.log":
            seconds = _numbers(ANALYSIS, text, log)
            if not seconds:
                continue
            table[key] = table.get(key, 0.0) + sum(seconds)
        else:
            seconds = _numbers(COMMAND, text, log)
            if len(seconds) > 1:
                raise CpuTableError(f"{log}: {len(seconds)} cpu_seconds lines")
            if seconds:
                table[key] = table.get(key, 0.0) + seconds[0]
    if not table:
        raise CpuTableError(f"no run under {folder} printed its time")
    return table


def bench_of(key):
    """The bench of a run folder such as baylof/spec/settle/ss_cold_ramp_1m."""
    parts = pathlib.PurePath(key).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return parts[0]


def report(table, longest=15):
    """Lines of the table: every run over a minute, longest first, then each bench's total."""
    lines = []
    for key, seconds in sorted(table.items(), key=lambda item: -item[1]):
        if seconds >= 60:
            lines.append(f"run {key} {seconds / 60:.1f} min")
    totals = {}
    for key, seconds in table.items():
        totals[bench_of(key)] = totals.get(bench_of(key), 0.0) + seconds
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        lines.append(f"bench {bench} {seconds / 60:.1f} min")
    worst = max(table.values())
    lines.append(f"total {sum(table.values()) / 60:.1f} min in {len(table)} runs, longest run {worst / 60:.1f} min")
    if worst > longest * 60:
        lines.append(f"note: the longest run takes more than {longest} minutes")
    return lines


if __name__ == "__main__":
    try:
        print("\n".join(report(runs(sys.argv[1]))))
    except (CpuTableError, OSError, IndexError) as error:
        print(f"cpu table failed: {error}", file=sys.stderr)
        sys.exit(1)
