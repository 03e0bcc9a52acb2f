import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dartile import kit, sizing, spec
from dartile.sizing import Device, SizingError

PHASE_WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)

CASES = Path(__file__).parent / "cases" / "sizing"
WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)


# mismatch coefficients

def test_mismatch_reads_good_copy():
    values = sizing.read_mismatch(CASES / "mismatch_good.lib")
    assert values.a_vt == pytest.approx(0.0045)
    assert values.a_beta == pytest.approx(0.004)
    assert values.sigma_w == pytest.approx(3e-9)
    assert values.sigma_l == pytest.approx(3e-9)


def test_mismatch_reads_kit():
    values = sizing.read_mismatch(kit.mismatch_lib())
    assert (values.a_vt, values.a_beta) == pytest.approx((0.0045, 0.004))


def test_mismatch_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_mismatch(tmp_path / "nokit_mismatch.lib")


def test_mismatch_garbled_line_fails():
    with pytest.raises(SizingError, match=r"mismatch_garbled.lib:2: cannot read"):
        sizing.read_mismatch(CASES / "mismatch_garbled.lib")


def test_mismatch_missing_coefficient_fails():
    with pytest.raises(SizingError, match="sg13g2_hv_pmos_factuo_mm"):
        sizing.read_mismatch(CASES / "mismatch_missing.lib")


def test_rppd_worst_case_scale():
    assert sizing.rppd_worst_scale() == pytest.approx(286 / 260)


def test_missing_section_fails():
    with pytest.raises(SizingError, match="no .param lines in section res_nokit"):
        sizing.read_params(kit.model_dir() / "cornerRES.lib", "res_nokit")


# formula and grid

def test_sigma_formula():
    mismatch = sizing.Mismatch(0.0045, 0.004, 3e-9, 3e-9)
    expected = np.hypot(4.6 * 0.0045, 0.004) / np.sqrt(8.0)
    assert sizing.sigma_unit(4.6, Device(4.0, 2.0), mismatch) == pytest.approx(expected)


def test_snap():
    assert sizing.snap(3.764) == 3.76
    assert sizing.snap(3.766) == 3.77
    assert sizing.snap(3.761, up=True) == 3.77
    assert sizing.snap(3.76, up=True) == 3.76


def test_fingers():
    device = sizing.fingered(8.361, 0.5, 3.76)
    assert (device.ng, device.w, device.l) == (3, 8.37, 0.5)
    assert round(device.finger * 100) == pytest.approx(device.finger * 100)
    assert sizing.fingered(3.0, 0.5, 3.76).ng == 1


def test_crossing():
    values = np.array([0.0, 1.0, 2.0, 4.0])
    assert sizing.crossing(values, 3.0) == pytest.approx(2.5)
    assert sizing.sample(np.array([10.0, 20.0, 30.0, 50.0]), 2.5) == pytest.approx(40.0)
    with pytest.raises(SizingError):
        sizing.crossing(values, 5.0)
    with pytest.raises(SizingError):
        sizing.crossing(values, -1.0)


IDS = "@n.xa.nsg13_hv_pmos[ids]"


def write_sweep(folder, points):
    rows = "".join(f" {value:.6f} {1e-6 * (index + 1):g}\n" for index, value in enumerate(points))
    (folder / "out.txt").write_text(f" v-sweep {IDS}\n" + rows)


def test_sweep_output_missing_fails(tmp_path):
    with pytest.raises(SizingError, match="no sweep output"):
        sizing.read_sweep(tmp_path, [IDS], 3.3, 0.0, 0.01)


def test_sweep_output_wrong_columns_fails(tmp_path):
    (tmp_path / "out.txt").write_text(
        " v-sweep @n.xb.nsg13_hv_pmos[ids]\n 0 1e-6\n 1 2e-6\n")
    with pytest.raises(SizingError, match="unexpected columns"):
        sizing.read_sweep(tmp_path, [IDS], 0.0, 1.0, 1.0)


def test_sweep_of_one_row_fails(tmp_path):
    write_sweep(tmp_path, [3.3])
    with pytest.raises(SizingError, match="1 rows of sweep output"):
        sizing.read_sweep(tmp_path, [IDS], 3.3, 0.0, 0.01)


@pytest.mark.parametrize("last, ends", [(0.0049, True), (0.0051, False)])
def test_sweep_that_ends_early_fails(tmp_path, last, ends):
    write_sweep(tmp_path, [3.3, 1.0, last])
    if ends:
        scale, columns = sizing.read_sweep(tmp_path, [IDS], 3.3, 0.0, 0.01)
        assert list(scale) == [3.3, 1.0, last] and len(columns[IDS]) == 3
    else:
        with pytest.raises(SizingError, match="the sweep ends at 0.0051 V, not 0 V"):
            sizing.read_sweep(tmp_path, [IDS], 3.3, 0.0, 0.01)


@pytest.mark.parametrize("first, last, step, end", [
    (0.0, 0.86625, 0.0005, 0.8665),
    (0.0, 1.46685, 0.0005, 1.467),
    (0.0, 1.8195, 0.0005, 1.8195),
    (0.0, 0.0001, 0.0005, 0.0005),
    (3.3, 0.0, 0.01, 0.0),
    (3.0, 0.0, 0.002, 0.0),
    (3.127, 0.0, 0.01, -0.003),
])
def test_sweep_end_lies_on_the_step_at_or_past_the_end_asked(first, last, step, end):
    assert sizing.sweep_end(first, last, step) == pytest.approx(end, abs=1e-12)


@pytest.mark.parametrize("points, passes", [
    ([0.0, 0.5, 0.8665], True),
    ([0.0, 0.5, 0.866], False),
])
def test_sweep_to_an_end_off_its_step(tmp_path, points, passes):
    # ngspice stops on the last whole step, 0.866 V for an end of 0.86625 V
    end = sizing.sweep_end(0.0, 0.86625, 0.0005)
    write_sweep(tmp_path, points)
    if passes:
        scale, _columns = sizing.read_sweep(tmp_path, [IDS], 0.0, end, 0.0005)
        assert scale[-1] == pytest.approx(0.8665)
    else:
        with pytest.raises(SizingError, match="the sweep ends at 0.866 V, not 0.8665 V"):
            sizing.read_sweep(tmp_path, [IDS], 0.0, end, 0.0005)


def fake_ngspice(monkeypatch, decks):
    """A stand-in for ngspice that writes a linear sweep from the deck's dc line."""
    def run(deck, folder):
        decks.append(deck)
        line = next(line for line in deck.splitlines() if line.startswith("dc "))
        _dc, _source, first, last, step = line.split()
        count = round((float(last) - float(first)) / float(step)) + 1
        points = [float(first) + index * float(step) for index in range(count)]
        vectors = next(line for line in deck.splitlines()
                       if line.startswith("wrdata")).split()[2:]
        folder.mkdir(parents=True, exist_ok=True)
        rows = "".join(" ".join(f"{value + 0.1 * column:.6f}"
                                for column in range(len(vectors) + 1)) + "\n"
                       for value in points)
        (folder / "out.txt").write_text(" v-sweep " + " ".join(vectors) + "\n" + rows)
    monkeypatch.setattr(kit, "run_ngspice", run)


def test_switch_sweep_runs_past_an_end_off_its_step_and_drops_that_point(monkeypatch, tmp_path):
    decks = []
    fake_ngspice(monkeypatch, decks)
    drain, sources = sizing.switch_sources(tmp_path, "switch", 3.0, 0.86625,
                                           [(Device(4.0, 0.4), 40e-6)])
    assert "dc vd 0 0.866500 0.0005" in decks[0]
    assert drain[-1] == pytest.approx(0.866) and len(drain) == len(sources[0]) == 1733


def test_sweep_that_starts_elsewhere_fails(tmp_path):
    write_sweep(tmp_path, [0.0, 0.5, 1.82])
    with pytest.raises(SizingError, match="the sweep starts at 0 V, not 3.3 V"):
        sizing.read_sweep(tmp_path, [IDS], 3.3, 0.0, 0.01)


# transfer and yield

def test_code_matrix():
    matrix = sizing.code_matrix(WEIGHTS, 3)
    assert matrix.shape == (64, 63)
    assert np.array_equal(matrix.sum(axis=1), np.arange(64))
    assert np.array_equal(np.nonzero(matrix[7])[0], np.arange(56, 63))
    assert np.array_equal(np.nonzero(matrix[8])[0], np.arange(0, 8))
    assert np.array_equal(np.nonzero(matrix[9])[0], np.append(np.arange(8), 62))


def test_code_matrix_bad_weights_fail():
    with pytest.raises(SizingError):
        sizing.code_matrix((8, 8, 8, 8, 8, 8, 4, 4, 2, 1), 3)
    with pytest.raises(SizingError):
        sizing.code_matrix((8, 8, 8, 8, 8, 8, 8, 4, 2, 2), 3)


def steps_to_currents(steps):
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_dnl_largest_first_or_last():
    early = np.ones(63)
    early[5] += 0.4
    early[40] -= 0.2
    early[41] -= 0.2
    late = np.ones(63)
    late[5] += 0.2
    late[6] += 0.2
    late[40] -= 0.4
    for steps in (early, late):
        _monotonic, dnl, _inl = sizing.linearity(steps_to_currents(steps))
        assert dnl[0] == pytest.approx(0.4)


def test_inl_largest_first_or_last_per_die():
    ideal = np.arange(64.0)
    first, last = ideal.copy(), ideal.copy()
    first[10] += 0.3
    first[50] -= 0.2
    last[10] -= 0.2
    last[50] += 0.25
    _monotonic, _dnl, inl = sizing.linearity(np.vstack([first, last]))
    assert inl == pytest.approx([0.3, 0.25])


def test_monotonic():
    flat = np.ones(63)
    flat[20] = 0.0
    flat[21] = 2.0
    falling = np.ones(63)
    falling[20] = -0.1
    falling[21] = 2.1
    monotonic, _dnl, _inl = sizing.linearity(np.vstack([
        steps_to_currents(np.ones(63)), steps_to_currents(flat), steps_to_currents(falling)]))
    assert list(monotonic) == [True, False, False]


def test_yield_without_mismatch_is_one():
    fractions = sizing.yield_fractions(0.0, WEIGHTS, 3, 2, dies=200)
    assert fractions == {"monotonic": 1.0, "dnl": 1.0, "inl": 1.0, "full_scale": 1.0,
                         "all": 1.0}


def test_yield_with_large_sigma_is_low():
    fractions = sizing.yield_fractions(0.1, WEIGHTS, 3, 2, dies=2000)
    assert fractions["full_scale"] < 0.6
    assert fractions["all"] <= min(value for key, value in fractions.items() if key != "all")
    assert fractions["all"] < 0.1


def test_yield_full_scale_follows_reference():
    # sigma(FS) = sigma_u * sqrt(1/2 + 1/63) with the two reference units
    sigma = 0.05
    expected = 1 - math.erfc(0.05 / (sigma * math.sqrt(0.5 + 1 / 63)) / math.sqrt(2))
    fractions = sizing.yield_fractions(sigma, WEIGHTS, 3, 2, dies=20000)
    assert fractions["full_scale"] == pytest.approx(expected, abs=0.01)


# picks

def candidate(area, fraction):
    return {"device": Device(area, 1.0), "yield": {"all": fraction}}


def test_smallest_passing_either_order():
    small_bad, mid_good, big_good = candidate(1.0, 0.9), candidate(2.0, 0.9995), candidate(8.0, 1.0)
    for order in ([small_bad, mid_good, big_good], [big_good, mid_good, small_bad]):
        assert sizing.smallest_passing(order) is mid_good


@pytest.mark.parametrize("fraction, passes", [(0.999, True), (0.99899, False)])
def test_smallest_passing_at_the_yield_target(fraction, passes):
    if passes:
        assert sizing.smallest_passing([candidate(1.0, fraction)])["yield"]["all"] == fraction
    else:
        with pytest.raises(SizingError, match="^unit_current: "):
            sizing.smallest_passing([candidate(1.0, fraction)])


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_passing_none_fails_naming_the_unit_current(order):
    with pytest.raises(SizingError, match=r"^unit_current: no source candidate .* "
                                          r"\(best 0.99800 at W 2 um, L 1 um\)") as error:
        sizing.smallest_passing([candidate(1.0, 0.99), candidate(2.0, 0.998)][::order])
    assert error.value.field == "unit_current"


def test_smallest_width_either_order():
    highest = [(5.45, 1.9202), (5.46, 1.9199), (5.47, 1.9197)]
    assert sizing.smallest_width(dict(highest), 1.92) == 5.46
    assert sizing.smallest_width(dict(reversed(highest)), 1.92) == 5.46
    assert sizing.smallest_width({5.46: 1.92, 5.45: 1.9200001}, 1.92) == 5.46


def fake_switch(monkeypatch, coarse_answer, fine_answer, target=1.91):
    """Switch drops that meet TARGET from COARSE_ANSWER um in the coarse
    sweep and from FINE_ANSWER um in the fine windows, and the windows asked for."""
    windows = []

    def highest_sources(_out, name, _vdd, _vout, loads):
        answer = fine_answer if name.startswith("switch_fine") else coarse_answer
        if name.startswith("switch_fine"):
            windows.append(name)
        return ([target - 0.001 if device.w >= answer - 1e-9 else target + 0.01
                 for device, _current in loads], [0.0] * len(loads))

    monkeypatch.setattr(sizing, "switch_target", lambda *args: target)
    monkeypatch.setattr(sizing, "highest_sources", highest_sources)
    return windows


@pytest.mark.parametrize("answer, wide", [(16.0, False), (17.0, True), (32.0, True)])
def test_switch_wider_than_the_coarse_sweep(monkeypatch, answer, wide):
    asked = []
    fake_switch(monkeypatch, answer, answer - 0.03)
    original = sizing.highest_sources

    def recorded(out, name, vdd, vout, loads):
        asked.append(name)
        return original(out, name, vdd, vout, loads)

    monkeypatch.setattr(sizing, "highest_sources", recorded)
    assert sizing.size_switch(None, 3.0, 1.47, 64e-6)[0] == pytest.approx(answer - 0.03)
    assert ("switch_wide" in asked) == wide


def test_switch_past_the_widest_is_refused_naming_the_unit_current(monkeypatch):
    fake_switch(monkeypatch, 33.0, 32.97)
    with pytest.raises(SizingError, match=r"^unit_current: no switch width up to 32 um .* "
                                          r"with the 64 uA of the heaviest segment"):
        sizing.size_switch(None, 3.0, 1.47, 64e-6)


def test_switch_search_on_the_first_window(monkeypatch):
    windows = fake_switch(monkeypatch, 8.0, 7.87)
    assert sizing.size_switch(None, 3.0, 1.82, 40e-6)[0] == 7.87
    assert windows == ["switch_fine0"]


@pytest.mark.parametrize("fine, found", [(9.80, True), (9.90, False)])
def test_switch_search_within_and_past_its_windows(monkeypatch, fine, found):
    # the first window runs from 7.82 to 8.02 um and each next one 0.2 um up,
    # so 9.80 um lies in the last window allowed and 9.90 um past it
    windows = fake_switch(monkeypatch, 8.0, fine)
    if found:
        assert sizing.size_switch(None, 3.0, 1.82, 40e-6)[0] == fine
        assert len(windows) == sizing.SEARCH_WINDOWS
    else:
        with pytest.raises(SizingError, match="did not settle in 10 windows"):
            sizing.size_switch(None, 3.0, 1.82, 40e-6)
        assert len(windows) == sizing.SEARCH_WINDOWS


def test_smallest_width_none_fails():
    with pytest.raises(SizingError, match="no switch width"):
        sizing.smallest_width({1.0: 2.3, 2.0: float("inf")}, 1.92)


def test_room_just_inside_and_past():
    phase_weight = spec.load_named("phase_weight")
    per_ohm = sizing.full_code_out(phase_weight) / phase_weight.load_resistance
    largest = (3.0 - sizing.LEAST_HEADROOM) / per_ohm
    inside = dataclasses.replace(phase_weight, load_resistance=largest - 1.0)
    assert sizing.room(inside) == pytest.approx(3.0 - sizing.LEAST_HEADROOM - per_ohm)
    with pytest.raises(SizingError, match=r"^load.resistance: .* is above the maximum of "
                                          r"[0-9.]+ kOhm, because OUT at full code") as error:
        sizing.room(dataclasses.replace(phase_weight, load_resistance=largest + 1.0))
    assert error.value.field == "load.resistance"


def test_round_down_keeps_the_shown_maximum_inside():
    assert sizing.round_down(4081.63) == 4080
    assert sizing.round_down(875.9) == 875
    assert sizing.round_down(1.0) == 1.0


def test_twelve_kilohm_load_stops_on_headroom(tmp_path):
    twelve = spec.load(CASES / "phase_weight_12k.yaml")
    with pytest.raises(SizingError, match=r"^load.resistance: 12 kOhm is above the maximum "
                                          r"of 7.1 kOhm, because OUT at full code reaches "
                                          r"4\.37 V .* against the 3 V of supply.minimum"):
        sizing.size(twelve, tmp_path)
    assert not (tmp_path / "runs").exists()


def test_seven_bits_at_five_microamps_need_more_than_the_supply():
    seven = spec.load(CASES / "seven_bits_5ua.yaml")
    with pytest.raises(SizingError) as error:
        sizing.room(seven)
    assert str(error.value) == (
        "load.resistance: 5 kOhm is above the maximum of 3.52 kOhm, because OUT at full code "
        "reaches 3.67 V at res_wcs with full scale 5 % high, and the switch, cascode and "
        "source need at least 0.416 V more, 4.08 V against the 3 V of supply.minimum")


@pytest.mark.parametrize("resolution, microamps", [(6, 5), (7, 2), (8, 2)])
def test_room_of_shapes_just_inside_and_past(resolution, microamps):
    shape = dataclasses.replace(spec.load_named("phase_weight"), resolution=resolution,
                                unit_current=microamps * 1e-6,
                                reference_current=2 * microamps * 1e-6)
    per_ohm = sizing.full_code_out(shape) / shape.load_resistance
    largest = (3.0 - sizing.LEAST_HEADROOM) / per_ohm
    sizing.room(dataclasses.replace(shape, load_resistance=largest * 0.9999))
    with pytest.raises(SizingError, match=r"^load.resistance: .* V against the 3 V of "
                                          r"supply.minimum$"):
        sizing.room(dataclasses.replace(shape, load_resistance=largest * 1.0001))


def test_room_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        sizing.room(spec.load_named("phase_weight"))


def test_room_on_garbled_corners_fails(monkeypatch, tmp_path):
    (tmp_path / "cornerRES.lib").write_text(".lib res_typ\n.param rsh_rppd = 260\n.endl\n"
                                            ".lib res_wcs\n.param rsh_rppd = many\n.endl\n")
    monkeypatch.setattr(kit, "model_dir", lambda: tmp_path)
    with pytest.raises(SizingError, match="cornerRES.lib:5: cannot read the line") as error:
        sizing.room(spec.load_named("phase_weight"))
    assert error.value.field is None


def test_worst_either_order():
    assert sizing.worst([0.0999, 0.097, 0.091]) == 0.0999
    assert sizing.worst([0.091, 0.097, 0.0999]) == 0.0999


def test_reference_mismatch_alone_misses_full_scale():
    # a 1 um by 0.5 um source (sigma about 3 %) passes on linearity but not on full scale
    fractions = sizing.yield_fractions(0.03, PHASE_WEIGHTS, 3, 2, dies=4000)
    for name in ("monotonic", "dnl", "inl"):
        assert fractions[name] >= 0.999
    assert 0.95 < fractions["full_scale"] < 0.99
    assert fractions["all"] < sizing.YIELD_TARGET


def test_carry_dnl_without_mismatch_is_zero():
    assert np.allclose(sizing.carry_dnl(0.0, PHASE_WEIGHTS, 3, 2, 32, dies=5), 0.0)


def test_carry_dnl_spread_against_the_unit_count():
    # the 31 to 32 carry swaps 8 units for 7, so its sigma is sqrt(15) sigma(Iu)
    # less a little for the LSB taken from the same units
    dnl = sizing.carry_dnl(0.01, PHASE_WEIGHTS, 3, 2, 32, dies=20000)
    assert dnl.std() == pytest.approx(math.sqrt(15) * 0.01, rel=0.03)
    assert abs(dnl.mean()) < 0.002
    small = sizing.carry_dnl(0.01, PHASE_WEIGHTS, 3, 2, 4, dies=20000)
    assert small.std() == pytest.approx(math.sqrt(7) * 0.01, rel=0.03)


@pytest.mark.parametrize("code", [0, 64])
def test_carry_dnl_outside_the_codes_fails(code):
    with pytest.raises(SizingError, match=f"no step into code {code}"):
        sizing.carry_dnl(0.01, PHASE_WEIGHTS, 3, 2, code, dies=5)


def test_yield_needs_reference_units():
    with pytest.raises(SizingError, match="reference unit"):
        sizing.yield_fractions(0.01, PHASE_WEIGHTS, 3, 0, dies=10)


# headroom

def budget_with_margin(margin):
    vout, switch, cascode = 1.82, 0.10, 0.15
    source = (3.0 - margin - vout - switch - cascode - 2 * sizing.SATURATION_MARGIN
              - sizing.BIAS_ALLOWANCE - sizing.TEMPERATURE_ALLOWANCE)
    return sizing.headroom(vout, switch, cascode, source, 3.0)


def test_headroom_passes_inside_limit():
    budget = budget_with_margin(0.001)
    assert budget["margin_min"] == pytest.approx(0.001)
    assert budget["margin_stretch"] == pytest.approx(-0.299)


def test_headroom_fails_past_limit():
    with pytest.raises(SizingError, match=r"^load.resistance: headroom does not close at 3 V, "
                                          r"because OUT at full code reaches 1.820 V") as error:
        budget_with_margin(-0.001)
    assert error.value.field == "load.resistance"


# ngspice

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    phase_weight = spec.load_named("phase_weight")
    return phase_weight, sizing.size(phase_weight, out), out


@pytest.mark.slow
def test_sizing_outputs(sized):
    phase_weight, result, out = sized
    written = json.loads((out / "sizing.json").read_text())
    assert written["source"] == result["source"]
    for name in ("source", "cascode"):
        device = written[name]
        assert device["w_um"] >= sizing.W_MIN and device["l_um"] >= sizing.L_MIN
        finger = device["w_um"] / device["ng"] * 100
        assert finger == pytest.approx(round(finger), abs=1e-6)
    assert written["source"]["ng"] == 1
    assert written["cascode"]["ng"] == 1
    assert written["cascode"]["l_um"] < written["source"]["l_um"]
    assert written["switch_drop_v"] <= sizing.SWITCH_DROP_TARGET
    assert written["headroom"]["margin_3v0_v"] >= 0
    assert written["yield"]["doubled"]["all"] >= sizing.YIELD_TARGET
    assert 0.25 <= written["vdsat_v"]["source"]["ss"] <= 0.35
    assert written["vdsat_v"]["cascode"]["ss"] <= sizing.CASCODE_VDSAT + 0.005
    params = (out / "sizing.param").read_text()
    for name in ("source_w", "source_l", "source_ng", "cascode_w", "cascode_l", "cascode_ng",
                 "vcas_drop", "vout_worst", "vout_full_scale", "switch_l", "switch_w8",
                 "switch_w1", "load_r"):
        assert f" {name}=" in params
    assert (out / "gmid_tt.csv").read_text().count("\n") > 6 * 300
    assert "margin at 2.7 V" in (out / "report.txt").read_text()


@pytest.mark.slow
def test_unit_monte_carlo_matches_formula(sized, tmp_path):
    phase_weight, result, _out = sized
    source = Device(result["source"]["w_um"], result["source"]["l_um"], result["source"]["ng"])
    cascode = Device(result["cascode"]["w_um"], result["cascode"]["l_um"],
                     result["cascode"]["ng"])
    samples = sizing.unit_monte_carlo(
        tmp_path, source, cascode, phase_weight.vdd_nominal, result["vsg_source_v"]["tt"],
        result["vcas_drop_v"], result["vout_worst_v"] + result["switch_drop_v"], samples=200)
    assert len(samples) == 200
    assert len(np.unique(samples)) == 200
    assert samples.mean() == pytest.approx(phase_weight.unit_current, rel=0.03)
    spread = samples.std(ddof=1) / samples.mean()
    assert spread > 0
    assert spread == pytest.approx(result["sigma_iu"], rel=0.15)


@pytest.mark.slow
def test_unit_monte_carlo_seeds(sized, tmp_path):
    _spec, result, _out = sized
    source = Device(result["source"]["w_um"], result["source"]["l_um"])
    cascode = Device(result["cascode"]["w_um"], result["cascode"]["l_um"],
                     result["cascode"]["ng"])
    bias = (3.3, result["vsg_source_v"]["tt"], result["vcas_drop_v"], 1.9)
    first = sizing.unit_monte_carlo(tmp_path / "a", source, cascode, *bias, samples=8, runs=2)
    again = sizing.unit_monte_carlo(tmp_path / "b", source, cascode, *bias, samples=8, runs=2)
    other = sizing.unit_monte_carlo(tmp_path / "c", source, cascode, *bias, samples=8, runs=2,
                                    seed=50)
    assert np.array_equal(first, again)
    assert not np.any(np.isin(first, other))


@pytest.mark.slow
def test_switch_drop_against_forced_current(sized, tmp_path):
    # a second simulation: 40 uA forced into the switch source, read at the operating point
    _spec, result, _out = sized
    width, vout = result["switch"]["unary_w_um"], result["vout_worst_v"]
    text = "\n".join([
        "* unary switch with its current forced",
        f".lib {kit.model_dir()}/cornerMOShv.lib mos_ss",
        ".option reltol=1e-6",
        "vwell b 0 3.0", "vgate g 0 0", f"vout d 0 {vout:.6f}",
        "isegment 0 s 40u",
        f"xswitch d g s b sg13_hv_pmos w={width:g}u l=0.4u ng=1",
        ".control", "op", "let drop = v(s) - v(d)", 'echo "drop = $&drop"', ".endc", ".end", ""])
    log = kit.run_ngspice(text, tmp_path)
    drop = float(log.split("drop = ")[1].split()[0])
    assert drop == pytest.approx(result["switch_drops_v"]["unary"], rel=0.02)


@pytest.mark.slow
def test_output_line_by_hand(sized):
    # 315 uA + 5 % into 5 kOhm at 286 over 260 Ohm/sq
    _spec, result, _out = sized
    assert result["vout_worst_v"] == pytest.approx(330.75e-6 * 5e3 * 286 / 260, rel=0.002)


def test_distinct_samples_pass():
    values = np.array([5.01e-6, 4.98e-6, 5.00e-6])
    assert sizing.distinct(values, 3) is values


@pytest.mark.parametrize("values, samples, message", [
    ([5.0e-6, 5.0e-6, 5.0e-6], 3, "not all distinct"),
    ([5.01e-6, 4.98e-6, 5.01e-6], 3, "not all distinct"),
    ([5.01e-6, 4.98e-6], 3, "2 unit Monte Carlo samples, expected 3"),
    ([5.01e-6], 1, "at least 2")])
def test_equal_or_missing_samples_fail(values, samples, message):
    with pytest.raises(SizingError, match=message):
        sizing.distinct(np.array(values), samples)


@pytest.mark.slow
def test_unit_monte_carlo_without_mismatch_fails(sized, tmp_path):
    # the same deck at the tt corner draws no mismatch, so every unit is equal
    _spec, result, _out = sized
    source = Device(result["source"]["w_um"], result["source"]["l_um"])
    cascode = Device(result["cascode"]["w_um"], result["cascode"]["l_um"])
    with pytest.raises(SizingError, match="not all distinct"):
        sizing.unit_monte_carlo(tmp_path, source, cascode, 3.3, result["vsg_source_v"]["tt"],
                                result["vcas_drop_v"], 1.9, samples=8, runs=2, corner="tt")


def test_op_output_with_two_rows_fails(tmp_path):
    (tmp_path / "out.txt").write_text("v-sweep @n.xa.nsg13_hv_pmos[ids]\n0 1e-6\n1 2e-6\n")
    with pytest.raises(SizingError, match="2 rows of op output"):
        sizing.read_op(tmp_path, ["@n.xa.nsg13_hv_pmos[ids]"])
    (tmp_path / "out.txt").write_text("v-sweep @n.xa.nsg13_hv_pmos[ids]\n0 1e-6\n")
    assert sizing.read_op(tmp_path, ["@n.xa.nsg13_hv_pmos[ids]"]) == (
        0.0, {"@n.xa.nsg13_hv_pmos[ids]": 1e-6})


@pytest.mark.slow
def test_low_full_scale_sizes_a_saturated_switch(tmp_path):
    # at 2 kOhm OUT stays under the switch threshold, so its source sits about
    # one VSG up whatever the width, and the budget is held on that voltage
    low = spec.load(CASES / "phase_weight_2k.yaml")
    result = sizing.size(low, tmp_path)
    vout = result["vout_worst_v"]
    assert vout == pytest.approx(330.75e-6 * 2e3 * 286 / 260, rel=0.002)
    assert result["switch_drop_v"] > 0.3
    assert result["switch_source_limit_v"] > vout + sizing.SWITCH_DROP_TARGET
    assert vout + result["switch_drop_v"] <= result["switch_source_limit_v"] + 1e-9
    assert result["headroom"]["margin_3v0_v"] > 0.5


@pytest.mark.slow
def test_high_full_scale_holds_the_drop(sized):
    _spec, result, _out = sized
    vout = result["vout_worst_v"]
    assert result["switch_source_limit_v"] == pytest.approx(vout + sizing.SWITCH_DROP_TARGET)
    assert 0.08 <= result["switch_drop_v"] <= sizing.SWITCH_DROP_TARGET
