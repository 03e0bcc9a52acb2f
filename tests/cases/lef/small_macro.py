"""Generator of small_macro.lef, the expected abstract of the small macro
that tests/test_lef.py draws. Run it to rewrite that file:

    .venv/bin/python tests/cases/lef/small_macro.py
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dartile.views import lef  # noqa: E402

NAME = "small_macro"
PORTS = ("VDD", "D0", "OUT")
EXPECTED = Path(__file__).with_name("small_macro.lef")
HEADER = "# written by tests/cases/lef/small_macro.py from the layout it draws\n"

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}


def box(layout, cell, layer, datatype, left, bottom, right, top):
    cell.shapes(layout.layer(layer, datatype)).insert(
        db.DBox(left, bottom, right, top).to_itype(layout.dbu))


def metal(layout, cell, name, *corners):
    box(layout, cell, METAL[name], 0, *corners)


def pin(layout, cell, name, net, left, bottom, right, top):
    """A pin box on NAME.pin with its label on NAME.text at the centre."""
    box(layout, cell, METAL[name], 2, left, bottom, right, top)
    label(layout, cell, name, net, (left + right) / 2, (bottom + top) / 2)


def label(layout, cell, name, net, x, y):
    text = db.DText(net, db.DTrans(db.DVector(x, y))).to_itype(layout.dbu)
    cell.shapes(layout.layer(METAL[name], 25)).insert(text)


def draw():
    """(layout, top cell) of the small macro."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    leaf = layout.create_cell("leaf")

    # leaf with a VSS pin that is no macro pin
    metal(layout, leaf, "Metal1", 0, 0, 2, 0.5)
    metal(layout, leaf, "Metal2", 0.5, 0, 1, 2)
    pin(layout, leaf, "Metal1", "VSS", 0, 0, 2, 0.5)
    for x in (1, 4):
        top.insert(db.CellInstArray(leaf.cell_index(),
                                    db.DTrans(db.DVector(x, 1)).to_itype(layout.dbu)))

    # NWell without metal puts the lower-left corner below 0,0
    box(layout, top, 31, 0, -2, -2.5, 0, 0)

    # VDD on Metal2 and Metal3
    metal(layout, top, "Metal2", -1.5, 4, -1, 8)
    pin(layout, top, "Metal2", "VDD", -1.5, 7.5, -1, 8)
    metal(layout, top, "Metal3", 8, 6, 9, 8)
    pin(layout, top, "Metal3", "VDD", 8, 7.5, 9, 8)

    # D0 from the bottom edge
    metal(layout, top, "Metal3", 2, -2.5, 2.3, 3)
    pin(layout, top, "Metal3", "D0", 2, -2.5, 2.3, -2)

    # OUT as an L to the right edge
    metal(layout, top, "Metal3", 5, 0, 10, 0.5)
    metal(layout, top, "Metal3", 5, 0, 5.5, 3)
    pin(layout, top, "Metal3", "OUT", 9.5, 0, 10, 0.5)

    # metal without pins
    metal(layout, top, "Metal1", 0, -1, 3, -0.8)
    metal(layout, top, "Metal4", 0, 5, 6, 6)
    return layout, top


def main():
    layout, top = draw()
    EXPECTED.write_text(HEADER + lef.lef_text(layout, top, PORTS))
    print(f"wrote {EXPECTED}")


if __name__ == "__main__":
    main()
