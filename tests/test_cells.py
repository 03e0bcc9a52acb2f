import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit, netlist
from dartile.design import cell_name
from dartile.primitives import unit_source
from dartile.primitives.unit_source import Device, UnitSizes

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "cells"
UNIT_CELLS = ("unit_source", "dummy")
MACRO = "phase_weight"
KIT_DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "rppd")
KIT_PCELLS = ("pmosHV", "nmosHV", "rppd", "ntap1", "ptap1")


def _read(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{cell_name(MACRO, name)}.gds"))
    return layout, layout.top_cell()


def _sizes():
    return UnitSizes.from_sizing(json.loads((BUILD / "sizing" / "sizing.json").read_text()))


# built views

@pytest.mark.built
def test_unit_and_dummy_share_the_outline():
    outlines = []
    for name in UNIT_CELLS:
        layout, cell = _read(name)
        assert cell.name == cell_name(MACRO, name)
        outlines.append(unit_source.outline(layout, cell))
    assert outlines[0] == outlines[1]


@pytest.mark.built
def test_netlists_carry_the_sized_devices():
    sizes = _sizes()
    expected = [("sg13_hv_pmos", f"{d.w:g}u", f"{d.l:g}u", str(d.ng), "1")
                for d in (sizes.source, sizes.cascode)]
    for name in UNIT_CELLS:
        text = (BUILD / "spice" / f"{cell_name(MACRO, name)}.spice").read_text()
        assert netlist.devices(text) == expected


@pytest.mark.built
def test_dummy_devices_have_every_terminal_on_vdd():
    text = (BUILD / "spice" / f"{cell_name(MACRO, 'dummy')}.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2
    for words in lines:
        assert words[1:5] == ["VDD"] * 4


@pytest.mark.built
def test_unit_pins_are_labelled_on_metal():
    layout, cell = _read("unit_source")
    labels = set()
    for name in ("Metal1.text", "Metal2.text"):
        index = layout.find_layer(*kit.LAYERS[name])
        for shape in cell.shapes(index).each():
            labels.add(shape.text.string)
    assert {"VDD", "VG", "VCAS", "D"} <= labels


def _models(text):
    """Model or subcircuit of every instance line."""
    return [[word for word in line.split() if "=" not in word][-1]
            for line in text.splitlines() if line.upper().startswith("X")]


@pytest.mark.built
@pytest.mark.parametrize("name", list(build.CELLS))
def test_every_cell_is_named_as_a_cell_of_the_macro(name):
    prefix = f"{MACRO}_"
    layout, top = _read(name)
    assert top.name == cell_name(MACRO, name)
    names = [cell.name for cell in layout.each_cell()]
    assert [found for found in names if not found.startswith(prefix)] == []
    variants = [found for found in names if found[len(prefix):].split("$")[0] in KIT_PCELLS]
    assert variants, names

    text = (BUILD / "spice" / f"{cell_name(MACRO, name)}.spice").read_text()
    subcircuits = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert cell_name(MACRO, name) in subcircuits
    assert [found for found in subcircuits if not found.startswith(prefix)] == []
    models = _models(text)
    assert set(models) & set(KIT_DEVICES)
    for model in models:
        if model not in KIT_DEVICES:
            assert model.startswith(prefix) and model[len(prefix):] not in KIT_DEVICES, model


# drawing inputs

def test_source_with_fingers_is_refused():
    sizing = json.loads((CASES / "sizing_two_source_fingers.json").read_text())
    with pytest.raises(ValueError, match="one finger"):
        UnitSizes.from_sizing(sizing)


def test_off_grid_width_is_refused():
    with pytest.raises(kit.KitError, match="grid"):
        kit.um(4.005)
    assert kit.um(4.01) == "4.01u"


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.build(tmp_path / "absent.json", tmp_path, UNIT_CELLS)


def test_garbled_sizing_fails(tmp_path):
    with pytest.raises(KeyError, match="cascode"):
        build.build(CASES / "sizing_no_cascode.json", tmp_path, UNIT_CELLS)


def test_unknown_pcell_fails():
    layout = db.Layout()
    with pytest.raises(kit.KitError, match="nokit_device"):
        kit.pcell(layout, "nokit_device")


def test_sizing_without_a_segments_name_fails(tmp_path):
    sizing = json.loads((CASES / "sizing_plan.json").read_text())
    del sizing["segments"]["name"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(KeyError, match=re.escape(f"{path}: no segments name")):
        build.build(path, tmp_path, UNIT_CELLS)
    assert not (tmp_path / "gds").exists()


def test_cells_draw_from_a_sizing_case(tmp_path):
    names = build.build(CASES / "sizing_plan.json", tmp_path, UNIT_CELLS)
    assert names == [cell_name(MACRO, name) for name in UNIT_CELLS]
    text = (tmp_path / "spice" / f"{cell_name(MACRO, 'unit_source')}.spice").read_text()
    assert netlist.devices(text) == [
        ("sg13_hv_pmos", "4u", "2u", "1", "1"),
        ("sg13_hv_pmos", "8u", "0.5u", "2", "1")]
    assert Device(8, 0.5, 2).finger == 4


def test_device_row_keeps_the_outline_of_a_taller_unit():
    sizes = UnitSizes.from_sizing(json.loads((CASES / "sizing_plan.json").read_text()))
    layout = build.new_layout()
    full = unit_source.draw_sizes(layout, sizes)
    short = UnitSizes(Device(2, sizes.source.l), Device(4, sizes.cascode.l, 2))
    assert unit_source.draw_sizes(layout, short, "short").bbox() != full.bbox()
    assert unit_source.draw_sizes(layout, short, "framed", top=4).bbox() == full.bbox()
    with pytest.raises(ValueError, match="lower than its 4"):
        unit_source.draw_sizes(layout, sizes, "low", top=3.99)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(KeyError, match="nokit_cell"):
        build.build(CASES / "sizing_plan.json", tmp_path, ["nokit_cell"])


def test_makefile_builds_every_registered_cell():
    listing = subprocess.run(["make", "-pn", "-C", str(ROOT), "venv"], capture_output=True,
                             text=True, check=True).stdout
    line = next(line for line in listing.splitlines() if line.startswith("CELLS :="))
    assert line.split(":=", 1)[1].split() == list(build.CELLS)


@pytest.mark.built
def test_built_views_are_up_to_date():
    # make check reaches the views three times; each later target must find them built
    assert subprocess.run(["make", "-q", "-C", str(ROOT), "cells"]).returncode == 0
