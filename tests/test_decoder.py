import dataclasses
import json
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from dartile import build, kit, measure, netlist
from dartile.design import cell_name
from dartile.primitives import decoder
from dartile.primitives.decoder import DecoderError, Segmentation
from dartile.primitives.geometry import pin_boxes
from dartile.spec import load_named

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "decoder.sp"
CASES = ROOT / "tests" / "cases" / "decoder"
CELL_CASES = ROOT / "tests" / "cases" / "cells"
HOLD = 4.0
MACRO = "phase_weight"

# (resolution, unary MSBs): both ends of the loader's ranges and the two shipped ones
SHAPES = ((2, 0), (2, 1), (3, 1), (6, 3), (9, 3))


def sizing_for(resolution, unary_msbs):
    spec = dataclasses.replace(load_named("phase_weight"), resolution=resolution,
                               unary_msbs=unary_msbs)
    return {"segments": {"name": spec.name, "resolution": resolution,
                         "unary_msbs": unary_msbs, "weights": list(spec.segment_weights)}}


def _case(name):
    return json.loads((CASES / name).read_text())


PHASE = sizing_for(6, 3)
GAIN = _case("sizing_gain_weight.json")


def shape_id(shape):
    return f"n{shape[0]}u{shape[1]}"


# switch-level evaluation of the netlist

def _transistors(text):
    """(model, drain, gate, source) of every device line."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.append((words[5], words[1], words[2], words[3]))
    return found


def _find(parent, net):
    parent.setdefault(net, net)
    while parent[net] != net:
        net = parent[net]
    return net


def switch_level(text, inputs):
    """Steady logic value of every driven net; a net driven both ways raises."""
    fixed = {"VDD": 1, "VSS": 0, **inputs}
    values = dict(fixed)
    devices = _transistors(text)
    for _ in range(len(devices)):
        parent = {}
        for model, drain, gate, source in devices:
            if values.get(gate) == (1 if model == "sg13_hv_nmos" else 0):
                parent[_find(parent, drain)] = _find(parent, source)
        groups = {}
        for _, drain, _, source in devices:
            for net in (drain, source):
                groups.setdefault(_find(parent, net), set()).add(net)
        new = dict(fixed)
        for nets in groups.values():
            driven = {fixed[net] for net in nets if net in ("VDD", "VSS")}
            if len(driven) > 1:
                raise AssertionError(f"VDD and VSS meet through {sorted(nets)}")
            for net in nets - {"VDD", "VSS"}:
                if driven:
                    new[net] = next(iter(driven))
        if new == values:
            return values
        values = new
    raise AssertionError("the netlist does not settle")


def check_pattern(text, segmentation):
    bits = segmentation.resolution
    for code in range(2 ** bits):
        values = switch_level(text, {f"D{bit}": code >> bit & 1 for bit in range(bits)})
        for segment, on in enumerate(segmentation.on(code)):
            expected = (0, 1) if on else (1, 0)
            found = (values.get(f"G{segment}"), values.get(f"GB{segment}"))
            if found != expected:
                raise AssertionError(f"code {code}, segment {segment}: G, GB = {found}")


@pytest.mark.parametrize("shape", SHAPES, ids=shape_id)
def test_netlist_gives_the_segment_pattern(shape):
    sizing = sizing_for(*shape)
    check_pattern(decoder.spice(sizing), Segmentation.from_sizing(sizing))


def test_gain_weight_netlist_gives_the_segment_pattern():
    check_pattern(decoder.spice(GAIN), Segmentation.from_sizing(GAIN))


def test_pattern_check_sees_a_wrong_gate():
    text = decoder.spice(PHASE).replace(" G6 on6 ", " G6 off6 ")
    with pytest.raises(AssertionError, match="code 0, segment 6"):
        check_pattern(text, decoder.PHASE_WEIGHT)


def test_pattern_check_sees_a_fight():
    text = decoder.spice(PHASE).replace("XNs6_0 off6 D5", "XNs6_0 off6 D2")
    with pytest.raises(AssertionError, match="VDD and VSS meet"):
        check_pattern(text, decoder.PHASE_WEIGHT)


def test_pattern_check_sees_swapped_binary_inputs():
    text = decoder.spice(GAIN).replace("s1_a off1 D1", "s1_a off1 D0")
    with pytest.raises(AssertionError, match="code 1, segment 1"):
        check_pattern(text, Segmentation.from_sizing(GAIN))


# segmentation

@pytest.mark.parametrize("shape", SHAPES, ids=shape_id)
def test_segments_on_add_up_to_the_code(shape):
    segmentation = Segmentation(*shape)
    lines = segmentation.lines
    for code in range(2 ** segmentation.resolution):
        on = segmentation.on(code)
        assert sum(w for w, flag in zip(segmentation.weights, on) if flag) == code
        assert list(on[:lines]) == sorted(on[:lines], reverse=True)


def test_phase_weight_thermometer_follows_its_definition():
    for code in range(64):
        high = code // 8
        expected = [high > segment for segment in range(7)]
        expected += [bool(code & 4), bool(code & 2), bool(code & 1)]
        assert list(decoder.thermometer(code)) == expected
    assert decoder.SEGMENTS == 10


@pytest.mark.parametrize("shape, weights", [
    ((2, 0), (2, 1)),
    ((2, 1), (2, 1)),
    ((3, 1), (4, 2, 1)),
    ((6, 3), (8,) * 7 + (4, 2, 1)),
    ((9, 3), (64,) * 7 + (32, 16, 8, 4, 2, 1)),
], ids=["n2u0", "n2u1", "n3u1", "n6u3", "n9u3"])
def test_weights_match_the_spec(shape, weights):
    assert Segmentation(*shape).weights == weights


@pytest.mark.parametrize("unary_msbs, kinds", [
    (0, ["inv"] * 4),
    (1, ["inv"] * 4),
    (2, ["nor2", "inv", "nand2", "inv", "inv"]),
    (3, ["nor3", "nor2", "aoi21", "inv", "oai21", "nand2", "nand3", "inv"]),
])
def test_first_stage_gates(unary_msbs, kinds):
    segmentation = Segmentation(4, unary_msbs)
    found = [gate.kind for gate in decoder.gates(segmentation) if gate.name.startswith("s")]
    assert found == kinds


def test_phase_weight_first_stage_inputs():
    stage = {gate.name: gate for gate in decoder.gates(decoder.PHASE_WEIGHT)}
    inputs = {name: [column.p.gate for column in stage[name].columns]
              for name in (f"s{segment}" for segment in range(10))}
    assert inputs == {
        "s0": ["D5", "D4", "D3"], "s1": ["D5", "D4"], "s2": ["D4", "D3", "D5"],
        "s3": ["D5"], "s4": ["D4", "D3", "D5"], "s5": ["D5", "D4"],
        "s6": ["D5", "D4", "D3"], "s7": ["D2"], "s8": ["D1"], "s9": ["D0"]}


def test_four_unary_msbs_are_refused():
    with pytest.raises(DecoderError, match="at most 3 inputs"):
        Segmentation(6, 4)


@pytest.mark.parametrize("shape", SHAPES + ((3, 2), (4, 3)), ids=shape_id)
def test_every_gate_line_is_three_stages_from_the_inputs(shape):
    segmentation = Segmentation(*shape)
    depth = {net: 0 for net in segmentation.inputs}
    for gate in decoder.gates(segmentation):
        inputs = {column.p.gate for column in gate.columns} - {"VDD", "VSS"}
        if gate.kind == "pass":
            inputs = {column.p.source for column in gate.columns}
        depth[gate.output] = 1 + max(depth[net] for net in inputs)
    for segment in range(segmentation.segments):
        assert depth[f"G{segment}"] == depth[f"GB{segment}"] == 3


@pytest.mark.parametrize("shape, devices", [
    ((2, 0), 10), ((3, 1), 15), ((6, 3), 60), ((9, 3), 75)], ids=lambda value:
    shape_id(value) if isinstance(value, tuple) else "devices")
def test_netlist_devices(shape, devices):
    sizing = sizing_for(*shape)
    found = netlist.devices(decoder.spice(sizing))
    models = [device[0] for device in found]
    assert models.count("sg13_hv_pmos") == devices
    assert models.count("sg13_hv_nmos") == devices
    assert {device[2] for device in found} == {"0.45u"}
    ports = decoder.spice(sizing).splitlines()[0].split()[2:]
    assert ports == Segmentation(*shape).ports.split()


def test_phase_weight_netlist_is_unchanged():
    # written by the decoder with 3 unary and 3 binary bits before the
    # segmentation came from the sizing
    assert decoder.spice(PHASE) == (CASES / "phase_weight.spice").read_text()


def test_ports_of_the_gain_weight_decoder():
    assert Segmentation.from_sizing(GAIN).ports == "VDD VSS D2 D1 D0 G0 GB0 G1 GB1 G2 GB2"
    assert GAIN["segments"]["weights"] == list(load_named("gain_weight").segment_weights)


# sizing input

@pytest.mark.parametrize("case, message", [
    ("sizing_no_segments.json", "no segments section"),
    ("sizing_segments_list.json", "not a mapping"),
    ("sizing_no_weights.json", "no weights"),
    ("sizing_wrong_weights.json", "do not match"),
    ("sizing_four_unary.json", "at most 3 inputs"),
    ("sizing_resolution_text.json", "segments.resolution: expected an integer"),
])
def test_garbled_sizing_fails(case, message):
    sizing = _case(case)
    with pytest.raises(DecoderError, match=message):
        decoder.spice(sizing)
    with pytest.raises(DecoderError, match=message):
        decoder.draw(build.new_layout(), sizing)


def test_no_sizing_fails():
    with pytest.raises(DecoderError, match="no segments section"):
        decoder.spice(None)


def test_decoder_draws_from_a_sizing_case(tmp_path):
    build.build(CELL_CASES / "sizing_plan.json", tmp_path, ["decoder"])
    name = cell_name(MACRO, "decoder")
    assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
    assert ((tmp_path / "spice" / f"{name}.spice").read_text()
            == netlist.prefixed((CASES / "phase_weight.spice").read_text(), MACRO))


# layout

@pytest.mark.parametrize("shape", SHAPES, ids=shape_id)
def test_pin_columns_follow_the_gates(shape):
    segmentation = Segmentation(*shape)
    column_list = decoder.columns(segmentation)
    by_name = {column.name: column for column in column_list}
    pins = decoder.pin_columns(column_list)
    assert sorted(pins) == sorted(segmentation.ports.split()[2:])
    for net, (name, direction) in pins.items():
        column = by_name[name]
        if net.startswith("D"):
            assert (column.p.gate, direction) == (net, "down")
        else:
            assert (column.p.drain, column.n.drain, direction) == (net, net, "up")


@pytest.mark.parametrize("shape", SHAPES, ids=shape_id)
def test_tracks_of_one_row_keep_their_spacing(shape):
    frame = decoder.Frame(left=0.15, right=0.98, gate=0.565, gate_width=0.45,
                          activ_width=1.13)
    nets = decoder.terminals(decoder.columns(Segmentation(*shape)), frame)
    tracks, extents = decoder.assign_tracks(nets)
    assert all(len(found) >= 2 for found in nets.values())
    assert tracks["VDD"] == 0
    assert tracks["VSS"] == max(tracks.values())
    rows = {}
    for net, track in tracks.items():
        rows.setdefault(track, []).append(extents[net])
    for spans in rows.values():
        spans.sort()
        for (_, stop), (start, _) in zip(spans, spans[1:]):
            assert start - stop >= decoder.TRACK_SPACE


def check_pins(layout, cell, ports):
    box = cell.dbbox()
    pins = pin_boxes(layout, cell, ("Metal1", "Metal3"))
    assert sorted(pins) == sorted(ports)
    for name, pin in pins.items():
        if name.startswith("D") or name == "VSS":
            assert pin.bottom - box.bottom < 1.0, name
        else:
            assert box.top - pin.top < 1.0, name


@pytest.mark.parametrize("shape", SHAPES, ids=shape_id)
def test_layout_builds_with_every_pin(tmp_path, shape):
    sizing = sizing_for(*shape)
    path = tmp_path / "decoder.gds"
    layout = build.new_layout()
    decoder.draw(layout, sizing)
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    cell = read.top_cell()
    assert cell.name == "decoder"
    check_pins(read, cell, Segmentation(*shape).ports.split())
    counts = {}
    for instance in cell.each_inst():
        name = read.cell(instance.cell_index).name.split("$")[0]
        counts[name] = counts.get(name, 0) + 1
    devices = len(netlist.devices(decoder.spice(sizing)))
    assert counts["pmosHV"] + counts["nmosHV"] == devices


def test_every_segmentation_of_the_loader_draws():
    for resolution in range(2, 10):
        for unary_msbs in range(min(3, resolution - 1) + 1):
            sizing = sizing_for(resolution, unary_msbs)
            layout = build.new_layout()
            cell = decoder.draw(layout, sizing)
            ports = Segmentation(resolution, unary_msbs).ports.split()
            assert sorted(pin_boxes(layout, cell)) == sorted(ports)
            assert decoder.spice(sizing).splitlines()[0].split()[2:] == ports


def test_gain_weight_layout_builds_under_its_own_name(tmp_path):
    layout = build.new_layout()
    cell = decoder.draw(layout, GAIN, "decoder_gain_weight")
    assert cell.name == "decoder_gain_weight"
    check_pins(layout, cell, Segmentation.from_sizing(GAIN).ports.split())
    assert decoder.spice(GAIN, "decoder_gain_weight").startswith(
        ".subckt decoder_gain_weight VDD VSS D2 D1 D0 G0 GB0")


# gain-weight decoder in ngspice

def dc_deck(text, segmentation, vdd):
    bits = segmentation.resolution
    lines = [f"v(g{s}) v(gb{s})" for s in range(segmentation.segments)]
    sources = [f"bd{bit} d{bit} 0 v = {vdd} * (floor(v(code) / {2 ** bit} + 0.01)"
               f" - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))" for bit in range(bits)]
    pins = " ".join(net.lower() for net in segmentation.ports.split())
    return "\n".join([
        f"* decoder of {bits} bits, dc through every code at tt",
        f".lib {kit.model_dir()}/cornerMOShv.lib mos_tt",
        ".option reltol=1e-5",
        text,
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "* ideal sources stand in for the macro's input pins",
        "vcode code 0 0",
        *sources,
        f"xdut {pins} decoder",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"dc vcode 0 {2 ** bits - 1} 1",
        f"wrdata decoder_dc.txt {' '.join(lines)}",
        ".endc", ".end", ""])


def ideal_levels(segmentation, vdd):
    """Codes and gate line levels, one row a code, in measure.decoder_lines() order."""
    codes = list(range(2 ** segmentation.resolution))
    return codes, np.array([measure.intended(code, vdd, segmentation) for code in codes])


def test_dc_check_sees_a_swapped_pair_and_a_level_just_off():
    segmentation = Segmentation.from_sizing(GAIN)
    lines = measure.decoder_lines(segmentation)
    codes, levels = ideal_levels(segmentation, 3.3)
    assert measure.pattern_ok(levels, codes, 3.3, segmentation) == 1
    g1, gb1 = lines.index("v(g1)"), lines.index("v(gb1)")
    levels[:, [g1, gb1]] = levels[:, [gb1, g1]]
    assert measure.pattern_ok(levels, codes, 3.3, segmentation) == 0
    for fraction, ok in ((0.91, 1), (0.89, 0)):
        codes, levels = ideal_levels(segmentation, 3.3)
        levels[0, lines.index("v(g0)")] = 3.3 * fraction
        assert measure.pattern_ok(levels, codes, 3.3, segmentation) == ok


def test_dc_check_of_a_wrong_line_count_fails():
    segmentation = Segmentation.from_sizing(GAIN)
    codes, levels = ideal_levels(segmentation, 3.3)
    with pytest.raises(measure.MeasureError, match="levels of shape"):
        measure.pattern_ok(levels[:, :-2], codes, 3.3, segmentation)


@pytest.mark.parametrize("vdd", [3.0, 3.3])
def test_gain_weight_dc_at_tt(tmp_path, vdd):
    segmentation = Segmentation.from_sizing(GAIN)
    kit.run_ngspice(dc_deck(decoder.spice(GAIN), segmentation, vdd), tmp_path)
    names = measure.decoder_lines(segmentation)
    codes, levels = kit.read_wrdata(tmp_path / "decoder_dc.txt", names)
    assert [round(code, 6) for code in codes] == list(range(8))
    rows = np.array([levels[name] for name in names]).T
    assert measure.pattern_ok(rows, range(8), vdd, segmentation) == 1


# bench deck

def _pwl(text, bit):
    match = re.search(rf"^vu{bit} u{bit} 0 pwl\(([^)]*)\)", text, re.M)
    numbers = [float(word.rstrip("n")) for word in match.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def _value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_deck_holds_the_measured_sequence():
    text = DECK.read_text().replace("\n+", " ")
    codes = []
    for index in range(len(measure.TRANSIENT_CODES)):
        middle = (index + 0.5) * HOLD
        codes.append(sum(int(_value(_pwl(text, bit), middle)) << bit for bit in range(6)))
    assert tuple(codes) == measure.TRANSIENT_CODES
    stop = re.search(r"^tran \S+ (\S+)n", text, re.M).group(1)
    assert float(stop) == HOLD * len(measure.TRANSIENT_CODES)


def test_deck_loads_every_gate_line():
    text = DECK.read_text()
    for segment in range(decoder.SEGMENTS):
        width = "switch_w8" if segment < 7 else f"switch_w{8 >> (segment - 6)}"
        for line in (f"g{segment}", f"gb{segment}"):
            assert re.search(rf"^x{line} swd {line} sws vdd sg13_hv_pmos w={{{width}}}",
                             text, re.M), line


# built views

def _read():
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, 'decoder')}.gds"))
    return layout, layout.top_cell()


def _built_sizing():
    return json.loads((BUILD / "sizing" / "sizing.json").read_text())


@pytest.mark.built
def test_pins_are_labelled_at_the_edge():
    layout, cell = _read()
    labels = {}
    for metal in ("Metal1", "Metal3"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        for shape in cell.shapes(index).each():
            labels[shape.text.string] = metal
    assert labels["VDD"] == labels["VSS"] == "Metal1"
    check_pins(layout, cell, Segmentation.from_sizing(_built_sizing()).ports.split())


@pytest.mark.built
def test_built_cell_has_every_device():
    layout, cell = _read()
    counts = {}
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name.split("$")[0]
        counts[name] = counts.get(name, 0) + 1
    devices = len(netlist.devices(decoder.spice(_built_sizing()))) // 2
    pmos, nmos, ntap, ptap = (cell_name(MACRO, device)
                              for device in ("pmosHV", "nmosHV", "ntap1", "ptap1"))
    assert counts[pmos] == counts[nmos] == devices
    assert counts[ntap] == counts[ptap] == 1
    text = (BUILD / "spice" / f"{cell_name(MACRO, 'decoder')}.spice").read_text()
    assert text == netlist.prefixed(decoder.spice(_built_sizing()), MACRO)
