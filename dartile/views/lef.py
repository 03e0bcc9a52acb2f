import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from dartile import spec as spec_module, tiler

# routing layers, bottom up, as named in sg13g2_tech.lef
ROUTING = (
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
)
# datatypes of metal, pin and text
DRAWING, PIN, TEXT = 0, 2, 25

DBU = 0.001
DECOMPOSITION = db.Polygon.TD_htrapezoids


class LefError(ValueError):
    pass


def role(port):
    """DIRECTION and USE of a macro port, from its name."""
    if port == "VDD":
        return ("INOUT", "POWER")
    if port == "VSS":
        return ("INOUT", "GROUND")
    if re.fullmatch(r"D\d+", port):
        return ("INPUT", "SIGNAL")
    if port == "OUT":
        return ("OUTPUT", "ANALOG")
    if port in ("IREF", "RTN"):
        return ("INOUT", "ANALOG")
    raise LefError(f"no DIRECTION and USE are known for the port {port}")


def _roles(ports):
    """(name, direction, use) of each port. PORTS is a list of names or a
    mapping of name to (direction, use)."""
    if isinstance(ports, dict):
        found = [(name, *ports[name]) for name in ports]
    else:
        found = [(name, *role(name)) for name in ports]
    names = [name for name, _, _ in found]
    if not names:
        raise LefError("no ports are given")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LefError(f"the port list names {', '.join(twice)} twice")
    return found


def number(value):
    """Integer database units as um with three decimals."""
    sign = "-" if value < 0 else ""
    value = abs(int(value))
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def _point(point):
    return f"{number(point.x)} {number(point.y)}"


def _at(box):
    return f"({number(box.left)}, {number(box.bottom)}; {number(box.right)}, {number(box.top)})"


def _layer(layout, layer, datatype):
    return layout.find_layer(layer, datatype)


def _pieces(region):
    """RECT statements for REGION, in sorted order. A piece that is not a
    rectangle is written as a POLYGON."""
    found = []
    for polygon in region.decompose_trapezoids_to_region(DECOMPOSITION).each():
        box = polygon.bbox()
        if polygon.is_box():
            found.append(((box.left, box.bottom, box.right, box.top),
                          f"RECT {_point(box.p1)} {_point(box.p2)} ;"))
        else:
            points = list(polygon.each_point_hull())
            found.append(((box.left, box.bottom, box.right, box.top,
                           tuple((p.x, p.y) for p in points)),
                          "POLYGON " + " ".join(_point(p) for p in points) + " ;"))
    return [statement for _, statement in sorted(found)]


def pins(layout, cell, ports):
    """Port name -> [(LEF layer, merged pin shapes)].

    Only pin shapes drawn in CELL itself count, and each is named by the one
    label it contains. Pins and labels inside subcells are left to the
    obstructions. A port without a pin, a pin shape with no label or with two,
    a label that names no port and a pin shape off its metal all raise
    LefError.
    """
    names = [name for name, _, _ in _roles(ports)]
    found = {name: [] for name in names}
    faults = []
    for metal, gds_layer in ROUTING:
        pin_index = _layer(layout, gds_layer, PIN)
        if pin_index is None or cell.shapes(pin_index).is_empty():
            continue
        shapes = db.Region(cell.shapes(pin_index)).merged()
        text_index = _layer(layout, gds_layer, TEXT)
        labels = []
        if text_index is not None:
            labels = [shape.text for shape in cell.shapes(text_index).each(db.Shapes.STexts)]
        drawing_index = _layer(layout, gds_layer, DRAWING)
        metal_region = (db.Region(cell.begin_shapes_rec(drawing_index))
                        if drawing_index is not None else db.Region())
        by_net = {}
        for polygon in sorted(shapes.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            inside = sorted({text.string for text in labels
                             if polygon.inside(db.Point(text.x, text.y))})
            where = f"the {metal}.pin shape at {_at(polygon.bbox())}"
            if not inside:
                faults.append(f"{where} has no label on {metal}.text")
                continue
            if len(inside) > 1:
                faults.append(f"{where} holds the labels of two nets: {', '.join(inside)}")
                continue
            net = inside[0]
            if net not in found:
                faults.append(f"{where} is labelled {net}, which is no port of "
                              f"{cell.name} ({' '.join(names)})")
                continue
            off = db.Region(polygon) - metal_region
            if not off.is_empty():
                faults.append(f"{where} of {net} is not on {metal} metal at {_at(off.bbox())}")
                continue
            by_net.setdefault(net, db.Region()).insert(polygon)
        for net in names:
            if net in by_net:
                found[net].append((metal, by_net[net].merged()))
    faults += [f"the port {name} has no pin shape in the top cell {cell.name}"
               for name in names if not found[name]]
    if faults:
        raise LefError("; ".join(faults))
    return found


def obstructions(layout, cell, pin_shapes):
    """(LEF layer, region) of the flattened metal less the pin shapes, for
    each routing layer that has metal."""
    found = []
    for metal, gds_layer in ROUTING:
        index = _layer(layout, gds_layer, DRAWING)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for shapes in pin_shapes.values():
            for layer, pins_region in shapes:
                if layer == metal:
                    region -= pins_region
        if not region.is_empty():
            found.append((metal, region))
    return found


def lef_text(layout, cell, ports):
    """The LEF text of CELL, with pins in the order of PORTS."""
    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"the layout's database unit is {layout.dbu} um, not {DBU}")
    roles = _roles(ports)
    pin_shapes = pins(layout, cell, ports)
    box = cell.bbox()
    if box.empty():
        raise LefError(f"the cell {cell.name} is empty")
    name = cell.name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        # the origin moves the box corner to 0,0 and the GDS cell stays at 0 0
        f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(box.width())} BY {number(box.height())} ;",
        # X and Y flips keep the gate direction and the common-centroid dealing, R90 does not
        "  SYMMETRY X Y ;",
    ]
    for port, direction, use in roles:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in pin_shapes[port]:
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {statement}" for statement in _pieces(region)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, region in obstructions(layout, cell, pin_shapes):
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {statement}" for statement in _pieces(region)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout, cell, ports, path):
    """Write the LEF text of CELL to PATH and return it."""
    text = lef_text(layout, cell, ports)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def spice_ports(path, name):
    """Ports of the .subckt NAME line in PATH, continuation lines included."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise LefError(f"{path} has no .subckt {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m dartile.views.lef",
        description="Write the LEF abstract of the top cell of GDS. The pins, in order, are "
                    "the macro ports of --spec (dartile.tiler.macro_ports), or the ports of the "
                    ".subckt line of the cell in --spice, or the names given with --ports. "
                    "DIRECTION and USE follow the port names: VDD POWER and VSS GROUND "
                    "(INOUT), Dn INPUT SIGNAL, IREF and RTN INOUT ANALOG, OUT OUTPUT ANALOG.")
    parser.add_argument("gds", help="the layout; its one top cell is the macro")
    ports = parser.add_mutually_exclusive_group(required=True)
    ports.add_argument("--spec", help="a dartile spec YAML whose macro ports are the pins")
    ports.add_argument("--spice", help="a netlist with a .subckt line of the top cell")
    ports.add_argument("--ports", help="the pins, separated by spaces")
    parser.add_argument("--cell", help="the macro's cell, default the layout's top cell")
    parser.add_argument("--out", required=True, help="the LEF file to write")
    args = parser.parse_args(argv)
    try:
        layout = db.Layout()
        layout.read(args.gds)
        if args.cell:
            cell = layout.cell(args.cell)
            if cell is None:
                raise LefError(f"{args.gds} has no cell {args.cell}")
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise LefError(f"{args.gds} has {len(tops)} top cells; name one with --cell")
            cell = tops[0]
        if args.spec:
            names = list(tiler.macro_ports(spec_module.load(args.spec)))
        elif args.spice:
            names = spice_ports(args.spice, cell.name)
        else:
            names = args.ports.split()
        text = write(layout, cell, names, args.out)
    except (LefError, spec_module.SpecError, OSError, RuntimeError) as error:
        print(f"dartile.views.lef: {error}", file=sys.stderr)
        return 1
    rectangles = sum(line.lstrip().startswith(("RECT", "POLYGON")) for line in text.splitlines())
    print(f"{args.out}: {cell.name}, {len(names)} pins, {rectangles} shapes, {len(text)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
