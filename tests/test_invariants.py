import json
import re
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, invariants, kit, netlist, spec, tiler
from dartile.design import SPARE, Design
from dartile.invariants import InvariantError
from dartile.primitives import guard_ring, unit_source
from dartile.primitives.geometry import Drawing, prefix_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "invariants"
SIZING = json.loads((ROOT / "tests" / "cases" / "cells" / "sizing_plan.json").read_text())
SPECS = {name: spec.load(ROOT / "specs" / f"{name}.yaml")
         for name in ("gain_weight", "phase_weight")}
ORIGIN = (10.0, 10.0)
PORTS = {"gain_weight": "VDD VSS IREF D2 D1 D0 OUT RTN",
         "phase_weight": "VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN"}


@dataclass
class Macro:
    design: Design
    layout: db.Layout
    top: db.Cell
    netlist: str
    cells: dict

    def run(self):
        return invariants.run(self.design, self.layout, self.top.name, self.netlist)

    def at(self, row, column):
        """The instance at grid position (row, column)."""
        for instance in self.top.each_inst():
            box = instance.dbbox()
            if (abs(box.left - (ORIGIN[0] + column * self.design.pitch[0])) < 1e-3
                    and abs(box.bottom - (ORIGIN[1] + row * self.design.pitch[1])) < 1e-3):
                return instance
        raise KeyError((row, column))

    def place(self, cell, row, column):
        outline = unit_source.outline(self.layout, self.cells["unit_source"])
        Drawing(self.layout, self.top).place(
            cell, ORIGIN[0] + column * self.design.pitch[0] - outline.left,
            ORIGIN[1] + row * self.design.pitch[1] - outline.bottom)


def _netlist(name, design, sizes):
    unit, dummy = design.cell_name("unit_source"), design.cell_name("dummy")
    lines = []
    for row in range(design.rows + 2):
        for column in range(design.columns + 2):
            owner = design.assignment.get((row - 1, column - 1))
            if owner is None:
                lines.append(f"Xdummy_{row}_{column} VDD {dummy}")
            else:
                drain = "VSS" if owner == SPARE else f"seg{owner}"
                lines.append(f"Xunit_{row}_{column} VDD VG IREF {drain} {unit}")
    return (netlist.unit_source(sizes, unit) + netlist.dummy(sizes, dummy)
            + netlist.subckt(name, PORTS[name], lines))


def _macro(name="gain_weight"):
    """A core with its dummy ring and both guard rings, and its netlist."""
    description = SPECS[name]
    rows, columns = tiler.core_shape(description.resolution)
    weights = description.segment_weights
    layout = build.new_layout()
    cells = {kind: unit_source.draw(layout, SIZING, kind) for kind in ("unit_source", "dummy")}
    outline = unit_source.outline(layout, cells["unit_source"])
    top = layout.create_cell(name)
    design = Design(name=name, spec=description, sizing=SIZING, weights=weights, rows=rows,
                    columns=columns, assignment=tiler.deal(weights, rows, columns),
                    pitch=(outline.width(), outline.height()), origin=ORIGIN)
    macro = Macro(design, layout, top, "", cells)
    for row in range(rows + 2):
        for column in range(columns + 2):
            core = 0 < row <= rows and 0 < column <= columns
            macro.place(cells["unit_source" if core else "dummy"], row, column)

    pen = Drawing(layout, top)
    grid = db.DBox(ORIGIN[0], ORIGIN[1], ORIGIN[0] + (columns + 2) * outline.width(),
                   ORIGIN[1] + (rows + 2) * outline.height())
    ntap = guard_ring.ntap_ring(pen, grid.enlarged(guard_ring.RING_GAP, guard_ring.RING_GAP))
    ptap = guard_ring.ptap_ring(pen, guard_ring.ptap_inner(ntap))
    design.rings = (ntap, ptap)
    prefix_cells(layout, name, keep=(name,))
    macro.netlist = _netlist(name, design, unit_source.UnitSizes.from_sizing(SIZING))
    return macro


@pytest.fixture
def macro():
    return _macro()


def _fails(check, pattern, call, *args):
    with pytest.raises(InvariantError, match=pattern) as caught:
        call(*args)
    assert caught.value.check == check
    assert str(caught.value).startswith(f"invariant {check}: ")
    return str(caught.value)


def _delete(macro, row, column):
    macro.at(row, column).delete()


def _draw(macro, draw, *args, **kwargs):
    """A cell drawn into the macro's layout and named as a cell of the macro,
    as the tiler names every cell below the top."""
    drawn = {cell.name for cell in macro.layout.each_cell()}
    cell = draw(macro.layout, *args, **kwargs)
    prefix_cells(macro.layout, macro.design.name, keep=drawn)
    return cell


def _add_pcell(macro, name, x, y, rows=1, columns=1, **params):
    cell = _draw(macro, kit.pcell, name, **params)
    step = 20000
    macro.top.insert(db.CellInstArray(
        cell.cell_index(), db.Trans(db.Vector(round(x * 1000), round(y * 1000))),
        db.Vector(step, 0), db.Vector(0, step), columns, rows))


def _top_lines(text, *lines):
    """TEXT with LINES added at the end of its last subcircuit."""
    head, _, tail = text.rstrip().rpartition(".ends")
    return head + "\n".join(lines) + "\n.ends" + tail + "\n"


# a correct macro

@pytest.mark.parametrize("name, units, dummies", [("gain_weight", 8, 16),
                                                  ("phase_weight", 64, 36)])
def test_correct_macro_passes(name, units, dummies):
    macro = _macro(name)
    figures = macro.run()
    assert figures["units"] == units
    assert figures["dummies"] == dummies
    assert figures["devices"] == 2 * (units + dummies)
    assert figures["device_kinds"] == 2
    assert figures["centroid_worst_pitch"] == pytest.approx(0, abs=1e-9)
    assert figures["rings"] == 2


def test_checks_run_in_order(macro, monkeypatch):
    called = []
    for check in invariants.CHECKS:
        monkeypatch.setattr(invariants, check,
                            lambda *args, check=check: called.append(check) or {})
    invariants.run(macro.design, macro.layout, macro.top.name, macro.netlist)
    assert tuple(called) == invariants.CHECKS


def test_first_failure_stops_the_run(macro):
    _delete(macro, 1, 1)
    macro.design.assignment.pop((0, 0))
    _fails("shared_unit_cell", "hold no cell", macro.run)


# shared unit cell

def test_second_copy_of_the_unit_cell_fails(macro):
    copy = _draw(macro, unit_source.draw_sizes, unit_source.UnitSizes.from_sizing(SIZING),
                 "unit_source_copy")
    _delete(macro, 2, 3)
    macro.place(copy, 2, 3)
    _fails("shared_unit_cell",
           r"2 different cells \(gain_weight_unit_source, gain_weight_unit_source_copy\)",
           invariants.shared_unit_cell, macro.design, macro.layout, macro.top)


def test_missing_unit_fails(macro):
    _delete(macro, 1, 4)
    _fails("shared_unit_cell", r"core positions \(0, 3\) hold no cell",
           invariants.shared_unit_cell, macro.design, macro.layout, macro.top)


def test_two_cells_on_one_position_fail(macro):
    macro.place(macro.cells["unit_source"], 1, 2)
    _fails("shared_unit_cell", r"\(0, 1\) hold more than one cell",
           invariants.shared_unit_cell, macro.design, macro.layout, macro.top)


def test_core_of_dummies_fails(macro):
    for row in (1, 2):
        for column in range(1, 5):
            macro.at(row, column).cell_index = macro.cells["dummy"].cell_index()
    _fails("shared_unit_cell", "holds cell gain_weight_dummy, not gain_weight_unit_source",
           invariants.shared_unit_cell, macro.design, macro.layout, macro.top)


def test_cell_off_the_grid_fails(macro):
    macro.at(2, 2).transform(db.DTrans(0.5, 0))
    _fails("shared_unit_cell", "off the grid",
           invariants.shared_unit_cell, macro.design, macro.layout, macro.top)


# segment weights

@pytest.mark.parametrize("moved, message", [
    (((0, 1), 0), r"segment 0 5 \(weight 4\), segment 2 0 \(weight 1\)"),
    (((0, 0), 2), r"segment 0 3 \(weight 4\), segment 2 2 \(weight 1\)")])
def test_segment_cell_too_many_or_too_few_fails(macro, moved, message):
    position, owner = moved
    macro.design.assignment[position] = owner
    _fails("segment_weights", "the assignment holds " + message,
           invariants.segment_weights, macro.design, macro.netlist, "gain_weight")


def test_position_missing_from_the_assignment_fails(macro):
    macro.design.assignment.pop((1, 3))
    _fails("segment_weights", "covers 7 of 8 core positions",
           invariants.segment_weights, macro.design, macro.netlist, "gain_weight")


@pytest.mark.parametrize("old, new, message", [
    ("IREF seg1 gain_weight_unit_source", "IREF seg0 gain_weight_unit_source",
     r"segment 0 5 \(weight 4\), segment 1 1 \(weight 2\)"),
    ("IREF seg0 gain_weight_unit_source", "IREF seg1 gain_weight_unit_source",
     r"segment 0 3 \(weight 4\), segment 1 3 \(weight 2\)"),
    ("IREF VSS gain_weight_unit_source", "IREF seg2 gain_weight_unit_source",
     r"segment 2 2 \(weight 1\), spare 0 \(weight 1\)")])
def test_netlist_segment_too_many_or_too_few_fails(macro, old, new, message):
    text = macro.netlist.replace(old, new, 1)
    _fails("segment_weights", "the netlist holds " + message,
           invariants.segment_weights, macro.design, text, "gain_weight")


def test_unit_on_an_unknown_drain_fails(macro):
    text = macro.netlist.replace("IREF seg1 gain_weight_unit_source",
                                 "IREF OUT gain_weight_unit_source", 1)
    _fails("segment_weights", "unit drain OUT is neither",
           invariants.segment_weights, macro.design, text, "gain_weight")


def test_unit_multiplier_counts(macro):
    text = macro.netlist.replace("IREF seg1 gain_weight_unit_source\n",
                                 "IREF seg1 gain_weight_unit_source m=2\n", 1)
    _fails("segment_weights", r"segment 1 3 \(weight 2\)",
           invariants.segment_weights, macro.design, text, "gain_weight")


# dummy ring

def test_missing_dummy_fails(macro):
    _delete(macro, 3, 5)
    _fails("dummy_ring", r"ring positions \(3, 5\) hold no cell",
           invariants.dummy_ring, macro.design, macro.layout, macro.top)


def test_missing_dummy_row_fails(macro):
    for column in range(6):
        _delete(macro, 3, column)
    _fails("dummy_ring", r"\(3, 0\), \(3, 1\), \(3, 2\), \(3, 3\), \(3, 4\) and 1 more",
           invariants.dummy_ring, macro.design, macro.layout, macro.top)


def test_unit_in_the_ring_fails(macro):
    macro.at(0, 2).cell_index = macro.cells["unit_source"].cell_index()
    _fails("dummy_ring", r"\(0, 2\) gain_weight_unit_source",
           invariants.dummy_ring, macro.design, macro.layout, macro.top)


# guard ring

def _cut(layout, cell, layer, box):
    index = layout.find_layer(*kit.LAYERS[layer])
    region = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


@pytest.mark.parametrize("ring, kind, net", [(0, "ntap", "VDD"), (1, "ptap", "VSS")])
def test_guard_ring_gap_fails(macro, ring, kind, net):
    outer = macro.design.rings[ring].outer
    middle = (outer.left + outer.right) / 2
    gap = db.DBox(middle - 0.5, outer.bottom - 0.1, middle + 0.5, outer.bottom + 1.1)
    for layer in ("Activ", "Metal1"):
        _cut(macro.layout, macro.top, layer, gap)
    _fails("guard_ring", rf"{kind} ring \({net}\): {net} ring Activ: 0 holes",
           invariants.guard_ring, macro.design, macro.layout, macro.top)


def test_guard_ring_tile_passes_its_own_rings():
    # the tile's 2 x 2 block stands for the ring round an empty core
    layout = build.new_layout()
    tile, rings = guard_ring.draw_tile(layout, SIZING)
    outline = unit_source.outline(layout, layout.cell("unit_source"))
    block = rings[0].inner.enlarged(-guard_ring.RING_GAP, -guard_ring.RING_GAP)
    design = Design(name="ring_tile", spec=SPECS["gain_weight"], sizing=SIZING,
                    weights=(), rows=0, columns=0, assignment={},
                    pitch=(outline.width(), outline.height()),
                    origin=(block.left, block.bottom), rings=rings)
    figures = invariants.guard_ring(design, layout, tile)
    assert figures["rings"] == 2


def test_ring_missing_from_the_design_fails(macro):
    macro.design.rings = macro.design.rings[:1]
    _fails("guard_ring", r"rings on \['VDD'\]",
           invariants.guard_ring, macro.design, macro.layout, macro.top)


def test_ring_inside_the_grid_fails(macro):
    ntap, ptap = macro.design.rings
    small = replace(ntap, inner=ntap.inner.enlarged(-3, -3))
    macro.design.rings = (small, ptap)
    _fails("guard_ring", r"ntap ring \(VDD\) inner box .* does not enclose",
           invariants.guard_ring, macro.design, macro.layout, macro.top)


# centroid

class Moved(Design):
    """A design whose core centre is moved by SHIFT pitches."""
    shift = (0.0, 0.0)

    def core_centre(self):
        x, y = super().core_centre()
        return x + self.shift[0] * self.pitch[0], y + self.shift[1] * self.pitch[1]


def _moved(macro, shift):
    design = Moved(**{name: getattr(macro.design, name)
                      for name in Design.__dataclass_fields__})
    design.shift = shift
    return design


@pytest.mark.parametrize("shift", [(0.99, 0), (-0.99, 0), (0, 0.99), (0, -0.99)])
def test_centroid_inside_one_pitch_passes(macro, shift):
    figures = invariants.centroid(_moved(macro, shift))
    assert figures["centroid_worst_pitch"] == pytest.approx(0.99)


@pytest.mark.parametrize("shift, axis", [((1.01, 0), "x"), ((-1.01, 0), "x"),
                                         ((0, 1.01), "y"), ((0, -1.01), "y")])
def test_centroid_past_one_pitch_fails(macro, shift, axis):
    _fails("centroid", f"1.010 pitch from the core centre in {axis}",
           invariants.centroid, _moved(macro, shift))


def _unary_design(assignment):
    """A 2 x 4 core with three unary segments of weight 2."""
    @dataclass(frozen=True)
    class Unary:
        unary_msbs: int = 2
    return Design(name="unary", spec=Unary(), sizing=SIZING, weights=(2, 2, 2, 1),
                  rows=2, columns=4, assignment=assignment, pitch=(5.0, 8.0),
                  origin=(0.0, 0.0))


# offsets in pitches: (1.0, 0.5), (0, 0.5), (0.5, 0)
WIDE = {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 3): 1, (0, 2): 2, (1, 2): 2,
        (0, 3): 3, (1, 1): SPARE}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_centroid_worst_in_both_orders(order):
    assignment = {position: order[owner] if owner in (0, 1, 2) else owner
                  for position, owner in WIDE.items()}
    design = _unary_design(assignment)
    assert design.unary == [0, 1, 2]
    assert invariants.centroid(design)["centroid_worst_pitch"] == pytest.approx(1.0)


def test_centroid_of_a_segment_without_cells_fails():
    assignment = {position: (owner if owner != 1 else 3) for position, owner in WIDE.items()}
    _fails("centroid", "segment 1 has no cell", invariants.centroid,
           _unary_design(assignment))


# device list

@pytest.mark.parametrize("tap", ["ptap1", "ntap1"])
def test_tap_on_one_side_passes(macro, tap):
    _add_pcell(macro, tap, 0, 0, w="2u", l="1u")
    assert invariants.device_list(macro.layout, macro.top, macro.netlist)["devices"] == 48


def test_unit_missing_from_the_layout_fails(macro):
    _delete(macro, 1, 1)
    message = _fails("device_list", "differ in 2 device kinds",
                     invariants.device_list, macro.layout, macro.top, macro.netlist)
    assert "sg13_hv_pmos w=4u l=2u ng=1 (layout 23, netlist 24)" in message
    assert "sg13_hv_pmos w=8u l=0.5u ng=2 (layout 23, netlist 24)" in message


def test_unit_missing_from_the_netlist_fails(macro):
    text = re.sub(r"Xunit_1_1 .*\n", "", macro.netlist)
    message = _fails("device_list", "differ in 2 device kinds",
                     invariants.device_list, macro.layout, macro.top, text)
    assert "(layout 24, netlist 23)" in message


def test_changed_width_in_the_netlist_fails(macro):
    text = macro.netlist.replace("w=4u l=2u", "w=4.5u l=2u", 1)
    message = _fails("device_list", "differ",
                     invariants.device_list, macro.layout, macro.top, text)
    assert "sg13_hv_pmos w=4u l=2u ng=1 (layout 24, netlist 16)" in message
    assert "sg13_hv_pmos w=4.5u l=2u ng=1 (layout 0, netlist 8)" in message


def test_changed_width_in_the_layout_fails(macro):
    sizes = unit_source.UnitSizes.from_sizing(SIZING)
    wide = replace(sizes, source=replace(sizes.source, w=4.5))
    other = _draw(macro, unit_source.draw_sizes, wide, "dummy_wide", dummy=True)
    macro.at(0, 0).cell_index = other.cell_index()
    message = _fails("device_list", "differ",
                     invariants.device_list, macro.layout, macro.top, macro.netlist)
    assert "sg13_hv_pmos w=4u l=2u ng=1 (layout 23, netlist 24)" in message
    assert "sg13_hv_pmos w=4.5u l=2u ng=1 (layout 1, netlist 0)" in message


@pytest.mark.parametrize("m, passes", [(3, True), (2, False), (4, False)])
def test_array_and_multiplier_count(macro, m, passes):
    _add_pcell(macro, "nmosHV", -40, 0, rows=1, columns=3, w="1u", l="0.45u", ng="1")
    text = _top_lines(macro.netlist,
                      f"XN1 OUT D0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m={m}")
    if passes:
        figures = invariants.device_list(macro.layout, macro.top, text)
        assert figures == {"devices": 51, "device_kinds": 3}
    else:
        _fails("device_list", rf"sg13_hv_nmos w=1u l=0.45u ng=1 \(layout 3, netlist {m}\)",
               invariants.device_list, macro.layout, macro.top, text)


def test_multiplicity_through_the_hierarchy(macro):
    layout = macro.layout
    pair = layout.create_cell(macro.design.cell_name("pair"))
    resistor = _draw(macro, kit.pcell, "rppd", w="2u", l="10u", b=0)
    pair.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    pair.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(5000, 0))))
    macro.top.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Vector(-60000, 0)),
                                      db.Vector(0, 30000), db.Vector(0, 0), 2, 1))
    name = macro.design.cell_name("load")
    load = netlist.subckt(name, "A B VSS", [
        netlist.rppd("R1", "A", "mid", "VSS", 2, 10),
        netlist.rppd("R2", "mid", "B", "VSS", 2, 10)])
    text = load + _top_lines(macro.netlist, f"Xload OUT RTN VSS {name} m=2")
    figures = invariants.device_list(macro.layout, macro.top, text)
    assert figures == {"devices": 52, "device_kinds": 3}
    _fails("device_list", r"rppd w=2u l=10u b=0 \(layout 4, netlist 2\)",
           invariants.device_list, macro.layout, macro.top, text.replace(" m=2", ""))


def test_unknown_pcell_fails(macro):
    _add_pcell(macro, "nmos", -40, 0, w="1u", l="0.13u", ng="1")
    _fails("device_list", "is PCell nmos of SG13_dev, not a device of the kit",
           invariants.device_list, macro.layout, macro.top, macro.netlist)


def test_pcell_multiplier_fails(macro):
    _add_pcell(macro, "pmosHV", -40, 0, w="1u", l="0.4u", ng="1", m="2")
    _fails("device_list", "has m=2, but the PCell draws one device",
           invariants.device_list, macro.layout, macro.top, macro.netlist)


# missing or garbled input

@pytest.mark.parametrize("case, message", [
    ("empty.spice", "the netlist is empty"),
    ("garbled_device.spice", r"cannot read w of netlist line 3 '4x'"),
    ("no_top.spice", "the netlist has no subcircuit gain_weight"),
    ("undefined_subckt.spice", "subcircuit gain_weight_cascode_mirror is not defined"),
    ("short_rppd.spice", "rppd with 2 terminals, not 3")])
def test_bad_netlist_fails(macro, case, message):
    text = (CASES / case).read_text()
    _fails("device_list", message, invariants.device_list, macro.layout, macro.top, text)


@pytest.mark.parametrize("line, message", [
    ("XM1 OUT D0 VSS VSS sg13_hv_nmos w=1u ng=1 m=1", r"netlist line \d+ has no l"),
    ("XM1 OUT D0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=0 m=1", "ng of .* whole number"),
    ("XM1 OUT D0 VSS VSS sg13_hv_nmos w=1u l=0.45u m=1.5", "m on netlist line .* whole"),
    ("XM1 OUT D0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; note", "after the parameters"),
    ("M1 OUT D0 VSS VSS sg13_hv_nmos w=1u l=0.45u", "cannot read 'M1 OUT"),
    ("Xloop VDD VSS IREF D2 D1 D0 OUT RTN gain_weight", "gain_weight instantiates itself"),
    ("Xunit VDD VG gain_weight_unit_source", "2 nodes on gain_weight_unit_source of 4 ports")])
def test_bad_netlist_line_fails(macro, line, message):
    _fails("device_list", message, invariants.device_list, macro.layout, macro.top,
           _top_lines(macro.netlist, line))


def test_netlist_without_ends_fails(macro):
    text = macro.netlist.rstrip()[:-len(".ends")]
    _fails("device_list", "subcircuit gain_weight has no .ends",
           invariants.device_list, macro.layout, macro.top, text)


def test_layout_without_the_top_cell_fails(macro):
    empty = build.new_layout()
    _fails("shared_unit_cell", "the layout has no top cell 'gain_weight'",
           invariants.run, macro.design, empty, "gain_weight", macro.netlist)
    _fails("device_list", "no top cell",
           invariants.device_list, empty, "gain_weight", macro.netlist)


def test_empty_netlist_stops_the_run(macro):
    _fails("segment_weights", "the netlist is empty",
           invariants.run, macro.design, macro.layout, macro.top, "")


def test_continuation_lines_are_joined(macro):
    text = macro.netlist.replace(" ng=2 m=1", "\n+ ng=2 m=1")
    assert invariants.device_list(macro.layout, macro.top, text)["devices"] == 48


# command line

def test_command_line_counts_a_written_cell(macro, tmp_path, capsys):
    gds = tmp_path / "gain_weight.gds"
    macro.layout.write(str(gds))
    primitives, head, top = macro.netlist.partition(".subckt gain_weight ")
    (tmp_path / "primitives.spice").write_text(primitives)
    (tmp_path / "top.spice").write_text(head + top)
    assert invariants.main([str(gds), str(tmp_path / "primitives.spice"),
                            str(tmp_path / "top.spice")]) == 0
    output = capsys.readouterr().out
    assert re.search(r"sg13_hv_pmos w=8u l=0.5u ng=2 +layout +24 +netlist +24", output)
    assert "gain_weight: 48 devices of 2 kinds agree" in output

    assert invariants.main([str(gds), str(tmp_path / "top.spice")]) == 1
    assert "is not defined" in capsys.readouterr().err


def test_command_line_without_the_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        invariants.main([str(tmp_path / "none.gds"), str(CASES / "no_top.spice")])


def test_centroid_without_a_paired_segment_fails():
    design = _unary_design({})
    design.weights = (1,)
    _fails("centroid", "no segment dealt in pairs", invariants.centroid, design)
