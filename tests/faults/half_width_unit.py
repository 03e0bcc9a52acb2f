# Deliberate test bug: one unit of unary segment 3 is redrawn at half the
# source width in the built GDS and SPICE of the phase-weight macro.
# LVS still matches, and the dc bench must fail on spec row dnl.
#
# Run from the root of a built copy of the project; every path is relative.

import dataclasses
import json
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from dartile import kit, netlist  # noqa: E402
from dartile.build import write_gds  # noqa: E402
from dartile.design import cell_name, drain_net  # noqa: E402
from dartile.kit import Device  # noqa: E402
from dartile.primitives import unit_source  # noqa: E402
from dartile.primitives.geometry import prefix_cells  # noqa: E402
from dartile.primitives.unit_source import UnitSizes  # noqa: E402

TOP = "phase_weight"
UNIT = cell_name(TOP, "unit_source")
DUMMY = cell_name(TOP, "dummy")
HALF = cell_name(TOP, "unit_source_half")
SEGMENT = 3
GDS = Path("build/gds") / f"{TOP}.gds"
SPICE = Path("build/spice") / f"{TOP}.spice"
SIZING = Path("build/sizing/sizing.json")
UNIT_NAME = re.compile(r"XU(\d+)_(\d+)$")


class FaultError(RuntimeError):
    pass


def half_width(width):
    """Half of WIDTH in um, rounded down to the 10 nm grid."""
    steps = round(width * 100)
    if steps < 2:
        raise FaultError(f"source width {width} um has no half on the 10 nm grid")
    return steps // 2 / 100


def subckt_bounds(lines, name):
    """Index of the .subckt line of NAME and of its .ends."""
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise FaultError(f"{SPICE}: no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower() == ".ends"), None)
    if end is None:
        raise FaultError(f"{SPICE}: .subckt {name} has no .ends")
    return start, end


def first_unit(lines, segment):
    """(line index, instance name, core row, core column) of the first unit
    of SEGMENT in netlist order."""
    start, _ = subckt_bounds(lines, UNIT)
    ports = lines[start].split()[2:]
    if "D" not in ports:
        raise FaultError(f"{SPICE}: .subckt {UNIT} has no port D")
    drain = ports.index("D")
    net = drain_net(segment)
    top_start, top_end = subckt_bounds(lines, TOP)
    for index in range(top_start + 1, top_end):
        words = lines[index].split()
        if not words or words[-1] != UNIT:
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise FaultError(f"{SPICE}:{index + 1}: {len(nodes)} nodes for "
                             f"{len(ports)} ports of {UNIT}")
        if nodes[drain] != net:
            continue
        match = UNIT_NAME.match(words[0])
        if match is None:
            raise FaultError(f"{SPICE}:{index + 1}: unit instance {words[0]} is not "
                             "named XU<row>_<column>")
        return index, words[0], int(match.group(1)), int(match.group(2))
    raise FaultError(f"{SPICE}: no {UNIT} instance on {net} in {TOP}")


def check_sizing(lines, sizes):
    start, end = subckt_bounds(lines, UNIT)
    built = netlist.devices("\n".join(lines[start:end + 1]))
    expected = netlist.devices(netlist.unit_source(sizes, UNIT))
    if built != expected:
        raise FaultError(f"{SIZING} gives {expected}, but the built {UNIT} has {built}")


def cell_of(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise FaultError(f"{GDS}: no cell {name}")
    return cell


def unit_instance(layout, top, row, column):
    """The instance of the unit cell at core position (ROW, COLUMN).

    The core is ringed by one row and column of dummies, so core position
    (row, column) sits at grid position (row + 1, column + 1), counted from
    the lowest-left cell of the array.
    """
    unit = cell_of(layout, UNIT)
    dummy = cell_of(layout, DUMMY)
    pitch = unit.bbox()
    placed = [instance for instance in top.each_inst()
              if instance.cell_index in (unit.cell_index(), dummy.cell_index())]
    if not placed:
        raise FaultError(f"{GDS}: {TOP} places no {UNIT} or {DUMMY}")
    left = min(instance.trans.disp.x for instance in placed)
    bottom = min(instance.trans.disp.y for instance in placed)
    target = db.Vector(left + (column + 1) * pitch.width(),
                       bottom + (row + 1) * pitch.height())
    found = [instance for instance in placed if instance.trans.disp == target]
    if len(found) != 1 or found[0].cell_index != unit.cell_index():
        raise FaultError(f"{GDS}: no single {UNIT} instance of {TOP} at core position "
                         f"({row}, {column}), {target.x * layout.dbu:.3f}, "
                         f"{target.y * layout.dbu:.3f} um")
    return found[0]


def load_pcells():
    """The kit's PCell library, imported through a temp folder of its own.

    On import the library writes and then deletes one fixed file in the temp
    folder, so a build importing it at the same moment in another process
    fails. Sign-off runs the fault builds side by side.
    """
    with tempfile.TemporaryDirectory(prefix="half_width_unit-") as folder:
        tempfile.tempdir = folder
        try:
            kit.load_pcells()
        finally:
            tempfile.tempdir = None


def plant():
    for path in (GDS, SPICE, SIZING):
        if not path.is_file():
            raise FaultError(f"{path} is missing; run the build first")
    try:
        sizing = json.loads(SIZING.read_text())
        sizes = UnitSizes.from_sizing(sizing)
    except (ValueError, KeyError, TypeError) as error:
        raise FaultError(f"cannot read the unit sizes from {SIZING} ({error})") from None
    half = dataclasses.replace(sizes, source=Device(half_width(sizes.source.w),
                                                    sizes.source.l, sizes.source.ng))

    # schematic: the first unit of the segment
    lines = SPICE.read_text().splitlines()
    if any(line.split()[:2] == [".subckt", HALF] for line in lines):
        raise FaultError(f"{SPICE} already holds {HALF}")
    check_sizing(lines, sizes)
    index, name, row, column = first_unit(lines, SEGMENT)

    # layout: the same unit, found by its place in the grid
    load_pcells()
    layout = db.Layout()
    try:
        layout.read(str(GDS))
    except RuntimeError as error:
        raise FaultError(f"cannot read {GDS} ({error})") from None
    if layout.cell(HALF) is not None:
        raise FaultError(f"{GDS} already holds {HALF}")
    top = cell_of(layout, TOP)
    instance = unit_instance(layout, top, row, column)
    unit = cell_of(layout, UNIT)
    device_row = max(sizes.source.finger, sizes.cascode.finger)
    drawn = {cell.name for cell in layout.each_cell()}
    cell = unit_source.draw_sizes(layout, half, "unit_source_half", top=device_row)
    prefix_cells(layout, TOP, keep=drawn)
    if cell.bbox() != unit.bbox():
        raise FaultError(f"{HALF} outline {cell.dbbox()} differs from {UNIT} {unit.dbbox()}")
    instance.cell_index = cell.cell_index()
    write_gds(layout, GDS)

    words = lines[index].split()
    lines[index] = " ".join(words[:-1] + [HALF])
    top_start, _ = subckt_bounds(lines, TOP)
    lines[top_start:top_start] = netlist.unit_source(half, HALF).splitlines()
    SPICE.write_text("\n".join(lines) + "\n")

    print(f"half_width_unit: {name} (core row {row}, column {column}, on {drain_net(SEGMENT)}) "
          f"now uses {HALF}, source W {sizes.source.w:g} um -> {half.source.w:g} um, "
          f"in {GDS} and {SPICE}")


def main():
    try:
        plant()
    except (FaultError, kit.KitError) as error:
        print(f"half_width_unit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
