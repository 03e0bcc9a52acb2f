import math

import klayout.db as db

from dartile import kit, router
from dartile.design import SPARE, Design, Instance, drain_net
from dartile.primitives import decoder, guard_ring, mirror, rppd, switch_pair, unit_source
from dartile.primitives.geometry import Drawing, pin_box, pin_boxes, prefix_cells


class TilerError(ValueError):
    pass


def core_shape(resolution):
    """Rows and columns of the core of 2^N unit positions."""
    if resolution < 2:
        raise TilerError(f"a core of {2 ** resolution} cells has no four quadrants")
    return 2 ** (resolution // 2), 2 ** ((resolution + 1) // 2)


def image(position, rows, columns):
    """The point-symmetric partner about the core centre."""
    row, column = position
    return rows - 1 - row, columns - 1 - column


def distance(position, rows, columns):
    row, column = position
    return math.hypot(row + 0.5 - rows / 2, column + 0.5 - columns / 2)


def _angle(position, rows, columns):
    row, column = position
    return math.atan2(row + 0.5 - rows / 2, column + 0.5 - columns / 2)


def deal(weights, rows, columns):
    """Core position -> segment index (or SPARE), dealt by weight in
    point-symmetric pairs.

    Pairs come from two families: the bottom-left quadrant with its images
    in the top-right one, and the bottom-right quadrant with the top-left.
    A segment of weight w >= 4 takes w/4 pairs from each family, a segment
    of weight 2 one pair, bit 0 and the spare the two centre cells of the
    first family. Within a family the free cells are sorted by distance
    from the centre and dealt to the segments of one weight in snake order,
    forwards in the first family and backwards in the second.
    """
    if rows % 2 or columns % 2:
        raise TilerError(f"core of {rows} x {columns} cannot be split into quadrants")
    if sum(weights) + 1 != rows * columns:
        raise TilerError(f"segment weights {list(weights)} and the spare do not fill "
                         f"{rows} x {columns}")
    bad = [weight for weight in weights
           if weight < 1 or weight & (weight - 1) or (weight < 4 and weight not in (1, 2))]
    if bad:
        raise TilerError(f"segment weights {bad} are not powers of two")
    if list(weights).count(1) != 1 or weights[-1] != 1:
        raise TilerError(f"segment weights {list(weights)} need exactly one segment "
                         "of weight 1, the last")

    half_rows, half_columns = rows // 2, columns // 2
    centre = (half_rows - 1, half_columns - 1)
    second_centre = (half_rows - 1, half_columns)
    families = []
    for start in (0, half_columns):
        cells = [(row, column) for row in range(half_rows)
                 for column in range(start, start + half_columns)]
        families.append(cells)

    assignment = {}

    def pair(position, owner):
        for cell in (position, image(position, rows, columns)):
            if cell in assignment:
                raise TilerError(f"core position {cell} dealt twice")
            assignment[cell] = owner

    bit0 = len(weights) - 1
    assignment[centre] = bit0
    assignment[image(centre, rows, columns)] = SPARE
    pairs = [index for index, weight in enumerate(weights) if weight == 2]
    if pairs:
        pair(second_centre, pairs[0])

    free = [sorted((cell for cell in family if cell not in assignment),
                   key=lambda cell: (distance(cell, rows, columns),
                                     _angle(cell, rows, columns)))
            for family in families]

    # weight >= 4, heaviest first, snake order within each weight
    for weight in sorted({w for w in weights if w >= 4}, reverse=True):
        group = [index for index, w in enumerate(weights) if w == weight]
        for number, family in enumerate(free):
            order = group if number == 0 else group[::-1]
            rounds = weight // 4
            for round_ in range(rounds):
                sequence = order if round_ % 2 == 0 else order[::-1]
                for segment in sequence:
                    if not family:
                        raise TilerError(f"no free cell left for segment {segment}")
                    pair(family.pop(0), segment)

    # further weight-2 segments, one pair each, families in turn
    for number, segment in enumerate(pairs[1:]):
        family = free[number % 2] or free[(number + 1) % 2]
        if not family:
            raise TilerError(f"no free pair left for segment {segment}")
        pair(family.pop(0), segment)

    left = [cell for family in free for cell in family]
    if left or len(assignment) != rows * columns:
        raise TilerError(f"core positions {left} were not dealt")
    return assignment



# floorplan, in um

RING_GAP = 1.20
SPINE_GAP = 1.00
MIRROR_GAP = 1.00
CHANNEL_GAP = 0.60
TRUNK_WIDTH = 1.00
CONTENT_MARGIN = 0.70
LOAD_GAP = 1.20
VDD_PIN_WIDTH = 2.00
PIN_WIDTH = 0.30
SHIFT = 0.30
SHIFT_STEPS = 40
# the router ties the mirror's supply spine to a row centre more than
# SPINE_END from either end of the spine, and lands the array's VG spine on a
# LANDING square of the mirror's; a moved mirror keeps SPINE_CLEAR from the ends
SPINE_END = 1.00
SPINE_CLEAR = 1.50
LANDING = 0.30


def input_pins(spec):
    return [f"D{bit}" for bit in reversed(range(spec.resolution))]


def macro_ports(spec):
    return ("VDD", "VSS", "IREF", *input_pins(spec), "OUT", "RTN")


def switch_name(weight):
    return f"{switch_pair.PREFIX}{weight}"


def pitch(box):
    """Column and row pitch in um of the unit cell's outline BOX."""
    return (round(box.width(), 6), round(box.height(), 6))


def unit_pitch(sizing):
    """Pitch of the unit cell that SIZING draws, as the array places it."""
    layout = new_layout()
    return pitch(unit_source.outline(layout, unit_source.draw(layout, sizing)))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def draw_cells(layout, sizing, weights):
    cells = {name: unit_source.draw(layout, sizing, name) for name in ("unit_source", "dummy")}
    cells["cascode_mirror"] = mirror.draw(layout, sizing, "cascode_mirror")
    for weight in sorted(set(weights), reverse=True):
        name = switch_name(weight)
        cells[name] = switch_pair.draw(layout, sizing, name)
    cells["decoder"] = decoder.draw(layout, sizing, "decoder")
    cells["rppd_load"] = rppd.draw(layout, sizing, "rppd_load")
    return cells


class Floorplan:
    """Where the tiler put each block; the router reads it."""

    def __init__(self, design, layout, cells):
        self.design = design
        self.layout = layout
        self.cells = cells
        self.placed = {}

    def bbox(self, name):
        return self.cells[name].dbbox()

    def cell_origin(self, core):
        """Origin in um of the cell at core position (row, column)."""
        row, column = core
        pitch = self.design.pitch
        return ((column + 1) * pitch[0] - self.unit_box.left,
                (row + 1) * pitch[1] - self.unit_box.bottom)

    def pin(self, instance, net):
        """Pin box of NET of a placed instance, in macro um."""
        placed = self.design.instance(instance)
        box = pin_box(self.layout, self.cells[placed.cell], net)
        return box.moved(db.DVector(placed.x, placed.y))


def build(spec, sizing):
    """Deal, place and route the macro of SPEC; returns the design, the layout
    and its top cell. Every cell below the top is named as a cell of the
    macro."""
    layout = new_layout()
    weights = tuple(spec.segment_weights)
    rows, columns = core_shape(spec.resolution)
    assignment = deal(weights, rows, columns)
    cells = draw_cells(layout, sizing, weights)
    design = Design(spec.name, spec, sizing, weights, rows, columns, assignment,
                    ports=macro_ports(spec))
    top = layout.create_cell(spec.name)
    pen = Drawing(layout, top)
    plan = Floorplan(design, layout, cells)
    place_array(plan, pen)
    place_periphery(plan, pen)
    router.route(plan, pen)
    close(plan, pen)
    for instance in design.instances:
        pen.place(cells[instance.cell], instance.x, instance.y)
    prefix_cells(layout, spec.name, keep=(spec.name,))
    return design, layout, top


def place_array(plan, pen):
    design, layout = plan.design, plan.layout
    unit = plan.cells["unit_source"]
    box = unit_source.outline(layout, unit)
    if box != unit.dbbox() or box != plan.cells["dummy"].dbbox():
        raise TilerError("the unit and dummy cells must share one outline")
    design.pitch = pitch(box)
    design.origin = (0.0, 0.0)
    plan.unit_box = box
    rows, columns = design.rows + 2, design.columns + 2
    for row in range(rows):
        for column in range(columns):
            x = column * design.pitch[0] - box.left
            y = row * design.pitch[1] - box.bottom
            core = (row - 1, column - 1)
            if core in design.assignment:
                owner = design.assignment[core]
                nets = (("VDD", "VDD"), ("VG", "VG"), ("VCAS", "IREF"),
                        ("D", drain_net(owner)))
                design.instances.append(Instance(f"U{core[0]}_{core[1]}", "unit_source",
                                                 x, y, nets))
            else:
                design.instances.append(Instance(f"D{row}_{column}", "dummy", x, y,
                                                 (("VDD", "VDD"),)))
    plan.array = db.DBox(0, 0, columns * design.pitch[0], rows * design.pitch[1])
    plan.ntap = guard_ring.ntap_ring(pen, plan.array.enlarged(RING_GAP, RING_GAP))


def place_periphery(plan, pen):
    design = plan.design
    ntap = plan.ntap
    half = router.TRACK_WIDTH / 2

    # spines and the mirror to the left of the array
    plan.x_vcas = router.snap(ntap.extent.left - SPINE_GAP - half)
    plan.x_vg = router.snap(plan.x_vcas - router.TRACK_PITCH)
    plan.x_vss = router.snap(plan.x_vcas + router.TRACK_PITCH + half + TRUNK_WIDTH / 2)

    # drain channel under the array
    terminals = []
    slots = router.column_slots(design.assignment, design.rows, design.columns)
    plan.slots = slots
    tops = {}
    for (row, column), owner in design.assignment.items():
        net = drain_net(owner)
        x0, y0 = plan.cell_origin((row, column))
        key = (column, net)
        tops[key] = max(tops.get(key, -1e9), y0 + router.DRAIN_VIA_Y)
    drain_top = router.snap(ntap.outer.bottom - CHANNEL_GAP)
    for (column, net), y in sorted(tops.items()):
        x0, _ = plan.cell_origin((0, column))
        terminals.append(router.Terminal(net, router.snap(x0 + router.slot_x(slots[(column, net)])),
                                         "top", y, upper=drain_top))
    spare = [router.Terminal("VSS", plan.x_vss, "bottom", kind="via1")]

    # switch row in segment order; it is moved right in steps until the
    # channel's vertical constraints have no cycle
    for step in range(SHIFT_STEPS):
        switches = switch_row(plan, plan.x_vss + TRUNK_WIDTH / 2 + 1.50 + step * SHIFT)
        s_pins = {}
        for segment, name, x0 in switches:
            box = pin_box(plan.layout, plan.cells[name], "S")
            s_pins[segment] = router.snap(x0 + box.center().x)
        # stub ends are set once the switch row's height is known
        provisional = [router.Terminal(drain_net(segment), s_pins[segment], "bottom")
                       for segment in range(len(design.weights))]
        try:
            channel = router.plan_channel(terminals + provisional + spare)
            break
        except router.RouterError as error:
            failure = error
    else:
        raise TilerError(f"no switch row position in {SHIFT_STEPS} steps routes the "
                         f"drain channel ({failure})")
    switch_top = max(plan.bbox(name).top for _, name, _ in switches)
    switch_bottom = min(plan.bbox(name).bottom for _, name, _ in switches)
    switch_y = router.snap(drain_top - channel.height - CHANNEL_GAP - switch_top)

    # low enough that the load beside the row stays clear of the ntap ring
    load_rise = (pin_box(plan.layout, plan.cells[switches[-1][1]], "VSS").center().y
                 - pin_box(plan.layout, plan.cells["rppd_load"], "VSS").center().y
                 + plan.bbox("rppd_load").top)
    switch_y = min(switch_y, router.snap(ntap.outer.bottom - 1.50 - load_rise))
    stub_ends = {}
    for segment, name, x0 in switches:
        box = pin_box(plan.layout, plan.cells[name], "S")
        stub_ends[segment] = switch_y + box.top - 0.20
    channel.terminals = terminals + spare + [
        router.Terminal(drain_net(segment), s_pins[segment], "bottom",
                        stub_ends[segment], via2=True)
        for segment in range(len(design.weights))]
    plan.drain_channel, plan.drain_top = channel, drain_top
    plan.switch_y = switch_y
    for segment, name, x0 in switches:
        nets = (("VDD", "VDD"), ("VSS", "VSS"), ("S", drain_net(segment)),
                ("G", f"G{segment}"), ("GB", f"GB{segment}"), ("OUT", "OUT"))
        design.instances.append(Instance(f"SW{segment}", name, x0, switch_y, nets))
    plan.switches = switches

    # gate channel and the decoder
    dec_box = plan.bbox("decoder")
    dec_x = router.snap(plan.x_vss + TRUNK_WIDTH / 2 + 0.60 - dec_box.left)
    gate_top = router.snap(switch_y + switch_bottom - CHANNEL_GAP)
    terminals = []
    for segment, name, x0 in switches:
        for net in ("G", "GB"):
            box = pin_box(plan.layout, plan.cells[name], net)
            terminals.append(router.Terminal(f"{net}{segment}", router.snap(x0 + box.center().x),
                                             "top", switch_y + box.bottom + 0.20, via2=True))
    decoder_pins = pin_boxes(plan.layout, plan.cells["decoder"], ("Metal3",))
    gate_nets = {t.net for t in terminals}
    for net, box in decoder_pins.items():
        if net in gate_nets:
            terminals.append(router.Terminal(net, router.snap(dec_x + box.center().x), "bottom"))
    channel = router.plan_channel(terminals)
    dec_y = router.snap(gate_top - channel.height - CHANNEL_GAP - dec_box.top)
    channel.terminals = [t if t.side == "top" else
                         router.Terminal(t.net, t.x, "bottom",
                                         dec_y + decoder_pins[t.net].top - 0.25)
                         for t in terminals]
    plan.gate_channel, plan.gate_top = channel, gate_top
    spec = design.spec
    nets = [("VDD", "VDD"), ("VSS", "VSS")] + [(pin, pin) for pin in input_pins(spec)]
    for segment in range(len(design.weights)):
        nets += [(f"G{segment}", f"G{segment}"), (f"GB{segment}", f"GB{segment}")]
    design.instances.append(Instance("decoder", "decoder", dec_x, dec_y, tuple(nets)))
    plan.decoder_box = dec_box.moved(db.DVector(dec_x, dec_y))

    # mirror, bottom level with the decoder
    mir_box = plan.bbox("cascode_mirror")
    mir_x = router.snap(plan.x_vg - half - MIRROR_GAP - mir_box.right)
    mir_y = mirror_height(plan, router.snap(plan.decoder_box.bottom - mir_box.bottom))
    design.instances.append(Instance("mirror", "cascode_mirror", mir_x, mir_y,
                                     (("VDD", "VDD"), ("VSS", "VSS"), ("VG", "VG"),
                                      ("VCAS", "IREF"))))

    # load right of the switch row, its ptap level with the switch ptaps
    load_box = plan.bbox("rppd_load")
    load_vss = pin_box(plan.layout, plan.cells["rppd_load"], "VSS")
    switch_vss = pin_box(plan.layout, plan.cells[switches[-1][1]], "VSS")
    plan.x_vdd = router.snap(plan.switch_right + 0.80 + TRUNK_WIDTH / 2)
    load_x = router.snap(plan.x_vdd + TRUNK_WIDTH / 2 + LOAD_GAP - load_box.left)
    load_y = router.snap(switch_y + switch_vss.center().y - load_vss.center().y)
    design.instances.append(Instance("load", "rppd_load", load_x, load_y,
                                     (("OUT", "OUT"), ("RTN", "RTN"), ("VSS", "VSS"))))


def mirror_height(plan, level):
    """Mirror origin y: LEVEL, or the height nearest to it at which the router
    can tie the mirror's supply spine to the ntap ring along the centre of a
    grid row and land the array's VG spine on the mirror's own.

    The level shift string below the reference pair grows as the unit current
    falls, and over a short array it lifts the supply spine clear of every row.
    A tall switch row sinks the decoder, and the mirror's VG spine with it.
    """
    design, ntap = plan.design, plan.ntap
    cell = plan.cells["cascode_mirror"]
    supply = spine(plan.layout, cell, "Metal2", "VDD")
    gate = spine(plan.layout, cell, "Metal1", "VG")
    vg_low = plan.cell_origin((0, 0))[1] + unit_source.VG_STRAP_Y
    centres = [(row + 0.5) * design.pitch[1] for row in range(design.rows + 2)]
    centres = [y for y in centres if ntap.inner.bottom < y < ntap.inner.top]

    reaches = any(supply.bottom + level + SPINE_END < y < supply.top + level - SPINE_END
                  for y in centres)
    lands = gate.bottom + level + LANDING / 2 <= vg_low <= gate.top + level - LANDING / 2
    if reaches and lands:
        return level

    heights = []
    for y in centres:
        low = max(y - supply.top, vg_low - gate.top) + SPINE_CLEAR
        high = min(y - supply.bottom, vg_low - gate.bottom) - SPINE_CLEAR
        if low <= high:
            heights.append(router.snap(min(max(level, low), high)))
    if not heights:
        raise TilerError("no height of the mirror lets its supply spine reach a row of "
                         "the array and its VG spine reach the array's VG straps")
    return min(heights, key=lambda height: (abs(height - level), -height))


def spine(layout, cell, layer, net):
    """Box of the vertical run of LAYER through the pin of NET, in the cell's um."""
    pin = pin_box(layout, cell, net)
    x = pin.center().x
    strip = db.DBox(x - LANDING / 2, cell.dbbox().bottom, x + LANDING / 2, cell.dbbox().top)
    index = layout.find_layer(*kit.LAYERS[layer])
    metal = db.Region(cell.begin_shapes_rec(index)) & db.Region(strip.to_itype(layout.dbu))
    for polygon in metal.each_merged():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.contains(pin.center()):
            return box
    raise TilerError(f"the mirror has no {layer} run through its {net} pin")


def switch_row(plan, left):
    """Switch pairs in segment order from LEFT, as (segment, cell, x)."""
    switches = []
    x = router.snap(left)
    plan.switch_left = x
    for segment, weight in enumerate(plan.design.weights):
        name = switch_name(weight)
        box = plan.bbox(name)
        switches.append((segment, name, x - box.left))
        x += box.width()
    plan.switch_right = x
    return switches


def close(plan, pen):
    """The ptap ring round everything placed and drawn, then the edge pins."""
    design = plan.design
    box = db.DBox()
    for instance in design.instances:
        box += plan.cells[instance.cell].dbbox().moved(db.DVector(instance.x, instance.y))
    box += pen.cell.dbbox()
    inner = db.DBox(router.snap(box.left - CONTENT_MARGIN), router.snap(box.bottom - CONTENT_MARGIN),
                    router.snap(box.right + CONTENT_MARGIN), router.snap(box.top + CONTENT_MARGIN))
    ptap = guard_ring.ptap_ring(pen, inner)
    design.rings = (plan.ntap, ptap)
    plan.ptap = ptap
    design.outline = ptap.extent
    router.edge_pins(plan, pen)
