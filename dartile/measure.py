import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dartile import kit
from dartile.primitives.decoder import PHASE_WEIGHT


class MeasureError(RuntimeError):
    pass


# wrdata files

def read_wrdata(path, columns):
    try:
        return kit.read_wrdata(path, columns)
    except kit.KitError as error:
        raise MeasureError(str(error)) from None


# crossings

def _sign_changes(values):
    """(index, fraction) where VALUES passes zero between index and index + 1."""
    values = np.asarray(values)
    found = []
    for index in range(len(values) - 1):
        first, second = values[index], values[index + 1]
        if first * second < 0 or (second == 0 and first != 0):
            found.append((index, first / (first - second)))
    return found


def _between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def crossing_times(time, values, level):
    """Times at which VALUES passes LEVEL, linearly interpolated."""
    return [_between(time, index, fraction)
            for index, fraction in _sign_changes(np.asarray(values) - level)]


def crossing(time, gate, gate_bar):
    """Highest voltage at which GATE and GATE_BAR cross, or None."""
    gate = np.asarray(gate)
    voltages = [_between(gate, index, fraction)
                for index, fraction in _sign_changes(gate - np.asarray(gate_bar))]
    return max(voltages) if voltages else None


def edge_skew(time, lines, level):
    """Latest minus earliest LEVEL crossing over LINES (name -> values); every
    line must cross, and the last crossing of each counts."""
    edges = {}
    for name, values in lines.items():
        times = crossing_times(time, values, level)
        if not times:
            raise MeasureError(f"{name} does not cross {level:.3g} V")
        edges[name] = times[-1]
    if not edges:
        raise MeasureError("no switching line to take a skew over")
    return max(edges.values()) - min(edges.values())


# decoder

def decoder_lines(segmentation=PHASE_WEIGHT):
    return tuple(f"v({kind}{segment})" for segment in range(segmentation.segments)
                 for kind in ("g", "gb"))


DECODER_LINES = decoder_lines()
DECODER_INPUTS = tuple(f"v(d{bit})" for bit in (5, 4, 3, 2, 1, 0))
DECODER_CODES = tuple(range(64))
TRANSIENT_CODES = (0, 63, 0, 7, 8, 7, 31, 32, 31)
CARRIES = ((7, 8), (8, 7), (31, 32), (32, 31))
RAIL_TOLERANCE = 0.10
# inputs within this fraction of VDD of a rail count as held
HELD = 0.02
HOLD_SPREAD = 0.10


def intended(code, vdd, segmentation=PHASE_WEIGHT):
    """Rail of each gate line at CODE, in decoder_lines() order: G is low and
    GB high while the segment is on."""
    levels = []
    for on in segmentation.on(code):
        levels += [0.0, vdd] if on else [vdd, 0.0]
    return np.array(levels)


def pattern_ok(levels, codes, vdd, segmentation=PHASE_WEIGHT):
    """1 when every row of LEVELS lies within RAIL_TOLERANCE of VDD of the
    rails intended at its code, else 0."""
    levels = np.asarray(levels)
    lines = len(decoder_lines(segmentation))
    if levels.ndim != 2 or levels.shape != (len(codes), lines):
        raise MeasureError(f"levels of shape {levels.shape} for {len(codes)} codes of "
                           f"{lines} lines")
    for row, code in zip(levels, codes):
        if np.any(np.abs(row - intended(code, vdd, segmentation)) > RAIL_TOLERANCE * vdd):
            return 0
    return 1


def holds(inputs, vdd):
    """(code, first index, last index) of every span in which all inputs are
    held at a rail and the code stays the same."""
    bits = np.array([inputs[name] for name in DECODER_INPUTS])
    held = np.all((bits < HELD * vdd) | (bits > (1 - HELD) * vdd), axis=0)
    weights = np.array([1 << (5 - position) for position in range(len(DECODER_INPUTS))])
    codes = weights @ (bits > vdd / 2)
    found = []
    for index, (flag, code) in enumerate(zip(held, codes)):
        if not flag:
            continue
        if found and found[-1][0] == code and found[-1][2] == index - 1:
            found[-1][2] = index
        else:
            found.append([int(code), index, index])
    return [tuple(span) for span in found]


def transient_holds(time, inputs, vdd, expected=TRANSIENT_CODES, weights=None):
    """Holds of a transient, which must carry the codes EXPECTED in order.

    Each hold lasts WEIGHTS times a common length, within HOLD_SPREAD of it
    (all equal when WEIGHTS is None); a weight of None leaves its hold
    unchecked.
    """
    expected = tuple(expected)
    found = holds(inputs, vdd)
    codes = tuple(code for code, _, _ in found)
    if codes != expected:
        raise MeasureError(f"transient holds codes {codes}, expected {expected}")
    weights = (1,) * len(found) if weights is None else tuple(weights)
    lengths = {index: (time[last] - time[first], weight)
               for index, ((_, first, last), weight) in enumerate(zip(found, weights))
               if weight is not None}
    usual = np.median([length / weight for length, weight in lengths.values()])
    for index, (length, weight) in lengths.items():
        if abs(length - usual * weight) > HOLD_SPREAD * usual * weight:
            raise MeasureError(f"hold {index} (code {codes[index]}) lasts "
                               f"{length * 1e9:.3g} ns against {usual * weight * 1e9:.3g} ns")
    return found


def transitions(found):
    """(code before, code after, window) of each transition, the window
    running from the end of one hold to the end of the next."""
    return [(before, after, slice(start, stop + 1))
            for (before, _, start), (after, _, stop) in zip(found, found[1:])]


def worst_skew(time, tran, found, vdd):
    """Largest edge skew over the carries, in s; every carry must be there once."""
    carries = [(before, after, window) for before, after, window in transitions(found)
               if (before, after) in CARRIES]
    pairs = [(before, after) for before, after, _ in carries]
    if sorted(pairs) != sorted(CARRIES):
        raise MeasureError(f"carries {pairs} found, expected each of {list(CARRIES)} once")
    skews = []
    for before, after, window in carries:
        changed = intended(before, vdd) != intended(after, vdd)
        lines = {name: tran[name][window]
                 for name, flag in zip(DECODER_LINES, changed) if flag}
        skews.append(edge_skew(time[window], lines, vdd / 2))
    return max(skews)


def highest_crossing(time, tran, found):
    """Highest G/GB crossing voltage of any segment in any transition."""
    highest = None
    for _, _, window in transitions(found):
        for segment in range(PHASE_WEIGHT.segments):
            voltage = crossing(time[window], tran[f"v(g{segment})"][window],
                               tran[f"v(gb{segment})"][window])
            if voltage is not None:
                highest = voltage if highest is None else max(highest, voltage)
    if highest is None:
        raise MeasureError("no complementary pair crosses in the transient")
    return highest


def decoder(folder):
    folder = Path(folder)
    codes, dc = read_wrdata(folder / "decoder_dc.txt", ("v(vdd)",) + DECODER_LINES)
    if len(codes) != len(DECODER_CODES) or np.any(np.abs(codes - DECODER_CODES) > 0.01):
        raise MeasureError(f"{folder / 'decoder_dc.txt'}: {len(codes)} codes, "
                           f"expected 0 to 63 in order")
    time, tran = read_wrdata(folder / "decoder_tran.txt",
                             ("v(vdd)",) + DECODER_INPUTS + DECODER_LINES)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{folder / 'decoder_tran.txt'}: time does not increase")
    vdd = float(np.median(tran["v(vdd)"]))
    if vdd <= 0:
        raise MeasureError(f"VDD of {vdd} V")

    # static levels: DC at every code, transient at the end of each hold
    found = transient_holds(time, tran, vdd)
    dc_levels = np.array([dc[name] for name in DECODER_LINES]).T
    tran_levels = np.array([[tran[name][last] for name in DECODER_LINES]
                            for _, _, last in found])
    ok = min(pattern_ok(dc_levels, DECODER_CODES, vdd),
             pattern_ok(tran_levels, TRANSIENT_CODES, vdd))

    return {"pattern_ok": ok, "skew_ns": worst_skew(time, tran, found, vdd) * 1e9,
            "crossing_frac": highest_crossing(time, tran, found) / vdd}


# switch bench

SWITCH_WEIGHTS = (8, 4, 2, 1)
SWITCH_OUTPUT = "switch.txt"

# share of its segment current that the conducting side must carry; a run
# outside this band sits on a false operating point or has its gates swapped
CONDUCTING_BAND = 0.10


def switch_vectors():
    names = []
    for weight in SWITCH_WEIGHTS:
        names += [f"v(s{weight}a)", f"v(o{weight}a)"]
        names += [f"i(v{kind}{weight}{copy})" for copy in "ab" for kind in "sod"]
    return names


def read_switch(path):
    """The one operating point of the switch bench, by vector name."""
    scale, columns = read_wrdata(path, switch_vectors())
    if len(scale) != 1:
        raise MeasureError(f"{path}: {len(scale)} rows of op output, expected 1")
    return {name: float(values[0]) for name, values in columns.items()}


def _conducting(values, weight, copy, side):
    source = values[f"i(vs{weight}{copy})"]
    current = values[f"i(v{side}{weight}{copy})"]
    if source <= 0:
        raise MeasureError(f"pair {weight}{copy}: segment current {source:g} A is not positive")
    if abs(current - source) > CONDUCTING_BAND * source:
        raise MeasureError(f"pair {weight}{copy}: the conducting side carries {current:g} A "
                           f"of {source:g} A")


def switch_figures(values):
    """drop_v and off_na, the worst over the four pairs and both copies."""
    drops, offs = [], []
    for weight in SWITCH_WEIGHTS:
        _conducting(values, weight, "a", "o")
        _conducting(values, weight, "b", "d")
        drop = values[f"v(s{weight}a)"] - values[f"v(o{weight}a)"]
        if drop <= 0:
            raise MeasureError(f"pair {weight}a: S is {-drop:g} V below OUT while it conducts")
        drops.append(drop)
        offs += [abs(values[f"i(vd{weight}a)"]), abs(values[f"i(vo{weight}b)"])]
    return {"drop_v": max(drops), "off_na": max(offs) * 1e9}


def switch(folder):
    return switch_figures(read_switch(Path(folder) / SWITCH_OUTPUT))


# output benches

OP_COLUMNS = ("v(vdd)", "v(iref)", "v(out)", "i(vrtn)", "i(vsupply)")
DC_COLUMNS = OP_COLUMNS + DECODER_INPUTS
STEP_COLUMNS = ("v(vdd)", "v(iref)", "v(out)") + DECODER_INPUTS + ("v(xdut.g3)",)
FULL_SCALE = 2 ** PHASE_WEIGHT.resolution - 1
DC_CODES = tuple(range(FULL_SCALE + 1))
STEP_CODES = (0, FULL_SCALE, 0, 7, 8, 31, 32)
# the first hold only sets code 0 before the full-scale step, so its length
# is left unchecked
STEP_WEIGHTS = (None, 2, 1, 1, 1, 1, 1)
STEP_DC_CODES = (0, 7, 8, 31, 32, FULL_SCALE)
RISE = (0, FULL_SCALE)
FALL = (FULL_SCALE, 0)
HELD_STEPS = (RISE, FALL, (7, 8), (31, 32))
CARRY_FIGURES = {"dnl_7_8": 8, "dnl_31_32": 32}

# physical bounds, in V and A
VOLTAGE_MARGIN = 0.1
RETURN_CURRENT = (-0.1e-6, 1e-3)
SUPPLY_CURRENT = 2e-3

# in LSB
BAND = 0.5

# after the input edge, in s
SETTLED = 100e-9
GLITCH_WINDOW = 100e-9


def _first(bad):
    return int(np.argmax(bad)) if np.any(bad) else None


def check_bounds(columns, codes, where):
    """Refuse the first row of COLUMNS (name -> values) that no working
    circuit can give, naming its code from CODES. A false operating point of
    the self-biased mirror puts VCAS, the IREF pin, near -3e15 V."""
    codes = np.broadcast_to(np.asarray(codes), np.shape(columns["v(vdd)"]))
    for name, values in columns.items():
        row = _first(~np.isfinite(values))
        if row is not None:
            raise MeasureError(f"{where}: {name} is {values[row]} at code {codes[row]}")
    vdd = columns["v(vdd)"]
    row = _first(vdd <= 0)
    if row is not None:
        raise MeasureError(f"{where}: VDD of {vdd[row]:.4g} V at code {codes[row]}")
    checks = []
    for name in ("v(iref)", "v(out)"):
        if name in columns:
            values = columns[name]
            bad = (values < -VOLTAGE_MARGIN) | (values > vdd + VOLTAGE_MARGIN)
            checks.append((name, values, bad, "V", 1))
    if "i(vrtn)" in columns:
        values = columns["i(vrtn)"]
        bad = (values < RETURN_CURRENT[0]) | (values > RETURN_CURRENT[1])
        checks.append(("i(vrtn)", values, bad, "uA", 1e6))
    if "i(vsupply)" in columns:
        values = 0.0 - columns["i(vsupply)"]
        bad = (values <= 0) | (values > SUPPLY_CURRENT)
        checks.append(("supply current", values, bad, "uA", 1e6))
    for name, values, bad, unit, scale in checks:
        row = _first(bad)
        if row is not None:
            raise MeasureError(f"{where}: {name} of {values[row] * scale:.4g} {unit} "
                               f"at code {codes[row]} is outside physical bounds")


def row_codes(inputs):
    """Code of every row, each input bit compared with half its row's VDD."""
    weights = [1 << (5 - position) for position in range(len(DECODER_INPUTS))]
    bits = np.array([inputs[name] > inputs["v(vdd)"] / 2 for name in DECODER_INPUTS])
    return np.array(weights) @ bits


def read_transient(path, columns):
    """Time, columns and VDD of a transient with its inputs, the voltages of
    every row inside physical bounds. Currents are bounded only where they are
    read as DC values, because charge moves through OUT at every edge."""
    time, values = read_wrdata(path, columns)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    voltages = {name: column for name, column in values.items() if name.startswith("v(")}
    check_bounds(voltages, row_codes(values), path)
    return time, values, float(np.median(values["v(vdd)"]))


def settled_values(path, values, found):
    """The last sample of every hold, by name, inside physical bounds."""
    held = {name: hold_values(values[name], found) for name in OP_COLUMNS}
    check_bounds(held, [code for code, _, _ in found], path)
    return held


def hold_values(values, found):
    """Last sample of every hold."""
    return np.array([values[last] for _, _, last in found])


# transfer

def transfer(currents):
    """LSB, DNL and INL of a 64-code transfer. DNL(k) for k = 1 to 63 is at
    index k - 1, INL(k) for k = 0 to 63 at index k."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (FULL_SCALE + 1,):
        raise MeasureError(f"{currents.size} currents, expected {FULL_SCALE + 1}")
    lsb = (currents[-1] - currents[0]) / FULL_SCALE
    if not lsb > 0:
        raise MeasureError(f"I({FULL_SCALE}) of {currents[-1] * 1e6:.4g} uA is not above "
                           f"I(0) of {currents[0] * 1e6:.4g} uA")
    dnl = np.diff(currents) / lsb - 1
    inl = (currents - currents[0]) / lsb - np.arange(FULL_SCALE + 1)
    return lsb, dnl, inl


def fine_up(currents, segmentation=PHASE_WEIGHT):
    """1 when every step inside each MSB code goes up, else 0; the carries
    from one MSB code to the next are not counted."""
    fine = 2 ** segmentation.binary_bits
    steps = np.diff(np.asarray(currents, dtype=float))
    inside = [code for code in range(len(steps)) if code % fine != fine - 1]
    return int(np.all(steps[inside] > 0))


def linearity(currents):
    lsb, dnl, inl = transfer(currents)
    figures = {"dnl_lsb": float(np.max(np.abs(dnl))),
               "inl_lsb": float(np.max(np.abs(inl))),
               "ifs_ua": float(currents[-1]) * 1e6,
               "fine_up": fine_up(currents),
               "monotonic": int(np.all(np.diff(currents) > 0))}
    for name, code in CARRY_FIGURES.items():
        figures[name] = float(dnl[code - 1])
    return figures


# superposition

def superposition_codes(segmentation=PHASE_WEIGHT):
    """Code 0, each binary bit alone, then each thermometer line count alone."""
    binary = segmentation.binary_bits
    return ((0,) + tuple(1 << bit for bit in range(binary))
            + tuple(line << binary for line in range(1, segmentation.lines + 1)))


def superpose(currents, segmentation=PHASE_WEIGHT):
    """The full transfer from the currents at superposition_codes(), each
    segment adding what it adds alone."""
    codes = superposition_codes(segmentation)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(codes),):
        raise MeasureError(f"{currents.size} currents, expected {len(codes)}")
    alone = dict(zip(codes, currents - currents[0]))
    binary = segmentation.binary_bits
    full = []
    for code in range(2 ** segmentation.resolution):
        total = currents[0] + sum(alone[1 << bit] for bit in range(binary) if code >> bit & 1)
        if code >> binary:
            total += alone[code >> binary << binary]
        full.append(total)
    return np.array(full)


MC_CODES = superposition_codes()


def mc_figures(currents, limit):
    """Figures of one sample from its superposed transfer; good is 1 when it
    is monotonic with every |DNL| at most LIMIT."""
    if not (math.isfinite(limit) and limit > 0):
        raise MeasureError(f"DNL limit of {limit} LSB")
    figures = linearity(currents)
    good = int(figures["monotonic"] == 1 and figures["dnl_lsb"] <= limit)
    return {"good": good, "dnl_lsb": figures["dnl_lsb"], "inl_lsb": figures["inl_lsb"],
            "dnl_7_8": figures["dnl_7_8"], "dnl_31_32": figures["dnl_31_32"],
            "ifs_ua": figures["ifs_ua"]}


# waveforms

def clip(time, values, start, stop):
    """The piecewise linear waveform from START to STOP, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"{start * 1e9:.4g} ns to {stop * 1e9:.4g} ns is not inside "
                           f"{time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def settle_time(time, values, edge, final, band):
    """Time from EDGE to the last instant at which VALUES lie outside
    FINAL +- BAND, interpolated onto the band edge. A waveform still outside
    the band at its last sample gives the whole span from EDGE, so that a
    hold too short to settle fails its limit rather than reading short."""
    points, levels = clip(time, values, edge, time[-1])
    outside = np.flatnonzero(np.abs(levels - final) > band)
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        return points[-1] - edge
    bound = final + band if levels[last] > final else final - band
    fraction = (levels[last] - bound) / (levels[last] - levels[last + 1])
    return _between(points, last, fraction) - edge


def largest_error(time, values, start, final):
    """Largest |VALUES - FINAL| from START to the last sample."""
    _, levels = clip(time, values, start, time[-1])
    return float(np.max(np.abs(levels - final)))


def _excess(first, second, duration):
    """Integral of max(e, 0) over a segment on which e is linear."""
    if first <= 0 and second <= 0:
        return 0.0
    if first >= 0 and second >= 0:
        return (first + second) / 2 * duration
    if first > 0:
        return first * first / (first - second) * duration / 2
    return second * second / (second - first) * duration / 2


def area_outside(time, values, lower, upper, start, stop):
    """Area of VALUES outside LOWER to UPPER from START to STOP, in V s,
    exact for a piecewise linear waveform."""
    points, levels = clip(time, values, start, stop)
    area = 0.0
    for index in range(len(points) - 1):
        duration = points[index + 1] - points[index]
        first, second = levels[index], levels[index + 1]
        area += _excess(first - upper, second - upper, duration)
        area += _excess(lower - first, lower - second, duration)
    return area


def falling_crossing(time, values, level, after):
    """First time at or after AFTER at which VALUES fall through LEVEL."""
    values = np.asarray(values, dtype=float)
    for index, fraction in _sign_changes(values - level):
        when = _between(time, index, fraction)
        if values[index] > level and when >= after:
            return when
    raise MeasureError(f"no fall through {level:.3g} V after {after * 1e9:.4g} ns")


def edge_time(time, inputs, before, after, vdd):
    """Earliest VDD/2 crossing of the input bits that change from BEFORE to
    AFTER."""
    changed = [name for position, name in enumerate(DECODER_INPUTS)
               if (before ^ after) >> (5 - position) & 1]
    if not changed:
        raise MeasureError(f"no input changes from code {before} to code {after}")
    edges = []
    for name in changed:
        found = crossing_times(time, inputs[name], vdd / 2)
        if not found:
            raise MeasureError(f"{name} does not cross {vdd / 2:.3g} V from code {before} "
                               f"to code {after}")
        edges.append(found[0])
    return min(edges)


@dataclass(frozen=True)
class Step:
    """One input transition: its edge and the waveforms from the end of the
    previous hold to the end of this one."""
    before: int
    after: int
    edge: float
    time: np.ndarray
    columns: dict


def steps(time, columns, found, vdd):
    """Every transition between the holds FOUND, by (code before, code after)."""
    found_steps = {}
    for (before, _, start), (after, first, stop) in zip(found, found[1:]):
        edge = edge_time(time[start:first + 1],
                         {name: columns[name][start:first + 1] for name in DECODER_INPUTS},
                         before, after, vdd)
        window = slice(start, stop + 1)
        found_steps[(before, after)] = Step(
            before, after, edge, time[window],
            {name: values[window] for name, values in columns.items()})
    return found_steps


def step_figures(found_steps, levels, vdd):
    """Figures of the step bench from its transitions and the DC v(out) of
    each code in LEVELS."""
    lsb = (levels[FULL_SCALE] - levels[0]) / FULL_SCALE
    if not lsb > 0:
        raise MeasureError(f"V({FULL_SCALE}) of {levels[FULL_SCALE]:.4g} V is not above "
                           f"V(0) of {levels[0]:.4g} V")
    missing = [pair for pair in HELD_STEPS if pair not in found_steps]
    if missing:
        raise MeasureError(f"no transition {missing}")
    for pair in HELD_STEPS:
        step = found_steps[pair]
        held = step.time[-1] - step.edge
        if held < max(SETTLED, GLITCH_WINDOW):
            raise MeasureError(f"code {step.after} is held {held * 1e9:.4g} ns after its "
                               f"edge, less than {max(SETTLED, GLITCH_WINDOW) * 1e9:.4g} ns")

    # settling and hold error against the DC value of the final code
    settle = {}
    errors = []
    for pair in HELD_STEPS:
        step = found_steps[pair]
        out = step.columns["v(out)"]
        final = levels[step.after]
        if pair in (RISE, FALL):
            settle[pair] = settle_time(step.time, out, step.edge, final, BAND * lsb)
        errors.append(largest_error(step.time, out, step.edge + SETTLED, final) / lsb)

    # glitch areas outside the band between the two codes
    glitches = {}
    for name, pair in (("glitch_31_32_pvs", (31, 32)), ("glitch_7_8_pvs", (7, 8))):
        step = found_steps[pair]
        lower, upper = sorted((levels[step.before], levels[step.after]))
        glitches[name] = float(area_outside(step.time, step.columns["v(out)"], lower, upper,
                                            step.edge, step.edge + GLITCH_WINDOW)) * 1e12

    carry = found_steps[(31, 32)]
    delay = falling_crossing(carry.time, carry.columns["v(xdut.g3)"], vdd / 2,
                             carry.edge) - carry.edge
    return {"settle_ns": float(max(settle.values())) * 1e9,
            "settle_rise_ns": float(settle[RISE]) * 1e9,
            "settle_fall_ns": float(settle[FALL]) * 1e9,
            "hold_error_lsb": max(errors)} | glitches | {"decoder_delay_ns": float(delay) * 1e9}


# settling estimate

# the benches' load on OUT
LOAD_CAPACITANCE = 1e-12
OUTPUT_NETS = re.compile(r"OUT|seg\d+")
SETTLE_LOGS = math.log(2 * FULL_SCALE / (2 * BAND))
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _farads(word, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match or match.group(2)[:1].lower() not in SCALES:
        raise MeasureError(f"cannot read the capacitance of {line.strip()!r}")
    return float(match.group(1)) * SCALES[match.group(2)[:1].lower()]


def output_wiring(path, cell="phase_weight"):
    """Extracted capacitance from OUT and the segment nodes, taken together,
    to every other net of CELL, in F. Coupling inside the group is left out,
    because the conducting switches tie those nodes to OUT at full scale."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    total, seen = 0.0, False
    for line in body.group(1).splitlines():
        if not line[:1].lower() == "c":
            continue
        words = line.split()
        if len(words) < 4:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}")
        inside = [bool(OUTPUT_NETS.fullmatch(net)) for net in words[1:3]]
        seen = seen or any(inside)
        if inside[0] != inside[1]:
            total += _farads(words[3], line)
    if not seen:
        raise MeasureError(f"{path}: no capacitance on OUT or a segment node")
    return total


def settle_estimate(resistance, capacitance, delay):
    """Settling of a single pole to 0.5 LSB after a full-scale step, plus the
    decoder delay, in s."""
    return SETTLE_LOGS * resistance * capacitance + delay


def estimate_ratio(estimate, measured):
    """The settling estimate over the measured rising settle time."""
    if not measured > 0:
        raise MeasureError(f"a rising settle time of {measured:.4g} ns leaves nothing to "
                           "compare the estimate with")
    return estimate / measured


# bench entry points

def dc(folder):
    folder = Path(folder)
    time, tran, vdd = read_transient(folder / "dc_tran.txt", DC_COLUMNS)
    found = transient_holds(time, tran, vdd, DC_CODES)
    held = settled_values(folder / "dc_tran.txt", tran, found)
    figures = linearity(held["i(vrtn)"])
    supply = -held["i(vsupply)"]
    return {"dnl_lsb": figures["dnl_lsb"], "inl_lsb": figures["inl_lsb"],
            "ifs_ua": figures["ifs_ua"], "idd_ua": float(np.max(supply)) * 1e6,
            "fine_up": figures["fine_up"], "monotonic": figures["monotonic"],
            "dnl_7_8": figures["dnl_7_8"], "dnl_31_32": figures["dnl_31_32"]}


def step(folder):
    folder = Path(folder)
    path = folder / "step_dc.txt"
    time, values, vdd = read_transient(path, DC_COLUMNS)
    found = transient_holds(time, values, vdd, STEP_DC_CODES)
    held = settled_values(path, values, found)
    levels = {code: float(level) for code, level in zip(STEP_DC_CODES, held["v(out)"])}
    full = dict(zip(STEP_DC_CODES, held["i(vrtn)"]))[FULL_SCALE]
    if not full > 0:
        raise MeasureError(f"{path}: I({FULL_SCALE}) of {full * 1e6:.4g} uA gives no load "
                           f"resistance")

    time, tran, vdd = read_transient(folder / "step_tran.txt", STEP_COLUMNS)
    found = transient_holds(time, tran, vdd, STEP_CODES, STEP_WEIGHTS)
    figures = step_figures(steps(time, tran, found, vdd), levels, vdd)
    resistance = levels[FULL_SCALE] / full
    wiring = output_wiring(folder / "cells.spice")
    delay = figures["decoder_delay_ns"] * 1e-9
    estimate = settle_estimate(resistance, LOAD_CAPACITANCE + wiring, delay) * 1e9
    return figures | {
        "rl_ohm": resistance, "c_wiring_pf": wiring * 1e12, "settle_estimate_ns": estimate,
        "settle_estimate_ratio": estimate_ratio(estimate, figures["settle_rise_ns"])}


def mc(folder, limit):
    folder = Path(folder)
    time, tran, vdd = read_transient(folder / "mc_tran.txt", DC_COLUMNS)
    found = transient_holds(time, tran, vdd, MC_CODES)
    held = settled_values(folder / "mc_tran.txt", tran, found)
    return mc_figures(superpose(held["i(vrtn)"]), limit)


def superposition(folder):
    """The transfer superposed from the mc codes against the full count of
    the same sample, largest difference in LSB of the full count."""
    path = Path(folder) / "superposition_tran.txt"
    time, tran, vdd = read_transient(path, DC_COLUMNS)
    found = transient_holds(time, tran, vdd, MC_CODES + DC_CODES)
    currents = settled_values(path, tran, found)["i(vrtn)"]
    superposed = superpose(currents[:len(MC_CODES)])
    full = currents[len(MC_CODES):]
    lsb = (full[-1] - full[0]) / FULL_SCALE
    if not lsb > 0:
        raise MeasureError(f"{path}: the full count does not rise")
    return {"superposition_error_lsb": float(np.max(np.abs(superposed - full)) / lsb),
            "dnl_full_lsb": linearity(full)["dnl_lsb"],
            "dnl_superposed_lsb": linearity(superposed)["dnl_lsb"],
            "inl_full_lsb": linearity(full)["inl_lsb"],
            "inl_superposed_lsb": linearity(superposed)["inl_lsb"]}


# command line

MEASURES = {"decoder": decoder, "switch": switch, "dc": dc, "step": step, "mc": mc,
            "superposition": superposition}
# measures that take the DNL limit of a good sample
LIMITED = {"mc"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.measure")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--dnl-limit", type=float,
                        help="largest |DNL| of a good sample in LSB, for mc only")
    args = parser.parse_args(argv)
    if not args.dir:
        print("dartile.measure: no run folder (give --dir or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    if (args.bench in LIMITED) != (args.dnl_limit is not None):
        need = "needs" if args.bench in LIMITED else "takes no"
        print(f"dartile.measure {args.bench}: {need} --dnl-limit", file=sys.stderr)
        return 2
    extra = (args.dnl_limit,) if args.bench in LIMITED else ()
    try:
        figures = MEASURES[args.bench](args.dir, *extra)
    except MeasureError as error:
        print(f"dartile.measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
