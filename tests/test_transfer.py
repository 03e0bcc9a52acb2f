import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dartile import benches, measure
from dartile.measure import MACRO_COLUMNS, OP_COLUMNS, MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
VDD = 3.3
VCAS = 1.5
UNIT = 5e-6
ZERO = 0.1e-6
LOAD = 5100.0
SUPPLY = 330e-6
LSB_V = UNIT * LOAD
UNARY = 3

INPUTS = measure.input_names(6)
DC_COLUMNS = OP_COLUMNS + INPUTS + MACRO_COLUMNS
STEP_COLUMNS = measure.STEP_COLUMNS + INPUTS + ("v(xdut.g3)",) + MACRO_COLUMNS
DC_CODES = benches.dc_codes(6)
MC_CODES = benches.superposition_codes(6, UNARY)
STEP_CODES = benches.step_codes(6, UNARY)
STEP_DC_CODES = benches.step_dc_codes(6, UNARY)
MACRO = measure.Macro(6, UNARY, UNIT)

DC_HOLD = 2e-6
DC_EDGE = 10e-9
STEP_HOLDS = (20e-9, 300e-9, 150e-9, 150e-9, 150e-9, 150e-9, 150e-9)
STEP_EDGE = 0.5e-9
# G3 starts to move this long after the input edge's 50% point and takes
# G3_RAMP, so it crosses VDD/2 1.2 ns after the edge
G3_START = 1.0e-9
G3_RAMP = 0.4e-9
# settling estimate: a hand-made extracted macro whose OUT and segment nodes
# carry 100 fF to other nets
HAND_NETLIST = """* hand-made extracted macro
.subckt phase_weight VDD VSS IREF D5 D4 D3 D2 D1 D0 OUT RTN
X0 OUT g3 seg3 VDD sg13_hv_pmos w=2u l=0.4u
C0 OUT VSS 20f
C1 seg3 VDD 0.05p
C2 VDD seg0 30e-15
C3 OUT seg3 100f
C4 vg VSS 1p
.ends
"""
WIRING = 100e-15


# writers of bench files

def _write(path, names, rows):
    text = " ".join(names) + "\n"
    text += "".join(" ".join(f"{value:.10g}" for value in row) + "\n" for row in rows)
    Path(path).write_text(text)
    return path


def _bits(code, resolution=6):
    return [VDD * (code >> bit & 1) for bit in reversed(range(resolution))]


def ideal(code):
    return ZERO + UNIT * code


def write_quasi_static(path, codes, currents, supply=SUPPLY, macro=MACRO):
    """Two rows a hold, the value of a code held from just after its edge to
    the start of the next one."""
    supply = np.broadcast_to(supply, (len(codes),))
    rows = []
    for index, (code, current, draw) in enumerate(zip(codes, currents, supply)):
        start = index * DC_HOLD + (DC_EDGE if index else 0.0)
        for time in (start, (index + 1) * DC_HOLD):
            rows.append([time, VDD, VCAS, current * LOAD, current, -draw,
                         *_bits(code, macro.resolution), macro.unit_current, macro.unary_msbs])
    names = OP_COLUMNS + macro.inputs + MACRO_COLUMNS
    return _write(path, ("time",) + names, rows)


def write_dc(folder, currents, supply=SUPPLY):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_quasi_static(folder / "dc_tran.txt", DC_CODES, currents, supply)
    return folder


def write_mc(folder, currents):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_quasi_static(folder / "mc_tran.txt", MC_CODES, currents)
    return folder


def pole(tau, delay, tail=None):
    """Single-pole settling from the level at the edge to the final one,
    starting DELAY after the edge; TAIL (amplitude, time constant) adds a
    slow mode that leaves the output short of the final level."""
    def shape(since, start, final):
        moving = np.maximum(since - delay, 0.0)
        level = final + (start - final) * np.exp(-moving / tau)
        if tail:
            amplitude, slow = tail
            level -= np.where(since > delay, amplitude * np.exp(-moving / slow), 0.0)
        return level
    shape.corners = (delay,)
    return shape


def vertices(*points):
    """Piecewise linear v(out) through (time since the edge, volts)."""
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])

    def shape(since, start, final):
        return np.interp(since, times, levels)
    shape.corners = tuple(times)
    return shape


def step_levels(shift=None):
    levels = {code: ideal(code) * LOAD for code in STEP_DC_CODES}
    for code, volts in (shift or {}).items():
        levels[code] += volts
    return levels


def glitch_shapes():
    """The hand-made glitches: at 31 to 32 a dip of 10 mV below the band and
    a rise through it to 5 mV above, at 7 to 8 a 20 mV triangle above it."""
    v7, v8, v31, v32 = (ideal(code) * LOAD for code in (7, 8, 31, 32))
    rise = 10e-3 / 1e-9
    peak = 3e-9 + (10e-3 + (v32 - v31) + 5e-3) / rise
    return {(31, 32): vertices((1e-9, v31), (3e-9, v31 - 10e-3), (peak, v32 + 5e-3),
                               (peak + 2e-9, v32)),
            (7, 8): vertices((2e-9, v7), (3e-9, v8), (5e-9, v8 + 20e-3), (9e-9, v8))}


def write_step(folder, shapes=None, op_levels=None, holds=STEP_HOLDS, codes=STEP_CODES,
               g3_fall=True):
    """A step run: the inputs step through CODES, v(out) follows SHAPES
    (transition -> shape; a fast pole where none is given) and each op file
    holds the DC level of its code from OP_LEVELS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = step_levels()
    op_levels = op_levels or levels
    write_quasi_static(folder / "step_dc.txt", STEP_DC_CODES,
                       [op_levels[code] / LOAD for code in STEP_DC_CODES])

    # grid: every breakpoint, 1 ns for 80 ns after each full-scale edge, 5 ns
    # elsewhere
    starts = np.cumsum((0.0,) + tuple(holds[:-1]))[1:]
    stop = sum(holds)
    shapes = shapes or {}
    transitions = list(zip(codes, codes[1:]))
    fast = pole(1e-9, 0.5e-9)
    grid = {0.0, stop} | set(np.arange(0.0, stop, 5e-9))
    for start, pair in zip(starts, transitions):
        middle = start + STEP_EDGE / 2
        grid |= {start, start + STEP_EDGE, middle + G3_START, middle + G3_START + G3_RAMP}
        grid |= {middle + corner for corner in shapes.get(pair, fast).corners}
        if pair in ((0, 63), (63, 0)):
            grid |= set(middle + np.arange(1e-9, 80e-9, 1e-9))
    time = np.array(sorted({round(value, 15) for value in grid if value <= stop}))

    # inputs and v(out), each transition starting from the level at its edge
    inputs = np.array([_bits(codes[0])] * len(time))
    out = np.full(len(time), levels[codes[0]])
    start_level = levels[codes[0]]
    ends = list(starts[1:]) + [stop]
    for start, end, (before, after) in zip(starts, ends, transitions):
        ramp = np.clip((time - start) / STEP_EDGE, 0.0, 1.0)[:, None]
        moving = np.array(_bits(before)) * (1 - ramp) + np.array(_bits(after)) * ramp
        inputs = np.where(time[:, None] >= start, moving, inputs)
        middle = start + STEP_EDGE / 2
        shape = shapes.get((before, after), fast)
        out = np.where(time >= middle, shape(time - middle, start_level, levels[after]), out)
        start_level = float(shape(np.array([end - middle]), start_level, levels[after])[0])

    # G3 is low while segment 3 is on, from code 32 up
    g3 = np.full(len(time), 0.0 if codes[0] >= 32 else VDD)
    for start, (before, after) in zip(starts, transitions):
        if (before >= 32) != (after >= 32):
            falls = (after >= 32) == g3_fall
            begin = start + STEP_EDGE / 2 + G3_START
            ramp = np.clip((time - begin) / G3_RAMP, 0.0, 1.0)
            g3 = np.where(time >= begin, VDD * (1 - ramp) if falls else VDD * ramp, g3)

    rows = np.column_stack([time, np.full(len(time), VDD), np.full(len(time), VCAS), out,
                            inputs, g3, np.full(len(time), UNIT), np.full(len(time), UNARY)])
    _write(folder / "step_tran.txt", ("time",) + STEP_COLUMNS, rows)
    (folder / "cells.spice").write_text(HAND_NETLIST)
    return folder


# the committed cases

PERTURBED = {8: 1.0e-6, 32: -1.5e-6, 44: 2.0e-6, 45: -4.0e-6}
SUPPLY_PEAKS = {17: 341e-6, 50: 339e-6}
BINARY_ALONE = (5.1e-6, 9.8e-6, 20.4e-6)
LINES = (40.2e-6, 39.7e-6, 40.5e-6, 39.9e-6, 40.1e-6, 40.3e-6, 39.6e-6)
RISE_POLE = (8e-9, 2.5e-9)
FALL_POLE = (6e-9, 2e-9)


def known_currents():
    return [ideal(code) + PERTURBED.get(code, 0.0) for code in DC_CODES]


def supply_draw(peaks):
    return [peaks.get(code, SUPPLY) for code in DC_CODES]


def linear_currents():
    return [ZERO + sum(current for bit, current in enumerate(BINARY_ALONE) if code >> bit & 1)
            + sum(LINES[:code >> 3]) for code in DC_CODES]


def write_cases(folder):
    folder = Path(folder)
    write_dc(folder / "dc_known", known_currents(), supply_draw(SUPPLY_PEAKS))
    full = linear_currents()
    write_mc(folder / "mc_linear", [full[code] for code in MC_CODES])
    write_step(folder / "step_pole", {(0, 63): pole(*RISE_POLE), (63, 0): pole(*FALL_POLE)}
               | glitch_shapes())
    return folder


def test_committed_cases_are_what_the_writers_give(tmp_path):
    written = write_cases(tmp_path)
    for path in sorted(written.rglob("*.*")):
        relative = path.relative_to(written)
        assert (CASES / relative).read_text() == path.read_text(), relative


def copy_case(tmp_path, name):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


# transfer against a hand calculation

KNOWN = [
    (8, 0.2, 0.2),
    (9, -0.2, 0.0),
    (32, -0.3, -0.3),
    (33, 0.3, 0.0),
    (44, 0.4, 0.4),
    (45, -1.2, -0.8),
    (46, 0.8, 0.0),
]


def read_holds(path, codes=DC_CODES):
    time, columns, vdd, _ = measure.read_transient(path, OP_COLUMNS)
    found = measure.transient_holds(time, columns, vdd, codes, names=INPUTS)
    return measure.hold_values(columns["i(vrtn)"], found)


def test_known_dnl_and_inl():
    lsb, dnl, inl = measure.transfer(read_holds(CASES / "dc_known" / "dc_tran.txt"))
    expected_dnl = np.zeros(63)
    expected_inl = np.zeros(64)
    for code, step, level in KNOWN:
        expected_dnl[code - 1] = step
        expected_inl[code] = level
    assert lsb == pytest.approx(UNIT)
    assert dnl == pytest.approx(expected_dnl, abs=1e-9)
    assert inl == pytest.approx(expected_inl, abs=1e-9)


def test_known_dc_figures():
    figures = measure.dc(CASES / "dc_known")
    assert list(figures) == ["dnl_lsb", "inl_lsb", "ifs_ua", "ifs_error_pct", "idd_ua",
                             "fine_up", "monotonic", "dnl_7_8", "dnl_31_32"]
    assert figures == {"dnl_lsb": pytest.approx(1.2), "inl_lsb": pytest.approx(0.8),
                       "ifs_ua": pytest.approx(315.1),
                       "ifs_error_pct": pytest.approx((315.1 / 315 - 1) * 100),
                       "idd_ua": pytest.approx(341),
                       "fine_up": 0, "monotonic": 0, "dnl_7_8": pytest.approx(0.2),
                       "dnl_31_32": pytest.approx(-0.3)}


def test_ideal_transfer_is_flat(tmp_path):
    figures = measure.dc(write_dc(tmp_path, [ideal(code) for code in DC_CODES]))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert (figures["monotonic"], figures["fine_up"]) == (1, 1)


@pytest.mark.parametrize("peaks", [{5: 352e-6, 60: 348e-6}, {5: 348e-6, 60: 352e-6}])
def test_largest_supply_current_is_reported(tmp_path, peaks):
    currents = [ideal(code) for code in DC_CODES]
    assert measure.dc(write_dc(tmp_path, currents, supply_draw(peaks)))["idd_ua"] == \
        pytest.approx(352)


@pytest.mark.parametrize("early, late", [(0.3e-6, -0.6e-6), (-0.6e-6, 0.3e-6)])
def test_largest_errors_are_reported_in_either_order(early, late):
    currents = np.array([ideal(code) for code in DC_CODES])
    currents[10] += early
    currents[50] += late
    figures = measure.linearity(currents, MACRO)
    assert figures["dnl_lsb"] == pytest.approx(0.12)
    assert figures["inl_lsb"] == pytest.approx(0.12)


@pytest.mark.parametrize("code, step, monotonic, fine",
                         [(20, -1e-6, 0, 0), (16, -1e-6, 0, 1), (20, 1e-6, 1, 1)])
def test_fine_steps_and_carries(tmp_path, code, step, monotonic, fine):
    # code 20 is a fine step inside MSB code 2, code 16 the carry from 15
    currents = [ideal(k) for k in DC_CODES]
    currents[code] = currents[code - 1] + step
    figures = measure.dc(write_dc(tmp_path, currents))
    assert (figures["monotonic"], figures["fine_up"]) == (monotonic, fine)


def test_transfer_needs_2_to_the_n_rising_currents():
    with pytest.raises(MeasureError, match="63 currents"):
        measure.transfer(np.arange(63.0))
    with pytest.raises(MeasureError, match="2 currents"):
        measure.transfer(np.arange(2.0))
    with pytest.raises(MeasureError, match="is not above"):
        measure.transfer(np.arange(64.0)[::-1])
    with pytest.raises(MeasureError, match="64 currents, expected 8"):
        measure.linearity(np.arange(64.0), measure.Macro(3, 1, UNIT))


# physical bounds

def bounds_row(**change):
    row = {"v(vdd)": VDD, "v(iref)": VCAS, "v(out)": 1.6, "i(vrtn)": 315e-6,
           "i(vsupply)": -SUPPLY}
    row.update(change)
    return {name: np.array([1.0, value]) if name != "v(vdd)" else np.array([VDD, value])
            for name, value in row.items()}


@pytest.mark.parametrize("name, value", [
    ("i(vrtn)", -0.1e-6), ("i(vrtn)", 1e-3), ("v(out)", VDD + 0.1), ("v(out)", -0.1),
    ("v(iref)", VDD + 0.1), ("v(iref)", -0.1), ("i(vsupply)", -2e-3), ("i(vsupply)", -1e-9)])
def test_value_at_a_bound_passes(name, value):
    columns = bounds_row(**{name: value})
    columns["i(vsupply)"][0] = -SUPPLY
    columns["i(vrtn)"][0] = 0.0
    measure.check_bounds(columns, [0, 41], "case")


@pytest.mark.parametrize("name, value, shown", [
    ("i(vrtn)", -0.101e-6, "i(vrtn) of -0.101 uA"), ("i(vrtn)", 1.001e-3, "i(vrtn) of 1001 uA"),
    ("v(out)", VDD + 0.101, "v(out) of 3.401 V"), ("v(out)", -0.101, "v(out) of -0.101 V"),
    ("v(iref)", VDD + 0.101, "v(iref) of 3.401 V"), ("v(iref)", -3e15, "v(iref) of -3e+15 V"),
    ("i(vsupply)", -2.001e-3, "supply current of 2001 uA"),
    ("i(vsupply)", 0.0, "supply current of 0 uA"),
    ("v(out)", math.nan, "v(out) is nan"), ("i(vrtn)", math.inf, "i(vrtn) is inf")])
def test_value_just_past_a_bound_fails(name, value, shown):
    columns = bounds_row(**{name: value})
    columns["i(vsupply)"][0] = -SUPPLY
    columns["i(vrtn)"][0] = 0.0
    with pytest.raises(MeasureError, match=rf"case: {re.escape(shown)}.* code 41"):
        measure.check_bounds(columns, [0, 41], "case")


def _set_column(path, column, value, where):
    """Set COLUMN of every row for which WHERE(row values) holds."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    for number, line in enumerate(lines[1:], 1):
        words = line.split()
        if where([float(word) for word in words]):
            words[index] = f"{value:.10g}"
            lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def _code_of(row):
    return sum(1 << bit for bit, value in zip((5, 4, 3, 2, 1, 0), row[-8:-2]) if value > VDD / 2)


def test_false_operating_point_is_refused(tmp_path):
    folder = copy_case(tmp_path, "dc_known")
    _set_column(folder / "dc_tran.txt", "v(iref)", -3e15, lambda row: _code_of(row) == 36)
    with pytest.raises(MeasureError, match=r"v\(iref\) of -3e\+15 V at code 36"):
        measure.dc(folder)


def test_current_outside_bounds_only_at_an_edge_passes(tmp_path):
    folder = copy_case(tmp_path, "dc_known")
    path = folder / "dc_tran.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index("i(vrtn)")
    words = lines[3].split()
    words[index] = "-1.836e-07"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    measure.dc(folder)

    words = lines[4].split()
    words[index] = "-1.836e-07"
    lines[4] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"i\(vrtn\) of -0.1836 uA at code 1"):
        measure.dc(folder)


def test_false_operating_point_of_an_op_file_is_refused(tmp_path):
    folder = copy_case(tmp_path, "step_pole")
    _set_column(folder / "step_dc.txt", "v(iref)", -3e15, lambda row: _code_of(row) == 31)
    with pytest.raises(MeasureError, match=r"step_dc.txt: v\(iref\) of -3e\+15 V at code 31"):
        measure.step(folder)


# superposition

def test_superposition_codes_follow_the_segmentation():
    assert MC_CODES == (0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56)


def test_superposition_of_a_linear_transfer_is_exact():
    full = measure.superpose(read_holds(CASES / "mc_linear" / "mc_tran.txt", codes=MC_CODES))
    assert full == pytest.approx(np.array(linear_currents()), rel=1e-9, abs=0)


def test_mc_figures_equal_the_full_sweep(tmp_path):
    sample = measure.mc(CASES / "mc_linear", 0.5)
    sweep = measure.dc(write_dc(tmp_path, linear_currents()))
    assert list(sample) == ["good", "dnl_lsb", "inl_lsb", "dnl_7_8", "dnl_31_32", "ifs_ua"]
    for name in ("dnl_lsb", "inl_lsb", "dnl_7_8", "dnl_31_32", "ifs_ua"):
        assert sample[name] == pytest.approx(sweep[name], rel=1e-9), name
    assert sample["good"] == 1
    assert sample["dnl_lsb"] > 0.01


def test_dnl_limit_of_a_good_sample():
    dnl = measure.mc(CASES / "mc_linear", 10)["dnl_lsb"]
    assert measure.mc(CASES / "mc_linear", dnl)["good"] == 1
    assert measure.mc(CASES / "mc_linear", np.nextafter(dnl, 0))["good"] == 0


def test_non_monotonic_sample_is_not_good():
    currents = np.array([ideal(code) for code in MC_CODES])
    currents[MC_CODES.index(32)] -= 6e-6
    figures = measure.mc_figures(measure.superpose(currents), 5, MACRO)
    assert figures["dnl_lsb"] < 5
    assert figures["good"] == 0


@pytest.mark.parametrize("limit", [0.0, -0.5, math.nan, math.inf])
def test_unusable_dnl_limit_fails(limit):
    with pytest.raises(MeasureError, match="DNL limit"):
        measure.mc(CASES / "mc_linear", limit)


# settling, hold error, glitch and delay against hand calculations

def pole_settle(tau, delay):
    return (delay + tau * math.log(126)) * 1e9


def test_single_pole_settles_in_ln126_tau():
    figures = measure.step(CASES / "step_pole")
    assert figures["settle_rise_ns"] == pytest.approx(pole_settle(*RISE_POLE), rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(pole_settle(*FALL_POLE), rel=0.01)
    assert figures["settle_ns"] == figures["settle_rise_ns"]
    assert figures["hold_error_lsb"] < 0.01


def test_step_figures_and_their_order():
    figures = measure.step(CASES / "step_pole")
    assert list(figures) == ["settle_ns", "settle_rise_ns", "settle_fall_ns", "hold_error_lsb",
                             "glitch_31_32_pvs", "glitch_7_8_pvs", "decoder_delay_ns", "rl_ohm",
                             "c_wiring_pf", "settle_estimate_ns", "settle_estimate_ratio"]
    assert figures["decoder_delay_ns"] == pytest.approx(1.2)
    assert figures["rl_ohm"] == pytest.approx(LOAD)


def test_hand_made_glitches():
    # 31 to 32: 10 mV below the band over 3 ns, then 5 mV above it over 2.5 ns
    # (the rise crosses into it at 6.55 ns, the peak is at 7.05 ns);
    # 7 to 8: 20 mV above the band over 6 ns
    figures = measure.step(CASES / "step_pole")
    assert figures["glitch_31_32_pvs"] == pytest.approx(15 + 6.25, rel=0.01)
    assert figures["glitch_7_8_pvs"] == pytest.approx(60, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(8e-9, 6e-9), (6e-9, 8e-9)])
def test_longer_of_rise_and_fall_is_reported(tmp_path, rise, fall):
    folder = write_step(tmp_path, {(0, 63): pole(rise, 2e-9), (63, 0): pole(fall, 2e-9)})
    figures = measure.step(folder)
    assert figures["settle_rise_ns"] == pytest.approx(pole_settle(rise, 2e-9), rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(pole_settle(fall, 2e-9), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(pole_settle(8e-9, 2e-9), rel=0.01)


def test_slow_tail_lengthens_settling_and_shows_in_the_hold_error(tmp_path):
    tau, delay = RISE_POLE
    slow = 10e-6
    # the rising hold ends 299.75 ns after the edge, 0.4 LSB short there
    amplitude = 0.4 * math.exp((299.75e-9 - delay) / slow)
    folder = write_step(tmp_path, {(0, 63): pole(tau, delay, (amplitude * LSB_V, slow)),
                                   (63, 0): pole(*FALL_POLE)})
    figures = measure.step(folder)

    def error(since):
        return 63 * math.exp(-since / tau) + amplitude * math.exp(-since / slow)
    low, high = 0.0, 299e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > 0.5 else (low, middle)
    assert figures["settle_rise_ns"] == pytest.approx((delay + low) * 1e9, rel=0.01)
    assert figures["settle_ns"] > pole_settle(tau, delay) + tau * 1e9
    assert figures["hold_error_lsb"] == pytest.approx(error(100e-9 - delay), rel=0.01)
    assert figures["hold_error_lsb"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("first, second", [((8, 0.3), (32, -0.2)), ((8, -0.2), (32, 0.3))])
def test_largest_hold_error_is_reported(tmp_path, first, second):
    shift = {first[0]: first[1] * LSB_V, second[0]: second[1] * LSB_V}
    folder = write_step(tmp_path, op_levels=step_levels(shift))
    assert measure.step(folder)["hold_error_lsb"] == pytest.approx(0.3, rel=0.01)


def test_output_outside_the_band_at_the_hold_end_takes_the_whole_hold(tmp_path):
    folder = write_step(tmp_path, op_levels=step_levels({63: 0.6 * LSB_V}))
    assert measure.step(folder)["settle_rise_ns"] == pytest.approx(299.75)


def test_settle_time_on_both_band_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # 8 to 10.5 meets the lower edge 9 and 12 to 9.5 the upper edge 11 at
    # 0.4 of the way, 1.4 after the edge
    assert measure.settle_time(time, [0.0, 0.0, 8.0, 10.5, 10.0], 1.0, 10.0, 1.0) == \
        pytest.approx(1.4)
    assert measure.settle_time(time, [20.0, 20.0, 12.0, 9.5, 10.0], 1.0, 10.0, 1.0) == \
        pytest.approx(1.4)
    assert measure.settle_time(time, [0.0, 0.0, 8.0, 8.5, 8.8], 1.0, 10.0, 1.0) == 3.0
    assert measure.settle_time(time, [10.0] * 5, 1.0, 10.0, 1.0) == 0.0


def test_area_outside_splits_segments_at_the_band():
    time = np.array([0.0, 2.0, 4.0, 6.0])
    values = np.array([0.0, 4.0, -4.0, 0.0])
    # 3 above the band at 2, outside from 0.5 to 2.75, and the same below it
    # around 4, so 3.375 each; from 2 on, 1.125 of the first is left
    assert measure.area_outside(time, values, -1.0, 1.0, 0.0, 6.0) == pytest.approx(6.75)
    assert measure.area_outside(time, values, -1.0, 1.0, 2.0, 6.0) == pytest.approx(4.5)
    assert measure.area_outside(time, values, -5.0, 5.0, 0.0, 6.0) == 0.0


@pytest.mark.parametrize("early", ["v(d5)", "v(d0)"])
def test_edge_is_the_earliest_changing_bit(early):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    inputs = {name: np.array([0.0, 0.0, VDD, VDD]) for name in INPUTS}
    inputs[early] = np.array([0.0, VDD, VDD, VDD])
    assert measure.edge_time(time, inputs, 0, 63, VDD) == pytest.approx(0.5)
    inputs["v(d3)"] = np.zeros(4)
    with pytest.raises(MeasureError, match=r"v\(d3\) does not cross"):
        measure.edge_time(time, inputs, 0, 63, VDD)


def test_g3_that_rises_at_the_carry_fails(tmp_path):
    with pytest.raises(MeasureError, match="no fall through"):
        measure.step(write_step(tmp_path, g3_fall=False))


# broken runs

def test_missing_files_fail(tmp_path):
    for case, name in (("dc_known", "dc_tran.txt"),
                       ("mc_linear", "mc_tran.txt"), ("step_pole", "step_dc.txt"),
                       ("step_pole", "step_tran.txt")):
        folder = copy_case(tmp_path / name, case)
        (folder / name).unlink()
        with pytest.raises(MeasureError, match="cannot read"):
            getattr(measure, case.split("_")[0])(folder, *((0.5,) if case == "mc_linear" else ()))


@pytest.mark.parametrize("case, name", [("dc_known", "dc_tran.txt"), ("step_pole", "step_dc.txt"),
                                        ("mc_linear", "mc_tran.txt"),
                                        ("step_pole", "step_tran.txt")])
def test_garbled_line_fails(tmp_path, case, name):
    folder = copy_case(tmp_path, case)
    path = folder / name
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("3.3", "3.3.3", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=rf"{name}:2: cannot read"):
        getattr(measure, case.split("_")[0])(folder, *((0.5,) if case == "mc_linear" else ()))


def test_dc_run_with_fewer_holds_fails(tmp_path):
    folder = write_dc(tmp_path, [ideal(code) for code in DC_CODES])
    path = folder / "dc_tran.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasureError, match="transient holds codes"):
        measure.dc(folder)


def test_dc_run_in_a_wrong_order_fails(tmp_path):
    codes = list(DC_CODES)
    codes[10], codes[11] = codes[11], codes[10]
    folder = tmp_path
    write_quasi_static(folder / "dc_tran.txt", codes, [ideal(code) for code in codes])
    with pytest.raises(MeasureError, match="transient holds codes"):
        measure.dc(folder)


def test_dc_run_with_a_short_hold_fails(tmp_path):
    folder = write_dc(tmp_path, [ideal(code) for code in DC_CODES])
    _set_column(folder / "dc_tran.txt", "time", 81.5e-6, lambda row: row[0] == 82e-6)
    with pytest.raises(MeasureError, match=r"hold 40 \(code 40\) lasts"):
        measure.dc(folder)


@pytest.mark.parametrize("short, passes", [(0.09, True), (0.11, False)])
def test_dc_hold_either_side_of_the_spread_limit(tmp_path, short, passes):
    # every hold but the first lasts DC_HOLD - DC_EDGE, the median
    folder = write_dc(tmp_path, [ideal(code) for code in DC_CODES])
    end = 41 * DC_HOLD
    _set_column(folder / "dc_tran.txt", "time", end - short * (DC_HOLD - DC_EDGE),
                lambda row: row[0] == pytest.approx(end))
    if passes:
        assert measure.dc(folder)["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=r"hold 40 \(code 40\) lasts"):
            measure.dc(folder)


@pytest.mark.parametrize("time", [40e-6, 39e-6])
def test_dc_time_that_does_not_increase_fails(tmp_path, time):
    # the row at 40.01 us, where code 20 starts, moved to or before the one at 40 us
    folder = write_dc(tmp_path, [ideal(code) for code in DC_CODES])
    _set_column(folder / "dc_tran.txt", "time", time,
                lambda row: row[0] == pytest.approx(40e-6 + DC_EDGE))
    with pytest.raises(MeasureError, match="time does not increase"):
        measure.dc(folder)


@pytest.mark.parametrize("case, name", [("dc_known", "dc_tran.txt"),
                                        ("step_pole", "step_tran.txt")])
@pytest.mark.parametrize("vdd", [0.0, -0.1])
def test_vdd_at_or_below_zero_fails(tmp_path, case, name, vdd):
    folder = copy_case(tmp_path, case)
    _set_column(folder / name, "v(vdd)", vdd, lambda row: row[0] > 0)
    with pytest.raises(MeasureError, match=f"VDD of {vdd:g} V"):
        getattr(measure, case.split("_")[0])(folder)


def test_mc_run_in_a_wrong_order_fails(tmp_path):
    codes = list(MC_CODES)
    codes[3], codes[4] = codes[4], codes[3]
    write_quasi_static(tmp_path / "mc_tran.txt", codes, [ideal(code) for code in codes])
    with pytest.raises(MeasureError, match="transient holds codes"):
        measure.mc(tmp_path, 0.5)


@pytest.mark.parametrize("codes", [STEP_CODES[:-1], (0, 63, 0, 8, 7, 31, 32)])
def test_step_run_with_other_codes_fails(tmp_path, codes):
    holds = STEP_HOLDS[:len(codes)]
    with pytest.raises(MeasureError, match="transient holds codes"):
        measure.step(write_step(tmp_path, codes=codes, holds=holds))


def test_step_run_with_a_short_last_hold_fails(tmp_path):
    folder = write_step(tmp_path, holds=STEP_HOLDS[:-1] + (120e-9,))
    with pytest.raises(MeasureError, match=r"hold 6 \(code 32\) lasts"):
        measure.step(folder)


def test_hold_shorter_than_the_glitch_window_fails(tmp_path):
    folder = write_step(tmp_path, holds=(20e-9, 180e-9) + (90e-9,) * 5)
    with pytest.raises(MeasureError, match="less than 100 ns"):
        measure.step(folder)


def test_step_with_no_full_scale_swing_fails(tmp_path):
    folder = write_step(tmp_path, op_levels=step_levels({63: -ideal(63) * LOAD}))
    with pytest.raises(MeasureError, match="gives no load resistance"):
        measure.step(folder)
    levels = step_levels()
    with pytest.raises(MeasureError, match="is not above"):
        measure.step_figures({}, {0: levels[63], 63: levels[0]}, VDD, MACRO, "v(xdut.g3)")


# command line

def _run(capsys, *argv):
    code = measure.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_command_prints_every_bench(capsys):
    for bench, extra, names in (
            ("dc", (), ["dnl_lsb", "inl_lsb", "ifs_ua", "ifs_error_pct", "idd_ua", "fine_up",
                        "monotonic", "dnl_7_8", "dnl_31_32"]),
            ("step", (), ["settle_ns", "settle_rise_ns", "settle_fall_ns", "hold_error_lsb",
                          "glitch_31_32_pvs", "glitch_7_8_pvs", "decoder_delay_ns", "rl_ohm",
                          "c_wiring_pf", "settle_estimate_ns", "settle_estimate_ratio"]),
            ("mc", ("--dnl-limit", "0.5"), ["good", "dnl_lsb", "inl_lsb", "dnl_7_8",
                                             "dnl_31_32", "ifs_ua"])):
        folder = {"dc": "dc_known", "step": "step_pole", "mc": "mc_linear"}[bench]
        code, out, err = _run(capsys, bench, "--dir", str(CASES / folder), *extra)
        assert (code, err) == (0, "")
        assert [line.split(" = ")[0] for line in out.splitlines()] == names


def test_command_prints_the_known_transfer(capsys):
    code, out, _ = _run(capsys, "dc", "--dir", str(CASES / "dc_known"))
    assert out.splitlines()[:6] == ["dnl_lsb = 1.2", "inl_lsb = 0.8", "ifs_ua = 315.1",
                                    "ifs_error_pct = 0.031746", "idd_ua = 341", "fine_up = 0"]


@pytest.mark.parametrize("argv", [("mc",), ("dc", "--dnl-limit", "0.5"),
                                  ("step", "--dnl-limit", "0.5")])
def test_dnl_limit_only_for_mc(capsys, argv):
    code, out, err = _run(capsys, *argv, "--dir", str(CASES / "mc_linear"))
    assert (code, out) == (2, "")
    assert "--dnl-limit" in err


def test_command_with_an_unusable_limit_fails(capsys):
    code, out, err = _run(capsys, "mc", "--dir", str(CASES / "mc_linear"), "--dnl-limit", "nan")
    assert (code, out) == (1, "")
    assert "DNL limit" in err


def test_command_on_a_broken_run_fails(tmp_path, capsys):
    folder = copy_case(tmp_path, "dc_known")
    _set_column(folder / "dc_tran.txt", "v(iref)", -3e15, lambda row: _code_of(row) == 36)
    code, out, err = _run(capsys, "dc", "--dir", str(folder))
    assert (code, out) == (1, "")
    assert "at code 36" in err


# settling estimate against a hand calculation

def test_settle_estimate_of_the_step_run(tmp_path):
    figures = measure.step(copy_case(tmp_path, "step_pole"))
    assert figures["rl_ohm"] == pytest.approx(LOAD, rel=1e-6)
    assert figures["c_wiring_pf"] == pytest.approx(0.1, rel=1e-9)
    assert figures["settle_estimate_ns"] == pytest.approx(
        math.log(126) * LOAD * 1.1e-12 * 1e9 + figures["decoder_delay_ns"], rel=1e-6)
    assert figures["settle_estimate_ratio"] == pytest.approx(
        figures["settle_estimate_ns"] / figures["settle_rise_ns"], rel=1e-12)


def test_wiring_counts_only_coupling_that_leaves_the_output_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HAND_NETLIST.replace("C0 OUT VSS 20f", "C0 VSS OUT 20f"))
    assert measure.output_wiring(path) == pytest.approx(WIRING)
    path.write_text(HAND_NETLIST.replace("C3 OUT seg3 100f", "C3 OUT seg3 100f\nC5 seg9 IREF 1f"))
    assert measure.output_wiring(path) == pytest.approx(WIRING + 1e-15)


@pytest.mark.parametrize("text, message", [
    (HAND_NETLIST.replace("OUT RTN", "OUT"), "0 subcircuits with OUT and RTN"),
    (HAND_NETLIST + HAND_NETLIST.replace("phase_weight", "other"),
     "2 subcircuits with OUT and RTN"),
    (HAND_NETLIST.replace("20f", "20q"), "cannot read the capacitance"),
    (HAND_NETLIST.replace("C1 seg3 VDD 0.05p", "C1 seg3 VDD"), "cannot read"),
    ("\n".join(line for line in HAND_NETLIST.splitlines()
               if not re.match(r"C[0-3] ", line)) + "\n", "no capacitance on OUT")])
def test_unreadable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.output_wiring(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cells.spice"):
        measure.output_wiring(tmp_path / "cells.spice")


@pytest.mark.parametrize("estimate, measured, ratio", [(24.0, 30.0, 0.8), (36.0, 30.0, 1.2)])
def test_estimate_ratio_either_side(estimate, measured, ratio):
    assert measure.estimate_ratio(estimate, measured) == pytest.approx(ratio)


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")])
def test_estimate_ratio_without_a_settle_time_fails(measured):
    with pytest.raises(MeasureError, match="nothing to compare"):
        measure.estimate_ratio(28.6, measured)


def test_settle_estimate_is_ln126_tau_plus_delay():
    assert measure.settle_estimate(5000.0, 1.2e-12, 0.3e-9, 63) == pytest.approx(
        4.8363 * 6e-9 + 0.3e-9, rel=1e-4)


# superposition against the full count of one sample

def write_superposition(folder, change=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    full = linear_currents()
    counted = list(full)
    for code, current in (change or {}).items():
        counted[code] += current
    write_quasi_static(folder / "superposition_tran.txt", MC_CODES + DC_CODES,
                       [full[code] for code in MC_CODES] + counted)
    return folder


def test_superposition_of_a_linear_sample_is_exact(tmp_path):
    figures = measure.superposition(write_superposition(tmp_path))
    assert figures["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_full_lsb"] == pytest.approx(figures["dnl_superposed_lsb"])


@pytest.mark.parametrize("code", [21, 63])
def test_superposition_error_is_the_largest_difference(tmp_path, code):
    full = linear_currents()
    lsb = (full[63] - full[0]) / 63
    figures = measure.superposition(write_superposition(
        tmp_path, {code: 0.02 * lsb, 40: -0.01 * lsb}))
    shift = 0.02 * lsb / 63 if code == 63 else 0.0
    assert figures["superposition_error_lsb"] == pytest.approx(
        0.02 * lsb / (lsb + shift), rel=1e-6)


def test_superposition_run_without_the_count_fails(tmp_path):
    full = linear_currents()
    write_quasi_static(tmp_path / "superposition_tran.txt", MC_CODES,
                       [full[code] for code in MC_CODES])
    with pytest.raises(MeasureError):
        measure.superposition(tmp_path)


# other shapes

@pytest.mark.parametrize("resolution, unary, carries", [
    (3, 1, ["dnl_3_4"]), (4, 0, ["dnl_7_8"]), (5, 2, ["dnl_7_8", "dnl_15_16"]),
    (7, 3, ["dnl_15_16", "dnl_63_64"])])
def test_dc_of_other_shapes_reads_the_macro_from_the_data(tmp_path, resolution, unary, carries):
    macro = measure.Macro(resolution, unary, 2e-6)
    codes = benches.dc_codes(resolution)
    currents = [ZERO + 2e-6 * code for code in codes]
    currents[-1] += 2e-6 * 0.25
    write_quasi_static(tmp_path / "dc_tran.txt", codes, currents, macro=macro)
    figures = measure.dc(tmp_path)
    assert [name for name in figures if name.startswith("dnl_") and name != "dnl_lsb"] == carries
    full = 2 ** resolution - 1
    assert figures["ifs_error_pct"] == pytest.approx(
        ((ZERO + 2e-6 * (full + 0.25)) / (2e-6 * full) - 1) * 100)
    # the endpoint LSB is (full + 0.25) / full units, so the last step reads
    # 1.25 of it less one and every other step 0.25 / (full + 0.25) short
    last = 1.25 * full / (full + 0.25) - 1
    assert figures["dnl_lsb"] == pytest.approx(max(last, 0.25 / (full + 0.25)))


@pytest.mark.parametrize("error, inside", [(4.99, True), (5.01, False)])
def test_full_scale_error_either_side_of_five_percent(error, inside):
    macro = measure.Macro(4, 1, 10e-6)
    current = 15 * 10e-6 * (1 + error / 100)
    assert measure.full_scale_error(current, macro) == pytest.approx(error)
    assert (abs(measure.full_scale_error(current, macro)) <= 5) == inside


@pytest.mark.parametrize("resolution, unary", [(3, 1), (4, 0), (5, 3)])
def test_mc_of_other_shapes_equals_their_full_sweep(tmp_path, resolution, unary):
    macro = measure.Macro(resolution, unary, 5e-6)
    rng = np.random.default_rng(7)
    segments = [weight * 5e-6 * (1 + 0.01 * rng.standard_normal())
                for weight in macro.segmentation.weights]
    lines, binary = segments[:macro.segmentation.lines], segments[macro.segmentation.lines:]
    bits = macro.segmentation.binary_bits

    def current(code):
        return (ZERO + sum(lines[:code >> bits])
                + sum(binary[bits - 1 - bit] for bit in range(bits) if code >> bit & 1))
    codes = benches.superposition_codes(resolution, unary)
    write_quasi_static(tmp_path / "mc_tran.txt", codes, [current(code) for code in codes],
                       macro=macro)
    sample = measure.mc(tmp_path, 0.5)
    full = tmp_path / "full"
    full.mkdir()
    write_quasi_static(full / "dc_tran.txt", benches.dc_codes(resolution),
                       [current(code) for code in benches.dc_codes(resolution)], macro=macro)
    sweep = measure.dc(full)
    for name in sample:
        if name != "good":
            assert sample[name] == pytest.approx(sweep[name], rel=1e-7, abs=1e-7), name


def _edit_header(path, old, new):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("old, new, message", [
    (" unary_msbs", "", "unexpected columns"),
    (" unit_current", "", "unexpected columns"),
    ("v(d3) ", "", "unexpected columns"),
    ("v(d5) v(d4)", "v(d4) v(d5)", "unexpected columns"),
    ("unary_msbs", "unary", "unexpected columns")])
def test_dc_file_without_its_macro_columns_fails(tmp_path, old, new, message):
    folder = copy_case(tmp_path, "dc_known")
    _edit_header(folder / "dc_tran.txt", old, new)
    with pytest.raises(MeasureError, match=message):
        measure.dc(folder)


@pytest.mark.parametrize("value, message", [(6, "6 unary bits of 6"), (-1, "-1 unary bits"),
                                            (1.5, "1.5 unary bits")])
def test_unary_bits_out_of_range_fail(tmp_path, value, message):
    folder = copy_case(tmp_path, "dc_known")
    _set_column(folder / "dc_tran.txt", "unary_msbs", value, lambda row: True)
    with pytest.raises(MeasureError, match=message):
        measure.dc(folder)


def test_unit_current_that_changes_fails(tmp_path):
    folder = copy_case(tmp_path, "dc_known")
    _set_column(folder / "dc_tran.txt", "unit_current", 2e-6, lambda row: row[0] > 30e-6)
    with pytest.raises(MeasureError, match="unit_current is not the same"):
        measure.dc(folder)
    _set_column(folder / "dc_tran.txt", "unit_current", 0.0, lambda row: True)
    with pytest.raises(MeasureError, match="unit current of 0"):
        measure.dc(folder)


def test_step_without_its_gate_probe_fails(tmp_path):
    folder = copy_case(tmp_path, "step_pole")
    _edit_header(folder / "step_tran.txt", "v(xdut.g3)", "v(xdut.vg)")
    with pytest.raises(MeasureError, match="no gate line probe"):
        measure.step(folder)


def test_step_files_of_two_macros_fail(tmp_path):
    folder = copy_case(tmp_path, "step_pole")
    _set_column(folder / "step_tran.txt", "unit_current", 2e-6, lambda row: True)
    with pytest.raises(MeasureError, match="another macro"):
        measure.step(folder)
