import csv
import json
import os
import pickle
import re
import shutil
import tomllib
from html.parser import HTMLParser
from pathlib import Path

import pytest

from dartile import spec as specs
from dartile import tiler
from dartile.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = ROOT / "specs" / "phase_weight.yaml"
STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}


# the fixture runs

def make_tree(root):
    """The trimmed report and values, the run's configuration and the
    hand-made bench files in ROOT, with the logs of logs.json written out,
    because .gitignore leaves out every *.log."""
    for source in (FIXTURES, CASES):
        shutil.copytree(source, root, dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("logs.json", "make_cases.py"))
    for name, text in json.loads((FIXTURES / "logs.json").read_text()).items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


PLOTS = ("plot_linearity", "plot_full_scale", "plot_steps", "plot_histogram")
drawings = {}


def remembered(draw, fresh):
    def wrapper(*args, **options):
        key = (draw.__name__, pickle.dumps((args, options)))
        if fresh or key not in drawings:
            drawings[key] = draw(*args, **options)
        return drawings[key]
    return wrapper


def remember_plots(monkeypatch, fresh=False):
    """Reuse the SVG of a plot already drawn from exactly the same data,
    because drawing takes nearly all of a build's time. The written
    datasheet draws every plot afresh and the second build of
    test_plots_are_inline_and_repeatable draws without this, so that test
    compares two real drawings."""
    for name in PLOTS:
        monkeypatch.setattr(datasheet, name, remembered(getattr(datasheet, name), fresh))


@pytest.fixture
def tree(tmp_path, monkeypatch):
    remember_plots(monkeypatch)
    return make_tree(tmp_path)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The fixture runs and the datasheet written from them, shared by the
    tests that only read it."""
    tree = make_tree(tmp_path_factory.mktemp("written"))
    with pytest.MonkeyPatch.context() as monkeypatch:
        remember_plots(monkeypatch, fresh=True)
        assert datasheet.main(arguments(tree)) == 0
    return tree


def arguments(tree, **changes):
    given = {"signoff": tree / "signoff", "config": tree / "root" / "signoff" / "phase_weight.toml",
             "spec": SPEC, "gradient": tree / "gradient", "yield": tree / "yield",
             "root": tree / "root", "out": tree / "out" / "phase_weight.html"} | changes
    return [word for key, value in given.items() for word in (f"--{key}", str(value))]


def run(tree, capsys, **changes):
    code = datasheet.main(arguments(tree, **changes))
    return code, capsys.readouterr()


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))


def replace_text(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is {text.count(old)} times in {path}"
    path.write_text(text.replace(old, new))


def spec_item(report, name):
    return next(item for item in report["checks"]["spec"]["items"] if item["name"] == name)


# reading the datasheet back

class Figures(HTMLParser):
    """data-figure, data-value and text of every marked element."""

    def __init__(self):
        super().__init__()
        self.found, self.open, self.text = {}, None, []

    def handle_starttag(self, tag, attrs):
        attrs = dict(attrs)
        if "data-figure" in attrs:
            assert self.open is None, f"{attrs['data-figure']} inside {self.open}"
            assert attrs["data-figure"] not in self.found, f"{attrs['data-figure']} twice"
            self.open = (tag, attrs["data-figure"], attrs["data-value"])
            self.text = []

    def handle_data(self, data):
        if self.open:
            self.text.append(data)

    def handle_endtag(self, tag):
        if self.open and tag == self.open[0]:
            self.found[self.open[1]] = (self.open[2], "".join(self.text))
            self.open = None


def read_figures(text):
    parser = Figures()
    parser.feed(text)
    parser.close()
    return parser.found


def config_rows(config, root):
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    include = data.get("include", [])
    rows = []
    for name in [include] if isinstance(include, str) else include:
        with open(Path(root) / name, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows + data.get("spec", [])


def values_of(path):
    lines = list(csv.reader(Path(path).read_text().splitlines()))[1:]
    return {(row, where): float(value) for row, where, value, _, _ in lines}


def printed(path):
    return {name: float(value) for name, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", Path(path).read_text())}


YIELD_LABELS = ("good", "ran", "worst |DNL|", "worst |INL|", "sigma DNL(31, 32)",
                "full scale least", "full scale greatest", "full scale mean",
                "full scale sigma", "full scale")


def yield_lines(path):
    """Text of every figure line of a yield report, by (supply, label)."""
    found, supply = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"VDD (\S+) V \(\S+\)", line)
        if match:
            supply = match.group(1)
        elif line.startswith("  ") and not line.startswith("    ") and supply:
            label = max((label for label in YIELD_LABELS if line[2:].startswith(label + " ")),
                        key=len, default=None)
            if label:
                found[(supply, label)] = line[2 + len(label):].strip()
    return found


def same_file(first, second):
    try:
        return "same" if Path(first).read_bytes() == Path(second).read_bytes() else "other"
    except OSError:
        return "unknown"


def check_datasheet(page, signoff, config, root, gradient, yield_folder, spec_path=SPEC):
    """Hold every marked figure of the datasheet PAGE to the report, file or
    log it came from; every figure must be checked."""
    text = Path(page).read_text()
    figures = read_figures(text)
    report = json.loads((Path(signoff) / "report.json").read_text())
    values = values_of(Path(signoff) / "spec" / "values.csv")
    checked = set()

    def expect(key, value, shown=None):
        assert key in figures, f"no figure {key} in {page}"
        data, words = figures[key]
        if isinstance(value, float):
            assert float(data) == value, f"{key}: {data} against {value!r}"
        else:
            assert data == str(value), f"{key}: {data!r} against {value!r}"
        if shown is not None:
            assert words == shown, f"{key} shows {words!r}, expected {shown!r}"
        checked.add(key)

    # rows
    notes = {}
    for note in report["checks"]["spec"]["notes"]:
        match = re.fullmatch(r"stretch row (\S+), ([a-z ]+): (.*)", note)
        if match:
            notes[match.group(1)] = (match.group(2), match.group(3))
    rows = config_rows(config, root)
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            status, words = notes[name]
        else:
            item = spec_item(report, name)
            status, words = STATUS[item["status"]], item["text"]
        for side in ("min", "max"):
            if side in row:
                expect(f"spec.{name}.{side}", float(row[side]), f"{row[side]:.7g}")
        if f"spec.{name}" not in report["figures"]:
            assert f"<td>not measured: {words}</td>" in text
            continue
        value = report["figures"][f"spec.{name}"]
        expect(f"spec.{name}.worst", float(value), f"{value:.5g}")
        where, _, spread = words.split(") at ", 1)[1].partition("; ")
        expect(f"spec.{name}.where", where, where)
        expect(f"spec.{name}.status", status)
        if spread:
            expect(f"spec.{name}.spread", spread)
    by_name = {row["name"]: row for row in rows}

    # full scale at every point
    for (row, where), value in values.items():
        if row == "full_scale":
            corner, supply = re.fullmatch(r"(\S+) vdd=(\S+)", where).groups()
            expect(f"full_scale.{corner}.{supply}", value, f"{value:.6g}")

    # linearity at the worst DNL and at tt, 3.3 V
    worst = spec_item(report, "dnl")["text"].split(") at ", 1)[1].split(";")[0]
    for index, where in enumerate(dict.fromkeys((worst, "tt vdd=3.3"))):
        expect(f"plot.dnl.{index}", values[("dnl", where)])
        expect(f"plot.inl.{index}", values[("inl", where)])

    # settling at tt, 3.3 V and at the slowest point
    slowest = spec_item(report, "settling")["text"].split(") at ", 1)[1].split(";")[0]
    for index, where in enumerate(dict.fromkeys(("tt vdd=3.3", slowest))):
        logged = printed(Path(signoff) / "spec" / "step" / re.sub(r"[ =]", "_", where) /
                         "post.log")
        assert logged["settle_ns"] == values[("settling", where)]
        expect(f"plot.rise.{index}", logged["settle_rise_ns"])
        expect(f"plot.fall.{index}", logged["settle_fall_ns"])

    # mismatch
    data, _ = figures["mc.sigma"]
    assert float(data) == pytest.approx(report["figures"]["spec.mc_spread"], rel=1e-9)
    checked.add("mc.sigma")
    expect("mc.yield", float(report["figures"]["spec.mc_yield"]))

    # gradient study
    gradient_values = Path(gradient) / "spec" / "values.csv"
    if gradient_values.is_file():
        study = values_of(gradient_values)
        where = {where for _, where in study}.pop()
        logged = printed(Path(gradient) / "spec" / "gradient" / re.sub(r"[ =]", "_", where) /
                         "command.log")
        for name, _, _ in datasheet.GRADIENT_FIGURES:
            expect(f"gradient.{name}", logged[name])
        folder = re.sub(r"[ =]", "_", where)
        expect("gradient.netlist", same_file(
            Path(gradient) / "spec" / "gradient" / folder / "cells.spice",
            Path(signoff) / "spec" / "gradient" / folder / "cells.spice"))
        for (name, _), value in study.items():
            expect(f"gradient.row.{name}.value", value)
            for side in ("min", "max"):
                if side in by_name[name]:
                    expect(f"gradient.row.{name}.{side}", float(by_name[name][side]))
    else:
        assert "The threshold gradient study (make gradient) has not run" in text

    # yield report
    report_path = Path(yield_folder) / "yield_report.txt"
    if report_path.is_file():
        for (supply, label), words in yield_lines(report_path).items():
            expect(f"yield.{supply}.{label}", words, words)
        lines = report_path.read_text().splitlines()
        expect("yield.closing", lines[-1])
        sigma_iu = re.search(r"sigma_iu (\S+)", report_path.read_text()).group(1)
        expect("yield.sigma_iu", float(sigma_iu))
        sample = "ss_wcs_dnl_limit_lsb_0.5_vdd_3.0_sample_1"
        expect("yield.netlist", same_file(
            Path(yield_folder) / "spec" / "mc" / sample / "cells.spice",
            Path(signoff) / "spec" / "mc" / sample / "cells.spice"))
    else:
        assert "The 500-sample yield run (make yield) has not been made" in text

    # checks, ports and run
    for name, check in report["checks"].items():
        expect(f"check.{name}", check["status"])
    for index, port in enumerate(tiler.macro_ports(specs.load(spec_path))):
        expect(f"port.{index}", port, port)
    expect("run", report["verdict"])
    if report["verdict"] != "PASS":
        expect("verdict", report["verdict"])

    assert set(figures) == checked, f"unchecked figures {sorted(set(figures) - checked)}"
    return figures


# the fixture datasheet

def test_every_figure_equals_its_source(written):
    tree = written
    page = tree / "out" / "phase_weight.html"
    figures = check_datasheet(page, tree / "signoff", tree / "root" / "signoff" /
                              "phase_weight.toml", tree / "root", tree / "gradient",
                              tree / "yield")
    assert len(figures) > 250
    assert figures["spec.dnl.worst"] == ("0.000268884", "0.00026888")
    assert figures["spec.dnl.where"][0] == "ss_wcs vdd=3.0"
    assert figures["spec.mc_spread.worst"][0] == "0.03202162007746209"
    assert figures["yield.2.7.ran"] == ("5 of 6", "5 of 6")


def test_page_names_the_run_and_the_tree(written):
    text = (written / "out" / "phase_weight.html").read_text()
    assert "verdict SIGNOFF PASS, report.json version 1.6c" in text
    # the fixture root is no git work tree
    assert "The git commit could not be read when the datasheet was written" in text
    # benches/unit.sp is there as the run had it, benches/load.sp is not
    assert "Of the 2 input files that report.json records, 1 is missing (first " \
           "benches/load.sp)" in text
    assert 'class="verdict"' not in text


def test_tables_are_split_by_kind(written):
    text = (written / "out" / "phase_weight.html").read_text()
    binding = text.index("<h2>Specification</h2>")
    temperature = text.index("<h2>Temperature</h2>")
    stretch = text.index("<h2>Stretch rows</h2>")
    plots = text.index("<h2>Linearity</h2>")
    assert binding < text.index('"spec.dnl.worst"') < temperature
    assert binding < text.index('"spec.gradient_inl.worst"') < temperature
    assert temperature < text.index('"spec.dnl_temp.worst"') < stretch
    assert stretch < text.index('"spec.glitch_31_32.worst"') < plots
    assert stretch < text.index('"spec.load_resistance_corners.worst"') < plots


def test_plots_are_inline_and_repeatable(written, capsys):
    first = (written / "out" / "phase_weight.html").read_bytes()
    code, printed_out = run(written, capsys, out=written / "again.html")
    assert code == 0
    assert printed_out.err == ""
    assert printed_out.out == f"dartile.views.datasheet: wrote {written / 'again.html'}\n"
    assert (written / "again.html").read_bytes() == first
    text = first.decode()
    assert text.count("<svg") == 4
    assert "<img" not in text and "http" not in text.split("<svg", 1)[0]
    ids = re.findall(r' id="([^"]+)"', text)
    assert len(ids) == len(set(ids))
    references = set(re.findall(r'href="#([^"]+)"|url\(#([^)]+)\)', text))
    assert {name for pair in references for name in pair if name} <= set(ids)


def test_largest_dnl_is_taken_in_either_sign_and_order():
    # ss_wcs: the largest |DNL| is negative and the smaller positive steps
    # follow it; tt: the smaller negative steps come first and the largest
    # is positive
    spec = CASES / "signoff" / "spec" / "dc"
    _, low, _ = datasheet.linearity(spec / "ss_wcs_vdd_3.0")
    _, high, _ = datasheet.linearity(spec / "tt_vdd_3.3")
    assert low[abs(low).argmax()] < 0 < low[abs(low).argmax() + 1]
    assert high[abs(high).argmax()] > 0 > high[abs(high).argmax() - 1]
    assert datasheet.printed_equal(float(abs(low).max()), 0.000268884)
    assert datasheet.printed_equal(float(abs(high).max()), 0.000193025)


# sign-off report

def test_missing_report_stops(tree, capsys):
    (tree / "signoff" / "report.json").unlink()
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert printed_out.err.startswith("dartile.views.datasheet: cannot read the sign-off report ")
    assert "report.json" in printed_out.err
    assert not (tree / "out" / "phase_weight.html").exists()


def test_report_that_is_not_json_stops(tree, capsys):
    (tree / "signoff" / "report.json").write_text('{"verdict": "PASS",')
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "report.json is not JSON" in printed_out.err


def test_report_without_spec_items_stops(tree, capsys):
    edit_json(tree / "signoff" / "report.json", lambda data: data["checks"].pop("spec"))
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "report.json: no spec check with its items" in printed_out.err


@pytest.mark.parametrize("name, words", [
    ("dnl", "no item of the locked row dnl of signoff/phase_weight.limits.toml"),
    ("hold_error", "no item of the row hold_error of "),
])
def test_missing_row_stops(tree, capsys, name, words):
    def drop(data):
        items = data["checks"]["spec"]["items"]
        items.remove(spec_item(data, name))
    edit_json(tree / "signoff" / "report.json", drop)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert words in printed_out.err
    assert "report.json" in printed_out.err


def test_missing_stretch_note_stops(tree, capsys):
    def drop(data):
        notes = data["checks"]["spec"]["notes"]
        notes[:] = [note for note in notes if not note.startswith("stretch row area,")]
    edit_json(tree / "signoff" / "report.json", drop)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "no note of the locked row area" in printed_out.err


def test_missing_figure_stops(tree, capsys):
    edit_json(tree / "signoff" / "report.json", lambda data: data["figures"].pop("spec.inl"))
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "no figure spec.inl of the locked row inl" in printed_out.err


def test_unknown_item_stops(tree, capsys):
    def add(data):
        data["checks"]["spec"]["items"].append({"name": "offset", "status": "pass",
                                                "text": "1 mV (at most 2) at tt"})
    edit_json(tree / "signoff" / "report.json", add)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "the spec item offset is no row of the configuration" in printed_out.err


@pytest.mark.parametrize("text", [
    "0.0002688x4 LSB (at most 0.3) at ss_wcs vdd=3.0; 30 values from 8.9795e-05 to 0.00026888",
    "0.000268884 LSB at ss_wcs vdd=3.0",
    "0.000268884 V (at most 0.3) at ss_wcs vdd=3.0",
    "",
])
def test_garbled_value_stops(tree, capsys, text):
    edit_json(tree / "signoff" / "report.json",
              lambda data: spec_item(data, "dnl").update(text=text))
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "cannot read the value of the locked row dnl of " \
           "signoff/phase_weight.limits.toml" in printed_out.err


def test_garbled_figure_stops(tree, capsys):
    edit_json(tree / "signoff" / "report.json",
              lambda data: data["figures"].update({"spec.dnl": "0.000268884"}))
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "the figure spec.dnl of the locked row dnl" in printed_out.err


@pytest.mark.parametrize("scale, code", [(1 + 1e-13, 0), (1 + 1e-6, 1)])
def test_figure_and_text_agree_to_seven_digits(tree, capsys, scale, code):
    # the text prints the figure to 7 digits, values.csv holds it whole
    value = 0.135689 * scale
    edit_json(tree / "signoff" / "report.json",
              lambda data: data["figures"].update({"spec.hold_error": value}))
    replace_text(tree / "signoff" / "spec" / "values.csv", "hold_error,ff_wcs vdd=3.0,0.135689",
                 f"hold_error,ff_wcs vdd=3.0,{value!r}")
    result, printed_out = run(tree, capsys)
    assert result == code
    if code:
        assert "the row hold_error of " in printed_out.err
        assert f"reads 0.135689 in its text and {value!r} as its figure" in printed_out.err


@pytest.mark.parametrize("limit", ["0.3000001", "0.2999999"])
def test_limit_other_than_the_configuration_stops(tree, capsys, limit):
    replace_text(tree / "root" / "signoff" / "phase_weight.limits.toml",
                 'name = "dnl"\nfigure = "dc.dnl_lsb"\nmax = 0.3',
                 f'name = "dnl"\nfigure = "dc.dnl_lsb"\nmax = {limit}')
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert f"is judged 'at most 0.3' in the report and 'at most {limit}' in the " \
           "configuration" in printed_out.err


def test_report_of_another_configuration_stops(tree, capsys):
    edit_json(tree / "signoff" / "report.json", lambda data: data.update(name="gain_weight"))
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "is a report of gain_weight" in printed_out.err


def test_verdict_other_than_pass_is_printed_at_the_top(tree, capsys):
    def fail(data):
        data["verdict"] = "FAIL"
        data["checks"]["drc"]["status"] = "fail"
    edit_json(tree / "signoff" / "report.json", fail)
    code, printed_out = run(tree, capsys)
    assert code == 0
    assert "ended in SIGNOFF FAIL, which the datasheet states at its top" in printed_out.err
    text = (tree / "out" / "phase_weight.html").read_text()
    top = text.index('class="verdict"')
    assert top < text.index("<h2>")
    assert "This macro is not signed off. The sign-off run ended in SIGNOFF FAIL, and the " \
           "checks drc did not pass." in text
    check_datasheet(tree / "out" / "phase_weight.html", tree / "signoff",
                    tree / "root" / "signoff" / "phase_weight.toml", tree / "root",
                    tree / "gradient", tree / "yield")


def test_row_without_a_value_is_written_as_not_measured(tree, capsys):
    reason = "1 of 30 runs gave no value: at tt vdd=3.0, hold_error_lsb has no value"

    def void(data):
        data["verdict"] = "FAIL"
        data["checks"]["spec"]["status"] = "fail"
        spec_item(data, "hold_error").update(status="error", text=reason)
        data["figures"].pop("spec.hold_error")
    edit_json(tree / "signoff" / "report.json", void)
    code, _ = run(tree, capsys)
    assert code == 0
    text = (tree / "out" / "phase_weight.html").read_text()
    assert f"<td>not measured: {reason}</td>" in text
    assert "spec.hold_error.worst" not in text
    check_datasheet(tree / "out" / "phase_weight.html", tree / "signoff",
                    tree / "root" / "signoff" / "phase_weight.toml", tree / "root",
                    tree / "gradient", tree / "yield")


# values.csv

def test_garbled_values_line_stops(tree, capsys):
    replace_text(tree / "signoff" / "spec" / "values.csv", "inl,ff_wcs vdd=3.0,0.00243555",
                 "inl,ff_wcs vdd=3.0,0.0024x555")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert re.search(r"values\.csv:\d+: the row inl has the value '0\.0024x555' at ff_wcs "
                     r"vdd=3\.0", printed_out.err)


def test_missing_values_file_stops(tree, capsys):
    (tree / "signoff" / "spec" / "values.csv").unlink()
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "cannot read " in printed_out.err and "values.csv" in printed_out.err


def test_worst_value_missing_from_values_stops(tree, capsys):
    replace_text(tree / "signoff" / "spec" / "values.csv",
                 "inl,ff_wcs vdd=3.0,0.00243555,LSB,layout\n", "")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "no value of the locked row inl of signoff/phase_weight.limits.toml at ff_wcs " \
           "vdd=3.0" in printed_out.err


@pytest.mark.parametrize("value, code", [("0.0024355500000001", 0), ("0.00243555001", 1)])
def test_worst_value_must_equal_the_report(tree, capsys, value, code):
    replace_text(tree / "signoff" / "spec" / "values.csv", "inl,ff_wcs vdd=3.0,0.00243555,",
                 f"inl,ff_wcs vdd=3.0,{value},")
    result, printed_out = run(tree, capsys)
    assert result == code
    if code:
        assert "the locked row inl of signoff/phase_weight.limits.toml is 0.00243555001 at " \
               "ff_wcs vdd=3.0, the report 0.00243555" in printed_out.err


# bench files of the plots

@pytest.mark.parametrize("value", ["0.000193026", "0.000193024"])
def test_dc_transfer_one_digit_off_the_report_stops(tree, capsys, value):
    replace_text(tree / "signoff" / "spec" / "values.csv", "dnl,tt vdd=3.3,0.000193025",
                 f"dnl,tt vdd=3.3,{value}")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert f"tt_vdd_3.3/dc_tran.txt gives a dnl of 0.000193025 LSB" in printed_out.err
    assert f"values.csv {float(value)!r} at tt vdd=3.3" in printed_out.err


def test_garbled_dc_transfer_stops(tree, capsys):
    path = tree / "signoff" / "spec" / "dc" / "ss_wcs_vdd_3.0" / "dc_tran.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace(" 3 ", " 3x ", 1) if " 3 " in lines[20] else lines[20] + " x"
    path.write_text("\n".join(lines) + "\n")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "dc_tran.txt:21: cannot read the line" in printed_out.err


def test_missing_dc_run_stops(tree, capsys):
    shutil.rmtree(tree / "signoff" / "spec" / "dc" / "tt_vdd_3.3")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "no run folder " in printed_out.err and "dc/tt_vdd_3.3" in printed_out.err


def test_step_log_one_digit_off_the_report_stops(tree, capsys):
    replace_text(tree / "signoff" / "spec" / "step" / "ff_wcs_vdd_3.0" / "post.log",
                 "settle_ns = 34.7453", "settle_ns = 34.7454")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "post.log: settle_ns = 34.7454, " in printed_out.err


@pytest.mark.parametrize("old, new, words", [
    ("settle_fall_ns = 25.2412\n", "", "post.log: no settle_fall_ns"),
    ("settle_fall_ns = 25.2412", "settle_fall_ns = nan", "post.log: settle_fall_ns of 'nan'"),
    ("settle_fall_ns = 25.2412", "settle_fall_ns = 25.2412\nsettle_fall_ns = 25.2412",
     "post.log: settle_fall_ns given twice"),
])
def test_garbled_step_log_stops(tree, capsys, old, new, words):
    replace_text(tree / "signoff" / "spec" / "step" / "tt_vdd_3.3" / "post.log", old, new)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert words in printed_out.err


def test_garbled_step_transient_stops(tree, capsys):
    path = tree / "signoff" / "spec" / "step" / "tt_vdd_3.3" / "step_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "step_tran.txt: transient holds codes (0, 63), expected" in printed_out.err


def test_missing_mc_sample_stops(tree, capsys):
    (tree / "signoff" / "spec" / "mc" / "ss_wcs_dnl_limit_lsb_0.5_vdd_3.0_sample_7" /
     "post.log").unlink()
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "sample 7 of ss_wcs_dnl_limit_lsb_0.5_vdd_3.0: no post.log" in printed_out.err


@pytest.mark.parametrize("scale, code", [(1 + 5e-10, 0), (1 + 2e-9, 1)])
def test_mc_sigma_must_equal_the_report(tree, capsys, scale, code):
    value = 0.03202162007746209 * scale
    edit_json(tree / "signoff" / "report.json",
              lambda data: data["figures"].update({"spec.mc_spread": value}))
    replace_text(tree / "signoff" / "spec" / "values.csv", ",0.03202162007746209,",
                 f",{value!r},")
    result, printed_out = run(tree, capsys)
    assert result == code
    if code:
        assert "the sigma of dnl_31_32 over ss_wcs_dnl_limit_lsb_0.5_vdd_3.0 is " \
               "0.03202162007746209" in printed_out.err


def test_mc_sample_one_digit_off_stops(tree, capsys):
    path = tree / "signoff" / "spec" / "mc" / "ss_wcs_dnl_limit_lsb_0.5_vdd_3.0_sample_1" / \
        "post.log"
    replace_text(path, "dnl_31_32 = 0.0311867", "dnl_31_32 = 0.0311868")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "the sigma of dnl_31_32" in printed_out.err


# gradient study

@pytest.mark.parametrize("removed", ["gradient", "gradient/spec/values.csv"])
def test_gradient_not_run_is_said(tree, capsys, removed):
    path = tree / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    code, _ = run(tree, capsys)
    assert code == 0
    text = (tree / "out" / "phase_weight.html").read_text()
    assert "The threshold gradient study (make gradient) has not run: there is no " \
           f"<code>{tree / 'gradient' / 'spec' / 'values.csv'}</code>." in text
    assert "gradient.gm_id_per_v" not in text


def test_gradient_without_its_log_stops(tree, capsys):
    (tree / "gradient" / "spec" / "gradient" / "tt_vdd_3.3" / "command.log").unlink()
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "command.log (No such file or directory)" in printed_out.err


@pytest.mark.parametrize("old, new, words", [
    ("gradient_inl_lsb = 0.0405967", "gradient_inl_lsb = 0.0405968",
     "command.log: gradient_inl_lsb = 0.0405968, "),
    ("gm_id_per_v = 4.42665\n", "", "command.log: no gm_id_per_v"),
])
def test_gradient_log_off_its_values_stops(tree, capsys, old, new, words):
    replace_text(tree / "gradient" / "spec" / "gradient" / "tt_vdd_3.3" / "command.log", old,
                 new)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert words in printed_out.err


# the netlists of the studies

def test_studies_on_the_signed_off_netlist_say_so(written):
    figures = read_figures((written / "out" / "phase_weight.html").read_text())
    assert figures["gradient.netlist"][0] == "same"
    assert figures["yield.netlist"][0] == "same"
    assert figures["yield.netlist"][1].startswith("It ran on the signed-off netlist (")


def test_studies_on_another_netlist_say_so(tree, capsys):
    path = tree / "gradient" / "spec" / "gradient" / "tt_vdd_3.3" / "cells.spice"
    path.write_text(path.read_text().replace("5k", "5.1k"))
    (tree / "yield" / "spec" / "mc" / "ss_wcs_dnl_limit_lsb_0.5_vdd_3.0_sample_1" /
     "cells.spice").unlink()
    code, _ = run(tree, capsys)
    assert code == 0
    figures = read_figures((tree / "out" / "phase_weight.html").read_text())
    assert figures["gradient.netlist"][0] == "other"
    assert f"It ran on another netlist than the sign-off run ({path} differs from " \
           in figures["gradient.netlist"][1]
    assert "so its figures are not those of the signed-off macro" in figures["gradient.netlist"][1]
    assert figures["yield.netlist"][0] == "unknown"
    assert "Whether it ran on the signed-off netlist cannot be told, because " \
           in figures["yield.netlist"][1]


# yield report

def test_yield_not_run_is_said(tree, capsys):
    shutil.rmtree(tree / "yield")
    code, _ = run(tree, capsys)
    assert code == 0
    text = (tree / "out" / "phase_weight.html").read_text()
    said = "The 500-sample yield run (make yield) has not been made: there is no " \
           f"<code>{tree / 'yield' / 'yield_report.txt'}</code>"
    assert text.count(said) == 2
    assert "make yield, VDD" not in text


@pytest.mark.parametrize("old, new, words", [
    ("  ran                 6 of 6\n", "  ran                 6 of 6\n  rab 1\n",
     "yield_report.txt:9: cannot read the line 'rab 1'"),
    ("  full scale mean     315.5 uA\n", "", "yield_report.txt: no full scale mean at VDD 3.0 V"),
    ("VDD 2.7 V", "VDD 2.7x V", "yield_report.txt:17: a supply of '2.7x'"),
    ("sigma comparison passed at every supply\n", "", "yield_report.txt: no sigma_iu line"),
])
def test_garbled_yield_report_stops(tree, capsys, old, new, words):
    replace_text(tree / "yield" / "yield_report.txt", old, new)
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert words in printed_out.err


def test_yield_samples_off_the_report_stop(tree, capsys):
    replace_text(tree / "yield" / "yield_samples.csv", ",0.031,", ",0.0311,")
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "yield_samples.csv does not match " in printed_out.err
    assert "at VDD 3.0 V" in printed_out.err


def test_yield_without_samples_stops(tree, capsys):
    (tree / "yield" / "yield_samples.csv").unlink()
    code, printed_out = run(tree, capsys)
    assert code == 1
    assert "yield_samples.csv" in printed_out.err


# provenance

def test_input_files_that_differ_or_are_missing(tmp_path):
    (tmp_path / "same.sp").write_text("* same\n")
    (tmp_path / "other.sp").write_text("* other\n")
    digests = {name: __import__("hashlib").sha256(text.encode()).hexdigest()
               for name, text in (("same.sp", "* same\n"), ("other.sp", "* other \n"),
                                  ("gone.sp", "* gone\n"))}
    assert datasheet.input_state(digests, tmp_path, "report.json") == (["other.sp"], ["gone.sp"])
    with pytest.raises(datasheet.DatasheetError, match="the input same.sp has the digest 'x'"):
        datasheet.input_state({"same.sp": "x"}, tmp_path, "report.json")


def test_git_state_in_and_outside_a_work_tree(tmp_path):
    commit, _, why = datasheet.git_state(ROOT)
    assert re.fullmatch(r"[0-9a-f]{7,}", commit) and why == ""
    commit, changed, why = datasheet.git_state(tmp_path)
    assert commit is None and changed == [] and why


# the real datasheet

def built(variable, default):
    path = Path(os.environ.get(variable, default))
    return path if path.is_absolute() else ROOT / path


@pytest.mark.datasheet
def test_built_datasheet_equals_the_signoff_report():
    page = built("DARTILE_DATASHEET", "build/datasheet/phase_weight.html")
    root = built("DARTILE_ROOT", ".")
    check_datasheet(page, built("DARTILE_SIGNOFF", "build/signoff/phase_weight"),
                    built("DARTILE_CONFIG", root / "signoff" / "phase_weight.toml"), root,
                    built("DARTILE_GRADIENT", "build/gradient"),
                    built("DARTILE_YIELD", "build/yield"),
                    built("DARTILE_SPEC", root / "specs" / "phase_weight.yaml"))
