from dataclasses import dataclass, field

import klayout.db as db

from dartile import kit
from dartile.design import drain_net
from dartile.primitives import guard_ring, unit_source
from dartile.primitives.geometry import layer_boxes, pin_box

# fixed tracks, in um: Metal2 runs across, Metal3 up and down
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
VIA_PAD = 0.29
M2_PAD_LENGTH = 0.50
CONFLICT = TRACK_WIDTH + 0.30 - 1e-6

# drain tap of a unit: Metal1 down out of the drain bar and across to a via
# stack, below the cell's outline and one Metal1 space above the rail of the
# row below, so that the tap runs far from the VG strap
DRAIN_VIA_Y = -2.30
DRAIN_PAD = (-2.45, -2.15)
# Metal3 over the VG and VCAS straps of each row, one Metal3 space above the
# drain tap's landing pad
SHIELD = (-1.94, -0.45)
SLOT_FIRST = 0.55
SLOT_PITCH = 0.60
SLOT_LAST = 5.60


class RouterError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """A channel connection: a Metal3 line from the net's track to END (y),
    with a via2 there when VIA2 is set. Above UPPER the line continues on
    Metal4. A 'via1' terminal drops from the track onto Metal1 instead."""
    net: str
    x: float
    side: str
    end: float = 0.0
    via2: bool = False
    kind: str = "metal3"
    upper: float | None = None


@dataclass
class Channel:
    terminals: list
    tracks: dict = field(default_factory=dict)
    count: int = 0

    def extent(self, net):
        xs = [terminal.x for terminal in self.terminals if terminal.net == net]
        return min(xs) - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2

    @property
    def nets(self):
        return sorted({terminal.net for terminal in self.terminals})

    @property
    def height(self):
        return self.count * TRACK_PITCH


def plan_channel(terminals):
    """Tracks by the left-edge rule under the vertical constraints.

    A top terminal of net A and a bottom terminal of net B closer than
    CONFLICT in x would overlap on Metal3 unless A's track lies above B's.
    """
    channel = Channel(list(terminals))
    for terminal in terminals:
        if terminal.side not in ("top", "bottom"):
            raise RouterError(f"terminal of {terminal.net} on side {terminal.side!r}")
    above = {net: set() for net in channel.nets}
    tops = [t for t in terminals if t.side == "top" and t.kind == "metal3"]
    bottoms = [t for t in terminals if t.side == "bottom" and t.kind == "metal3"]
    for upper in tops:
        for lower in bottoms:
            if upper.net != lower.net and abs(upper.x - lower.x) < CONFLICT:
                above[lower.net].add(upper.net)
    for group in (tops, bottoms):
        for first in group:
            for second in group:
                if first.net < second.net and abs(first.x - second.x) < CONFLICT:
                    raise RouterError(f"{first.net} and {second.net} meet the channel "
                                      f"{first.side} at x {first.x:.3f} and {second.x:.3f}")

    left = sorted(channel.nets, key=lambda net: (channel.extent(net)[0], net))
    track = 0
    while left:
        placed, end = [], None
        for net in left:
            start, stop = channel.extent(net)
            if end is not None and start - end < CONFLICT:
                continue
            if any(other not in channel.tracks for other in above[net]):
                continue
            channel.tracks[net] = track
            placed.append(net)
            end = stop
        if not placed:
            raise RouterError(f"channel constraints form a cycle among {left}")
        left = [net for net in left if net not in placed]
        track += 1
    channel.count = track
    return channel


def draw_channel(pen, channel, top):
    """Metal2 tracks from TOP down, with the Metal3 lines to their ends."""
    half = TRACK_WIDTH / 2
    for net in channel.nets:
        y = track_y(channel, net, top)
        start, stop = channel.extent(net)
        if stop - start < M2_PAD_LENGTH:
            middle = snap((start + stop) / 2)
            start, stop = middle - M2_PAD_LENGTH / 2, middle + M2_PAD_LENGTH / 2
        pen.box("Metal2", start, y - half, stop, y + half)
    for terminal in channel.terminals:
        y = track_y(channel, terminal.net, top)
        if terminal.kind == "via1":
            pen.via1(terminal.x, y)
            continue
        low, high = sorted((y, terminal.end))
        if terminal.upper is not None and high > terminal.upper:
            pen.box("Metal3", terminal.x - half, low - half, terminal.x + half,
                    terminal.upper + half)
            pen.via3(terminal.x, terminal.upper)
            pen.box("Metal4", terminal.x - half, terminal.upper - half, terminal.x + half,
                    high + half)
        else:
            pen.box("Metal3", terminal.x - half, low - half, terminal.x + half, high + half)
        if terminal.via2:
            pen.via2(terminal.x, terminal.end)

    # one via2 for each cluster of a net's Metal3 lines closer than a pitch
    for net in channel.nets:
        y = track_y(channel, net, top)
        xs = sorted(t.x for t in channel.terminals if t.net == net and t.kind == "metal3")
        clusters = []
        for x in xs:
            if clusters and x - clusters[-1][-1] < CONFLICT:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            if len(cluster) > 1:
                pen.box("Metal3", cluster[0] - half, y - half, cluster[-1] + half, y + half)
            pen.via2(snap((cluster[0] + cluster[-1]) / 2), y)


def track_y(channel, net, top):
    return top - TRACK_PITCH / 2 - channel.tracks[net] * TRACK_PITCH


# array

def column_slots(assignment, rows, columns):
    """Metal3 slot of each drain net in each core column, as {(column, net): slot}."""
    slots = {}
    for column in range(columns):
        nets = sorted({drain_net(assignment[(row, column)]) for row in range(rows)},
                      key=_net_order)
        for slot, net in enumerate(nets):
            x = SLOT_FIRST + slot * SLOT_PITCH
            if x > SLOT_LAST + 1e-9:
                raise RouterError(f"core column {column} needs {len(nets)} drain slots, "
                                  "more than the unit cell holds")
            slots[(column, net)] = slot
    return slots


def _net_order(net):
    digits = "".join(ch for ch in net if ch.isdigit())
    return (0, int(digits)) if digits else (1, net)


def slot_x(slot):
    return SLOT_FIRST + slot * SLOT_PITCH


def drain_tap(pen, x0, y0, drain, slot):
    """Metal1 from the unit's drain bar at cell origin (x0, y0) to a via stack
    in SLOT up to the Metal4 drain line, with Metal2 and Metal3 landing pads."""
    x = x0 + slot_x(slot)
    pad = VIA_PAD / 2
    pen.box("Metal1", drain.left, y0 + DRAIN_PAD[0], drain.right, drain.top)
    pen.box("Metal1", min(drain.left, x - pad), y0 + DRAIN_PAD[0],
            max(drain.right, x + pad), y0 + DRAIN_PAD[1])
    y = y0 + DRAIN_VIA_Y
    pen.via1(x, y)
    pen.box("Metal2", x - M2_PAD_LENGTH / 2, y - pad, x + M2_PAD_LENGTH / 2, y + pad)
    pen.via2(x, y)
    pen.box("Metal3", x - M2_PAD_LENGTH / 2, y - pad, x + M2_PAD_LENGTH / 2, y + pad)
    pen.via3(x, y)
    return x, y


def via_stack(pen, x, y):
    """Via1 and via2 at (x, y) with a Metal2 landing long enough for its area."""
    half = VIA_PAD / 2
    pen.via1(x, y)
    pen.box("Metal2", x - M2_PAD_LENGTH / 2, y - half, x + M2_PAD_LENGTH / 2, y + half)
    pen.via2(x, y)


def snap(value):
    grid = kit.RULES["grid"]
    return round(round(value / grid) * grid, 6)


# the macro

OUT_BUS = (-1.60, -0.30)
SUPPLY_HALF = 0.25
VSS_WIDENING = 0.24
TRUNK = 1.00
RAIL_OVERHANG = 0.06
VDD_PIN = 2.00
PIN_DEPTH = 0.50


def route(plan, pen):
    array_wires(plan, pen)
    bias_wires(plan, pen)
    draw_channel(pen, plan.drain_channel, plan.drain_top)
    draw_channel(pen, plan.gate_channel, plan.gate_top)
    switch_row_wires(plan, pen)
    supply_trunks(plan, pen)


def array_wires(plan, pen):
    design = plan.design
    unit = plan.cells["unit_source"]
    layout = plan.layout
    drain = pin_box(layout, unit, "D")
    rail = pin_box(layout, unit, "VDD")
    ntap = plan.ntap

    # drain taps
    for (row, column), owner in sorted(design.assignment.items()):
        x0, y0 = plan.cell_origin((row, column))
        net = drain_net(owner)
        drain_tap(pen, x0, y0, drain.moved(db.DVector(x0, y0)), plan.slots[(column, net)])

    # vdd rails of every grid row out to the ntap ring
    for row in range(design.rows + 2):
        y0 = row * design.pitch[1] - plan.unit_box.bottom
        pen.box("Metal1", ntap.outer.left, y0 + rail.bottom - RAIL_OVERHANG,
                ntap.outer.right, y0 + rail.top + RAIL_OVERHANG)

    # row straps out to the spines
    half = TRACK_WIDTH / 2
    core_left = design.pitch[0]
    plan.strap_y = {"VG": [], "VCAS": []}
    for row in range(design.rows):
        _, y0 = plan.cell_origin((row, 0))
        for net, offset, x in (("VG", unit_source.VG_STRAP_Y, plan.x_vg),
                               ("VCAS", unit_source.VCAS_STRAP_Y, plan.x_vcas)):
            y = y0 + offset
            pen.box("Metal2", x - half, y - half, core_left + 0.10, y + half)
            pen.via2(x, y)
            plan.strap_y[net].append(y)

    # vdd shield over the bias straps, under the drain lines
    tie_x = (ntap.inner.right + ntap.outer.right) / 2
    for row in range(design.rows):
        _, y0 = plan.cell_origin((row, 0))
        bottom, top = y0 + SHIELD[0], y0 + SHIELD[1]
        pen.box("Metal3", core_left, bottom, tie_x + VIA_PAD / 2, top)
        middle = (bottom + top) / 2
        pen.via2(tie_x, middle)
        pen.box("Metal2", tie_x - VIA_PAD / 2, middle - M2_PAD_LENGTH / 2, tie_x + VIA_PAD / 2,
                middle + M2_PAD_LENGTH / 2)
        pen.via1(tie_x, middle)


def bias_wires(plan, pen):
    """VG and VCAS spines and their links to the mirror, and the mirror's supply."""
    design = plan.design
    layout = plan.layout
    half = TRACK_WIDTH / 2
    placed = design.instance("mirror")
    cell = plan.cells["cascode_mirror"]
    shift = db.DVector(placed.x, placed.y)

    # vg: from the mirror's spine on Metal3 to the array's spine
    vg_low = min(plan.strap_y["VG"])
    vg_high = max(plan.strap_y["VG"])
    x = pin_box(layout, cell, "VG").moved(shift).center().x
    landing = db.DBox(x - 0.15, vg_low - 0.15, x + 0.15, vg_low + 0.15).moved(-shift)
    if not _covered(layout, cell, "Metal1", landing):
        raise RouterError(f"the mirror's VG spine does not reach y {vg_low:.3f}")
    via_stack(pen, x, vg_low)
    pen.box("Metal3", x - half, vg_low - half, plan.x_vg + half, vg_low + half)
    pen.box("Metal3", plan.x_vg - half, vg_low - half, plan.x_vg + half, vg_high + half)

    # the mirror's own vcas strap, which the supply link must keep off
    strap = pin_box(layout, cell, "VCAS").moved(shift)
    y = strap.center().y
    mirror_strap = [box.moved(shift) for box in layer_boxes(layout, cell, "Metal2")
                    if abs(box.moved(shift).center().y - y) < 1e-6]
    if not mirror_strap:
        raise RouterError("the mirror has no Metal2 VCAS strap at its VCAS pin")
    space = kit.RULES["m2_space"]
    supply_clear = SUPPLY_HALF + half + space

    # mirror supply over to the ntap ring
    vdd = pin_box(layout, cell, "VDD").moved(shift)
    column = [box.moved(shift) for box in layer_boxes(layout, cell, "Metal2")
              if box.moved(shift).contains(vdd.center())][0]
    ntap = plan.ntap
    candidates = [(row + 0.5) * design.pitch[1] for row in reversed(range(design.rows + 2))]
    for supply in candidates:
        if column.bottom + 1.0 < supply < column.top - 1.0 \
                and ntap.inner.bottom < supply < ntap.inner.top and abs(supply - y) >= supply_clear:
            break
    else:
        raise RouterError("the mirror's supply spine reaches no row of the array")
    pen.box("Metal2", column.left, supply - SUPPLY_HALF, ntap.outer.left + TRUNK - 0.05,
            supply + SUPPLY_HALF)
    pen.via1((ntap.outer.left + ntap.inner.left) / 2, supply)

    # vcas: the mirror's strap out to the array's spine
    start = max(box.right for box in mirror_strap) - 0.20
    straps = plan.strap_y["VCAS"]
    if all(abs(y - other) >= TRACK_WIDTH + space for other in plan.strap_y["VG"] + straps):
        pen.box("Metal2", start, y - half, plan.x_vcas + half, y + half)
        pen.via2(plan.x_vcas, y)
        level = y
    else:
        # level with the rows it would cross a VG strap, so it jogs beside
        # the mirror onto the nearest VCAS strap that keeps off the supply link
        mirror_right = placed.x + cell.dbbox().right
        x = snap((mirror_right + plan.x_vg - half) / 2)
        if x - half - mirror_right < space:
            raise RouterError("no room for the VCAS jog between the mirror and the VG spine")
        free = [other for other in straps
                if not min(y, other) - supply_clear < supply < max(y, other) + supply_clear]
        if not free:
            raise RouterError(f"the mirror's VCAS strap at y {y:.3f} reaches no VCAS strap "
                              "clear of the supply link")
        level = min(free, key=lambda other: abs(other - y))
        pen.box("Metal2", start, y - half, x + half, y + half)
        pen.box("Metal2", x - half, min(y, level) - half, x + half, max(y, level) + half)
        pen.box("Metal2", x - half, level - half, plan.x_vcas + half, level + half)
    plan.vcas_low = min(straps + [level])
    pen.box("Metal3", plan.x_vcas - half, plan.vcas_low - half, plan.x_vcas + half,
            max(straps + [level]) + half)


def switch_row_wires(plan, pen):
    layout = plan.layout
    switch_y = plan.switch_y
    half = TRACK_WIDTH / 2

    # vss rails, bridged from the left trunk to past the row's right end; the
    # bridge reaches below the cells' rails, because at code 0 it carries the
    # whole array current
    vss = pin_box(layout, plan.cells[plan.switches[0][1]], "VSS").moved(db.DVector(0, switch_y))
    pen.box("Metal1", plan.x_vss - TRUNK / 2, vss.bottom - VSS_WIDENING, plan.switch_right + 0.35,
            vss.top)
    plan.switch_vss = vss

    # vdd rails: each out to its cell edges, a bar at every joint
    rails = []
    for segment, name, x0 in plan.switches:
        box = plan.bbox(name)
        rail = pin_box(layout, plan.cells[name], "VDD").moved(db.DVector(x0, switch_y))
        pen.box("Metal1", x0 + box.left, rail.bottom, x0 + box.right, rail.top)
        rails.append((x0 + box.left, x0 + box.right, rail))
    for (_, joint, first), (_, _, second) in zip(rails, rails[1:]):
        pen.box("Metal1", joint - 0.25, min(first.bottom, second.bottom), joint + 0.25,
                max(first.top, second.top))
    last = rails[-1][2]
    pen.box("Metal1", plan.switch_right - 0.10, last.bottom, plan.x_vdd, last.top)

    # well, thick oxide and buried layer over the row
    row_well(plan, pen)

    # out bus on Metal3 over the row, with a via2 on each cell's strap
    out_low, out_high = switch_y + OUT_BUS[0], switch_y + OUT_BUS[1]
    load_out = plan.pin("load", "OUT")
    pen.box("Metal3", plan.switch_left, out_low, load_out.right, out_high)
    for segment, name, x0 in plan.switches:
        strap = pin_box(layout, plan.cells[name], "OUT").moved(db.DVector(x0, switch_y))
        step = max(1, int(strap.width() // 1.0))
        for index in range(step):
            pen.via2(snap(strap.left + (index + 0.5) * strap.width() / step),
                     snap(strap.center().y))
    for x in _spread(load_out.left + 0.25, load_out.right - 0.25, 4):
        via_stack(pen, x, load_out.center().y)

    # load ptap to the row's vss rail, over the supply trunk on Metal2
    load_vss = plan.pin("load", "VSS")
    x_from = plan.switch_right + 0.15
    x_to = load_vss.left + 0.50
    y = vss.center().y
    pen.via1(x_from, y)
    pen.via1(x_to, y)
    pen.box("Metal2", x_from - 0.15, y - half, x_to + 0.15, y + half)
    plan.load_out_y = load_out.center().y


def row_well(plan, pen):
    """One N-well, thick oxide and buried layer box over the whole switch row.

    Pairs of unequal height step their wells and ntap strips. The buried
    layer that the kit's deck generates from a stepped well leaves notches
    and slivers beside the strips (NBL.a, NBL.b), and bridging them leaves
    buried layer outside the well (nmosi.d).
    """
    layout = plan.layout
    boxes = {}
    for layer in ("NWell", "ThickGateOx", "nBuLay"):
        box = db.DBox()
        for segment, name, x0 in plan.switches:
            for part in layer_boxes(layout, plan.cells[name], layer):
                box += part.moved(db.DVector(x0, plan.switch_y))
        boxes[layer] = box
    well = db.Region(boxes["NWell"].to_itype(layout.dbu))
    boxes["nBuLay"] += guard_ring.buried_layer(well, layout.dbu).bbox().to_dtype(layout.dbu)
    for layer, box in boxes.items():
        pen.box(layer, box.left, box.bottom, box.right, box.top)


def supply_trunks(plan, pen):
    """The vdd trunk right of the switch row up to the ntap ring."""
    ntap = plan.ntap
    decoder_vdd = plan.pin("decoder", "VDD")
    x = plan.x_vdd
    y_top = ntap.outer.bottom + TRUNK / 2
    if decoder_vdd.right < x + TRUNK / 2:
        pen.box("Metal1", decoder_vdd.right - 0.50, decoder_vdd.bottom, x + TRUNK / 2,
                decoder_vdd.top)
    pen.box("Metal1", x - TRUNK / 2, decoder_vdd.bottom, x + TRUNK / 2, y_top + TRUNK / 2)
    if x > ntap.inner.right:
        pen.box("Metal1", ntap.inner.right, y_top - TRUNK / 2, x + TRUNK / 2, y_top + TRUNK / 2)


def edge_pins(plan, pen):
    """Ties down to the ptap ring, and every port out to the macro edge."""
    design = plan.design
    ptap = plan.ptap
    edge = ptap.extent
    half = TRACK_WIDTH / 2

    # vss: left trunk, decoder rail and the mirror's ptap down to the ring
    pen.box("Metal1", plan.x_vss - TRUNK / 2, ptap.inner.bottom - 0.10, plan.x_vss + TRUNK / 2,
            track_y(plan.drain_channel, "VSS", plan.drain_top) + 0.30)
    decoder_vss = plan.pin("decoder", "VSS")
    for x in _spread(decoder_vss.left + 0.5, decoder_vss.right - 0.5, 6):
        pen.box("Metal1", x - 0.5, ptap.inner.bottom - 0.10, x + 0.5, decoder_vss.top)
    mirror_vss = plan.pin("mirror", "VSS")
    pen.box("Metal1", mirror_vss.left, ptap.inner.bottom - 0.10, mirror_vss.right, mirror_vss.top)

    # inputs straight down from the decoder
    for net in (name for name, _ in design.instance("decoder").nets if name.startswith("D")):
        box = plan.pin("decoder", net)
        pen.box("Metal3", box.left, edge.bottom, box.right, box.top)
        pen.pin("Metal3", net, box.left, edge.bottom, box.right, edge.bottom + PIN_DEPTH)

    # vdd and iref out of the top, vss on the ptap ring
    ntap = plan.ntap
    centre = (ntap.inner.left + ntap.inner.right) / 2
    x = centre
    band = (ntap.inner.top + ntap.outer.top) / 2
    pen.box("Metal2", x - VDD_PIN / 2, band - 0.25, x + VDD_PIN / 2, edge.top)
    for dx in _spread(-VDD_PIN / 2 + 0.3, VDD_PIN / 2 - 0.3, 3):
        pen.via1(x + dx, band)
    pen.pin("Metal2", "VDD", x - VDD_PIN / 2, edge.top - PIN_DEPTH, x + VDD_PIN / 2, edge.top)
    pen.box("Metal3", plan.x_vcas - half, plan.vcas_low, plan.x_vcas + half, edge.top)
    pen.pin("Metal3", "IREF", plan.x_vcas - half, edge.top - PIN_DEPTH, plan.x_vcas + half,
            edge.top)
    ground = (ptap.inner.top + ptap.outer.top) / 2
    x = centre + 2 * VDD_PIN
    pen.box("Metal2", x - VDD_PIN / 2, ground - 0.25, x + VDD_PIN / 2, edge.top)
    for dx in _spread(-VDD_PIN / 2 + 0.3, VDD_PIN / 2 - 0.3, 3):
        pen.via1(x + dx, ground)
    pen.pin("Metal2", "VSS", x - VDD_PIN / 2, edge.top - PIN_DEPTH, x + VDD_PIN / 2, edge.top)

    # out and rtn to the right edge
    y0, y1 = plan.switch_y + OUT_BUS[0], plan.switch_y + OUT_BUS[1]
    load_out = plan.pin("load", "OUT")
    pen.box("Metal3", load_out.left, y0, edge.right, y1)
    pen.pin("Metal3", "OUT", edge.right - PIN_DEPTH, y0, edge.right, y1)
    rtn = plan.pin("load", "RTN")
    for x in _spread(rtn.left + 0.25, rtn.right - 0.25, 4):
        pen.via1(x, rtn.center().y)
    y = rtn.center().y
    pen.box("Metal2", rtn.left + 0.05, y - 0.5, edge.right, y + 0.5)
    pen.pin("Metal2", "RTN", edge.right - PIN_DEPTH, y - 0.5, edge.right, y + 0.5)


def _spread(start, stop, count):
    if count == 1 or stop <= start:
        return [(start + stop) / 2]
    return [snap(start + (stop - start) * index / (count - 1)) for index in range(count)]


def _covered(layout, cell, layer, box):
    """Whether LAYER of CELL, flattened, covers BOX (in the cell's um)."""
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return False
    region = db.Region(cell.begin_shapes_rec(index))
    return (db.Region(box.to_itype(layout.dbu)) - region).is_empty()
