import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from dartile import netlist
from dartile.primitives import unit_source
from dartile.primitives.unit_source import UnitSizes

CELLS = ("unit_source", "dummy")


def build(sizing_path, out):
    sizing = json.loads(Path(sizing_path).read_text())
    sizes = UnitSizes.from_sizing(sizing)
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)

    for name in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = unit_source.draw(layout, sizes, name=name, dummy=(name == "dummy"))
        layout.write(str(out / "gds" / f"{name}.gds"))
        text = getattr(netlist, name)(sizes, name)
        (out / "spice" / f"{name}.spice").write_text(text)
        box = unit_source.outline(layout, cell)
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.build")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    build(args.sizing, args.out)


if __name__ == "__main__":
    sys.exit(main())
