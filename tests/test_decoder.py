import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import kit, measure, netlist
from dartile.primitives import decoder

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DECK = ROOT / "benches" / "decoder.sp"
HOLD = 4.0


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


def check_pattern(text):
    for code in range(64):
        values = switch_level(text, {f"D{bit}": code >> bit & 1 for bit in range(6)})
        for segment, on in enumerate(decoder.thermometer(code)):
            expected = (0, 1) if on else (1, 0)
            found = (values.get(f"G{segment}"), values.get(f"GB{segment}"))
            if found != expected:
                raise AssertionError(f"code {code}, segment {segment}: G, GB = {found}")


def test_netlist_gives_the_thermometer_pattern():
    check_pattern(decoder.spice())


def test_pattern_check_sees_a_wrong_gate():
    text = decoder.spice().replace(" G6 on6 ", " G6 off6 ")
    with pytest.raises(AssertionError, match="code 0, segment 6"):
        check_pattern(text)


def test_pattern_check_sees_a_fight():
    text = decoder.spice().replace("XNs6_0 off6 D5", "XNs6_0 off6 D2")
    with pytest.raises(AssertionError, match="VDD and VSS meet"):
        check_pattern(text)


def test_thermometer_follows_its_definition():
    for code in range(64):
        high = code // 8
        expected = [high > segment for segment in range(7)]
        expected += [bool(code & 4), bool(code & 2), bool(code & 1)]
        assert list(decoder.thermometer(code)) == expected


def test_every_gate_line_is_three_stages_from_the_inputs():
    depth = {f"D{bit}": 0 for bit in range(6)}
    for gate in decoder.gates():
        inputs = {column.p.gate for column in gate.columns} - {"VDD", "VSS"}
        if gate.kind == "pass":
            inputs = {column.p.source for column in gate.columns}
        depth[gate.output] = 1 + max(depth[net] for net in inputs)
    for segment in range(decoder.SEGMENTS):
        assert depth[f"G{segment}"] == depth[f"GB{segment}"] == 3


def test_netlist_devices():
    found = netlist.devices(decoder.spice())
    models = [device[0] for device in found]
    assert models.count("sg13_hv_pmos") == 60
    assert models.count("sg13_hv_nmos") == 60
    assert {device[2] for device in found} == {"0.45u"}


def test_tracks_of_one_row_keep_their_spacing():
    frame = decoder.Frame(left=0.15, right=0.98, gate=0.565, gate_width=0.45,
                          activ_width=1.13)
    nets = decoder.terminals(decoder.columns(), frame)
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
    layout.read(str(BUILD / "gds" / "decoder.gds"))
    return layout, layout.top_cell()


@pytest.mark.built
def test_pins_are_labelled_at_the_edge():
    layout, cell = _read()
    box = cell.dbbox()
    labels = {}
    for metal in ("Metal1", "Metal3"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        for shape in cell.shapes(index).each():
            labels[shape.text.string] = (metal, shape.text.to_dtype(layout.dbu).y)
    assert sorted(labels) == sorted(decoder.PORTS.split())
    assert labels["VDD"][0] == labels["VSS"][0] == "Metal1"
    for name, (metal, y) in labels.items():
        if name.startswith("D") or name == "VSS":
            assert y - box.bottom < 1.0, name
        else:
            assert box.top - y < 1.0, name


@pytest.mark.built
def test_built_cell_has_every_device():
    layout, cell = _read()
    counts = {}
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name.split("$")[0]
        counts[name] = counts.get(name, 0) + 1
    assert counts["pmosHV"] == 60
    assert counts["nmosHV"] == 60
    assert counts["ntap1"] == counts["ptap1"] == 1
    text = (BUILD / "spice" / "decoder.spice").read_text()
    assert text == decoder.spice()
