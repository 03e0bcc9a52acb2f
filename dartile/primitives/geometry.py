import klayout.db as db

from dartile.design import cell_name
from dartile.kit import LAYERS, RULES, KitError


class Drawing:
    """Rectangles and labels in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box {left},{bottom},{right},{top}")
        self.cell.shapes(self.layer(name)).insert(
            db.DBox(left, bottom, right, top).to_itype(self.dbu))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contact(self, x, y):
        self.centred("Cont", x, y, RULES["cont"], RULES["cont"])

    def via1(self, x, y):
        self.centred("Via1", x, y, RULES["via1"], RULES["via1"])

    def via2(self, x, y):
        self.centred("Via2", x, y, RULES["via2"], RULES["via2"])

    def via3(self, x, y):
        self.centred("Via3", x, y, RULES["via3"], RULES["via3"])

    def pin(self, metal, net, left, bottom, right, top):
        self.box(f"{metal}.pin", left, bottom, right, top)
        self.label(metal, net, (left + right) / 2, (bottom + top) / 2)

    def label(self, metal, net, x, y):
        text = db.DText(net, db.DTrans(x, y))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(text.to_itype(self.dbu))

    def place(self, child, x, y):
        trans = db.DCplxTrans(1, 0, False, x, y).to_itrans(self.dbu)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def layer_boxes(layout, cell, name):
    """Boxes in um of one layer of CELL, flattened."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]


def pin_boxes(layout, cell, metals=("Metal1", "Metal2", "Metal3")):
    """Pin boxes in um of CELL's top-level labels, by net."""
    found = {}
    for metal in metals:
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        boxes = layer_boxes(layout, cell, f"{metal}.pin")
        for shape in cell.shapes(index).each():
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            for box in boxes:
                if box.contains(point):
                    found[text.string] = box
    return found


def pin_box(layout, cell, net):
    """The pin box of NET of CELL, in um; a missing pin is an error."""
    box = pin_boxes(layout, cell).get(net)
    if box is None:
        raise KitError(f"cell {cell.name} has no pin {net}")
    return box


def prefix_cells(layout, macro, keep=()):
    """Name every cell of LAYOUT but those of KEEP as a cell of MACRO, the
    kit's PCell variants included."""
    for cell in list(layout.each_cell()):
        if cell.name not in keep:
            # a cell drawn into a prefixed layout can meet a taken name
            name = layout.unique_cell_name(cell_name(macro, cell.name))
            layout.rename_cell(cell.cell_index(), name)
