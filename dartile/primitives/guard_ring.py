import math
from dataclasses import dataclass

import klayout.db as db

from dartile import kit, netlist
from dartile.primitives import unit_source
from dartile.primitives.geometry import Drawing, layer_boxes, pin_boxes

TIE_WIDTH = kit.RULES["tap_width"]
CONTACT_PITCH = 1.0

# what ntap1 and ptap1 draw around their Activ
NBULAY_ENCLOSURE = 0.24
PSD_ENCLOSURE = 0.03

# the ThickGateOx values of NW.e1 and NW.f1, so that a ring may also lie under thick oxide
WELL_ENCLOSURE = 0.62
PTAP_SPACE = 0.62

# routing between the tile's block and its ntap ring, in um from the block edge
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
FIRST_TRACK = 0.60
RING_GAP = 2.40

TILE = (("unit_source", "dummy"), ("dummy", "unit_source"))
PORTS = "VDD VSS VG VCAS D"


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    """A drawn tie ring; boxes in um."""
    net: str
    inner: db.DBox
    outer: db.DBox
    extent: db.DBox

    @property
    def width(self):
        return self.inner.left - self.outer.left


def _on_grid(value):
    steps = value / kit.RULES["grid"]
    return abs(steps - round(steps)) < 1e-6


def _check_box(inner, width):
    for value in (inner.left, inner.bottom, inner.right, inner.top, width):
        if not _on_grid(value):
            raise RingError(f"ring box {inner} or width {width} is off the "
                            f"{kit.RULES['grid']} um grid")
    if min(inner.width(), inner.height()) < 2 * kit.RULES["cont"]:
        raise RingError(f"ring inner box {inner} is too small")


def _band(pen, layer, outer, inner):
    pen.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    pen.box(layer, outer.left, inner.top, outer.right, outer.top)
    pen.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    pen.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def _snap(value):
    grid = kit.RULES["grid"]
    return round(round(value / grid) * grid, 6)


def contact_centres(outer, width, pitch=CONTACT_PITCH):
    """Contact centres on the middle line of a ring, at most PITCH apart."""
    half = width / 2
    left, bottom = outer.left + half, outer.bottom + half
    right, top = outer.right - half, outer.top - half
    corners = [(left, bottom), (right, bottom), (right, top), (left, top)]
    centres = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        steps = max(1, math.ceil(length / pitch - 1e-9))
        for step in range(steps):
            fraction = step / steps
            centres.append((_snap(x0 + (x1 - x0) * fraction),
                            _snap(y0 + (y1 - y0) * fraction)))
    return centres


def _tie_loop(pen, inner, width, pitch):
    _check_box(inner, width)
    outer = inner.enlarged(width, width)
    _band(pen, "Activ", outer, inner)
    _band(pen, "Metal1", outer, inner)
    for x, y in contact_centres(outer, width, pitch):
        pen.contact(x, y)
    return outer


def ntap_ring(pen, inner, width=TIE_WIDTH, pitch=CONTACT_PITCH, net="VDD"):
    """An ntap ring round INNER, with the N-well over the ring and all it encloses."""
    if width < TIE_WIDTH:
        raise RingError(f"ntap ring width {width} um is below {TIE_WIDTH} um (NBL.a)")
    outer = _tie_loop(pen, inner, width, pitch)
    _band(pen, "nBuLay", outer.enlarged(NBULAY_ENCLOSURE, NBULAY_ENCLOSURE),
          inner.enlarged(-NBULAY_ENCLOSURE, -NBULAY_ENCLOSURE))
    well = outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    pen.box("NWell", well.left, well.bottom, well.right, well.top)
    return Ring(net, inner, outer, well)


def ptap_ring(pen, inner, width=TIE_WIDTH, pitch=CONTACT_PITCH, net="VSS"):
    """A ptap ring round INNER, on the substrate."""
    outer = _tie_loop(pen, inner, width, pitch)
    implant = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
    _band(pen, "pSD", implant, inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE))
    return Ring(net, inner, outer, implant)


def ptap_inner(ntap):
    """The box that a ptap ring round the ntap ring NTAP must enclose."""
    return ntap.extent.enlarged(PTAP_SPACE, PTAP_SPACE)


# checks

def closed_loop(region, inner, dbu=0.001, name="ring"):
    """Raise RingError unless REGION merges into one loop with one hole round INNER (um)."""
    pieces = list(region.merged(True, 0).each())
    if not pieces:
        raise RingError(f"{name}: no shapes")
    if len(pieces) > 1:
        raise RingError(f"{name}: {len(pieces)} separate pieces, not one closed loop")
    loop = pieces[0]
    if loop.holes() != 1:
        raise RingError(f"{name}: {loop.holes()} holes, not one")
    hole = db.Polygon(list(loop.each_point_hole(0)))
    box = inner.to_itype(dbu)
    if not (db.Region(box) - db.Region(hole)).is_empty():
        raise RingError(f"{name}: the loop does not enclose the inner box {inner}")
    return True


def ring_region(layout, cell, layer, ring):
    """LAYER of CELL, flattened, inside the ring's footprint."""
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    band = db.Region(ring.outer.to_itype(layout.dbu)) - db.Region(ring.inner.to_itype(layout.dbu))
    return db.Region(cell.begin_shapes_rec(index)) & band


def check_ring(layout, cell, ring):
    """Activ and Metal1 closed round the ring's inner box. The contacts along
    the ring are left to the kit's latch-up rules LU.c and LU.d."""
    for layer in ("Activ", "Metal1"):
        closed_loop(ring_region(layout, cell, layer, ring), ring.inner, layout.dbu,
                    f"{ring.net} ring {layer}")


# wells and buried layer, as the kit's DRC deck derives them

BURIED_SHRINK = 1.5
BURIED_GROW = 0.5
BURIED_WIDTH = 1.0
BURIED_SPACE = 1.5
WELL_BURIED_WIDTH = 0.62


def _region(layout, cell, layer):
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def buried_layer(well, dbu=0.001):
    """The buried layer that the kit generates under the N-well region WELL.

    The deck sizes the N-well down by 1.5 um and up by 0.5 um, so a well
    3 um wide or narrower gets none.
    """
    return well.sized(-round(BURIED_SHRINK / dbu)).sized(round(BURIED_GROW / dbu))


def well_faults(layout, cell):
    """Rule names and places where CELL's N-well or buried layer fails, as
    (rule, box in um); an empty list when it holds.

    The buried layer is the drawn nBuLay with the generated one added. NBL.b
    is judged on every piece, where the kit's deck judges pieces of one net,
    because NBL.c keeps pieces of two nets further apart.
    """
    if cell is None:
        raise RingError("no cell to check")
    well = _region(layout, cell, "NWell")
    if well.is_empty():
        raise RingError(f"{cell.name}: no NWell to check")
    drawn = _region(layout, cell, "nBuLay")
    buried = (drawn + buried_layer(well, layout.dbu)).merged()
    taps = (_region(layout, cell, "Activ") & well) - _region(layout, cell, "pSD")
    taps = taps.interacting(_region(layout, cell, "Cont"))
    dbu = layout.dbu

    faults = []
    checks = (("NBL.a", buried.width_check(round(BURIED_WIDTH / dbu))),
              ("NBL.b", buried.space_check(round(BURIED_SPACE / dbu))),
              ("nmosi.d", (well & drawn).width_check(round(WELL_BURIED_WIDTH / dbu))))
    for rule, pairs in checks:
        faults += [(rule, pair.bbox().to_dtype(dbu)) for pair in pairs.each()]
    faults += [("nBuLay outside NWell", polygon.bbox().to_dtype(dbu))
               for polygon in (drawn - well).each()]
    faults += [("NWell without an ntap", polygon.bbox().to_dtype(dbu))
               for polygon in well.each()
               if db.Region(polygon).interacting(taps).is_empty()]
    return faults


# test tile

def draw_tile(layout, sizing, name="ring_tile"):
    """The ring tile and its two rings, ntap first."""
    cells = {kind: unit_source.draw(layout, sizing, kind) for kind in ("unit_source", "dummy")}
    outline = unit_source.outline(layout, cells["unit_source"])
    pins = pin_boxes(layout, cells["unit_source"], ("Metal1", "Metal2"))
    pitch_x, pitch_y = outline.width(), outline.height()
    columns, rows = len(TILE[0]), len(TILE)

    cell = layout.create_cell(name)
    pen = Drawing(layout, cell)
    margin = RING_GAP + TIE_WIDTH + WELL_ENCLOSURE + PTAP_SPACE + TIE_WIDTH
    block = db.DBox(margin, margin, margin + columns * pitch_x, margin + rows * pitch_y)

    # unit and dummy cells
    units = []
    for row, kinds in enumerate(TILE):
        for column, kind in enumerate(kinds):
            x = block.left + column * pitch_x
            y = block.bottom + row * pitch_y
            pen.place(cells[kind], x - outline.left, y - outline.bottom)
            if kind == "unit_source":
                shift = db.DVector(x - outline.left, y - outline.bottom)
                units.append({net: box.moved(shift) for net, box in pins.items()})
    first, last = units[0], units[-1]

    # rings
    ntap = ntap_ring(pen, block.enlarged(RING_GAP, RING_GAP))
    ptap = ptap_ring(pen, ptap_inner(ntap))

    # vdd rails of every row out to the ntap ring
    for row in range(rows):
        rail = pins["VDD"].moved(db.DVector(0, block.bottom + row * pitch_y - outline.bottom))
        pen.box("Metal1", ntap.outer.left, rail.bottom, ntap.outer.right, rail.top)

    # vcas, vg and d round the block, the first unit leaving left, the last right
    half = TRACK_WIDTH / 2
    tracks = {}
    for index, net in enumerate(("VCAS", "VG", "D")):
        offset = FIRST_TRACK + index * TRACK_PITCH
        left_x = block.left - offset
        right_x = block.right + offset
        top_y = block.top + offset
        start = first[net].center().y
        end = last[net].center().y
        if net == "D":
            _drain_exit(pen, first[net], left_x)
            _drain_exit(pen, last[net], right_x)
        else:
            pen.box("Metal2", left_x - half, first[net].bottom, first[net].left + half,
                    first[net].top)
            pen.box("Metal2", last[net].right - half, last[net].bottom, right_x + half,
                    last[net].top)
        pen.box("Metal2", left_x - half, start - half, left_x + half, top_y + half)
        pen.box("Metal2", right_x - half, end - half, right_x + half, top_y + half)
        tracks[net] = (left_x - half, top_y - half, right_x + half, top_y + half)
        pen.box("Metal2", *tracks[net])

    # pins
    for net, box in tracks.items():
        pen.pin("Metal2", net, *box)
    for ring in (ntap, ptap):
        pen.pin("Metal1", ring.net, ring.outer.left, ring.inner.top, ring.outer.right,
                ring.outer.top)
    return cell, (ntap, ptap)


def _drain_exit(pen, drain, x):
    """Metal1 from a drain bar along its own height out to a via at X."""
    rules = kit.RULES
    y = drain.center().y
    pen.box("Metal1", min(x, drain.left), drain.bottom, max(x, drain.right), drain.top)
    pad = rules["via1"] / 2 + rules["m1_enclose_via1"]
    pen.centred("Metal1", x, y, 2 * pad, 2 * pad)
    pen.via1(x, y)


def draw(layout, sizing, name="ring_tile"):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    return draw_tile(layout, sizing, name)[0]


def spice(sizing, name="ring_tile"):
    sizes = unit_source.UnitSizes.from_sizing(sizing)
    lines = []
    for row, kinds in enumerate(TILE):
        for column, kind in enumerate(kinds):
            nets = "VDD VG VCAS D" if kind == "unit_source" else "VDD"
            lines.append(f"X{kind}_{row}_{column} {nets} {kind}")
    return "\n".join([netlist.unit_source(sizes), netlist.dummy(sizes),
                      netlist.subckt(name, PORTS, lines)])
