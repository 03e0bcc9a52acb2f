from dataclasses import dataclass

import klayout.db as db

from dartile import kit, netlist
from dartile.kit import Device
from dartile.primitives.geometry import Drawing, layer_boxes

# vertical plan below the devices, in um from the bottom of Activ
POLY_PAD = (-0.50, -0.18)
VCAS_STRAP_Y = -0.80
VG_STRAP_Y = -1.35
DRAIN_BAR = (-1.95, -1.75)
BOTTOM = -2.10

STRAP_WIDTH = 0.30
PAD_WIDTH = 0.30
EDGE = 0.70
DEVICE_GAP = 0.50


@dataclass(frozen=True)
class UnitSizes:
    source: Device
    cascode: Device

    @classmethod
    def from_sizing(cls, sizing):
        source = Device(sizing["source"]["w_um"], sizing["source"]["l_um"],
                        int(sizing["source"]["ng"]))
        cascode = Device(sizing["cascode"]["w_um"], sizing["cascode"]["l_um"],
                         int(sizing["cascode"]["ng"]))
        if source.ng != 1:
            raise ValueError("unit cell: the source device must be one finger")
        return cls(source, cascode)


def _device(layout, device):
    return kit.pcell(layout, "pmosHV", w=kit.um(device.w), l=kit.um(device.l),
                     ng=device.ng)


def _columns(layout, cell, dx):
    """Metal1 source/drain columns of a placed PCell, left to right."""
    boxes = [b for b in layer_boxes(layout, cell, "Metal1")]
    return sorted((b.moved(db.DVector(dx, 0)) for b in boxes), key=lambda b: b.left)


def _gates(layout, cell, dx):
    boxes = layer_boxes(layout, cell, "GatPoly")
    return sorted((b.moved(db.DVector(dx, 0)) for b in boxes), key=lambda b: b.left)


def draw(layout, sizing, name="unit_source"):
    """The unit source cell, or the dummy of the same outline, drawn once per layout."""
    existing = layout.cell(name)
    if existing is not None:
        return existing
    return draw_sizes(layout, UnitSizes.from_sizing(sizing), name, dummy=(name == "dummy"))


def spice(sizing, name="unit_source"):
    sizes = UnitSizes.from_sizing(sizing)
    return netlist.dummy(sizes, name) if name == "dummy" else netlist.unit_source(sizes, name)


def draw_sizes(layout, sizes, name="unit_source", dummy=False, top=None):
    """TOP, the height of the device row, defaults to the taller finger; a
    cell that must keep another's outline passes that cell's."""
    cell = layout.create_cell(name)
    pen = Drawing(layout, cell)
    rules = kit.RULES

    cascode = _device(layout, sizes.cascode)
    source = _device(layout, sizes.source)
    cascode_activ = layer_boxes(layout, cascode, "Activ")[0]
    source_activ = layer_boxes(layout, source, "Activ")[0]

    x_cascode = EDGE + 0.50
    x_source = x_cascode + cascode_activ.width() + DEVICE_GAP
    width = x_source + source_activ.width() + EDGE
    pen.place(cascode, x_cascode, 0)
    pen.place(source, x_source, 0)
    tallest = max(sizes.cascode.finger, sizes.source.finger)
    if top is None:
        top = tallest
    elif top < tallest:
        raise ValueError(f"unit cell: device row of {top} um is lower than its {tallest} um finger")

    # one implant over both devices, so no pSD notch is left between them
    implants = layer_boxes(layout, cascode, "pSD") + layer_boxes(layout, source, "pSD")
    pen.box("pSD", x_cascode + implants[0].left, min(b.bottom for b in implants),
            x_source + implants[-1].right, max(b.top for b in implants))

    cascode_columns = _columns(layout, cascode, x_cascode)
    source_columns = _columns(layout, source, x_source)
    cascode_gates = _gates(layout, cascode, x_cascode)
    source_gate = _gates(layout, source, x_source)[0]
    mid_columns = cascode_columns[0::2] + [source_columns[0]]
    drain_columns = cascode_columns[1::2]
    supply_column = source_columns[1]

    # mid node bar above the devices
    mid_bar = (top + 0.25, top + 0.55)
    for column in mid_columns:
        pen.box("Metal1", column.left, column.top, column.right, mid_bar[1])
    mid_right = supply_column.right if dummy else source_columns[0].right
    pen.box("Metal1", mid_columns[0].left, mid_bar[0], mid_right, mid_bar[1])

    # ntap strip tied to VDD
    tap_bottom = top + 0.95
    tap_top = tap_bottom + rules["tap_width"]
    tap_length = width - 2 * EDGE
    tap = kit.pcell(layout, "ntap1", w=kit.um(round(tap_length, 2)),
                    l=kit.um(rules["tap_width"]))
    tap_activ = layer_boxes(layout, tap, "Activ")[0]
    pen.place(tap, EDGE - tap_activ.left, tap_bottom - tap_activ.bottom)
    rail = (tap_bottom + 0.09, tap_top - 0.09)
    pen.box("Metal1", EDGE, rail[0], width - EDGE, rail[1])
    pen.box("Metal1", supply_column.left, supply_column.top,
            supply_column.right, rail[1])
    height_top = tap_top + 0.65

    # cascode gates: poly bar out to a contact left of Activ
    contact_x = x_cascode - 0.35
    pen.box("GatPoly", contact_x - 0.15, POLY_PAD[0], cascode_gates[-1].right, POLY_PAD[1])
    contact_y = (POLY_PAD[0] + POLY_PAD[1]) / 2
    pen.contact(contact_x, contact_y)
    pen.box("Metal1", contact_x - PAD_WIDTH / 2, VCAS_STRAP_Y - PAD_WIDTH / 2,
            contact_x + PAD_WIDTH / 2, contact_y + 0.13)
    if not dummy:
        pen.via1(contact_x, VCAS_STRAP_Y)
    vcas_x = contact_x

    # source gate: pad under the finger
    gate_x = (source_gate.left + source_gate.right) / 2
    pen.box("GatPoly", gate_x - 0.15, POLY_PAD[0], gate_x + 0.15, POLY_PAD[1])
    pen.contact(gate_x, contact_y)
    pen.box("Metal1", gate_x - PAD_WIDTH / 2, VG_STRAP_Y - PAD_WIDTH / 2,
            gate_x + PAD_WIDTH / 2, contact_y + 0.13)
    if not dummy:
        pen.via1(gate_x, VG_STRAP_Y)

    # drain columns down to the drain bar
    for column in drain_columns:
        pen.box("Metal1", column.left, DRAIN_BAR[0], column.right, column.bottom)
    pen.box("Metal1", drain_columns[0].left, DRAIN_BAR[0], drain_columns[-1].right,
            DRAIN_BAR[1])

    half = STRAP_WIDTH / 2
    if dummy:
        # every terminal to VDD on Metal1 alone, so that the array's Metal2
        # row straps can pass over a dummy
        bar_right = supply_column.right
        pen.box("Metal1", contact_x - PAD_WIDTH / 2, DRAIN_BAR[0], bar_right, DRAIN_BAR[1])
        pen.box("Metal1", contact_x - PAD_WIDTH / 2, DRAIN_BAR[0],
                contact_x + PAD_WIDTH / 2, VCAS_STRAP_Y)
        pen.box("Metal1", gate_x - PAD_WIDTH / 2, DRAIN_BAR[0], gate_x + PAD_WIDTH / 2,
                VG_STRAP_Y)
        pen.box("Metal1", supply_column.left, DRAIN_BAR[0], supply_column.right,
                supply_column.bottom)
    else:
        pen.box("Metal2", 0, VCAS_STRAP_Y - half, width, VCAS_STRAP_Y + half)
        pen.box("Metal2", 0, VG_STRAP_Y - half, width, VG_STRAP_Y + half)
        pen.pin("Metal2", "VCAS", 0, VCAS_STRAP_Y - half, width, VCAS_STRAP_Y + half)
        pen.pin("Metal2", "VG", 0, VG_STRAP_Y - half, width, VG_STRAP_Y + half)
        pen.pin("Metal1", "D", drain_columns[0].left, DRAIN_BAR[0],
                drain_columns[-1].right, DRAIN_BAR[1])
        pen.label("Metal1", "mid", mid_columns[0].left + 0.08, sum(mid_bar) / 2)
    pen.pin("Metal1", "VDD", EDGE, rail[0], width - EDGE, rail[1])

    # one well and thick oxide over the whole outline
    pen.box("NWell", 0, BOTTOM, width, height_top)
    pen.box("ThickGateOx", 0, BOTTOM, width, height_top)
    return cell


def outline(layout, cell):
    nwell = layer_boxes(layout, cell, "NWell")
    return nwell[0]
