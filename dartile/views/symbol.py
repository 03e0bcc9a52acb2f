import argparse
import re
import sys
from pathlib import Path

from dartile import spec as specs
from dartile import tiler

GRID = 10
PITCH = 2 * GRID
HALF_WIDTH = 8 * GRID
LEAD = 2 * GRID
PIN_HALF = 2.5
TEXT_SIZE = 0.2
RIGHT = ("OUT", "RTN")
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IREF": "inout", "OUT": "out", "RTN": "inout"}
CODE_INPUT = re.compile(r"D[0-9]+")
PORT = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
VERSION = "v {xschem version=3.4.7 file_version=1.2}"


class SymbolError(ValueError):
    pass


def direction(port):
    if port in DIRECTIONS:
        return DIRECTIONS[port]
    if CODE_INPUT.fullmatch(port):
        return "in"
    raise SymbolError(f"port {port}: no direction for it")


def check(name, ports):
    if not isinstance(name, str) or not specs.NAME.fullmatch(name):
        raise SymbolError(f"name {name!r} is not a cell name")
    ports = list(ports)
    if not ports:
        raise SymbolError(f"{name}: no ports")
    for port in ports:
        if not isinstance(port, str) or not PORT.fullmatch(port):
            raise SymbolError(f"{name}: port {port!r} is not a pin name")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"{name}: ports {' '.join(repeated)} given twice")
    for port in ports:
        direction(port)
    return ports


def number(value):
    return f"{value:g}"


def placement(ports):
    """Port -> (x, y) of its pin. The left pins run down from the top in port
    order, OUT and RTN sit on the right two pitches apart about the middle."""
    left = [port for port in ports if port not in RIGHT]
    right = [port for port in ports if port in RIGHT]
    rows = max(len(left), 2 * len(right) - 1)
    points = {port: (-HALF_WIDTH - LEAD, PITCH * (row + 1)) for row, port in enumerate(left)}
    first = rows // 2 + 1 - (len(right) - 1)
    for index, port in enumerate(right):
        points[port] = (HALF_WIDTH + LEAD, PITCH * (first + 2 * index))
    return points, PITCH * (rows + 1)


def symbol_text(name, ports):
    """The xschem symbol of the macro NAME with PORTS in subcircuit order."""
    ports = check(name, ports)
    points, height = placement(ports)

    lines = [VERSION, "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "V {}", "S {}", "E {}"]

    # leads and outline
    for port in ports:
        x, y = points[port]
        edge = HALF_WIDTH if x > 0 else -HALF_WIDTH
        lines.append(f"L 4 {number(x)} {number(y)} {number(edge)} {number(y)} {{}}")
    lines.append(f"B 4 {-HALF_WIDTH} 0 {HALF_WIDTH} {height} {{}}")

    # pins in subcircuit order
    # xschem takes @pinlist in the order of the pin boxes in the file, or by
    # sim_pinnumber where every pin has one. Both follow the subcircuit here.
    for index, port in enumerate(ports, 1):
        x, y = points[port]
        corners = (x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)
        lines.append("B 5 " + " ".join(number(value) for value in corners)
                     + f" {{name={port} dir={direction(port)} sim_pinnumber={index}}}")

    # labels
    for port in ports:
        x, y = points[port]
        if x < 0:
            lines.append(f"T {{{port}}} {-HALF_WIDTH + 5} {y - 6} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}")
        else:
            lines.append(f"T {{{port}}} {HALF_WIDTH - 5} {y - 6} 0 1 {TEXT_SIZE} {TEXT_SIZE} {{}}")
    lines.append(f"T {{@symname}} {-HALF_WIDTH} {height + 5} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH} -20 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}")
    return "\n".join(lines) + "\n"


def write(name, ports, path):
    path = Path(path)
    text = symbol_text(name, ports)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.views.symbol")
    parser.add_argument("spec", help="YAML spec of the macro")
    parser.add_argument("--out", required=True, help="symbol file to write")
    args = parser.parse_args(argv)
    try:
        spec = specs.load(args.spec)
        path = write(spec.name, tiler.macro_ports(spec), args.out)
    except (specs.SpecError, SymbolError) as error:
        print(f"dartile.views.symbol: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"dartile.views.symbol: cannot write {args.out} "
              f"({error.strerror or error})", file=sys.stderr)
        return 1
    print(f"dartile.views.symbol: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
