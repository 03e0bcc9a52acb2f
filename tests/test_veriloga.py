import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dartile import measure, spec, tiler
from dartile.primitives.decoder import Segmentation
from dartile.views import veriloga
from dartile.views.veriloga import Behaviour, ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "veriloga"
FAULTS = ROOT / "tests" / "faults"
CHAR = ROOT / "build" / "veriloga" / "char"
BUILT_MODEL = ROOT / "build" / "veriloga" / "phase_weight.va"
PHASE_WEIGHT = spec.load(ROOT / "specs" / "phase_weight.yaml")
SEGMENTATION = Segmentation(6, 3)
RISE_NS = 28.0
FALL_NS = 25.0


def hand_transfer():
    rows = np.loadtxt(CASES / "transfer.csv", delimiter=",", skiprows=1)
    assert [int(code) for code in rows[:, 0]] == list(range(64))
    return rows[:, 1] * 1e-6, rows[:, 2] * 1e-6


def transistor():
    currents, supply = hand_transfer()
    return Behaviour(currents, supply, RISE_NS, FALL_NS)


def lsb():
    currents, _ = hand_transfer()
    return (currents[-1] - currents[0]) / 63


def model(shift=None, scale=1.0, supply=1.0, rise=1.0, fall=1.0):
    """The hand transfer with SHIFT (code -> LSB) added and the rest scaled."""
    currents, draw = hand_transfer()
    currents = currents * scale
    for code, amount in (shift or {}).items():
        currents[code] += amount * lsb()
    return Behaviour(currents, draw * supply, RISE_NS * rise, FALL_NS * fall)


def kinds(failures):
    return {failure.split(":")[0] for failure in failures}


# thermometer decoding and model text

def test_decoder_lines_follow_the_thermometer_at_every_code():
    expressions = veriloga.targets(SEGMENTATION)
    for code in range(64):
        levels = {f"bit{bit}": code >> bit & 1 for bit in range(6)}
        lines = [eval(expression, {}, levels) for expression in expressions]
        assert lines == [int(on) for on in SEGMENTATION.on(code)], code


def parameters():
    return (veriloga.Parameter("unit_current", 5e-6, "unit current of the spec"),
            veriloga.Parameter("decoder_delay", 0.3e-9, "decoder_delay_ns of a run"))


def test_model_text_is_deterministic_with_the_macro_ports():
    text = veriloga.verilog_a(PHASE_WEIGHT, parameters())
    assert text == veriloga.verilog_a(PHASE_WEIGHT, parameters())
    ports = ", ".join(tiler.macro_ports(PHASE_WEIGHT))
    assert ports == "VDD, VSS, IREF, D5, D4, D3, D2, D1, D0, OUT, RTN"
    assert f"module phase_weight({ports});" in text
    lines = text.splitlines()
    for name, about in (("unit_current", "unit current of the spec"),
                        ("decoder_delay", "decoder_delay_ns of a run")):
        index = next(index for index, line in enumerate(lines)
                     if line.strip().startswith(f"parameter real {name} ="))
        assert lines[index - 1].strip() == f"// {about}"
    assert "8 * on5 + 8 * on6\n            + 4 * on7 + 2 * on8 + 1 * on9;" in text
    assert "(63 - steered)" in text


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "broken.va"
    text = veriloga.verilog_a(PHASE_WEIGHT, parameters())
    source.write_text(text.replace("half = V(VDD, VSS) / 2;", "half = V(VDD, VSS) / two;"))
    with pytest.raises(ModelError, match="openvaf failed"):
        veriloga.compile_model(source, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="openvaf is not on PATH"):
        veriloga.compile_model(tmp_path / "model.va", tmp_path / "model.osdi")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="ngspice is not on PATH"):
        veriloga.run_deck(".end", tmp_path / "run", PHASE_WEIGHT, tmp_path / "model.osdi",
                          "title")


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(ModelError, match="no compiled model"):
        veriloga.run_deck(".end", tmp_path / "run", PHASE_WEIGHT, tmp_path / "model.osdi",
                          "title")


# deck assembly

def test_probe_is_blanked_once():
    text = 'set code_vectors = "v(d0)"\nset step_probe = "v(xdut.g3)"\n'
    assert veriloga.blank_probe(text) == 'set code_vectors = "v(d0)"\nset step_probe = ""\n'
    with pytest.raises(ModelError, match="other than once"):
        veriloga.blank_probe('set code_vectors = "v(d0)"\n')
    with pytest.raises(ModelError, match="other than once"):
        veriloga.blank_probe(text + text)


def test_nodesets_inside_the_macro_are_dropped():
    text = ("* nodesets\n.nodeset v(iref)={vdd - 1.5} v(xdut.vg)={vdd - 1.1}\n"
            ".nodeset v(xdut.vg)=2.2\n.NODESET V(XDUT.VCAS)=1 v(out)=0\nvrtn rtn vss 0")
    assert veriloga.drop_inner_nodesets(text) == (
        "* nodesets\n.nodeset v(iref)={vdd - 1.5}\n.NODESET v(out)=0\nvrtn rtn vss 0")


def test_includes_are_put_in_place(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include part.inc\nvdd vdd 0 1\n.end\n")
    (tmp_path / "part.inc").write_text("r1 a b 1k\n")
    assert veriloga.inline(tmp_path / "deck.sp") == "r1 a b 1k\nvdd vdd 0 1\n.end"
    (tmp_path / "part.inc").unlink()
    with pytest.raises(ModelError, match="cannot read"):
        veriloga.inline(tmp_path / "deck.sp")


# characterisation files

def test_post_log_is_read():
    figures = veriloga.read_post(CASES / "short_post.txt")
    assert figures["decoder_delay_ns"] == 0.292954
    with pytest.raises(ModelError, match="no c_wiring_pf"):
        veriloga.figure(figures, "c_wiring_pf", CASES / "short_post.txt")


def test_garbled_or_missing_post_log_fails(tmp_path):
    with pytest.raises(ModelError, match=r"garbled_post.txt:3: cannot read"):
        veriloga.read_post(CASES / "garbled_post.txt")
    with pytest.raises(ModelError, match="cannot read"):
        veriloga.read_post(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("settle_ns = nan\n")
    with pytest.raises(ModelError, match="cannot read 'settle_ns = nan'"):
        veriloga.read_post(tmp_path / "post.log")


RUN_HEADER = """* run at tt, 3.3 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
"""


def test_last_settings_of_a_run_count(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_HEADER + ".param iref=1.04e-05\n.param iref=1e-05\n"
                                     ".param iref=1.04e-05\n.param vdd=3.3\n")
    assert veriloga.run_settings(tmp_path) == {"corner": "tt", "vdd": 3.3, "temp": 27,
                                               "iref": 1.04e-5}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param iref=1e-05\n", ""), "no iref"),
    (lambda text: text.replace(".temp 27", ".temp warm"), "cannot read temp warm"),
    (lambda text: text.replace("cornerMOShv", "cornerMOSmv"), "no corner"),
])
def test_garbled_run_deck_fails(tmp_path, change, message):
    (tmp_path / "run.sp").write_text(change(RUN_HEADER + ".param iref=1e-05\n"))
    with pytest.raises(ModelError, match=message):
        veriloga.run_settings(tmp_path)


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*run.sp"):
        veriloga.run_settings(tmp_path)


def run_folders(folder, changes):
    for name, change in changes.items():
        (folder / "spec" / "dc" / name).mkdir(parents=True)
        (folder / "spec" / "dc" / name / "run.sp").write_text(
            change(RUN_HEADER + ".param iref=1e-05\n"))


def same(text):
    return text


@pytest.mark.parametrize("first, second", [(same, lambda text: text + ".param vdd=3.0\n"),
                                           (lambda text: text + ".param vdd=3.0\n", same)])
def test_run_folder_at_the_point_is_picked(tmp_path, first, second):
    run_folders(tmp_path, {"a": first, "b": second})
    assert veriloga.point(tmp_path, "dc").name == ("a" if first is same else "b")


@pytest.mark.parametrize("changes, found", [
    ({}, "0 of 0"),
    ({"hot": lambda text: text.replace(".temp 27", ".temp 125"),
      "slow": lambda text: text.replace("MOShv.lib mos_tt", "MOShv.lib mos_ss"),
      "low": lambda text: text + ".param vdd=3.0\n"}, "0 of 3"),
    ({"a": same, "b": same}, "2 of 2"),
])
def test_run_without_exactly_one_folder_at_the_point_fails(tmp_path, changes, found):
    run_folders(tmp_path, changes)
    with pytest.raises(ModelError, match=f"{found} run folders at tt, 3.3 V, 27 C"):
        veriloga.point(tmp_path, "dc")


def hand_characterisation(folder, raised=1.04e-5):
    """Run folders of the three characterisation runs, with their figures
    and run.sp lines but no data files."""
    step = folder / "step" / "spec" / "step" / "tt_vdd_3.3"
    step.mkdir(parents=True)
    (step / "run.sp").write_text(RUN_HEADER + ".param iref=1e-05\n")
    shutil.copy(CASES / "short_post.txt", step / "post.log")
    with (step / "post.log").open("a") as post:
        post.write("c_wiring_pf = 0.2\n")
    for run, current in (("dc", 1e-5), ("dc_iref", raised)):
        point = folder / run / "spec" / "dc" / "tt_vdd_3.3"
        point.mkdir(parents=True)
        (point / "run.sp").write_text(RUN_HEADER + f".param iref={current:g}\n")
    return folder


@pytest.mark.parametrize("pin, raised_pin, supply, message", [
    (1.735, 1.665, 330.5e-6, None),
    (1.735, 1.735, 330.5e-6, "V.IREF. does not fall"),
    (1.735, 1.665, 324.9e-6, "short of IREF and every unit"),
    (3.301, 1.665, 330.5e-6, "IREF sits -0.001 V below VDD"),
])
def test_parameters_from_hand_runs(tmp_path, monkeypatch, pin, raised_pin, supply, message):
    char = hand_characterisation(tmp_path)
    points = {"dc": (3.3, pin, supply), "dc_iref": (3.3, raised_pin, supply)}
    monkeypatch.setattr(veriloga, "code_zero", lambda folder: points[folder.parts[-4]])
    if message:
        with pytest.raises(ModelError, match=message):
            veriloga.characterise(PHASE_WEIGHT, char)
        return
    found = {parameter.name: parameter.value
             for parameter in veriloga.characterise(PHASE_WEIGHT, char)}
    assert found["decoder_delay"] == pytest.approx(0.292954e-9)
    assert found["wiring_capacitance"] == pytest.approx(0.2e-12)
    assert found["bias_current"] == pytest.approx(5.5e-6)
    assert found["reference_drop"] == pytest.approx(1.565)
    assert found["reference_resistance"] == pytest.approx(0.07 / 0.4e-6)


@pytest.mark.parametrize("raised, message", [(1e-5, "is not above"), (0.9e-5, "is not above")])
def test_reference_step_that_does_not_rise_fails(tmp_path, monkeypatch, raised, message):
    char = hand_characterisation(tmp_path, raised)
    monkeypatch.setattr(veriloga, "code_zero", lambda folder: (3.3, 1.735, 330e-6))
    with pytest.raises(ModelError, match=message):
        veriloga.characterise(PHASE_WEIGHT, char)


def test_nominal_run_at_another_reference_current_fails(tmp_path, monkeypatch):
    char = hand_characterisation(tmp_path)
    (char / "dc" / "spec" / "dc" / "tt_vdd_3.3" / "run.sp").write_text(
        RUN_HEADER + ".param iref=9e-06\n")
    monkeypatch.setattr(veriloga, "code_zero", lambda folder: (3.3, 1.735, 330e-6))
    with pytest.raises(ModelError, match="the spec's is 1e-05 A"):
        veriloga.characterise(PHASE_WEIGHT, char)


# comparison on hand-made transfers

def test_hand_transfer_against_itself():
    figures, failures = veriloga.compare_behaviour(model(), transistor())
    assert failures == []
    assert figures["transfer_error_lsb"] == 0
    assert figures["ifs_transistor_ua"] == pytest.approx(315.0126)
    assert figures["idd_full_scale_transistor_ua"] == pytest.approx(330.02055)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("amount, fails", [(0.049, False), (0.051, True)])
def test_transfer_bound(sign, amount, fails):
    figures, failures = veriloga.compare_behaviour(model({20: sign * amount}), transistor())
    assert figures["transfer_error_lsb"] == pytest.approx(amount, rel=1e-6)
    assert figures["transfer_worst_code"] == 20
    assert ("transfer" in kinds(failures)) == fails


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("percent, fails", [(0.49, False), (0.51, True)])
def test_full_scale_bound(sign, percent, fails):
    figures, failures = veriloga.compare_behaviour(model(scale=1 + sign * percent / 100),
                                                   transistor())
    assert figures["full_scale_error_pct"] == pytest.approx(sign * percent, rel=1e-6)
    assert ("full scale" in kinds(failures)) == fails
    # 0.49 % of full scale is 0.31 LSB at code 63
    assert "transfer" in kinds(failures)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("percent, fails", [(19.9, False), (20.1, True)])
def test_rising_settle_bound(sign, percent, fails):
    figures, failures = veriloga.compare_behaviour(model(rise=1 + sign * percent / 100),
                                                   transistor())
    assert figures["settle_rise_error_pct"] == pytest.approx(sign * percent, rel=1e-6)
    assert figures["settle_rise_model_ns"] == pytest.approx(RISE_NS * (1 + sign * percent / 100))
    expected = (f"rising settle time: {sign * percent:+.4g} % from the transistor level, "
                "more than 20.0 %")
    assert failures == ([expected] if fails else [])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("percent, fails", [(0.49, False), (0.51, True)])
def test_supply_bound(sign, percent, fails):
    figures, failures = veriloga.compare_behaviour(model(supply=1 + sign * percent / 100),
                                                   transistor())
    assert figures["supply_error_pct"] == pytest.approx(sign * percent, rel=1e-6)
    assert kinds(failures) == ({"supply current at full scale"} if fails else set())


def test_falling_settle_time_is_reported_without_a_bound():
    figures, failures = veriloga.compare_behaviour(model(fall=1.5), transistor())
    assert figures["settle_fall_error_pct"] == pytest.approx(50)
    assert failures == []


@pytest.mark.parametrize("first, second, worst", [((12, 0.03), (45, -0.04), 45),
                                                  ((12, -0.04), (45, 0.03), 12)])
def test_worst_code_whichever_way_round(first, second, worst):
    shift = dict([first, second])
    figures, _ = veriloga.compare_behaviour(model(shift), transistor())
    assert figures["transfer_worst_code"] == worst
    assert figures["transfer_error_lsb"] == pytest.approx(0.04, rel=1e-6)
    figures, _ = veriloga.compare_behaviour(transistor(), model(shift))
    assert figures["transfer_worst_code"] == worst
    assert figures["transfer_error_lsb"] == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda found: Behaviour(found.currents[:-1], found.supply, RISE_NS, FALL_NS),
     "63 model codes against 64"),
    (lambda found: Behaviour(np.where(np.arange(64) == 9, np.nan, found.currents),
                             found.supply, RISE_NS, FALL_NS), "model transfer is not finite"),
    (lambda found: Behaviour(found.currents, found.supply, math.nan, FALL_NS),
     "settle times of nan ns"),
    (lambda found: Behaviour(found.currents, -found.supply, RISE_NS, FALL_NS),
     "supply current of -"),
])
def test_garbled_model_behaviour_fails(change, message):
    with pytest.raises(ModelError, match=message):
        veriloga.compare_behaviour(change(model()), transistor())


def test_transistor_transfer_that_does_not_rise_fails():
    currents, supply = hand_transfer()
    falling = Behaviour(currents[::-1], supply, RISE_NS, FALL_NS)
    with pytest.raises(ModelError, match="does not rise"):
        veriloga.compare_behaviour(model(), falling)


def test_check_command_exit_codes(tmp_path, capsys):
    assert veriloga.main(["check", "--model", str(tmp_path), "--char", str(tmp_path)]) == 1
    assert "dartile.views.veriloga: cannot read" in capsys.readouterr().err


# the model on the real build

@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("veriloga")
    source, osdi = veriloga.write(PHASE_WEIGHT, CHAR, folder)
    figures = veriloga.run_model(PHASE_WEIGHT, osdi, folder / "run")
    return folder, source, osdi, figures


def parameter(text, name):
    match = re.search(rf"parameter real {name} = (\S+) ", text)
    return float(match.group(1))


@pytest.mark.views
def test_built_model_is_what_the_generator_writes(model_runs):
    _, source, _, _ = model_runs
    assert BUILT_MODEL.read_text() == source.read_text()


@pytest.mark.views
def test_parameters_come_from_the_characterisation_runs(model_runs):
    _, source, _, _ = model_runs
    text = source.read_text()
    step = veriloga.read_post(veriloga.point(CHAR / "step", "step") / "post.log")
    dc = veriloga.read_post(veriloga.point(CHAR / "dc", "dc") / "post.log")
    assert parameter(text, "decoder_delay") == pytest.approx(step["decoder_delay_ns"] * 1e-9,
                                                             rel=1e-5)
    assert parameter(text, "wiring_capacitance") == pytest.approx(step["c_wiring_pf"] * 1e-12,
                                                                  rel=1e-5)
    # idd_ua is the largest supply current, which is at code 0, where the
    # 63 units go to VSS
    assert parameter(text, "bias_current") == pytest.approx(
        (dc["idd_ua"] - 10 - 63 * 5) * 1e-6, abs=1e-9)
    assert parameter(text, "load_resistance") == 5000


@pytest.mark.views
def test_model_meets_the_transistor_level(model_runs):
    folder, _, _, _ = model_runs
    figures, failures = veriloga.compare(folder / "run", CHAR)
    assert failures == []
    assert figures["transfer_error_lsb"] < veriloga.TRANSFER_LIMIT
    assert veriloga.main(["check", "--model", str(folder / "run"), "--char", str(CHAR)]) == 0


@pytest.mark.views
def test_rising_settle_time_by_hand(model_runs):
    _, source, _, figures = model_runs
    text = source.read_text()
    capacitance = 1e-12 + parameter(text, "wiring_capacitance")
    delay = parameter(text, "decoder_delay")
    hand = (math.log(2 * 63) * 5000 * capacitance + delay) * 1e9
    assert figures["settle_rise_ns"] == pytest.approx(hand, rel=0.03)
    assert figures["rl_ohm"] == pytest.approx(5000, rel=1e-6)


@pytest.mark.views
def test_decoder_delay_against_its_parameter(model_runs):
    _, source, _, figures = model_runs
    delay = parameter(source.read_text(), "decoder_delay") * 1e9
    assert figures["decoder_delay_ns"] == pytest.approx(delay, rel=0.02)


@pytest.mark.views
def test_reference_current_scales_the_model_as_the_transistor_level(model_runs, tmp_path):
    _, _, osdi, _ = model_runs
    raised = veriloga.point(CHAR / "dc_iref", "dc")
    current = veriloga.run_settings(raised)["iref"]
    deck = veriloga.inline(ROOT / "build" / "bench" / "dc.sp")
    assert deck.count(".param iref=1e-05") == 1
    veriloga.run_deck(deck.replace(".param iref=1e-05", f".param iref={current:g}"),
                      tmp_path, PHASE_WEIGHT, osdi, "raised reference")
    model_figures = measure.dc(tmp_path)
    transistor_figures = veriloga.read_post(raised / "post.log")
    assert model_figures["ifs_ua"] == pytest.approx(transistor_figures["ifs_ua"], rel=0.005)
    assert model_figures["idd_ua"] == pytest.approx(transistor_figures["idd_ua"], rel=0.005)
    assert veriloga.code_zero(tmp_path)[1] == pytest.approx(veriloga.code_zero(raised)[1],
                                                           abs=1e-3)


FAULT_SCRIPTS = ("veriloga_ignored_bit.py", "veriloga_swapped_bits.py")


@pytest.mark.parametrize("script", FAULT_SCRIPTS)
def test_fault_script_says_it_is_a_deliberate_bug(script):
    assert (FAULTS / script).read_text().splitlines()[0].startswith("# Deliberate test bug:")


@pytest.mark.parametrize("script", FAULT_SCRIPTS)
def test_fault_script_without_its_line_fails(tmp_path, script):
    path = tmp_path / "model.va"
    path.write_text("module empty;\nendmodule\n")
    result = subprocess.run([sys.executable, str(FAULTS / script), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert path.read_text() == "module empty;\nendmodule\n"


@pytest.mark.views
@pytest.mark.parametrize("script, code", [("veriloga_ignored_bit.py", 1),
                                          ("veriloga_swapped_bits.py", 8)])
def test_planted_fault_fails_the_comparison(model_runs, tmp_path, script, code):
    _, source, _, _ = model_runs
    copy = tmp_path / source.name
    shutil.copy(source, copy)
    subprocess.run([sys.executable, str(FAULTS / script), str(copy)], check=True)
    assert copy.read_text() != source.read_text()
    osdi = veriloga.compile_model(copy, tmp_path / "phase_weight.osdi")
    veriloga.run_model(PHASE_WEIGHT, osdi, tmp_path / "run")
    figures, failures = veriloga.compare(tmp_path / "run", CHAR)
    assert "transfer" in kinds(failures)
    assert figures["transfer_error_lsb"] > 0.9
    model_currents = veriloga.behaviour(tmp_path / "run" / "dc", tmp_path / "run" / "step",
                                        probe=False).currents
    reference = veriloga.behaviour(veriloga.point(CHAR / "dc", "dc"),
                                   veriloga.point(CHAR / "step", "step"), probe=True).currents
    step = (reference[-1] - reference[0]) / 63
    assert abs(model_currents[code] - reference[code]) / step > 0.9
    assert veriloga.main(["check", "--model", str(tmp_path / "run"), "--char", str(CHAR)]) == 1
