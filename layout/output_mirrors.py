import sys

import klayout.db as db

import pcells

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


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(pcells.layer(self.layout, layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def poly_contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.cell.shapes(pcells.layer(self.layout, metal + ".text")).insert(
            db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, pcell, transformation):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), transformation))


def unit_left(column):
    return -39.5 + UNIT_PITCH * column


def draw(layout):
    top = layout.create_cell("output_mirrors")
    drawing = Drawing(layout, top)
    unit = pcells.variant(layout, "nmos", w="7u", l="36u", ng="1")
    cascode = pcells.variant(layout, "nmos", w="48u", l="3u", ng="1")
    row_tie = pcells.variant(layout, "ptap1", w="81u", l="1u")
    channel_tie = pcells.variant(layout, "ptap1", w="81u", l=f"{CHANNEL_TIE:g}u")
    cascode_tie = pcells.variant(layout, "ptap1", w="1u", l=f"{CASCODE_LENGTH:g}u")

    # ROW HEIGHTS
    bottom_row = 0.0
    channel = bottom_row + UNIT_LENGTH + TIE_GAP
    top_row = channel + CHANNEL_TIE + TIE_GAP
    top_tie = top_row + UNIT_LENGTH + TIE_GAP
    cascode_row = top_tie + 1.0 + 2.0
    block_top = cascode_row + CASCODE_LENGTH + 3.0
    block_bottom = bottom_row - TIE_GAP - 1.0 - 1.0

    # SUBSTRATE TIES
    drawing.place(row_tie, db.DTrans(-40.5, bottom_row - TIE_GAP - 1.0))
    drawing.place(channel_tie, db.DTrans(-40.5, channel))
    drawing.place(row_tie, db.DTrans(-40.5, top_tie))

    # BUSES N0 TO N3
    bus_y = {net: channel + 0.5 + index for index, net in enumerate(BUS_ORDER)}
    for y in bus_y.values():
        drawing.box("Metal3", -40.0, y - 0.25, 40.0, y + 0.25)

    # UNIT ROWS
    # The rows are mirrored in y, so the drains of both face the buses and the sources face the outer straps.
    for row_index, (order, row_bottom) in enumerate(zip(ROWS, [top_row, bottom_row])):
        is_top = row_index == 0
        drain_strip = (row_bottom + 0.07, row_bottom + 0.23) if is_top else \
            (row_bottom + UNIT_LENGTH - 0.23, row_bottom + UNIT_LENGTH - 0.07)
        middle = row_bottom + UNIT_LENGTH / 2
        for column, name in enumerate(order):
            left = unit_left(column)
            drawing.place(unit, db.DCplxTrans(1, 90, False, left + UNIT_WIDTH, row_bottom))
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
            drawing.box("Metal1", x - 0.2, pad[0], x + 0.2, pad[1])
            drawing.via1(x, via_y)
            drawing.box("Metal2", x - 0.15, via_y, x + 0.15, bus_y[net])
            drawing.box("Metal2", x - 0.15, via_y - 0.15, x + 0.15, via_y + 0.15)
            drawing.box("Metal2", x - 0.15, bus_y[net] - 0.15, x + 0.15, bus_y[net] + 0.15)
            drawing.via2(x, bus_y[net])

        # vbn gate line
        # Poly bridges join the unit gates between the dummies, and one contact in the middle gap feeds them.
        for column in range(1, len(order) - 2):
            drawing.box("GatPoly", unit_left(column) + UNIT_WIDTH, middle - 0.5, unit_left(column + 1), middle + 0.5)
        drawing.poly_contact(0.0, middle)
        drawing.via1(0.0, middle)

        # dummy gates onto the source strap
        strap_edge = top_tie + 0.5 if is_top else bottom_row - TIE_GAP - 0.5
        for side in (-1, 1):
            x_out = side * 40.12
            x_in = side * 39.68
            drawing.box("GatPoly", x_out + side * 0.2, middle - 0.5, x_in, middle + 0.5)
            drawing.poly_contact(x_out, middle)
            drawing.box("Metal1", x_out - 0.2, middle, x_out + 0.2, strap_edge)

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
    drawing.box("Metal2", -0.15, block_bottom, 0.15, top_row + UNIT_LENGTH / 2 + 0.15)
    drawing.pin("Metal2", "vbn", -0.15, block_bottom, 0.15, block_bottom + 0.6)

    # CASCODES
    # The right pair is mirrored, so the sources sit outside and the drains inside on both halves.
    for x_tie in CASCODE_TIES:
        drawing.place(cascode_tie, db.DTrans(x_tie, cascode_row))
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
        drawing.box("Metal1", source_x - 0.15, cascode_row, source_x + 0.15, cascode_row + 0.45)
        drawing.via1(source_x, cascode_row + 0.2)
        drawing.box("Metal2", source_x - 0.15, bus_y[net] - 0.15, source_x + 0.15, cascode_row + 0.35)
        drawing.via2(source_x, bus_y[net])

        # drain to its output pin
        drain_bottom = cascode_row + CASCODE_LENGTH - 0.45
        drawing.box("Metal1", drain_x - 0.15, drain_bottom, drain_x + 0.15, cascode_row + CASCODE_LENGTH)
        drawing.via1(drain_x, drain_bottom + 0.2)
        drawing.box("Metal2", drain_x - 0.15, drain_bottom + 0.05, drain_x + 0.15, block_top)
        drawing.pin("Metal2", OUTPUTS[name], drain_x - 0.15, block_top - 0.6, drain_x + 0.15, block_top)

        drawing.box("GatPoly", gate[0], cascode_row - 1.0, gate[1], cascode_row - 0.1)

    # VCN GATE LINE
    drawing.box("GatPoly", -10.92, cascode_row - 1.0, 10.92, cascode_row - 0.5)
    drawing.poly_contact(0.0, cascode_row - 0.75)
    drawing.via1(0.0, cascode_row - 0.75)
    drawing.box("Metal2", -0.15, cascode_row - 0.9, 0.15, block_top)
    drawing.pin("Metal2", "vcn", -0.15, block_top - 0.6, 0.15, block_top)

    # VSS
    drawing.pin("Metal1", "vss", -41.6, bottom_row - TIE_GAP - 0.92, -39.6, bottom_row - TIE_GAP - 0.08)
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: output_mirrors.py OUT.gds")
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
