import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit
from dartile.design import cell_name
from dartile.primitives import rppd
from dartile.primitives.rppd import RppdError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "rppd"
RPPD_CELLS = ("rppd_unit", "rppd_load")
MACRO = "phase_weight"


def _labels(layout, cell):
    labels = {}
    index = layout.find_layer(*kit.LAYERS["Metal1.text"])
    for shape in cell.shapes(index).each():
        labels[shape.text.string] = shape.text.to_dtype(layout.dbu).position()
    return labels


def _rppd_lines(text):
    """(first, second, bulk, w, l, b) of every rppd line of a netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith("X") or words[4] != "rppd":
            continue
        params = dict(word.split("=", 1) for word in words[5:])
        found.append((*words[1:4], params["w"], params["l"], params["b"]))
    return found


def _series(lines, first, last):
    """Walk the string from FIRST and return the net it ends on."""
    net, left = first, list(lines)
    while left:
        step = [line for line in left if net in line[:2]]
        assert len(step) == 1, f"net {net} joins {len(step)} resistors"
        left.remove(step[0])
        net = step[0][1] if step[0][0] == net else step[0][0]
    assert net == last
    return net


# hand calculation against ngspice

def _simulated_ohm(folder, corner, width, length, count):
    deck = "\n".join([
        "* rppd string against the hand calculation",
        f".lib {kit.model_dir()}/cornerRES.lib res_{corner}",
        ".option reltol=1e-6",
        rppd.string_spice("string", "first", "last", width, length, count),
        "vfirst first 0 1.575",
        "vlast last 0 0",
        "xstring first last 0 string",
        ".control",
        "op",
        "let string_ohm = (v(first) - v(last)) / i(vlast)",
        'echo "string_ohm = $&string_ohm"',
        ".endc",
        ".end",
        ""])
    log = kit.run_ngspice(deck, folder)
    found = re.findall(r"^string_ohm = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, f"no string_ohm line in {folder}/ngspice.log"
    return float(found[0])


@pytest.mark.parametrize("corner, width, length, count", [
    ("typ", 2.0, 9.4, 4),
    ("bcs", 2.0, 9.4, 4),
    ("wcs", 2.0, 9.4, 4),
    ("typ", 1.0, 19.0, 8),
])
def test_hand_calculation_meets_ngspice(tmp_path, corner, width, length, count):
    simulated = _simulated_ohm(tmp_path, corner, width, length, count)
    assert rppd.string_ohm(width, length, count, corner) == pytest.approx(simulated, rel=0.002)


def test_corners_are_far_enough_apart_to_tell():
    typ = rppd.string_ohm(2.0, 9.4, 4, "typ")
    assert rppd.string_ohm(2.0, 9.4, 4, "bcs") < 0.95 * typ
    assert rppd.string_ohm(2.0, 9.4, 4, "wcs") > 1.05 * typ


def test_sheet_resistance_from_the_kit():
    assert [rppd.sheet_ohm(corner) for corner in rppd.CORNERS] == [260.0, 234.0, 286.0]


def test_unknown_corner_fails():
    with pytest.raises(RppdError, match="nokit"):
        rppd.sheet_ohm("nokit")


# load plan

def test_load_plan_meets_the_load():
    sizing = json.loads((CASES / "sizing_load.json").read_text())
    width, length, count = rppd.load_plan(sizing)
    assert (width, length, count) == (2.0, 9.4, 4)
    assert rppd.string_ohm(width, length, count) == pytest.approx(5000, rel=0.001)


def test_load_length_solves_both_ways():
    length = rppd.length_for(40000, 1.0, 8)
    assert rppd.string_ohm(1.0, length, 8) == pytest.approx(40000, rel=0.001)
    assert rppd.length_for(5000, 2.0, 4) < rppd.length_for(5000, 2.0, 2)


def test_load_too_small_for_the_heads_fails():
    with pytest.raises(RppdError, match="shorter than"):
        rppd.length_for(100, 2.0, 4)


def test_load_off_tolerance_fails(monkeypatch):
    monkeypatch.setattr(rppd, "LOAD_TOLERANCE", 1e-7)
    with pytest.raises(RppdError, match="against 5000 ohm"):
        rppd.load_plan({"load": {"resistance_ohm": 5000.0}})


@pytest.mark.parametrize("case, error", [
    ("sizing_no_load_resistance.json", KeyError),
    ("sizing_load_not_mapping.json", KeyError),
    ("sizing_load_text.json", RppdError),
    ("sizing_load_negative.json", RppdError),
])
def test_garbled_sizing_fails(tmp_path, case, error):
    # the load cases have no segments name
    with pytest.raises(error):
        build.build(CASES / case, tmp_path, RPPD_CELLS, macro=MACRO)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.build(tmp_path / "absent.json", tmp_path, RPPD_CELLS)


# drawing inputs

def test_width_at_the_minimum_is_drawn():
    layout = build.new_layout()
    rppd.draw_string(layout, "narrow", "P", "Q", 0.5, 0.5, 1)


@pytest.mark.parametrize("width, length", [(0.49, 5.0), (2.0, 0.49)])
def test_under_the_minimum_is_refused(width, length):
    layout = build.new_layout()
    with pytest.raises(RppdError, match="under the kit minimum"):
        rppd.draw_string(layout, "short", "P", "Q", width, length, 2)
    with pytest.raises(RppdError, match="under the kit minimum"):
        rppd.string_spice("short", "P", "Q", width, length, 2)


@pytest.mark.parametrize("width, length", [(2.0, 9.405), (2.005, 9.4)])
def test_off_grid_is_refused(width, length):
    layout = build.new_layout()
    with pytest.raises(kit.KitError, match="grid"):
        rppd.draw_string(layout, "off", "P", "Q", width, length, 2)
    with pytest.raises(kit.KitError, match="grid"):
        rppd.string_spice("off", "P", "Q", width, length, 2)


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_bad_count_is_refused(count):
    with pytest.raises(RppdError, match="unit count"):
        rppd.string_spice("bad", "P", "Q", 2.0, 9.4, count)


def test_unknown_cell_name_is_refused():
    with pytest.raises(KeyError, match="nokit_resistor"):
        rppd.spice({"load": {"resistance_ohm": 5000.0}}, "nokit_resistor")


@pytest.mark.parametrize("count", [1, 2, 3])
def test_string_ends_where_its_pins_are(count):
    layout = build.new_layout()
    cell = rppd.draw_string(layout, "probe", "P", "Q", 1.0, 5.0, count)
    labels = _labels(layout, cell)
    assert set(labels) == {"P", "Q", "VSS"}
    assert labels["VSS"].y < labels["P"].y < 5.0
    assert (labels["Q"].y > 5.0) == (count % 2 == 1)
    assert (labels["Q"].x > labels["P"].x) == (count > 1)


def test_drawn_units_match_the_netlist():
    layout = build.new_layout()
    cell = rppd.draw_string(layout, "probe", "P", "Q", 1.0, 19.0, 8)
    drawn = []
    for instance in cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() == "rppd":
            params = child.pcell_parameters_by_name()
            drawn.append((params["w"], params["l"], params["b"]))
    lines = _rppd_lines(rppd.string_spice("probe", "P", "Q", 1.0, 19.0, 8))
    assert drawn == [("1u", "19u", "0")] * 8
    assert [line[3:] for line in lines] == [("1u", "19u", "0")] * 8
    assert {line[2] for line in lines} == {"VSS"}
    _series(lines, "P", "Q")


# built views

def _read(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, name)}.gds"))
    return layout, layout.top_cell()


@pytest.mark.built
@pytest.mark.parametrize("name, pins", [("rppd_unit", {"A", "B", "VSS"}),
                                        ("rppd_load", {"OUT", "RTN", "VSS"})])
def test_pins_are_labelled_on_metal(name, pins):
    layout, cell = _read(name)
    assert cell.name == cell_name(MACRO, name)
    assert set(_labels(layout, cell)) == pins
    index = layout.find_layer(*kit.LAYERS["Metal1.pin"])
    assert not cell.shapes(index).is_empty()


@pytest.mark.built
def test_load_netlist_holds_the_string():
    text = (BUILD / "spice" / f"{cell_name(MACRO, 'rppd_load')}.spice").read_text()
    assert text.splitlines()[0] == f".subckt {cell_name(MACRO, 'rppd_load')} OUT RTN VSS"
    lines = _rppd_lines(text)
    assert [line[2:] for line in lines] == [("VSS", "2u", "9.4u", "0")] * 4
    _series(lines, "OUT", "RTN")
    assert all("RTN" not in line[2:] for line in lines)


@pytest.mark.built
def test_unit_netlist_holds_one_load_unit():
    text = (BUILD / "spice" / f"{cell_name(MACRO, 'rppd_unit')}.spice").read_text()
    assert text.splitlines()[0] == f".subckt {cell_name(MACRO, 'rppd_unit')} A B VSS"
    assert _rppd_lines(text) == [("A", "B", "VSS", "2u", "9.4u", "0")]
