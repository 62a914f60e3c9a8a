"""bias_filter in IHP SG13G2: the kit's PCells, placed and joined by straight metal."""

import sys

import primitives

# BUS HEIGHTS
# Phase lines run on Metal2 below the row of devices, signal lines above it, so no phase line
# crosses vin or the hold node.
# refresh_n runs only under the refresh drivers, left of where byp_n begins.
PHASE_Y = {"ref_n": -1.6, "ref_p": -2.4, "byp_n": -3.2, "refresh_n": -3.2, "byp_p": -4.0, "refresh": -4.8,
           "bypass": -5.6}
VSS_RAIL = (-7.4, -6.6)
LOWER_Y = 5.0  # vin, and vdd over the inverters
UPPER_Y = 5.8  # a and b, and vss over the inverters
HOLD_Y = 6.6  # Metal3
LINE = 0.3
TAP_PITCH = 8.0
DRIVER_LENGTH = 0.5  # the refresh phase drivers, long for slow edges

# HOLD CAPACITOR
CAP_W, CAP_L = 50.0, 100.0
CAP_MARGIN = 0.6  # Metal5 beyond the MIM on every side
CAP_COLUMNS, CAP_ROWS = 4, 2
CAP_Y = 9.0
RPPD_Y = 8.0


class Block(primitives.Drawing):
    """The bias_filter cell with the row's own helpers: gate drops to phase lines and strip risers."""

    def __init__(self):
        super().__init__("bias_filter")

    def transistor(self, kind, x, width, fingers=1, length=0.13):
        return self.mos(kind, x, 0, width, fingers, length)

    def gate_to(self, centre, net):
        y = PHASE_Y[net]
        self.box("Metal1", centre - 0.08, -0.45, centre + 0.08, y)
        self.via(1, centre, y)

    def strip_to(self, strip, height, y, hold=False):
        """A source/drain strip extended on Metal1 to the line at y (Metal3 for the hold node)."""
        self.box("Metal1", strip - 0.08, height - 0.1, strip + 0.08, y)
        if hold:
            self.stack(strip, y, 1, 3)
        else:
            self.via(1, strip, y)

    def line(self, metal, y, x1, x2):
        self.hline(metal, y, x1, x2, LINE)

    def ntap(self, x, y):
        self.device("ntap1", x, y, w="1u", l="1u")
        return x + 0.5


def extent(length):
    """Activ length along x of a one-finger device, its two contact strips included."""
    return 0.68 + length


def inverter(block, x, n_width, p_width, source, target, mirrored=False, length=0.13):
    """NMOS and PMOS of one phase inverter, 2 um apart, drains joined between them and dropped to target.

    Unmirrored the NMOS is on the left; the drains face each other either way.
    Returns the right edge, the x of the output drop and the x of the PMOS."""
    gap = 2.0
    size = extent(length)
    order = [("pmos", p_width), ("nmos", n_width)] if mirrored else [("nmos", n_width), ("pmos", p_width)]
    left_kind, left_width = order[0]
    right_kind, right_width = order[1]
    left_strips, left_height, left_gate = block.transistor(left_kind, x, left_width, length=length)
    right_x = x + size + gap
    right_strips, right_height, right_gate = block.transistor(right_kind, right_x, right_width, length=length)
    for centre in (left_gate, right_gate):
        block.gate_to(centre, source)

    # RAILS
    for kind, strip, height in ((left_kind, left_strips[0], left_height), (right_kind, right_strips[1], right_height)):
        block.strip_to(strip, height, UPPER_Y if kind == "nmos" else LOWER_Y)

    # OUTPUT
    joint = max(left_height, right_height) + 0.45
    block.box("Metal1", left_strips[1] - 0.08, left_height - 0.1, left_strips[1] + 0.08, joint + 0.15)
    block.box("Metal1", right_strips[0] - 0.08, right_height - 0.1, right_strips[0] + 0.08, joint + 0.15)
    block.box("Metal1", left_strips[1] - 0.08, joint - 0.15, right_strips[0] + 0.08, joint + 0.15)
    drop = x + size + gap / 2
    block.box("Metal1", drop - 0.08, joint, drop + 0.08, PHASE_Y[target])
    block.via(1, drop, PHASE_Y[target])
    return right_x + size, drop, x if mirrored else right_x


def switch(block, x, kind, width, fingers, gate, nets):
    """One switch or dummy; nets names the line of each strip, left to right."""
    strips, height, centre = block.transistor(kind, x, width, fingers)
    block.gate_to(centre, gate)
    for strip, net in zip(strips, nets):
        y = {"vin": LOWER_Y, "a": UPPER_Y, "b": UPPER_Y, "vout": HOLD_Y}[net]
        block.strip_to(strip, height, y, hold=net == "vout")
    return x + 0.81 + 0.51 * (fingers - 1), centre


def build(path):
    block = Block()

    # PHASE INVERTERS
    # I0 makes refresh_n for I2. I1 and I2, the long drivers, make ref_n and ref_p, and I3 and I4
    # make byp_n and byp_p from bypass. Each pair of drivers stands PMOS to PMOS in an n-well on
    # vdd with a tap between them, and bridges over the NMOS make the wells one.
    x, drop_refresh_n, pmos_0 = inverter(block, 3.0, 0.3, 0.6, "refresh", "refresh_n", mirrored=True)
    x, drop_ref_n, pmos_1 = inverter(block, x + 1.5, 0.5, 1, "refresh", "ref_n", length=DRIVER_LENGTH)
    x, drop_ref_p, pmos_2 = inverter(block, x + 2.5, 0.5, 1, "refresh_n", "ref_p", mirrored=True,
                                     length=DRIVER_LENGTH)
    x, drop_byp_n, pmos_3 = inverter(block, x + 1.5, 0.5, 1, "bypass", "byp_n")
    x, drop_byp_p, pmos_4 = inverter(block, x + 2.5, 0.5, 1, "byp_n", "byp_p", mirrored=True)
    inverters_end = x
    driver = extent(DRIVER_LENGTH)
    for left, right, size, tap_y in ((pmos_1, pmos_2, driver, 1.5), (pmos_3, pmos_4, extent(0.13), 0.0)):
        tap = block.ntap(left + size + 0.75, tap_y)
        block.box("Metal1", tap - 0.08, tap_y + 0.9, tap + 0.08, LOWER_Y)
        block.via(1, tap, LOWER_Y)
        block.box("NWell", left - 0.5, -0.8, right + size + 0.5, 4.8)
    block.box("NWell", pmos_0 - 0.5, -0.8, pmos_0 + extent(0.13) + 0.5, 4.8)
    block.box("NWell", pmos_0 + extent(0.13) + 0.4, 3.3, pmos_1 - 0.4, 4.8)
    block.box("NWell", pmos_2 + driver + 0.4, 3.3, pmos_3 - 0.4, 4.8)

    # SUPPLIES OF THE INVERTERS
    block.line("Metal2", LOWER_Y, 1.0, inverters_end + 0.5)
    block.line("Metal2", UPPER_Y, 0.3, inverters_end + 0.5)
    block.box("Metal1", 0.3, VSS_RAIL[0], 0.6, UPPER_Y + 0.15)
    block.via(1, 0.45, UPPER_Y)
    block.stack(1.6, LOWER_Y, 2, 5)
    block.box("Metal5", 1.0, LOWER_Y - 0.3, 2.2, CAP_Y)
    block.label("Metal2", "vdd", 1.2, LOWER_Y)

    # INPUTS
    block.line("Metal2", PHASE_Y["refresh"], 0.8, drop_ref_n + 3.0)
    block.line("Metal2", PHASE_Y["refresh_n"], drop_refresh_n - 0.15, drop_ref_p + 1.8)
    block.line("Metal2", PHASE_Y["bypass"], 0.8, drop_byp_n + 3.0)
    block.label("Metal2", "refresh", 1.0, PHASE_Y["refresh"])
    block.label("Metal2", "bypass", 1.0, PHASE_Y["bypass"])

    # INPUT SWITCH AND BYPASS NMOS
    x = inverters_end + 3.0
    switches = x
    x, bypass_n_gate = switch(block, x, "nmos", 1, 1, "byp_p", ["vin", "vout"])
    x, _ = switch(block, x + 1.5, "nmos", 2, 1, "ref_n", ["vin", "vin"])
    x, _ = switch(block, x + 1.2, "nmos", 4, 1, "ref_p", ["vin", "a"])
    x, _ = switch(block, x + 1.2, "nmos", 2, 1, "ref_n", ["a", "a"])
    well = x + 1.5
    x, _ = switch(block, x + 2.0, "pmos", 2, 2, "ref_p", ["vin"] * 3)
    x, _ = switch(block, x + 1.2, "pmos", 4, 4, "ref_n", ["vin", "a", "vin", "a", "vin"])
    x, _ = switch(block, x + 1.2, "pmos", 2, 2, "ref_p", ["a"] * 3)
    x, bypass_p_gate = switch(block, x + 1.2, "pmos", 1, 1, "byp_n", ["vin", "vout"])
    tap_in = block.ntap(x + 1.0, 0.0)

    # FILTER RESISTOR
    # Its terminals face down onto the a and b lines; the hold capacitor covers its body.
    resistor = tap_in + 2.5
    block.device("rppd", resistor, RPPD_Y, w="0.5u", l="48.5u", b="11")
    ends = {"a": (resistor + 0.25, RPPD_Y - 0.28), "b": (resistor + 7.73, RPPD_Y - 0.32)}
    for x_end, y_end in ends.values():
        block.box("Metal1", x_end - 0.15, y_end - 0.15, x_end + 0.15, y_end + 0.15)
        block.box("Metal1", x_end - 0.08, UPPER_Y, x_end + 0.08, y_end)
        block.via(1, x_end, UPPER_Y)

    # OUTPUT SWITCH
    x = resistor + 8.2 + 1.5
    tap_out = block.ntap(x, 0.0)
    x += 2.5
    x, _ = switch(block, x, "pmos", 2, 2, "ref_p", ["b"] * 3)
    x, _ = switch(block, x + 1.2, "pmos", 4, 4, "ref_n", ["vout", "b", "vout", "b", "vout"])
    x, _ = switch(block, x + 1.2, "pmos", 2, 2, "ref_p", ["vout"] * 3)
    well_end = x + 0.5
    x, _ = switch(block, x + 2.0, "nmos", 2, 1, "ref_n", ["b", "b"])
    x, _ = switch(block, x + 1.2, "nmos", 4, 1, "ref_p", ["b", "vout"])
    x, _ = switch(block, x + 1.2, "nmos", 2, 1, "ref_n", ["vout", "vout"])
    end = x

    # VIN WELL
    # One n-well on vin holds every switch and dummy PMOS, tied on both sides of the resistor.
    block.box("NWell", well, -0.8, well_end, 1.8)
    for tap in (tap_in, tap_out):
        block.box("Metal1", tap - 0.08, 0.9, tap + 0.08, LOWER_Y)
        block.via(1, tap, LOWER_Y)

    # SIGNAL LINES
    block.line("Metal2", LOWER_Y, switches - 0.3, tap_out + 0.3)
    block.line("Metal2", UPPER_Y, switches + 2.0, ends["a"][0] + 0.15)
    block.line("Metal2", UPPER_Y, ends["b"][0] - 0.15, end)
    block.label("Metal2", "vin", switches, LOWER_Y)

    # PHASE LINES
    block.line("Metal2", PHASE_Y["ref_n"], drop_ref_n - 0.15, end)
    block.line("Metal2", PHASE_Y["ref_p"], drop_ref_p - 0.15, end)
    block.line("Metal2", PHASE_Y["byp_n"], drop_byp_n - 0.15, bypass_p_gate + 0.15)
    block.line("Metal2", PHASE_Y["byp_p"], drop_byp_p - 0.15, max(bypass_n_gate, drop_byp_p) + 0.15)

    # HOLD NODE
    # Metal3 along the row, up through a Metal5 island to TopMetal1 and the capacitor's top plates.
    drop = end + 3.0
    block.line("Metal3", HOLD_Y, switches - 0.3, drop)
    block.stack(drop, HOLD_Y, 3, 5)
    block.top_via(drop, HOLD_Y)
    block.box("TopMetal1", drop - 1.1, HOLD_Y, drop + 1.1, CAP_Y + 5.0)
    block.label("Metal3", "vout", switches, HOLD_Y)

    # SUBSTRATE TIES
    block.box("Metal1", 0.3, VSS_RAIL[0], drop, VSS_RAIL[1])
    primitives.tie_row(block, 1.0, drop, VSS_RAIL[0] - 0.1, TAP_PITCH)
    block.label("Metal1", "vss", 0.45, sum(VSS_RAIL) / 2)

    # HOLD CAPACITOR
    # Eight units on a pitch where the Metal5 plates abut, so the bottom plate is one vdd sheet.
    pitch_x, pitch_y = CAP_W + 2 * CAP_MARGIN, CAP_L + 2 * CAP_MARGIN
    for column in range(CAP_COLUMNS):
        for row in range(CAP_ROWS):
            block.device("cmim", CAP_MARGIN + column * pitch_x, CAP_Y + row * pitch_y, w=f"{CAP_W:g}u", l=f"{CAP_L:g}u")
    middle_y = [CAP_Y + row * pitch_y + CAP_L / 2 for row in range(CAP_ROWS)]
    for column in range(CAP_COLUMNS - 1):
        right = CAP_MARGIN + (column + 1) * pitch_x
        for y in middle_y:
            block.box("TopMetal1", right - 5.0, y - 5.0, right + 5.0, y + 5.0)
    for column in range(CAP_COLUMNS):
        x = CAP_MARGIN + column * pitch_x + CAP_W / 2
        block.box("TopMetal1", x - 5.0, middle_y[0], x + 5.0, middle_y[1])

    if drop > CAP_MARGIN + CAP_COLUMNS * pitch_x - 3.0:
        raise ValueError("the row is wider than the capacitor array")
    block.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bias_filter.py OUT.gds")
    build(sys.argv[1])
