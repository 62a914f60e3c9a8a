import sys

import klayout.db as db

import pcells
import primitives

UNIT_WIDTH = 7.0
UNIT_LENGTH = 36.68  # Activ along the channel, contacts included
UNIT_PITCH = 8.0
CASCODE_WIDTH = 3.68  # Activ across the channel
CASCODE_LENGTH = 48.0
# N+ Activ to tie Activ. It leaves the middle of a 36 um channel 18.94 um from the nearest tie (LU.b, 20 um).
TIE_GAP = 0.6
CHANNEL_TIE = 4.0  # shared tie between the rows, with the drain buses over it

ROWS = ["EABCDDCBAE", "EDCBAABCDE"]  # top row first, E is a dummy
NETS = {"A": "n0", "B": "n1", "C": "n2", "D": "n3"}
BUS_ORDER = ["n0", "n1", "n2", "n3"]  # bottom to top over the channel tie
CASCODES = [("B", -11.26, False), ("A", -4.98, False), ("D", 4.98, True), ("C", 11.26, True)]
OUTPUTS = {"A": "iout0", "B": "iout1", "C": "iout2", "D": "iout3"}
CASCODE_TIES = [-13.06, -6.78, -0.5, 5.78, 12.06]
ROW_LEFT = -39.5
TIE_LEFT = -40.5
TIE_WIDTH = 81.0

# POWER-DOWN SWITCHES
# They sit left of the cascode row in one n-well with the inverter's PMOS, and reach the cascode
# source risers on Metal3 lines laid over the upper unit row.
SWITCH_ROW = 86.0  # Activ bottom of the switches and the inverter
SWITCH_LENGTH = 1.0
INVERTER_NMOS_LENGTH = 0.5
INVERTER_PMOS_WIDTH = 1.0
INVERTER_NMOS = -38.0
SWITCHES = [("n2", -32.0, 76.0), ("n3", -29.0, 77.0), ("n0", -26.0, 78.0), ("n1", -23.0, 79.0)]  # net, x, Metal3 line
WELL_TAP = -20.0

# SOURCE NODE CAPACITORS
# One MIM unit over each quarter of the unit rows, bottom plate on vss through a spine, top plate
# down or up on TopMetal1 to a stack on its bus over the channel tie. Metal4 and above are free
# here, so the units may lie over the rows.
SOURCE_CAP = 22.0
SOURCE_CAP_MARGIN = 0.6  # Metal5 beyond the MIM
SOURCE_CAPS = [("n0", -1, "bottom", -33.0), ("n1", -1, "top", -24.0), ("n2", 1, "bottom", 33.0),
               ("n3", 1, "top", 24.0)]  # net, side, row, x of its stack
SOURCE_CAP_INNER = 17.6  # MIM edge nearest the middle


def draw():
    drawing = primitives.Drawing("output_mirrors")
    unit = pcells.variant(drawing.layout, "nmos", w="7u", l="36u", ng="1")
    cascode = pcells.variant(drawing.layout, "nmos", w="48u", l="3u", ng="1")

    # ROW HEIGHTS
    bottom_row = 0.0
    channel = bottom_row + UNIT_LENGTH + TIE_GAP
    top_row = channel + CHANNEL_TIE + TIE_GAP
    top_tie = top_row + UNIT_LENGTH + TIE_GAP
    cascode_row = top_tie + 1.0 + 2.0
    block_top = cascode_row + CASCODE_LENGTH + 3.0
    block_bottom = bottom_row - TIE_GAP - 1.0 - 1.0

    # SUBSTRATE TIES
    primitives.tie(drawing, TIE_LEFT, bottom_row - TIE_GAP - 1.0, TIE_WIDTH, 1.0)
    primitives.tie(drawing, TIE_LEFT, channel, TIE_WIDTH, CHANNEL_TIE)
    primitives.tie(drawing, TIE_LEFT, top_tie, TIE_WIDTH, 1.0)

    # BUSES N0 TO N3
    bus_y = {net: channel + 0.5 + index for index, net in enumerate(BUS_ORDER)}
    for y in bus_y.values():
        drawing.hline("Metal3", y, -40.0, 40.0, 0.5)

    # UNIT ROWS
    # The rows are mirrored in y, so the drains of both face the buses and the sources face the outer straps.
    for row_index, (order, row_bottom) in enumerate(zip(ROWS, [top_row, bottom_row])):
        is_top = row_index == 0
        row = primitives.UnitRow(drawing, unit, ROW_LEFT, row_bottom, UNIT_PITCH, UNIT_WIDTH, UNIT_LENGTH, len(order))
        drain_strip = (row_bottom + 0.07, row_bottom + 0.23) if is_top else \
            (row_bottom + UNIT_LENGTH - 0.23, row_bottom + UNIT_LENGTH - 0.07)
        for left, name in zip(row.lefts, order):
            if name == "E":
                # dummy drain onto the channel tie
                if is_top:
                    drawing.box("Metal1", left, channel + CHANNEL_TIE - 0.1, left + UNIT_WIDTH, drain_strip[1])
                else:
                    drawing.box("Metal1", left, drain_strip[0], left + UNIT_WIDTH, channel + 0.1)
                continue

            # drain pad, stub and via to its bus
            # The two rows put their stubs at mirrored offsets, which stay clear of the cascode source risers.
            net = NETS[name]
            x = left + (1.5 if is_top else 5.5)
            if is_top:
                pad = (row_bottom - 0.22, drain_strip[1])
                via_y = row_bottom - 0.1
            else:
                pad = (drain_strip[0], row_bottom + UNIT_LENGTH + 0.22)
                via_y = row_bottom + UNIT_LENGTH + 0.1
            drawing.vline("Metal1", x, pad[0], pad[1], 0.4)
            drawing.cut(1, x, via_y)
            drawing.vline("Metal2", x, via_y, bus_y[net])
            drawing.vline("Metal2", x, via_y - 0.15, via_y + 0.15)
            drawing.vline("Metal2", x, bus_y[net] - 0.15, bus_y[net] + 0.15)
            drawing.cut(2, x, bus_y[net])

        # vbn gate line
        # Poly bridges join the unit gates between the dummies, and one contact in the middle gap feeds them.
        row.join_gates()
        drawing.poly_contact(0.0, row.middle)
        drawing.cut(1, 0.0, row.middle)

        # dummy gates onto the source strap
        strap_edge = top_tie + 0.5 if is_top else bottom_row - TIE_GAP - 0.5
        for x in row.dummy_gate_contacts():
            drawing.vline("Metal1", x, row.middle, strap_edge, 0.4)

        # source strap
        if is_top:
            drawing.box("Metal1", -41.6, row_bottom + UNIT_LENGTH - 0.23, 41.6, top_tie + 0.92)
        else:
            drawing.box("Metal1", -41.6, bottom_row - TIE_GAP - 0.92, 41.6, bottom_row + 0.23)

    # VSS SPINES
    # The three row ties meet only in the substrate otherwise, which LVS refuses.
    for side in (-1, 1):
        drawing.box("Metal1", side * 40.8, bottom_row - TIE_GAP - 0.92, side * 41.6, top_tie + 0.92)
        drawing.box("Metal1", side * 40.3, channel + 0.5, side * 41.6, channel + CHANNEL_TIE - 0.5)

    # VBN FEED
    drawing.vline("Metal2", 0.0, block_bottom, top_row + UNIT_LENGTH / 2 + 0.15)
    drawing.pin("Metal2", "vbn", -0.15, block_bottom, 0.15, block_bottom + 0.6)

    # CASCODES
    # The right pair is mirrored, so the sources sit outside and the drains inside on both halves.
    for x_tie in CASCODE_TIES:
        primitives.tie(drawing, x_tie, cascode_row, 1.0, CASCODE_LENGTH)
        drawing.box("Metal1", x_tie + 0.08, cascode_row + CASCODE_LENGTH - 0.1, x_tie + 0.92,
                    cascode_row + CASCODE_LENGTH + 1.4)
    for x_tie in (CASCODE_TIES[0], CASCODE_TIES[-1]):
        drawing.box("Metal1", x_tie + 0.08, top_tie + 0.5, x_tie + 0.92, cascode_row + 0.1)
    drawing.box("Metal1", CASCODE_TIES[0], cascode_row + CASCODE_LENGTH + 0.6, CASCODE_TIES[-1] + 1.0,
                cascode_row + CASCODE_LENGTH + 1.4)

    for name, edge, mirrored in CASCODES:
        if mirrored:
            drawing.place(cascode, db.DCplxTrans(1, 180, True, edge, cascode_row))
            source_x, drain_x, gate = edge - 0.15, edge - CASCODE_WIDTH + 0.15, (edge - 3.34, edge - 0.34)
        else:
            drawing.place(cascode, db.DCplxTrans(1, 0, False, edge, cascode_row))
            source_x, drain_x, gate = edge + 0.15, edge + CASCODE_WIDTH - 0.15, (edge + 0.34, edge + 3.34)

        # source from its bus
        net = NETS[name]
        drawing.vline("Metal1", source_x, cascode_row, cascode_row + 0.45)
        drawing.cut(1, source_x, cascode_row + 0.2)
        drawing.vline("Metal2", source_x, bus_y[net] - 0.15, cascode_row + 0.35)
        drawing.cut(2, source_x, bus_y[net])

        # drain to its output pin
        drain_bottom = cascode_row + CASCODE_LENGTH - 0.45
        drawing.vline("Metal1", drain_x, drain_bottom, cascode_row + CASCODE_LENGTH)
        drawing.cut(1, drain_x, drain_bottom + 0.2)
        drawing.vline("Metal2", drain_x, drain_bottom + 0.05, block_top)
        drawing.pin("Metal2", OUTPUTS[name], drain_x - 0.15, block_top - 0.6, drain_x + 0.15, block_top)

        drawing.box("GatPoly", gate[0], cascode_row - 1.0, gate[1], cascode_row - 0.1)

    # VCN GATE LINE
    drawing.box("GatPoly", -10.92, cascode_row - 1.0, 10.92, cascode_row - 0.5)
    drawing.poly_contact(0.0, cascode_row - 0.75)
    drawing.cut(1, 0.0, cascode_row - 0.75)
    drawing.vline("Metal2", 0.0, cascode_row - 0.9, block_top)
    drawing.pin("Metal2", "vcn", -0.15, block_top - 0.6, 0.15, block_top)

    draw_power_down(drawing, top_tie)
    draw_source_caps(drawing, bus_y, (bottom_row, top_row))

    # VSS
    drawing.pin("Metal1", "vss", -41.6, bottom_row - TIE_GAP - 0.92, -39.6, bottom_row - TIE_GAP - 0.08)
    return drawing


def draw_power_down(drawing, top_tie):
    y = SWITCH_ROW
    edge = -41.6
    risers = {NETS[name]: edge_x + (-0.15 if mirrored else 0.15) for name, edge_x, mirrored in CASCODES}

    # INVERTER
    # The drains meet above the pair, and the output drops between them to the pd_n line.
    nmos_strips, height, nmos_gate = drawing.mos("nmos", INVERTER_NMOS, y, 0.3, length=INVERTER_NMOS_LENGTH)
    pmos_x = INVERTER_NMOS + 1.18 + 2.0
    pmos_strips, _, pmos_gate = drawing.mos("pmos", pmos_x, y, INVERTER_PMOS_WIDTH)
    joint = y + height + 0.45
    for strip in (nmos_strips[1], pmos_strips[0]):
        drawing.vline("Metal1", strip, y + height - 0.1, joint + 0.15, 0.16)
    drawing.hline("Metal1", joint, nmos_strips[1] - 0.08, pmos_strips[0] + 0.08)
    drop = INVERTER_NMOS + 1.18 + 1.0
    drawing.vline("Metal1", drop, y - 0.9, joint, 0.16)
    drawing.via(1, drop, y - 0.9)

    # source onto the top row's source strap
    drawing.vline("Metal1", nmos_strips[0], top_tie + 0.74, y + height - 0.1, 0.16)

    # pd to both gates
    for gate in (nmos_gate, pmos_gate):
        drawing.vline("Metal1", gate, y - 2.4, y - 0.35, 0.16)
        drawing.via(1, gate, y - 2.4)
    drawing.hline("Metal2", y - 2.4, edge, pmos_gate + 0.15)
    drawing.pin("Metal2", "pd", edge, y - 2.55, edge + 0.6, y - 2.25)

    # SWITCHES
    # Each drain drops on Metal3 to its own line, which runs to its cascode's source riser. A switch
    # further right has a higher line, so no drop meets another switch's line.
    sources = [pmos_strips[1]]
    for net, x, line_y in SWITCHES:
        strips, _, gate = drawing.mos("pmos", x, y, 0.3, length=SWITCH_LENGTH)
        sources.append(strips[0])

        # gate onto pd_n
        drawing.vline("Metal1", gate, y - 0.9, y - 0.35, 0.16)
        drawing.via(1, gate, y - 0.9)

        # drain to the cascode's source
        drain = strips[1]
        drawing.vline("Metal1", drain, y - 1.6, y + 0.1, 0.16)
        drawing.stack(drain, y - 1.6, 1, 3)
        drawing.vline("Metal3", drain, line_y - 0.15, y - 1.6)
        drawing.hline("Metal3", line_y, drain - 0.15, risers[net] + 0.15)
        drawing.via(2, risers[net], line_y)
    drawing.hline("Metal2", y - 0.9, drop - 0.15, gate + 0.15)

    # WELL AND VDD
    drawing.device("ntap1", WELL_TAP, y - 0.35, w="1u", l="1u")
    drawing.box("NWell", pmos_x - 0.31, y - 0.6, WELL_TAP + 1.24, y + 0.9)
    rail = y + 1.4
    for strip in sources:
        drawing.vline("Metal1", strip, y + height - 0.1, rail, 0.16)
    drawing.vline("Metal1", WELL_TAP + 0.5, y + 0.5, rail, 0.3)
    drawing.hline("Metal1", rail, edge, WELL_TAP + 0.65)
    drawing.pin("Metal1", "vdd", edge, rail - 0.15, edge + 0.6, rail + 0.15)


def draw_source_caps(drawing, bus_y, row_bottoms):
    for net, side, row, stack_x in SOURCE_CAPS:
        row_bottom = row_bottoms[0] if row == "bottom" else row_bottoms[1]
        bottom = row_bottom + (UNIT_LENGTH - SOURCE_CAP) / 2
        left = SOURCE_CAP_INNER if side > 0 else -SOURCE_CAP_INNER - SOURCE_CAP
        drawing.device("cmim", left, bottom, w=f"{SOURCE_CAP:g}u", l=f"{SOURCE_CAP:g}u")
        middle = bottom + SOURCE_CAP / 2

        # bottom plate to the vss spine
        spine = side * 41.2
        outer = left - SOURCE_CAP_MARGIN if side < 0 else left + SOURCE_CAP + SOURCE_CAP_MARGIN
        drawing.box("Metal5", spine, middle - 0.5, outer, middle + 0.5)
        drawing.stack(spine, middle, 1, 5)

        # top plate to the bus
        y = bus_y[net]
        drawing.stack(stack_x, y, 3, 5)
        drawing.top_via(stack_x, y)
        plate = bottom + SOURCE_CAP - 1.0 if row == "bottom" else bottom + 1.0
        drawing.box("TopMetal1", stack_x - 1.1, plate, stack_x + 1.1, y)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: output_mirrors.py OUT.gds")
    draw().write(sys.argv[1])


if __name__ == "__main__":
    main()
