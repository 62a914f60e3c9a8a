"""Model bench: block runs for the real-number model's parameters, the model in Icarus, and one check
of its settled current against the whole circuit.

The check starts the whole circuit in refresh with the hold node at the steady state that the
filter's block runs give, runs it for a few refresh periods, and compares its mean output currents
over the last period with the model's settled current at mid code. It also prints the whole
circuit's own drift per refresh there, which is near zero only if that start is its steady state.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import circuit  # noqa: E402
from measure import icarus, model, ngspice  # noqa: E402
from measure.raw import read_columns  # noqa: E402

MID_CODE = 8
VOUT = 0.4
HOLD_STEP = 0.010     # V, hold start either side of pgate
SHOOT_PERIODS = 8
CHECK_PERIODS = 4
RAMP = 10e-6
TRIP_RAMP = 100e-6
TRIP_TO = 1.2         # V at the end of the trip ramp
TRIP_THRESHOLD = 0.5  # V on bias_ok
DIDV_STEP = 0.005     # V
BYPASS_RUN = 6e-6
BYPASS_FIT = (2e-6, 6e-6)
HELD_RUN = 4e-6
HELD_FIT = (1e-6, 4e-6)
STOPPED_RUN = 12e-6
STOPPED_FIT = (2e-6, 12e-6)
WATCH_STOP_HIGH = 30e-6  # the clock stops high here, after the reference has settled
WATCH_STOP_LOW = 50e-6
WATCH_STOP = 10e-6
WATCH_RUN = 65e-6
WATCH_QUIET = 20e-6      # no rise of clk_lost is allowed from here to the first stop

MODEL_FILES = [ngspice.ROOT / "model" / "baylof_model.sv", ngspice.ROOT / "rtl" / "refresh_sequencer.sv",
               ngspice.ROOT / "benches" / "model_tb.sv"]


# CURRENT TABLE AND SLOPE

def table_body(vout, start_guess=circuit.START_LATCHED):
    """Whole circuit with refresh and bypass held closed, an operating point at every code.

    A second copy of cascode_bias and output_mirrors has its pgate, hold and range inputs on sources
    through 1 kOhm, for the slope of the output current with the hold voltage alone and for the
    ratio of each range to range 10b."""
    trims = "\n".join(f"Vtrim{bit} t{bit} 0 0\nRtrim{bit} t{bit} trim{bit} 1k" for bit in range(4))
    steps = []
    for code in range(16):
        for bit in range(4):
            steps.append(f"alter vtrim{bit} dc = {'vdd_value' if (code >> bit) & 1 else '0'}")
        steps.append("op")
        steps.append(f"let current_{code} = -i(vout0)")
        steps.append(f"let pgate_{code} = v(xdut.pgate)")
        steps.append(f"print current_{code} pgate_{code}")
        if code == MID_CODE:
            # vectors live in the plot of their own op, so the hold voltages pass as variables
            steps.append(f"let hold_low = pgate_{code} - {DIDV_STEP:g}")
            steps.append(f"let hold_high = pgate_{code} + {DIDV_STEP:g}")
            steps.append(f"set pgate_value = $&pgate_{code}")
            steps.append("set hold_low = $&hold_low")
            steps.append("set hold_high = $&hold_high")
            for name in ("low", "high"):
                steps.append("alter vslope_pgate dc = $pgate_value")
                steps.append(f"alter vslope_hold dc = $hold_{name}")
                steps.append("op")
                steps.append(f"let slope_{name} = -i(vslope0)")
                steps.append(f"print slope_{name}")
            steps.append("alter vslope_hold dc = $pgate_value")
            for range_code in range(4):
                for bit in (1, 0):
                    steps.append(f"alter vslope_range{bit} dc = {'vdd_value' if (range_code >> bit) & 1 else '0'}")
                steps.append("op")
                steps.append(f"let range_current_{range_code} = -i(vslope0)")
                steps.append(f"print range_current_{range_code}")
            steps.append("alter vslope_range1 dc = vdd_value")
            steps.append("alter vslope_range0 dc = 0")
    control = "\n".join(steps)
    return f"""
Vsupply vdd 0 {{vdd}}
.csparam vdd_value={{vdd}}
{trims}
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
{ngspice.mode_pins()}
Rclk clk 0 1k
{circuit.CLOCK_LOW_START}
{circuit.PGATE_NODESET}
{start_guess}
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{circuit.DUT}
{circuit.outputs(vout)}

* SLOPE FIXTURE
Vslope_pgate slope_pgate_source 0 0.6
Rslope_pgate slope_pgate_source slope_pgate 1k
Vslope_hold slope_hold_source 0 0.6
Rslope_hold slope_hold_source slope_hold 1k
Vslope_range1 slope_range1_source 0 {{vdd}}
Rslope_range1 slope_range1_source slope_range1 1k
Vslope_range0 slope_range0_source 0 0
Rslope_range0 slope_range0_source slope_range0 1k
Rslope_pd slope_pd 0 1k
Xslope_cascode vdd 0 slope_pgate slope_hold slope_vbn slope_vcn slope_range0 slope_range1 slope_pd cascode_bias
Xslope_mirrors vdd 0 slope_vbn slope_vcn slope_pd slope0 slope1 slope2 slope3 output_mirrors
{chr(10).join(f"Vslope{index} slope{index} 0 {vout:g}" for index in range(4))}

.control
set num_threads=1
{control}
.endc
"""


def current_table(env):
    """The current table at every temperature, and the range ratios at the corner's own."""
    values = {}
    for label, temp in model.TEMPERATURES.items():
        text = ngspice.header(env["header"], temp=temp)
        # The start-up's running state as a first guess solved the table at -20 C at tt but left one
        # of its operating points unsolved at ss_cold, where the table solves without it (CI runs
        # of 28598ab and 91d6eb6). A guess does not move a solved operating point.
        try:
            log = ngspice.run(env["dir"], f"table_{label}", "Baylof current table, reset held", text, env["netlist"],
                              table_body(VOUT))
        except ngspice.SimulationError:
            log = ngspice.run(env["dir"], f"table_{label}_unguessed", "Baylof current table, reset held", text,
                              env["netlist"], table_body(VOUT, start_guess=""))
        for code in range(16):
            values[f"current_{label}_{code}"] = ngspice.value(log, f"current_{code}")
            values[f"pgate_{label}_{code}"] = ngspice.value(log, f"pgate_{code}")
        slope = ngspice.value(log, "slope_high") - ngspice.value(log, "slope_low")
        values[f"didv_{label}"] = slope / (2 * DIDV_STEP)
        if temp == env["temp"]:
            currents = [ngspice.value(log, f"range_current_{range_code}") for range_code in range(4)]
            for range_code, current in enumerate(currents):
                values[f"range_ratio_{range_code}"] = current / currents[2]
        if not 2e-6 < values[f"current_{label}_{MID_CODE}"] < 40e-6:
            raise model.ModelError(f"mid-code current {values[f'current_{label}_{MID_CODE}']:g} A at {temp:g} C")
    return values


# FILTER RUNS

def switches_body(refresh, bypass, hold, stop, record, step="2n"):
    """Whole circuit at the corner's supply with refresh and bypass high or low through the kit's
    buffers, hold node started at hold volts. Writes time, hold and pgate to record."""
    levels = {True: "hi", False: "lo"}
    return f"""
Vsupply vsrc 0 {{vdd}}
Rsupply vsrc vdd 1
{ngspice.trim_pins(MID_CODE)}
Rhigh hi vdd 1k
Rlow lo 0 1k
Xbuf_refresh refresh {levels[refresh]} vdd 0 sg13g2_buf_2
Xbuf_bypass bypass {levels[bypass]} vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
{ngspice.mode_pins()}
Rclk clk 0 1k
{circuit.CLOCK_LOW_START}
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{circuit.DUT}
{circuit.outputs(VOUT)}
.ic v(xdut.pgate_hold)={hold:.6f}
* pgate lies within a few mV of the hold node, a first guess without which the operating point of
* a refresh run at ss_cold went unsolved
.nodeset v(xdut.pgate)={hold:.6f}
.options reltol=1e-5
.control
set num_threads=1
save v(xdut.pgate_hold) v(xdut.pgate)
tran {step} {stop:g}
wrdata {record} v(xdut.pgate_hold) v(xdut.pgate)
.endc
"""


def switch_run(env, name, refresh, bypass, hold, stop):
    record = f"{name}.dat"
    ngspice.run(env["dir"], name, "Baylof hold node, switches static", ngspice.header(env["header"]),
                env["netlist"], switches_body(refresh, bypass, hold, stop, record))
    data = read_columns(pathlib.Path(env["dir"]) / record, 4)
    return data[:, 0], data[:, 1]


def refresh_run(env, name, hold, pgate, periods):
    """Whole circuit in refresh from hold, pgate the operating point's first guess. Returns time, hold
    and the four sunk output currents."""
    record = f"{name}.dat"
    ngspice.run(env["dir"], name, "Baylof, refresh running", ngspice.header(env["header"]), env["netlist"],
                circuit.refresh_running(MID_CODE, VOUT, hold, pgate, periods * circuit.PERIOD, record,
                                        hold_ends=False, latched=False))
    data = read_columns(pathlib.Path(env["dir"]) / record, 16)
    return data[:, 0], data[:, 1], -data[:, 5:13:2]


def filter_parameters(env, pgate):
    values = {}

    # bypass and refresh closed, as in the settle phase
    time, hold = switch_run(env, "bypass", True, True, pgate + 2 * HOLD_STEP, BYPASS_RUN)
    values["tau_bypass"] = model.time_constant(time, hold - pgate, *BYPASS_FIT)

    # refresh held closed, bypass open
    time, hold = switch_run(env, "refresh_held", True, False, pgate + HOLD_STEP, HELD_RUN)
    values["tau_refresh"] = model.time_constant(time, hold - pgate, *HELD_FIT)

    # both open, so the hold node drifts by its leakage alone
    time, hold = switch_run(env, "stopped", False, False, pgate, STOPPED_RUN)
    values["drift"] = model.drift_rate(time, hold, *STOPPED_FIT)

    # refresh pulses from either side of pgate
    errors = []
    for index, start in enumerate((pgate - HOLD_STEP, pgate + HOLD_STEP)):
        time, hold, _ = refresh_run(env, f"shoot_{index}", start, pgate, SHOOT_PERIODS)
        samples = model.before_pulses(time, hold, circuit.PERIOD, 2 * circuit.CLOCK, 1, SHOOT_PERIODS - 1)
        errors.append(samples - pgate)
    step, offset = model.refresh_step(*errors)
    values["step"] = step
    values["charge_step"] = offset - values["drift"] * circuit.PERIOD
    return values, pgate + offset / step


# SUPPLY RAMPS

def trip_body():
    return f"""
Vsupply vsrc 0 pwl(0 0 {TRIP_RAMP:g} {TRIP_TO:g})
Rsupply vsrc vdd 1
{ngspice.trim_pins(MID_CODE)}
Rpd pd 0 1k
Xref vdd 0 trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd 0 trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Cw_pgate pgate 0 15f
.control
set num_threads=1
save v(bias_ok) v(vdd)
tran 20n {TRIP_RAMP:g}
wrdata trip.dat v(bias_ok) v(vdd)
.endc
"""


def startup_body(stop):
    return f"""
Vsupply vsrc 0 pwl(0 0 {RAMP:g} {{vdd}})
Rsupply vsrc vdd 1
{ngspice.trim_pins(MID_CODE)}
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
{ngspice.mode_pins()}
Rclk clk 0 1k
{circuit.CLOCK_LOW_START}
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{circuit.DUT}
{circuit.outputs(VOUT)}
.control
set num_threads=1
save v(bias_ok) v(vdd) v(xdut.pgate)
tran 10n {stop:g}
wrdata startup.dat v(bias_ok) v(vdd) v(xdut.pgate)
.endc
"""


def supply_parameters(env, pgate):
    ngspice.run(env["dir"], "trip", "Baylof bias_ok trip, reference and start-up", ngspice.header(env["header"]),
                env["netlist"], trip_body())
    data = read_columns(pathlib.Path(env["dir"]) / "trip.dat", 4)
    vdd = data[:, 3]
    rise = model.rise_time(data[:, 0], data[:, 1], TRIP_THRESHOLD)
    trip = float(np.interp(rise, data[:, 0], vdd))

    ngspice.run(env["dir"], "startup", "Baylof start-up, reset held", ngspice.header(env["header"]),
                env["netlist"], startup_body(RAMP + 30e-6))
    data = read_columns(pathlib.Path(env["dir"]) / "startup.dat", 6)
    rise = model.rise_time(data[:, 0], data[:, 1], env["vdd"] / 2)
    crossing = RAMP * trip / env["vdd"]
    offset, tau = model.settling(data[:, 0], data[:, 5], pgate, rise)
    return {"trip": trip, "startup_delay": max(rise - crossing, 0.0), "reference_offset": offset,
            "tau_reference": tau}


# CLOCK WATCH

def watch_parameters(env):
    """Detection and release times of the clock watch, the clock stopped high and then low."""
    stops = [(WATCH_STOP_HIGH, WATCH_STOP_HIGH + WATCH_STOP, 1), (WATCH_STOP_LOW, WATCH_STOP_LOW + WATCH_STOP, 0)]
    points = circuit.clock_edges(stops, WATCH_RUN)
    ngspice.run(env["dir"], "watch", "Baylof clock watch with the reference", ngspice.header(env["header"]),
                env["netlist"], circuit.watch_with_reference(MID_CODE, RAMP, WATCH_RUN, points, "watch.dat"))
    data = read_columns(pathlib.Path(env["dir"]) / "watch.dat", 6)
    detect, release = model.clock_watch_times(data[:, 0], data[:, 1], data[:, 3], env["vdd"],
                                              [(start, end) for start, end, _ in stops], WATCH_QUIET)
    return {"clock_detect": max(detect), "clock_release": max(release)}


# MODEL IN ICARUS

def run_model(folder, parameters, vdd):
    executable = pathlib.Path(folder) / "model_tb.vvp"
    icarus.compile_bench("model_tb", MODEL_FILES, executable)
    output, errors = icarus.run_bench(executable, [f"+baylof_params={parameters}", f"+vdd={vdd:g}", f"+code={MID_CODE}"],
                                      folder, log=pathlib.Path(folder) / "model_tb.log")
    if "FATAL" in output + errors:
        raise model.ModelError(f"vvp: {(output + errors).strip()[-300:]}")
    figures = model.model_figures(output)
    for name in ("iout_ua", "refresh_offset_mv", "all_equal", "settle_us"):
        if name not in figures:
            raise model.ModelError(f"the model printed no {name}")
    if figures["all_equal"] != 1:
        raise model.ModelError("the model's four outputs differ")
    return figures


def main():
    env = ngspice.corner()

    # BLOCK RUNS
    values = current_table(env)
    labels = [label for label, temp in model.TEMPERATURES.items() if temp == env["temp"]]
    if len(labels) != 1:
        raise model.ModelError(f"the corner's {env['temp']:g} C is not a temperature of the table")
    pgate = values[f"pgate_{labels[0]}_{MID_CODE}"]
    filters, hold = filter_parameters(env, pgate)
    values.update(filters)
    values.update(supply_parameters(env, pgate))
    values.update(watch_parameters(env))
    for name in ("tau_bypass", "tau_refresh", "step", "charge_step", "drift", "trip", "startup_delay",
                 "reference_offset", "tau_reference", "range_ratio_0", "range_ratio_1", "range_ratio_3",
                 "clock_detect", "clock_release"):
        print(f"{name} = {values[name]:.6g}")

    # MODEL
    parameters = pathlib.Path(env["dir"]) / "baylof_model.params"
    model.write_parameters(parameters, values, env["temp"])
    figures = run_model(env["dir"], parameters, env["vdd"])
    print(f"iout_ua = {figures['iout_ua']:.4f}")
    print(f"refresh_offset_mv = {figures['refresh_offset_mv']:.4f}")
    print(f"model_settle_us = {figures['settle_us']:.3f}")

    # WHOLE CIRCUIT FROM THE BLOCK RUNS' STEADY STATE
    time, hold_wave, currents = refresh_run(env, "check", hold, pgate, CHECK_PERIODS)
    last = (CHECK_PERIODS - 1) * circuit.PERIOD
    window = time >= last
    means = [float(np.trapezoid(currents[window, index], time[window]) / (time[window][-1] - time[window][0]))
             for index in range(4)]
    samples = model.before_pulses(time, hold_wave, circuit.PERIOD, 2 * circuit.CLOCK, 1, CHECK_PERIODS - 1)
    print(f"circuit_hold_offset_mv = {(hold - pgate) * 1e3:.4f}")
    print(f"circuit_drift_uv = {float(np.mean(np.diff(samples))) * 1e6:.3f}")
    for mean in means:
        print(f"circuit_iout_ua = {mean * 1e6:.4f}")
    # the row has a maximum only, so the size of the error is printed
    print(f"error_pct = {abs(model.worst_error_percent(figures['iout_ua'] * 1e-6, means)):.4f}")
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, icarus.IcarusError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
