import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit, netlist, router, spec, tiler
from dartile.design import cell_name
from dartile.primitives import mirror, rppd
from dartile.primitives.unit_source import UnitSizes

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "cells"
TILER_CASES = ROOT / "tests" / "cases" / "tiler"
PHASE = spec.load(ROOT / "specs" / "phase_weight.yaml")
MACRO = "phase_weight"


def _plan_sizing():
    sizing = json.loads((CASES / "sizing_plan.json").read_text())
    sizing["mirror"] = {"reference_current_a": 10e-6, "level_shift_ohm": 39.4e3}
    return sizing


def _deck(corner, body, analysis):
    return "\n".join([
        f"* mirror check {corner}",
        f".lib {kit.model_dir()}/cornerMOShv.lib mos_{corner}",
        f".lib {kit.model_dir()}/cornerRES.lib res_typ",
        ".option reltol=1e-6", *body, ".control", *analysis, ".endc", ".end", ""])


def _echo(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    assert match, f"no {name} in the log"
    return float(match.group(1))


# netlist and plan

def test_netlist_holds_reference_pair_shift_and_capacitors():
    text = mirror.spice(_plan_sizing())
    lines = text.splitlines()
    assert lines[0] == ".subckt cascode_mirror VDD VSS VG VCAS"
    assert sum(" unit_source" in line for line in lines) == 2
    assert all(line.split()[1:5] == ["VDD", "VG", "VCAS", "VG"]
               for line in lines if line.endswith("unit_source"))
    shift = [line.split() for line in lines if " rppd " in line]
    assert len(shift) == mirror.SHIFT_UNITS
    assert shift[0][1] == "VG" and shift[-1][2] == "VCAS"
    assert all(words[3] == "VSS" for words in shift)
    capacitors = [line.split() for line in lines if "sg13_hv_pmos" in line]
    assert len(capacitors) == sum(mirror.CAP_ROWS.values())
    assert {words[2] for words in capacitors} == {"VG", "VCAS"}
    assert all(words[1] == words[3] == words[4] == "VDD" for words in capacitors)


def test_level_shift_meets_the_sizing():
    plan = mirror.MirrorPlan.from_sizing(_plan_sizing())
    total = rppd.string_ohm(mirror.SHIFT_WIDTH, plan.shift_length, mirror.SHIFT_UNITS)
    assert total == pytest.approx(39.4e3, rel=0.002)


def test_decoupling_near_five_picofarad():
    assert 4.8 <= mirror.decoupling_pf(mirror.CAP_ROWS["VG"]) <= 5.5
    assert mirror.CAP_ROWS["VG"] == mirror.CAP_ROWS["VCAS"]


def test_sizing_without_mirror_fails():
    sizing = json.loads((CASES / "sizing_plan.json").read_text())
    with pytest.raises(KeyError, match="mirror"):
        mirror.spice(sizing)


def test_garbled_level_shift_fails():
    sizing = _plan_sizing()
    sizing["mirror"]["level_shift_ohm"] = 50.0
    with pytest.raises(rppd.RppdError):
        mirror.spice(sizing)


def test_mirror_draws_from_a_sizing_case(tmp_path):
    sizing = _plan_sizing()
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    build.build(path, tmp_path, ["cascode_mirror"])
    assert (tmp_path / "gds" / f"{cell_name(MACRO, 'cascode_mirror')}.gds").stat().st_size > 0


# second simulations

@pytest.mark.slow
def test_decoupling_capacitance_against_area(tmp_path):
    # ac current of one capacitor device at the VG bias, against 4.2 fF/um2
    device = mirror.CAP
    body = ["vsupply vdd 0 3.3", "vgate g 0 dc 2.2 ac 1",
            f"xcap vdd g vdd vdd sg13_hv_pmos {device.spice()}"]
    analysis = ["ac lin 1 1meg 1meg", "let farad = abs(imag(i(vgate))) / (2 * pi * 1e6)",
                'echo "capacitance = $&farad"']
    log = kit.run_ngspice(_deck("tt", body, analysis), tmp_path)
    measured = _echo(log, "capacitance")
    expected = device.area * mirror.CAP_CURRENT_DENSITY_FF_UM2 * 1e-15
    assert measured == pytest.approx(expected, rel=0.05)


@pytest.mark.built
def test_self_bias_against_hand_values(tmp_path):
    # schematic mirror at ss and 3.0 V: VG - VCAS is IREF through the string,
    # and VCAS sits the sizing's vcas_drop below the supply
    sizing = json.loads((BUILD / "sizing" / "sizing.json").read_text())
    plan = mirror.MirrorPlan.from_sizing(sizing)
    cells = netlist.unit_source(UnitSizes.from_sizing(sizing)) + mirror.spice(sizing)
    body = [cells, "vsupply vdd 0 3.0", "vground vss 0 0", "iref vcas 0 10u",
            ".nodeset v(vcas)=1.5", "xmirror vdd vss vg vcas cascode_mirror"]
    analysis = ["op", "let shift = v(vg) - v(vcas)", "let drop = 3.0 - v(vcas)",
                'echo "shift = $&shift"', 'echo "drop = $&drop"']
    log = kit.run_ngspice(_deck("ss", body, analysis), tmp_path)
    shift = rppd.string_ohm(mirror.SHIFT_WIDTH, plan.shift_length, mirror.SHIFT_UNITS) * 10e-6
    assert _echo(log, "shift") == pytest.approx(shift, rel=0.01)
    assert _echo(log, "drop") == pytest.approx(sizing["vcas_drop_v"], abs=0.03)


# the vcas link in a macro, with the mirror's strap moved up the array by a
# longer level shift: below the rows, level with the first row's straps in
# steps of about 0.28 um, between rows and above the top row

LINK_OHMS = [39370.0 + 250.0 * step for step in range(115, 134, 2)] + [110e3, 185e3]


def _macro(monkeypatch, ohm):
    sizing = json.loads((TILER_CASES / "sizing_phase_weight.json").read_text())
    sizing["mirror"]["level_shift_ohm"] = ohm
    plans = []
    wires = router.bias_wires

    def keep(plan, pen):
        wires(plan, pen)
        plans.append(plan)

    monkeypatch.setattr(router, "bias_wires", keep)
    design, layout, top = tiler.build(PHASE, sizing)
    return plans[0], layout, top


def _merged(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name]))).merged()


def _at(region, x, y):
    point = db.DPoint(x, y).to_itype(0.001)
    return [polygon for polygon in region.each() if polygon.inside(point)]


@pytest.mark.parametrize("ohm", LINK_OHMS)
def test_vcas_link_reaches_every_strap_and_keeps_off_vg(monkeypatch, ohm):
    plan, layout, top = _macro(monkeypatch, ohm)
    metal2, via2, metal3 = (_merged(layout, top, name) for name in ("Metal2", "Via2", "Metal3"))
    mirror_right = plan.pin("mirror", "VCAS").right
    window = db.Region(db.DBox(mirror_right - 1.0, -100, plan.x_vcas + 1.0, 200).to_itype(0.001))
    assert (metal2 & window).space_check(240).is_empty()
    assert all(polygon.bbox().width() == polygon.bbox().height() == 190
               for polygon in (via2 & window).each())

    spine = _at(metal3, plan.x_vcas, plan.vcas_low)
    assert len(spine) == 1
    for y in plan.strap_y["VCAS"]:
        assert spine[0].inside(db.DPoint(plan.x_vcas, y).to_itype(0.001))
    strap = plan.pin("mirror", "VCAS")
    link = db.Region(_at(metal2, strap.center().x, strap.center().y))
    assert not (link & via2 & db.Region(spine[0])).is_empty()
    for y in plan.strap_y["VG"]:
        assert link.interacting(db.Region(_at(metal2, plan.x_vg, y))).is_empty()


# built views

@pytest.mark.built
def test_mirror_pins_are_labelled():
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, 'cascode_mirror')}.gds"))
    cell = layout.cell(cell_name(MACRO, "cascode_mirror"))
    labels = set()
    for name in ("Metal1.text", "Metal2.text"):
        for shape in cell.shapes(layout.find_layer(*kit.LAYERS[name])).each():
            labels.add(shape.text.string)
    assert {"VDD", "VSS", "VG", "VCAS"} <= labels


@pytest.mark.built
def test_mirror_netlist_matches_the_sizing():
    sizing = json.loads((BUILD / "sizing" / "sizing.json").read_text())
    text = (BUILD / "spice" / f"{cell_name(MACRO, 'cascode_mirror')}.spice").read_text()
    assert text == netlist.prefixed(mirror.spice(sizing), MACRO)


@pytest.mark.parametrize("source_w, cascode_w", [(3.76, 3.09), (7.52, 6.17)])
def test_decoupling_rows_clear_the_reference_pair(source_w, cascode_w):
    # a 10 uA unit (7.52 um source, 6.17 um cascode) makes the unit cell
    # 10.12 um tall, past the first row's place at a 5 uA unit
    sizing = json.loads((TILER_CASES / "sizing_phase_weight.json").read_text())
    sizing["source"]["w_um"], sizing["cascode"]["w_um"] = source_w, cascode_w
    layout = tiler.new_layout()
    cell = mirror.draw(layout, sizing, "cascode_mirror")
    unit = layout.cell("unit_source").dbbox()
    lowest = min(shape.dbbox().bottom
                 for shape in cell.shapes(layout.layer(*kit.LAYERS["GatPoly"])).each())
    assert lowest > unit.top
    assert mirror.CAP_BOTTOM + mirror.POLY_BAR[0] > 6.36
