import argparse
import importlib
import json
import sys
from pathlib import Path

import klayout.db as db

from dartile import netlist
from dartile.design import cell_name
from dartile.primitives import switch_pair
from dartile.primitives.geometry import prefix_cells

# cell -> module that draws it and writes its netlist; the views name it as a
# cell of the macro that the sizing was made for
CELLS = {
    "unit_source": "dartile.primitives.unit_source",
    "dummy": "dartile.primitives.unit_source",
    "cascode_mirror": "dartile.primitives.mirror",
    "switch_pair_8": "dartile.primitives.switch_pair",
    "switch_pair_4": "dartile.primitives.switch_pair",
    "switch_pair_2": "dartile.primitives.switch_pair",
    "switch_pair_1": "dartile.primitives.switch_pair",
    "rppd_unit": "dartile.primitives.rppd",
    "rppd_load": "dartile.primitives.rppd",
    "ring_tile": "dartile.primitives.guard_ring",
    "decoder": "dartile.primitives.decoder",
}


def module_name(name, sizing):
    """Module that draws cell NAME, or None. Beside the cells above, a switch pair
    is drawn for every segment weight of the sizing's switch section."""
    if name in CELLS:
        return CELLS[name]
    switch = sizing.get("switch") if isinstance(sizing, dict) else None
    if not isinstance(switch, dict):
        return None
    weights = [switch.get("unary_weight"), *switch.get("binary_weights", ())]
    if name in {f"{switch_pair.PREFIX}{weight}" for weight in weights}:
        return switch_pair.__name__
    return None


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write_gds(layout, path):
    """Write LAYOUT to the GDS file PATH with the header's time fields zero, so
    that two builds of the same sources give the same bytes."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def cell_spice(sizing, cell, macro):
    """The netlist of CELL as a cell of MACRO."""
    module = importlib.import_module(module_name(cell, sizing))
    return netlist.prefixed(module.spice(sizing, cell), macro)


def build(sizing_path, out, cells=None, macro=None):
    """Views of CELLS (default every cell) as cells of MACRO, by default the
    macro that the sizing was made for; returns the names of the cells."""
    sizing = json.loads(Path(sizing_path).read_text())
    out = Path(out)
    if macro is None:
        segments = sizing.get("segments") if isinstance(sizing, dict) else None
        macro = segments.get("name") if isinstance(segments, dict) else None
        if not isinstance(macro, str) or not macro:
            raise KeyError(f"{sizing_path}: no segments name, which names the cells")
    roles = list(CELLS) if cells is None else list(cells)
    modules = {role: module_name(role, sizing) for role in roles}
    unknown = [role for role, module in modules.items() if module is None]
    if unknown:
        raise KeyError(f"no such cell: {', '.join(unknown)}")
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)

    names = []
    for role in roles:
        module = importlib.import_module(modules[role])
        layout = new_layout()
        cell = module.draw(layout, sizing, role)
        prefix_cells(layout, macro)
        name = cell_name(macro, role)
        write_gds(layout, out / "gds" / f"{name}.gds")
        (out / "spice" / f"{name}.spice").write_text(cell_spice(sizing, role, macro))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
        names.append(name)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.build")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells", nargs="*", help="cells to build, default every cell")
    args = parser.parse_args(argv)
    build(args.sizing, args.out, args.cells)


if __name__ == "__main__":
    sys.exit(main())
