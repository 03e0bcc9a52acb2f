import argparse
import csv
import hashlib
import html
import io
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from dartile import benches, measure, tiler
from dartile import spec as specs
from dartile.study import gradient as gradient_study
from dartile.study import yield_report

PROGRAM = "dartile.views.datasheet"
REPORT = "report.json"
VALUES = Path("spec") / "values.csv"

# rows that the plots and the mismatch section start from
DNL_ROW = "dnl"
INL_ROW = "inl"
FULL_SCALE_ROW = "full_scale"
SETTLING_ROW = "settling"
YIELD_ROW = "mc_yield"
SPREAD_ROW = "mc_spread"
TYPICAL_CORNER = "tt"
CARRY_FIGURE = "dnl_31_32"

GRADIENT_FIGURES = (
    ("gradient_inl_lsb", "LSB", "largest |INL| of the simulated transfer, endpoint fit"),
    ("gradient_dnl_lsb", "LSB", "largest |DNL| of the simulated transfer"),
    ("gradient_ifs_ua", "uA", "full scale under the gradient"),
    ("gm_id_per_v", "1/V", "gm/ID of the source devices from a common 2 mV shift"),
    ("model_inl_lsb", "LSB", "largest |INL| of the analytic model"),
    ("model_dnl_lsb", "LSB", "largest |DNL| of the analytic model"),
    ("row_major_inl_lsb", "LSB", "INL predicted for a row-major tiling at the built pitch"),
)
STEP_FIGURES = ("settle_ns", "settle_rise_ns", "settle_fall_ns")

FIGURE_LINE = re.compile(r"\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
STRETCH_NOTE = re.compile(r"stretch row (?P<name>[\w.+-]+), (?P<status>[a-z ]+?): (?P<text>.*)",
                          re.DOTALL)
SPREAD = re.compile(rf"; (?P<count>\d+) values from (?P<least>{NUMBER}) "
                    rf"to (?P<greatest>{NUMBER})(?:, (?P<outside>\d+) outside)?")
STATUS_WORDS = {"pass": "met", "fail": "missed", "error": "not measured"}


class DatasheetError(RuntimeError):
    pass


def shown(value, digits=5):
    return f"{value:.{digits}g}"


def volts(value):
    text = f"{value:g}"
    return text if "." in text or "e" in text else f"{text}.0"


def run_folder_name(where):
    """Folder of a run as signoff names it (ss_wcs temp=125 vdd=3.0 gives
    ss_wcs_temp_125_vdd_3.0)."""
    return re.sub(r"[ =]", "_", where)


# configuration

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    about: str
    stretch: bool
    at: dict
    samples: int
    statistic: str
    source: str
    locked: bool

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limits(self):
        """The limit in signoff's words."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high))
                 if bar is not None]
        return ", ".join(words) or "no limit"

    @property
    def temperature(self):
        return "temp" in {key.lower() for key in self.at}

    @property
    def kind(self):
        if self.stretch:
            return "stretch"
        return "temperature" if self.temperature else "binding"

    def what(self):
        return f"the {'locked ' if self.locked else ''}row {self.name} of {self.source}"


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML ({error})") from None


def _bound(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} of {value!r}")
    return float(value)


def _mapping(entry, key, where):
    value = entry.get(key, {})
    if not isinstance(value, dict):
        raise DatasheetError(f"{where}: {key} of {value!r}")
    return value


def _count_of(entry, key, where):
    value = entry.get(key, 0)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise DatasheetError(f"{where}: {key} of {value!r}")
    return value


def rows_of(data, source, locked):
    found = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{source}: a [[spec]] row without a name")
        where = f"{source}, row {name}"
        figure = entry.get("figure", "")
        if not isinstance(figure, str) or "." not in figure:
            raise DatasheetError(f"{where}: figure of {figure!r}")
        found.append(Row(
            name=name, figure=figure, low=_bound(entry, "min", where),
            high=_bound(entry, "max", where), unit=str(entry.get("unit", "")),
            about=str(entry.get("about", "")), stretch=bool(entry.get("stretch", False)),
            at=_mapping(entry, "at", where), samples=_count_of(entry, "samples", where),
            statistic=str(entry.get("statistic", "worst")), source=str(source), locked=locked))
    return found


def read_configuration(path, root):
    """Name and rows of a signoff configuration, the rows of its included
    limits files first, as signoff reads them."""
    data = read_toml(path)
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    rows = []
    for name in include:
        rows += rows_of(read_toml(Path(root) / name), name, True)
    rows += rows_of(data, path, False)
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"{path}: the row {row.name} twice")
        seen.add(row.name)
    return str(data.get("name", Path(path).stem)), rows


# sign-off report

def read_report(folder):
    path = Path(folder) / REPORT
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read the sign-off report {path} "
                             f"({error.strerror or error})") from None
    except ValueError as error:
        raise DatasheetError(f"the sign-off report {path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a report")
    for key, kind in (("name", str), ("verdict", str), ("version", str), ("figures", dict),
                      ("checks", dict), ("inputs", dict), ("not_run", list)):
        if not isinstance(data.get(key), kind):
            raise DatasheetError(f"{path}: no {key}")
    for name, check in data["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"{path}: the check {name} has no status")
    spec = data["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) \
            or not isinstance(spec.get("notes", []), list):
        raise DatasheetError(f"{path}: no spec check with its items")
    for item in spec["items"]:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str)
                                               for key in ("name", "status", "text"))):
            raise DatasheetError(f"{path}: a spec item without name, status and text")
    return data


@dataclass(frozen=True)
class Result:
    """One row as the report gives it. VALUE is None when the row was not
    measured, and REASON then says why."""
    row: Row
    status: str
    value: float = None
    where: str = ""
    count: int = 1
    least: float = None
    greatest: float = None
    outside: int = 0
    spread: str = ""
    reason: str = ""
    netlist: str = ""


def parse_result(row, status, text, figure, path):
    """Worst value, point and spread of the text that signoff writes for
    ROW, held to the report's FIGURE and the configuration's limit."""
    unit = f" {row.unit}" if row.unit else ""
    pattern = re.compile(rf"(?P<value>{NUMBER}){re.escape(unit)} \((?P<limits>[^()]*)\) "
                         rf"at (?P<where>.+?)(?P<spread>{SPREAD.pattern})?", re.DOTALL)
    match = pattern.fullmatch(text)
    if not match:
        raise DatasheetError(f"{path}: cannot read the value of {row.what()} "
                             f"from {text[:160]!r}")
    value_text = match.group("value")
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) \
            or not math.isfinite(figure):
        raise DatasheetError(f"{path}: the figure spec.{row.name} of {row.what()} "
                             f"is {figure!r}")
    if f"{figure:.7g}" != value_text:
        raise DatasheetError(f"{path}: {row.what()} reads {value_text} in its text and "
                             f"{figure!r} as its figure")
    if match.group("limits") != row.limits:
        raise DatasheetError(f"{path}: {row.what()} is judged '{match.group('limits')}' in "
                             f"the report and '{row.limits}' in the configuration")
    spread = SPREAD.fullmatch(match.group("spread") or "")
    count, least, greatest, outside = 1, float(figure), float(figure), 0
    if spread:
        count = int(spread.group("count"))
        least, greatest = float(spread.group("least")), float(spread.group("greatest"))
        outside = int(spread.group("outside") or 0)
        if not all(map(math.isfinite, (least, greatest))) or least > greatest:
            raise DatasheetError(f"{path}: {row.what()} spreads from {least} to {greatest}")
    return Result(row, status, float(figure), match.group("where"), count, least, greatest,
                  outside, (match.group("spread") or "")[2:])


def spec_results(report, rows, path):
    """A Result for every row, in the order of ROWS; a row that the report
    lacks stops the datasheet."""
    spec = report["checks"]["spec"]
    items = {}
    for item in spec["items"]:
        if item["name"] in items:
            raise DatasheetError(f"{path}: the spec item {item['name']} twice")
        items[item["name"]] = item
    notes = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.fullmatch(note) if isinstance(note, str) else None
        if match:
            notes[match.group("name")] = match
    known = {row.name for row in rows} | {"corners"}
    unknown = [name for name in items if name not in known]
    if unknown:
        raise DatasheetError(f"{path}: the spec item {unknown[0]} is no row of the "
                             "configuration")

    results = []
    for row in rows:
        figure = report["figures"].get(f"spec.{row.name}")
        if row.stretch:
            if row.name not in notes:
                raise DatasheetError(f"{path}: no note of {row.what()}")
            status, text = notes[row.name].group("status"), notes[row.name].group("text")
        else:
            if row.name not in items:
                raise DatasheetError(f"{path}: no item of {row.what()}")
            status = STATUS_WORDS.get(items[row.name]["status"])
            text = items[row.name]["text"]
            if status is None:
                raise DatasheetError(f"{path}: {row.what()} has the status "
                                     f"{items[row.name]['status']!r}")
        if figure is None and status in ("missed", "not measured"):
            results.append(Result(row, "not measured", reason=text))
            continue
        if figure is None:
            raise DatasheetError(f"{path}: no figure spec.{row.name} of {row.what()}")
        results.append(parse_result(row, status, text, figure, path))
    return results


def read_values(path):
    """(where, value, unit, netlist) of every row of a values.csv, by row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror or error})") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: columns {header}, expected row, where, value, unit, "
                             "netlist")
    found = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != 5:
            raise DatasheetError(f"{where}: cannot read the line {','.join(fields)!r}")
        name, point, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: the row {name} has the value {text!r} at {point}")
        found.setdefault(name, []).append((point, value, unit, netlist))
    if not found:
        raise DatasheetError(f"{path}: no value")
    return found


def value_at(values, name, where, path):
    matches = [value for point, value, _, _ in values.get(name, []) if point == where]
    if len(matches) != 1:
        raise DatasheetError(f"{path}: {len(matches)} values of the row {name} at {where}")
    return matches[0]


def attach_values(results, values, path):
    """Results with the netlist that values.csv gives, each worst value
    found there at its point."""
    attached = []
    for result in results:
        if result.value is None:
            attached.append(result)
            continue
        row = result.row
        entries = [entry for entry in values.get(row.name, []) if entry[0] == result.where]
        if not entries:
            raise DatasheetError(f"{path}: no value of {row.what()} at {result.where}")
        if not any(math.isclose(value, result.value, rel_tol=1e-12, abs_tol=1e-300)
                   for _, value, _, _ in entries):
            raise DatasheetError(f"{path}: {row.what()} is {entries[0][1]!r} at {result.where}, "
                                 f"the report {result.value!r}")
        units = {unit for _, _, unit, _ in values[row.name]}
        if units != {row.unit}:
            raise DatasheetError(f"{path}: {row.what()} in {', '.join(sorted(units))}, "
                                 f"the configuration {row.unit}")
        netlists = sorted({netlist for _, _, _, netlist in values[row.name]})
        attached.append(replace(result, netlist=", ".join(netlists)))
    return attached


def find_result(results, name):
    for result in results:
        if result.row.name == name:
            if result.value is None:
                raise DatasheetError(f"{result.row.what()} was not measured ({result.reason})")
            return result
    raise DatasheetError(f"the configuration has no row {name}")


# run folders

def run_folder(folder, bench, where):
    path = Path(folder) / "spec" / bench / run_folder_name(where)
    if not path.is_dir():
        raise DatasheetError(f"no run folder {path}")
    return path


def read_printed(path, names):
    """The figures NAMES of a post.log or command.log; other lines are
    passed over, and each name must be there once with a finite value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not text") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group("name") not in names:
            continue
        name = match.group("name")
        if name in found:
            raise DatasheetError(f"{path}: {name} given twice")
        try:
            value = float(match.group("value"))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} of {match.group('value')!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def _measured(path, call, *args):
    try:
        return call(*args)
    except measure.MeasureError as error:
        message = str(error)
        raise DatasheetError(message if str(path) in message else f"{path}: {message}") from None


def linearity(folder):
    """Codes, DNL and INL in LSB of a dc run, from its dc_tran.txt."""
    path = Path(folder) / "dc_tran.txt"
    _, _, held = _measured(path, measure.held_transfer, path,
                           lambda macro: benches.dc_codes(macro.resolution))
    _, dnl, inl = _measured(path, measure.transfer, held["i(vrtn)"])
    return np.arange(len(inl)), dnl, inl


def printed_equal(computed, reported):
    """COMPUTED as the measures print it (6 digits) against a value that
    signoff read from such a print."""
    return float(f"{computed:.6g}") == reported


def step_waves(folder):
    """Rising and falling full-scale steps of a step run, each as time from
    its input edge in ns and v(out), with the DC levels of codes 0 and full
    scale and the LSB in V."""
    folder = Path(folder)
    path = folder / "step_dc.txt"
    macro, found, held = _measured(
        path, measure.held_transfer, path,
        lambda macro: benches.step_dc_codes(macro.resolution, macro.unary_msbs))
    levels = {code: float(level) for (code, _, _), level in zip(found, held["v(out)"])}
    lsb = (levels[macro.full_scale] - levels[0]) / macro.full_scale

    path = folder / "step_tran.txt"
    time, tran, vdd, stepped = _measured(path, measure.read_transient, path,
                                         measure.STEP_COLUMNS, True)
    if stepped != macro:
        raise DatasheetError(f"{path}: another macro than step_dc.txt")
    codes = benches.step_codes(macro.resolution, macro.unary_msbs)
    weights = measure.STEP_WEIGHTS + (1,) * (len(codes) - 2)
    holds = _measured(path, measure.transient_holds, time, tran, vdd, codes, weights,
                      macro.inputs)
    found_steps = _measured(path, measure.steps, time, tran, holds, vdd, macro.inputs)
    waves = {}
    for name, pair in (("rise", macro.rise), ("fall", macro.fall)):
        step = found_steps[pair]
        waves[name] = ((step.time - step.edge) * 1e9, step.columns["v(out)"])
    return waves, levels[0], levels[macro.full_scale], lsb


def mc_samples(folder, run, count, path):
    """dnl_31_32 and good of samples 1 to COUNT of a mc run."""
    samples = []
    for number in range(1, count + 1):
        sample = yield_report.read_sample(Path(folder) / "spec" / "mc" /
                                          f"{run}_sample_{number}", "", number)
        if not sample.ok:
            raise DatasheetError(f"{path}: sample {number} of {run}: {sample.reason}")
        samples.append(sample)
    return samples


# gradient study

def read_gradient(folder, rows):
    """Rows and printed figures of the gradient study, or None when
    FOLDER/spec/values.csv is not there."""
    folder = Path(folder)
    path = folder / VALUES
    if not path.is_file():
        return None
    values = read_values(path)
    chosen = [row for row in rows if row.bench == "gradient" and not row.stretch]
    if not chosen:
        raise DatasheetError("the configuration has no gradient row")
    found = []
    points = set()
    for row in chosen:
        entries = values.get(row.name, [])
        if len(entries) != 1:
            raise DatasheetError(f"{path}: {len(entries)} values of {row.what()}")
        where, value, _, _ = entries[0]
        points.add(where)
        found.append((row, where, value))
    if len(points) != 1:
        raise DatasheetError(f"{path}: the gradient rows at {', '.join(sorted(points))}")
    where = points.pop()
    log = run_folder(folder, "gradient", where) / "command.log"
    printed = read_printed(log, [name for name, _, _ in GRADIENT_FIGURES])
    for row, _, value in found:
        quantity = row.figure.rpartition(".")[2]
        if printed.get(quantity) != value:
            raise DatasheetError(f"{log}: {quantity} = {printed.get(quantity)!r}, "
                                 f"{path} {value!r}")
    return {"where": where, "rows": found, "printed": printed, "values": path, "log": log,
            "netlist": log.parent / "cells.spice"}


# yield report

YIELD_LABELS = ("good", "ran", "worst |DNL|", "worst |INL|", "sigma DNL(31, 32)",
                "full scale least", "full scale greatest", "full scale mean",
                "full scale sigma", "full scale")
YIELD_NEEDED = ("good", "ran", "worst |DNL|", "worst |INL|", "sigma DNL(31, 32)")
FULL_SCALE_LABELS = YIELD_LABELS[5:9]
SUPPLY_LINE = re.compile(r"VDD (?P<supply>\S+) V \((?P<run>\S+)\)")
SIGMA_IU_LINE = re.compile(rf"Monte Carlo yield at sigma_iu (?P<value>{NUMBER})")
COUNT = re.compile(r"(?P<count>\d+) of (?P<total>\d+)(?: \(.*\))?")
SIGMA_TEXT = re.compile(rf"(?P<sigma>{NUMBER}|n/a)(?: LSB)? against (?P<prediction>{NUMBER}) "
                        r"LSB predicted, (?P<comparison>.*)")


def parse_yield_report(text, path):
    """Header source, sigma_iu, closing line and, by supply, the run and
    the text of every line of a yield_report.txt."""
    lines = text.splitlines()
    start = f"# generated by python -m dartile.study.yield_report from "
    if not lines or not lines[0].startswith(start):
        raise DatasheetError(f"{path}: not a yield report (first line {lines[0][:80]!r})"
                             if lines else f"{path}: empty")
    report = {"source": lines[0][len(start):], "sigma_iu": None, "supplies": {},
              "closing": None}
    current = None
    failing = False
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not line.strip():
            current, failing = None, False
            continue
        if (match := SIGMA_IU_LINE.fullmatch(line)):
            report["sigma_iu"] = float(match.group("value"))
            continue
        if line.startswith("sigma of DNL(31, 32) predicted as"):
            continue
        if (match := SUPPLY_LINE.fullmatch(line)):
            current = {"run": match.group("run"), "lines": {}, "failed": []}
            try:
                float(match.group("supply"))
            except ValueError:
                raise DatasheetError(f"{where}: a supply of {match.group('supply')!r}") from None
            if match.group("supply") in report["supplies"]:
                raise DatasheetError(f"{where}: VDD {match.group('supply')} V twice")
            report["supplies"][match.group("supply")] = current
            continue
        if line.startswith("sigma comparison "):
            report["closing"] = line
            current = None
            continue
        if current is not None and line == "  failed samples":
            failing = True
            continue
        if current is not None and failing and line.startswith("    ") and ": " in line:
            current["failed"].append(line.strip())
            continue
        if current is not None and line.startswith("  "):
            body = line[2:]
            labels = [label for label in YIELD_LABELS if body.startswith(label + " ")]
            if labels:
                label = max(labels, key=len)
                if label in current["lines"]:
                    raise DatasheetError(f"{where}: {label} twice")
                current["lines"][label] = body[len(label):].strip()
                continue
        raise DatasheetError(f"{where}: cannot read the line {line.strip()[:120]!r}")
    if report["sigma_iu"] is None or report["closing"] is None or not report["supplies"]:
        raise DatasheetError(f"{path}: no sigma_iu line, supply or closing line")
    for supply, found in report["supplies"].items():
        missing = [label for label in YIELD_NEEDED if label not in found["lines"]]
        full_scale = [label for label in FULL_SCALE_LABELS if label in found["lines"]]
        if "full scale" not in found["lines"] and len(full_scale) != len(FULL_SCALE_LABELS):
            missing += [label for label in FULL_SCALE_LABELS if label not in full_scale]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)} at VDD {supply} V")
    return report


def _count(text, label, supply, path):
    match = COUNT.fullmatch(text)
    if not match:
        raise DatasheetError(f"{path}: cannot read {label} at VDD {supply} V ({text!r})")
    return int(match.group("count")), int(match.group("total"))


def read_yield(folder, supply):
    """The yield report and the dnl_31_32 of its samples that ran at SUPPLY,
    or None when FOLDER/yield_report.txt is not there."""
    folder = Path(folder)
    path = folder / yield_report.REPORT_NAME
    if not path.is_file():
        return None
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path} ({error})") from None
    report = parse_yield_report(text, path)
    samples_path = folder / yield_report.SAMPLES_NAME
    try:
        records = yield_report.read_samples(samples_path)
    except yield_report.YieldError as error:
        raise DatasheetError(str(error)) from None

    for label, found in report["supplies"].items():
        taken = [record for record in records if float(record.supply) == float(label)]
        good, total = _count(found["lines"]["good"], "good", label, path)
        ran, ran_total = _count(found["lines"]["ran"], "ran", label, path)
        sigma = SIGMA_TEXT.fullmatch(found["lines"]["sigma DNL(31, 32)"])
        if not sigma:
            raise DatasheetError(f"{path}: cannot read sigma DNL(31, 32) at VDD {label} V")
        computed = yield_report.sample_sigma([record.figures["dnl_31_32"]
                                              for record in taken if record.ok])
        counted = (len(taken), sum(record.ok for record in taken),
                   sum(record.good for record in taken))
        written = "n/a" if computed is None else f"{computed:.4g}"
        if counted != (total, ran, good) or ran_total != total or written != sigma["sigma"]:
            raise DatasheetError(f"{samples_path} does not match {path} at VDD {label} V "
                                 f"({counted[0]} samples, {counted[1]} ran, {counted[2]} good, "
                                 f"sigma {written}; the report {total}, {ran}, {good}, "
                                 f"{sigma['sigma']})")
        found["sigma"] = sigma

    chosen = [label for label in report["supplies"] if float(label) == float(supply)]
    if not chosen:
        raise DatasheetError(f"{path}: no samples at VDD {supply} V")
    histogram = [record.figures["dnl_31_32"] for record in records
                 if float(record.supply) == float(supply) and record.ok]
    run = report["supplies"][chosen[0]]["run"]
    return {"report": report, "supply": chosen[0], "dnl_31_32": histogram,
            "path": path, "samples": samples_path, "run": run,
            "netlist": folder / "spec" / "mc" / f"{run}_sample_1" / "cells.spice"}


# provenance

def git_state(root):
    """Commit and changed files of the work tree at ROOT, or the reason
    that git could not tell."""
    def git(*words):
        return subprocess.run(["git", "--no-optional-locks", "-C", str(root), *words],
                              capture_output=True, text=True, check=True).stdout
    try:
        commit = git("rev-parse", "--short=7", "HEAD").strip()
        changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    except (OSError, subprocess.CalledProcessError) as error:
        why = getattr(error, "stderr", "") or str(error)
        return None, [], why.strip().splitlines()[0] if why.strip() else "git failed"
    return commit, changed, ""


def netlist_state(study, signed):
    """same, other or unknown: whether a study ran on the netlist that the
    sign-off run handed to the same bench, with the words that say so."""
    try:
        same = Path(study).read_bytes() == Path(signed).read_bytes()
    except OSError as error:
        return "unknown", (f"Whether it ran on the signed-off netlist cannot be told, because "
                           f"{error.filename} cannot be read.")
    if same:
        return "same", f"It ran on the signed-off netlist ({study} equals {signed})."
    return "other", (f"It ran on another netlist than the sign-off run ({study} differs from "
                     f"{signed}), so its figures are not those of the signed-off macro.")


def input_state(inputs, root, path):
    """Files of the report's inputs that differ now from their recorded
    digest, and those that are missing, under ROOT."""
    differ, missing = [], []
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise DatasheetError(f"{path}: the input {name} has the digest {digest!r}")
        try:
            found = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError:
            missing.append(name)
            continue
        if found != digest:
            differ.append(name)
    return differ, missing


# plots

def svg(figure, salt):
    """FIGURE as inline SVG, the same bytes for the same data."""
    stream = io.StringIO()
    with matplotlib.rc_context({"svg.hashsalt": salt, "svg.fonttype": "path"}):
        figure.savefig(stream, format="svg", metadata={"Date": None, "Creator": None})
    text = stream.getvalue()
    # every plot defines the same glyph ids, and ids must be unique in one page
    return re.sub(r'(id="|href="#|url\(#)', rf"\g<1>{salt}-", text[text.index("<svg"):])


PLOT_STYLE = {"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
              "axes.spines.top": False, "axes.spines.right": False}


def plot_linearity(curves):
    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure(figsize=(7.2, 4.8))
        figure.subplots_adjust(left=0.11, right=0.98, bottom=0.1, top=0.97, hspace=0.12)
        dnl_axes, inl_axes = figure.subplots(2, 1, sharex=True)
        for (label, (codes, dnl, inl)), marker in zip(curves.items(), "os"):
            dnl_axes.plot(codes[1:], dnl, marker=marker, markersize=2.5, linewidth=0.8,
                          label=label)
            inl_axes.plot(codes, inl, marker=marker, markersize=2.5, linewidth=0.8,
                          label=label)
        dnl_axes.set_ylabel("DNL (LSB)")
        inl_axes.set_ylabel("INL (LSB)")
        inl_axes.set_xlabel("code")
        inl_axes.set_xlim(0, len(codes) - 1)
        dnl_axes.legend(loc="lower left", fontsize=8)
        return svg(figure, "linearity")


def plot_full_scale(table):
    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure(figsize=(7.2, 3.6))
        figure.subplots_adjust(left=0.12, right=0.98, bottom=0.2, top=0.97)
        axes = figure.subplots()
        corners = list(dict.fromkeys(corner for corner, _ in table))
        supplies = list(dict.fromkeys(supply for _, supply in table))
        for supply, marker in zip(supplies, "os^v"):
            shown_corners = [corner for corner in corners if (corner, supply) in table]
            axes.plot([corners.index(corner) for corner in shown_corners],
                      [table[(corner, supply)] for corner in shown_corners],
                      marker=marker, linestyle="none", label=f"VDD {supply} V")
        axes.set_xticks(range(len(corners)), corners, rotation=45, ha="right")
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.set_ylabel("full scale (uA)")
        axes.legend(fontsize=8)
        return svg(figure, "full_scale")


def plot_steps(steps, band, span_ns):
    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure(figsize=(7.2, 5.0))
        figure.subplots_adjust(left=0.09, right=0.98, bottom=0.09, top=0.95, hspace=0.1,
                               wspace=0.22)
        axes = figure.subplots(2, 2, sharex=True)
        for (label, (waves, zero, full, lsb)), color in zip(steps.items(), ("C0", "C1")):
            for column, name, final in ((0, "rise", full), (1, "fall", zero)):
                time, out = waves[name]
                axes[0][column].plot(time, out, color=color, linewidth=0.9, label=label)
                axes[1][column].plot(time, (out - final) / lsb, color=color, linewidth=0.9)
        for column, title in enumerate(("0 to 63", "63 to 0")):
            axes[0][column].set_title(f"code {title}", fontsize=9)
            axes[1][column].set_xlabel("time from the input edge (ns)")
            axes[1][column].set_ylim(-4 * band, 4 * band)
            for bound in (-band, band):
                axes[1][column].axhline(bound, color="k", linewidth=0.6, linestyle=":")
            axes[1][column].set_xlim(-5, span_ns)
        axes[0][0].set_ylabel("V(OUT) (V)")
        axes[1][0].set_ylabel("error (LSB)")
        axes[0][0].legend(fontsize=8, loc="lower right")
        return svg(figure, "steps")


def plot_histogram(sets):
    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure(figsize=(7.2, 3.4))
        figure.subplots_adjust(left=0.09, right=0.98, bottom=0.14, top=0.97)
        axes = figure.subplots()
        every = np.concatenate([np.asarray(values) for values in sets.values()])
        edges = np.linspace(every.min(), every.max(), 31)
        if edges[0] == edges[-1]:
            edges = np.linspace(edges[0] - 0.01, edges[0] + 0.01, 31)
        for label, values in sets.items():
            axes.hist(values, bins=edges, density=True, histtype="step", linewidth=1.2,
                      label=f"{label}, {len(values)} samples")
        axes.set_xlabel("DNL at the 31 to 32 carry (LSB)")
        axes.set_ylabel("density (1/LSB)")
        axes.legend(fontsize=8)
        return svg(figure, "histogram")


# html

def escape(text):
    return html.escape(str(text), quote=True)


def cell(text, figure=None, value=None):
    """A table cell; a figure cell carries the value it came from."""
    if figure is None:
        return f"<td>{escape(text)}</td>"
    data = repr(value) if isinstance(value, float) else str(value)
    return (f'<td data-figure="{escape(figure)}" data-value="{escape(data)}">'
            f"{escape(text)}</td>")


def table(head, rows, caption=None):
    lines = ["<table>"]
    if caption:
        lines.append(f"<caption>{escape(caption)}</caption>")
    lines.append("<tr>" + "".join(f"<th>{escape(name)}</th>" for name in head) + "</tr>")
    lines += ["<tr>" + "".join(row) + "</tr>" for row in rows]
    lines.append("</table>")
    return "\n".join(lines)


def span(text, figure, value):
    data = repr(value) if isinstance(value, float) else str(value)
    return (f'<span data-figure="{escape(figure)}" data-value="{escape(data)}">'
            f"{escape(text)}</span>")


def limit_cells(row, prefix="spec"):
    return [cell("") if bar is None else cell(shown(bar, 7), f"{prefix}.{row.name}.{side}", bar)
            for side, bar in (("min", row.low), ("max", row.high))]


def status_text(result):
    if result.value is None:
        return f"not measured: {result.reason}"
    words = result.status
    if result.netlist and result.netlist != "layout":
        words += f" ({result.netlist} netlist)"
    return words


def result_rows(results):
    rows = []
    for result in results:
        row = result.row
        name = row.name + (" (locked)" if row.locked else "")
        line = [cell(name), cell(row.about), *limit_cells(row)]
        if result.value is None:
            line += [cell(""), cell(row.unit), cell(""), cell(""), cell(status_text(result))]
        else:
            spread = f"{shown(result.least)} to {shown(result.greatest)} over {result.count}"
            if result.outside:
                spread += f", {result.outside} outside"
            line += [cell(shown(result.value), f"spec.{row.name}.worst", result.value),
                     cell(row.unit),
                     cell(result.where, f"spec.{row.name}.where", result.where),
                     cell(spread, f"spec.{row.name}.spread", result.spread)
                     if result.spread else cell(""),
                     cell(status_text(result), f"spec.{row.name}.status", result.status)]
        rows.append(line)
    return rows


SPEC_HEAD = ("Row", "Condition", "Min", "Max", "Worst", "Unit", "Where", "Range", "Status")


def rows_table(results, kind, words):
    if not results:
        return f"<p>The configuration has no {kind} row.</p>"
    return table(SPEC_HEAD, result_rows(results), f"{kind} rows, {words}")


def port_rows(spec):
    binary = spec.resolution - spec.unary_msbs
    unit = spec.unit_current * 1e6
    full = spec.full_scale_current
    out_level = full * spec.load_resistance
    rows = [
        ("VDD", "supply",
         f"{volts(spec.vdd_nominal)} V nominal, {volts(spec.vdd_min)} V minimum",
         "supply of the current sources, the mirror and the decoder"),
        ("VSS", "ground", "0 V", "substrate, decoder and dump return"),
        ("IREF", "input", f"{spec.reference_current * 1e6:g} uA drawn out of the pin",
         "reference current of the cascoded PMOS mirror, sunk to VSS outside the macro"),
    ]
    for pin in tiler.input_pins(spec):
        bit = int(pin[1:])
        weight = 2 ** bit
        role = "thermometer decoder input" if bit >= binary else "binary segment"
        msb = ", the MSB" if bit == spec.resolution - 1 else ""
        units = f"{weight} unit{'s' * (weight != 1)}"
        rows.append((pin, "input", "CMOS, VSS to VDD",
                     f"code bit {bit}{msb}, {role}, {units} ({weight * unit:g} uA)"))
    rows += [
        ("OUT", "output", f"0 to {full * 1e6:g} uA, 0 V to {out_level:.4g} V at code "
                          f"{spec.codes - 1}",
         f"output current and top of the {spec.load_resistance / 1e3:g} kOhm load"),
        ("RTN", "return", "tied to VSS",
         "bottom of the load, a pin only so that a testbench can measure the current"),
    ]
    by_name = {row[0]: row for row in rows}
    ports = tiler.macro_ports(spec)
    if sorted(ports) != sorted(by_name):
        raise DatasheetError(f"the macro's ports {' '.join(ports)} are not those described")
    return [[cell(name, f"port.{index}", name), *map(cell, by_name[name][1:])]
            for index, name in enumerate(ports)]


def circuit_text(spec):
    binary = spec.resolution - spec.unary_msbs
    if not (binary and spec.unary_msbs):
        raise DatasheetError(f"{spec.name} has {spec.unary_msbs} unary and {binary} binary "
                             "bits, and the circuit text is written for both kinds")
    lines = 2 ** spec.unary_msbs - 1
    weights = [str(2 ** bit) for bit in reversed(range(binary))]
    weights = " and ".join([", ".join(weights[:-1]), weights[-1]] if len(weights) > 1
                           else weights)
    top = spec.resolution - 1
    return (
        f"The {spec.name} macro is a {spec.resolution}-bit segmented current-steering DAC on "
        f"the thick-oxide devices of {spec.kit}. D{top} to D{binary} drive {lines} unary "
        f"segments of {2 ** binary} units through a thermometer decoder, and D{binary - 1} to "
        f"D0 drive binary segments of {weights} units. Every unit is a cascoded PMOS current "
        f"source of {spec.unit_current * 1e6:g} uA, biased from the "
        f"{spec.reference_current * 1e6:g} uA drawn out of IREF through a cascoded PMOS mirror "
        "whose bias lines are decoupled inside the macro. Each segment steers its current "
        f"through a switch pair to OUT or to VSS, so code {spec.codes - 1} gives "
        f"{spec.full_scale_current * 1e6:g} uA into the {spec.load_resistance / 1e3:g} kOhm "
        "rppd load between OUT and RTN inside the macro. The units are placed as a "
        "common-centroid array inside a ring of dummy units and a guard ring. The supply "
        f"range is {volts(spec.vdd_min)} V to {volts(spec.vdd_nominal)} V.")


STYLE = """
body { font-family: sans-serif; font-size: 14px; max-width: 60em; margin: 2em auto; }
table { border-collapse: collapse; margin: 0.8em 0; }
th, td { border: 1px solid #bbb; padding: 2px 6px; text-align: left; vertical-align: top; }
th { background: #eee; }
caption { text-align: left; font-style: italic; padding-bottom: 4px; }
.verdict { border: 2px solid #b00; padding: 0.5em; font-weight: bold; }
svg { max-width: 100%; height: auto; }
"""


@dataclass
class Sources:
    signoff: Path
    config: Path
    gradient: Path
    yield_folder: Path
    root: Path


def run_words(report, configuration, git, inputs):
    commit, changed, why = git
    differ, missing = inputs
    words = (f"signoff run of the configuration {configuration} ({report['name']}), "
             f"verdict SIGNOFF {report['verdict']}, report.json version {report['version']}")
    if commit is None:
        tree = f"The git commit could not be read when the datasheet was written ({why})."
    elif changed:
        tree = (f"The datasheet was written at commit {commit} with {len(changed)} changed or "
                f"untracked files in the tree (first {changed[0]}).")
    else:
        tree = f"The datasheet was written at commit {commit} in a clean tree."
    total = len(report["inputs"])
    if not differ and not missing:
        files = (f"Every one of the {total} input files that report.json records has the "
                 "recorded digest now.")
    else:
        parts = []
        if differ:
            verb = "differs" if len(differ) == 1 else "differ"
            parts.append(f"{len(differ)} {verb} now (first {differ[0]})")
        if missing:
            verb = "is" if len(missing) == 1 else "are"
            parts.append(f"{len(missing)} {verb} missing (first {missing[0]})")
        files = (f"Of the {total} input files that report.json records, "
                 f"{' and '.join(parts)}, so the built views are no longer those signed off.")
    return words, tree, files


def write_html(spec, report, results, sources, extra):
    """The datasheet as one HTML text."""
    words, tree, files = extra["run"]
    out = ["<!DOCTYPE html>", '<html lang="en">', "<head>", '<meta charset="utf-8">',
           f"<title>{escape(spec.name)} datasheet</title>", f"<style>{STYLE}</style>",
           "</head>", "<body>",
           f"<h1>{escape(spec.name)}: {spec.resolution}-bit current-steering DAC</h1>"]
    verdict = report["verdict"]
    if verdict != "PASS":
        failing = [name for name, check in report["checks"].items()
                   if check["status"] not in ("pass", "n/a")]
        out.append(f'<p class="verdict" data-figure="verdict" data-value="{escape(verdict)}">'
                   f"This macro is not signed off. The sign-off run ended in SIGNOFF "
                   f"{escape(verdict)}, and the checks {escape(', '.join(failing) or 'none')} "
                   "did not pass. The figures below are those of that run.</p>")
    out.append(f'<p>The specification tables and the plots come from the '
               f'<span data-figure="run" data-value="{escape(report["verdict"])}">'
               f"{escape(words)}</span>, read from {escape(sources.signoff)}. "
               f"{escape(tree)} {escape(files)} The gradient study and the yield report "
               "name their own runs in their sections.</p>")
    if report["not_run"]:
        left = ", ".join(map(str, report["not_run"]))
        out.append(f"<p>The sign-off run left out {escape(left)}.</p>")

    out += ["<h2>Circuit</h2>", f"<p>{escape(circuit_text(spec))}</p>",
            "<h2>Ports</h2>",
            table(("Pin", "Direction", "Level or current", "Function"), port_rows(spec),
                  f"in the order of the {spec.name} subcircuit")]

    groups = {"binding": [], "temperature": [], "stretch": []}
    for result in results:
        groups[result.row.kind].append(result)
    out += ["<h2>Specification</h2>",
            "<p>Each row is measured on the extracted netlist at every corner of process and "
            f"rppd resistor at 27 C and at {volts(spec.vdd_min)} V and "
            f"{volts(spec.vdd_nominal)} V, unless its configuration names fewer corners or "
            "other conditions. Worst is the value nearest the limit, or the statistic of the "
            "mismatch samples, and Where is the point at which it occurred. Range gives the "
            "least and greatest value and the number of points. Rows marked locked carry the "
            "limits of the locked limits file, and the others are the project's own.</p>",
            rows_table(groups["binding"], "binding", words),
            "<h2>Temperature</h2>",
            "<p>These rows repeat rows of the specification at -40 C and 125 C and "
            f"{volts(spec.vdd_min)} V, at the corners that bound them.</p>",
            rows_table(groups["temperature"], "temperature", words),
            "<h2>Stretch rows</h2>",
            "<p>Stretch rows are printed by sign-off and gate nothing.</p>",
            rows_table(groups["stretch"], "stretch", words)]

    out += extra["body"]
    out.append("<h2>Checks of the sign-off run</h2>")
    check_rows = []
    for name, check in report["checks"].items():
        notes = [note for note in check.get("notes", []) if isinstance(note, str)]
        about = notes[0] if check["status"] == "n/a" and notes else ""
        check_rows.append([cell(name), cell(check["status"], f"check.{name}", check["status"]),
                           cell(about)])
    out.append(table(("Check", "Status", "Note"), check_rows, words))
    out += ["</body>", "</html>", ""]
    return "\n".join(out)


def linearity_section(sources, results, spec, values, values_path):
    dnl = find_result(results, DNL_ROW)
    typical = f"{TYPICAL_CORNER} vdd={spec.vdd_nominal!r}"
    points = list(dict.fromkeys((dnl.where, typical)))
    curves, facts = {}, []
    for index, where in enumerate(points):
        folder = run_folder(sources.signoff, "dc", where)
        codes, dnl_values, inl_values = linearity(folder)
        worst_dnl = float(np.max(np.abs(dnl_values)))
        worst_inl = float(np.max(np.abs(inl_values)))
        for name, computed in ((DNL_ROW, worst_dnl), (INL_ROW, worst_inl)):
            reported = value_at(values, name, where, values_path)
            if not printed_equal(computed, reported):
                raise DatasheetError(f"{folder / 'dc_tran.txt'} gives a {name} of "
                                     f"{computed:.6g} LSB, {values_path} {reported!r} at {where}")
        label = f"{where} (worst DNL)" if where == dnl.where else where
        curves[label] = (codes, dnl_values, inl_values)
        worst_dnl, worst_inl = float(f"{worst_dnl:.6g}"), float(f"{worst_inl:.6g}")
        facts.append(f"At {escape(where)} the largest |DNL| is "
                     f"{span(shown(worst_dnl), f'plot.dnl.{index}', worst_dnl)} LSB and the "
                     f"largest |INL| {span(shown(worst_inl), f'plot.inl.{index}', worst_inl)} "
                     f"LSB (<code>{escape(folder / 'dc_tran.txt')}</code>).")
    return ["<h2>Linearity</h2>",
            "<p>DNL and INL (endpoint fit) over the codes, from the dc bench's transfer at the "
            "point of the worst DNL and at the typical corner and nominal supply, computed by "
            "the bench's own measure. " + " ".join(facts) + "</p>",
            lambda: plot_linearity(curves)]


def full_scale_section(spec, results, values, values_path):
    row = find_result(results, FULL_SCALE_ROW).row
    entries = values.get(row.name, [])
    grid = {}
    for where, value, _, _ in entries:
        match = re.fullmatch(r"(?P<corner>\S+) vdd=(?P<supply>\S+)", where)
        if not match:
            raise DatasheetError(f"{values_path}: the row {row.name} at {where!r}")
        grid[(match.group("corner"), match.group("supply"))] = value
    corners = list(dict.fromkeys(corner for corner, _ in grid))
    supplies = list(dict.fromkeys(supply for _, supply in grid))
    rows = [[cell(corner)] + [cell(shown(grid[(corner, supply)], 6),
                                   f"full_scale.{corner}.{supply}", grid[(corner, supply)])
                              if (corner, supply) in grid else cell("")
                              for supply in supplies]
            for corner in corners]
    return ["<h2>Full scale</h2>",
            f"<p>Output current at code {spec.codes - 1} at each of the {len(corners)} "
            "corners, from "
            f"{escape(values_path)}. The limit is {shown(row.low, 7)} uA to "
            f"{shown(row.high, 7)} uA.</p>",
            lambda: plot_full_scale(grid),
            table(["Corner"] + [f"{supply} V (uA)" for supply in supplies], rows,
                  "full scale by corner and supply")]


def settling_section(sources, results, spec, values, values_path):
    settling = find_result(results, SETTLING_ROW)
    typical = f"{TYPICAL_CORNER} vdd={spec.vdd_nominal!r}"
    points = list(dict.fromkeys((typical, settling.where)))
    steps, facts = {}, []
    for index, where in enumerate(points):
        folder = run_folder(sources.signoff, "step", where)
        printed = read_printed(folder / "post.log", STEP_FIGURES)
        reported = value_at(values, SETTLING_ROW, where, values_path)
        if printed["settle_ns"] != reported:
            raise DatasheetError(f"{folder / 'post.log'}: settle_ns = {printed['settle_ns']!r}, "
                                 f"{values_path} {reported!r} at {where}")
        label = f"{where} (slowest)" if where == settling.where else where
        steps[label] = step_waves(folder)
        rise, fall = printed["settle_rise_ns"], printed["settle_fall_ns"]
        facts.append(f"At {escape(where)} the rising step settles in "
                     f"{span(shown(rise), f'plot.rise.{index}', rise)} ns and the falling step "
                     f"in {span(shown(fall), f'plot.fall.{index}', fall)} ns "
                     f"(<code>{escape(folder / 'post.log')}</code>).")
    span_ns = 2 * settling.row.high if settling.row.high is not None else 200
    return ["<h2>Settling</h2>",
            "<p>V(OUT) after the full-scale steps of the step bench, with "
            f"{measure.LOAD_CAPACITANCE * 1e12:g} pF on OUT, from "
            "the input edge, and below it the error against the final DC value, the dotted "
            "lines at +-0.5 LSB. " + " ".join(facts) + "</p>",
            lambda: plot_steps(steps, measure.BAND, span_ns)]


def mismatch_section(sources, results, yield_data):
    spread = find_result(results, SPREAD_ROW)
    good = find_result(results, YIELD_ROW)
    row = spread.row
    run = run_folder_name(spread.where.split(",", 1)[0])
    path = sources.signoff / "spec" / "mc"
    samples = mc_samples(sources.signoff, run, row.samples, path)
    carries = [sample.figures[CARRY_FIGURE] for sample in samples]
    sigma = statistics.stdev(carries)
    if not math.isclose(sigma, spread.value, rel_tol=1e-9):
        raise DatasheetError(f"{path}: the sigma of {CARRY_FIGURE} over {run} is {sigma!r}, "
                             f"the report's {row.name} {spread.value!r}")
    share = sum(sample.good for sample in samples) / len(samples)
    if not math.isclose(share, good.value, rel_tol=1e-9):
        raise DatasheetError(f"{path}: {share!r} of the samples of {run} are good, the "
                             f"report's {good.row.name} {good.value!r}")
    point = spread.where.split(",", 1)[0]
    sets = {f"sign-off, {point}": carries}
    count = sum(sample.good for sample in samples)
    text = [f"<p>The signed DNL at the 31 to 32 carry of the {len(carries)} mismatch samples "
            f"of the sign-off run at {escape(point)} has a sigma of "
            f"{span(shown(sigma), 'mc.sigma', sigma)} LSB, and {count} of {len(samples)} "
            f"samples are good, a yield of {span(shown(share), 'mc.yield', share)} "
            f"(<code>{escape(path)}</code>).</p>"]
    if yield_data is None:
        text.append("<p>The 500-sample yield run (make yield) has not been made: there is no "
                    f"<code>{escape(sources.yield_folder / yield_report.REPORT_NAME)}</code>, so "
                    "only the sign-off samples are plotted.</p>")
    else:
        sets[f"make yield, VDD {yield_data['supply']} V"] = yield_data["dnl_31_32"]
    return ["<h2>Mismatch</h2>", *text, lambda: plot_histogram(sets)]


def gradient_section(sources, gradient):
    if gradient is None:
        return ["<h2>Threshold gradient study</h2>",
                "<p>The threshold gradient study (make gradient) has not run: there is no "
                f"<code>{escape(sources.gradient / VALUES)}</code>.</p>"]
    rows = []
    for name, unit, meaning in GRADIENT_FIGURES:
        value = gradient["printed"][name]
        rows.append([cell(name), cell(shown(value), f"gradient.{name}", value), cell(unit),
                     cell(meaning)])
    state, words = netlist_state(gradient["netlist"], sources.signoff / "spec" / "gradient" /
                                 run_folder_name(gradient["where"]) / "cells.spice")
    limits = [[cell(row.name), cell(row.about), *limit_cells(row, "gradient.row"),
               cell(shown(value), f"gradient.row.{row.name}.value", value), cell(row.unit),
               cell(where)] for row, where, value in gradient["rows"]]
    return ["<h2>Threshold gradient study</h2>",
            f"<p>The study applies a threshold gradient of {gradient_study.GRADIENT_X * 1e3:g} "
            f"mV/um in x and {gradient_study.GRADIENT_Y * 1e3:g} mV/um in y from the array centre to every unit source of the extracted macro and simulates "
            f"the DC transfer at {escape(gradient['where'])}. The figures are those that the "
            f"study printed in <code>{escape(gradient['log'])}</code>, and the rows those of "
            f"<code>{escape(gradient['values'])}</code>. "
            f"{span(words, 'gradient.netlist', state)}</p>",
            table(("Row", "Condition", "Min", "Max", "Value", "Unit", "Where"), limits,
                  "gradient rows"),
            table(("Figure", "Value", "Unit", "Meaning"), rows, "printed figures")]


def yield_section(sources, yield_data):
    if yield_data is None:
        return ["<h2>Monte Carlo yield</h2>",
                "<p>The 500-sample yield run (make yield) has not been made: there is no "
                f"<code>{escape(sources.yield_folder / yield_report.REPORT_NAME)}</code>.</p>"]
    report = yield_data["report"]
    supplies = list(report["supplies"])
    labels = [label for label in YIELD_LABELS
              if any(label in report["supplies"][supply]["lines"] for supply in supplies)]
    rows = []
    for label in labels:
        line = [cell(label)]
        for supply in supplies:
            text = report["supplies"][supply]["lines"].get(label, "")
            line.append(cell(text, f"yield.{supply}.{label}", text) if text else cell(""))
        rows.append(line)
    failed = [f"{supply} V: {entry}" for supply in supplies
              for entry in report["supplies"][supply]["failed"]]
    closing = report["closing"]
    state, words = netlist_state(yield_data["netlist"], sources.signoff / "spec" / "mc" /
                                 f"{yield_data['run']}_sample_1" / "cells.spice")
    return ["<h2>Monte Carlo yield</h2>",
            f"<p>The yield report <code>{escape(yield_data['path'])}</code> of the mismatch "
            f"runs in {escape(report['source'])}, with sigma_iu "
            f"{span(shown(report['sigma_iu'], 4), 'yield.sigma_iu', report['sigma_iu'])} from "
            "the sizing report. The report closes with "
            f"{span(closing, 'yield.closing', closing)}. "
            f"{span(words, 'yield.netlist', state)}</p>",
            table(["Figure"] + [f"VDD {supply} V" for supply in supplies], rows,
                  "yield report"),
            *([f"<p>Failed samples: {escape('; '.join(failed))}.</p>"] if failed else [])]


def build(sources, spec_path, out):
    """Write the datasheet to OUT; the verdict of the sign-off run."""
    try:
        spec = specs.load(spec_path)
    except specs.SpecError as error:
        raise DatasheetError(f"{spec_path}: {error}") from None
    name, rows = read_configuration(sources.config, sources.root)
    report_path = sources.signoff / REPORT
    report = read_report(sources.signoff)
    if report["name"] != name:
        raise DatasheetError(f"{report_path} is a report of {report['name']}, "
                             f"{sources.config} configures {name}")
    if name != spec.name:
        raise DatasheetError(f"{sources.config} configures {name}, {spec_path} is {spec.name}")
    results = spec_results(report, rows, report_path)
    values_path = sources.signoff / VALUES
    values = read_values(values_path)
    results = attach_values(results, values, values_path)

    spread = find_result(results, SPREAD_ROW)
    supply = spread.row.at.get("vdd")
    if isinstance(supply, bool) or not isinstance(supply, (int, float)):
        raise DatasheetError(f"{spread.row.what()} is at vdd = {supply!r}, expected one supply")
    gradient = read_gradient(sources.gradient, rows)
    yield_data = read_yield(sources.yield_folder, supply)
    body = (linearity_section(sources, results, spec, values, values_path)
            + full_scale_section(spec, results, values, values_path)
            + settling_section(sources, results, spec, values, values_path)
            + mismatch_section(sources, results, yield_data)
            + gradient_section(sources, gradient)
            + yield_section(sources, yield_data))
    git = git_state(sources.root)
    inputs = input_state(report["inputs"], sources.root, report_path)
    # the plots are drawn once every input has been read and held to the report
    body = [part() if callable(part) else part for part in body]
    extra = {"run": run_words(report, sources.config, git, inputs), "body": body}
    text = write_html(spec, report, results, sources, extra)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return report["verdict"]


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--signoff", default="build/signoff/phase_weight",
                        help="sign-off run folder, default build/signoff/phase_weight")
    parser.add_argument("--config", default="signoff/phase_weight.toml",
                        help="its configuration, default signoff/phase_weight.toml")
    parser.add_argument("--spec", default="specs/phase_weight.yaml",
                        help="the macro's spec, default specs/phase_weight.yaml")
    parser.add_argument("--gradient", default="build/gradient",
                        help="gradient study folder, default build/gradient")
    parser.add_argument("--yield", dest="yield_folder", default="build/yield",
                        help="yield run folder, default build/yield")
    parser.add_argument("--root", default=".",
                        help="project root of the run, for its git commit and input "
                             "files, default the current folder")
    parser.add_argument("--out", default="build/datasheet/phase_weight.html",
                        help="HTML file to write, default build/datasheet/phase_weight.html")
    args = parser.parse_args(argv)
    sources = Sources(Path(args.signoff), Path(args.config), Path(args.gradient),
                      Path(args.yield_folder), Path(args.root))
    try:
        verdict = build(sources, args.spec, args.out)
    except (DatasheetError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    if verdict != "PASS":
        print(f"{PROGRAM}: the sign-off run ended in SIGNOFF {verdict}, which the datasheet "
              "states at its top", file=sys.stderr)
    print(f"{PROGRAM}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
