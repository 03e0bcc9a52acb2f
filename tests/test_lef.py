import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import kit
from dartile.views import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
BUILD = ROOT / "build"

_loader = importlib.util.spec_from_file_location("small_macro", CASES / "small_macro.py")
small = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(small)


def nm(word):
    return round(float(word) * 1000)


def parse(text):
    """Statements, pins and obstructions of the macro in TEXT. Shapes are
    regions in database units, keyed by LEF layer."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": {}}
    at = words.index("MACRO")
    macro["name"], at = words[at + 1], at + 2
    shapes, layer, pin = None, None, None
    while True:
        word = words[at]
        if word == "END" and shapes is not None:
            shapes, at = None, at + 1
        elif word == "END" and pin is not None:
            assert words[at + 1] == pin
            pin, at = None, at + 2
        elif word == "END":
            assert words[at + 1] == macro["name"]
            return macro
        elif word == "PIN":
            pin, at = words[at + 1], at + 2
            macro["pins"][pin] = {"shapes": {}}
        elif word in ("PORT", "OBS"):
            shapes = macro["pins"][pin]["shapes"] if word == "PORT" else macro["obs"]
            at += 1
        else:
            end = words.index(";", at)
            rest, at = words[at + 1:end], end + 1
            if shapes is not None and word == "LAYER":
                layer = rest[0]
            elif shapes is not None:
                assert word == "RECT", word
                shapes.setdefault(layer, db.Region()).insert(db.Box(*map(nm, rest)))
            elif pin is not None:
                macro["pins"][pin][word] = " ".join(rest)
            else:
                macro[word] = rest


def metal(layout, cell, name):
    number = dict(lef.ROUTING)[name]
    index = layout.find_layer(number, lef.DRAWING)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def check_cover(layout, cell, macro):
    """Assert that the PIN and OBS shapes of each layer together cover its
    metal and nothing else, and that no pin shape lies under an OBS."""
    for name, _ in lef.ROUTING:
        drawn = metal(layout, cell, name)
        pins = db.Region()
        for pin in macro["pins"].values():
            pins += pin["shapes"].get(name, db.Region())
        obstructions = macro["obs"].get(name, db.Region())
        cover = pins + obstructions
        assert (drawn - cover).is_empty(), f"bare {name}: {(drawn - cover).bbox()}"
        assert (cover - drawn).is_empty(), f"{name} PIN or OBS off the metal"
        assert (pins & obstructions).is_empty(), f"a {name} pin shape is under an OBS"


def text_of(layout=None, top=None, ports=small.PORTS):
    if layout is None:
        layout, top = small.draw()
    return lef.lef_text(layout, top, ports)


# the small macro

def test_size_origin_and_foreign():
    macro = parse(text_of())
    assert macro["name"] == "small_macro"
    assert macro["CLASS"] == ["BLOCK"]
    assert macro["ORIGIN"] == ["2.000", "2.500"]
    assert macro["SIZE"] == ["12.000", "BY", "10.500"]
    assert macro["FOREIGN"] == ["small_macro", "0", "0"]
    assert macro["SYMMETRY"] == ["X", "Y"]


def test_box_at_zero_has_origin_zero():
    layout, top = small.draw()
    top.transform(db.Trans(db.Vector(2000, 2500)))
    assert top.bbox() == db.Box(0, 0, 12000, 10500)
    macro = parse(text_of(layout, top))
    assert macro["ORIGIN"] == ["0.000", "0.000"]
    assert macro["SIZE"] == ["12.000", "BY", "10.500"]
    assert macro["pins"]["D0"]["shapes"]["Metal3"].bbox() == db.Box(4000, 0, 4300, 500)


def test_the_text_is_the_expected_one():
    expected = (CASES / "small_macro.lef").read_text()
    assert expected.startswith(small.HEADER)
    assert text_of() == expected[len(small.HEADER):]


def test_every_pin_is_on_its_own_label_and_metal():
    layout, top = small.draw()
    macro = parse(text_of(layout, top))
    assert list(macro["pins"]) == list(small.PORTS)
    roles = {name: (pin["DIRECTION"], pin["USE"]) for name, pin in macro["pins"].items()}
    assert roles == {"VDD": ("INOUT", "POWER"), "D0": ("INPUT", "SIGNAL"),
                     "OUT": ("OUTPUT", "ANALOG")}
    for name, pin in macro["pins"].items():
        for layer, region in pin["shapes"].items():
            number = dict(lef.ROUTING)[layer]
            # labelled pin shapes of the top cell
            shapes = db.Region(top.shapes(layout.find_layer(number, lef.PIN)))
            texts = [shape.text for shape in
                     top.shapes(layout.find_layer(number, lef.TEXT)).each(db.Shapes.STexts)]
            labelled = db.Region([polygon for polygon in shapes.each() if any(
                text.string == name and polygon.inside(text.position()) for text in texts)])
            assert not labelled.is_empty()
            assert (region ^ labelled).is_empty(), (name, layer)
            assert (region - metal(layout, top, layer)).is_empty()
    assert set(macro["pins"]["VDD"]["shapes"]) == {"Metal2", "Metal3"}


def test_obstructions_cover_all_metal_but_the_pins():
    layout, top = small.draw()
    macro = parse(text_of(layout, top))
    check_cover(layout, top, macro)
    assert set(macro["obs"]) == {"Metal1", "Metal2", "Metal3", "Metal4"}
    # leaf VSS pins go to the obstructions
    assert "VSS" not in macro["pins"]
    leaf = db.Region([db.Box(1000, 1000, 3000, 1500), db.Box(4000, 1000, 6000, 1500)])
    assert (leaf - macro["obs"]["Metal1"]).is_empty()


def test_a_pin_shape_under_an_obstruction_is_found():
    layout, top = small.draw()
    macro = parse(text_of(layout, top))
    macro["obs"]["Metal3"] += macro["pins"]["OUT"]["shapes"]["Metal3"]
    with pytest.raises(AssertionError, match="Metal3 PIN or OBS|pin shape is under"):
        check_cover(layout, top, macro)


def test_an_obstruction_off_the_metal_is_found():
    layout, top = small.draw()
    macro = parse(text_of(layout, top))
    macro["obs"]["Metal4"].insert(db.Box(7000, 7000, 8000, 8000))
    with pytest.raises(AssertionError, match="Metal4 PIN or OBS off the metal"):
        check_cover(layout, top, macro)


def test_bare_metal_is_found():
    layout, top = small.draw()
    macro = parse(text_of(layout, top))
    small.metal(layout, top, "Metal4", 7, 7, 8, 8)
    with pytest.raises(AssertionError, match="bare Metal4"):
        check_cover(layout, top, macro)


def test_a_garbled_lef_does_not_parse():
    text = text_of()
    with pytest.raises((AssertionError, IndexError, ValueError)):
        parse(text[:text.index("END D0")])
    with pytest.raises(AssertionError, match="POLYGON"):
        parse(text.replace("RECT 9.500 0.000", "POLYGON 9.500 0.000", 1))


def test_a_port_without_a_pin_stops_the_writer():
    with pytest.raises(lef.LefError, match="the port RTN has no pin shape"):
        text_of(ports=(*small.PORTS, "RTN"))


def test_a_subcell_pin_is_no_macro_pin():
    with pytest.raises(lef.LefError, match="the port VSS has no pin shape"):
        text_of(ports=(*small.PORTS, "VSS"))


def test_a_label_that_is_no_port_stops_the_writer():
    layout, top = small.draw()
    small.pin(layout, top, "Metal4", "FOO", 0, 5, 0.5, 5.5)
    with pytest.raises(lef.LefError, match="labelled FOO, which is no port"):
        text_of(layout, top)


def test_two_labels_in_one_pin_box_stop_the_writer():
    layout, top = small.draw()
    small.label(layout, top, "Metal3", "D0", 9.6, 0.1)
    with pytest.raises(lef.LefError, match="labels of two nets: D0, OUT"):
        text_of(layout, top)


def test_a_pin_box_without_a_label_stops_the_writer():
    layout, top = small.draw()
    small.box(layout, top, 50, lef.PIN, 5, 5, 6, 6)
    with pytest.raises(lef.LefError, match="Metal4.pin shape at .* has no label"):
        text_of(layout, top)


def test_a_pin_off_its_metal_stops_the_writer():
    layout, top = small.draw()
    small.box(layout, top, 10, lef.PIN, -1.5, 8, -1, 8.5)
    with pytest.raises(lef.LefError, match="of VDD is not on Metal2 metal"):
        text_of(layout, top)


def test_an_empty_port_list_stops_the_writer():
    with pytest.raises(lef.LefError, match="no ports are given"):
        text_of(ports=())


@pytest.mark.parametrize("dbu", [0.0005, 0.001 + 1e-9])
def test_a_database_unit_other_than_1_nm_stops_the_writer(dbu):
    layout, top = small.draw()
    layout.dbu = dbu
    with pytest.raises(lef.LefError, match="database unit"):
        text_of(layout, top)


def test_directions_and_uses():
    assert lef.role("D11") == ("INPUT", "SIGNAL")
    assert lef.role("RTN") == ("INOUT", "ANALOG")
    with pytest.raises(lef.LefError, match="no DIRECTION and USE"):
        lef.role("CLK")
    text = text_of(ports={"VDD": ("INOUT", "POWER"), "D0": ("INPUT", "CLOCK"),
                          "OUT": ("OUTPUT", "SIGNAL")})
    assert parse(text)["pins"]["D0"]["USE"] == "CLOCK"
    with pytest.raises(lef.LefError, match="twice"):
        text_of(ports=("VDD", "D0", "OUT", "D0"))


def test_numbers_are_written_from_database_units():
    assert [lef.number(value) for value in (0, 5, -5, 1500, -46570, 123456)] == [
        "0.000", "0.005", "-0.005", "1.500", "-46.570", "123.456"]


def test_the_gds_read_back_gives_the_same_text(tmp_path):
    layout, top = small.draw()
    path = tmp_path / "small.gds"
    layout.write(str(path))
    assert lef.main([str(path), "--ports", " ".join(small.PORTS),
                     "--out", str(tmp_path / "small.lef")]) == 0
    assert (tmp_path / "small.lef").read_text() == text_of()
    (tmp_path / "small.spice").write_text(".subckt small_macro VDD D0\n+ OUT\n.ends\n")
    assert lef.main([str(path), "--spice", str(tmp_path / "small.spice"),
                     "--out", str(tmp_path / "from_spice.lef")]) == 0
    assert (tmp_path / "from_spice.lef").read_text() == text_of()
    assert lef.main([str(path), "--ports", "VDD D0", "--out", str(tmp_path / "no.lef")]) == 1
    assert not (tmp_path / "no.lef").exists()


def test_a_missing_or_garbled_gds_stops_the_command(tmp_path):
    layout, _ = small.draw()
    good = tmp_path / "small.gds"
    layout.write(str(good))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no stream data\n" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:200])
    for gds in (tmp_path / "missing.gds", garbled, truncated):
        out = tmp_path / f"{gds.stem}.lef"
        assert lef.main([str(gds), "--ports", " ".join(small.PORTS), "--out", str(out)]) == 1
        assert not out.exists()


def test_the_cell_must_be_named_when_there_are_two_top_cells(tmp_path):
    layout, _ = small.draw()
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    ports = ["--ports", " ".join(small.PORTS)]
    assert lef.main([str(path), *ports, "--out", str(tmp_path / "a.lef")]) == 1
    assert lef.main([str(path), *ports, "--cell", "nocell", "--out", str(tmp_path / "b.lef")]) == 1
    assert lef.main([str(path), *ports, "--cell", small.NAME,
                     "--out", str(tmp_path / "c.lef")]) == 0
    assert (tmp_path / "c.lef").read_text() == text_of()


def test_a_netlist_without_the_subckt_stops_the_command(tmp_path):
    layout, _ = small.draw()
    path = tmp_path / "small.gds"
    layout.write(str(path))
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt other VDD D0 OUT\n.ends\n")
    assert lef.main([str(path), "--spice", str(spice), "--out", str(tmp_path / "no.lef")]) == 1
    with pytest.raises(lef.LefError, match="no .subckt small_macro"):
        lef.spice_ports(spice, small.NAME)


def test_layer_names_are_the_kits():
    for name, number in lef.ROUTING:
        for suffix, datatype in (("", lef.DRAWING), (".pin", lef.PIN), (".text", lef.TEXT)):
            if name + suffix in kit.LAYERS:
                assert kit.LAYERS[name + suffix] == (number, datatype)
    tech = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    text = tech.read_text()
    routing = re.findall(r"(?m)^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING\s*;", text)
    assert routing == [name for name, _ in lef.ROUTING]


# the built macro

def check_size(text):
    rectangles = text.count(" RECT ")
    assert rectangles < 5000 and len(text) < 300_000, (rectangles, len(text))


def test_the_size_limits_are_found():
    rect = "      RECT 0.000 0.000 1.000 1.000 ;\n"
    check_size(rect * 4999)
    with pytest.raises(AssertionError):
        check_size(rect * 5000)
    check_size("#" * 299_999)
    with pytest.raises(AssertionError):
        check_size("#" * 300_000)


@pytest.mark.built
def test_built_phase_weight_abstract():
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "phase_weight.gds"))
    top = layout.cell("phase_weight")
    built = (BUILD / "lef" / "phase_weight.lef").read_text()
    ports = ("VDD", "VSS", "IREF", "D5", "D4", "D3", "D2", "D1", "D0", "OUT", "RTN")
    assert lef.lef_text(layout, top, ports) == built
    macro = parse(built)
    box = top.bbox()
    assert macro["ORIGIN"] == [lef.number(-box.left), lef.number(-box.bottom)]
    assert macro["SIZE"] == [lef.number(box.width()), "BY", lef.number(box.height())]
    assert list(macro["pins"]) == list(ports)
    check_cover(layout, top, macro)
    check_size(built)
