import math

from dartile import kit, netlist, sizing as sizing_module
from dartile.primitives.geometry import Drawing, layer_boxes

# kit model numbers, from the rppd subcircuit of the resistor library
MODEL_WIDTH_OFFSET_UM = 0.012
HEAD_OHM_UM = 35.0
MIN_WIDTH_UM = 0.5
MIN_LENGTH_UM = 0.5

LOAD_WIDTH_UM = 2.0
LOAD_UNITS = 4
LOAD_TOLERANCE = 0.005
CORNERS = ("typ", "bcs", "wcs")

# plan in um
BODY_GAP = 1.0
EDGE = 0.30
TIE_HEIGHT = 1.0
TIE_TO_HEAD = 0.60


class RppdError(ValueError):
    pass


# hand calculation

def sheet_ohm(corner="typ"):
    """rsh_rppd of one cornerRES section (typ, bcs or wcs) in ohm per square."""
    if corner not in CORNERS:
        raise RppdError(f"no resistor corner {corner!r}, expected one of {', '.join(CORNERS)}")
    path = kit.model_dir() / "cornerRES.lib"
    values = sizing_module.read_params(path, f"res_{corner}")
    if "rsh_rppd" not in values:
        raise RppdError(f"{path}: no rsh_rppd in section res_{corner}")
    return values["rsh_rppd"]


def unit_ohm(width_um, length_um, corner="typ"):
    """Resistance of one straight unit, body squares plus both heads.

    The kit widens the body twice by 6 nm, once in the subcircuit's weff and
    once more through the r3_cmc model's xw, so the body counts
    l / (w + 12 nm) squares. Each head adds rzspec / w (35 ohm um).
    """
    check(width_um, length_um, 1)
    body = sheet_ohm(corner) * length_um / (width_um + MODEL_WIDTH_OFFSET_UM)
    return body + 2 * HEAD_OHM_UM / width_um


def string_ohm(width_um, length_um, count, corner="typ"):
    check(width_um, length_um, count)
    return count * unit_ohm(width_um, length_um, corner)


def length_for(total_ohm, width_um, count, corner="typ"):
    """Unit length on the 10 nm grid that gives TOTAL_OHM for COUNT units."""
    check(width_um, MIN_LENGTH_UM, count)
    heads = 2 * HEAD_OHM_UM / width_um
    squares = (total_ohm / count - heads) / sheet_ohm(corner)
    length = round(squares * (width_um + MODEL_WIDTH_OFFSET_UM) * 100) / 100
    if length < MIN_LENGTH_UM:
        raise RppdError(f"{total_ohm:g} ohm in {count} units of {width_um:g} um "
                        f"needs units shorter than {MIN_LENGTH_UM} um")
    return length


def check(width_um, length_um, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RppdError(f"unit count must be a whole number of at least 1, not {count!r}")
    if width_um < MIN_WIDTH_UM:
        raise RppdError(f"rppd width {width_um} um is under the kit minimum {MIN_WIDTH_UM} um")
    if length_um < MIN_LENGTH_UM:
        raise RppdError(f"rppd length {length_um} um is under the kit minimum {MIN_LENGTH_UM} um")
    kit.um(width_um)
    kit.um(length_um)


# load plan

def load_plan(sizing):
    """(width, unit length, count) of the load for the sizing's load resistance."""
    try:
        target = sizing["load"]["resistance_ohm"]
    except (KeyError, TypeError):
        raise KeyError("sizing has no load.resistance_ohm") from None
    if isinstance(target, bool) or not isinstance(target, (int, float)) \
            or not math.isfinite(target) or target <= 0:
        raise RppdError(f"sizing load.resistance_ohm is not a positive number: {target!r}")
    length = length_for(target, LOAD_WIDTH_UM, LOAD_UNITS)
    total = string_ohm(LOAD_WIDTH_UM, length, LOAD_UNITS)
    if abs(total / target - 1) > LOAD_TOLERANCE:
        raise RppdError(f"load of {LOAD_UNITS} units of {length:g} um gives {total:.1f} ohm "
                        f"against {target:g} ohm")
    return LOAD_WIDTH_UM, length, LOAD_UNITS


# cells

PORTS = {"rppd_unit": ("A", "B"), "rppd_load": ("OUT", "RTN")}


def _plan(sizing, name):
    if name not in PORTS:
        raise KeyError(f"rppd module draws {', '.join(PORTS)}, not {name}")
    width, length, count = load_plan(sizing)
    return width, length, (1 if name == "rppd_unit" else count)


def draw(layout, sizing, name="rppd_load"):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    width, length, count = _plan(sizing, name)
    first, last = PORTS[name]
    return draw_string(layout, name, first, last, width, length, count)


def spice(sizing, name="rppd_load"):
    width, length, count = _plan(sizing, name)
    first, last = PORTS[name]
    return string_spice(name, first, last, width, length, count)


def string_spice(name, first, last, width_um, length_um, count):
    """Subcircuit NAME with ports 'FIRST LAST VSS': COUNT units in series, bulk on VSS."""
    check(width_um, length_um, count)
    nets = [first] + [f"n{index}" for index in range(1, count)] + [last]
    lines = [netlist.rppd(f"R{index + 1}", nets[index], nets[index + 1], "VSS",
                          width_um, length_um)
             for index in range(count)]
    return netlist.subckt(name, f"{first} {last} VSS", lines)


def draw_string(layout, name, first, last, width_um, length_um, count):
    """COUNT straight rppd units side by side, joined head to head in Metal1.

    The string starts at the bottom head of the leftmost unit (pin FIRST) and
    ends at the free head of the rightmost unit (pin LAST, at the top for an
    odd count). A ptap1 strip under the heads, with its Metal1 rail, is the
    VSS pin and the only substrate tie. Every pin is on Metal1.
    """
    check(width_um, length_um, count)
    cell = layout.create_cell(name)
    pen = Drawing(layout, cell)
    unit = kit.pcell(layout, "rppd", w=kit.um(width_um), l=kit.um(length_um), b=0)
    heads = sorted(layer_boxes(layout, unit, "Metal1"), key=lambda box: box.bottom)
    implant = layer_boxes(layout, unit, "pSD")[0]

    # substrate tie along the bottom
    pitch = width_um + BODY_GAP
    total_width = round(2 * EDGE + count * width_um + (count - 1) * BODY_GAP, 2)
    tie = kit.pcell(layout, "ptap1", w=kit.um(total_width), l=kit.um(TIE_HEIGHT))
    tie_activ = layer_boxes(layout, tie, "Activ")[0]
    pen.place(tie, -tie_activ.left, -tie_activ.bottom)
    rail = [box.moved(-tie_activ.left, -tie_activ.bottom)
            for box in layer_boxes(layout, tie, "Metal1")][0]
    pen.pin("Metal1", "VSS", rail.left, rail.bottom, rail.right, rail.top)

    # units, body bottom at y0
    y0 = TIE_HEIGHT + TIE_TO_HEAD - implant.bottom
    xs = [EDGE + index * pitch for index in range(count)]
    for x in xs:
        pen.place(unit, x, y0)

    def head(index, top):
        box = heads[1 if top else 0]
        return box.moved(xs[index], y0)

    # joins alternate between the top and bottom heads
    for index in range(count - 1):
        top = index % 2 == 0
        left, right = head(index, top), head(index + 1, top)
        pen.box("Metal1", left.left, left.bottom, right.right, left.top)

    start = head(0, False)
    end = head(count - 1, count % 2 == 1)
    pen.pin("Metal1", first, start.left, start.bottom, start.right, start.top)
    pen.pin("Metal1", last, end.left, end.bottom, end.right, end.top)
    return cell
