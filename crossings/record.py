"""Record of the crossing runs: one line a row and corner, from the logs of signoff sim."""

import csv
import pathlib
import re
import sys

ROW = re.compile(r"^row (\w+), ([a-z][a-z ]*[a-z]): (.+)$")
EXIT = re.compile(r"^exit (\d+)$")
FIELDS = ["configuration", "corner", "row", "status", "figures"]


class RecordError(ValueError):
    pass


def read_log(text):
    """(exit code, [(row, status, figures)]) of one signoff sim log that ends with an 'exit N' line."""
    lines = text.splitlines()
    codes = [EXIT.match(line) for line in lines if EXIT.match(line)]
    if len(codes) != 1 or not EXIT.match(lines[-1] if lines else ""):
        raise RecordError("the log does not end with its one exit line")
    rows = []
    for line in lines:
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise RecordError(f"unreadable row line: {line!r}")
            rows.append(match.groups())
    return int(codes[0].group(1)), rows


def records(folder):
    """Every row of every log under folder/CONFIGURATION/CORNER.log, failed runs included."""
    logs = sorted(pathlib.Path(folder).glob("*/*.log"))
    if not logs:
        raise RecordError(f"no logs under {folder}")
    found = []
    for log in logs:
        code, rows = read_log(log.read_text())
        configuration, corner = log.parent.name, log.stem
        if code != 0 and not rows:
            found.append((configuration, corner, "", "run failed", f"exit {code}"))
        if code == 0 and not rows:
            raise RecordError(f"{log} judged no row")
        found += [(configuration, corner, row, status, figures) for row, status, figures in rows]
    return found


def main(folder, output):
    rows = records(folder)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    missed = [row for row in rows if not row[3].startswith("met")]
    print(f"{len(rows)} rows recorded, {len(missed)} not met")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: record.py FOLDER OUTPUT.csv")
    try:
        main(sys.argv[1], sys.argv[2])
    except (RecordError, OSError) as error:
        sys.exit(f"record.py: {error}")
