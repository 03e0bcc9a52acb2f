import dataclasses
import json
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit, measure, netlist, spec, tiler
from dartile.design import cell_name
from dartile.primitives import guard_ring, switch_pair
from dartile.primitives.geometry import layer_boxes

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "cells"
BENCH_CASES = ROOT / "tests" / "cases" / "switch"
TILER_CASES = ROOT / "tests" / "cases" / "tiler"
PHASE = spec.load(ROOT / "specs" / "phase_weight.yaml")
CELLS = ("switch_pair_8", "switch_pair_4", "switch_pair_2", "switch_pair_1")
PORTS = ("VDD", "VSS", "S", "G", "GB", "OUT")
MACRO = "phase_weight"


def _sizing(path):
    return json.loads(Path(path).read_text())


def _widths(sizing):
    switch = sizing["switch"]
    widths = {switch["unary_weight"]: switch["unary_w_um"]}
    widths.update(zip(switch["binary_weights"], switch["binary_w_um"]))
    return widths


def _pins(layout, cell):
    """net -> (metal, pin boxes in um, label positions) of the top cell."""
    found = {}
    for metal in ("Metal1", "Metal2"):
        pins = [shape.dbbox() for shape in
                cell.shapes(layout.find_layer(*kit.LAYERS[f"{metal}.pin"])).each()]
        for shape in cell.shapes(layout.find_layer(*kit.LAYERS[f"{metal}.text"])).each():
            text = shape.dtext
            found.setdefault(text.string, []).append(
                (metal, [box for box in pins if box.contains(text.trans.disp.to_p())]))
    return found


def _mos_lines(text):
    return [line.split() for line in text.splitlines() if line.upper().startswith("X")]


# built views

@pytest.mark.built
@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_a_pin(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, name)}.gds"))
    cell = layout.top_cell()
    assert cell.name == cell_name(MACRO, name)
    pins = _pins(layout, cell)
    assert set(pins) == set(PORTS)
    for net in PORTS:
        assert len(pins[net]) == 1, net
        _metal, boxes = pins[net][0]
        assert len(boxes) == 1, f"{net} label is not on its pin"


@pytest.mark.built
@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_reach_the_cell_edge(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, name)}.gds"))
    cell = layout.top_cell()
    outline = cell.dbbox()
    pins = _pins(layout, cell)
    for net in ("S", "G", "GB", "OUT"):
        metal, [box] = pins[net][0]
        assert metal == "Metal2"
        edges = (box.left == outline.left, box.right == outline.right,
                 box.bottom == outline.bottom, box.top == outline.top)
        assert any(edges), f"{net} pin {box} is inside {outline}"
    metal, [out] = pins["OUT"][0]
    assert (out.left, out.right) == (outline.left, outline.right)


@pytest.mark.built
@pytest.mark.parametrize("name", CELLS)
def test_netlist_holds_two_sized_switches(name):
    sizing = _sizing(BUILD / "sizing" / "sizing.json")
    width = _widths(sizing)[switch_pair.weight(name)]
    length = sizing["switch"]["l_um"]
    text = (BUILD / "spice" / f"{cell_name(MACRO, name)}.spice").read_text()
    assert text.startswith(f".subckt {cell_name(MACRO, name)} {' '.join(PORTS)}\n")
    found = netlist.devices(text)
    assert len(found) == 2
    for model, w, l, ng, m in found:
        assert (model, w, l, m) == ("sg13_hv_pmos", f"{width:g}u", f"{length:g}u", "1")
        assert round(width / int(ng), 3) >= switch_pair.FINGER_MIN


@pytest.mark.built
@pytest.mark.parametrize("name", CELLS)
def test_dump_drain_is_on_vss(name):
    text = (BUILD / "spice" / f"{cell_name(MACRO, name)}.spice").read_text()
    by_gate = {words[2]: words[1:5] for words in _mos_lines(text)}
    assert by_gate == {"G": ["OUT", "G", "S", "VDD"], "GB": ["VSS", "GB", "S", "VDD"]}


# sizes

def test_sizing_without_switch_fails():
    for case in ("sizing_no_switch.json", "sizing_switch_no_widths.json"):
        sizing = _sizing(CASES / case)
        for name in CELLS:
            with pytest.raises((KeyError, ValueError)):
                switch_pair.device(sizing, name)
            with pytest.raises((KeyError, ValueError)):
                switch_pair.spice(sizing, name)


def test_unequal_binary_lists_fail():
    sizing = _sizing(CASES / "sizing_switch_short_widths.json")
    with pytest.raises(ValueError, match="binary"):
        switch_pair.device(sizing, "switch_pair_1")


@pytest.mark.parametrize("name", ["switch_pair_3", "switch_pair_16", "switch_pair_x",
                                  "switch_pair_", "switch_pair_08", "nokit_pair_8"])
def test_unknown_weight_name_fails(name):
    sizing = _sizing(CASES / "sizing_switch.json")
    with pytest.raises(ValueError):
        switch_pair.device(sizing, name)


def test_unknown_pair_is_not_a_cell(tmp_path):
    with pytest.raises(KeyError, match="switch_pair_3"):
        build.build(CASES / "sizing_switch.json", tmp_path, ["switch_pair_3"])


@pytest.mark.parametrize("width, count", [
    (0.30, 1), (0.69, 1), (2.73, 1), (3.00, 1), (3.02, 2), (5.46, 2), (6.00, 2),
    (6.04, 4), (6.02, 1), (13.00, 1)])
def test_finger_count(width, count):
    assert switch_pair.fingers(width) == count


@pytest.mark.parametrize("width", [0.29, 0.0, -1.0, 4.005, 2.731])
def test_bad_switch_width_fails(width):
    with pytest.raises(ValueError):
        switch_pair.fingers(width)


def test_pairs_draw_from_a_sizing_case(tmp_path):
    build.build(CASES / "sizing_switch.json", tmp_path, CELLS)
    expected = {8: ("6u", "2", 3.0), 4: ("3.02u", "2", 1.51), 2: ("1.5u", "1", 1.5),
                1: ("0.75u", "1", 0.75)}
    for name in CELLS:
        w, ng, finger = expected[switch_pair.weight(name)]
        text = (tmp_path / "spice" / f"{cell_name(MACRO, name)}.spice").read_text()
        assert netlist.devices(text) == [("sg13_hv_pmos", w, "0.45u", ng, "1")] * 2
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{cell_name(MACRO, name)}.gds"))
        activ = layer_boxes(layout, layout.top_cell(), "Activ")
        heights = sorted(round(box.height(), 3) for box in activ)
        assert heights.count(finger) == 2, heights


# the switch row in a macro

def _row_sizing(shape, unary_width):
    """The phase-weight sizing with SHAPE's segments and switches scaled from UNARY_WIDTH."""
    sizing = _sizing(TILER_CASES / "sizing_phase_weight.json")
    weights = list(shape.segment_weights)
    sizing["segments"] = {"name": shape.name, "resolution": shape.resolution,
                          "unary_msbs": shape.unary_msbs, "weights": weights}
    binary = weights[1:] if shape.unary_msbs == 0 else weights[2 ** shape.unary_msbs - 1:]
    sizing["switch"].update(
        unary_weight=weights[0], unary_w_um=unary_width, binary_weights=binary,
        binary_w_um=[max(0.5, math.ceil(unary_width * weight / weights[0] * 100) / 100)
                     for weight in binary])
    return sizing


@pytest.mark.parametrize("resolution, unary", [(2, 0), (3, 1), (4, 0), (5, 2), (6, 3)])
@pytest.mark.parametrize("unary_width", [2.0, 4.95, 8.03, 9.87])
def test_switch_row_keeps_the_buried_layer_rules(resolution, unary, unary_width):
    shape = dataclasses.replace(PHASE, name="shape", resolution=resolution, unary_msbs=unary)
    design, layout, top = tiler.build(shape, _row_sizing(shape, unary_width))
    assert guard_ring.well_faults(layout, top) == []


# bench figures

def _values():
    return measure.read_switch(BENCH_CASES / "schematic_ss_wcs_3v0.txt")


def _write(path, values):
    names = measure.switch_vectors()
    path.write_text(" vdd " + " ".join(names) + "\n"
                    + " 3.0 " + " ".join(f"{values[name]:.10e}" for name in names) + "\n")
    return path


def test_bench_deck_writes_the_columns_the_reader_expects():
    deck = (ROOT / "benches" / "switch.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert line.split()[1] == measure.SWITCH_OUTPUT
    assert line.split()[2:] == measure.switch_vectors()
    for name in CELLS:
        assert len(re.findall(rf"\s{cell_name(MACRO, name)}$", deck, re.MULTILINE)) == 2


def test_figures_of_a_schematic_run():
    result = measure.switch_figures(_values())
    assert result["drop_v"] == pytest.approx(1.9160367896 - 1.8191, abs=1e-12)
    assert result["off_na"] == pytest.approx(8.2782284618e-06, rel=1e-9)


@pytest.mark.parametrize("worst", [8, 1])
def test_largest_drop_is_taken_in_either_order(worst):
    values = _values()
    values[f"v(s{worst}a)"] = values[f"v(o{worst}a)"] + 0.25
    assert measure.switch_figures(values)["drop_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("vector", ["i(vd8a)", "i(vo1b)", "i(vo4b)", "i(vd2a)"])
def test_largest_off_current_is_taken_from_either_copy(vector):
    values = _values()
    values[vector] = -3e-8
    assert measure.switch_figures(values)["off_na"] == pytest.approx(30.0)


@pytest.mark.parametrize("share, fails", [(0.91, False), (0.89, True), (1.09, False),
                                          (1.11, True), (0.0, True)])
def test_conducting_side_must_carry_the_segment_current(share, fails):
    values = _values()
    values["i(vd2b)"] = share * values["i(vs2b)"]
    if fails:
        with pytest.raises(measure.MeasureError, match="2b"):
            measure.switch_figures(values)
    else:
        measure.switch_figures(values)


def test_negative_drop_fails():
    values = _values()
    values["v(s4a)"] = values["v(o4a)"] - 0.01
    with pytest.raises(measure.MeasureError, match="below OUT"):
        measure.switch_figures(values)


def test_reversed_segment_current_fails():
    values = _values()
    values["i(vs1a)"] = -values["i(vs1a)"]
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.switch_figures(values)


@pytest.mark.parametrize("case", ["garbled.txt", "columns_swapped.txt", "two_rows.txt",
                                  "short_row.txt", "empty.txt", "absent.txt"])
def test_bad_bench_output_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_switch(BENCH_CASES / case)


def test_post_prints_figures(tmp_path, capsys, monkeypatch):
    _write(tmp_path / measure.SWITCH_OUTPUT, _values())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["switch"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["drop_v", "off_na"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.0969368, rel=1e-6)


def test_post_fails_without_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["switch"]) != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["switch"]) != 0
