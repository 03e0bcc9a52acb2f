import json
from pathlib import Path

import klayout.db as db
import pytest

from dartile import antenna, kit
from dartile.antenna import AntennaError

CASES = Path(__file__).resolve().parent / "cases" / "antenna"
FAKE_RUNNER = CASES / "fake_runner.py"

# the gate is 1 um by 0.5 um and the wire 1 um wide, so each um of wire adds 2 to the ratio
GATE_AREA = 0.5
WIRE_WIDTH = 1.0
STEP = 0.005


def ratio_limit():
    rules = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    return float(json.loads((rules / "sg13g2_tech_default.json").read_text())["drc_rules"]["Ant_b"])


def gate_wire(path, metal1, metal2=0.0):
    """A gate whose poly is contacted to a Metal1 wire METAL1 um long, continued
    over a via on a Metal2 wire METAL2 um long when METAL2 is given; no diode."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gate_wire")

    def draw(name, left, bottom, right, upper):
        top.shapes(layout.layer(*kit.LAYERS[name])).insert(db.DBox(left, bottom, right, upper))

    draw("Activ", 0.0, 0.0, 1.0, 2.0)
    draw("GatPoly", -0.5, 0.75, 2.0, 1.25)
    draw("GatPoly", 1.5, 0.6, 2.0, 1.4)
    draw("Cont", 1.67, 0.92, 1.83, 1.08)
    draw("Metal1", 1.5, 0.5, 1.5 + metal1, 0.5 + WIRE_WIDTH)
    if metal2:
        end = 1.5 + metal1
        draw("Via1", end - 0.6, 0.905, end - 0.41, 1.095)
        draw("Metal2", end - 1.0, 0.5, end - 1.0 + metal2, 0.5 + WIRE_WIDTH)
    layout.write(str(path))
    return path


def limit_length():
    return ratio_limit() * GATE_AREA / WIRE_WIDTH


@pytest.fixture
def clean_gds(tmp_path):
    return gate_wire(tmp_path / "gate_wire.gds", 2.0)


# the kit's runner

def test_wire_just_past_the_ratio_fails(tmp_path):
    gds = gate_wire(tmp_path / "gate_wire.gds", limit_length() + STEP)
    result = antenna.check(gds, tmp_path / "runs")
    assert result.error is None
    assert not result.passed
    assert result.violations["Ant.b_Metal1"] == 1
    assert "Ant.b_Metal1 1" in result.line()


def test_wire_just_under_the_ratio_passes(tmp_path):
    gds = gate_wire(tmp_path / "gate_wire.gds", limit_length() - STEP)
    result = antenna.check(gds, tmp_path / "runs")
    assert result.passed, result.line()
    assert set(antenna.RULES) <= set(result.violations)


def test_upper_metal_adds_to_the_ratio(tmp_path):
    metal1 = 0.6 * limit_length()
    gds = gate_wire(tmp_path / "gate_wire.gds", metal1, limit_length() - metal1 + STEP)
    result = antenna.check(gds, tmp_path / "runs")
    assert result.error is None
    assert result.violations["Ant.b_Metal1"] == 0
    assert result.violations["Ant.b_Metal2"] == 1


def test_clean_cell_passes(clean_gds, tmp_path, capsys):
    assert antenna.main(["--out", str(tmp_path / "runs"), str(clean_gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"{clean_gds}: clean, 0 antenna violations in {len(antenna.RULES)}")
    assert lines[0].endswith(" s")


# runs that fail without a report to read

def test_missing_layout_fails(tmp_path, capsys):
    missing = tmp_path / "none.gds"
    result = antenna.check(missing, tmp_path / "runs")
    assert not result.passed
    assert "no such layout" in result.error
    assert antenna.main(["--out", str(tmp_path / "runs"), str(missing)]) == 1
    assert "failed, no such layout" in capsys.readouterr().out


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n")
    assert "cannot read the layout" in antenna.check(gds, tmp_path / "runs").error


@pytest.mark.parametrize("count", [0, 2])
def test_layout_without_one_top_cell_fails(tmp_path, count):
    layout = db.Layout()
    for index in range(count):
        layout.create_cell(f"top{index}")
    gds = tmp_path / "tops.gds"
    layout.write(str(gds))
    assert f"{count} top cells" in antenna.check(gds, tmp_path / "runs").error


def test_missing_kit_fails(clean_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = antenna.check(clean_gds, tmp_path / "runs")
    assert not result.passed
    assert "not found" in result.error


def test_missing_runner_fails(clean_gds, tmp_path):
    result = antenna.check(clean_gds, tmp_path / "runs", script=tmp_path / "run_drc.py")
    assert not result.passed
    assert "no DRC runner" in result.error


def test_missing_klayout_fails(clean_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = antenna.check(clean_gds, tmp_path / "runs")
    assert "klayout is not on PATH" in result.error


def test_run_folder_that_is_a_file_fails(clean_gds, tmp_path):
    (tmp_path / "runs").write_text("")
    result = antenna.check(clean_gds, tmp_path / "runs")
    assert not result.passed
    assert "cannot run" in result.error


def test_shared_run_folder_is_refused(tmp_path, capsys):
    first = gate_wire(tmp_path / "gate_wire.gds", 2.0)
    (tmp_path / "other").mkdir()
    second = gate_wire(tmp_path / "other" / "gate_wire.gds", 2.0)
    assert antenna.main(["--out", str(tmp_path / "runs"), str(first), str(second)]) == 1
    assert "share the run folder gate_wire" in capsys.readouterr().err


# a stand-in runner

@pytest.mark.parametrize("mode, message", [
    ("silent", "exited 0 and wrote no report"),
    ("exit", "exited 3 and wrote no report"),
    ("clean_exit", "exited 2 with a clean report"),
    ("other_layout", "did not log a run on"),
])
def test_runner_failure_fails(clean_gds, tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_RUNNER_MODE", mode)
    result = antenna.check(clean_gds, tmp_path / "runs", script=FAKE_RUNNER)
    assert not result.passed
    assert message in result.error


def test_clean_report_passes(clean_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_RUNNER_MODE", "clean")
    assert antenna.check(clean_gds, tmp_path / "runs", script=FAKE_RUNNER).passed


def test_stale_report_is_not_read(clean_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_RUNNER_MODE", "clean")
    assert antenna.check(clean_gds, tmp_path / "runs", script=FAKE_RUNNER).passed
    monkeypatch.setenv("FAKE_RUNNER_MODE", "silent")
    result = antenna.check(clean_gds, tmp_path / "runs", script=FAKE_RUNNER)
    assert "wrote no report" in result.error


# reports

def test_report_counts_by_rule():
    violations = antenna.read_report(CASES / "violations.lyrdb", "gate_wire")
    assert violations["Ant.b_Metal1"] == 2
    assert violations["Ant.a"] == 1
    assert sum(violations.values()) == 3


def test_clean_report_holds_every_rule():
    violations = antenna.read_report(CASES / "clean.lyrdb", "gate_wire")
    assert set(violations) == set(antenna.RULES)
    assert sum(violations.values()) == 0


@pytest.mark.parametrize("case, message", [
    ("none.lyrdb", "no report"),
    ("empty.lyrdb", "not a report database"),
    ("garbled.lyrdb", "not a report database"),
    ("no_items.lyrdb", "no items section"),
    ("no_categories.lyrdb", "no categories section"),
    ("no_rules.lyrdb", "did not run in full"),
    ("unknown_category.lyrdb", "unknown category 'Ant.z'"),
    ("other_cell.lyrdb", "of cell 'unit_source', not 'gate_wire'"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(AntennaError, match=message):
        antenna.read_report(CASES / case, "gate_wire")


def test_report_short_of_one_rule_fails(tmp_path):
    text = (CASES / "clean.lyrdb").read_text()
    line = "<category><name>Ant.i</name><description/><categories/></category>"
    assert line in text
    report = tmp_path / "short.lyrdb"
    report.write_text(text.replace(line, ""))
    with pytest.raises(AntennaError, match="no category Ant.i,"):
        antenna.read_report(report, "gate_wire")


def test_layouts_run_two_at_a_time_keep_their_order(tmp_path, capsys):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    assert antenna.main(["--jobs", "2", "--out", str(tmp_path / "runs"), str(first),
                         str(second)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [str(first), str(second)]
    assert all("failed" in line for line in lines)
