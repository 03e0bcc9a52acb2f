"""Phase-weight and gain-weight in one layout and one netlist, as a chip
that holds both macros reads them."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from dartile import build, kit, netlist, spec as spec_module
from dartile.primitives.geometry import prefix_cells

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
MACROS = {"phase_weight": BUILD, "gain_weight": BUILD / "gain_weight"}
VDD = 3.3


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
def test_no_cell_name_is_shared_with_other_contents(alone):
    found = clashes(alone["phase_weight"], alone["gain_weight"])
    assert not found, f"{len(found)} cell names with other contents in each macro: {found}"


@pytest.mark.built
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
    log = kit.run_ngspice(deck(instances, includes), folder, stepping=True)
    assert "redefinition" not in log.lower(), log[-2000:]
    found = levels(log)
    assert set(found) == {f"out_{name}" for name in instances}, log[-2000:]
    return found


def test_levels_reads_every_probe_and_fails_on_none():
    log = "v(out_phase_weight) = 1.574e+00\nv(out_gain_weight) = 8.1e-01\n"
    assert levels(log) == {"out_phase_weight": 1.574, "out_gain_weight": 0.81}
    assert levels("no such line") == {}


@pytest.mark.built
def test_one_netlist_holds_both_macros(tmp_path):
    """Both macro netlists in one deck, one instance of each, operating point at
    tt and 3.3 V: no redefinition, and each macro's output level at full code
    as in a deck of its own."""
    both = run(list(MACROS), [spice(name) for name in MACROS], tmp_path / "both")
    for name in MACROS:
        own = run([name], [spice(name)], tmp_path / name)
        assert both[f"out_{name}"] == pytest.approx(own[f"out_{name}"], rel=1e-6), name
        # hand value: every unit on into the load
        spec = spec_module.load(ROOT / "specs" / f"{name}.yaml")
        full = (2 ** spec.resolution - 1) * spec.unit_current * spec.load_resistance
        assert both[f"out_{name}"] == pytest.approx(full, rel=0.02), name


def test_prefixed_names_defined_and_instantiated_subcircuits_but_kit_devices():
    text = "\n".join([".subckt unit_source VDD VG VCAS D",
                      "XMS mid VG VDD VDD sg13_hv_pmos w=3.76u l=2u ng=1 m=1",
                      "XR1 a b VSS rppd w=1u l=9.4u b=0 m=1",
                      ".ends",
                      ".subckt cascode_mirror VDD VSS VG VCAS",
                      "Xref1 VDD VG VCAS VG unit_source",
                      "Xcap VDD VG VDD VDD sg13_hv_nmos w=1u l=1u ng=1 m=2",
                      ".ends", ""])
    lines = netlist.prefixed(text, "gain_weight").split("\n")
    assert lines[0] == ".subckt gain_weight_unit_source VDD VG VCAS D"
    assert lines[1] == "XMS mid VG VDD VDD sg13_hv_pmos w=3.76u l=2u ng=1 m=1"
    assert lines[2] == "XR1 a b VSS rppd w=1u l=9.4u b=0 m=1"
    assert lines[4] == ".subckt gain_weight_cascode_mirror VDD VSS VG VCAS"
    assert lines[5] == "Xref1 VDD VG VCAS VG gain_weight_unit_source"
    assert lines[6].endswith("sg13_hv_nmos w=1u l=1u ng=1 m=2")
    assert lines[7] == ".ends" and lines[8] == ""


def test_prefix_cells_renames_pcell_variants_and_keeps_the_top():
    layout = build.new_layout()
    top = layout.create_cell("phase_weight")
    unit = layout.create_cell("unit_source")
    device = kit.pcell(layout, "pmosHV", w="1u", l="0.5u", ng=1)
    unit.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    prefix_cells(layout, "phase_weight", keep=("phase_weight",))
    names = sorted(cell.name for cell in layout.each_cell())
    assert names == ["phase_weight", f"phase_weight_{device.basic_name()}",
                     "phase_weight_unit_source"]
    assert device.is_pcell_variant()
    assert device.pcell_parameters_by_name()["w"] == "1u"


def test_a_missing_gds_stops_the_reading(tmp_path):
    with pytest.raises(RuntimeError):
        read(tmp_path / "absent.gds")


def test_prefix_cells_never_gives_two_cells_one_name():
    layout = build.new_layout()
    layout.create_cell("phase_weight_pmosHV")
    layout.create_cell("pmosHV")
    prefix_cells(layout, "phase_weight", keep=("phase_weight_pmosHV",))
    names = [cell.name for cell in layout.each_cell()]
    assert len(set(names)) == 2 and "phase_weight_pmosHV" in names


def test_model_index_finds_the_last_word_before_the_parameters():
    assert netlist.model_index("XU0_0 VDD VG IREF seg3 phase_weight_unit_source".split()) == 5
    assert netlist.model_index("XR1 a b VSS rppd w=1u l=9.4u b=0 m=1".split()) == 4
    assert netlist.model_index(".subckt unit_source VDD".split()) is None
    assert netlist.model_index([]) is None
