import re
import shutil
from pathlib import Path

import pytest

from dartile import benches, spec as spec_module
from dartile.measure import Macro

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "benches"
PHASE_WEIGHT = spec_module.load(ROOT / "specs" / "phase_weight.yaml")
GAIN_WEIGHT = spec_module.load(ROOT / "specs" / "gain_weight.yaml")


def shape(resolution, unary_msbs, unit="5 uA", reference="10 uA"):
    return spec_module.from_mapping({
        "name": f"s{resolution}b{unary_msbs}u", "kit": "ihp-sg13g2", "resolution": resolution,
        "unary_msbs": unary_msbs, "unit_current": unit, "reference_current": reference,
        "load": {"resistance": "5 kOhm", "capacitance": "1 pF"},
        "supply": {"minimum": "3.0 V", "nominal": "3.3 V"}})


def words(text):
    """Element lines joined over their continuations, split into words."""
    return re.sub(r"\n\+", " ", text.strip()).split()


def section(text, first, last):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    stop = max(index for index, line in enumerate(lines) if line.startswith(last))
    while stop + 1 < len(lines) and lines[stop + 1].startswith("+"):
        stop += 1
    return "\n".join(lines[start:stop + 1])


# the phase-weight includes give the sources of the decks they replaced

def test_phase_weight_dc_sources_are_the_former_deck():
    text = benches.includes(PHASE_WEIGHT)["dc.inc"]
    former = (CASES / "dc_sources_phase_weight.txt").read_text()
    former = former.replace("{hold}", "{1 * hold}").replace("{hold - edge}", "{1 * hold - edge}")
    written = section(text, "vd5", "vd0").splitlines()
    assert sorted(written) == sorted(former.splitlines())


@pytest.mark.parametrize("name, case", [("step.inc", "step_sources_phase_weight.txt"),
                                        ("mc.inc", "mc_sources_phase_weight.txt")])
def test_phase_weight_pwl_sources_are_the_former_deck(name, case):
    text = benches.includes(PHASE_WEIGHT)[name]
    assert words(section(text, "vd5", "vd0")) == words((CASES / case).read_text())


def test_phase_weight_step_edges_are_the_former_deck():
    text = benches.includes(PHASE_WEIGHT)["step_edges.inc"]
    lines = [line for line in text.splitlines() if line.startswith("alter")]
    assert lines == (CASES / "step_alter_phase_weight.txt").read_text().splitlines()
    assert "set step_stop = 1070e-9" in text


def test_phase_weight_macro_lines():
    text = benches.includes(PHASE_WEIGHT)["dc.inc"]
    assert "xdut vdd vss iref d5 d4 d3 d2 d1 d0 out rtn phase_weight" in text
    assert ".param iref=1e-05" in text
    assert 'set code_vectors = "v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"' in text
    assert "set bench_unit_current = 5e-06" in text
    assert ".csparam dc_stop={64 * hold}" in text
    assert 'set step_probe = "v(xdut.g3)"' in benches.includes(PHASE_WEIGHT)["step.inc"]


# codes of other shapes

@pytest.mark.parametrize("resolution, unary, carries", [
    (6, 3, [(7, 8), (31, 32)]), (3, 1, [(3, 4)]), (4, 0, [(7, 8)]), (2, 0, [(1, 2)]),
    (2, 1, [(1, 2)]), (5, 2, [(7, 8), (15, 16)]), (7, 3, [(15, 16), (63, 64)])])
def test_major_carries(resolution, unary, carries):
    assert benches.carries(resolution, unary) == carries


def test_codes_of_the_gain_weight_benches():
    assert benches.step_dc_codes(3, 1) == (0, 3, 4, 7)
    assert benches.step_codes(3, 1) == (0, 7, 0, 3, 4)
    assert benches.step_holds(3, 1) == (20.0, 300.0, 150.0, 150.0, 150.0)
    assert benches.superposition_codes(3, 1) == (0, 1, 2, 4)
    assert benches.superposition_codes(6, 3) == (0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56)
    assert benches.probe_line(3, 1) == 0
    assert benches.probe_line(6, 3) == 3
    assert benches.probe_line(4, 0) == 0


@pytest.mark.parametrize("resolution, unary", [(2, 0), (3, 1), (4, 0), (5, 2), (6, 2), (7, 3)])
def test_probe_line_turns_on_at_the_midscale_carry(resolution, unary):
    segmentation = Macro(resolution, unary, 5e-6).segmentation
    before, after = benches.carries(resolution, unary)[-1]
    changed = [index for index, (low, high) in
               enumerate(zip(segmentation.on(before), segmentation.on(after))) if low != high]
    turned_on = [index for index in changed if segmentation.on(after)[index]]
    assert benches.probe_line(resolution, unary) in turned_on


def _pwl_levels(text, bit, holds):
    """The level of bit BIT at the middle of every hold, read back from the
    written source with hold = 1 and edge = 0.01."""
    line = " ".join(words(section(text, f"vd{bit} ", f"vd{bit} ")))
    body = re.fullmatch(rf"vd{bit} d{bit} 0 pwl\((.*)\)", line).group(1)
    points = re.findall(r"\{[^}]*\}|\S+", body)
    values = [eval(point.strip("{}").replace("hold", "1").replace("edge", "0.01")
                   .replace("vdd", "1")) for point in points]
    times, levels = values[0::2], values[1::2]
    found = []
    for hold in range(holds):
        middle = hold + 0.5
        index = max(i for i, time in enumerate(times) if time <= middle)
        found.append(levels[index])
    return found


@pytest.mark.parametrize("resolution, unary", [(3, 1), (4, 0), (5, 3), (7, 2)])
@pytest.mark.parametrize("name, codes_of", [
    ("mc.inc", lambda r, u: benches.superposition_codes(r, u)),
    ("step.inc", lambda r, u: benches.step_dc_codes(r, u)),
    ("superposition.inc",
     lambda r, u: benches.superposition_codes(r, u) + benches.dc_codes(r))])
def test_pwl_sources_hold_every_code(resolution, unary, name, codes_of):
    text = benches.includes(shape(resolution, unary))[name]
    codes = codes_of(resolution, unary)
    for bit in range(resolution):
        assert _pwl_levels(text, bit, len(codes)) == [code >> bit & 1 for code in codes], bit
    assert f"{{{len(codes)} * hold}}" in text


def test_step_edges_of_a_three_bit_shape():
    text = benches.includes(GAIN_WEIGHT)["step_edges.inc"]
    assert [line for line in text.splitlines() if line.startswith("alter")] == [
        "alter vd2 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 "
        "620e-9 0 620.5e-9 $&supply ]",
        "alter vd1 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 "
        "470e-9 0 470.5e-9 $&supply 620e-9 $&supply 620.5e-9 0 ]",
        "alter vd0 pwl = [ 0 0 20e-9 0 20.5e-9 $&supply 320e-9 $&supply 320.5e-9 0 "
        "470e-9 0 470.5e-9 $&supply 620e-9 $&supply 620.5e-9 0 ]"]
    assert "set step_stop = 770e-9" in text


@pytest.mark.parametrize("unit, reference, iref", [("2 uA", "4 uA", "4e-06"),
                                                   ("10 uA", "20 uA", "2e-05")])
def test_reference_sink_is_twice_the_unit(unit, reference, iref):
    text = benches.includes(shape(4, 1, unit, reference))["dc.inc"]
    assert f".param iref={iref}" in text
    assert f"set bench_unit_current = {float(iref) / 2:g}" in text


def test_write_places_the_decks_beside_the_includes(tmp_path):
    folder = benches.write(PHASE_WEIGHT, tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [*benches.includes(PHASE_WEIGHT)] + [f"{deck}.sp" for deck in benches.DECKS])
    for deck in benches.DECKS:
        assert (folder / f"{deck}.sp").read_text() == (ROOT / "benches" / f"{deck}.sp").read_text()


def test_every_deck_includes_its_own_include():
    for deck in benches.DECKS:
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        included = re.findall(r"(?m)^\.include (\S+)", text)
        assert f"{deck}.inc" in included
        assert all(name in benches.includes(PHASE_WEIGHT) for name in included)
        assert "phase_weight" not in text.lower().replace("phase-weight", "")
        assert not re.search(r"(?m)^x", text)


def test_missing_deck_fails(tmp_path):
    decks = tmp_path / "decks"
    shutil.copytree(ROOT / "benches", decks)
    (decks / "mc.sp").unlink()
    with pytest.raises(benches.BenchError, match="mc.sp"):
        benches.write(PHASE_WEIGHT, tmp_path / "out", decks)
