"""Electrical table of the datasheet, from the spec/values.csv and report.json of one sign-off run."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["baylof", "bias_filter", "output_mirrors"]
DRAWN = {"bias_filter", "output_mirrors"}
TYPICAL = "tt"
FIELDS = ["row", "where", "value", "unit", "netlist"]
# The conditions of a row held at particular values come after the corner or after the statistic.
WHERE = re.compile(r"^(?P<corner>[a-z0-9_]+)(?P<first>(?: [a-z0-9_]+=[^\s,]+)*)(?:, (?P<statistic>[a-z0-9 ]+))?"
                   r"(?: sample (?P<sample>\d+))?(?P<at>(?: [a-z0-9_]+=\S+)*)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|not met)\b")

# Benches whose figures do not come from the transistors
OWN_SOURCE = {"model": "model", "logic": "model", "flow": "routed layout"}
ESTIMATES = {"noise"}
STATUS = {"pass": "met", "fail": "not met"}


class TableError(ValueError):
    pass


# CONFIGURATION

def read_toml(path, seen=()):
    """The [[spec]] and [[corner]] entries of a configuration and everything it includes."""
    path = pathlib.Path(path)
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    specs, corners = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_specs, more_corners = read_toml(ROOT / include, seen + (path,))
        specs += more_specs
        corners += more_corners
    specs += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return specs, corners


def configuration(name, folder=ROOT / "signoff"):
    specs, corners = read_toml(pathlib.Path(folder) / f"{name}.toml")
    if not specs or not corners:
        raise TableError(f"configuration {name} holds no rows or no corners")
    return {spec["name"]: spec for spec in specs}, corners


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    raise TableError(f"row {spec['name']} has no limit")


# VALUES

def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def parse_where(where, corners):
    """(corner, condition, statistic, sample) of a 'where' field of values.csv."""
    match = WHERE.match(where)
    if not match:
        raise TableError(f"unreadable place {where!r}")
    if match["corner"] not in corners:
        raise TableError(f"unknown corner in {where!r}")
    return match["corner"], (match["first"] + match["at"]).strip(), match["statistic"] or "", match["sample"]


def read_values(path, specs, corners):
    """Every line of a values.csv as dicts, checked against the configuration's rows and corners."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != FIELDS:
        raise TableError(f"{path}: the header is not {','.join(FIELDS)}")
    values = []
    for number_of_line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(FIELDS):
            raise TableError(f"{path}:{number_of_line}: {len(fields)} fields")
        row, where, text, unit, netlist = fields
        if row not in specs:
            raise TableError(f"{path}:{number_of_line}: unknown row {row!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number_of_line}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number_of_line}: value {text!r} is not finite")
        if unit != specs[row].get("unit", ""):
            raise TableError(f"{path}:{number_of_line}: unit {unit!r} where the row has {specs[row].get('unit', '')!r}")
        if netlist not in ("schematic", "layout", "configured"):
            raise TableError(f"{path}:{number_of_line}: netlist {netlist!r}")
        corner, condition, statistic, sample = parse_where(where, corners)
        values.append({"row": row, "corner": corner, "condition": condition, "statistic": statistic,
                        "sample": sample, "value": value, "netlist": netlist})
    return values


def summarise(values, corners):
    """{(row, condition): summary} with the least, typical and greatest value over every corner and sample.

    Typical is the mean of the values at tt, one for each output where a bench prints several."""
    groups = {}
    for value in values:
        groups.setdefault((value["row"], value["condition"]), []).append(value)
    summaries = {}
    for key, group in groups.items():
        numbers = [each["value"] for each in group]
        typical = [each["value"] for each in group if each["corner"] == TYPICAL]
        held = [corner for corner in corners if any(each["corner"] == corner for each in group)]
        samples = {(each["corner"], each["sample"]) for each in group if each["sample"]}
        statistic = {each["statistic"] for each in group if each["statistic"]}
        summaries[key] = {
            "min": min(numbers),
            "typ": sum(typical) / len(typical) if typical else None,
            "max": max(numbers),
            "corners": held,
            "samples": len(samples) // len(held) if samples else 0,
            "statistic": ", ".join(sorted(statistic)),
            "netlists": {each["netlist"] for each in group},
        }
    return summaries


# SOURCE OF A FIGURE

def drawn_as_extracted(bench_folder):
    """Blocks that the bench's runs simulated as extracted, from the headers of their cells.spice."""
    cells = sorted(pathlib.Path(bench_folder).glob("*/cells.spice"))
    if not cells:
        raise TableError(f"no run of {bench_folder} holds its cells.spice")
    found = set()
    for path in cells:
        text = path.read_text()
        extracted = set(re.findall(r"(?m)^\* (\w+), extracted by Magic$", text))
        schematic = set(re.findall(r"(?m)^\* (\w+)$", text))
        if extracted & schematic:
            raise TableError(f"{path} holds a block both extracted and as schematic")
        found.add(frozenset(extracted))
    if len(found) != 1:
        raise TableError(f"the runs of {bench_folder} do not simulate the same netlists")
    return set(found.pop())


def source(bench, netlists, run_spec_folder):
    if bench in OWN_SOURCE:
        label = OWN_SOURCE[bench]
    elif "configured" in netlists:
        raise TableError(f"bench {bench} simulates no corner's netlist, and only {sorted(OWN_SOURCE)} may")
    elif netlists == {"layout"}:
        label = "extracted"
    elif netlists == {"schematic"}:
        extracted = drawn_as_extracted(pathlib.Path(run_spec_folder) / bench)
        if extracted == DRAWN:
            label = "extracted core"
        elif not extracted:
            label = "schematic"
        else:
            label = "extracted " + ", ".join(sorted(extracted))
    else:
        raise TableError(f"bench {bench} mixes netlists {sorted(netlists)}")
    return label + (", estimate" if bench in ESTIMATES else "")


# VERDICTS

def verdicts(report_path):
    """(verdict, {row: status}) of a report.json; status is met, not met or pending."""
    try:
        report = json.loads(pathlib.Path(report_path).read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"cannot read {report_path}: {error}") from error
    status = {}
    for item in items:
        if "pending" in item:
            status[item["name"]] = "pending"
        elif item.get("status") in STATUS:
            status[item["name"]] = STATUS[item["status"]]
        else:
            raise TableError(f"{report_path}: item {item.get('name')} has status {item.get('status')!r}")
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            status[match[1]] = f"{match[2]} (stretch)"
    return verdict, status


# TABLE

def lines_of(name, run, revision):
    specs, corners = configuration(name)
    spec_folder = pathlib.Path(run) / "signoff" / name / "spec"
    values = read_values(spec_folder / "values.csv", specs, corners)
    verdict, status = verdicts(pathlib.Path(run) / "signoff" / name / "report.json")
    summaries = summarise(values, corners)

    rows = []
    for row, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        keys = [key for key in summaries if key[0] == row]
        if row not in status:
            raise TableError(f"{name}: the report holds no verdict for row {row}")
        if not keys:
            if status[row] != "pending":
                raise TableError(f"{name}: row {row} has no value and is not pending")
            rows.append([row, "", "", "", "", spec.get("unit", ""), limit_text(spec), "", "", "pending"])
            continue
        for _, condition in keys:
            summary = summaries[(row, condition)]
            typical = "" if summary["typ"] is None else number(summary["typ"])
            held = ", ".join(summary["corners"])
            if summary["samples"]:
                held += f" ({summary['samples']} samples each)"
            if summary["statistic"]:
                held += f" ({summary['statistic']})"
            rows.append([row, condition, number(summary["min"]), typical, number(summary["max"]),
                         spec.get("unit", ""), limit_text(spec), held,
                         source(bench, summary["netlists"], spec_folder), status[row]])

    text = [f"Configuration {name}, CI run of revision {revision}, verdict SIGNOFF {verdict}.", ""]
    text += [f".. list-table:: {name}", "   :header-rows: 1", ""]
    header = ["Row", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Corners", "Source", "Status"]
    for cells in [header] + rows:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    text.append("")
    return text, specs


def areas(run):
    lines = [".. list-table:: Drawn blocks", "   :header-rows: 1", "", "   * - Block", "     - Area, um2",
             "     - DRC", "     - LVS"]
    for block in sorted(DRAWN):
        path = pathlib.Path(run) / "signoff" / block / "report.json"
        try:
            report = json.loads(path.read_text())
            area = report["figures"][f"{block}.area_um2"]
            checks = [report["checks"][check]["status"] for check in ("drc", "lvs")]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TableError(f"cannot read the layout checks of {block} from {path}: {error}") from error
        lines += [f"   * - {block}", f"     - {area:,.0f}"] + [f"     - {status}" for status in checks]
    return lines + [""]


def generate(run, revision):
    if not re.fullmatch(r"[0-9a-f]{7,40}", revision):
        raise TableError(f"revision {revision!r} is not a commit")
    text = [f".. Generated by doc/electrical_table.py from the sign-off run of revision {revision}",
            f"   ({', '.join(CONFIGURATIONS)}). Regenerate it with make datasheet; never edit it by hand.", ""]
    definitions = []
    for name in CONFIGURATIONS:
        table, specs = lines_of(name, run, revision)
        text += table
        for row, spec in specs.items():
            definitions += [row, f"   {spec.get('about', '')}", ""]
    text += areas(run)
    text += [".. rubric:: Rows of the table", ""] + definitions
    return "\n".join(text).rstrip() + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build folder of the sign-off run, holding signoff/NAME/")
    parser.add_argument("revision", help="commit of the run")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        text = generate(options.run, options.revision)
    except TableError as error:
        print(f"electrical_table.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
