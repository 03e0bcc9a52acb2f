import argparse
import csv
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dartile import kit, spec as specs
from dartile.kit import Device

DEVICE = "sg13_hv_pmos"
CORNERS = ("tt", "ss")
RELTOL = 1e-5
WORKERS = 2

# sweeps
TABLE_W = 4.0
TABLE_LENGTHS = (0.4, 0.5, 1.0, 2.0, 3.0, 4.0)
TABLE_VDS = 0.5
TABLE_STEP = 0.01
FINE_STEP = 0.002
SWITCH_STEP = 0.0005
SWITCH_WIDTHS = tuple(float(w) for w in range(1, 17))
# swept only where no width of SWITCH_WIDTHS meets the target, as happens where
# OUT at full code lies just under the saturated source of the 16 um switch
WIDE_SWITCH_WIDTHS = tuple(float(w) for w in range(17, 33))
SEARCH_WINDOWS = 10

# layout grid and kit limits, um
GRID = 0.01
W_MIN = 0.3
L_MIN = 0.4

# design targets
SOURCE_VDSAT = 0.30
CASCODE_VDSAT = 0.20
CASCODE_L = 0.5
SWITCH_L = 0.4
SWITCH_DROP_MAX = 0.10
# the switch is sized 10 mV inside its budget line, which the drawn device's
# junction areas and the other slow corners may take
SWITCH_DROP_TARGET = 0.09
SATURATION_MARGIN = 0.10
# VCAS puts the source this far above its budget line, to cover the gap
# between VDSAT taken at |VDS| 0.5 V and VDSAT at the operating point
BIAS_ALLOWANCE = 0.05
# the source margin falls about 0.3 mV/K, 0.031 V from 27 C to 125 C at ss_bcs
# and 3.0 V; VCAS moves down by one more segment of the level-shift string,
# 6.6 kOhm at 10 uA, which the cascode gives up
TEMPERATURE_ALLOWANCE = 0.066
VDD_STRETCH = 2.7
# the least that the switch, cascode and source take above OUT, known before any sweep
LEAST_HEADROOM = SWITCH_DROP_MAX + 2 * SATURATION_MARGIN + BIAS_ALLOWANCE + TEMPERATURE_ALLOWANCE
FULL_SCALE_TOLERANCE = 0.05

# yield
YIELD_TARGET = 0.999
SIGMA_MARGIN = 2.0
LINEARITY_LIMIT = 0.5
DIES = 20000
SEED = 1

# unit monte carlo in ngspice
UNIT_SAMPLES = 200
UNIT_RUNS = 4
UNIT_SEED = 11

PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*",
                   re.IGNORECASE)


class SizingError(RuntimeError):
    """A sizing that cannot be made. FIELD names the spec field whose value the
    sizing cannot meet, and the message then starts with it, as the loader's do."""

    def __init__(self, message, field=None):
        super().__init__(f"{field}: {message}" if field else message)
        self.field = field


@dataclass(frozen=True)
class Mismatch:
    a_vt: float
    a_beta: float
    sigma_w: float
    sigma_l: float


# grid

def snap(value, up=False):
    steps = value / GRID
    steps = math.ceil(steps - 1e-6) if up else round(steps)
    return round(steps * GRID, 2)


def fingered(width, length, finger_max):
    ng = max(1, math.ceil(width / finger_max - 1e-9))
    finger = max(snap(width / ng, up=True), W_MIN)
    return Device(round(finger * ng, 2), length, ng)


# kit files

def read_params(path, section=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path} ({error.strerror or error})") from None
    values = {}
    inside = section is None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        head = words[0].lower()
        if section is not None and head == ".lib" and len(words) == 2:
            inside = words[1] == section
        elif section is not None and head == ".endl":
            inside = False
        elif head == ".param" and inside:
            match = PARAM.fullmatch(line.strip())
            if match is None:
                raise SizingError(f"{path}:{number}: cannot read the line {line.strip()!r}")
            values[match.group(1)] = float(match.group(2))
    if section is not None and not values:
        raise SizingError(f"{path}: no .param lines in section {section}")
    return values


def read_mismatch(path):
    values = read_params(path)
    names = {"a_vt": "sg13g2_hv_pmos_delvto_mm", "a_beta": "sg13g2_hv_pmos_factuo_mm",
             "sigma_w": "sg13g2_hv_pmos_dw_mm", "sigma_l": "sg13g2_hv_pmos_dl_mm"}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise SizingError(f"{path}: no value for {', '.join(missing)}")
    return Mismatch(**{key: values[name] for key, name in names.items()})


def rppd_worst_scale():
    corners = kit.model_dir() / "cornerRES.lib"
    sheet = {}
    for section in ("res_typ", "res_wcs"):
        values = read_params(corners, section)
        if "rsh_rppd" not in values:
            raise SizingError(f"{corners}: no rsh_rppd in section {section}")
        sheet[section] = values["rsh_rppd"]
    return sheet["res_wcs"] / sheet["res_typ"]


# spice

def deck(title, corner, sources, instances, analysis, vectors, options=()):
    lines = [f"* {title}"] + [f".option {option}" for option in options]
    lines += [f".lib {kit.model_dir()}/cornerMOShv.lib mos_{corner}",
              f".option reltol={RELTOL:g}"]
    lines += [f"v{node} {node} 0 {value:.6f}" for node, value in sources.items()]
    lines += [f"x{name} {drain} {gate} {source} {bulk} {DEVICE} {device.spice()}"
              for name, (drain, gate, source, bulk, device) in instances.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {vector}" for vector in vectors]
    lines += [analysis, "wrdata out.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def probe(name, quantity):
    return f"@n.x{name}.n{DEVICE}[{quantity}]"


def read_output(folder, vectors, what):
    """The path, scale and named vectors of a deck's wrdata file."""
    path = Path(folder) / "out.txt"
    if not path.is_file():
        raise SizingError(f"no {what} output in {folder}")
    try:
        scale, columns = kit.read_wrdata(path, vectors)
    except kit.KitError as error:
        raise SizingError(str(error)) from None
    return path, scale, columns


def sweep_end(first, last, step):
    """LAST moved outward onto the grid of STEP from FIRST.

    ngspice ends a sweep on its last whole step, so an end off the grid
    would come back up to one step short.
    """
    steps = math.ceil(abs(last - first) / step - 1e-6)
    end = round(first + math.copysign(steps * step, last - first), 9)
    return end if end else 0.0


def read_sweep(folder, vectors, first, last, step):
    """Scale and vectors of a sweep from FIRST to LAST; a sweep that stops
    short, or starts elsewhere, is refused."""
    path, scale, columns = read_output(folder, vectors, "sweep")
    if len(scale) < 2:
        raise SizingError(f"{path}: {len(scale)} rows of sweep output")
    for end, expected, found in (("starts", first, scale[0]), ("ends", last, scale[-1])):
        if abs(found - expected) > step / 2:
            raise SizingError(f"{path}: the sweep {end} at {found:g} V, not {expected:g} V")
    return scale, columns


def run_all(jobs):
    """Run (deck, folder) pairs, at most WORKERS at once."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: kit.run_ngspice(*job), jobs))


def gate_sweeps(corner, vdd, probes, step):
    """Deck and vectors of a sweep of the shared gate from vdd down to 0, or
    just past it where vdd is off the step.

    probes maps a name to (device, source, bulk, drain voltages).
    """
    sources = {"g": vdd}
    instances = {}
    for name, (device, source, bulk, drain) in probes.items():
        sources.update({f"s{name}": source, f"b{name}": bulk, f"d{name}": drain})
        instances[name] = (f"d{name}", "g", f"s{name}", f"b{name}", device)
    vectors = [probe(name, quantity) for name in probes for quantity in ("ids", "gm", "vdss")]
    analysis = f"dc vg {vdd:.6f} {sweep_end(vdd, 0.0, step):g} {-step:g}"
    return deck(f"gate sweep {corner}", corner, sources, instances, analysis, vectors), vectors


def curves(folder, probes, vectors, vdd, step):
    """Curves of a gate sweep from VDD down to 0 in STEP."""
    gate, data = read_sweep(folder, vectors, vdd, sweep_end(vdd, 0.0, step), step)
    order = np.argsort(-gate)
    result = {}
    for name, (_device, source, *_rest) in probes.items():
        ids = np.abs(data[probe(name, "ids")][order])
        gm = np.abs(data[probe(name, "gm")][order])
        result[name] = {"vsg": source - gate[order], "ids": ids,
                        "gm_id": gm / np.maximum(ids, 1e-30),
                        "vdsat": np.abs(data[probe(name, "vdss")][order])}
    return result


def crossing(values, target, log=False):
    """Fractional index where a rising sweep first reaches target."""
    above = np.nonzero(values >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SizingError(f"the sweep does not cross {target:g}")
    k = above[0]
    low, high, goal = values[k - 1], values[k], target
    if log:
        low, high, goal = np.log(low), np.log(high), np.log(goal)
    return k - 1 + (goal - low) / (high - low)


def sample(values, position):
    k = min(int(position), len(values) - 2)
    return float(values[k] + (position - k) * (values[k + 1] - values[k]))


def operating_point(curve, current):
    at = crossing(curve["ids"], current, log=True)
    return {key: sample(curve[key], at) for key in ("vsg", "gm_id", "vdsat")}


# gm/ID tables

def tables(out, vdd):
    probes = {f"l{index}": (Device(TABLE_W, length), vdd, vdd, vdd - TABLE_VDS)
              for index, length in enumerate(TABLE_LENGTHS)}
    jobs, vectors = [], None
    for corner in CORNERS:
        text, vectors = gate_sweeps(corner, vdd, probes, TABLE_STEP)
        jobs.append((text, out / "runs" / f"table_{corner}"))
    run_all(jobs)

    result = {}
    for corner, (_text, folder) in zip(CORNERS, jobs):
        swept = curves(folder, probes, vectors, vdd, TABLE_STEP)
        result[corner] = {probes[name][0].l: curve for name, curve in swept.items()}
        with open(out / f"gmid_{corner}.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["l_um", "w_um", "vsg_v", "id_a", "id_per_w_a_per_um",
                             "gm_id_per_v", "vdsat_v"])
            for length, curve in result[corner].items():
                for row in zip(curve["vsg"], curve["ids"], curve["gm_id"], curve["vdsat"]):
                    vsg, ids, gm_id, vdsat = row
                    writer.writerow([f"{length:g}", f"{TABLE_W:g}", f"{vsg:.4f}", f"{ids:.6e}",
                                     f"{ids / TABLE_W:.6e}", f"{gm_id:.4f}", f"{vdsat:.4f}"])
    return result


def width_for_vdsat(curve, width, current, vdsat):
    """Width that puts vdsat at the given current, from a sweep at another width."""
    at = crossing(curve["vdsat"], vdsat)
    return current / (sample(curve["ids"], at) / width)


# mismatch and yield

def sigma_unit(gm_id, device, mismatch):
    return math.hypot(gm_id * mismatch.a_vt, mismatch.a_beta) / math.sqrt(device.area)


def code_matrix(weights, unary_msbs):
    """Rows are codes, columns are units, 1 where the unit drives OUT."""
    unary = 2 ** unary_msbs - 1
    binary = len(weights) - unary
    if binary < 0 or any(w != weights[0] for w in weights[:unary]):
        raise SizingError(f"segment weights {weights} do not fit {unary_msbs} unary bits")
    units = sum(weights)
    codes = units + 1
    first = np.concatenate([[0], np.cumsum(weights)[:-1]])
    matrix = np.zeros((codes, units))
    for code in range(codes):
        on = list(range(min(code >> binary, unary)))
        on += [unary + index for index in range(binary) if code >> (binary - 1 - index) & 1]
        for segment in on:
            matrix[code, first[segment]:first[segment] + weights[segment]] = 1
    if not np.allclose(matrix.sum(axis=1), np.arange(codes)):
        raise SizingError(f"segment weights {weights} do not give a binary-weighted code")
    return matrix


def linearity(currents):
    """Monotonicity, largest |DNL| and largest |INL| (endpoint fit) per die."""
    currents = np.atleast_2d(currents)
    codes = currents.shape[1]
    lsb = (currents[:, -1] - currents[:, 0]) / (codes - 1)
    steps = np.diff(currents, axis=1)
    dnl = steps / lsb[:, None] - 1
    inl = (currents - currents[:, :1]) / lsb[:, None] - np.arange(codes)
    return np.all(steps > 0, axis=1), np.max(np.abs(dnl), axis=1), np.max(np.abs(inl), axis=1)


def die_currents(sigma, weights, unary_msbs, reference_units, dies=DIES, seed=SEED):
    """Output current of every code on each die, in units of the nominal unit
    current, with every unit and the reference units drawn at SIGMA."""
    if reference_units < 1:
        raise SizingError(f"the mirror needs at least one reference unit, not {reference_units}")
    matrix = code_matrix(weights, unary_msbs)
    units = matrix.shape[1]
    rng = np.random.default_rng(seed)
    spread = rng.standard_normal((dies, units + reference_units)) * sigma
    gain = 1 / (1 + spread[:, units:].mean(axis=1))
    unit = (1 + spread[:, :units]) * gain[:, None]

    # summed by segment and without BLAS, which would take every core for no gain
    first = np.concatenate([[0], np.cumsum(weights)[:-1]]).astype(int)
    segments = np.add.reduceat(unit, first, axis=1)
    return np.einsum("ds,cs->dc", segments, matrix[:, first])


def carry_dnl(sigma, weights, unary_msbs, reference_units, code, dies, seed=SEED):
    """Signed DNL from CODE - 1 to CODE on each die, in LSB."""
    currents = die_currents(sigma, weights, unary_msbs, reference_units, dies, seed)
    if not 1 <= code < currents.shape[1]:
        raise SizingError(f"no step into code {code} of a {currents.shape[1]}-code transfer")
    lsb = (currents[:, -1] - currents[:, 0]) / (currents.shape[1] - 1)
    return (currents[:, code] - currents[:, code - 1]) / lsb - 1


def yield_fractions(sigma, weights, unary_msbs, reference_units, dies=DIES, seed=SEED):
    currents = die_currents(sigma, weights, unary_msbs, reference_units, dies, seed)
    full_scale = currents[:, -1] / (currents.shape[1] - 1)
    monotonic, dnl, inl = linearity(currents)
    checks = {"monotonic": monotonic,
              "dnl": dnl <= LINEARITY_LIMIT,
              "inl": inl <= LINEARITY_LIMIT,
              "full_scale": np.abs(full_scale - 1) <= FULL_SCALE_TOLERANCE}
    checks["all"] = np.logical_and.reduce(list(checks.values()))
    return {name: float(np.mean(good)) for name, good in checks.items()}


def smallest_passing(candidates):
    """Smallest-area candidate whose yield meets the target."""
    passing = [c for c in candidates if c["yield"]["all"] >= YIELD_TARGET]
    if not passing:
        best = max(candidates, key=lambda c: c["yield"]["all"])
        raise SizingError(f"no source candidate reaches a yield of {YIELD_TARGET} "
                          f"with sigma x {SIGMA_MARGIN:g} (best {best['yield']['all']:.5f} "
                          f"at W {best['device'].w:g} um, L {best['device'].l:g} um), because "
                          f"the source's area at a VDSAT of {SOURCE_VDSAT} V, and so its "
                          "matching, grows with the unit current", field="unit_current")
    return min(passing, key=lambda c: c["device"].area)


# switch

def switch_sources(out, name, vdd, vout, loads, corner="ss"):
    """Source voltage of each conducting switch (device, current), gate at 0 and
    well at vdd, while OUT sweeps from 0 to vout: (OUT, {index: source voltages}).
    The sweep runs on to the next step past vout, and that point is dropped."""
    instances = {f"w{index}": ("d", "g", f"s{index}", "b", device)
                 for index, (device, _current) in enumerate(loads)}
    lines = [f"i{index} 0 s{index} dc {current:.6e}"
             for index, (_device, current) in enumerate(loads)]
    vectors = [f"v(s{index})" for index in range(len(loads))]
    end = sweep_end(0.0, vout, SWITCH_STEP)
    text = deck(f"switch sources {corner}", corner, {"g": 0.0, "b": vdd, "d": 0.0},
                instances, f"dc vd 0 {end:.6f} {SWITCH_STEP:g}", vectors)
    text = text.replace(".control", "\n".join(lines) + "\n.control", 1)
    folder = out / "runs" / name
    kit.run_ngspice(text, folder)
    drain, data = read_sweep(folder, vectors, 0.0, end, SWITCH_STEP)
    within = drain <= vout + 1e-9
    return drain[within], {index: data[vector][within] for index, vector in enumerate(vectors)}


def highest_sources(out, name, vdd, vout, loads):
    """Highest switch-source voltage over the codes for each load, and the
    source voltage with OUT at 0, where the switch is saturated."""
    _drain, sources = switch_sources(out, name, vdd, vout, loads)
    return ([float(values.max()) for values in sources.values()],
            [float(values[0]) for values in sources.values()])


def smallest_width(highest, limit):
    """Smallest width whose highest source voltage is within the limit, from a {width: V} map."""
    passing = [width for width, value in highest.items() if value <= limit]
    if not passing:
        raise SizingError(f"no switch width up to {max(highest):g} um keeps the switch "
                          f"source within {limit:.3f} V")
    return min(passing)


def switch_target(out, vdd, vout, current):
    """Highest source voltage allowed: SWITCH_DROP_TARGET above OUT at full code,
    or above the saturated source of the widest swept switch where that is higher."""
    widest = Device(SWITCH_WIDTHS[-1], SWITCH_L)
    _highest, floor = highest_sources(out, "switch_floor", vdd, vout, [(widest, current)])
    return max(vout, floor[0]) + SWITCH_DROP_TARGET


def size_switch(out, vdd, vout, current):
    target = switch_target(out, vdd, vout, current)
    highest, _floor = highest_sources(
        out, "switch_coarse", vdd, vout, [(Device(w, SWITCH_L), current) for w in SWITCH_WIDTHS])
    coarse = dict(zip(SWITCH_WIDTHS, highest))
    if min(highest) > target:
        highest, _floor = highest_sources(
            out, "switch_wide", vdd, vout,
            [(Device(w, SWITCH_L), current) for w in WIDE_SWITCH_WIDTHS])
        coarse.update(zip(WIDE_SWITCH_WIDTHS, highest))
    try:
        first = smallest_width(coarse, target)
    except SizingError as error:
        raise SizingError(f"{error} at ss with the {current * 1e6:.4g} uA of the heaviest "
                          "segment", field="unit_current") from None

    # the triode drop goes about as 1/W, so a window of 21 grid steps around
    # the guess holds the answer and the search rarely moves it
    guess = snap(first * (coarse[first] - target + SWITCH_DROP_TARGET) / SWITCH_DROP_TARGET,
                 up=True)
    for attempt in range(SEARCH_WINDOWS):
        widths = [round(guess + GRID * k, 2) for k in range(-10, 11)
                  if guess + GRID * k >= W_MIN - 1e-9]
        highest, _floor = highest_sources(
            out, f"switch_fine{attempt}", vdd, vout,
            [(Device(w, SWITCH_L), current) for w in widths])
        values = dict(zip(widths, highest))
        try:
            width = smallest_width(values, target)
        except SizingError:
            guess = round(guess + 20 * GRID, 2)
            continue
        if width > widths[0] or widths[0] <= W_MIN:
            return width, values[width], target
        guess = round(guess - 20 * GRID, 2)
    raise SizingError(f"the switch width search did not settle in {SEARCH_WINDOWS} windows")


def worst(values):
    return max(values)


# headroom

def headroom(vout, switch_drop, cascode_vdsat, source_vdsat, vdd_min, vdd_stretch=VDD_STRETCH):
    rows = [("OUT at full code, FS +5 %, rppd res_wcs", vout, "computed"),
            ("highest switch source above OUT", switch_drop, "ngspice ss, OUT 0 to full"),
            (f"cascode VDSAT + {SATURATION_MARGIN:.2f} V",
             cascode_vdsat + SATURATION_MARGIN, "ngspice ss + margin"),
            (f"source VDSAT + {SATURATION_MARGIN:.2f} V",
             source_vdsat + SATURATION_MARGIN, "ngspice ss + margin"),
            ("bias allowance on the source", BIAS_ALLOWANCE, "VCAS design point"),
            ("temperature allowance on the source", TEMPERATURE_ALLOWANCE,
             "margin lost to 125 C, one string segment")]
    total = sum(value for _name, value, _from in rows)
    budget = {"rows": rows, "total": total,
              "margin_min": vdd_min - total, "margin_stretch": vdd_stretch - total,
              "vdd_min": vdd_min, "vdd_stretch": vdd_stretch}
    if budget["margin_min"] < 0:
        raise SizingError(f"headroom does not close at {vdd_min:g} V, because OUT at full "
                          f"code reaches {vout:.3f} V at res_wcs and the switch, cascode and "
                          f"source take {total - vout:.3f} V more, {total:.3f} V needed "
                          f"(margin {budget['margin_min'] * 1e3:.0f} mV)",
                          field="load.resistance")
    return budget


def full_code_out(spec):
    """OUT at full code with full scale 5 % high and the load at res_wcs."""
    return (spec.full_scale_current * (1 + FULL_SCALE_TOLERANCE) * spec.load_resistance
            * rppd_worst_scale())


def room(spec):
    """OUT at full code, refused before any sweep where it leaves less than the
    switch, cascode and source need at the least."""
    vout = full_code_out(spec)
    if vout + LEAST_HEADROOM > spec.vdd_min:
        largest = spec.load_resistance * (spec.vdd_min - LEAST_HEADROOM) / vout
        raise SizingError(
            f"{specs.format_quantity(spec.load_resistance, 'Ohm')} is above the maximum of "
            f"{specs.format_quantity(round_down(largest), 'Ohm')}, because OUT at full code "
            f"reaches {vout:.2f} V at res_wcs with full scale 5 % high, and the switch, "
            f"cascode and source need at least {LEAST_HEADROOM:.3f} V more, "
            f"{vout + LEAST_HEADROOM:.2f} V against the "
            f"{specs.format_quantity(spec.vdd_min, 'V')} of supply.minimum",
            field="load.resistance")
    return vout


def round_down(value, digits=3):
    """VALUE cut to DIGITS significant digits, so that a shown maximum holds."""
    step = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / step) * step


# unit monte carlo

def unit_monte_carlo(out, source, cascode, vdd, vsg_source, vcas_drop, vdrain,
                     samples=UNIT_SAMPLES, runs=UNIT_RUNS, seed=UNIT_SEED, corner="tt_mismatch"):
    """Output current of independent source and cascode pairs, tt with kit mismatch.

    The kit draws mismatch with agauss when the deck is read, so every
    instance is its own sample and every run gets its own seed.
    """
    per_run = math.ceil(samples / runs)
    jobs, vectors = [], []
    for run in range(runs):
        count = min(per_run, samples - run * per_run)
        instances = {}
        for index in range(count):
            instances[f"s{index}"] = (f"m{index}", "gs", "vdd", "vdd", source)
            instances[f"c{index}"] = ("d", "gc", f"m{index}", "vdd", cascode)
        sources = {"vdd": vdd, "gs": vdd - vsg_source, "gc": vdd - vcas_drop, "d": vdrain}
        names = [probe(f"c{index}", "ids") for index in range(count)]
        text = deck("unit monte carlo tt", corner, sources, instances, "op", names,
                    options=[f"seed={seed + run}"])
        jobs.append((text, out / "runs" / f"unit_mc{run}"))
        vectors.append(names)
    run_all(jobs)

    values = []
    for (_text, folder), names in zip(jobs, vectors):
        _x, data = read_op(folder, names)
        values += [abs(data[name]) for name in names]
    return distinct(np.array(values), samples)


def distinct(values, samples):
    """VALUES, which must be SAMPLES different numbers; equal samples mean
    that the run drew no mismatch."""
    if len(values) != samples or samples < 2:
        raise SizingError(f"{len(values)} unit Monte Carlo samples, expected {samples} "
                          "and at least 2")
    if len(np.unique(values)) != samples:
        raise SizingError("the unit Monte Carlo samples are not all distinct")
    return values


def read_op(folder, names):
    path, scale, columns = read_output(folder, names, "op")
    if len(scale) != 1:
        raise SizingError(f"{path}: {len(scale)} rows of op output")
    return float(scale[0]), {name: float(columns[name][0]) for name in names}


# flow

def size(spec, out):
    start = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    current = spec.unit_current
    vdd_min = spec.vdd_min
    weights = spec.segment_weights
    reference_units = round(spec.reference_current / spec.unit_current)
    mismatch = read_mismatch(kit.mismatch_lib())
    vout = room(spec)

    swept = tables(out, spec.vdd_nominal)

    # source candidates, one per swept length
    probes = {}
    for index, length in enumerate(TABLE_LENGTHS):
        width = width_for_vdsat(swept["ss"][length], TABLE_W, current, SOURCE_VDSAT)
        device = Device(max(W_MIN, snap(width)), max(L_MIN, length))
        probes[f"c{index}"] = (device, vdd_min, vdd_min, vdd_min - TABLE_VDS)
    points = source_points(out, "candidates", vdd_min, probes, current)
    candidates = []
    for name, (device, *_bias) in probes.items():
        sigma = sigma_unit(points["tt"][name]["gm_id"], device, mismatch)
        candidates.append({"device": device, "sigma": sigma,
                           "tt": points["tt"][name], "ss": points["ss"][name],
                           "yield": yield_fractions(SIGMA_MARGIN * sigma, weights,
                                                    spec.unary_msbs, reference_units)})
    chosen = smallest_passing(candidates)
    source = chosen["device"]
    source_drop = chosen["ss"]["vdsat"] + SATURATION_MARGIN + BIAS_ALLOWANCE \
        + TEMPERATURE_ALLOWANCE

    # switches
    unary_weight = weights[0]
    unary_w, unary_high, switch_limit = size_switch(out, vdd_min, vout, unary_weight * current)
    binary = [w for w in weights if w != unary_weight]
    binary_w = [max(W_MIN, snap(unary_w * w / unary_weight, up=True)) for w in binary]
    binary_high, _floor = highest_sources(out, "switch_binary", vdd_min, vout,
                                          [(Device(w, SWITCH_L), weight * current)
                                           for w, weight in zip(binary_w, binary)])
    switch_drop = worst([unary_high] + binary_high) - vout

    # cascode with its source one saturation drop below the supply
    cascode_source = vdd_min - source_drop
    body = {"k": (Device(TABLE_W, CASCODE_L), cascode_source, vdd_min, cascode_source - TABLE_VDS)}
    text, vectors = gate_sweeps("ss", vdd_min, body, TABLE_STEP)
    folder = out / "runs" / "cascode_ss"
    kit.run_ngspice(text, folder)
    width = width_for_vdsat(curves(folder, body, vectors, vdd_min, TABLE_STEP)["k"], TABLE_W,
                            current, CASCODE_VDSAT)
    cascode = Device(max(W_MIN, snap(width, up=True)), CASCODE_L)

    # final operating points
    vdrain = vout + switch_drop
    final = source_points(out, "final", vdd_min, {
        "s": (source, vdd_min, vdd_min, vdd_min - TABLE_VDS),
        "c": (cascode, cascode_source, vdd_min, vdrain)}, current)
    vcas_drop = source_drop + final["ss"]["c"]["vsg"]
    sigma = sigma_unit(final["tt"]["s"]["gm_id"], source, mismatch)
    yields = {"nominal": yield_fractions(sigma, weights, spec.unary_msbs, reference_units),
              "doubled": yield_fractions(SIGMA_MARGIN * sigma, weights, spec.unary_msbs,
                                         reference_units)}
    if yields["doubled"]["all"] < YIELD_TARGET:
        raise SizingError(f"the chosen source misses the yield target at sigma x "
                          f"{SIGMA_MARGIN:g} at its operating point: "
                          f"{yields['doubled']['all']:.4f}", field="unit_current")
    budget = headroom(vout, switch_drop, final["ss"]["c"]["vdsat"], final["ss"]["s"]["vdsat"],
                      vdd_min)

    # check the formula against the kit mismatch
    samples = unit_monte_carlo(out, source, cascode, spec.vdd_nominal, final["tt"]["s"]["vsg"],
                               vcas_drop, vdrain)
    unit_mc = {"samples": len(samples), "mean_a": float(samples.mean()),
               "sigma": float(samples.std(ddof=1) / samples.mean())}

    result = {
        "segments": {"name": spec.name, "resolution": spec.resolution,
                     "unary_msbs": spec.unary_msbs, "weights": list(weights)},
        "source": {"w_um": source.w, "l_um": source.l, "ng": source.ng},
        "cascode": {"w_um": cascode.w, "l_um": cascode.l, "ng": cascode.ng},
        "switch": {"unary_weight": unary_weight, "unary_w_um": unary_w, "l_um": SWITCH_L,
                   "binary_weights": binary, "binary_w_um": binary_w},
        "sigma_iu": sigma,
        "vcas_drop_v": vcas_drop,
        "vsg_source_v": {corner: final[corner]["s"]["vsg"] for corner in CORNERS},
        "vsg_cascode_v": {corner: final[corner]["c"]["vsg"] for corner in CORNERS},
        "vdsat_v": {"source": {corner: final[corner]["s"]["vdsat"] for corner in CORNERS},
                    "cascode": {corner: final[corner]["c"]["vdsat"] for corner in CORNERS}},
        "gm_id_per_v": {"source": {corner: final[corner]["s"]["gm_id"] for corner in CORNERS},
                        "cascode": {corner: final[corner]["c"]["gm_id"] for corner in CORNERS}},
        "switch_drop_v": switch_drop,
        "switch_drops_v": {"unary": unary_high - vout,
                           "binary": [high - vout for high in binary_high]},
        "switch_source_limit_v": switch_limit,
        "vout_worst_v": vout,
        "mirror": {"reference_current_a": spec.reference_current,
                   "level_shift_ohm": (vcas_drop - final["ss"]["s"]["vsg"]) / spec.reference_current},
        "load": {"resistance_ohm": spec.load_resistance, "unit_current_a": current,
                 "vdd_min_v": vdd_min},
        "headroom": {"margin_3v0_v": budget["margin_min"],
                     "margin_2v7_v": budget["margin_stretch"]},
        "yield": {"target": YIELD_TARGET, "dies": DIES, "seed": SEED,
                  "sigma_margin": SIGMA_MARGIN, **yields},
        "unit_monte_carlo": unit_mc,
    }
    (out / "sizing.json").write_text(json.dumps(result, indent=2) + "\n")
    (out / "sizing.param").write_text(param_text(result))
    elapsed = time.monotonic() - start
    (out / "report.txt").write_text(report(spec, result, candidates, chosen, budget,
                                           mismatch, elapsed))
    return result


def source_points(out, name, vdd, probes, current):
    jobs, vectors = [], None
    for corner in CORNERS:
        text, vectors = gate_sweeps(corner, vdd, probes, FINE_STEP)
        jobs.append((text, out / "runs" / f"{name}_{corner}"))
    run_all(jobs)
    return {corner: {key: operating_point(curve, current)
                     for key, curve in curves(folder, probes, vectors, vdd, FINE_STEP).items()}
            for corner, (_text, folder) in zip(CORNERS, jobs)}


# outputs

def param_text(result):
    source, cascode = result["source"], result["cascode"]
    return "\n".join([
        f".param source_w={source['w_um']:g}e-6 source_l={source['l_um']:g}e-6 "
        f"source_ng={source['ng']}",
        f".param cascode_w={cascode['w_um']:g}e-6 cascode_l={cascode['l_um']:g}e-6 "
        f"cascode_ng={cascode['ng']}",
        f".param switch_l={result['switch']['l_um']:g}e-6 " + " ".join(
            f"switch_w{weight}={width:g}e-6" for weight, width in switch_widths(result)),
        f".param vcas_drop={result['vcas_drop_v']:.4f} "
        f"iref={result['mirror']['reference_current_a']:g}",
        f".param vout_full_scale={result['vout_worst_v']:.4f}",
        f".param vout_worst={result['vout_worst_v'] + result['switch_drop_v']:.4f}",
        f".param load_r={result['load']['resistance_ohm']:g} unit_i={result['load']['unit_current_a']:g} "
        f"vdd_min={result['load']['vdd_min_v']:g}",
        ""])


def switch_widths(result):
    """(weight, width in um) of every switch pair, unary first."""
    switch = result["switch"]
    return [(switch["unary_weight"], switch["unary_w_um"])] + list(
        zip(switch["binary_weights"], switch["binary_w_um"]))


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def report(spec, result, candidates, chosen, budget, mismatch, elapsed):
    source, cascode, switch = result["source"], result["cascode"], result["switch"]
    vdsat, gm_id = result["vdsat_v"], result["gm_id_per_v"]
    yields, mc = result["yield"], result["unit_monte_carlo"]
    unit_ua = spec.unit_current * 1e6
    binary = [w for w in spec.segment_weights if w != spec.segment_weights[0]]
    text = [f"gm/ID sizing of the {spec.name} unit on {DEVICE} ({kit.KIT})", "",
            "Simulated in ngspice (PSP 103, one thread, reltol 1e-5): the gm/ID tables "
            f"(W {TABLE_W:g} um, |VDS| {TABLE_VDS} V, VSG steps {TABLE_STEP * 1e3:g} mV, tt and ss),",
            f"the operating points at {unit_ua:g} uA (VSG steps {FINE_STEP * 1e3:g} mV), "
            "the switch drops and the unit Monte Carlo.",
            "Computed: sigma(Iu)/Iu from the kit coefficients, the yield Monte Carlo, "
            "OUT at full code and the headroom sums.", ""]

    text += ["Sizes (um)", table(["device", "W", "L", "ng", "finger W"], [
        ["source", f"{source['w_um']:.2f}", f"{source['l_um']:.2f}", source["ng"],
         f"{source['w_um'] / source['ng']:.2f}"],
        ["cascode", f"{cascode['w_um']:.2f}", f"{cascode['l_um']:.2f}", cascode["ng"],
         f"{cascode['w_um'] / cascode['ng']:.2f}"],
        ["unary switch", f"{switch['unary_w_um']:.2f}", f"{SWITCH_L:.2f}", 1,
         f"{switch['unary_w_um']:.2f}"]]
        + [[f"binary switch {weight}", f"{width:.2f}", f"{SWITCH_L:.2f}", 1, f"{width:.2f}"]
           for weight, width in zip(binary, switch["binary_w_um"])]), ""]

    text += [f"Operating points at {unit_ua:g} uA (simulated)", table(
        ["device", "corner", "VSG (V)", "gm/ID (1/V)", "VDSAT (V)", "bias"],
        [["source", corner, f"{result['vsg_source_v'][corner]:.3f}",
          f"{gm_id['source'][corner]:.2f}", f"{vdsat['source'][corner]:.3f}",
          f"|VDS| {TABLE_VDS} V, bulk at source"] for corner in CORNERS]
        + [["cascode", corner, f"{result['vsg_cascode_v'][corner]:.3f}",
            f"{gm_id['cascode'][corner]:.2f}", f"{vdsat['cascode'][corner]:.3f}",
            f"source at VDD - {result['vcas_drop_v'] - result['vsg_cascode_v']['ss']:.3f} V, "
            "bulk at VDD"] for corner in CORNERS]), ""]

    text += ["Mismatch of one unit", table(["figure", "value", "from"], [
        ["A_VT", f"{mismatch.a_vt * 1e3:.2f} mV um", "kit mismatch library"],
        ["A_beta", f"{mismatch.a_beta * 1e2:.2f} % um", "kit mismatch library"],
        ["sigma(Iu)/Iu", f"{result['sigma_iu'] * 1e2:.3f} %",
         "computed with gm/ID of the source at tt"],
        ["sigma(Iu)/Iu", f"{mc['sigma'] * 1e2:.3f} %",
         f"simulated, tt with mismatch, {mc['samples']} units, "
         f"mean {mc['mean_a'] * 1e6:.3f} uA"]]), ""]

    names = ("monotonic", "dnl", "inl", "full_scale", "all")
    text += [f"Yield over {yields['dies']} dies, seed {yields['seed']} "
             f"(computed, target {YIELD_TARGET})",
             table(["sigma(Iu)/Iu", "monotonic", "|DNL| <= 0.5", "|INL| <= 0.5",
                    "full scale +-5 %", "all"],
                   [[f"{label} {value * 1e2:.2f} %"] + [f"{yields[key][name]:.5f}"
                                                       for name in names]
                    for label, key, value in (
                        ("x1", "nominal", result["sigma_iu"]),
                        (f"x{SIGMA_MARGIN:g}", "doubled", SIGMA_MARGIN * result["sigma_iu"]))]),
             ""]

    text += [f"Source candidates (VDSAT {SOURCE_VDSAT} V at ss, {unit_ua:g} uA)", table(
        ["W", "L", "area (um2)", "VDSAT ss", "gm/ID tt", "sigma", f"yield x{SIGMA_MARGIN:g}", ""],
        [[f"{c['device'].w:.2f}", f"{c['device'].l:.2f}", f"{c['device'].area:.2f}",
          f"{c['ss']['vdsat']:.3f}", f"{c['tt']['gm_id']:.2f}", f"{c['sigma'] * 1e2:.3f} %",
          f"{c['yield']['all']:.5f}", "chosen" if c is chosen else ""] for c in candidates]), ""]

    text += [f"Headroom at ss, VDD {budget['vdd_min']:.1f} V and {budget['vdd_stretch']:.1f} V",
             table(["line", "V", "from"],
                   [[name, f"{value:.3f}", origin] for name, value, origin in budget["rows"]]
                   + [["total", f"{budget['total']:.3f}", "computed"],
                      [f"margin at {budget['vdd_min']:.1f} V", f"{budget['margin_min']:.3f}",
                       "computed, must be >= 0"],
                      [f"margin at {budget['vdd_stretch']:.1f} V", f"{budget['margin_stretch']:.3f}",
                       "computed, stretch"]]), ""]

    text += ["Bias for testbenches", table(["figure", "V", "from"], [
        ["vcas_drop", f"{result['vcas_drop_v']:.3f}",
         f"source VDSAT(ss) + {SATURATION_MARGIN + BIAS_ALLOWANCE + TEMPERATURE_ALLOWANCE:.3f} V "
         "+ cascode VSG "
         "at ss with body effect"],
        ["vout_worst", f"{result['vout_worst_v'] + result['switch_drop_v']:.3f}",
         "OUT at full code + switch drop"]]), "",
        "Mirror level shift",
        f"{result['mirror']['level_shift_ohm'] / 1e3:.1f} kOhm between VG and VCAS puts VCAS "
        f"{result['vcas_drop_v']:.3f} V below VDD at ss,",
        f"where the reference source gate sits {result['vsg_source_v']['ss']:.3f} V below VDD "
        f"and {result['mirror']['reference_current_a'] * 1e6:g} uA flows through it.", ""]

    text += ["Selection rule",
             f"At each swept length the source width is set so that VDSAT is {SOURCE_VDSAT} V "
             f"at ss and {unit_ua:g} uA.",
             f"Of these, the source with the smallest gate area whose yield reaches "
             f"{YIELD_TARGET} with sigma(Iu) x {SIGMA_MARGIN:g} is chosen.",
             f"The cascode is one finger with L = {CASCODE_L} um and the width that gives VDSAT "
             f"{CASCODE_VDSAT} V at ss with its body effect, rounded up.",
             "A narrow cascode couples less of each step into VCAS and loads the switch nodes less.",
             f"The unary switch is the smallest width on the {GRID * 1e3:.0f} nm grid whose "
             "source, over OUT from 0 to full code at ss,",
             f"stays within {SWITCH_DROP_TARGET} V of the larger of OUT at full code and the "
             "saturated source of a 16 um switch",
             f"({result['switch_source_limit_v']:.3f} V here).",
             "The binary switches scale with their weight, rounded up.", "",
             f"Run time {elapsed:.1f} s.", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.sizing")
    parser.add_argument("spec")
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    try:
        result = size(specs.load(args.spec), args.out)
    except (SizingError, kit.KitError, specs.SpecError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    source, cascode = result["source"], result["cascode"]
    print(f"source {source['w_um']:.2f}/{source['l_um']:.2f} um, "
          f"cascode {cascode['w_um']:.2f}/{cascode['l_um']:.2f} um x{cascode['ng']}, "
          f"switch {result['switch']['unary_w_um']:.2f} um, "
          f"sigma {result['sigma_iu'] * 1e2:.2f} %, "
          f"margin {result['headroom']['margin_3v0_v'] * 1e3:.0f} mV at 3.0 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
