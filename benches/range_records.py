"""Records of each output range at one corner: compliance, supply current and the refresh-mode noise estimate.

Runs in the folder of a signoff run of the range trim bench, with its header and cell netlist."""

import csv
import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit, filter_tones  # noqa: E402
from benches.noise import BAND, GROUPS, REFRESH_HZ, SPOT, VOUT, pgate_source  # noqa: E402
from measure import filter_transfer, ngspice, noise_budget, output_range  # noqa: E402
from measure.raw import read_raw  # noqa: E402

MID_CODE = 8
SWEEP = (0.05, 1.2, 0.05)  # output voltage, start, stop, step


def operating_body(range_code, record):
    """Whole circuit at its supply with the sequencer's pins in reset, iout0 swept in .dc.

    Writes the record (vout, iout0 source current, vdd source current) to the file named record."""
    start, stop, step = SWEEP
    return f"""
Vsupply vdd 0 {{vdd}}
{ngspice.trim_pins(MID_CODE)}
{ngspice.mode_pins(False, range_code)}
Rclk clk 0 1k
{circuit.CLOCK_LOW_START}
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{circuit.DUT}
{circuit.outputs(VOUT)}
.nodeset v(xdut.pgate)={{vdd-0.56}} v(xdut.pgate_hold)={{vdd-0.56}}
.options itl1=1000
.control
set num_threads=1
dc Vout0 {start:g} {stop:g} {step:g}
wrdata {record} i(Vout0) i(Vsupply)
.endc
"""


def compliance(env, range_code):
    record = pathlib.Path(env["dir"]) / f"compliance_{range_code}.dat"
    ngspice.run(env["dir"], f"compliance_{range_code}", "Baylof, output swept", ngspice.header(env["header"]),
                env["netlist"], operating_body(range_code, record.name))
    data = np.loadtxt(record)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise ngspice.SimulationError(f"{record} holds no sweep")
    vout, sunk, supply = data[:, 0], -data[:, 1], -data[:, 3]
    if not (np.all(np.isfinite(sunk)) and np.all(sunk > 0)):
        raise ngspice.SimulationError(f"range {range_code}: an output current is missing or of the wrong sign")
    return vout, sunk, supply


def closed(env, code, output, name, range_code):
    raw = pathlib.Path(env["dir"]) / f"{name}.raw"
    body = circuit.closed_noise(code, VOUT, output, raw.name, range_code=range_code)
    ngspice.run(env["dir"], name, "Baylof, switch closed, .noise", ngspice.header(env["header"]), env["netlist"], body)
    plot = read_raw(raw)["Noise Spectral Density Curves"]
    frequency, total, densities = noise_budget.group_densities(plot, GROUPS)
    densities["reference"] = densities["reference"] + densities.pop("startup")
    return frequency, total, densities


def noise(env, range_code, fit):
    frequency, closed_total, parts = closed(env, MID_CODE, "v(sense)", f"closed_output_{range_code}", range_code)
    _, _, at_hold = closed(env, MID_CODE, "v(xdut.pgate_hold)", f"closed_hold_{range_code}", range_code)
    _, _, at_gate = closed(env, MID_CODE, "v(xdut.pgate)", f"closed_gate_{range_code}", range_code)
    floor = parts["cascode_bias"] + parts["mirrors"] + parts["other"]
    refresh_total, _ = noise_budget.refresh_output(
        frequency, floor, parts["reference"], at_hold["reference"], at_gate["reference"], fit["fold"],
        fit["corner_hz"], fit["dc_gain"], fit["filter_resistance"], env["temp"], REFRESH_HZ)
    integrated = noise_budget.integrated_rms(frequency, refresh_total, *BAND)
    closed_at = noise_budget.density_at(frequency, closed_total, SPOT)
    refresh_at = noise_budget.density_at(frequency, refresh_total, SPOT)
    return integrated, math.sqrt(refresh_at), 10 * math.log10(closed_at / refresh_at)


def revision():
    result = subprocess.run(["git", "-C", str(ngspice.ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ngspice.SimulationError("no git revision")
    return result.stdout.strip()


def merge(target, parts):
    """One table from the corners' own records, their comment lines first."""
    comments = []
    rows = []
    for part in parts:
        lines = pathlib.Path(part).read_text().splitlines()
        if len(lines) < 3 or not lines[0].startswith("# written by"):
            raise ValueError(f"{part} is not a range record")
        comments.append(lines[0])
        rows += list(csv.DictReader(lines[1:]))
    fields = list(rows[0])
    if any(list(row) != fields for row in rows):
        raise ValueError("the corners' records have different columns")
    with pathlib.Path(target).open("w", newline="") as handle:
        handle.write("\n".join(comments) + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def main():
    if sys.argv[1] == "--merge":
        merge(sys.argv[2], sys.argv[3:])
        return
    folder = pathlib.Path(sys.argv[1]).resolve()
    target = pathlib.Path(sys.argv[2])
    corner = sys.argv[3]
    temp = float(sys.argv[4])
    env = {"dir": str(folder), "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
           "temp": temp}
    for name in ("header", "netlist"):
        if not pathlib.Path(env[name]).is_file():
            raise ngspice.SimulationError(f"missing {env[name]}")
    made_by = revision()

    # FILTER TRANSFER, THE SAME AT EVERY RANGE
    source_ohm = pgate_source(env, MID_CODE)
    fit = filter_tones.filter_transfer(env["dir"], ngspice.header(env["header"]), env["netlist"], source_ohm)
    filter_transfer.check_kt_over_c(fit["kt_over_c"])

    rows = []
    for range_code in output_range.RANGES:
        vout, sunk, supply = compliance(env, range_code)
        nominal = output_range.nominal_current(range_code)
        at_04 = float(np.interp(0.4, vout, sunk))
        at_10 = float(np.interp(1.0, vout, sunk))
        # least output voltage with the current within 1% of its value at 1.0 V
        inside = vout[sunk >= 0.99 * at_10]
        knee = float(inside.min()) if len(inside) else float("nan")
        integrated, spot, reduction = noise(env, range_code, fit)
        rows.append({
            "corner": corner, "range": f"{range_code:02b}", "nominal_ua": f"{nominal * 1e6:g}",
            "iout_04v_ua": f"{at_04 * 1e6:.4f}", "iout_10v_ua": f"{at_10 * 1e6:.4f}",
            "compliance_1pct_v": f"{knee:.2f}",
            "idd_ua": f"{float(np.interp(0.4, vout, supply)) * 1e6:.3f}",
            "noise_integrated_na": f"{integrated * 1e9:.4f}", "noise_10k_pa_rthz": f"{spot * 1e12:.4f}",
            "reduction_10k_db": f"{reduction:.3f}",
        })
        for vout_each, sunk_each in zip(vout, sunk):
            print(f"range {range_code:02b} vout {vout_each:.2f} V iout {sunk_each * 1e6:.4f} uA")

    with target.open("w", newline="") as handle:
        handle.write(f"# written by make range-records (benches/range_records.py) at {corner}, revision {made_by}; "
                     "mid code 1000b; currents and supply with the sequencer's pins in reset; noise in refresh, "
                     "an estimate from .noise and the filter's transfer measured in transient\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise_budget.NoiseError, filter_transfer.TransferError, output_range.RangeError,
            ValueError, IndexError, OSError) as error:
        print(f"range records failed: {error}", file=sys.stderr)
        sys.exit(1)
