import json
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit
from dartile.design import cell_name
from dartile.primitives import guard_ring
from dartile.primitives.geometry import Drawing
from dartile.primitives.guard_ring import RingError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
MACRO = "phase_weight"
INNER = db.DBox(0, 0, 20, 20)
OUTER = INNER.enlarged(1, 1)


def _drawn(kind=guard_ring.ntap_ring, inner=INNER, **options):
    layout = build.new_layout()
    cell = layout.create_cell("ring")
    ring = kind(Drawing(layout, cell), inner, **options)
    return layout, cell, ring


def _cut(layout, cell, layer, box):
    index = layout.find_layer(*kit.LAYERS[layer])
    region = db.Region(cell.shapes(index)) - db.Region(box.to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


# closed loop

@pytest.mark.parametrize("kind", [guard_ring.ntap_ring, guard_ring.ptap_ring])
def test_drawn_ring_passes(kind):
    layout, cell, ring = _drawn(kind)
    assert ring.outer == OUTER
    assert ring.width == 1.0
    guard_ring.check_ring(layout, cell, ring)


def test_gap_in_one_side_fails():
    layout, cell, ring = _drawn()
    region = guard_ring.ring_region(layout, cell, "Activ", ring)
    gap = db.DBox(9.5, -1, 10.5, 0).to_itype(layout.dbu)
    with pytest.raises(RingError, match="0 holes"):
        guard_ring.closed_loop(region - db.Region(gap), INNER)


def test_gaps_in_two_sides_fail():
    layout, cell, ring = _drawn()
    region = guard_ring.ring_region(layout, cell, "Activ", ring)
    for gap in (db.DBox(9.5, -1, 10.5, 0), db.DBox(9.5, 20, 10.5, 21)):
        region -= db.Region(gap.to_itype(layout.dbu))
    with pytest.raises(RingError, match="2 separate pieces"):
        guard_ring.closed_loop(region, INNER)


def test_gap_in_metal1_only_fails():
    layout, cell, ring = _drawn()
    _cut(layout, cell, "Metal1", db.DBox(20, 9.5, 21, 10.5))
    guard_ring.closed_loop(guard_ring.ring_region(layout, cell, "Activ", ring), INNER)
    with pytest.raises(RingError, match="Metal1: 0 holes"):
        guard_ring.check_ring(layout, cell, ring)


def test_corner_contact_only_is_not_closed():
    region = db.Region()
    for box in (db.DBox(-1, -1, 10, 0), db.DBox(10, 0, 21, 1)):
        region.insert(box.to_itype(0.001))
    with pytest.raises(RingError, match="2 separate pieces"):
        guard_ring.closed_loop(region, db.DBox(0, 0, 1, 1))


def test_empty_region_fails():
    with pytest.raises(RingError, match="no shapes"):
        guard_ring.closed_loop(db.Region(), INNER)


def test_missing_layer_fails():
    layout, cell, ring = _drawn()
    index = layout.find_layer(*kit.LAYERS["Activ"])
    cell.shapes(index).clear()
    with pytest.raises(RingError, match="Activ: no shapes"):
        guard_ring.check_ring(layout, cell, ring)


def test_filled_box_fails():
    region = db.Region(OUTER.to_itype(0.001))
    with pytest.raises(RingError, match="0 holes"):
        guard_ring.closed_loop(region, INNER)


def test_bar_across_the_hole_fails():
    layout, cell, ring = _drawn()
    region = guard_ring.ring_region(layout, cell, "Activ", ring)
    region += db.Region(db.DBox(0, 9.5, 20, 10.5).to_itype(layout.dbu))
    with pytest.raises(RingError, match="2 holes"):
        guard_ring.closed_loop(region, INNER)


def test_loop_round_a_smaller_box_fails():
    layout, cell, ring = _drawn(inner=db.DBox(0, 0, 20, 10))
    region = guard_ring.ring_region(layout, cell, "Activ", ring)
    with pytest.raises(RingError, match="does not enclose"):
        guard_ring.closed_loop(region, INNER)


# drawing inputs

def test_contact_centres_are_within_the_pitch():
    centres = guard_ring.contact_centres(OUTER, 1.0, pitch=1.5)
    xs = sorted(x for x, y in centres if y == -0.5)
    steps = [b - a for a, b in zip(xs, xs[1:])]
    assert xs[0] == -0.5 and xs[-1] == 20.5
    assert max(steps) <= 1.5 and min(steps) >= kit.RULES["cont"] + kit.RULES["cont_space"]


def test_narrow_ntap_ring_is_refused():
    with pytest.raises(RingError, match="NBL.a"):
        _drawn(width=0.9)


def test_off_grid_box_is_refused():
    with pytest.raises(RingError, match="grid"):
        _drawn(inner=db.DBox(0, 0, 20.002, 20))


def test_tiny_box_is_refused():
    with pytest.raises(RingError, match="too small"):
        _drawn(inner=db.DBox(0, 0, 0.3, 20))


def test_ptap_ring_clears_the_well():
    layout = build.new_layout()
    pen = Drawing(layout, layout.create_cell("rings"))
    ntap = guard_ring.ntap_ring(pen, INNER)
    ptap = guard_ring.ptap_ring(pen, guard_ring.ptap_inner(ntap))
    assert ptap.inner.left == pytest.approx(
        OUTER.left - guard_ring.WELL_ENCLOSURE - guard_ring.PTAP_SPACE)
    assert ntap.outer.inside(ntap.extent)
    assert ptap.outer.inside(ptap.extent)


def test_tile_netlist_holds_two_units_and_two_dummies():
    sizing = json.loads((ROOT / "tests" / "cases" / "cells" / "sizing_plan.json").read_text())
    text = guard_ring.spice(sizing)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    tile = [words for words in lines if words[-1] in ("unit_source", "dummy")]
    assert sorted(words[-1] for words in tile) == ["dummy", "dummy", "unit_source", "unit_source"]
    assert ".subckt ring_tile VDD VSS VG VCAS D" in text


# wells and buried layer

def _layers(*boxes):
    """A cell of (layer, left, bottom, right, top) boxes in um."""
    layout = build.new_layout()
    cell = layout.create_cell("wells")
    pen = Drawing(layout, cell)
    for layer, *box in boxes:
        pen.box(layer, *box)
    return layout, cell


def _tie(x, y):
    """An ntap with its contact, lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1.0, y + 1.0), ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def _rules(*boxes):
    return sorted({rule for rule, _ in guard_ring.well_faults(*_layers(*boxes))})


NARROW = ("NWell", 0, 0, 2.5, 10)
TIE = _tie(0.75, 8.5)


@pytest.mark.parametrize("width, generated", [(3.0, None), (3.02, 1.02)])
def test_buried_layer_is_generated_only_in_a_well_wider_than_3um(width, generated):
    well = db.Region(db.DBox(0, 0, width, 10).to_itype(0.001))
    buried = guard_ring.buried_layer(well)
    if generated is None:
        assert buried.is_empty()
    else:
        assert buried.bbox().to_dtype(0.001) == db.DBox(1.0, 1.0, 1.0 + generated, 9.0)


def test_well_with_a_tie_and_no_buried_layer_passes():
    assert _rules(NARROW, *TIE) == []


@pytest.mark.parametrize("width, fails", [(0.99, True), (1.0, False)])
def test_buried_layer_width(width, fails):
    rules = _rules(NARROW, *TIE, ("nBuLay", 0.5, 1.0, 0.5 + width, 6.0))
    assert ("NBL.a" in rules) == fails
    assert rules in (["NBL.a"], [])


@pytest.mark.parametrize("gap, fails", [(1.49, True), (1.5, False)])
def test_buried_layer_space(gap, fails):
    rules = _rules(NARROW, *TIE, ("nBuLay", 0.5, 1.0, 2.0, 2.5),
                   ("nBuLay", 0.5, 2.5 + gap, 2.0, 4.0 + gap))
    assert rules == (["NBL.b"] if fails else [])


@pytest.mark.parametrize("gap, fails", [(1.49, True), (1.5, False)])
def test_notch_between_generated_and_drawn_buried_layer(gap, fails):
    # a tall well beside a short one, as in a switch row of unequal pairs: the
    # strip of the short well stands above the generated layer, and the
    # generated layer of the tall well faces it across GAP
    rules = _rules(("NWell", 0, 0, 4, 10), ("NWell", 4, 0, 8, 6), *_tie(1.5, 8.0),
                   ("nBuLay", 3.0 + gap, 4.5, 7.54, 5.59))
    assert rules == (["NBL.b"] if fails else [])


@pytest.mark.parametrize("overlap, fails", [(0.61, True), (0.62, False)])
def test_buried_layer_across_the_well_edge(overlap, fails):
    rules = _rules(NARROW, *TIE, ("nBuLay", 2.5 - overlap, 1.0, 4.5, 6.0))
    assert ("nmosi.d" in rules) == fails
    assert "nBuLay outside NWell" in rules


@pytest.mark.parametrize("right, fails", [(2.5, False), (2.51, True)])
def test_buried_layer_must_stay_in_the_well(right, fails):
    rules = _rules(NARROW, *TIE, ("nBuLay", 1.0, 1.0, right, 6.0))
    assert ("nBuLay outside NWell" in rules) == fails


@pytest.mark.parametrize("untied", [0, 1])
def test_the_untied_one_of_two_wells_is_named(untied):
    wells = [("NWell", 0, 0, 2.5, 10), ("NWell", 5, 0, 7.5, 10)]
    ties = [_tie(0.75, 8.5), _tie(5.75, 8.5)]
    boxes = wells + [box for index, tie in enumerate(ties) if index != untied for box in tie]
    faults = guard_ring.well_faults(*_layers(*boxes))
    assert faults == [("NWell without an ntap", db.DBox(*wells[untied][1:]))]


@pytest.mark.parametrize("tie", [
    [("Activ", 0.75, 8.5, 1.75, 9.5)],
    [*_tie(0.75, 8.5), ("pSD", 0.5, 8.25, 2.0, 9.75)],
    [("Activ", 3.0, 8.5, 4.0, 9.5), ("Cont", 3.42, 8.92, 3.58, 9.08)]])
def test_well_without_a_contacted_ntap_inside_fails(tie):
    assert _rules(NARROW, *tie) == ["NWell without an ntap"]


def test_cell_without_a_well_cannot_be_checked():
    with pytest.raises(RingError, match="no NWell"):
        guard_ring.well_faults(*_layers(*TIE))


def test_missing_cell_cannot_be_checked():
    with pytest.raises(RingError, match="no cell"):
        guard_ring.well_faults(build.new_layout(), None)


def test_well_on_a_wrong_datatype_cannot_be_checked():
    layout, cell = _layers(*TIE)
    cell.shapes(layout.layer(31, 1)).insert(db.DBox(0, 0, 2.5, 10).to_itype(layout.dbu))
    with pytest.raises(RingError, match="no NWell"):
        guard_ring.well_faults(layout, cell)


# built views

def _built():
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, 'ring_tile')}.gds"))
    sizing = json.loads((BUILD / "sizing" / "sizing.json").read_text())
    _, rings = guard_ring.draw_tile(build.new_layout(), sizing)
    return layout, layout.cell(cell_name(MACRO, "ring_tile")), rings


@pytest.mark.built
def test_tile_pins_are_labelled_on_metal():
    layout, cell, _ = _built()
    labelled = {}
    for metal in ("Metal1", "Metal2"):
        pins = db.Region(cell.shapes(layout.find_layer(*kit.LAYERS[f"{metal}.pin"])))
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        for shape in cell.shapes(index).each():
            point = db.Point(shape.text.x, shape.text.y)
            assert any(polygon.inside(point) for polygon in pins.each()), shape.text.string
            labelled[shape.text.string] = metal
    assert labelled == {"VDD": "Metal1", "VSS": "Metal1", "VG": "Metal2",
                        "VCAS": "Metal2", "D": "Metal2"}


@pytest.mark.built
def test_tile_rings_are_closed():
    layout, cell, rings = _built()
    assert [ring.net for ring in rings] == ["VDD", "VSS"]
    for ring in rings:
        guard_ring.check_ring(layout, cell, ring)


@pytest.mark.built
def test_tile_has_one_well_clear_of_the_ptap_ring():
    layout, cell, (ntap, ptap) = _built()
    well = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["NWell"]))).merged()
    assert well.count() == 1
    polygon = next(well.each())
    assert polygon.holes() == 0
    assert polygon.bbox().to_dtype(layout.dbu) == ntap.extent
    space = ntap.extent.left - ptap.inner.left
    assert space == pytest.approx(guard_ring.PTAP_SPACE)
