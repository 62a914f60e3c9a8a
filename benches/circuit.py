"""Deck bodies shared by the command benches: the whole Baylof circuit in its test fixtures."""

import pathlib

from measure.ngspice import ROOT, mode_pins, trim_pins

PERIOD = 1e-6  # one refresh, eight clocks of 8 MHz
CLOCK = 125e-9
RESET_HOLD = 100e-9  # rst_n low at the start of a run from a mid-ramp operating point
DUT = "Xdut vdd 0 pd range1 range0 trim0 trim1 trim2 trim3 clk refresh bypass clk_lost bias_ok iout0 iout1 iout2 iout3 baylof"

# With the clock pin held low the watch's low timer rests tripped. Its latch, on nA nodes, left
# operating points unsolved, so decks that hold the clock low give its resting state as a first
# guess.
CLOCK_LOW_START = (".nodeset v(xdut.xwatch.high_timer)=0 v(xdut.xwatch.low_quiet)=0 v(xdut.xwatch.ok)=0 "
                 "v(xdut.xwatch.low_timer)={vdd} v(xdut.xwatch.high_quiet)={vdd} v(xdut.xwatch.lost)={vdd} "
                 "v(xdut.xwatch.clk_n)={vdd} v(clk_lost)={vdd} v(xdut.xwatch.nbias)=0.25 "
                 "v(xdut.xwatch.nand_mid)={vdd-0.18} v(xdut.xwatch.low_foot)=0 v(xdut.xwatch.high_foot)=0\n"
                 "* 1 TOhm from every node to ground, at most about 1 pA, lets the operating point solve past\n"
                 "* the watch's nA nodes where the first guess alone did not\n"
                 ".options rshunt=1e12")

# Operating points with both switches closed: pgate and the hold node near vdd less the mirror's
# Vsg. Without it the model bench's table at ff_hot and -20 C found no operating point.
PGATE_NODESET = ".nodeset v(xdut.pgate)={vdd-0.56} v(xdut.pgate_hold)={vdd-0.56}"

# The start-up's running state: both latches set, the comparator low and the stacks' inner nodes
# at their rails. The trim table at -20 C lost an operating point at tt without it.
START_LATCHED = (".nodeset v(xdut.xstart.k)={vdd-0.1} v(xdut.xstart.kb)=0 v(xdut.xstart.kl)=0 v(xdut.xstart.run)={vdd} "
                 "v(xdut.xstart.km)=0 v(xdut.xstart.nand)=0 v(xdut.xstart.vok)={vdd}\n"
                 "+ v(xdut.xstart.r)={vdd-0.1} v(xdut.xstart.rl)=0 v(xdut.xstart.kh)=0 v(xdut.xstart.rh)=0 "
                 "v(xdut.xstart.w2)=0 v(xdut.xstart.wq)=0\n"
                 "+ v(xdut.xstart.na1)=0 v(xdut.xstart.kc)=0 v(xdut.xstart.rc)=0 v(xdut.xstart.kbs)={vdd}")


def outputs(vout):
    return "\n".join(f"Vout{index} iout{index} 0 {vout:g}" for index in range(4))


def reset_held(code, vout, stop=60e-6, ramp=10e-6, pd=False, range_code=2):
    """Whole circuit from a supply ramp with the sequencer's outputs in reset: refresh and bypass high.

    Prints i0..i3, the mean output currents over the last 5 us, in amperes (sunk currents are positive)."""
    return f"""
Vsupply vsrc 0 pwl(0 0 {ramp:g} {{vdd}})
Rsupply vsrc vdd 1
{trim_pins(code)}
{mode_pins(pd, range_code)}
Rclk clk 0 1k
{CLOCK_LOW_START}
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Xbuf_bypass bypass hi vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{DUT}
{outputs(vout)}
.control
set num_threads=1
save i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(xdut.pgate)
tran 20n {stop:g}
meas tran m0 avg i(Vout0) from={stop - 5e-6:g} to={stop:g}
meas tran m1 avg i(Vout1) from={stop - 5e-6:g} to={stop:g}
meas tran m2 avg i(Vout2) from={stop - 5e-6:g} to={stop:g}
meas tran m3 avg i(Vout3) from={stop - 5e-6:g} to={stop:g}
meas tran mpgate avg v(xdut.pgate) from={stop - 5e-6:g} to={stop:g}
let i0 = -m0
let i1 = -m1
let i2 = -m2
let i3 = -m3
let pgate = mpgate
print i0
print i1
print i2
print i3
print pgate
.endc
"""


def refresh_running(code, vout, hold, pgate, stop, record, range_code=2, hold_ends=True, latched=True):
    """Whole circuit at its supply in the refresh state, hold node started at hold volts.

    pgate, the reference's gate with the switches closed, is the operating point's first guess there.
    hold_ends also starts the filter resistor's ends at pgate, near where refresh leaves them. They
    float while the switches are open, and left to the operating point they sit a few hundred mV
    away and dump their charge into the hold node at the first refresh pulse. latched adds the
    start-up's running state to the first guess.

    refresh is one 8 MHz clock in eight through the kit's buffer, bypass is low. The clock pin is
    held low, so the clock watch's output goes high and only loads its buffer. Writes the record
    (time, hold, pgate, the currents of the four output sources, negative when sunk, vbn, vcn) to the
    file named record."""
    return f"""
Vsupply vsrc 0 {{vdd}}
Rsupply vsrc vdd 1
{trim_pins(code)}
{mode_pins(False, range_code)}
Rclk clk 0 1k
Vrefresh rsrc 0 pulse(0 {{vdd}} {PERIOD - CLOCK:g} 100p 100p {CLOCK - 100e-12:g} {PERIOD:g})
Rrefresh rsrc rin 1k
Xbuf_refresh refresh rin vdd 0 sg13g2_buf_2
Rlow lo 0 1k
Xbuf_bypass bypass lo vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{DUT}
{outputs(vout)}
.ic v(xdut.pgate_hold)={hold:.6f}{f" v(xdut.xfilter.a)={pgate:.6f} v(xdut.xfilter.b)={pgate:.6f}" if hold_ends else ""}
* Without this first guess the operating point of a refresh run at ss_cold went unsolved.
.nodeset v(xdut.pgate)={pgate:.6f}
{START_LATCHED if latched else ""}
{CLOCK_LOW_START}
.options reltol=1e-5
.control
set num_threads=1
save v(xdut.pgate_hold) v(xdut.pgate) i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(xdut.vbn) v(xdut.vcn)
tran 2n {stop:g}
wrdata {record} v(xdut.pgate_hold) v(xdut.pgate) i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(xdut.vbn) v(xdut.vcn)
.endc
"""


# ngspice lowers trtol from 7 to 1 in any run that holds an XSPICE device, and d_cosim and its
# bridges are such devices. xtrtol puts it back, so the clock edges take fewer time points.
XSPICE_TRTOL = ".options xtrtol=7"

SEQUENCER_VVP = "refresh_sequencer_cosim.vvp"


def link_sequencer(folder):
    """Link the compiled sequencer into the run folder.

    ngspice lowers the case of the model line, sim_args too, so the model names the file by a
    relative lower-case path and never by the project's own path."""
    built = ROOT / "build" / "rtl" / SEQUENCER_VVP
    if not built.is_file():
        raise FileNotFoundError(f"{built} is not built (make rtl)")
    link = pathlib.Path(folder) / SEQUENCER_VVP
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built)


def sequencer_model():
    return f'.model sequencer_model d_cosim(simulation="ivlng" sim_args=["./{SEQUENCER_VVP}"] delay=330p)'


SETTLE_RECORD = ["v(xdut.pgate_hold)", "v(xdut.pgate)", "i(Vout0)", "i(Vout1)", "i(Vout2)", "i(Vout3)", "v(refresh)",
                 "v(bypass)", "v(ready)", "v(clk_lost)"]


def powered_up(code, vout, ramp, stop, record, start=0.0, reltol=None, vectors=None, range_code=2, longest=None,
               skip=0.0, xspice_trtol=False):
    """Whole circuit and the sequencer in d_cosim from a supply ramp, rst_n released at the ramp's start.

    The 8 MHz clock enters through 1 kOhm with 100 ps edges. Writes the record (time, hold, pgate,
    the currents of the four output sources, negative when sunk, refresh, bypass, ready, clk_lost)
    from start on to the file named record. reltol, where given, replaces the header's, and vectors, where given,
    replaces the record's list. longest, where given, is ngspice's largest time step, which is
    otherwise the 5 ns print step. skip, where given, starts the run from the operating point at
    that time of the ramp, with rst_n low for its first 100 ns; the record's times then run from
    the run's start, skip earlier than the ramp's own. xspice_trtol gives the run ngspice's own
    trtol of 7 in place of the 1 that the XSPICE devices set."""
    options = f".options reltol={reltol:g}" if reltol else ""
    if xspice_trtol:
        options += "\n" + XSPICE_TRTOL
    saved = " ".join(vectors or SETTLE_RECORD)
    if not 0.0 <= skip < ramp:
        raise ValueError("skip must lie within the ramp")
    share = skip / ramp
    if skip:
        held = RESET_HOLD
        level = share + (1 - share) * held / (ramp - skip)
        supply = f"pwl(0 {{vdd*{share:g}}} {ramp - skip:g} {{vdd}})"
        # The operating point has the clock static, where the watch's timer of the resting phase
        # would be full and clk_lost high. A running clock keeps both timers empty, so they start
        # empty. The shunt lets that operating point solve.
        reset = (f"Vrst rst_source 0 pwl(0 0 {held:g} 0 {held + 100e-12:g} {{vdd*{level:.6g}}} {ramp - skip:g} {{vdd}})\n"
                 "Rrst rst_source rst_n 1k\n"
                 ".ic v(xdut.xwatch.low_timer)=0 v(xdut.xwatch.high_timer)=0\n"
                 ".options rshunt=1e12")
    else:
        supply = f"pwl(0 0 {ramp:g} {{vdd}})"
        reset = "Rrst rst_n vdd 1k"
    return f"""
{options}
.include {ROOT}/benches/sequencer_cosim.inc
{sequencer_model()}
Vsupply vsrc 0 {supply}
Rsupply vsrc vdd 1
{trim_pins(code)}
{mode_pins(False, range_code)}
Vclock csrc 0 pulse(0 {{vdd}} 0 100p 100p {CLOCK / 2 - 100e-12:g} {CLOCK:g})
Rclock csrc clk 1k
{reset}
Xseq vdd 0 clk rst_n pd bias_ok clk_lost refresh bypass ready sequencer_cosim
Cready ready 0 5f
{DUT}
{outputs(vout)}
.control
set num_threads=1
save {saved}
tran 5n {stop - skip:g} {max(start - skip, 0.0):g}{f" {longest:g}" if longest else ""}
wrdata {record} {saved}
.endc
"""


def clock_source(delay=0.0):
    """The 8 MHz clock through 1 kOhm and the kit's input buffer, low until delay."""
    return f"""Vclock csrc 0 pulse(0 {{vdd}} {delay:g} 100p 100p {CLOCK / 2 - 100e-12:g} {CLOCK:g})
Rclock csrc clk_pad 1k
Xbuf_clock clk clk_pad vdd 0 sg13g2_buf_1
* The route to the buffer, 20 fF. Without it the clock watch's load on clk stopped the supply run
* at tt with a time step too small on clk_pad at a clock edge.
Cw_pad clk_pad 0 20f"""


WATCH_EDGE = 100e-12


def clock_edges(stops, stop):
    """PWL points of the 8 MHz clock with 100 ps edges, stopped over each (start, end, level) of stops.

    A stop begins at the first edge to its level at or after start, and the clock resumes at end
    with the opposite edge. A stop whose end lies past stop holds the clock to the run's end."""
    points = [(0.0, 0.0)]
    level = 0
    moment = CLOCK / 2
    stops = list(stops)
    while moment < stop:
        if stops and moment >= stops[0][0] and level == stops[0][2]:
            moment = max(moment, stops[0][1])
            stops.pop(0)
            if moment >= stop:
                break
        points.append((moment, level))
        level = 1 - level
        points.append((moment + WATCH_EDGE, level))
        moment += CLOCK / 2
    return points


def watch_with_reference(code, ramp, stop, points, record, pd_points=((0.0, 0),)):
    """The reference, its start-up and the clock watch from a supply ramp, the clock given as PWL points.

    pd_points are (time, level) pairs, the first at 0, each a step of pd with a 100 ps edge. Writes the record (time, clk,
    clk_lost, pgate) to the file named record."""
    def rail(level):
        return "{vdd}" if level else "0"

    clock = " ".join(f"{moment:.6e} {rail(level)}" for moment, level in points)
    pd = [f"0 {rail(pd_points[0][1])}"]
    for (_, before), (moment, level) in zip(pd_points, pd_points[1:]):
        pd.append(f"{moment:.6e} {rail(before)} {moment + WATCH_EDGE:.6e} {rail(level)}")
    return f"""
Vsupply vsrc 0 pwl(0 0 {ramp:g} {{vdd}})
Rsupply vsrc vdd 1
{trim_pins(code)}
Vpd pd_source 0 pwl({" ".join(pd)})
Rpd pd_source pd 1k
Xref vdd 0 trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd 0 trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Cw_pgate pgate 0 15f
Vclock csrc 0 pwl({clock})
Rclock csrc clk 1k
Cw_clk clk 0 10f
Xwatch vdd 0 clk pgate pd clk_lost clock_watch
Cw_clk_lost clk_lost 0 10f
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
.control
set num_threads=1
save v(clk) v(clk_lost) v(pgate)
tran 5n {stop:g} 0 20n
wrdata {record} v(clk) v(clk_lost) v(pgate)
.endc
"""


# Port nets of the sequencer's cell netlist and the nets that they meet in refresh_with_cells
SEQUENCER_PORTS = {"vdd": "vdd", "vss": "0", "clk": "clk", "rst_n": "rst_n", "pd": "pd", "bias_ok": "bias_ok",
                   "clk_lost": "clk_lost", "refresh": "refresh_q", "bypass": "bypass_q", "ready": "ready"}


def refresh_with_cells(code, vout, hold, sequencer_nodes, delay, stop, average_from):
    """Whole circuit and the sequencer as the kit's standard cells at transistor level, in refresh.

    The hold node starts at hold volts and the sequencer's nodes at sequencer_nodes ({node: volts},
    named inside the sequencer's subcircuit), with the clock low until delay. Prints supply, the mean
    current into vdd from average_from to stop, the output currents, the lowest ready and highest
    bypass over that window, and the refresh duty and pulse times."""
    initial = []
    for node, volts in sorted(sequencer_nodes.items()):
        outer = SEQUENCER_PORTS.get(node, f"xseq.{node}")
        initial.append(f".ic v({outer.lower()})={volts:.6f}")
    return f"""
.include {ROOT}/build/rtl/refresh_sequencer_cells.spice
Vsupply vdd 0 {{vdd}}
{clock_source(delay)}
Rrst rst_n vdd 1k
{trim_pins(code)}
{mode_pins()}
Xseq {" ".join(SEQUENCER_PORTS.values())} refresh_sequencer_cells
Xbuf_refresh refresh refresh_q vdd 0 sg13g2_buf_2
Xbuf_bypass bypass bypass_q vdd 0 sg13g2_buf_2
Cready ready 0 5f
{DUT}
{outputs(vout)}
.ic v(xdut.pgate_hold)={hold:.6f}
* pgate lies within a few mV of the hold node, a first guess without which the operating point of
* a refresh run at ss_cold went unsolved, and the start-up's running state, without which it went
* unsolved at tt
.nodeset v(xdut.pgate)={hold:.6f}
{START_LATCHED}
{chr(10).join(initial)}
.csparam half_vdd={{vdd/2}}
* The cells' clock edges set the run time. KLU, reltol 3e-4 and a 20 ns longest step halve it,
* and moved the mean supply current by 0.1%. Trapezoidal integration, because with gear the run
* stopped with a time step too small on clk_pad at the first clock edges after the start-up and
* power-down switches changed (supply bench at tt, revision 28598ab).
.options klu reltol=3e-4 method=trap
.control
set num_threads=1
save i(Vsupply) i(Vout0) i(Vout1) i(Vout2) i(Vout3) v(refresh) v(ready) v(bypass)
tran 5n {stop:g} 0 20n
meas tran supply avg i(Vsupply) from={average_from:g} to={stop:g}
meas tran o0 avg i(Vout0) from={average_from:g} to={stop:g}
meas tran o1 avg i(Vout1) from={average_from:g} to={stop:g}
meas tran o2 avg i(Vout2) from={average_from:g} to={stop:g}
meas tran o3 avg i(Vout3) from={average_from:g} to={stop:g}
meas tran ready_min min v(ready) from={average_from:g} to={stop:g}
meas tran bypass_max max v(bypass) from={average_from:g} to={stop:g}
meas tran duty avg v(refresh) from={average_from:g} to={stop:g}
meas tran rise1 when v(refresh)=half_vdd rise=1 from={average_from:g}
meas tran rise2 when v(refresh)=half_vdd rise=2 from={average_from:g}
meas tran rise8 when v(refresh)=half_vdd rise=8 from={average_from:g}
let delivered = -(o0 + o1 + o2 + o3)
let pulse_period = rise2 - rise1
let pulse_span = rise8 - rise1
print supply delivered ready_min bypass_max duty pulse_period pulse_span
.endc
"""


def closed_noise(code, vout, output, raw, range_code=2):
    """.noise of the whole circuit with the filter switches held closed, bypass open.

    output is the node whose noise is taken. iout0 reaches it as 1 V/A through a current-controlled
    source on the sense node. Writes the noise densities, with every device's share, to raw."""
    return f"""
Vsupply vdd 0 {{vdd}} ac 0
{trim_pins(code)}
{mode_pins(False, range_code)}
Rclk clk 0 1k
{CLOCK_LOW_START}
{PGATE_NODESET}
Rhigh hi vdd 1k
Xbuf_refresh refresh hi vdd 0 sg13g2_buf_2
Rlow lo 0 1k
Xbuf_bypass bypass lo vdd 0 sg13g2_buf_2
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Xbuf_lost lost_seq clk_lost vdd 0 sg13g2_buf_1
{DUT}
Vmeas iout0 x0 0
Vout0 x0 0 {vout:g}
Hsense sense 0 Vmeas 1
{chr(10).join(f"Vout{index} iout{index} 0 {vout:g}" for index in range(1, 4))}
.control
set num_threads=1
set filetype=ascii
op
let isink = -i(Vmeas)
print isink
noise {output} Vsupply dec 20 100 10meg 1
setplot noise1
write {raw} all
.endc
"""


def reference_impedance(code):
    """The reference and its start-up alone, with a 1 A ac current into pgate.

    Prints pgate_v, the operating point, and pgate_ohm, the magnitude of the impedance at 100 Hz."""
    return f"""
Vsupply vdd 0 {{vdd}}
{trim_pins(code)}
Rpd pd 0 1k
Xref vdd 0 trim0 trim1 trim2 trim3 pgate ngate pd beta_multiplier
Xstart vdd 0 trim0 trim1 trim2 trim3 pgate ngate bias_ok pd startup
Xbuf_ok ok_seq bias_ok vdd 0 sg13g2_buf_1
Iprobe 0 pgate dc 0 ac 1
.control
set num_threads=1
op
let pgate_v = v(pgate)
print pgate_v
ac lin 1 100 100
let pgate_ohm = mag(v(pgate))
print pgate_ohm
.endc
"""
