import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dartile import kit
from dartile.primitives.decoder import SEGMENTS, thermometer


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

DECODER_LINES = tuple(f"v({kind}{segment})" for segment in range(SEGMENTS)
                      for kind in ("g", "gb"))
DECODER_INPUTS = tuple(f"v(d{bit})" for bit in (5, 4, 3, 2, 1, 0))
DECODER_CODES = tuple(range(64))
TRANSIENT_CODES = (0, 63, 0, 7, 8, 7, 31, 32, 31)
CARRIES = ((7, 8), (8, 7), (31, 32), (32, 31))
RAIL_TOLERANCE = 0.10
# inputs within this fraction of VDD of a rail count as held
HELD = 0.02
HOLD_SPREAD = 0.10


def intended(code, vdd):
    """Rail of each gate line at CODE, in DECODER_LINES order: G is low and
    GB high while the segment is on."""
    levels = []
    for on in thermometer(code):
        levels += [0.0, vdd] if on else [vdd, 0.0]
    return np.array(levels)


def pattern_ok(levels, codes, vdd):
    """1 when every row of LEVELS lies within RAIL_TOLERANCE of VDD of the
    rails intended at its code, else 0."""
    levels = np.asarray(levels)
    if levels.shape != (len(codes), len(DECODER_LINES)):
        raise MeasureError(f"{levels.shape[0]} rows of {levels.shape[1:]} levels "
                           f"for {len(codes)} codes")
    for row, code in zip(levels, codes):
        if np.any(np.abs(row - intended(code, vdd)) > RAIL_TOLERANCE * vdd):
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


def transient_holds(time, inputs, vdd):
    found = holds(inputs, vdd)
    codes = tuple(code for code, _, _ in found)
    if codes != TRANSIENT_CODES:
        raise MeasureError(f"transient holds codes {codes}, expected {TRANSIENT_CODES}")
    lengths = np.array([time[last] - time[first] for _, first, last in found])
    usual = np.median(lengths)
    for index, length in enumerate(lengths):
        if abs(length - usual) > HOLD_SPREAD * usual:
            raise MeasureError(f"hold {index} (code {codes[index]}) lasts "
                               f"{length * 1e9:.3g} ns against {usual * 1e9:.3g} ns")
    return found


def transitions(found):
    """(code before, code after, window) of each transition, the window
    running from the end of one hold to the end of the next."""
    return [(before, after, slice(start, stop + 1))
            for (before, _, start), (after, _, stop) in zip(found, found[1:])]


def worst_skew(time, tran, found, vdd):
    """Largest edge skew over the carries, in s; every carry must be there."""
    skews = []
    for before, after, window in transitions(found):
        if (before, after) in CARRIES:
            changed = intended(before, vdd) != intended(after, vdd)
            lines = {name: tran[name][window]
                     for name, flag in zip(DECODER_LINES, changed) if flag}
            skews.append(edge_skew(time[window], lines, vdd / 2))
    if len(skews) != len(CARRIES):
        raise MeasureError(f"{len(skews)} carries found, expected {len(CARRIES)}")
    return max(skews)


def highest_crossing(time, tran, found):
    """Highest G/GB crossing voltage of any segment in any transition."""
    highest = None
    for _, _, window in transitions(found):
        for segment in range(SEGMENTS):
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


# command line

MEASURES = {"decoder": decoder, "switch": switch}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.measure")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if not args.dir:
        print("dartile.measure: no run folder (give --dir or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        figures = MEASURES[args.bench](args.dir)
    except MeasureError as error:
        print(f"dartile.measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
