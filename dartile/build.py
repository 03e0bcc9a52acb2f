import argparse
import importlib
import json
import sys
from pathlib import Path

import klayout.db as db

# cell name -> module that draws it and writes its netlist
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


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def build(sizing_path, out, cells=None):
    sizing = json.loads(Path(sizing_path).read_text())
    out = Path(out)
    names = list(CELLS) if cells is None else list(cells)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise KeyError(f"no such cell: {', '.join(unknown)}")
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)

    for name in names:
        module = importlib.import_module(CELLS[name])
        layout = new_layout()
        cell = module.draw(layout, sizing, name)
        layout.write(str(out / "gds" / f"{name}.gds"))
        (out / "spice" / f"{name}.spice").write_text(module.spice(sizing, name))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.build")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells", nargs="*", help="cells to build, default every cell")
    args = parser.parse_args(argv)
    build(args.sizing, args.out, args.cells)


if __name__ == "__main__":
    sys.exit(main())
