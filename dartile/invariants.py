import argparse
import math
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

from dartile import kit
from dartile.design import SPARE
from dartile.primitives import guard_ring as rings

CHECKS = ("shared_unit_cell", "segment_weights", "dummy_ring", "guard_ring", "centroid",
          "device_list")

UNIT = "unit_source"
DUMMY = "dummy"

# PCell of SG13_dev -> kit subcircuit; taps are wires to LVS and stay out of both walks
PCELLS = {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos", "rppd": "rppd"}
TAPS = ("ntap1", "ptap1")
LIBRARY = "SG13_dev"

# kit subcircuit -> terminal count
TERMINALS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "rppd": 3}

SHOWN = 5
SCALE_TO_UM = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


class InvariantError(RuntimeError):
    def __init__(self, check, message):
        super().__init__(f"invariant {check}: {message}")
        self.check = check


def _listed(items):
    items = list(items)
    shown = ", ".join(str(item) for item in items[:SHOWN])
    return shown + (f" and {len(items) - SHOWN} more" if len(items) > SHOWN else "")


# layout

def top_cell(layout, top, check):
    """The cell named TOP (a name or a cell) in LAYOUT."""
    name = top if isinstance(top, str) else getattr(top, "name", None)
    cell = layout.cell(name) if name else None
    if cell is None:
        raise InvariantError(check, f"the layout has no top cell {name!r}")
    return cell


def _pitch(design, check):
    pitch_x, pitch_y = design.pitch
    if pitch_x <= 0 or pitch_y <= 0:
        raise InvariantError(check, f"the design has no pitch ({pitch_x}, {pitch_y})")
    return pitch_x, pitch_y


def placements(design, layout, top, check):
    """Grid position -> the pitch-sized cells placed there directly in TOP."""
    pitch_x, pitch_y = _pitch(design, check)
    origin_x, origin_y = design.origin
    tolerance = layout.dbu
    placed = defaultdict(list)
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        for trans in instance.dcell_inst.each_cplx_trans():
            box = child.dbbox().transformed(trans)
            if (abs(box.width() - pitch_x) > tolerance
                    or abs(box.height() - pitch_y) > tolerance):
                continue
            centre = box.center()
            column = math.floor((centre.x - origin_x) / pitch_x)
            row = math.floor((centre.y - origin_y) / pitch_y)
            if (abs(box.left - (origin_x + column * pitch_x)) > tolerance
                    or abs(box.bottom - (origin_y + row * pitch_y)) > tolerance):
                raise InvariantError(check, f"{child.name} at ({box.left:g}, {box.bottom:g}) "
                                            "is off the grid of the design")
            placed[(row, column)].append(child)
    return placed


def shared_unit_cell(design, layout, top):
    check = "shared_unit_cell"
    cell = top_cell(layout, top, check)
    placed = placements(design, layout, cell, check)
    core = [(row, column) for row in range(design.rows) for column in range(design.columns)]
    if not core:
        raise InvariantError(check, "the design has an empty core")

    found = {(row, column): placed.get((row + 1, column + 1), []) for row, column in core}
    crowded = [position for position in core if len(found[position]) > 1]
    if crowded:
        raise InvariantError(check, f"core positions {_listed(crowded)} hold more than one cell")
    missing = [position for position in core if not found[position]]
    if missing:
        raise InvariantError(check, f"core positions {_listed(missing)} hold no cell")

    cells = [found[position][0] for position in core]
    indices = {child.cell_index() for child in cells}
    if len(indices) > 1:
        names = sorted({child.name for child in cells})
        raise InvariantError(check, f"the core holds {len(indices)} different cells "
                                    f"({_listed(names)}), not one shared unit cell")
    name, unit = cells[0].name, design.cell_name(UNIT)
    if name != unit:
        raise InvariantError(check, f"the core holds cell {name}, not {unit}")
    return {"units": len(core)}


def dummy_ring(design, layout, top):
    check = "dummy_ring"
    cell = top_cell(layout, top, check)
    placed = placements(design, layout, cell, check)
    positions = design.ring_positions()
    missing = [position for position in positions if not placed.get(position)]
    if missing:
        raise InvariantError(check, f"ring positions {_listed(missing)} hold no cell")
    dummy = design.cell_name(DUMMY)
    wrong = [f"{position} {', '.join(child.name for child in placed[position])}"
             for position in positions
             if [child.name for child in placed[position]] != [dummy]]
    if wrong:
        raise InvariantError(check, f"ring positions hold other cells than one {dummy}: "
                                    f"{_listed(wrong)}")
    return {"dummies": len(positions)}


def guard_ring(design, layout, top):
    check = "guard_ring"
    cell = top_cell(layout, top, check)
    nets = [ring.net for ring in design.rings]
    if nets != ["VDD", "VSS"]:
        raise InvariantError(check, f"the design has rings on {nets or 'no net'}, "
                                    "expected an ntap ring on VDD and a ptap ring on VSS")
    pitch_x, pitch_y = _pitch(design, check)
    origin_x, origin_y = design.origin
    enclosed = (origin_x, origin_y, origin_x + (design.columns + 2) * pitch_x,
                origin_y + (design.rows + 2) * pitch_y)
    for kind, ring in zip(("ntap", "ptap"), design.rings):
        inner = ring.inner
        left, bottom, right, top_edge = enclosed
        if not (inner.left <= left and inner.bottom <= bottom
                and inner.right >= right and inner.top >= top_edge):
            raise InvariantError(check, f"{kind} ring ({ring.net}) inner box {inner} does "
                                        f"not enclose ({left:g}, {bottom:g}; {right:g}, "
                                        f"{top_edge:g})")
        try:
            rings.check_ring(layout, cell, ring)
        except rings.RingError as error:
            raise InvariantError(check, f"{kind} ring ({ring.net}): {error}") from None
        enclosed = (ring.outer.left, ring.outer.bottom, ring.outer.right, ring.outer.top)
    return {"rings": len(design.rings)}


def _number(text, check, what):
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match or match.group(2) not in SCALE_TO_UM:
        raise InvariantError(check, f"cannot read {what} {text!r}")
    return float(match.group(1)), match.group(2)


def _length(text, check, what):
    """A length such as '3.76u' or '3.76e-6', in um."""
    value, suffix = _number(text, check, what)
    if value <= 0:
        raise InvariantError(check, f"{what} {text!r} is not positive")
    return round(value * SCALE_TO_UM[suffix], 4)


def _count(text, check, what, least=1):
    value, suffix = _number(text, check, what)
    if suffix or value != int(value) or value < least:
        raise InvariantError(check, f"cannot read {what} {text!r} as a whole number "
                                    f"from {least}")
    return int(value)


def _key(model, params, check, where):
    for name in ("w", "l"):
        if name not in params:
            raise InvariantError(check, f"{where} has no {name}")
    width = _length(params.get("w"), check, f"w of {where}")
    length = _length(params.get("l"), check, f"l of {where}")
    if model == "rppd":
        return model, width, length, _count(params.get("b", "0"), check, f"b of {where}", 0)
    return model, width, length, _count(params.get("ng", "1"), check, f"ng of {where}")


def describe(key):
    model, width, length, last = key
    return f"{model} w={width:g}u l={length:g}u {'b' if model == 'rppd' else 'ng'}={last}"


def layout_devices(layout, top, check="device_list"):
    """Counter of (model, w, l, ng or b) over every PCell device under TOP."""
    cell = top_cell(layout, top, check)
    known = {}

    def device(child):
        declaration = child.pcell_declaration() if child.is_pcell_variant() else None
        if declaration is None:
            raise InvariantError(check, f"cell {child.name} is a library cell that cannot "
                                        "be read (is the kit's PCell library loaded?)")
        library = child.library().name() if child.library() else "the layout"
        name = declaration.name()
        if library != LIBRARY or name not in (*PCELLS, *TAPS):
            raise InvariantError(check, f"cell {child.name} is PCell {name} of {library}, "
                                        "not a device of the kit")
        if name in TAPS:
            return None
        params = child.pcell_parameters_by_name()
        if _count(params.get("m", "1"), check, f"m of {child.name}") != 1:
            raise InvariantError(check, f"{child.name} has m={params['m']}, but the PCell "
                                        "draws one device")
        return _key(PCELLS[name], params, check, child.name)

    def walk(parent):
        if parent.cell_index() in known:
            return known[parent.cell_index()]
        found = Counter()
        for instance in parent.each_inst():
            child = layout.cell(instance.cell_index)
            if child.is_proxy():
                key = device(child)
                if key is not None:
                    found[key] += instance.size()
            else:
                for key, count in walk(child).items():
                    found[key] += count * instance.size()
        known[parent.cell_index()] = found
        return found

    return walk(cell)


# netlist

def _lines(text, check):
    """(line number, words) of TEXT with continuations joined and comments dropped."""
    if not text or not text.strip():
        raise InvariantError(check, "the netlist is empty")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InvariantError(check, f"netlist line {number}: continuation of nothing")
            lines[-1][1].extend(stripped[1:].split())
            continue
        lines.append((number, stripped.split()))
    return lines


def subcircuits(text, check="device_list"):
    """Subcircuits of a netlist by lower-case name: (ports, [(line number, words)])."""
    found = {}
    current = None
    for number, words in _lines(text, check):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise InvariantError(check, f"netlist line {number}: .subckt inside "
                                            f"{current[0]}")
            if len(words) < 2 or any("=" in word for word in words):
                raise InvariantError(check, f"netlist line {number}: cannot read "
                                            f"{' '.join(words)!r}")
            name = words[1].lower()
            if name in found:
                raise InvariantError(check, f"netlist line {number}: {words[1]} defined twice")
            current = (name, words[2:], [])
        elif head == ".ends":
            if current is None:
                raise InvariantError(check, f"netlist line {number}: .ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif head == ".end" and current is None:
            continue
        elif head.startswith("x") and current is not None:
            current[2].append((number, words))
        else:
            raise InvariantError(check, f"netlist line {number}: cannot read "
                                        f"{' '.join(words)!r}")
    if current is not None:
        raise InvariantError(check, f"subcircuit {current[0]} has no .ends")
    return found


def instance(number, words, check):
    """(nodes, lower-case subcircuit, parameters) of one X line."""
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise InvariantError(check, f"netlist line {number}: cannot read {word!r}")
            params[key.lower()] = value
        elif params:
            raise InvariantError(check, f"netlist line {number}: {word!r} after the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise InvariantError(check, f"netlist line {number}: cannot read {' '.join(words)!r}")
    return positional[1:-1], positional[-1].lower(), params


def _top_subcircuit(found, top, check):
    if top.lower() not in found:
        raise InvariantError(check, f"the netlist has no subcircuit {top}")
    return found[top.lower()]


def netlist_devices(text, top, check="device_list"):
    """Counter of (model, w, l, ng or b) over the hierarchy below subcircuit TOP."""
    found = subcircuits(text, check)
    _top_subcircuit(found, top, check)
    counts = Counter()

    def walk(name, multiplier, path):
        for number, words in found[name][1]:
            nodes, model, params = instance(number, words, check)
            m = _count(params.get("m", "1"), check, f"m on netlist line {number}")
            if model in TERMINALS:
                if len(nodes) != TERMINALS[model]:
                    raise InvariantError(check, f"netlist line {number}: {model} with "
                                                f"{len(nodes)} terminals, not {TERMINALS[model]}")
                counts[_key(model, params, check, f"netlist line {number}")] += multiplier * m
            elif model in found:
                if model in path:
                    raise InvariantError(check, f"netlist line {number}: {model} "
                                                "instantiates itself")
                if len(nodes) != len(found[model][0]):
                    raise InvariantError(check, f"netlist line {number}: {len(nodes)} nodes "
                                                f"on {model} of {len(found[model][0])} ports")
                walk(model, multiplier * m, path + (model,))
            else:
                raise InvariantError(check, f"netlist line {number}: subcircuit {model} "
                                            "is not defined")

    walk(top.lower(), 1, (top.lower(),))
    return counts


# checks on the design and netlist

def segment_weights(design, netlist_text, top):
    check = "segment_weights"
    segments = range(len(design.weights))
    if not design.weights:
        raise InvariantError(check, "the design has no segment weights")
    expected = Counter({segment: weight for segment, weight in zip(segments, design.weights)})
    expected[SPARE] = 1

    # assignment
    core = {(row, column) for row in range(design.rows) for column in range(design.columns)}
    assigned = set(design.assignment)
    if assigned != core:
        raise InvariantError(check, f"the assignment covers {len(assigned & core)} of "
                                    f"{len(core)} core positions"
                                    + (f" and {_listed(sorted(assigned - core))} outside it"
                                       if assigned - core else ""))
    owners = Counter(design.assignment.values())
    _compare_segments(check, "the assignment", expected, owners)

    # netlist units, by drain net
    _, lines = _top_subcircuit(subcircuits(netlist_text, check), top, check)
    unit = design.cell_name(UNIT)
    drains = Counter()
    for number, words in lines:
        nodes, model, params = instance(number, words, check)
        if model != unit:
            continue
        if len(nodes) != 4:
            raise InvariantError(check, f"netlist line {number}: {unit} with {len(nodes)} "
                                        "nodes, not 4")
        drain = nodes[3].lower()
        match = re.fullmatch(r"seg(\d+)", drain)
        if drain == "vss":
            owner = SPARE
        elif match and int(match.group(1)) in segments:
            owner = int(match.group(1))
        else:
            raise InvariantError(check, f"netlist line {number}: unit drain {nodes[3]} is "
                                        "neither a segment net nor VSS")
        drains[owner] += _count(params.get("m", "1"), check, f"m on netlist line {number}")
    _compare_segments(check, "the netlist", expected, drains)
    return {"segments": len(design.weights)}


def _compare_segments(check, side, expected, found):
    wrong = [f"{'spare' if owner == SPARE else f'segment {owner}'} {found[owner]} "
             f"(weight {expected[owner]})"
             for owner in [*sorted(key for key in expected if key != SPARE), SPARE]
             if found[owner] != expected[owner]]
    wrong += [f"unknown owner {owner!r} {count}" for owner, count in found.items()
              if owner not in expected]
    if wrong:
        raise InvariantError(check, f"{side} holds {_listed(wrong)}")


def centroid(design):
    check = "centroid"

    # every segment dealt in pairs, so that a spec without unary MSBs is checked too
    segments = [index for index, weight in enumerate(design.weights) if weight >= 2]
    if not segments:
        raise InvariantError(check, "the design has no segment dealt in pairs")
    pitch_x, pitch_y = _pitch(design, check)
    centre_x, centre_y = design.core_centre()
    worst = 0.0
    for segment in segments:
        positions = design.segment_positions(segment)
        if not positions:
            raise InvariantError(check, f"segment {segment} has no cell")
        centres = [design.grid_centre(row + 1, column + 1) for row, column in positions]
        offset_x = (sum(x for x, _ in centres) / len(centres) - centre_x) / pitch_x
        offset_y = (sum(y for _, y in centres) / len(centres) - centre_y) / pitch_y
        for axis, offset in (("x", offset_x), ("y", offset_y)):
            if abs(offset) > 1 + 1e-9:
                raise InvariantError(check, f"segment {segment} centroid lies "
                                            f"{offset:+.3f} pitch from the core centre in "
                                            f"{axis}, more than 1")
        worst = max(worst, abs(offset_x), abs(offset_y))
    return {"centroid_worst_pitch": worst}


def device_list(layout, top, netlist_text):
    """Compare the PCell devices under the top cell with the netlist below the
    subcircuit of the same name."""
    check = "device_list"
    cell = top_cell(layout, top, check)
    drawn = layout_devices(layout, cell, check)
    written = netlist_devices(netlist_text, cell.name, check)
    keys = sorted(set(drawn) | set(written))
    differ = [f"{describe(key)} (layout {drawn[key]}, netlist {written[key]})"
              for key in keys if drawn[key] != written[key]]
    if differ:
        raise InvariantError(check, f"layout and netlist differ in {len(differ)} device "
                                    f"kinds: {'; '.join(differ[:SHOWN])}")
    if not drawn:
        raise InvariantError(check, f"{cell.name} holds no device")
    return {"devices": sum(drawn.values()), "device_kinds": len(drawn)}


def run(design, layout, top, netlist_text):
    """Every check in the order of CHECKS; the first failure raises."""
    name = top_cell(layout, top, CHECKS[0]).name
    figures = {}
    figures.update(shared_unit_cell(design, layout, top))
    figures.update(segment_weights(design, netlist_text, name))
    figures.update(dummy_ring(design, layout, top))
    figures.update(guard_ring(design, layout, top))
    figures.update(centroid(design))
    figures.update(device_list(layout, top, netlist_text))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="dartile.invariants",
        description="count the devices of a built cell in its GDS and its netlist")
    parser.add_argument("gds")
    parser.add_argument("spice", nargs="+", help="netlists, read as one text in this order")
    args = parser.parse_args(argv)
    try:
        kit.load_pcells()
        layout = db.Layout()
        layout.read(args.gds)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InvariantError("device_list", f"{args.gds} has {len(tops)} top cells, not one")
        text = "\n".join(Path(path).read_text() for path in args.spice)
        drawn = layout_devices(layout, tops[0])
        written = netlist_devices(text, tops[0].name)
        for key in sorted(set(drawn) | set(written)):
            print(f"{describe(key):40s} layout {drawn[key]:4d}  netlist {written[key]:4d}")
        figures = device_list(layout, tops[0], text)
    except InvariantError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{tops[0].name}: {figures['devices']} devices of {figures['device_kinds']} kinds "
          "agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
