import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dartile import kit, netlist, spec, tiler
from dartile.design import cell_name
from dartile.primitives.geometry import layer_boxes

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "faults"
SCRIPT = ROOT / "tests" / "faults" / "half_width_unit.py"
VIEWS = ("gds/phase_weight.gds", "spice/phase_weight.spice", "sizing/sizing.json")
UNIT = cell_name("phase_weight", "unit_source")
HALF = cell_name("phase_weight", "unit_source_half")


def _load_script():
    loader = importlib.util.spec_from_file_location("half_width_unit", SCRIPT)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


fault = _load_script()


def _run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True,
                          text=True)


def _lines(name):
    return (CASES / name).read_text().splitlines()


# script inputs

def test_script_says_it_is_a_deliberate_bug():
    assert SCRIPT.read_text().splitlines()[0].startswith("# Deliberate test bug:")


@pytest.mark.parametrize("width, half", [(3.76, 1.88), (3.77, 1.88), (3.78, 1.89),
                                         (0.02, 0.01)])
def test_half_width_is_on_the_grid(width, half):
    assert fault.half_width(width) == half


def test_width_without_a_half_on_the_grid_fails():
    with pytest.raises(fault.FaultError, match="no half"):
        fault.half_width(0.01)


def test_first_unit_of_the_segment_in_netlist_order():
    lines = _lines("units.spice")
    assert fault.first_unit(lines, 3)[1:] == ("XU5_1", 5, 1)
    top = next(index for index, line in enumerate(lines)
               if line.split()[:2] == [".subckt", "phase_weight"])
    body = lines[top + 1:-1]
    reordered = lines[:top + 1] + body[::-1] + lines[-1:]
    assert fault.first_unit(reordered, 3)[1:] == ("XU0_5", 0, 5)


def test_netlist_without_a_unit_of_the_segment_fails():
    with pytest.raises(fault.FaultError, match=f"no {UNIT} instance on seg4"):
        fault.first_unit(_lines("units.spice"), 4)


@pytest.mark.parametrize("case, message", [
    ("no_top.spice", r"no \.subckt phase_weight$"),
    ("short_unit_line.spice", "3 nodes for 4 ports"),
    ("unnamed_unit.spice", "not named XU<row>_<column>"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(fault.FaultError, match=message):
        fault.first_unit(_lines(case), 3)


def test_empty_folder_fails(tmp_path):
    result = _run(tmp_path)
    assert result.returncode != 0
    assert "phase_weight.gds is missing" in result.stderr


# built views

def _copy_views(folder):
    for view in VIEWS:
        source = BUILD / view
        assert source.is_file(), f"{source} is not built"
        (folder / "build" / view).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, folder / "build" / view)


def _sizing():
    return json.loads((BUILD / "sizing" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("half_width_unit")
    _copy_views(folder)
    result = _run(folder)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout


@pytest.mark.built
def test_first_unit_of_segment_3_is_planted_in_the_schematic(planted):
    folder, output = planted
    clean = (BUILD / "spice" / "phase_weight.spice").read_text().splitlines()
    first = next(line.split() for line in clean
                 if line.startswith("XU") and line.split()[-2:] == ["seg3", UNIT])
    assert f"{first[0]} (core row" in output

    text = (folder / "build" / "spice" / "phase_weight.spice").read_text()
    changed = [line.split() for line in text.splitlines()
               if line.split()[-1:] == [HALF]]
    assert changed == [first[:-1] + [HALF]]
    assert sum(line.startswith("XU") and line.split()[-1] == UNIT
               for line in text.splitlines()) == 63

    sizing = _sizing()
    width = sizing["source"]["w_um"]
    start = text.index(f".subckt {HALF} ")
    devices = netlist.devices(text[start:text.index(".ends", start)])
    half = float(devices[0][1].rstrip("u"))
    assert abs(half - width / 2) <= 0.005 and round(half * 100) == half * 100
    assert devices == [
        ("sg13_hv_pmos", f"{half:g}u", f"{sizing['source']['l_um']:g}u", "1", "1"),
        ("sg13_hv_pmos", f"{sizing['cascode']['w_um']:g}u", f"{sizing['cascode']['l_um']:g}u",
         str(sizing["cascode"]["ng"]), "1")]


def _gate_heights(layout, cell):
    """W of every drawn gate of CELL, from GatPoly over Activ, in um."""
    regions = {}
    for name in ("GatPoly", "Activ"):
        index = layout.find_layer(*kit.LAYERS[name])
        regions[name] = db.Region(cell.begin_shapes_rec(index))
    gates = regions["GatPoly"] & regions["Activ"]
    return sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in gates.each())


@pytest.mark.built
def test_the_same_unit_is_planted_in_the_layout(planted):
    folder, output = planted
    name = output.split(": ", 1)[1].split()[0]
    kit.load_pcells()
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "phase_weight.gds"))
    top = layout.cell("phase_weight")
    half = layout.cell(HALF)
    unit = layout.cell(UNIT)
    assert half.bbox() == unit.bbox()

    # placement from the tiler, not from the script's grid arithmetic
    design, _, _ = tiler.build(spec.load(ROOT / "specs" / "phase_weight.yaml"), _sizing())
    placed = design.instance(name[1:])
    assert placed.net_map["D"] == "seg3"
    pointing = [instance for instance in top.each_inst()
                if instance.cell_index == half.cell_index()]
    assert len(pointing) == 1
    assert pointing[0].dcplx_trans == db.DCplxTrans(1, 0, False, placed.x, placed.y)
    units = [instance for instance in top.each_inst()
             if instance.cell_index == unit.cell_index()]
    assert len(units) == 63

    sizing = _sizing()
    widths = {}
    for index in half.each_child_cell():
        child = layout.cell(index)
        parameters = child.pcell_parameters_by_name()
        widths[parameters["l"]] = parameters["w"]
    source_l = f"{sizing['source']['l_um']:g}u"
    half_width = float(widths[source_l].rstrip("u"))
    assert abs(half_width - sizing["source"]["w_um"] / 2) <= 0.005
    assert widths[f"{sizing['cascode']['l_um']:g}u"] == f"{sizing['cascode']['w_um']:g}u"
    assert _gate_heights(layout, half) == sorted([half_width, sizing["cascode"]["w_um"]])
    assert _gate_heights(layout, unit) == sorted([sizing["source"]["w_um"],
                                                  sizing["cascode"]["w_um"]])
    assert layer_boxes(layout, half, "NWell") == layer_boxes(layout, unit, "NWell")


@pytest.mark.built
def test_second_run_fails(planted):
    folder, _ = planted
    result = _run(folder)
    assert result.returncode != 0
    assert f"already holds {HALF}" in result.stderr


@pytest.mark.built
def test_netlist_without_a_segment_3_unit_fails(tmp_path):
    _copy_views(tmp_path)
    path = tmp_path / "build" / "spice" / "phase_weight.spice"
    path.write_text(path.read_text().replace(f" seg3 {UNIT}", f" seg2 {UNIT}"))
    result = _run(tmp_path)
    assert result.returncode != 0
    assert f"no {UNIT} instance on seg3" in result.stderr


@pytest.mark.built
def test_layout_without_the_unit_fails(tmp_path):
    _copy_views(tmp_path)
    path = tmp_path / "build" / "gds" / "phase_weight.gds"
    clean = (BUILD / "spice" / "phase_weight.spice").read_text()
    name = next(line.split()[0] for line in clean.splitlines()
                if line.startswith("XU") and line.split()[-2:] == ["seg3", UNIT])
    design, _, _ = tiler.build(spec.load(ROOT / "specs" / "phase_weight.yaml"), _sizing())
    placed = design.instance(name[1:])
    kit.load_pcells()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("phase_weight")
    target = db.DCplxTrans(1, 0, False, placed.x, placed.y)
    doomed = [instance for instance in top.each_inst() if instance.dcplx_trans == target]
    assert len(doomed) == 1
    doomed[0].delete()
    layout.write(str(path))
    result = _run(tmp_path)
    assert result.returncode != 0
    assert f"no single {UNIT} instance of phase_weight at core position" in result.stderr


def test_garbled_sizing_fails(tmp_path):
    (tmp_path / "build" / "sizing").mkdir(parents=True)
    shutil.copy(CASES / "sizing_no_cascode.json", tmp_path / "build" / "sizing" / "sizing.json")
    for view in VIEWS[:2]:
        (tmp_path / "build" / view).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / view).write_text("")
    result = _run(tmp_path)
    assert result.returncode != 0
    assert "cannot read the unit sizes" in result.stderr
