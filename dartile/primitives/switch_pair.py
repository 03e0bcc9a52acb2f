import klayout.db as db

from dartile import kit, netlist
from dartile.kit import Device
from dartile.primitives.geometry import Drawing, layer_boxes

PORTS = "VDD VSS S G GB OUT"
PREFIX = "switch_pair_"

# vertical plan below the devices, in um from the bottom of Activ
POLY_BAR = (-0.50, -0.18)
OUT_Y = -0.95
GATE_VIA_Y = -1.55
WELL_BOTTOM = -1.25
PTAP_TOP = -2.00
PTAP_HEIGHT = 0.60
BOTTOM_MARGIN = 0.30

# vertical plan above the devices, in um from the top of Activ
SOURCE_BAR = (0.25, 0.55)
NTAP_GAP = 0.95
TOP_MARGIN = 0.65

STRAP_WIDTH = 0.30
PAD_WIDTH = 0.30
EDGE = 0.70
GATE_CONTACT_OFFSET = 0.35
DEVICE_GAP = 0.50
VIA1_SPACE = 0.22

FINGER_MIN = 0.30
FINGER_MAX = 3.00
FINGER_COUNT_MAX = 4


def weight(name):
    """Segment weight from a cell name such as switch_pair_8."""
    digits = name[len(PREFIX):] if name.startswith(PREFIX) else ""
    if not digits.isdigit() or digits.startswith("0"):
        raise ValueError(f"switch pair: no segment weight in cell name {name!r}")
    return int(digits)


def fingers(width):
    """Fewest fingers that keep each finger at most FINGER_MAX, on the 10 nm grid.

    A width that no finger count splits onto the grid within FINGER_MAX stays
    one finger, so the cell grows taller rather than drawing a broken device.
    """
    total = round(width * 1000)
    if abs(total - width * 1000) > 1e-6 or total % 10:
        raise ValueError(f"switch pair: width {width} um is off the 10 nm grid")
    if width < FINGER_MIN:
        raise ValueError(f"switch pair: width {width} um is under {FINGER_MIN} um")
    for count in range(1, FINGER_COUNT_MAX + 1):
        finger = total / count
        if finger < FINGER_MIN * 1000:
            break
        if total % (10 * count) == 0 and finger <= FINGER_MAX * 1000:
            return count
    return 1


def device(sizing, name):
    """Size of both devices of the pair NAME, from the switch section of the sizing."""
    switch = sizing["switch"]
    segment = weight(name)
    weights = list(switch["binary_weights"])
    widths = list(switch["binary_w_um"])
    if len(weights) != len(widths):
        raise ValueError(f"switch pair: {len(weights)} binary weights "
                         f"but {len(widths)} binary widths")
    if segment == switch["unary_weight"]:
        width = switch["unary_w_um"]
    elif segment in weights:
        width = widths[weights.index(segment)]
    else:
        raise ValueError(f"switch pair: the sizing has no switch of weight {segment}")
    width = float(width)
    length = float(switch["l_um"])
    kit.um(length)  # refuses an off-grid length
    return Device(width, length, fingers(width))


def spice(sizing, name):
    size = device(sizing, name)
    return netlist.subckt(name, PORTS, [
        netlist.mos("MOUT", "OUT", "G", "S", "VDD", size),
        netlist.mos("MDUMP", "VSS", "GB", "S", "VDD", size)])


def _columns(layout, cell, dx):
    """Metal1 source/drain columns of a placed PCell, left to right."""
    boxes = layer_boxes(layout, cell, "Metal1")
    return sorted((box.moved(db.DVector(dx, 0)) for box in boxes), key=lambda box: box.left)


def _gates(layout, cell, dx):
    boxes = layer_boxes(layout, cell, "GatPoly")
    return sorted((box.moved(db.DVector(dx, 0)) for box in boxes), key=lambda box: box.left)


def _centre(box):
    return (box.left + box.right) / 2


def draw(layout, sizing, name):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    return draw_size(layout, device(sizing, name), name)


def draw_size(layout, size, name):
    cell = layout.create_cell(name)
    pen = Drawing(layout, cell)
    rules = kit.RULES
    half = STRAP_WIDTH / 2

    pmos = kit.pcell(layout, "pmosHV", w=kit.um(size.w), l=kit.um(size.l), ng=size.ng)
    activ = layer_boxes(layout, pmos, "Activ")[0]
    x_dump = EDGE + GATE_CONTACT_OFFSET + PAD_WIDTH / 2
    x_out = x_dump + activ.width() + DEVICE_GAP
    width = x_out + activ.width() + x_dump
    pen.place(pmos, x_dump, 0)
    pen.place(pmos, x_out, 0)
    top = size.finger

    # one implant over both devices, so no pSD notch is left between them
    implant = layer_boxes(layout, pmos, "pSD")[0]
    pen.box("pSD", x_dump + implant.left, implant.bottom, x_out + implant.right, implant.top)

    # columns alternate source and drain from each device's inner edge, so
    # the two source columns face each other across the gap
    dump_columns = _columns(layout, pmos, x_dump)
    out_columns = _columns(layout, pmos, x_out)
    last = len(dump_columns) - 1
    dump_sources = [c for i, c in enumerate(dump_columns) if (last - i) % 2 == 0]
    dump_drains = [c for i, c in enumerate(dump_columns) if (last - i) % 2 == 1]
    out_sources = out_columns[0::2]
    out_drains = out_columns[1::2]

    # source bar above the devices
    sources = dump_sources + out_sources
    bar = (top + SOURCE_BAR[0], top + SOURCE_BAR[1])
    for column in sources:
        pen.box("Metal1", column.left, column.top, column.right, bar[1])
    pen.box("Metal1", sources[0].left, bar[0], sources[-1].right, bar[1])

    # ntap strip tied to VDD
    tap_bottom = top + NTAP_GAP
    tap_top = tap_bottom + rules["tap_width"]
    tap = kit.pcell(layout, "ntap1", w=kit.um(round(width - 2 * EDGE, 2)),
                    l=kit.um(rules["tap_width"]))
    tap_activ = layer_boxes(layout, tap, "Activ")[0]
    pen.place(tap, EDGE - tap_activ.left, tap_bottom - tap_activ.bottom)
    rail = (tap_bottom + 0.09, tap_top - 0.09)
    pen.box("Metal1", EDGE, rail[0], width - EDGE, rail[1])
    height_top = tap_top + TOP_MARGIN

    # S: two vias onto a Metal2 stub up to the top edge, between the devices
    source_x = round((x_dump + activ.right + x_out + activ.left) / 2, 3)
    source_y = sum(bar) / 2
    pitch = rules["via1"] + VIA1_SPACE
    for dx in (-pitch / 2, pitch / 2):
        pen.via1(source_x + dx, source_y)
    landing = pitch / 2 + rules["via1"] / 2 + rules["m2_enclose_via1"]
    pen.box("Metal2", source_x - landing, source_y - half, source_x + landing, source_y + half)
    pen.box("Metal2", source_x - half, source_y - half, source_x + half, height_top)
    pen.pin("Metal2", "S", source_x - half, source_y - half, source_x + half, height_top)

    # gates: poly bar under each device out to a contact beyond its outer edge
    contact_y = sum(POLY_BAR) / 2
    dump_gates = _gates(layout, pmos, x_dump)
    out_gates = _gates(layout, pmos, x_out)
    gb_x = round(x_dump + activ.left - GATE_CONTACT_OFFSET, 3)
    g_x = round(x_out + activ.right + GATE_CONTACT_OFFSET, 3)
    pen.box("GatPoly", gb_x - PAD_WIDTH / 2, POLY_BAR[0], dump_gates[-1].right, POLY_BAR[1])
    pen.box("GatPoly", out_gates[0].left, POLY_BAR[0], g_x + PAD_WIDTH / 2, POLY_BAR[1])
    ptap_bottom = PTAP_TOP - PTAP_HEIGHT
    bottom = ptap_bottom - BOTTOM_MARGIN
    for net, x in (("GB", gb_x), ("G", g_x)):
        pen.contact(x, contact_y)
        pen.box("Metal1", x - PAD_WIDTH / 2, GATE_VIA_Y - half, x + PAD_WIDTH / 2,
                contact_y + 0.13)
        pen.via1(x, GATE_VIA_Y)
        pen.box("Metal2", x - half, bottom, x + half, GATE_VIA_Y + half)
        pen.pin("Metal2", net, x - half, bottom, x + half, GATE_VIA_Y + half)

    # OUT: drain columns down to a Metal2 strap across the full width
    for column in out_drains:
        pen.box("Metal1", column.left, OUT_Y - half, column.right, column.bottom)
        pen.via1(_centre(column), OUT_Y)
    pen.box("Metal1", _centre(out_drains[0]) - PAD_WIDTH / 2, OUT_Y - half,
            _centre(out_drains[-1]) + PAD_WIDTH / 2, OUT_Y + half)
    pen.box("Metal2", 0, OUT_Y - half, width, OUT_Y + half)
    pen.pin("Metal2", "OUT", 0, OUT_Y - half, width, OUT_Y + half)

    # ptap strip and VSS rail; the dump drains drop straight onto it
    ptap = kit.pcell(layout, "ptap1", w=kit.um(round(width - 2 * EDGE, 2)),
                     l=kit.um(PTAP_HEIGHT))
    ptap_activ = layer_boxes(layout, ptap, "Activ")[0]
    pen.place(ptap, EDGE - ptap_activ.left, ptap_bottom - ptap_activ.bottom)
    ground = (ptap_bottom + 0.09, PTAP_TOP - 0.09)
    pen.box("Metal1", EDGE, ground[0], width - EDGE, ground[1])
    for column in dump_drains:
        pen.box("Metal1", column.left, ground[0], column.right, column.bottom)
    pen.pin("Metal1", "VSS", EDGE, ground[0], width - EDGE, ground[1])
    pen.pin("Metal1", "VDD", EDGE, rail[0], width - EDGE, rail[1])

    # well and thick oxide over the devices and the ntap, the ptap left outside
    pen.box("NWell", 0, WELL_BOTTOM, width, height_top)
    pen.box("ThickGateOx", 0, WELL_BOTTOM, width, height_top)
    return cell
