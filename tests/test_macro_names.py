"""Phase-weight and gain-weight in one layout and one netlist, as a chip
that holds both macros reads them."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import kit, spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
MACROS = {"phase_weight": BUILD, "gain_weight": BUILD / "gain_weight"}
VDD = 3.3

# listed miss dartile:miss:macro_cell_names until the cells carry the macro's name
SHARED_NAMES = pytest.mark.xfail(strict=True, reason="both macros name their primitive "
                                  "cells by function alone")


def signature(layout, cell):
    """The cell's own shapes by layer and its instances by child name."""
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = sorted(str(shape) for shape in cell.shapes(index).each())
        if found:
            shapes[(info.layer, info.datatype)] = found
    children = sorted(f"{layout.cell(instance.cell_index).name} {instance.cplx_trans} "
                      f"{instance.a} {instance.b} {instance.na} {instance.nb}"
                      for instance in cell.each_inst())
    return shapes, children


def cells(layout, top):
    """Name -> signature of TOP and every cell below it."""
    return {layout.cell(index).name: signature(layout, layout.cell(index))
            for index in [top.cell_index(), *top.called_cells()]}


def clashes(first, second):
    """Names held by both mappings of cells with different contents."""
    return sorted(name for name in set(first) & set(second) if first[name] != second[name])


def read(*paths):
    layout = db.Layout()
    for path in paths:
        layout.read(str(path))
    return layout


def gds(name):
    return MACROS[name] / "gds" / f"{name}.gds"


def spice(name):
    return MACROS[name] / "spice" / f"{name}.spice"


@pytest.fixture(scope="module")
def alone():
    found = {}
    for name in MACROS:
        layout = read(gds(name))
        found[name] = cells(layout, layout.cell(name))
    return found


def test_clashes_finds_a_shared_name_with_other_contents():
    first = {"a": ({}, ["x r0 0,0"]), "decoder": ({(8, 0): ["box (0,0;1,1)"]}, [])}
    second = {"b": ({}, []), "decoder": ({(8, 0): ["box (0,0;2,1)"]}, [])}
    assert clashes(first, second) == ["decoder"]
    assert clashes(second, first) == ["decoder"]
    assert clashes(first, {"decoder": first["decoder"]}) == []


@pytest.mark.built
@SHARED_NAMES
def test_no_cell_name_is_shared_with_other_contents(alone):
    found = clashes(alone["phase_weight"], alone["gain_weight"])
    assert not found, f"{len(found)} cell names with other contents in each macro: {found}"


@pytest.mark.built
@SHARED_NAMES
def test_one_layout_keeps_each_macro_whole(alone):
    """Both GDS files read into one layout, as a chip assembly does; each cell
    below each top keeps the contents that it has in its own file."""
    merged = read(*(gds(name) for name in MACROS))
    for name in MACROS:
        top = merged.cell(name)
        assert top is not None, f"no top cell {name} after reading both files"
        changed = clashes(alone[name], cells(merged, top))
        assert not changed, f"{name}: cells changed by reading the other macro: {changed}"
        assert set(cells(merged, top)) == set(alone[name])


def deck(instances, includes):
    lines = ["* macros in one deck",
             f".lib {kit.model_dir()}/cornerMOShv.lib mos_tt",
             f".lib {kit.model_dir()}/cornerRES.lib res_typ",
             *(f".include {path}" for path in includes),
             f"vdd vdd 0 {VDD}", "vss vss 0 0"]
    probes = []
    for name in instances:
        spec = spec_module.load(ROOT / "specs" / f"{name}.yaml")
        bits = " ".join("vdd" for _ in range(spec.resolution))
        lines += [f"x{name} vdd vss iref_{name} {bits} out_{name} vss {name}",
                  f"i{name} iref_{name} vss {spec.reference_current:g}"]
        probes.append(f"out_{name}")
    lines += [".control", "op", *(f"print v({probe})" for probe in probes), ".endc", ".end", ""]
    return "\n".join(lines)


def levels(log):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^v\((\w+)\)\s*=\s*(\S+)", log, re.M)}


def run(instances, includes, folder):
    log = kit.run_ngspice(deck(instances, includes), folder)
    assert "redefinition" not in log.lower(), log[-2000:]
    found = levels(log)
    assert set(found) == {f"out_{name}" for name in instances}, log[-2000:]
    return found


def test_levels_reads_every_probe_and_fails_on_none():
    log = "v(out_phase_weight) = 1.574e+00\nv(out_gain_weight) = 8.1e-01\n"
    assert levels(log) == {"out_phase_weight": 1.574, "out_gain_weight": 0.81}
    assert levels("no such line") == {}


@pytest.mark.built
@SHARED_NAMES
def test_one_netlist_holds_both_macros(tmp_path):
    """Both macro netlists in one deck, one instance of each, operating point at
    tt and 3.3 V: no redefinition, and each macro's output level at full code
    as in a deck of its own."""
    both = run(list(MACROS), [spice(name) for name in MACROS], tmp_path / "both")
    for name in MACROS:
        own = run([name], [spice(name)], tmp_path / name)
        assert both[f"out_{name}"] == pytest.approx(own[f"out_{name}"], rel=1e-6), name
