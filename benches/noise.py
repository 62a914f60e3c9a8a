"""Noise bench: output noise in refresh, estimated from .noise of the closed switch and the filter's measured transfer."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit, filter_tones  # noqa: E402
from benches.settle import search  # noqa: E402
from measure import filter_transfer, ngspice, noise_budget, trim  # noqa: E402
from measure.raw import read_raw  # noqa: E402

VOUT = 0.4
REFRESH_HZ = 1e6
BAND = (1e3, 1e6)
SPOT = 1e4
GROUPS = {
    "reference": "xdut.xref.",
    "startup": "xdut.xstart.",
    "filter": "xdut.xfilter.",
    "cascode_bias": "xdut.xcascode.",
    "mirrors": "xdut.xmirrors.",
}


def closed(env, code, output, name):
    raw = pathlib.Path(env["dir"]) / f"{name}.raw"
    body = circuit.closed_noise(code, VOUT, output, raw.name)
    log = ngspice.run(env["dir"], name, "Baylof, switch closed, .noise", ngspice.header(env["header"]),
                      env["netlist"], body)
    plot = read_raw(raw)["Noise Spectral Density Curves"]
    frequency, total, densities = noise_budget.group_densities(plot, GROUPS)
    # the start-up circuit is part of the reference's loop
    densities["reference"] = densities["reference"] + densities.pop("startup")
    return log, frequency, total, densities


def pgate_source(env, code):
    """Small-signal resistance of the reference at pgate."""
    log = ngspice.run(env["dir"], "pgate_source", "Baylof reference, pgate impedance", ngspice.header(env["header"]),
                      env["netlist"], circuit.reference_impedance(code))
    return ngspice.value(log, "pgate_ohm")


def band_rms(frequency, density):
    """Root of the density integrated over the band on the sweep's own points, for parts that may be zero."""
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def main():
    env = ngspice.corner()
    print("note: every figure of this bench is an estimate. ngspice's .noise cannot see the switched filter, so the "
          "refresh-mode noise combines .noise with the switch closed and the filter's transfer measured in transient")
    code, _ = search(env)
    print(f"code = {code}")

    # SWITCH HELD CLOSED
    log, frequency, closed_total, parts = closed(env, code, "v(sense)", "closed_output")
    print(f"isink_ua = {ngspice.value(log, 'isink') * 1e6:.4f}")
    _, _, _, at_hold = closed(env, code, "v(xdut.pgate_hold)", "closed_hold")
    _, _, _, at_gate = closed(env, code, "v(xdut.pgate)", "closed_gate")
    floor = parts["cascode_bias"] + parts["mirrors"] + parts["other"]

    # FILTER TRANSFER IN REFRESH
    source_ohm = pgate_source(env, code)
    print(f"pgate_source_kohm = {source_ohm / 1e3:.2f}")
    fit = filter_tones.filter_transfer(env["dir"], ngspice.header(env["header"]), env["netlist"], source_ohm)
    for line in filter_tones.report(fit):
        print(line)
    if abs(fit["corner_hz"] / fit["predicted_corner_hz"] - 1) > 0.1:
        print("note: the measured corner lies more than 10% from G/(2 pi C)")
    filter_transfer.check_kt_over_c(fit["kt_over_c"])

    refresh_total, refresh_parts = noise_budget.refresh_output(
        frequency, floor, parts["reference"], at_hold["reference"], at_gate["reference"], fit["fold"],
        fit["corner_hz"], fit["dc_gain"], fit["filter_resistance"], env["temp"], REFRESH_HZ)

    # DENSITIES FOR THE DATASHEET
    np.savetxt(pathlib.Path(env["dir"]) / "density.txt",
               np.column_stack([frequency, np.sqrt(closed_total), np.sqrt(refresh_total)]),
               fmt="%.6e", header="frequency_hz closed_a_rthz refresh_a_rthz")

    # FIGURES
    integrated = noise_budget.integrated_rms(frequency, refresh_total, *BAND)
    print(f"integrated_na = {integrated * 1e9:.4f}")
    closed_at = noise_budget.density_at(frequency, closed_total, SPOT)
    refresh_at = noise_budget.density_at(frequency, refresh_total, SPOT)
    print(f"reduction_10k_db = {10 * math.log10(closed_at / refresh_at):.3f}")

    # BUDGET
    shares = {
        "reference": refresh_parts["reference"],
        "filter": refresh_parts["filter"],
        "cascode_bias": parts["cascode_bias"],
        "mirrors": parts["mirrors"],
        "bench": parts["other"],
    }
    for label, density in shares.items():
        print(f"part_{label}_na = {band_rms(frequency, density) * 1e9:.4f}")
        print(f"part_{label}_10k_pa = {np.sqrt(np.interp(SPOT, frequency, density)) * 1e12:.4f}")
    for label in ("reference", "filter"):
        print(f"closed_{label}_10k_pa = {np.sqrt(np.interp(SPOT, frequency, parts[label])) * 1e12:.4f}")
    print(f"closed_integrated_na = {noise_budget.integrated_rms(frequency, closed_total, *BAND) * 1e9:.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, noise_budget.NoiseError, filter_transfer.TransferError, trim.TrimError,
            ValueError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
