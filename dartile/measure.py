import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dartile import benches, kit
from dartile.primitives.decoder import PHASE_WEIGHT, Segmentation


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


def _weights(names):
    return np.array([1 << (len(names) - 1 - position) for position in range(len(names))])


def holds(inputs, vdd, names=DECODER_INPUTS):
    """(code, first index, last index) of every span in which all inputs
    NAMES (MSB first) are held at a rail and the code stays the same."""
    bits = np.array([inputs[name] for name in names])
    held = np.all((bits < HELD * vdd) | (bits > (1 - HELD) * vdd), axis=0)
    codes = _weights(names) @ (bits > vdd / 2)
    found = []
    for index, (flag, code) in enumerate(zip(held, codes)):
        if not flag:
            continue
        if found and found[-1][0] == code and found[-1][2] == index - 1:
            found[-1][2] = index
        else:
            found.append([int(code), index, index])
    return [tuple(span) for span in found]


def transient_holds(time, inputs, vdd, expected=TRANSIENT_CODES, weights=None,
                    names=DECODER_INPUTS):
    """Holds of a transient, which must carry the codes EXPECTED in order.

    Each hold lasts WEIGHTS times a common length, within HOLD_SPREAD of it
    (all equal when WEIGHTS is None); a weight of None leaves its hold
    unchecked.
    """
    expected = tuple(expected)
    found = holds(inputs, vdd, names)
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
STEP_COLUMNS = ("v(vdd)", "v(iref)", "v(out)")
MACRO_COLUMNS = ("unit_current", "unary_msbs")
CODE_INPUT = re.compile(r"v\(d(\d+)\)")
GATE_PROBE = re.compile(r"v\(xdut\.g(\d+)\)")

# the first hold only sets code 0 before the full-scale step, so its length
# is left unchecked
STEP_WEIGHTS = (None, 2)

# physical bounds, in V and A
VOLTAGE_MARGIN = 0.1
RETURN_CURRENT = (-0.1e-6, 1e-3)
SUPPLY_CURRENT = 2e-3

# in LSB
BAND = 0.5

# after the input edge, in s
SETTLED = 100e-9
GLITCH_WINDOW = 100e-9


@dataclass(frozen=True)
class Macro:
    """What a bench file says of the macro it ran: its code bits, unary bits
    and nominal unit current."""
    resolution: int
    unary_msbs: int
    unit_current: float

    @property
    def segmentation(self):
        return Segmentation(self.resolution, self.unary_msbs)

    @property
    def full_scale(self):
        return benches.full_scale(self.resolution)

    @property
    def inputs(self):
        return input_names(self.resolution)

    @property
    def carries(self):
        return benches.carries(self.resolution, self.unary_msbs)

    @property
    def rise(self):
        return (0, self.full_scale)

    @property
    def fall(self):
        return (self.full_scale, 0)


def input_names(resolution):
    return tuple(f"v(d{bit})" for bit in reversed(range(resolution)))


def carry_name(pair):
    return f"{pair[0]}_{pair[1]}"


def _constant(values, name, path):
    values = np.asarray(values)
    if np.any(values != values[0]):
        raise MeasureError(f"{path}: {name} is not the same in every row")
    return float(values[0])


def read_run(path, columns, probe=False):
    """Time, columns and macro of a bench file whose header holds COLUMNS,
    then the code bits from the MSB down, then the gate probe where PROBE is
    set, then the macro's unit current and unary bits."""
    path = Path(path)
    try:
        header = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror or error})") from None
    names = [name.lower() for name in header[1:]]
    fixed = len(columns)
    inputs = []
    for name in names[fixed:]:
        if not CODE_INPUT.fullmatch(name):
            break
        inputs.append(name)
    resolution = len(inputs)
    expected = list(columns) + list(input_names(resolution))
    if probe:
        gate = names[len(expected)] if len(names) > len(expected) else ""
        if not GATE_PROBE.fullmatch(gate):
            raise MeasureError(f"{path}: no gate line probe after the code bits in {header[1:]}")
        expected.append(gate)
    expected += MACRO_COLUMNS
    if resolution < 1 or names != expected:
        raise MeasureError(f"{path}: unexpected columns {header[1:]}, expected "
                           f"{', '.join(columns)}, the code bits from the MSB down to d0"
                           f"{', a gate probe' if probe else ''} and {', '.join(MACRO_COLUMNS)}")
    time, values = read_wrdata(path, expected)

    unary = _constant(values["unary_msbs"], "unary_msbs", path)
    unit = _constant(values["unit_current"], "unit_current", path)
    if unary != int(unary) or not 0 <= unary < resolution:
        raise MeasureError(f"{path}: {unary:g} unary bits of {resolution}")
    if not unit > 0:
        raise MeasureError(f"{path}: a unit current of {unit:g} A")
    macro = Macro(resolution, int(unary), unit)
    try:
        macro.segmentation
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    return time, values, macro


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


def row_codes(inputs, names=DECODER_INPUTS):
    """Code of every row, each input bit of NAMES (MSB first) compared with
    half its row's VDD."""
    bits = np.array([inputs[name] > inputs["v(vdd)"] / 2 for name in names])
    return _weights(names) @ bits


def read_transient(path, columns, probe=False):
    """Time, columns, VDD and macro of a transient with its inputs, the
    voltages of every row inside physical bounds. Currents are bounded only
    where they are read as DC values, because charge moves through OUT at
    every edge."""
    time, values, macro = read_run(path, columns, probe)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    voltages = {name: column for name, column in values.items()
                if name.startswith("v(") and not CODE_INPUT.fullmatch(name)}
    voltages["v(vdd)"] = values["v(vdd)"]
    check_bounds(voltages, row_codes(values, macro.inputs), path)
    return time, values, float(np.median(values["v(vdd)"])), macro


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
    """LSB, DNL and INL of a transfer over every code. DNL(k) for k = 1 to
    full scale is at index k - 1, INL(k) for k = 0 to full scale at index k."""
    currents = np.asarray(currents, dtype=float)
    full = currents.size - 1
    if currents.ndim != 1 or full < 3 or full & (full + 1):
        raise MeasureError(f"{currents.size} currents, expected 2^N for N of 2 or more")
    lsb = (currents[-1] - currents[0]) / full
    if not lsb > 0:
        raise MeasureError(f"I({full}) of {currents[-1] * 1e6:.4g} uA is not above "
                           f"I(0) of {currents[0] * 1e6:.4g} uA")
    dnl = np.diff(currents) / lsb - 1
    inl = (currents - currents[0]) / lsb - np.arange(full + 1)
    return lsb, dnl, inl


def fine_up(currents, segmentation=PHASE_WEIGHT):
    """1 when every step inside each MSB code goes up, else 0; the carries
    from one MSB code to the next are not counted."""
    fine = 2 ** segmentation.binary_bits
    steps = np.diff(np.asarray(currents, dtype=float))
    inside = [code for code in range(len(steps)) if code % fine != fine - 1]
    return int(np.all(steps[inside] > 0))


def linearity(currents, macro):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (macro.full_scale + 1,):
        raise MeasureError(f"{currents.size} currents, expected {macro.full_scale + 1}")
    lsb, dnl, inl = transfer(currents)
    figures = {"dnl_lsb": float(np.max(np.abs(dnl))),
               "inl_lsb": float(np.max(np.abs(inl))),
               "ifs_ua": float(currents[-1]) * 1e6,
               "fine_up": fine_up(currents, macro.segmentation),
               "monotonic": int(np.all(np.diff(currents) > 0))}
    for pair in macro.carries:
        figures[f"dnl_{carry_name(pair)}"] = float(dnl[pair[1] - 1])
    return figures


def full_scale_error(current, macro):
    """Output current at full scale against full scale times the unit
    current, in percent."""
    nominal = macro.full_scale * macro.unit_current
    return (current / nominal - 1) * 100


# superposition

def superposition_codes(segmentation=PHASE_WEIGHT):
    return benches.superposition_codes(segmentation.resolution, segmentation.unary_msbs)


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


def mc_figures(currents, limit, macro):
    """Figures of one sample from its superposed transfer; good is 1 when it
    is monotonic with every |DNL| at most LIMIT."""
    if not (math.isfinite(limit) and limit > 0):
        raise MeasureError(f"DNL limit of {limit} LSB")
    figures = linearity(currents, macro)
    good = int(figures["monotonic"] == 1 and figures["dnl_lsb"] <= limit)
    carries = {f"dnl_{carry_name(pair)}": figures[f"dnl_{carry_name(pair)}"]
               for pair in macro.carries}
    return {"good": good, "dnl_lsb": figures["dnl_lsb"], "inl_lsb": figures["inl_lsb"],
            **carries, "ifs_ua": figures["ifs_ua"]}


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


def edge_time(time, inputs, before, after, vdd, names=DECODER_INPUTS):
    """Earliest VDD/2 crossing of the input bits NAMES (MSB first) that
    change from BEFORE to AFTER."""
    top = len(names) - 1
    changed = [name for position, name in enumerate(names)
               if (before ^ after) >> (top - position) & 1]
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


def steps(time, columns, found, vdd, names=DECODER_INPUTS):
    """Every transition between the holds FOUND, by (code before, code after)."""
    found_steps = {}
    for (before, _, start), (after, first, stop) in zip(found, found[1:]):
        edge = edge_time(time[start:first + 1],
                         {name: columns[name][start:first + 1] for name in names},
                         before, after, vdd, names)
        window = slice(start, stop + 1)
        found_steps[(before, after)] = Step(
            before, after, edge, time[window],
            {name: values[window] for name, values in columns.items()})
    return found_steps


def step_figures(found_steps, levels, vdd, macro, probe=None):
    """Figures of the step bench from its transitions, the DC v(out) of each
    code in LEVELS, and PROBE, the gate line that turns on at the midscale
    carry. Without PROBE the decoder delay is left out."""
    full = macro.full_scale
    lsb = (levels[full] - levels[0]) / full
    if not lsb > 0:
        raise MeasureError(f"V({full}) of {levels[full]:.4g} V is not above "
                           f"V(0) of {levels[0]:.4g} V")
    held_steps = [macro.rise, macro.fall, *macro.carries]
    missing = [pair for pair in held_steps if pair not in found_steps]
    if missing:
        raise MeasureError(f"no transition {missing}")
    for pair in held_steps:
        step = found_steps[pair]
        held = step.time[-1] - step.edge
        if held < max(SETTLED, GLITCH_WINDOW):
            raise MeasureError(f"code {step.after} is held {held * 1e9:.4g} ns after its "
                               f"edge, less than {max(SETTLED, GLITCH_WINDOW) * 1e9:.4g} ns")

    # settling and hold error against the DC value of the final code
    settle = {}
    errors = []
    for pair in held_steps:
        step = found_steps[pair]
        out = step.columns["v(out)"]
        final = levels[step.after]
        if pair in (macro.rise, macro.fall):
            settle[pair] = settle_time(step.time, out, step.edge, final, BAND * lsb)
        errors.append(largest_error(step.time, out, step.edge + SETTLED, final) / lsb)

    # glitch areas outside the band between the two codes
    glitches = {}
    for pair in reversed(macro.carries):
        step = found_steps[pair]
        lower, upper = sorted((levels[step.before], levels[step.after]))
        area = area_outside(step.time, step.columns["v(out)"], lower, upper,
                            step.edge, step.edge + GLITCH_WINDOW)
        glitches[f"glitch_{carry_name(pair)}_pvs"] = float(area) * 1e12

    figures = {"settle_ns": float(max(settle.values())) * 1e9,
               "settle_rise_ns": float(settle[macro.rise]) * 1e9,
               "settle_fall_ns": float(settle[macro.fall]) * 1e9,
               "hold_error_lsb": max(errors)} | glitches
    if probe is None:
        return figures
    carry = found_steps[macro.carries[-1]]
    delay = falling_crossing(carry.time, carry.columns[probe], vdd / 2,
                             carry.edge) - carry.edge
    return figures | {"decoder_delay_ns": float(delay) * 1e9}


# settling estimate

# the benches' load on OUT
LOAD_CAPACITANCE = 1e-12
OUTPUT_NETS = re.compile(r"OUT|seg\d+")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _farads(word, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match or match.group(2)[:1].lower() not in SCALES:
        raise MeasureError(f"cannot read the capacitance of {line.strip()!r}")
    return float(match.group(1)) * SCALES[match.group(2)[:1].lower()]


def output_wiring(path):
    """Extracted capacitance from OUT and the segment nodes, taken together,
    to every other net of the macro, the one subcircuit with OUT and RTN
    ports, in F. Coupling inside the group is left out, because the
    conducting switches tie those nodes to OUT at full scale."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    bodies = [match for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends",
                                             text)
              if {"OUT", "RTN"} <= {port.upper() for port in match.group(2).split()}]
    if len(bodies) != 1:
        raise MeasureError(f"{path}: {len(bodies)} subcircuits with OUT and RTN ports, "
                           "expected one macro")
    total, seen = 0.0, False
    for line in bodies[0].group(3).splitlines():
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


def settle_estimate(resistance, capacitance, delay, full_scale):
    """Settling of a single pole to BAND after a full-scale step, plus the
    decoder delay, in s."""
    return math.log(full_scale / BAND) * resistance * capacitance + delay


def estimate_ratio(estimate, measured):
    """The settling estimate over the measured rising settle time."""
    if not measured > 0:
        raise MeasureError(f"a rising settle time of {measured:.4g} ns leaves nothing to "
                           "compare the estimate with")
    return estimate / measured


# bench entry points

def held_transfer(path, codes_of):
    """Macro, holds and settled values of a quasi-static bench file whose
    codes CODES_OF(macro) gives."""
    time, tran, vdd, macro = read_transient(path, OP_COLUMNS)
    found = transient_holds(time, tran, vdd, codes_of(macro), names=macro.inputs)
    return macro, found, settled_values(path, tran, found)


def dc(folder):
    path = Path(folder) / "dc_tran.txt"
    macro, _, held = held_transfer(path, lambda macro: benches.dc_codes(macro.resolution))
    figures = linearity(held["i(vrtn)"], macro)
    supply = -held["i(vsupply)"]
    carries = {name: value for name, value in figures.items() if re.fullmatch(r"dnl_\d+_\d+", name)}
    return {"dnl_lsb": figures["dnl_lsb"], "inl_lsb": figures["inl_lsb"],
            "ifs_ua": figures["ifs_ua"],
            "ifs_error_pct": full_scale_error(held["i(vrtn)"][-1], macro),
            "idd_ua": float(np.max(supply)) * 1e6,
            "fine_up": figures["fine_up"], "monotonic": figures["monotonic"], **carries}


def settling(folder, probe=False):
    """Figures of a step run and its load resistance, without the settling
    estimate, so that no extracted netlist is read. The decoder delay is
    given only with PROBE, which step_tran.txt must then hold."""
    return _settling(folder, probe)[0]


def _settling(folder, probe):
    folder = Path(folder)
    path = folder / "step_dc.txt"
    macro, found, held = held_transfer(
        path, lambda macro: benches.step_dc_codes(macro.resolution, macro.unary_msbs))
    codes = [code for code, _, _ in found]
    levels = {code: float(level) for code, level in zip(codes, held["v(out)"])}
    full = dict(zip(codes, held["i(vrtn)"]))[macro.full_scale]
    if not full > 0:
        raise MeasureError(f"{path}: I({macro.full_scale}) of {full * 1e6:.4g} uA gives no "
                           "load resistance")

    path = folder / "step_tran.txt"
    time, tran, vdd, stepped = read_transient(path, STEP_COLUMNS, probe=probe)
    if stepped != macro:
        raise MeasureError(f"{path}: another macro ({stepped}) than step_dc.txt ({macro})")
    codes = benches.step_codes(macro.resolution, macro.unary_msbs)
    found = transient_holds(time, tran, vdd, codes, STEP_WEIGHTS + (1,) * (len(codes) - 2),
                            names=macro.inputs)
    line = next(name for name in tran if GATE_PROBE.fullmatch(name)) if probe else None
    figures = step_figures(steps(time, tran, found, vdd, macro.inputs), levels, vdd, macro,
                           line)
    return figures | {"rl_ohm": levels[macro.full_scale] / full}, macro


def step(folder):
    folder = Path(folder)
    figures, macro = _settling(folder, probe=True)
    resistance = figures["rl_ohm"]
    wiring = output_wiring(folder / "cells.spice")
    delay = figures["decoder_delay_ns"] * 1e-9
    estimate = settle_estimate(resistance, LOAD_CAPACITANCE + wiring, delay,
                               macro.full_scale) * 1e9
    return figures | {
        "c_wiring_pf": wiring * 1e12, "settle_estimate_ns": estimate,
        "settle_estimate_ratio": estimate_ratio(estimate, figures["settle_rise_ns"])}


def _superposition_codes(macro):
    return superposition_codes(macro.segmentation)


def mc(folder, limit):
    path = Path(folder) / "mc_tran.txt"
    macro, _, held = held_transfer(path, _superposition_codes)
    return mc_figures(superpose(held["i(vrtn)"], macro.segmentation), limit, macro)


def superposition(folder):
    """The transfer superposed from the mc codes against the full count of
    the same sample, largest difference in LSB of the full count."""
    path = Path(folder) / "superposition_tran.txt"
    macro, _, held = held_transfer(
        path, lambda macro: _superposition_codes(macro) + benches.dc_codes(macro.resolution))
    currents = held["i(vrtn)"]
    parts = len(_superposition_codes(macro))
    superposed = superpose(currents[:parts], macro.segmentation)
    full = currents[parts:]
    lsb = (full[-1] - full[0]) / macro.full_scale
    if not lsb > 0:
        raise MeasureError(f"{path}: the full count does not rise")
    return {"superposition_error_lsb": float(np.max(np.abs(superposed - full)) / lsb),
            "dnl_full_lsb": linearity(full, macro)["dnl_lsb"],
            "dnl_superposed_lsb": linearity(superposed, macro)["dnl_lsb"],
            "inl_full_lsb": linearity(full, macro)["inl_lsb"],
            "inl_superposed_lsb": linearity(superposed, macro)["inl_lsb"]}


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
