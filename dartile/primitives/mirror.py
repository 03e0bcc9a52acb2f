from dataclasses import dataclass

import klayout.db as db

from dartile import kit, netlist
from dartile.kit import Device
from dartile.primitives import rppd, unit_source
from dartile.primitives.geometry import Drawing, layer_boxes, pin_box

# decoupling: two pmosHV devices in inversion on each bias line
CAP = Device(72.0, 8.5, 4)
CAP_ROWS = {"VG": 2, "VCAS": 2}
CAP_CURRENT_DENSITY_FF_UM2 = 4.2

# level shift
SHIFT_WIDTH = 1.0
SHIFT_UNITS = 7

# plan in um, unit pair origin at 0, 0; the first decoupling row sits
# CAP_CLEARANCE above the unit cell, and no lower than CAP_BOTTOM
CAP_BOTTOM = 7.2
CAP_CLEARANCE = 0.84
ROW_PITCH = 21.0
GATE_BAR = (-0.63, -0.37)
POLY_BAR = (-0.70, -0.18)
POLY_CONTACT_Y = -0.50
TAP_GAP = 0.95
SPINE = 0.30
SPINE_GAP = 1.30
D_BUS = (-2.75, -2.45)
STRING_TOP = -4.60
CONTACT_PITCH = 1.0


@dataclass(frozen=True)
class MirrorPlan:
    unit: unit_source.UnitSizes
    shift_ohm: float
    shift_length: float

    @classmethod
    def from_sizing(cls, sizing):
        target = sizing["mirror"]["level_shift_ohm"]
        length = rppd.length_for(target, SHIFT_WIDTH, SHIFT_UNITS)
        return cls(unit_source.UnitSizes.from_sizing(sizing), target, length)


def decoupling_pf(rows):
    return rows * CAP.area * CAP_CURRENT_DENSITY_FF_UM2 / 1e3


def spice(sizing, name="cascode_mirror"):
    plan = MirrorPlan.from_sizing(sizing)
    lines = ["Xref1 VDD VG VCAS VG unit_source",
             "Xref2 VDD VG VCAS VG unit_source"]
    nets = ["VG"] + [f"shift{index}" for index in range(1, SHIFT_UNITS)] + ["VCAS"]
    lines += [netlist.rppd(f"RS{index + 1}", nets[index], nets[index + 1], "VSS",
                           SHIFT_WIDTH, plan.shift_length) for index in range(SHIFT_UNITS)]
    for line, rows in CAP_ROWS.items():
        lines += [netlist.mos(f"C{line}{row + 1}", "VDD", line, "VDD", "VDD", CAP)
                  for row in range(rows)]
    return netlist.subckt(name, "VDD VSS VG VCAS", lines)


def _cap_row(pen, layout, device, y0, left, right):
    """One decoupling device at y0 with its poly bar, gate bar out to a spine
    between left and right, and an ntap rail above it."""
    pen.place(device, 0, y0)
    gates = sorted(layer_boxes(layout, device, "GatPoly"), key=lambda box: box.left)
    activ = layer_boxes(layout, device, "Activ")[0]
    columns = layer_boxes(layout, device, "Metal1")

    # gate: poly bar below Activ, contacted along its length
    bar_left, bar_right = gates[0].left, gates[-1].right
    pen.box("GatPoly", bar_left, y0 + POLY_BAR[0], bar_right, y0 + POLY_BAR[1])
    count = int((bar_right - bar_left - 0.4) / CONTACT_PITCH) + 1
    for index in range(count):
        pen.contact(bar_left + 0.28 + index * CONTACT_PITCH, y0 + POLY_CONTACT_Y)
    pen.box("Metal1", left, y0 + GATE_BAR[0], right, y0 + GATE_BAR[1])

    # source and drain columns up to the tap rail
    tap_bottom = y0 + activ.top + TAP_GAP
    tap = kit.pcell(layout, "ntap1", w=kit.um(round(activ.width(), 2)),
                    l=kit.um(kit.RULES["tap_width"]))
    tap_activ = layer_boxes(layout, tap, "Activ")[0]
    pen.place(tap, activ.left - tap_activ.left, tap_bottom - tap_activ.bottom)
    rail = (tap_bottom + 0.09, tap_bottom + kit.RULES["tap_width"] - 0.09)
    pen.box("Metal1", activ.left + 0.16, rail[0], activ.right - 0.16, rail[1])
    for column in columns:
        pen.box("Metal1", column.left, y0 + column.top, column.right, rail[1])
    return rail


def draw(layout, sizing, name="cascode_mirror"):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    plan = MirrorPlan.from_sizing(sizing)
    unit = unit_source.draw(layout, sizing, "unit_source")
    cell = layout.create_cell(name)
    pen = Drawing(layout, cell)

    # reference branch: two unit cells side by side
    unit_box = unit_source.outline(layout, unit)
    pen.place(unit, 0, 0)
    pen.place(unit, unit_box.width(), 0)
    pair_right = 2 * unit_box.width()

    device = kit.pcell(layout, "pmosHV", w=kit.um(CAP.w), l=kit.um(CAP.l), ng=CAP.ng)
    cap_width = layer_boxes(layout, device, "Activ")[0].right
    right_edge = max(cap_width, pair_right)
    vg_x = -SPINE_GAP - SPINE
    vcas_x = right_edge + SPINE_GAP

    # decoupling rows, VG first
    rails, gate_bars = [], {line: [] for line in CAP_ROWS}
    row = 0
    bottom = max(CAP_BOTTOM, round(unit.dbbox().top + CAP_CLEARANCE, 3))
    for line, rows in CAP_ROWS.items():
        for _ in range(rows):
            y0 = bottom + row * ROW_PITCH
            left, right = (vg_x, cap_width) if line == "VG" else (0.0, vcas_x + SPINE)
            rails.append(_cap_row(pen, layout, device, y0, left, right))
            gate_bars[line].append(y0)
            row += 1
    top = rails[-1][1] + 0.09

    # level shift string below the pair
    string = rppd.draw_string(layout, f"{name}_shift", "VG", "VCAS", SHIFT_WIDTH,
                              plan.shift_length, SHIFT_UNITS)
    string_box = string.dbbox()
    string_y = STRING_TOP - string_box.top
    pen.place(string, -string_box.left, string_y)
    shift = db.DVector(-string_box.left, string_y)
    first = pin_box(layout, string, "VG").moved(shift)
    last = pin_box(layout, string, "VCAS").moved(shift)
    ground = pin_box(layout, string, "VSS").moved(shift)
    pen.box("Metal1", vg_x, first.bottom, first.right, first.top)
    pen.box("Metal1", last.left, last.bottom, vcas_x + SPINE, last.top)

    # spines
    vg_top = gate_bars["VG"][-1] + GATE_BAR[1]
    pen.box("Metal1", vg_x, first.bottom, vg_x + SPINE, vg_top)
    vcas_top = gate_bars["VCAS"][-1] + GATE_BAR[1]
    pen.box("Metal1", vcas_x, last.bottom, vcas_x + SPINE, vcas_top)

    # unit drains onto VG
    drains = [box for box in layer_boxes(layout, unit, "Metal1")
              if abs(box.bottom - unit_source.DRAIN_BAR[0]) < 1e-6]
    drain_right = vg_x
    for offset in (0.0, unit_box.width()):
        for box in drains:
            pen.box("Metal1", box.left + offset, D_BUS[0], box.right + offset, box.bottom)
            drain_right = max(drain_right, box.right + offset)
    pen.box("Metal1", vg_x, D_BUS[0], drain_right, D_BUS[1])

    # unit straps out to the spines
    half = unit_source.STRAP_WIDTH / 2
    pen.box("Metal2", vg_x, unit_source.VG_STRAP_Y - half, 0, unit_source.VG_STRAP_Y + half)
    pen.via1(vg_x + SPINE / 2, unit_source.VG_STRAP_Y)
    pen.box("Metal2", pair_right, unit_source.VCAS_STRAP_Y - half, vcas_x + SPINE,
            unit_source.VCAS_STRAP_Y + half)
    pen.via1(vcas_x + SPINE / 2, unit_source.VCAS_STRAP_Y)

    # supply: bridge the unit rails, then a Metal2 spine through every tap rail
    unit_rail = pin_box(layout, unit, "VDD")
    # as tall as the ntap's own Metal1, which stands 0.06 um past the rail
    pen.box("Metal1", unit_rail.right - 0.16, unit_rail.bottom - 0.06,
            unit_box.width() + unit_rail.left + 0.16, unit_rail.top + 0.06)
    vdd_x = unit_box.width()
    vdd_y = (unit_rail.bottom + unit_rail.top) / 2
    pen.box("Metal2", vdd_x - 0.25, vdd_y - 0.25, vdd_x + 0.25, top)
    pen.via1(vdd_x, vdd_y)
    for rail in rails:
        pen.via1(vdd_x, (rail[0] + rail[1]) / 2)

    # one well and thick oxide over the pair and the rows
    well_top = top + 0.09 + 0.62
    pen.box("NWell", -0.62, unit_source.BOTTOM, right_edge + 0.62, well_top)
    pen.box("ThickGateOx", -0.62, unit_source.BOTTOM, right_edge + 0.62, well_top)

    # pins
    pen.pin("Metal2", "VDD", vdd_x - 0.25, top - 0.5, vdd_x + 0.25, top)
    pen.pin("Metal1", "VG", vg_x, D_BUS[0], vg_x + SPINE, D_BUS[1])
    pen.pin("Metal1", "VCAS", vcas_x, unit_source.VCAS_STRAP_Y - half, vcas_x + SPINE,
            unit_source.VCAS_STRAP_Y + half)
    pen.pin("Metal1", "VSS", ground.left, ground.bottom, ground.right, ground.top)
    return cell
