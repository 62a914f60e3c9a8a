"""The kit's SG13_dev PCells in a plain klayout.db script, and the layers that the drawn blocks use."""

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}


def library():
    """SG13_dev, loaded once. The kit's PCell code imports pya, which klayout.db stands in for."""
    found = db.Library.library_by_name("SG13_dev")
    if found is not None:
        return found
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(base):
        raise FileNotFoundError(f"the kit's PCells are not at {base}")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise RuntimeError("SG13_dev did not register")
    return found


def variant(layout, name, **parameters):
    """A cell of PCell name with parameters given as the kit's strings ("7u", "36u", "1")."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    return cell


def layer(layout, name):
    return layout.layer(*LAYERS[name])
