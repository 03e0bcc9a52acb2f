import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dartile import __main__ as command, build, kit, netlist, sizing
from dartile.design import cell_name
from dartile.primitives.geometry import layer_boxes

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests" / "cases" / "tiler" / "sizing_phase_weight.json"
SPECS = ROOT / "tests" / "cases" / "spec"
SIZING_CASES = ROOT / "tests" / "cases" / "sizing"
SHAPE = ROOT / "tests" / "cases" / "tiler" / "s7b2u2ua.yaml"
SHAPE_SIZING = ROOT / "tests" / "cases" / "tiler" / "sizing_s7b2u2ua.json"
PREFIX = "phase_weight_"


def _build(*args):
    return subprocess.run([sys.executable, "-m", "dartile", "build", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def phase_weight(tmp_path_factory):
    """Phase-weight built once from the shared sizing: the folder and the run."""
    folder = tmp_path_factory.mktemp("phase_weight")
    return folder, _build(ROOT / "specs" / "phase_weight.yaml", "--out", folder,
                          "--sizing", SIZING)


def test_phase_weight_builds_from_a_given_sizing(phase_weight):
    tmp_path, result = phase_weight
    assert result.returncode == 0, result.stderr
    assert "invariants passed" in result.stdout
    for path in ("gds/phase_weight.gds", "spice/phase_weight.spice",
                 "gds/phase_weight_unit_source.gds", "spice/phase_weight_decoder.spice",
                 "bench/dc.sp", "bench/dc.inc", "bench/step_edges.inc"):
        assert (tmp_path / path).is_file(), path
    text = (tmp_path / "spice" / "phase_weight.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("XU")]
    assert len(units) == 64 and all(line.endswith(" phase_weight_unit_source") for line in units)


def test_phase_weight_prefixes_every_cell_below_the_top(phase_weight):
    tmp_path, result = phase_weight
    assert result.returncode == 0, result.stderr

    # layout, PCell variants included
    kit.load_pcells()
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "phase_weight.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["phase_weight"]
    below = [cell for cell in layout.each_cell() if cell.name != "phase_weight"]
    assert [cell.name for cell in below if not cell.name.startswith(PREFIX)] == []
    variants = {cell.name.split("$")[0] for cell in below if cell.is_pcell_variant()}
    kinds = ("pmosHV", "nmosHV", "rppd", "ntap1", "ptap1")
    assert {PREFIX + kind for kind in kinds} <= variants

    # netlist
    lines = (tmp_path / "spice" / "phase_weight.spice").read_text().splitlines()
    defined = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    assert [name for name in defined if not name.startswith(PREFIX)] == ["phase_weight"]
    top = lines.index(next(line for line in lines
                           if line.split()[:2] == [".subckt", "phase_weight"]))
    body = lines[top + 1:lines.index(".ends", top)]
    assert body and all(line.startswith("X") for line in body)
    used = {[word for word in line.split() if "=" not in word][-1] for line in body}
    assert [name for name in used if not name.startswith(PREFIX)] == []
    assert used <= set(defined)


@pytest.mark.parametrize("case, message", [
    ("resolution_high.yaml", "resolution: 10 is above the maximum of 9"),
    ("unary_msbs_weight_one.yaml", "unary_msbs"),
    ("garbled.yaml", "not valid YAML"),
])
def test_bad_spec_stops_the_build_naming_the_field(tmp_path, case, message):
    result = _build(SPECS / case, "--out", tmp_path, "--sizing", SIZING)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "gds").exists()


def test_missing_spec_file_fails(tmp_path):
    result = _build(tmp_path / "nothing.yaml", "--out", tmp_path, "--sizing", SIZING)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_sizing_of_another_segmentation_is_refused(tmp_path):
    result = _build(ROOT / "specs" / "gain_weight.yaml", "--out", tmp_path, "--sizing", SIZING)
    assert result.returncode == 1
    assert "dartile build: " in result.stderr and "another segmentation" in result.stderr


@pytest.mark.parametrize("content", [None, "{ not json"])
def test_missing_or_garbled_sizing_fails(tmp_path, content):
    sizing = tmp_path / "sizing.json"
    if content is not None:
        sizing.write_text(content)
    result = _build(ROOT / "specs" / "phase_weight.yaml", "--out", tmp_path, "--sizing", sizing)
    assert result.returncode == 1
    assert "cannot read the sizing" in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("drop", ["switch", "mirror"])
def test_sizing_without_a_section_fails(tmp_path, drop):
    data = json.loads(SIZING.read_text())
    del data[drop]
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(data))
    result = _build(ROOT / "specs" / "phase_weight.yaml", "--out", tmp_path, "--sizing",
                    sizing_path)
    assert result.returncode == 1
    assert f"has no {drop} section" in result.stderr and "Traceback" not in result.stderr


# shapes

@pytest.mark.parametrize("weight, width", [(32, "17.43u"), (16, "8.72u")])
def test_switch_pairs_of_heavy_segments_are_drawn_and_netlisted(tmp_path, weight, width):
    name = cell_name("s7b2u2ua", f"switch_pair_{weight}")
    assert build.build(SHAPE_SIZING, tmp_path, [f"switch_pair_{weight}"]) == [name]
    devices = netlist.devices((tmp_path / "spice" / f"{name}.spice").read_text())
    assert devices == [("sg13_hv_pmos", width, "0.4u", devices[0][3], "1")] * 2
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    assert layout.top_cell().name == name
    assert len(layer_boxes(layout, layout.top_cell(), "GatPoly")) >= 2


@pytest.mark.parametrize("name", ["switch_pair_64", "switch_pair_032", "switch_pair_"])
def test_switch_pair_outside_the_sizing_is_refused(tmp_path, name):
    with pytest.raises(KeyError, match=f"no such cell: {name}'"):
        build.build(SHAPE_SIZING, tmp_path, [name])


def test_shape_with_a_32_unit_segment_builds(tmp_path):
    result = _build(SHAPE, "--out", tmp_path, "--sizing", SHAPE_SIZING)
    assert result.returncode == 0, result.stderr
    assert "invariants passed" in result.stdout
    text = (tmp_path / "spice" / "s7b2u2ua.spice").read_text()
    for weight in (32, 16):
        assert f".subckt s7b2u2ua_switch_pair_{weight} " in text
    assert sum(line.endswith(" s7b2u2ua_switch_pair_32") for line in text.splitlines()) == 3


def test_spec_past_the_headroom_stops_before_any_sweep(tmp_path):
    result = _build(SIZING_CASES / "seven_bits_5ua.yaml", "--out", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("dartile build: load.resistance: 5 kOhm is above the "
                                    "maximum of 3.52 kOhm"), result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "sizing" / "runs").exists() and not (tmp_path / "gds").exists()


@pytest.mark.parametrize("field", ["unit_current", "load.resistance"])
def test_sizing_refusal_names_its_field(tmp_path, monkeypatch, capsys, field):
    def refuse(_spec, _out):
        raise sizing.SizingError("cannot be met", field=field)

    monkeypatch.setattr(sizing, "size", refuse)
    assert command.main(["build", str(ROOT / "specs" / "phase_weight.yaml"),
                         "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"dartile build: {field}: cannot be met\n"


@pytest.mark.slow
def test_headroom_after_the_sweeps_stops_the_build(tmp_path):
    # 6.3 kOhm passes the check before the sweeps, and the simulated switch,
    # cascode and source drops then close the budget past 3 V
    spec = tmp_path / "tight.yaml"
    spec.write_text((ROOT / "specs" / "phase_weight.yaml").read_text()
                    .replace("name: phase_weight", "name: tight")
                    .replace("resistance: 5 kOhm", "resistance: 6.3 kOhm"))
    result = _build(spec, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr.startswith("dartile build: load.resistance: headroom does not close "
                                    "at 3 V"), result.stderr
    assert "Traceback" not in result.stderr
