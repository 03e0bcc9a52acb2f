import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from dartile import benches, kit, measure, spec as specs, tiler
from dartile.design import SPARE

# stated gradient, in V/um from the array centre
GRADIENT_X = 0.75e-3
GRADIENT_Y = 1.0e-3

# common gate shift over the last hold, for the source devices' gm/ID
SHIFT = 2e-3

# a row-major tiling must be predicted to miss by this much, in LSB
FLOOR = 1.0

SOURCE_MODEL = "sg13_hv_pmos"
DECK = benches.ROOT / "benches" / "dc.sp"
DATA = "dc_tran.txt"
RESULT = "gradient.json"


class StudyError(RuntimeError):
    pass


def threshold_shift(x, y):
    """Threshold shift in V of a unit centred at X, Y um from the array centre."""
    return GRADIENT_X * x + GRADIENT_Y * y


# placement

def centre(row, column, rows, columns, pitch):
    """Centre in um of core cell (ROW, COLUMN) from the array centre."""
    return ((column + 0.5 - columns / 2) * pitch[0], (row + 0.5 - rows / 2) * pitch[1])


def deal(spec, pitch):
    """The tiler's dealing of SPEC as a placement: every core cell with its
    owner and its centre in um from the array centre."""
    rows, columns = tiler.core_shape(spec.resolution)
    weights = tuple(spec.segment_weights)
    assignment = tiler.deal(weights, rows, columns)
    units = []
    for (row, column), owner in sorted(assignment.items()):
        x, y = centre(row, column, rows, columns, pitch)
        units.append({"row": row, "column": column, "owner": owner, "x_um": x, "y_um": y})
    return {"macro": spec.name, "rows": rows, "columns": columns,
            "pitch_um": list(pitch), "weights": list(weights), "units": units}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise StudyError(f"placement: {where} is {value!r}, not a number")
    return float(value)


def check_counts(found, weights, where, what):
    """Each segment of FOUND (owner -> list) must hold its weight, the spare one."""
    expected = dict(enumerate(weights)) | {SPARE: 1}
    wrong = [f"owner {owner} has {len(found[owner])} {what}" for owner in expected
             if len(found[owner]) != expected[owner]]
    if wrong:
        raise StudyError(f"{where}: {', '.join(wrong)}, against the weights "
                         f"{list(weights)} and one spare")


def check_placement(placement, weights):
    """Owner -> threshold shifts in V of its units, in core order. Every core
    cell must be there once, each segment with as many cells as its weight,
    one spare, and every centre where the pitch puts it."""
    if not isinstance(placement, dict):
        raise StudyError("placement: not a mapping")
    missing = [key for key in ("rows", "columns", "pitch_um", "weights", "units")
               if key not in placement]
    if missing:
        raise StudyError(f"placement: no {', '.join(missing)}")
    rows, columns = placement["rows"], placement["columns"]
    if not all(isinstance(value, int) and not isinstance(value, bool) and value > 0
               for value in (rows, columns)):
        raise StudyError(f"placement: a core of {rows!r} x {columns!r}")
    pitch = placement["pitch_um"]
    if not isinstance(pitch, list) or len(pitch) != 2:
        raise StudyError(f"placement: pitch_um is {pitch!r}, not two numbers")
    pitch = [_number(value, "pitch_um") for value in pitch]
    if min(pitch) <= 0:
        raise StudyError(f"placement: a pitch of {pitch} um")
    if not isinstance(placement["weights"], list) or placement["weights"] != list(weights):
        raise StudyError(f"placement: weights {placement['weights']} are not the macro's "
                         f"{list(weights)}")
    units = placement["units"]
    if not isinstance(units, list):
        raise StudyError("placement: units is not a list")

    seen = set()
    shifts = {owner: [] for owner in [*range(len(weights)), SPARE]}
    for unit in units:
        if not isinstance(unit, dict) or any(key not in unit for key in
                                             ("row", "column", "owner", "x_um", "y_um")):
            raise StudyError(f"placement: unit {unit!r} lacks row, column, owner, x_um or y_um")
        row, column, owner = unit["row"], unit["column"], unit["owner"]
        if (row, column) in seen:
            raise StudyError(f"placement: core cell ({row}, {column}) is placed twice")
        if not (isinstance(row, int) and isinstance(column, int)
                and 0 <= row < rows and 0 <= column < columns):
            raise StudyError(f"placement: core cell ({row!r}, {column!r}) is outside "
                             f"{rows} x {columns}")
        seen.add((row, column))
        if owner not in shifts or isinstance(owner, bool):
            raise StudyError(f"placement: core cell ({row}, {column}) has the owner {owner!r}")
        x = _number(unit["x_um"], f"x_um of ({row}, {column})")
        y = _number(unit["y_um"], f"y_um of ({row}, {column})")
        expected = centre(row, column, rows, columns, pitch)
        if max(abs(x - expected[0]), abs(y - expected[1])) > 1e-6:
            raise StudyError(f"placement: core cell ({row}, {column}) is centred at "
                             f"({x:g}, {y:g}) um, the pitch puts it at "
                             f"({expected[0]:g}, {expected[1]:g}) um")
        shifts[owner].append((row, column, threshold_shift(x, y)))
    if len(seen) != rows * columns:
        raise StudyError(f"placement: {len(seen)} core cells of {rows * columns}")
    check_counts(shifts, weights, "placement", "cells")
    return {owner: [shift for _, _, shift in sorted(found)] for owner, found in shifts.items()}


def read_placement(path, weights):
    path = Path(path)
    try:
        placement = json.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"cannot read the placement {path} "
                         f"({error.strerror or error})") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"placement {path}: not JSON ({error})") from None
    return placement, check_placement(placement, weights)


# analytic model and prediction

def model(shifts, segmentation, gm_id):
    """INL and DNL in LSB of the transfer in which every unit carries
    1 - gm_id * shift of the unit current, segments switched as the
    decoder's SEGMENTATION switches them."""
    currents = [sum(1 - gm_id * shift for shift in shifts[segment]) for segment in
                range(segmentation.segments)]
    transfer = [sum(current for current, on in zip(currents, segmentation.on(code)) if on)
                for code in range(2 ** segmentation.resolution)]
    _, dnl, inl = measure.transfer(transfer)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def row_major_prediction(rows, columns, row_pitch, gm_id):
    """INL in LSB of a tiling in which segment k fills row k: about the
    number of cells times gm/ID times the row's threshold step."""
    return rows * columns * gm_id * GRADIENT_Y * row_pitch


def check_floor(prediction):
    if not prediction >= FLOOR:
        raise StudyError(f"the row-major tiling is predicted at {prediction:.3f} LSB of INL, "
                         f"below the {FLOOR} LSB that the proof needs")


# study netlist

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _mos(words):
    """(drain, gate, source, bulk) of an sg13_hv_pmos line, or None."""
    if not words or not words[0].upper().startswith("X"):
        return None
    nodes = [word for word in words if "=" not in word]
    if len(nodes) != 6 or nodes[-1] != SOURCE_MODEL:
        return None
    return tuple(nodes[1:5])


def _owner(net):
    """Segment index of a drain net segN, SPARE for VSS, else None."""
    match = re.fullmatch(r"seg(\d+)", net, re.IGNORECASE)
    if match:
        return int(match.group(1))
    return SPARE if net.upper() == "VSS" else None


def source_devices(lines, top, weights):
    """Owner -> line numbers of the source devices of the macro's units in
    the extracted TOP subcircuit, found through the cascode on each one's
    drain: its own drain is segN, or VSS for the spare."""
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", top]), None)
    if start is None:
        raise StudyError(f"netlist: no .subckt {top}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise StudyError(f"netlist: .subckt {top} has no .ends")

    sources, cascodes = {}, {}
    for index in range(start + 1, end):
        nodes = _mos(lines[index].split())
        if nodes is None:
            continue
        drain, gate, source, _ = nodes
        ends = {drain.upper(), source.upper()}
        if gate.upper() == "VG" and "VDD" in ends and len(ends) == 2:
            middle = (ends - {"VDD"}).pop()
            sources.setdefault(middle, []).append(index)
        elif gate.upper() == "IREF":
            for here, there in ((drain, source), (source, drain)):
                cascodes.setdefault(here.upper(), []).append(there)

    owners = {owner: [] for owner in [*range(len(weights)), SPARE]}
    for middle, found in sorted(sources.items()):
        ends = cascodes.get(middle, [])
        owned = [owner for owner in map(_owner, ends) if owner in owners]
        if not owned:
            continue
        if len(found) != 1 or len(ends) != 1:
            raise StudyError(f"netlist: node {middle} joins {len(found)} source and "
                             f"{len(ends)} cascode devices, not one of each")
        owners[owned[0]].append(found[0])
    check_counts(owners, weights, "netlist", "source devices")
    return {owner: sorted(indices) for owner, indices in owners.items()}, end


def study_netlist(text, top, weights, shifts):
    """The extracted netlist with every unit's source gate moved off VG by
    its threshold shift, and by the common SHIFT over the last hold.

    A positive threshold shift lowers the PMOS current, so the gate is
    raised towards the source by the shift. The shifts of one owner are
    given to its source devices in netlist order, because the units of one
    segment are in parallel from VG and VDD to the segment's cascode drain.
    """
    lines = _logical_lines(text)
    owners, end = source_devices(lines, top, weights)
    added = []
    number = 0
    for owner, indices in owners.items():
        for index, shift in zip(indices, shifts[owner]):
            words = lines[index].split()
            words[2] = f"gradient{number}"
            lines[index] = " ".join(words)
            added.append(f"vgradient{number} gradient{number} common dc {shift:.9e}")
            number += 1
    stop = sum(weights) + 1
    added.append(f"vcommon common vg pwl(0 0 {{{stop}*hold}} 0 {{{stop}*hold + edge}} {SHIFT:g})")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# run and figures

def write_run(folder, spec, header, netlist_text):
    """The dc deck in FOLDER with an include of the header, the study
    netlist and the study's codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.spice").write_text(netlist_text)
    lines = [f"* written by dartile.study.gradient for {spec.name}",
             f".include {Path(header).resolve()}", ".include study.spice",
             *benches.gradient_include(spec)]
    (folder / "dc.inc").write_text("\n".join(lines) + "\n")
    shutil.copyfile(DECK, folder / DECK.name)
    return folder / DECK.name


def read_run(path):
    """Transfer over every code and gm/ID of the source devices from the
    study's run: full scale is read at the end of its first hold, and again
    at the end of the second, under the common shift."""
    time, tran, vdd, macro = measure.read_transient(path, measure.OP_COLUMNS)
    codes = benches.dc_codes(macro.resolution)
    found = measure.transient_holds(time, tran, vdd, codes,
                                    (1,) * (len(codes) - 1) + (2,), names=macro.inputs)
    held = measure.settled_values(path, tran, found)

    # the hold before full scale ends one hold ahead of the shift
    ends = [time[last] for _, _, last in found]
    hold = ends[-2] - ends[-3]
    edge = ends[-2] + hold
    first, last = found[-1][1], found[-1][2]
    before = first + int(np.searchsorted(time[first:last + 1], edge * (1 + 1e-9), "right")) - 1
    if before < first or abs(time[before] - edge) > 1e-3 * hold:
        raise StudyError(f"{path}: no point at the shift edge ({edge * 1e9:.4g} ns)")
    currents = np.array(held["i(vrtn)"], dtype=float)
    shifted = currents[-1]
    currents[-1] = tran["i(vrtn)"][before]
    measure.check_bounds({"v(vdd)": np.array([vdd]), "i(vrtn)": currents[-1:]},
                         [macro.full_scale], path)
    gm_id = (currents[-1] - shifted) / (currents[-1] * SHIFT)
    if not gm_id > 0:
        raise StudyError(f"{path}: full scale does not fall under the common shift "
                         f"({currents[-1] * 1e6:.6g} uA to {shifted * 1e6:.6g} uA)")
    return currents, gm_id, macro


def figures(currents, gm_id, shifts, macro, placement):
    transfer = measure.linearity(currents, macro)
    model_inl, model_dnl = model(shifts, macro.segmentation, gm_id)
    prediction = row_major_prediction(placement["rows"], placement["columns"],
                                      placement["pitch_um"][1], gm_id)
    return {"gradient_inl_lsb": transfer["inl_lsb"], "gradient_dnl_lsb": transfer["dnl_lsb"],
            "gradient_ifs_ua": transfer["ifs_ua"], "gm_id_per_v": float(gm_id),
            "model_inl_lsb": model_inl, "model_dnl_lsb": model_dnl,
            "row_major_inl_lsb": float(prediction)}


def run(spec, placement_path, netlist_path, header, folder):
    weights = tuple(spec.segment_weights)
    placement, shifts = read_placement(placement_path, weights)
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the netlist {netlist_path} "
                         f"({error.strerror or error})") from None
    if not Path(header).is_file():
        raise StudyError(f"no simulation header {header}")
    deck = write_run(folder, spec, header, study_netlist(text, spec.name, weights, shifts))
    try:
        kit.run_ngspice(deck.read_text(), folder, stepping=True)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    try:
        currents, gm_id, macro = read_run(Path(folder) / DATA)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    if macro.segmentation.weights != weights:
        raise StudyError(f"the run's macro has the segments {macro.segmentation.weights}, "
                         f"the spec {weights}")
    found = figures(currents, gm_id, shifts, macro, placement)
    (Path(folder) / RESULT).write_text(json.dumps(
        {"figures": found, "currents_a": [float(value) for value in currents],
         "shifts_v": {str(owner): values for owner, values in shifts.items()}}, indent=1))
    return found


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.study.gradient")
    parser.add_argument("spec", help="the macro's YAML spec")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--placement", help="placement JSON, default the tiler's dealing")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"dartile.study.gradient: no {name} (give --{name} or run under signoff)",
                  file=sys.stderr)
            return 2
    folder = Path(args.dir)
    try:
        spec = specs.load(args.spec)
        placement = args.placement
        if placement is None:
            sizing = json.loads(Path(args.sizing).read_text())
            placement = folder / "placement.json"
            folder.mkdir(parents=True, exist_ok=True)
            placement.write_text(json.dumps(deal(spec, tiler.unit_pitch(sizing)), indent=1))
        found = run(spec, placement, args.netlist, args.header, folder / "study")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        check_floor(found["row_major_inl_lsb"])
    except (StudyError, specs.SpecError, tiler.TilerError, kit.KitError, OSError,
            json.JSONDecodeError) as error:
        print(f"dartile.study.gradient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
