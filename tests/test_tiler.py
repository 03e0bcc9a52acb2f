import collections
import dataclasses
import json
import math
import subprocess
import types
from pathlib import Path

import klayout.db as db
import pytest

from dartile import kit, netlist, router, spec, tiler
from dartile.design import SPARE, Design, Instance
from dartile.primitives.geometry import Drawing, pin_boxes

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PHASE = spec.load(ROOT / "specs" / "phase_weight.yaml")


def _shapes():
    for resolution in range(2, 10):
        for unary in range(0, min(3, resolution - 1) + 1):
            yield resolution, unary


# dealing

@pytest.mark.parametrize("resolution, unary", list(_shapes()))
def test_every_shape_is_dealt_by_weight_in_symmetric_pairs(resolution, unary):
    weights = dataclasses.replace(PHASE, resolution=resolution, unary_msbs=unary).segment_weights
    rows, columns = tiler.core_shape(resolution)
    assignment = tiler.deal(weights, rows, columns)
    counts = collections.Counter(assignment.values())
    assert [counts[index] for index in range(len(weights))] == list(weights)
    assert counts[SPARE] == 1
    for position, owner in assignment.items():
        if owner == SPARE or weights[owner] == 1:
            continue
        assert assignment[tiler.image(position, rows, columns)] == owner


def test_phase_weight_core_and_centre_cells():
    rows, columns = tiler.core_shape(6)
    assert (rows, columns) == (8, 8)
    assignment = tiler.deal(PHASE.segment_weights, rows, columns)
    assert assignment[(3, 3)] == 9
    assert assignment[(4, 4)] == SPARE
    assert {assignment[(3, 4)], assignment[(4, 3)]} == {8}
    quadrants = collections.Counter((row // 4, column // 4) for (row, column), owner
                                    in assignment.items() if owner == 0)
    assert set(quadrants.values()) == {2}


def test_gain_weight_core_is_two_by_four():
    gain = spec.load(ROOT / "specs" / "gain_weight.yaml")
    rows, columns = tiler.core_shape(gain.resolution)
    assert (rows, columns) == (2, 4)
    assignment = tiler.deal(gain.segment_weights, rows, columns)
    quadrants = {(row, column // 2) for (row, column), owner in assignment.items() if owner == 0}
    assert len(quadrants) == 4


def test_unary_segments_sit_at_equal_mean_distance():
    assignment = tiler.deal(PHASE.segment_weights, 8, 8)
    means = []
    for segment in range(7):
        cells = [p for p, owner in assignment.items() if owner == segment]
        means.append(sum(tiler.distance(p, 8, 8) for p in cells) / len(cells))
    assert max(means) - min(means) < 0.2


@pytest.mark.parametrize("weights, rows, columns, message", [
    ((8, 8, 8, 8, 8, 8, 8, 4, 2, 1), 8, 6, "do not fill"),
    ((2, 1), 3, 1, "quadrants"),
    ((3, 2, 1), 2, 2, "do not fill"),
    ((6, 1), 2, 4, "powers of two"),
    ((4, 2, 1, 1), 2, 4, "do not fill"),
    ((4, 2, 1), 2, 5, "quadrants"),
    ((4, 1, 2), 2, 4, "weight 1, the last"),
])
def test_bad_core_or_weights_are_refused(weights, rows, columns, message):
    with pytest.raises(tiler.TilerError, match=message):
        tiler.deal(weights, rows, columns)


def test_one_bit_has_no_quadrants():
    with pytest.raises(tiler.TilerError, match="no four quadrants"):
        tiler.core_shape(1)


# channels

def _terminal(net, x, side):
    return router.Terminal(net, x, side, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_top_terminal_over_a_bottom_terminal_takes_the_higher_track(order):
    terminals = [_terminal("a", 1.0, "top"), _terminal("b", 1.3, "bottom"),
                 _terminal("a", 9.0, "bottom"), _terminal("b", 0.0, "top")]
    if order:
        terminals.reverse()
    channel = router.plan_channel(terminals)
    assert channel.tracks["a"] < channel.tracks["b"]


def test_terminals_one_pitch_apart_are_free_and_closer_ones_constrained():
    free = router.plan_channel([_terminal("b", 0.0, "bottom"), _terminal("a", 0.6, "top"),
                                _terminal("a", 3.0, "bottom"), _terminal("b", 0.0, "top")])
    tight = router.plan_channel([_terminal("b", 0.0, "bottom"), _terminal("a", 0.59, "top"),
                                 _terminal("a", 3.0, "bottom"), _terminal("b", -1.0, "top")])
    assert tight.tracks["a"] < tight.tracks["b"]
    assert free.count == 2 and tight.count == 2


def test_nets_apart_share_a_track():
    channel = router.plan_channel([_terminal("a", 0.0, "top"), _terminal("a", 1.0, "bottom"),
                                   _terminal("b", 2.0, "top"), _terminal("b", 3.0, "bottom")])
    assert channel.count == 1


def test_cyclic_constraints_are_refused():
    with pytest.raises(router.RouterError, match="cycle"):
        router.plan_channel([_terminal("a", 0.0, "top"), _terminal("b", 0.0, "bottom"),
                             _terminal("b", 5.0, "top"), _terminal("a", 5.0, "bottom")])


def test_two_nets_on_one_side_at_one_place_are_refused():
    with pytest.raises(router.RouterError, match="meet the channel"):
        router.plan_channel([_terminal("a", 0.0, "top"), _terminal("b", 0.3, "top")])


def test_unknown_side_is_refused():
    with pytest.raises(router.RouterError, match="side"):
        router.plan_channel([_terminal("a", 0.0, "left")])


def test_crowded_column_is_refused():
    assignment = {(row, 0): row for row in range(10)}
    with pytest.raises(router.RouterError, match="drain slots"):
        router.column_slots(assignment, 10, 1)


# netlister

def test_macro_netlist_has_one_line_per_instance_in_port_order():
    design = Design("toy", PHASE, {}, (1,), 2, 2, {}, ports=("VDD", "OUT"))
    design.instances = [Instance("U0_0", "unit_source", 0, 0,
                                 (("VDD", "VDD"), ("VG", "VG"), ("VCAS", "IREF"), ("D", "seg0"))),
                        Instance("D0_0", "dummy", 0, 0, (("VDD", "VDD"),))]
    text = netlist.macro(design, [".subckt toy_dummy VDD\n.ends\n"])
    lines = text.splitlines()
    assert lines[0] == ".subckt toy_dummy VDD"
    assert ".subckt toy VDD OUT" in lines
    assert "XU0_0 VDD VG IREF seg0 toy_unit_source" in lines
    assert "XD0_0 VDD toy_dummy" in lines


# built macro

def _macro():
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "phase_weight.gds"))
    return layout, layout.top_cell()


@pytest.mark.built
def test_macro_pins_lie_on_the_edge_above_metal1():
    layout, top = _macro()
    assert top.name == "phase_weight"
    box = top.dbbox()
    pins = pin_boxes(layout, top, ("Metal2", "Metal3"))
    assert sorted(pins) == sorted(tiler.macro_ports(PHASE))
    for net, pin in pins.items():
        touches = (math.isclose(pin.left, box.left) or math.isclose(pin.right, box.right)
                   or math.isclose(pin.bottom, box.bottom) or math.isclose(pin.top, box.top))
        assert touches, net
    assert not pin_boxes(layout, top, ("Metal1",))


@pytest.mark.built
def test_macro_holds_the_core_and_its_dummy_ring():
    layout, top = _macro()
    counts = collections.Counter(layout.cell(inst.cell_index).name for inst in top.each_inst())
    assert counts["phase_weight_unit_source"] == 64
    assert counts["phase_weight_dummy"] == 36
    assert counts["phase_weight_switch_pair_8"] == 7
    text = (BUILD / "spice" / "phase_weight.spice").read_text()
    assert ".subckt phase_weight VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN" in text


@pytest.mark.built
def test_gain_weight_macro_is_built():
    layout = db.Layout()
    layout.read(str(BUILD / "gain_weight" / "gds" / "gain_weight.gds"))
    top = layout.top_cell()
    counts = collections.Counter(layout.cell(inst.cell_index).name for inst in top.each_inst())
    assert counts["gain_weight_unit_source"] == 8
    assert counts["gain_weight_dummy"] == 16


@pytest.mark.built
def test_macros_are_up_to_date():
    assert subprocess.run(["make", "-q", "-C", str(ROOT), "macros"]).returncode == 0


# every shape the loader accepts

TILER_CASES = ROOT / "tests" / "cases" / "tiler"


def _shape_sizing(shape):
    """The phase-weight sizing with the segmentation and switch widths of SHAPE."""
    sizing = json.loads((TILER_CASES / "sizing_phase_weight.json").read_text())
    weights = list(shape.segment_weights)
    sizing["segments"] = {"name": shape.name, "resolution": shape.resolution,
                          "unary_msbs": shape.unary_msbs, "weights": weights}
    switch = sizing["switch"]
    heaviest = weights[0]
    binary = weights[1:] if shape.unary_msbs == 0 else weights[2 ** shape.unary_msbs - 1:]
    switch["unary_weight"] = heaviest
    switch["binary_weights"] = binary
    switch["binary_w_um"] = [max(0.5, math.ceil(switch["unary_w_um"] * weight / heaviest * 100)
                                 / 100) for weight in binary]
    return sizing


@pytest.mark.parametrize("resolution, unary", list(_shapes()))
def test_every_accepted_shape_builds_and_passes_the_invariants(resolution, unary):
    from dartile import invariants
    from dartile.build import cell_spice
    shape = dataclasses.replace(PHASE, name="shape", resolution=resolution, unary_msbs=unary)
    sizing = _shape_sizing(shape)
    design, layout, top = tiler.build(shape, sizing)
    names = sorted({instance.cell for instance in design.instances})
    subcircuits = [cell_spice(sizing, name, shape.name) for name in names]
    figures = invariants.run(design, layout, top, netlist.macro(design, subcircuits))
    assert figures["centroid_worst_pitch"] <= 0.5 + 1e-9
    rows, columns = tiler.core_shape(resolution)
    assert collections.Counter(i.cell for i in design.instances)["dummy"] == 2 * (rows + columns) + 4


SHAPE_SIZING = json.loads((TILER_CASES / "sizing_s7b2u2ua.json").read_text())


def _small_sizing(shape):
    """The 2 uA sizing of a 7-bit shape, whose mirror stands taller than a small array."""
    sizing = json.loads(json.dumps(SHAPE_SIZING))
    weights = list(shape.segment_weights)
    sizing["segments"] = {"name": shape.name, "resolution": shape.resolution,
                          "unary_msbs": shape.unary_msbs, "weights": weights}
    unary = 2 ** shape.unary_msbs - 1 if shape.unary_msbs else 1
    binary = weights[unary:]
    sizing["switch"].update(unary_weight=weights[0], unary_w_um=2.0, binary_weights=binary,
                            binary_w_um=[max(0.5, 2.0 * w / weights[0]) for w in binary])
    return sizing


@pytest.mark.parametrize("resolution, unary", [(2, 0), (3, 2), (5, 0), (7, 2)])
def test_low_current_shapes_reach_the_mirror(resolution, unary):
    from dartile import invariants
    from dartile.build import cell_spice
    shape = dataclasses.replace(PHASE, name="shape", resolution=resolution, unary_msbs=unary,
                                unit_current=2e-6, reference_current=4e-6)
    sizing = _small_sizing(shape) if resolution < 7 else SHAPE_SIZING
    design, layout, top = tiler.build(shape, sizing)
    names = sorted({instance.cell for instance in design.instances})
    subcircuits = [cell_spice(sizing, name, shape.name) for name in names]
    invariants.run(design, layout, top, netlist.macro(design, subcircuits))


class _Plan:
    """A mirror with a VDD spine from 10 um to 60 um and a VG spine over GATE,
    beside an array of two core rows on a 7 um pitch."""

    def __init__(self, gate=(-40.0, 80.0)):
        self.layout = tiler.new_layout()
        cell = self.layout.create_cell("cascode_mirror")
        pen = Drawing(self.layout, cell)
        pen.box("Metal2", 0.0, 10.0, 0.5, 60.0)
        pen.pin("Metal2", "VDD", 0.0, 59.5, 0.5, 60.0)
        pen.box("Metal1", -3.0, gate[0], -2.7, gate[1])
        pen.box("Metal1", -3.0, gate[0] + 1.0, 5.0, gate[0] + 1.3)
        pen.pin("Metal1", "VG", -3.0, gate[0], -2.7, gate[0] + 0.3)
        self.cells = {"cascode_mirror": cell}
        self.design = types.SimpleNamespace(rows=2, pitch=(6.0, 7.0))
        self.ntap = types.SimpleNamespace(inner=db.DBox(-1.2, -1.2, 40.0, 29.2))

    def cell_origin(self, core):
        return (core[1] + 1) * 6.0, (core[0] + 1) * 7.0 + 2.1


# row centres at 3.5, 10.5, 17.5 and 24.5 um, the VG straps of core row 0 at 7.75 um

def test_mirror_that_reaches_the_array_stays_level_with_the_decoder():
    assert tiler.mirror_height(_Plan(), -5.0) == -5.0


@pytest.mark.parametrize("level, height", [(20.0, 24.5 - 10.0 - 1.5), (-60.0, 3.5 - 60.0 + 1.5)])
def test_mirror_beside_no_row_moves_to_the_nearest_row(level, height):
    assert tiler.mirror_height(_Plan(), level) == pytest.approx(height)


def test_mirror_whose_vg_spine_ends_under_the_straps_moves_up():
    assert tiler.mirror_height(_Plan(gate=(-40.0, 20.0)), -14.0) == pytest.approx(
        7.75 - 20.0 + 1.5)


def test_mirror_that_cannot_reach_both_is_refused():
    with pytest.raises(tiler.TilerError, match="no height of the mirror"):
        tiler.mirror_height(_Plan(gate=(-40.0, -30.0)), -5.0)


@pytest.mark.built
def test_floorplan_picture_is_drawn(tmp_path):
    from dartile import floorplan
    png = tmp_path / "floorplan.png"
    width, height = floorplan.draw(BUILD / "gds" / "phase_weight.gds", png, width=400)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert width == 400 and 350 < height < 400


def test_device_reader_passes_over_rppd_and_subcircuit_lines():
    text = "\n".join([
        "XR1 a b VSS rppd w=2u l=9.4u b=0 m=1",
        "XU0_0 VDD VG IREF seg0 unit_source",
        "XM1 d g s VDD sg13_hv_pmos w=3.76u l=2u ng=1 m=1",
        "XM2 d g s VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=2"])
    assert netlist.devices(text) == [("sg13_hv_pmos", "3.76u", "2u", "1", "1"),
                                     ("sg13_hv_nmos", "0.8u", "0.45u", "1", "2")]


def _unshielded(layout, top):
    """Metal4 over the bias straps of the core that no Metal3 covers, in um2."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()

    core = db.Region()
    unit = layout.cell(f"{top.name}_unit_source")
    for inst in top.each_inst():
        if inst.cell_index == unit.cell_index():
            core.insert(inst.bbox())
    crossings = region("Metal4") & region("Metal2") & core.merged()
    return (crossings - region("Metal3")).area() * layout.dbu ** 2


@pytest.mark.built
def test_drain_lines_cross_the_bias_straps_over_the_shield():
    layout, top = _macro()
    assert _unshielded(layout, top) == 0


@pytest.mark.built
def test_crossings_without_the_shield_are_found():
    layout, top = _macro()
    top.shapes(layout.layer(*kit.LAYERS["Metal3"])).clear()
    assert _unshielded(layout, top) > 1.0
