"""Filter runs: bias_filter's block figures and its multitone transfer in refresh, at one corner."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import filter_transfer as transfer  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.raw import read_columns  # noqa: E402

REFRESH_HZ = 1e6
DUTY = 1 / 8
SOURCE_RESISTANCE = 33e3  # 1/gm of the reference's PMOS diode at tt
STIFF_SOURCE = 100.0
BRANCH_CURRENT = 2.5e-6

# TONE PLAN
RESOLUTION_HZ = 1e3  # a 1 ms window, about 5 CPU minutes
BASEBAND_BINS = [1, 2, 3, 5, 8, 13, 21]
# The weakest folds (largest |k|) get the lowest output bins, where the hold node passes most.
FOLD_BINS = {8: 4, -8: 6, 7: 7, -7: 9, 6: 10, -6: 11, 5: 12, -5: 14, 4: 15, -4: 16, 3: 17, -3: 18,
             2: 19, -2: 20, 1: 22, -1: 23}
TONE_AMPLITUDE = 1e-3  # at vin, each tone
TONE_SEED = 11
# The buffers' edges take most of the run's time points, and reltol 1e-5 doubled them against the
# header's 1e-4. At a 10 ns step gear made the fold ratios of the k = 8 tones four times too large,
# and trapezoidal integration, which keeps a tone's amplitude, holds them.
MAX_STEP = 10e-9
TONE_RELTOL = 1e-4
TONE_METHOD = "trap"
SAMPLE_STEP = 1e-9  # uniform grid of the tone analysis

# BLOCK RUNS
DRIFT_STEP = 10e-3
DRIFT_PERIODS = 5
DRIFT_RELTOL = 1e-5
DRIFT_MAX_STEP = 2e-9
IAC_HZ = 1e4


def fixture(source_resistance, refresh, bypass="low", tones=(), load=True):
    """bias_filter on a pgate line, its hold node on the Ms gates of cascode_bias.

    The pgate level is a mirror unit of the reference at its branch current, buffered so that
    source_resistance with the anti-alias capacitor alone sets the line's impedance. refresh is
    "high", "low" or (period, on_time); every digital input passes through the kit's buffer."""
    lines = [
        "Vsupply vdd 0 {vdd}",
        "XMdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
        f"Idiode pdiode 0 {BRANCH_CURRENT:g}",
        "Ebuffer tone0 0 pdiode 0 1",
    ]
    for index, (frequency, amplitude, phase) in enumerate(tones):
        lines.append(f"Vtone{index + 1} tone{index} tone{index + 1} sin(0 {amplitude:.6g} {frequency:.12g} 0 0 {phase:.4f})")
    lines += [
        f"Rsource tone{len(tones)} vin {source_resistance:g}",
        "Xantialias0 vin vdd cap_cmim w=40.8u l=81.6u",
        "Xantialias1 vin vdd cap_cmim w=40.8u l=81.6u",
    ]
    if refresh in ("high", "low"):
        lines.append(f"Rrefresh rin {'vdd' if refresh == 'high' else '0'} 1k")
    else:
        period, on_time = refresh
        lines += [
            f"Vrefresh rsrc 0 pulse(0 {{vdd}} {period - on_time:g} 100p 100p {on_time - 100e-12:g} {period:g})",
            "Rrefresh rsrc rin 1k",
        ]
    lines += [
        "Xbuf_refresh refresh rin vdd 0 sg13g2_buf_2",
        f"Rbypass bin {'vdd' if bypass == 'high' else '0'} 1k",
        "Xbuf_bypass bypass bin vdd 0 sg13g2_buf_2",
        "Xfilter vdd 0 refresh bypass vin hold bias_filter",
    ]
    if load:
        # range 10b, the setting of every specification row
        lines += ["Rrange1 range1 vdd 1k", "Rrange0 range0 0 1k", "Rpd_load pd_load 0 1k",
                  "Xload vdd 0 vin hold vbn vcn range0 range1 pd_load cascode_bias"]
    return "\n".join(lines) + "\n"


# BLOCK FIGURES

def resistances(folder, header_text, netlist, source_resistance=SOURCE_RESISTANCE):
    """pgate level, both switches, the rppd and the bypass gate, from small currents out of the hold node."""
    closed = fixture(source_resistance, "high") + """
Itest hold 0 100n
.control
op
let pgate = v(pdiode)
let ron_input = (v(vin) - v(xfilter.a)) / 100n
let r_poly = (v(xfilter.a) - v(xfilter.b)) / 100n
let ron_output = (v(xfilter.b) - v(hold)) / 100n
print pgate ron_input r_poly ron_output
.endc
"""
    log = ngspice.run(folder, "filter_switches", "bias_filter, refresh closed", header_text, netlist, closed)
    figures = {name: ngspice.value(log, name) for name in ("pgate", "ron_input", "r_poly", "ron_output")}
    bypass = fixture(source_resistance, "low", bypass="high") + """
Itest hold 0 1u
.control
op
let ron_bypass = (v(vin) - v(hold)) / 1u
print ron_bypass
.endc
"""
    log = ngspice.run(folder, "filter_bypass", "bias_filter, bypass closed", header_text, netlist, bypass)
    figures["ron_bypass"] = ngspice.value(log, "ron_bypass")
    return figures


def hold_node(folder, header_text, netlist, load=True, source_resistance=SOURCE_RESISTANCE):
    """Leakage into the hold node (positive charges it) and its capacitance, every switch open and
    the hold node held at the input's level."""
    body = fixture(source_resistance, "low", load=load) + f"""
Ecopy copy 0 vin 0 1
Vhold hold copy dc 0 ac 1
.control
op
let leakage = i(Vhold)
print leakage
ac lin 1 {IAC_HZ:g} {IAC_HZ:g}
let capacitance = -imag(i(Vhold)) / (2 * pi * {IAC_HZ:g})
print capacitance
.endc
"""
    name = "filter_leakage" if load else "filter_leakage_unloaded"
    log = ngspice.run(folder, name, "bias_filter, switches open", header_text, netlist, body)
    return ngspice.value(log, "leakage"), ngspice.value(log, "capacitance")


def drift_run(folder, header_text, netlist, name, hold_start, period, source_resistance=SOURCE_RESISTANCE):
    """Hold voltage in refresh from hold_start, DRIFT_PERIODS + 1 periods. Returns (time, hold, vin)."""
    record = f"{name}.dat"
    stop = (DRIFT_PERIODS + 1) * period
    body = fixture(source_resistance, (period, period * DUTY)) + f"""
.ic v(hold)={hold_start:.9f}
.options reltol={DRIFT_RELTOL:g}
.control
save v(hold) v(vin)
tran 1n {stop:g} 0 {DRIFT_MAX_STEP:g}
wrdata {record} v(hold) v(vin)
.endc
"""
    ngspice.run(folder, name, "bias_filter in refresh", header_text, netlist, body)
    data = read_columns(pathlib.Path(folder) / record, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def block_figures(folder, header_text, netlist, source_resistance=SOURCE_RESISTANCE, full=False):
    """Switch resistances, leakage and capacitance of the hold node, and its conductance in refresh.

    Cx is taken as (G - m/R)/fs. full adds a second refresh rate of the same duty, which gives Cx
    on its own, and a run with the hold node at the input for the net charge and the spur."""
    figures = resistances(folder, header_text, netlist, source_resistance)
    pgate = figures["pgate"]
    figures["resistance"] = figures["r_poly"] + figures["ron_input"] + figures["ron_output"]
    figures["leakage"], figures["capacitance"] = hold_node(folder, header_text, netlist)
    figures["leakage_filter"], _ = hold_node(folder, header_text, netlist, load=False)
    capacitance = figures["capacitance"]

    # CONDUCTANCE IN REFRESH
    # These runs use a stiff pgate line, because the real one sags during each on-window and would
    # put its own share into G and Cx.
    conductances = {}
    for rate in (REFRESH_HZ, REFRESH_HZ / 2) if full else (REFRESH_HZ,):
        period = 1 / rate
        runs = []
        for sign in (-1, 1):
            time, hold, _ = drift_run(folder, header_text, netlist, f"filter_drift_{rate / 1e3:.0f}k_{sign:+d}",
                                      pgate + sign * DRIFT_STEP, period, STIFF_SOURCE)
            drift, level = transfer.drift_per_period(time, hold, period, period / 2, 1, DRIFT_PERIODS - 1)
            runs.append((drift, level - pgate))
        conductances[rate] = transfer.conductance(runs[0], runs[1], capacitance, period)
    figures["conductance"] = conductances[REFRESH_HZ]
    figures["switched_capacitance"] = (figures["conductance"] - DUTY / figures["resistance"]) / REFRESH_HZ
    figures["hold_offset"] = figures["leakage"] / figures["conductance"]
    if not full:
        return figures
    figures["switched_capacitance_two_rates"] = transfer.switched_capacitance(
        conductances[REFRESH_HZ], REFRESH_HZ, conductances[REFRESH_HZ / 2], REFRESH_HZ / 2)

    # NET CHARGE AND SPUR, HOLD NODE AT THE INPUT
    period = 1 / REFRESH_HZ
    time, hold, _ = drift_run(folder, header_text, netlist, "filter_drift_at_input", pgate, period, source_resistance)
    drift, _ = transfer.drift_per_period(time, hold, period, period / 2, 1, DRIFT_PERIODS - 1)
    figures["charge"] = drift * capacitance - figures["leakage"] * period
    last = time >= DRIFT_PERIODS * period
    figures["spur"] = float(np.ptp(hold[last]))
    # the same with the sub-nanosecond edge spikes averaged over 10 ns, far above any pole that follows
    grid = np.arange(DRIFT_PERIODS * period, (DRIFT_PERIODS + 1) * period, 0.5e-9)
    smooth = np.convolve(np.interp(grid, time, hold), np.ones(20) / 20, mode="valid")
    figures["spur_smoothed"] = float(np.ptp(smooth))
    before = np.interp(DRIFT_PERIODS * period - 2 * period * DUTY, time, hold)
    during = np.interp((DRIFT_PERIODS + 1) * period - period * DUTY / 2, time, hold)
    figures["window_step"] = float(during - before)
    return figures


# MULTITONE TRANSFER

def plan():
    return transfer.tone_plan(RESOLUTION_HZ, REFRESH_HZ, BASEBAND_BINS, FOLD_BINS)


def source_tones(tones, source_resistance, amplitude):
    """Source amplitude and phase of each tone, raised by the anti-alias pole so that vin sees about
    the same amplitude at every tone. Phases are seeded."""
    pole = 1 / (2 * math.pi * source_resistance * 10e-12)
    phases = np.random.default_rng(TONE_SEED).uniform(0, 360, len(tones))
    return [(source_hz, amplitude * math.hypot(1, source_hz / pole), phase)
            for (_, _, source_hz), phase in zip(tones, phases)]


def tone_run(folder, header_text, netlist, hold_start, source_resistance=SOURCE_RESISTANCE,
             amplitude=TONE_AMPLITUDE, name="filter_tones"):
    """One transient over the window from the DC steady state. Returns (time, vin, hold)."""
    record = f"{name}.dat"
    length = 1 / RESOLUTION_HZ
    body = fixture(source_resistance, (1 / REFRESH_HZ, DUTY / REFRESH_HZ),
                   tones=source_tones(plan(), source_resistance, amplitude)) + f"""
.ic v(hold)={hold_start:.9f}
.options reltol={TONE_RELTOL:g} method={TONE_METHOD}
.control
set num_threads=1
save v(vin) v(hold)
tran 1n {length * 1.0001:g} 0 {MAX_STEP:g}
rusage all
wrdata {record} v(vin) v(hold)
.endc
"""
    ngspice.run(folder, name, "bias_filter, multitone in refresh", header_text, netlist, body, timeout=7200)
    data = read_columns(pathlib.Path(folder) / record, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def analyse(time, vin, hold, decay_guess_s):
    """Transfers, pole fit and fold ratios of one tone run."""
    tones = plan()
    length = 1 / RESOLUTION_HZ
    grid, vin_uniform = transfer.uniform(time, vin, length, SAMPLE_STEP)
    _, hold_uniform = transfer.uniform(time, hold, length, SAMPLE_STEP)
    inputs = transfer.phasors(grid, vin_uniform, [source for _, _, source in tones], length)
    decay = decay_guess_s
    for _ in range(3):
        outputs, transient = transfer.phasors_without_decay(grid, hold_uniform, [out for _, out, _ in tones], length, decay)
        baseband, folded = transfer.transfers(tones, inputs, outputs)
        frequency = np.array(sorted(baseband))
        dc_gain, corner = transfer.fit_single_pole(frequency, [baseband[each] for each in frequency])
        decay = 1 / (2 * math.pi * corner)
    return {
        "baseband": baseband,
        "folded": folded,
        "dc_gain": dc_gain,
        "corner_hz": corner,
        "fold": transfer.fold_ratios(folded, dc_gain, corner),
        "transient_v": transient,
    }


def filter_transfer(folder, header_text, netlist, source_resistance=SOURCE_RESISTANCE, amplitude=TONE_AMPLITUDE,
                    figures=None):
    """Block figures and the multitone transfer at one corner, in the form that the noise estimate takes."""
    if figures is None:
        figures = block_figures(folder, header_text, netlist, source_resistance)
    capacitance = figures["capacitance"]
    start = figures["pgate"] + figures["hold_offset"] + figures.get("charge", 0.0) * REFRESH_HZ / figures["conductance"]
    time, vin, hold = tone_run(folder, header_text, netlist, start, source_resistance, amplitude)
    result = analyse(time, vin, hold, capacitance / figures["conductance"])
    filter_resistance = figures["resistance"] / DUTY
    result.update(
        filter_resistance=filter_resistance,
        kt_over_c=transfer.kt_over_c_ratio(filter_resistance, capacitance, result["dc_gain"], result["corner_hz"]),
        predicted_corner_hz=transfer.predicted_corner(figures["resistance"], capacitance,
                                                      figures["switched_capacitance"], DUTY, REFRESH_HZ),
        block=figures,
    )
    return result


def report(result):
    """Figure lines of a filter_transfer result."""
    block = result["block"]
    lines = [
        f"ron_input_kohm = {block['ron_input'] / 1e3:.4f}",
        f"ron_output_kohm = {block['ron_output'] / 1e3:.4f}",
        f"ron_bypass_kohm = {block['ron_bypass'] / 1e3:.4f}",
        f"r_poly_kohm = {block['r_poly'] / 1e3:.3f}",
        f"hold_capacitance_pf = {block['capacitance'] * 1e12:.4f}",
        f"hold_leakage_pa = {block['leakage'] * 1e12:.3f}",
        f"hold_leakage_filter_pa = {block['leakage_filter'] * 1e12:.3f}",
        f"hold_offset_mv = {block['hold_offset'] * 1e3:.4f}",
        f"refresh_conductance_ns = {block['conductance'] * 1e9:.3f}",
        f"switched_capacitance_ff = {block['switched_capacitance'] * 1e15:.3f}",
    ]
    if "charge" in block:
        lines += [
            f"switched_capacitance_two_rates_ff = {block['switched_capacitance_two_rates'] * 1e15:.3f}",
            f"refresh_charge_fc = {block['charge'] * 1e15:.4f}",
            f"charge_offset_mv = {block['charge'] * REFRESH_HZ / block['conductance'] * 1e3:.4f}",
            f"hold_spur_uv = {block['spur'] * 1e6:.2f}",
            f"hold_spur_smoothed_uv = {block['spur_smoothed'] * 1e6:.2f}",
            f"window_step_uv = {block['window_step'] * 1e6:.2f}",
        ]
    lines += [
        f"dc_gain = {result['dc_gain']:.5f}",
        f"corner_hz = {result['corner_hz']:.2f}",
        f"predicted_corner_hz = {result['predicted_corner_hz']:.2f}",
        f"corner_error_pct = {100 * (result['corner_hz'] / result['predicted_corner_hz'] - 1):.3f}",
        f"kt_over_c_ratio = {result['kt_over_c']:.4f}",
        f"fold_gain = {transfer.folded_gain(result['fold']):.4f}",
        f"transient_uv = {result['transient_v'] * 1e6:.3f}",
    ]
    for frequency, gain in sorted(result["baseband"].items()):
        lines.append(f"h0_gain_{frequency / 1e3:g}k = {abs(gain):.5f}")
        lines.append(f"h0_phase_{frequency / 1e3:g}k_deg = {math.degrees(np.angle(gain)):.3f}")
    for k in sorted(result["fold"]):
        lines.append(f"fold_{'minus' if k < 0 else 'plus'}{abs(k)} = {result['fold'][k]:.5f}")
    return lines


def main():
    env = ngspice.corner()
    text = ngspice.header(env["header"])
    figures = block_figures(env["dir"], text, env["netlist"], full=True)
    result = filter_transfer(env["dir"], text, env["netlist"], figures=figures)
    for line in report(result):
        print(line)
    transfer.check_kt_over_c(result["kt_over_c"])
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, transfer.TransferError, ValueError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
