import subprocess
from pathlib import Path

import pytest

from dartile import shapes, spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "tests" / "cases" / "shapes"


def test_grid_holds_every_resolution_and_unary_count_at_each_unit_and_load():
    points = shapes.grid()
    assert len(points) == len({point["name"] for point in points})
    for unit in shapes.UNIT_CURRENTS:
        for load in shapes.LOADS:
            found = {(point["resolution"], point["unary_msbs"]) for point in points
                     if point["unit_current"] == f"{unit} uA"
                     and point["load"]["resistance"] == load[1]}
            assert found == {(resolution, unary) for resolution in range(2, 10)
                             for unary in range(0, min(3, resolution) + 1)}


@pytest.mark.parametrize("message, refused", [
    ("load.resistance: OUT reaches 3.67 V at res_wcs and 3.0 V, above 2.93 V", True),
    ("unit_current: no source size meets the yield", True),
    ("resolution: 10 is above the maximum of 9", True),
    ("the mirror's supply spine reaches no row of the array", False),
    ("segments.resolution: 9 is above", False),
    ("Traceback (most recent call last):", False),
    ("", False)])
def test_a_refusal_names_a_field_of_the_spec(message, refused):
    assert (shapes.refusal(message) is not None) == refused


def _fake(monkeypatch, returncode, stdout="", stderr=""):
    calls = []

    def run(argv, **_):
        calls.append(argv)
        return subprocess.CompletedProcess(argv, returncode, stdout, stderr)
    monkeypatch.setattr(shapes.subprocess, "run", run)
    return calls


def test_loader_refusal_runs_nothing(monkeypatch, tmp_path):
    calls = _fake(monkeypatch, 0)
    outcome = shapes.run(shapes.mapping(2, 2, 5, ("5kohm", "5 kOhm")), tmp_path)
    assert outcome.kind == "refused" and outcome.result.startswith("loader: unary_msbs")
    assert calls == []


@pytest.mark.parametrize("code, stderr, kind", [
    (1, "dartile build: load.resistance: needs 3.67 V at OUT\n", "refused"),
    (1, "dartile build: the mirror's supply spine reaches no row of the array\n", "failed"),
    (1, "Traceback (most recent call last):\n  ...\nKeyError: 'x'\n", "failed"),
    (2, "dartile build: load.resistance: needs 3.67 V\n", "failed")])
def test_build_outcomes(monkeypatch, tmp_path, code, stderr, kind):
    calls = _fake(monkeypatch, code, stderr=stderr)
    outcome = shapes.run(shapes.mapping(7, 3, 5, ("5kohm", "5 kOhm")), tmp_path)
    assert outcome.kind == kind
    assert len(calls) == 1
    assert (tmp_path / "build" / "shapes" / "specs" / f"{outcome.name}.yaml").is_file()


@pytest.mark.parametrize("last, kind", [("SIGNOFF PASS shape-x: 4 passed", "passed"),
                                        ("SIGNOFF FAIL shape-x (not signed off)", "failed"),
                                        ("SIGNOFF OPEN shape-x", "failed"), ("", "failed")])
def test_signoff_outcomes(monkeypatch, tmp_path, last, kind):
    built = "grid: 76.16 x 128.23 um, 9766 um2, invariants passed (x)\n"
    answers = iter([(0, built), (0 if kind == "passed" else 1, f"lines\n{last}\n")])

    def run(argv, **_):
        code, out = next(answers)
        return subprocess.CompletedProcess(argv, code, out, "")
    monkeypatch.setattr(shapes.subprocess, "run", run)
    outcome = shapes.run(shapes.mapping(3, 1, 5, ("5kohm", "5 kOhm")), tmp_path)
    assert (outcome.kind, outcome.area) == (kind, "9766")
    assert outcome.result == (last or "lines")


def test_table_counts_each_outcome():
    text = shapes.table([shapes.Outcome("a", "1", "SIGNOFF PASS a", "passed"),
                         shapes.Outcome("b", "", "loader: resolution", "refused"),
                         shapes.Outcome("c", "", "build: boom", "failed")])
    assert text.splitlines()[-1] == "1 passed, 1 refused, 1 failed"


def test_the_list_holds_what_the_sweep_needs():
    specs = [spec_module.load(path) for path in sorted(LIST.glob("*.yaml"))]
    assert {spec.unary_msbs for spec in specs} == {0, 1, 2, 3}
    assert min(spec.resolution for spec in specs) == 2
    assert any(16 in spec.segment_weights for spec in specs)
    assert {2e-6, 10e-6} <= {spec.unit_current for spec in specs}
    for spec in specs:
        assert spec.reference_current == pytest.approx(2 * spec.unit_current)
        assert (spec.vdd_min, spec.vdd_nominal) == (3.0, 3.3)
        assert spec.resolution <= 7
        assert (LIST / f"{spec.name}.yaml").is_file()
