import argparse
import json
import sys
from pathlib import Path

from dartile import benches, invariants, kit, netlist, router, sizing, spec as spec_module, tiler
from dartile.build import build as build_cells, write_gds
from dartile.views import lef, symbol


# sizing sections that the cells read
SECTIONS = ("segments", "source", "cascode", "switch", "mirror", "load")


class BuildError(RuntimeError):
    pass


def build(spec_path, out, sizing_path=None):
    """Every view of the macro of SPEC_PATH that exists so far, into OUT."""
    spec = spec_module.load(spec_path)
    out = Path(out)
    if sizing_path is None:
        sizing.size(spec, out / "sizing")
        sizing_path = out / "sizing" / "sizing.json"
    try:
        data = json.loads(Path(sizing_path).read_text())
    except (OSError, ValueError) as error:
        raise BuildError(f"cannot read the sizing {sizing_path} ({error})") from None
    if not isinstance(data, dict):
        raise BuildError(f"the sizing {sizing_path} is not a mapping of sections")
    missing = [section for section in SECTIONS if not isinstance(data.get(section), dict)]
    if missing:
        raise BuildError(f"the sizing {sizing_path} has no {', '.join(missing)} section")
    if data["segments"].get("weights") != list(spec.segment_weights):
        raise BuildError(f"{sizing_path} was sized for another segmentation than {spec_path}")

    design, layout, top = tiler.build(spec, data)
    cells = sorted({instance.cell for instance in design.instances})
    names = build_cells(sizing_path, out, cells, spec.name)
    subcircuits = [(out / "spice" / f"{name}.spice").read_text() for name in names]
    text = netlist.macro(design, subcircuits)
    figures = invariants.run(design, layout, top, text)
    ports = tiler.macro_ports(spec)
    abstract = lef.lef_text(layout, top, ports)
    drawing = symbol.symbol_text(spec.name, ports)

    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "symbol").mkdir(parents=True, exist_ok=True)
    write_gds(layout, out / "gds" / f"{spec.name}.gds")
    (out / "lef" / f"{spec.name}.lef").write_text(abstract)
    (out / "symbol" / f"{spec.name}.sym").write_text(drawing)
    (out / "spice" / f"{spec.name}.spice").write_text(text)
    benches.write(spec, out)
    box = design.outline
    print(f"{spec.name}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, invariants passed "
          f"({', '.join(invariants.CHECKS)})")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dartile")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="build every view of a macro")
    command.add_argument("spec")
    command.add_argument("--out", required=True)
    command.add_argument("--sizing", help="a sizing report to use instead of sizing afresh")
    args = parser.parse_args(argv)
    try:
        build(args.spec, args.out, args.sizing)
    except (BuildError, spec_module.SpecError, sizing.SizingError, tiler.TilerError,
            router.RouterError, kit.KitError, invariants.InvariantError, ValueError,
            OSError) as error:
        print(f"dartile build: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        # a hand-made sizing without a section or a figure that a cell reads
        print(f"dartile build: {error.args[0] if error.args else error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
