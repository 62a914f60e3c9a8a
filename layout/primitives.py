"""Drawing primitives shared by the block scripts: shapes, vias, pins, unit rows, substrate ties and straps."""

import klayout.db as db

import pcells

LINE = 0.3  # default strap width
CUTS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}


# SHAPES, VIAS AND PINS

class Drawing:
    def __init__(self, name):
        pcells.library()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(pcells.layer(self.layout, layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, metal, y, x1, x2, width=LINE):
        self.box(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=LINE):
        self.box(metal, x - width / 2, y1, x + width / 2, y2)

    def cut(self, lower, x, y):
        """A bare via cut from Metal(lower) to Metal(lower + 1); the caller draws the landings."""
        self.box(CUTS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via(self, lower, x, y, height=0.29):
        """One cut with square landings of 0.05 margin, the upper one height tall."""
        self.cut(lower, x, y)
        for metal, tall in ((lower, 0.29), (lower + 1, height)):
            self.box(f"Metal{metal}", x - 0.145, y - tall / 2, x + 0.145, y + tall / 2)

    def stack(self, x, y, lower, upper):
        for level in range(lower, upper):
            # lone middle landings need Metal2/3/4 area above 0.144 um2
            self.via(level, x, y, 0.29 if level + 1 == upper else 0.6)

    def top_via(self, x, y):
        """2 x 2 TopVia1 from a Metal5 island to TopMetal1."""
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                self.box("TopVia1", x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)
        self.box("Metal5", x - 0.75, y - 0.75, x + 0.75, y + 0.75)
        self.box("TopMetal1", x - 1.1, y - 1.1, x + 1.1, y + 1.1)

    def poly_contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.cell.shapes(pcells.layer(self.layout, metal + ".text")).insert(
            db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def label(self, metal, name, x, y):
        self.pin(metal, name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # DEVICES

    def place(self, cell, transformation):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), transformation))

    def device(self, name, x, y, rotation=0, **parameters):
        """A PCell of SG13_dev with its origin at (x, y), parameters as the kit's strings."""
        cell = pcells.variant(self.layout, name, **parameters)
        self.place(cell, db.DCplxTrans(1, rotation, False, x, y))
        return cell

    def mos(self, kind, x, y, width, fingers=1, length=0.13):
        """A MOS at (x, y), channel along x, with its gates joined below the channel to a contact.

        Returns the x of each source/drain strip, the strip top above y and the gate contact's x.
        The contact's Metal1 spans y - 0.61 to y - 0.35."""
        self.device(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        height = width / fingers
        pitch = length + 0.38
        strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
        gates = [x + 0.34 + pitch * k for k in range(fingers)]
        centre = (gates[0] + gates[-1] + length) / 2
        self.box("GatPoly", min(gates[0], centre - 0.15), y - 0.70, max(gates[-1] + length, centre + 0.15), y - 0.18)
        self.box("Cont", centre - 0.08, y - 0.56, centre + 0.08, y - 0.40)
        self.box("Metal1", centre - 0.08, y - 0.61, centre + 0.08, y - 0.35)
        return strips, height, centre

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False  # the same script gives the same bytes
        self.layout.write(path, options)


# UNIT ROWS

class UnitRow:
    """Equal long-channel units side by side on a pitch, each turned so its gate runs along y.

    The first and last units are the row's end dummies. Their gates are left for the block to tie."""

    GATE_OVERHANG = 0.18  # the PCell's GatPoly beyond Activ

    def __init__(self, drawing, unit, left, bottom, pitch, width, length, count):
        self.drawing = drawing
        self.width = width
        self.bottom = bottom
        self.top = bottom + length
        self.middle = bottom + length / 2
        self.lefts = [left + pitch * column for column in range(count)]
        for x in self.lefts:
            drawing.place(unit, db.DCplxTrans(1, 90, False, x + width, bottom))

    def join_gates(self):
        """Poly bridges at mid-height join the gates of every unit but the dummies."""
        inner = self.lefts[1:-1]
        for x, following in zip(inner, inner[1:]):
            self.drawing.box("GatPoly", x + self.width, self.middle - 0.5, following, self.middle + 0.5)

    def dummy_gate_contacts(self, reach=0.44):
        """A poly stub out of each end dummy's gate to a contact; returns the contacts' x, left then right."""
        contacts = []
        for side, edge in ((-1, self.lefts[0]), (1, self.lefts[-1] + self.width)):
            inner = edge + side * self.GATE_OVERHANG
            outer = inner + side * reach
            self.drawing.box("GatPoly", outer + side * 0.2, self.middle - 0.5, inner, self.middle + 0.5)
            self.drawing.poly_contact(outer, self.middle)
            contacts.append(outer)
        return contacts


# SUBSTRATE TIES

def tie(drawing, x, y, width, height):
    """One ptap1 of width along x and height along y, placed at (x, y)."""
    drawing.device("ptap1", x, y, w=f"{width:g}u", l=f"{height:g}u")


def tie_row(drawing, x1, x2, y, pitch):
    """1 um ptap1 squares from x1 on a pitch while they start before x2."""
    x = x1
    while x < x2:
        tie(drawing, x, y, 1, 1)
        x += pitch
