"""Curves of the datasheet, from the sweeps of make datasheet-curves and the records of a sign-off run."""

import argparse
import pathlib
import re
import sys

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
CODES = range(16)
MID_CODE = 8
DPI = 100
SIZE = (6.4, 4.0)  # inches
RAMP_US = 10.0
BAND = (1e3, 1e6)
SPOT = 1e4


class CurveError(ValueError):
    pass


# RECORDS

def columns(path, count):
    """A wrdata or savetxt record as an array of count columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: expected at least two rows of {count} finite columns")
    return data


def printed(log, name):
    """Every value that a run's log prints as 'name = number'."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {log}: {error}") from error
    try:
        values = [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", text)]
    except ValueError as error:
        raise CurveError(f"{log}: {error}") from None
    if not values:
        raise CurveError(f"{log} prints no {name}")
    return values


def iv_curves(sweeps):
    curves = {}
    for corner in CORNERS:
        data = columns(pathlib.Path(sweeps) / "iv" / "spec" / "iv" / corner / "iv.dat", 4)
        if np.any(np.diff(data[:, 1]) < -1e-9) or data[0, 1] > 0.01 or data[-1, 1] < 1.29:
            raise CurveError(f"the output sweep at {corner} does not run from 0 to 1.3 V")
        curves[corner] = (data[:, 1], -data[:, 3] * 1e6)
    return curves


def trim_curves(sweeps):
    folder = pathlib.Path(sweeps) / "code_sweep" / "spec" / "code_sweep"
    curves = {}
    for corner in CORNERS:
        currents = []
        for code in CODES:
            runs = [path for path in folder.glob(f"{corner}_code_*") if float(path.name.rsplit("_", 1)[1]) == code]
            if len(runs) != 1:
                raise CurveError(f"{len(runs)} runs of code {code} at {corner} in {folder}")
            outputs = printed(runs[0] / "run.log", "iout_ua")
            if len(outputs) != 4:
                raise CurveError(f"{runs[0]} prints {len(outputs)} output currents")
            currents.append(float(np.mean(outputs)))
        curves[corner] = np.array(currents)
    return curves


def powerup_record(sweeps):
    data = columns(pathlib.Path(sweeps) / "powerup" / "spec" / "powerup" / "tt" / "powerup.dat", 12)
    return {"time_us": data[:, 0] * 1e6, "vdd": data[:, 1], "bias_ok": data[:, 3], "ready": data[:, 9],
            "iout0_ua": -data[:, 11] * 1e6}


def noise_density(ci_run, sweeps):
    """(frequency, closed, refresh, where): the densities in A/rtHz and the run that holds them."""
    in_ci = pathlib.Path(ci_run) / "signoff" / "baylof" / "spec" / "noise" / "tt" / "density.txt"
    local = pathlib.Path(sweeps) / "noise" / "spec" / "noise" / "tt" / "density.txt"
    path, where = (in_ci, "ci") if in_ci.is_file() else (local, "sweeps")
    data = columns(path, 3)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1:] <= 0):
        raise CurveError(f"{path}: frequency must rise and densities be positive")
    if data[0, 0] > BAND[0] or data[-1, 0] < BAND[1]:
        raise CurveError(f"{path} does not cover 1 kHz to 1 MHz")
    return data[:, 0], data[:, 1], data[:, 2], where


# PLOTS
# matplotlib is imported here alone, so the readers and their tests run where it is not installed.

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def figure(label):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=SIZE)
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.35")
    return fig, axes


def save(fig, path):
    plt = pyplot()
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_iv(curves, label, path):
    fig, axes = figure(label)
    for corner, (voltage, current) in curves.items():
        axes.plot(voltage, current, label=corner)
    axes.axvspan(0.4, 1.0, color="0.92", zorder=0, label="specified output range")
    axes.set_xlabel("output voltage, V")
    axes.set_ylabel("output current, uA")
    axes.set_xlim(0, 1.3)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower right")
    axes.set_title("iout0 against its voltage, mid code, reset held")
    save(fig, path)


def plot_trim(curves, label, path):
    fig, axes = figure(label)
    for corner, currents in curves.items():
        axes.plot(list(CODES), currents, "o-", markersize=3, label=corner)
    axes.axhline(10, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("output current at 0.4 V, uA")
    axes.set_xticks(list(CODES))
    axes.grid(True, alpha=0.4)
    axes.legend()
    axes.set_title("Trim transfer, reset held")
    save(fig, path)


def plot_noise(frequency, closed, refresh, label, path):
    fig, axes = figure(label)
    axes.loglog(frequency, closed * 1e12, label="switch held closed")
    axes.loglog(frequency, refresh * 1e12, label="in refresh, one clock in eight")
    axes.axvspan(*BAND, color="0.94", zorder=0)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("output noise, pA/rtHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Output noise density at tt (estimate)")
    save(fig, path)


def plot_powerup(record, label, path):
    plt = pyplot()
    fig, (volts, current) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=(3, 2))
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.35")
    time = record["time_us"]
    volts.plot(time, record["vdd"], label="vdd")
    volts.plot(time, record["bias_ok"], label="bias_ok")
    volts.plot(time, record["ready"], label="ready")
    volts.set_ylabel("V")
    volts.legend(loc="center right")
    volts.grid(True, alpha=0.4)
    volts.set_title("Power-up at tt, 10 us supply ramp, mid code")
    current.plot(time, record["iout0_ua"], color="C3", linewidth=0.6)
    current.set_ylabel("iout0, uA")
    current.set_xlabel("time, us")
    current.set_ylim(0, 12)
    current.grid(True, alpha=0.4)
    save(fig, path)


# FIGURES FOR THE TEXT

def crossing(time, wave, level, after):
    above = (wave > level) & (time >= after)
    if not np.any(above):
        raise CurveError("a pin of the power-up record never rises")
    return float(time[np.argmax(above)])


def summary_rows(iv, trim, frequency, closed, refresh, record):
    rows = []
    for corner in CORNERS:
        currents = trim[corner]
        steps = -np.diff(currents) / currents[:-1] * 100
        if np.any(steps <= 0):
            raise CurveError(f"the trim transfer at {corner} is not monotonic")
        voltage, current = iv[corner]
        at = np.interp([0.4, 1.0], voltage, current)
        rows.append([corner, f"{currents[0]:.2f}", f"{currents[MID_CODE]:.2f}", f"{currents[-1]:.2f}",
                     f"{steps.min():.2f} to {steps.max():.2f}", f"{100 * (at[1] / at[0] - 1):.2f}"])
    time, vdd = record["time_us"], record["vdd"][-1]
    bias_ok = crossing(time, record["bias_ok"], vdd / 2, RAMP_US / 2) - RAMP_US
    ready = crossing(time, record["ready"], vdd / 2, 0.0) - RAMP_US
    spot = [float(np.exp(np.interp(np.log(SPOT), np.log(frequency), np.log(density)))) * 1e12
            for density in (closed, refresh)]
    return rows, {"bias_ok": bias_ok, "ready": ready, "closed": spot[0], "refresh": spot[1]}


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def image(name, caption):
    return [f".. figure:: {name}", "   :width: 600px", "", f"   {caption}", ""]


def write_rst(path, rows, spot, sweeps_label, noise_label):
    text = [f".. Generated by doc/curves.py from make datasheet-curves ({sweeps_label}) and {noise_label}.",
            "   Regenerate it with make datasheet-curves; never edit it by hand.", ""]
    text += image("curve_iv.png", f"Output current against output voltage, bench iv, {sweeps_label}.")
    text += image("curve_trim.png", "Trim transfer at each corner's supply and temperature, outputs at 0.4 V, "
                  f"bench code_sweep, {sweeps_label}.")
    text += list_table(
        f"Trim and output resistance ({sweeps_label})",
        ["Corner", "Code 0, uA", "Code 8, uA", "Code 15, uA", "Step, % of current", "Change from 0.4 to 1.0 V, %"], rows)
    text += image("curve_noise.png", f"Output noise density at tt, noise bench, {noise_label}. An estimate.")
    text += [f"At 10 kHz the estimate is {spot['refresh']:.2f} pA/rtHz in refresh against "
             f"{spot['closed']:.2f} pA/rtHz with the switch held closed.", ""]
    text += image("curve_powerup.png", f"Power-up at tt, bench powerup, {sweeps_label}.")
    text += [f"bias_ok rises {spot['bias_ok']:.1f} us and ready {spot['ready']:.1f} us after the end of the "
             f"ramp in this run.", ""]
    pathlib.Path(path).write_text("\n".join(text).rstrip() + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ci-run", required=True, help="build folder of the sign-off run")
    parser.add_argument("--ci-revision", required=True)
    parser.add_argument("--sweeps", required=True, help="build/datasheet of make datasheet-curves")
    parser.add_argument("--output", required=True, help="folder of the PNGs and curves.rst")
    options = parser.parse_args(arguments)
    try:
        revision = (pathlib.Path(options.sweeps) / "revision").read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", revision):
            raise CurveError(f"unreadable revision {revision!r} of the sweeps")
        if not re.fullmatch(r"[0-9a-f]{7,40}", options.ci_revision):
            raise CurveError(f"unreadable revision {options.ci_revision!r} of the sign-off run")
        sweeps_label = f"extracted core, revision {revision}"
        iv = iv_curves(options.sweeps)
        trim = trim_curves(options.sweeps)
        record = powerup_record(options.sweeps)
        frequency, closed, refresh, where = noise_density(options.ci_run, options.sweeps)
        noise_label = (f"CI run of revision {options.ci_revision}" if where == "ci"
                       else f"one noise run at tt of revision {revision}") + ", extracted core"
        rows, spot = summary_rows(iv, trim, frequency, closed, refresh, record)
    except (CurveError, OSError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(options.output)
    plot_iv(iv, f"bench iv, tt, ss_cold, ff_hot, {sweeps_label}", output / "curve_iv.png")
    plot_trim(trim, f"bench code_sweep, tt, ss_cold, ff_hot, {sweeps_label}", output / "curve_trim.png")
    plot_noise(frequency, closed, refresh, f"noise bench, tt, {noise_label}, estimate", output / "curve_noise.png")
    plot_powerup(record, f"bench powerup, tt, {sweeps_label}", output / "curve_powerup.png")
    write_rst(output / "curves.rst", rows, spot, sweeps_label, noise_label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
