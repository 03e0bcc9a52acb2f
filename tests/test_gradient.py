import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dartile import benches, spec, tiler
from dartile.design import SPARE
from dartile.primitives import unit_source
from dartile.primitives.decoder import Segmentation
from dartile.study import gradient
from dartile.study.gradient import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gradient"
BUILD = ROOT / "build"
PHASE_WEIGHT = spec.load(ROOT / "specs" / "phase_weight.yaml")
WEIGHTS = tuple(PHASE_WEIGHT.segment_weights)
PITCH = (6.26, 8.46)
TINY_WEIGHTS = (2, 1)
SEGMENTATION = Segmentation(6, 3)
TINY = Segmentation(2, 0)


def row_major(placement):
    """PLACEMENT dealt again in core order, segment k filling row k."""
    placement = copy.deepcopy(placement)
    owners = [segment for segment, weight in enumerate(placement["weights"])
              for _ in range(weight)] + [SPARE]
    for unit in placement["units"]:
        unit["owner"] = owners[unit["row"] * placement["columns"] + unit["column"]]
    return placement


# gradient and placement

def test_threshold_shift_at_a_point():
    assert gradient.threshold_shift(4.0, 3.0) == pytest.approx(6.0e-3)
    assert gradient.threshold_shift(-4.0, 0.0) == pytest.approx(-3.0e-3)


def test_dealing_is_the_tilers():
    placement = gradient.deal(PHASE_WEIGHT, PITCH)
    assignment = tiler.deal(WEIGHTS, 8, 8)
    assert {(unit["row"], unit["column"]): unit["owner"]
            for unit in placement["units"]} == assignment
    corner = next(unit for unit in placement["units"] if (unit["row"], unit["column"]) == (0, 7))
    assert (corner["x_um"], corner["y_um"]) == pytest.approx((3.5 * 6.26, -3.5 * 8.46))


def test_common_centroid_cancels_the_gradient_in_every_pair():
    shifts = gradient.check_placement(gradient.deal(PHASE_WEIGHT, PITCH), WEIGHTS)
    for segment in range(len(WEIGHTS) - 1):
        assert sum(shifts[segment]) == pytest.approx(0, abs=1e-12)
    # bit 0 and the spare share the two centre cells
    assert shifts[len(WEIGHTS) - 1][0] == pytest.approx(-shifts[SPARE][0])
    assert shifts[SPARE][0] == pytest.approx(0.75e-3 * 3.13 + 1.0e-3 * 4.23)


def test_row_major_shifts_follow_the_rows():
    shifts = gradient.check_placement(row_major(gradient.deal(PHASE_WEIGHT, PITCH)), WEIGHTS)
    for segment in range(7):
        assert np.mean(shifts[segment]) == pytest.approx((segment - 3.5) * 8.46e-3)


def test_placement_in_either_order_gives_the_same_figures():
    placement = row_major(gradient.deal(PHASE_WEIGHT, PITCH))
    reversed_ = copy.deepcopy(placement)
    reversed_["units"].reverse()
    forward = gradient.check_placement(placement, WEIGHTS)
    backward = gradient.check_placement(reversed_, WEIGHTS)
    assert forward == backward
    assert gradient.model(forward, SEGMENTATION, 4.5) == gradient.model(backward, SEGMENTATION, 4.5)


def _garble(change):
    placement = gradient.deal(PHASE_WEIGHT, PITCH)
    change(placement)
    return placement


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("units"), "no units"),
    (lambda p: p.update(rows="8"), "a core of"),
    (lambda p: p.update(pitch_um=[6.26]), "not two numbers"),
    (lambda p: p.update(pitch_um=[6.26, "wide"]), "not a number"),
    (lambda p: p.update(pitch_um=[0.0, 8.46]), "a pitch of"),
    (lambda p: p.update(weights=[8] * 7 + [4, 1, 2]), "are not the macro's"),
    (lambda p: p.update(weights=64), "are not the macro's"),
    (lambda p: p.update(units={}), "units is not a list"),
    (lambda p: p["units"].__setitem__(0, [0, 0]), "lacks row, column, owner"),
    (lambda p: p["units"].pop(), "63 core cells of 64"),
    (lambda p: p["units"].append(dict(p["units"][0])), "placed twice"),
    (lambda p: p["units"][0].update(row=8), "outside 8 x 8"),
    (lambda p: p["units"][0].pop("owner"), "lacks row, column, owner"),
    (lambda p: p["units"][0].update(owner="seg0"), "has the owner 'seg0'"),
    (lambda p: p["units"][0].update(x_um=float("nan")), "not a number"),
    (lambda p: p["units"][0].update(y_um=p["units"][0]["y_um"] + 0.01), "the pitch puts it"),
    (lambda p: next(unit for unit in p["units"] if unit["owner"] == 1).update(owner=0),
     "owner 0 has 9 cells, owner 1 has 7 cells"),
])
def test_garbled_placement_fails(change, message):
    with pytest.raises(StudyError, match=message):
        gradient.check_placement(_garble(change), WEIGHTS)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read the placement"):
        gradient.read_placement(tmp_path / "placement.json", WEIGHTS)


def test_placement_that_is_not_json_fails(tmp_path):
    path = tmp_path / "placement.json"
    path.write_text('{"rows": 8, "columns": ')
    with pytest.raises(StudyError, match="not JSON"):
        gradient.read_placement(path, WEIGHTS)


# analytic model

def test_model_of_a_hand_made_transfer():
    # I(1) = 1 - g s3, I(2) = 2 - g (s1 + s2), I(3) = I(1) + I(2)
    shifts = {0: [0.01, 0.02], 1: [-0.01], SPARE: [0.0]}
    gm_id = 5.0
    currents = np.array([0.0, 1.05, 1.85, 2.90])
    lsb = currents[-1] / 3
    inl = np.abs(currents / lsb - np.arange(4)).max()
    dnl = np.abs(np.diff(currents) / lsb - 1).max()
    assert gradient.model(shifts, TINY, gm_id) == pytest.approx((inl, dnl))
    assert inl == pytest.approx(0.0862, abs=1e-4)


def test_model_worst_value_in_both_senses():
    shifts = gradient.check_placement(row_major(gradient.deal(PHASE_WEIGHT, PITCH)), WEIGHTS)
    negated = {owner: [-shift for shift in values] for owner, values in shifts.items()}
    up = gradient.model(shifts, SEGMENTATION, 4.5)
    down = gradient.model(negated, SEGMENTATION, 4.5)
    # the worst INL is positive in one and negative in the other
    assert up[0] > 1.0 and down[0] > 1.0
    assert up[0] == pytest.approx(down[0], rel=0.05)


def test_model_of_row_major_by_hand():
    # unary segment k carries 8 (1 - a (k - 3.5)), a = gm/ID gy p, and the
    # midscale INL is close to 64 a less the endpoint share
    gm_id = 4.5
    shifts = gradient.check_placement(row_major(gradient.deal(PHASE_WEIGHT, PITCH)), WEIGHTS)
    a = gm_id * gradient.GRADIENT_Y * PITCH[1]
    inl, _ = gradient.model(shifts, SEGMENTATION, gm_id)
    assert inl == pytest.approx(64 * a, rel=0.08)
    assert gradient.row_major_prediction(8, 8, PITCH[1], gm_id) == pytest.approx(64 * a)


def test_prediction_of_the_plan():
    assert gradient.row_major_prediction(8, 8, 5.0, 4.6) == pytest.approx(1.472)


@pytest.mark.parametrize("prediction", [1.0, 1.001, 2.4])
def test_prediction_at_or_above_the_floor_passes(prediction):
    gradient.check_floor(prediction)


@pytest.mark.parametrize("prediction", [0.999, 0.0, float("nan")])
def test_prediction_below_the_floor_fails(prediction):
    with pytest.raises(StudyError, match="below the 1.0 LSB"):
        gradient.check_floor(prediction)


# study netlist

def _tiny_shifts():
    return {0: [1e-3, -2e-3], 1: [3e-3], SPARE: [-4e-3]}


def test_source_devices_of_an_extracted_macro():
    lines = gradient._logical_lines((CASES / "extracted.spice").read_text())
    owners, end = gradient.source_devices(lines, "tiny", TINY_WEIGHTS)
    names = {owner: [lines[index].split()[0] for index in indices]
             for owner, indices in owners.items()}
    assert names == {0: ["X1", "X3"], 1: ["X5"], SPARE: ["X7"]}
    assert lines[end] == ".ends"


def test_every_unit_gate_moves_by_its_shift():
    text = gradient.study_netlist((CASES / "extracted.spice").read_text(), "tiny",
                                  TINY_WEIGHTS, _tiny_shifts())
    lines = text.splitlines()
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    assert [gates[name] for name in ("X1", "X3", "X5", "X7")] == \
        ["gradient0", "gradient1", "gradient2", "gradient3"]
    assert gates["X9"] == "vg" and gates["X11"] == "vg"
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("v")}
    assert [float(sources[f"vgradient{n}"][4]) for n in range(4)] == [1e-3, -2e-3, 3e-3, -4e-3]
    # positive node first: the gate sits above VG by the shift
    assert sources["vgradient0"][1:3] == ["gradient0", "common"]
    assert sources["vcommon"][1:3] == ["common", "vg"]
    assert "{4*hold}" in " ".join(sources["vcommon"])
    assert lines.index(".ends") > lines.index(" ".join(sources["vcommon"]))


def _case(edit):
    return edit((CASES / "extracted.spice").read_text())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt tiny", ".subckt other"), "no .subckt tiny"),
    (lambda text: text.replace(".ends", ""), "has no .ends"),
    (lambda text: text.replace("X6 seg1", "X6 seg0"), "owner 0 has 3 source devices, owner 1 has 0"),
    (lambda text: text.replace("X4 net_2_0 IREF seg0", "X4 net_1_0 IREF seg0"),
     "joins 1 source and 2 cascode"),
])
def test_garbled_netlist_fails(edit, message):
    with pytest.raises(StudyError, match=message):
        gradient.study_netlist(_case(edit), "tiny", TINY_WEIGHTS, _tiny_shifts())


# reading the run

HOLD = 1e-6
EDGE = 2e-9


def write_run(path, currents, shifted, drop_edge_point=False):
    """A study run as the dc deck writes it: codes 0 to 63, then 63 again
    under the common shift."""
    codes = list(range(64)) + [63]
    rows = []
    for index, code in enumerate(codes):
        start = index * HOLD
        times = [start + EDGE, start + HOLD / 2, start + HOLD - 5e-9, start + HOLD]
        if drop_edge_point and index == 63:
            times = times[:2]
        current = shifted if index == 64 else currents[code]
        bits = [3.3 * (code >> bit & 1) for bit in reversed(range(6))]
        for time in times:
            rows.append([time, 3.3, 1.7, current * 5e3, current, -(current + 20e-6), *bits,
                         5e-6, 3])
    header = ["time", *gradient.measure.OP_COLUMNS,
              *[f"v(d{bit})" for bit in reversed(range(6))], "unit_current", "unary_msbs"]
    path.write_text(" ".join(header) + "\n"
                    + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def test_gm_id_from_the_shift_by_hand(tmp_path):
    currents = 5e-6 * np.arange(64)
    full = currents[-1]
    shifted = full * (1 - 4.5 * gradient.SHIFT)
    read, gm_id, macro = gradient.read_run(write_run(tmp_path / "dc_tran.txt", currents,
                                                     shifted))
    assert gm_id == pytest.approx(4.5, rel=1e-6)
    assert read == pytest.approx(currents)
    assert read[-1] == pytest.approx(full)
    assert macro.resolution == 6


def test_run_without_a_point_at_the_shift_edge_fails(tmp_path):
    currents = 5e-6 * np.arange(64)
    path = write_run(tmp_path / "dc_tran.txt", currents, currents[-1] * 0.99,
                     drop_edge_point=True)
    with pytest.raises(StudyError, match="no point at the shift edge"):
        gradient.read_run(path)


def test_run_in_which_the_shift_raises_full_scale_fails(tmp_path):
    currents = 5e-6 * np.arange(64)
    path = write_run(tmp_path / "dc_tran.txt", currents, currents[-1] * 1.01)
    with pytest.raises(StudyError, match="does not fall"):
        gradient.read_run(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(gradient.measure.MeasureError, match="cannot read"):
        gradient.read_run(tmp_path / "dc_tran.txt")


def test_include_holds_full_scale_twice():
    text = "\n".join(benches.gradient_include(PHASE_WEIGHT))
    assert ".csparam dc_stop={65 * hold}" in text
    assert "{63*hold} 0 {63*hold + edge} {vdd}" in text
    assert "{64*hold}" not in text


# command line

def test_command_without_a_run_folder_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert gradient.main(["specs/phase_weight.yaml"]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_command_with_a_garbled_placement_fails(tmp_path, capsys):
    placement = tmp_path / "placement.json"
    placement.write_text("[]")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    code = gradient.main([str(ROOT / "specs" / "phase_weight.yaml"), "--placement",
                          str(placement), "--netlist", str(CASES / "extracted.spice"),
                          "--header", str(header), "--dir", str(tmp_path / "run")])
    assert code == 1
    assert "placement: not a mapping" in capsys.readouterr().err


# built views

@pytest.mark.built
def test_placement_equals_the_built_macro():
    sizing = json.loads((BUILD / "sizing" / "sizing.json").read_text())
    design, layout, _ = tiler.build(PHASE_WEIGHT, sizing)
    assert tiler.unit_pitch(sizing) == design.pitch
    cell = layout.cell(design.cell_name("unit_source"))
    outline = unit_source.outline(layout, cell).center()
    centre = design.core_centre()
    for unit in gradient.deal(PHASE_WEIGHT, design.pitch)["units"]:
        placed = design.instance(f"U{unit['row']}_{unit['column']}")
        assert (placed.x + outline.x - centre[0], placed.y + outline.y - centre[1]) == \
            pytest.approx((unit["x_um"], unit["y_um"]), abs=1e-6)
        expected = "VSS" if unit["owner"] == SPARE else f"seg{unit['owner']}"
        assert placed.net_map["D"] == expected


# make gradient's run

def _study_folder():
    found = sorted(BUILD.glob("gradient/spec/gradient/*/study"))
    assert len(found) == 1, "make gradient has not run"
    return found[0]


@pytest.fixture(scope="module")
def common_centroid():
    folder = _study_folder()
    result = json.loads((folder / gradient.RESULT).read_text())
    placement, shifts = gradient.read_placement(folder.parent / "placement.json", WEIGHTS)
    return folder, result["figures"], placement, shifts


@pytest.mark.gradient
def test_common_centroid_meets_the_model(common_centroid):
    _, figures, _, _ = common_centroid
    assert abs(figures["gradient_inl_lsb"] - figures["model_inl_lsb"]) <= 0.05
    assert abs(figures["gradient_dnl_lsb"] - figures["model_dnl_lsb"]) <= 0.05
    assert figures["gradient_inl_lsb"] <= 0.5 and figures["gradient_dnl_lsb"] <= 0.3


@pytest.mark.gradient
def test_gm_id_equals_the_sizing_table(common_centroid):
    _, figures, _, _ = common_centroid
    sizing = json.loads((BUILD / "sizing" / "sizing.json").read_text())
    table = sizing["gm_id_per_v"]["source"]["tt"]
    assert figures["gm_id_per_v"] == pytest.approx(table, rel=0.10)


@pytest.mark.gradient
def test_row_major_meets_the_model_and_fails_the_row(common_centroid, tmp_path):
    folder, figures, placement, _ = common_centroid
    path = tmp_path / "row_major.json"
    path.write_text(json.dumps(row_major(placement)))
    found = gradient.run(PHASE_WEIGHT, path, folder.parent / "cells.spice",
                         folder.parent / "header.spice", tmp_path / "study")
    assert found["gradient_inl_lsb"] == pytest.approx(found["model_inl_lsb"], rel=0.10)
    assert found["gradient_dnl_lsb"] == pytest.approx(found["model_dnl_lsb"], rel=0.10)
    assert found["gradient_inl_lsb"] > 0.5
    assert found["gradient_inl_lsb"] == pytest.approx(found["row_major_inl_lsb"], rel=0.10)
    assert found["gm_id_per_v"] == pytest.approx(figures["gm_id_per_v"], rel=0.01)
    assert math.isfinite(found["gradient_ifs_ua"])


def test_run_of_another_macro_fails(tmp_path, monkeypatch):
    placement = tmp_path / "placement.json"
    placement.write_text(json.dumps(gradient.deal(PHASE_WEIGHT, PITCH)))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = (CASES / "extracted.spice").read_text().replace("tiny", "phase_weight")
    monkeypatch.setattr(gradient, "study_netlist", lambda *args: netlist)
    monkeypatch.setattr(gradient.kit, "run_ngspice", lambda *args, **kwargs: "")
    monkeypatch.setattr(gradient, "read_run", lambda path: (
        np.arange(4.0), 4.5, gradient.measure.Macro(2, 0, 5e-6)))
    with pytest.raises(StudyError, match=r"the run's macro has the segments \(2, 1\)"):
        gradient.run(PHASE_WEIGHT, placement, CASES / "extracted.spice", header,
                     tmp_path / "study")
