"""Output noise of the refresh mode, estimated from .noise of the closed switch and the filter's measured transfer.

ngspice's .noise cannot see a switched network, so every refresh-mode figure here is an estimate."""

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def group_densities(plot, groups):
    """Split a noise plot's output density into groups of devices.

    groups maps a label to the instance path that starts its devices' names (xdut.xref. for the
    reference). ngspice names each source onoise_ and the device, whose hierarchical names carry a
    one-letter type first (onoise_n.xdut.xref.xm1..., onoise_r.xdut.xfilter.xc1.r1...). Returns
    (frequency, total, {label: density}) as power densities; devices that match no group go under
    'other'. Each device's own total is dropped in favour of its parts, and the parts must add up to
    onoise_spectrum within 1%."""
    frequency = np.real(plot["frequency"])
    total = np.real(plot["onoise_spectrum"]) ** 2
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise NoiseError("the plot holds no device contributions (run .noise with a summary)")
    parts = {name for name in names if not any(other.startswith(name + "_") for other in names)}
    densities = {label: np.zeros_like(frequency) for label in list(groups) + ["other"]}
    for name, column in plot.columns():
        if name not in parts:
            continue
        path = name[len("onoise_"):]
        if len(path) > 2 and path[1] == ".":
            path = path[2:]
        label = next((label for label, start in groups.items() if path.startswith(start)), "other")
        densities[label] = densities[label] + np.real(column) ** 2
    added = sum(densities.values())
    if not np.allclose(added, total, rtol=0.01, atol=0):
        worst = np.max(np.abs(added / total - 1))
        raise NoiseError(f"device contributions add up to the total only within {worst:.1%}")
    return frequency, total, densities


def density_at(frequency, density, at):
    """Power density at the frequencies at, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise NoiseError("frequency outside the .noise sweep")
    if np.any(density <= 0):
        raise NoiseError("a density is not positive")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def integrated_rms(frequency, density, low, high, points=2000):
    """Square root of the density integrated from low to high."""
    if not 0 < low < high:
        raise NoiseError("bad band")
    grid = np.logspace(np.log10(low), np.log10(high), points)
    return float(np.sqrt(np.trapezoid(density_at(frequency, density, grid), grid)))


def refresh_output(frequency, floor, reference_out, reference_hold, reference_gate, fold, corner_hz, dc_gain,
                   filter_resistance, temperature_c, refresh_hz):
    """Output density of the refresh mode on the frequency grid of the closed-switch .noise.

    floor: output density of every device outside the reference and the filter; reference_out, reference_hold, reference_gate: the
    reference's share at the output, the hold node and pgate, switch closed; fold: {k: ratio} of the
    folded transfer |Hk|^2 to the baseband |H0|^2 for an input at k fs + f (k > 0) or |k| fs - f
    (k < 0); corner_hz and dc_gain: the single-pole fit of H0; filter_resistance: the white R/m source
    that the rppd and switches make in refresh, shaped by the same pole.

    Returns (refresh density, {part: density}), where the parts are floor, reference and filter."""
    frequency = np.asarray(frequency, dtype=float)
    if corner_hz <= 0 or dc_gain <= 0 or filter_resistance <= 0:
        raise NoiseError("bad filter fit")
    if not fold:
        raise NoiseError("no folded transfer")
    transconductance = reference_out / reference_hold
    baseband = dc_gain ** 2 / (1 + (frequency / corner_hz) ** 2)

    # the reference's noise reaches the hold node at baseband and folded down from the sidebands
    gate = np.array(reference_gate, dtype=float)
    folded = np.zeros_like(frequency)
    for k, ratio in fold.items():
        source = abs(k) * refresh_hz + np.sign(k) * frequency
        inside = (source >= frequency[0]) & (source <= frequency[-1])
        folded[inside] += ratio * density_at(frequency, gate, source[inside])
        # beyond the sweep the anti-alias pole has removed the noise, so nothing is added there
    reference_hold_refresh = baseband * (gate + folded)

    # the switched rppd is a white R/m source behind the fitted pole
    kelvin = temperature_c + 273.15
    filter_hold = 4 * BOLTZMANN * kelvin * filter_resistance / (1 + (frequency / corner_hz) ** 2)

    parts = {
        "floor": floor,
        "reference": transconductance * reference_hold_refresh,
        "filter": transconductance * filter_hold,
    }
    return sum(parts.values()), parts
