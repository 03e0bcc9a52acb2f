import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PROGRAM = "python -m dartile.study.yield_report"
FIGURES = ("good", "dnl_lsb", "inl_lsb", "dnl_7_8", "dnl_31_32", "ifs_ua")
COLUMNS = ("supply", "sample", "folder", "status", "reason") + FIGURES
REPORT_NAME = "yield_report.txt"
SAMPLES_NAME = "yield_samples.csv"
RUNS = Path("spec") / "mc"

# the 31 to 32 carry turns on one unary segment of 8 units and turns off the
# 7 units of the binary bits, so its DNL sees the mismatch of 15 units
CARRY_UNITS = 15
RATIO_BAND = (0.8, 1.2)

SAMPLE_FOLDER = re.compile(r"(?P<run>.+)_sample_(?P<number>\d+)")
SUPPLY = re.compile(r"(?:^|_)vdd_(?P<value>[-+0-9.eE]+)(?=_|$)")
FIGURE_LINE = re.compile(r"\s*(?P<name>\w+)\s*=\s*(?P<value>.*?)\s*")


class YieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    """One Monte Carlo run. REASON is empty when every figure was read."""
    supply: str
    number: int
    folder: str
    reason: str = ""
    figures: dict = field(default_factory=dict)

    @property
    def ok(self):
        return not self.reason

    @property
    def good(self):
        return self.ok and self.figures["good"] == 1


# run folders

def run_name(folder):
    return SAMPLE_FOLDER.fullmatch(folder).group("run")


def supply_of(run):
    """The VDD value of a run name as signoff wrote it (vdd_3.0 gives "3.0")."""
    found = SUPPLY.findall(run)
    if len(found) != 1:
        raise YieldError(f"cannot tell the supply of {run} ({len(found)} vdd_ fields)")
    try:
        float(found[0])
    except ValueError:
        raise YieldError(f"cannot tell the supply of {run} (vdd_{found[0]})") from None
    return found[0]


def supply_order(supply):
    return -float(supply)


def find_runs(runs):
    """Run name and sample folders by number, by supply."""
    runs = Path(runs)
    if not runs.is_dir():
        raise YieldError(f"no run folder {runs}")
    found = {}
    for path in sorted(runs.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if not match or not path.is_dir():
            continue
        run, number = match.group("run"), int(match.group("number"))
        supply = supply_of(run)
        supply = next((known for known in found if float(known) == float(supply)), supply)
        known, folders = found.setdefault(supply, (run, {}))
        if known != run:
            raise YieldError(f"two runs at vdd = {supply} in {runs} ({known} and {run})")
        if number in folders:
            raise YieldError(f"two folders of sample {number} in {runs} "
                             f"({folders[number].name} and {path.name})")
        folders[number] = path
    return found


def match_supplies(found, expected):
    """Supplies to report, highest first: those found, with every EXPECTED
    one among them."""
    missing = [value for value in expected
               if not any(float(value) == float(supply) for supply in found)]
    if missing:
        raise YieldError(f"no sample folder at vdd = {', '.join(missing)}")
    if not found:
        raise YieldError("no sample folder at any supply")
    return sorted(found, key=supply_order)


# post.log

def read_post(text):
    """Figures of a post.log and the reason it failed, which is empty when
    every figure is there, finite and in range."""
    if not text.strip():
        return {}, "post.log is empty"
    values, other = {}, []
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            if line.strip():
                other.append(line.strip())
            continue
        name = match.group("name")
        if name in values:
            return {}, f"{name} given twice"
        values[name] = match.group("value")

    figures, problems = {}, []
    missing = [name for name in FIGURES if name not in values]
    if missing:
        message = f": {other[-1][:120]}" if other else ""
        problems.append(f"no {', '.join(missing)} in post.log{message}")
    for name in FIGURES:
        if name not in values:
            continue
        try:
            value = float(values[name])
        except ValueError:
            problems.append(f"{name} is not a number ({values[name][:40]})")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} is not finite ({values[name]})")
            continue
        figures[name] = value
        if name == "good" and value not in (0, 1):
            problems.append(f"good is {values[name]}, expected 0 or 1")
        elif name in ("dnl_lsb", "inl_lsb") and value < 0:
            problems.append(f"{name} of {values[name]} is below zero")
    return figures, problems[0] if problems else ""


def run_error(path):
    """The first line of ngspice's run.log that says why the run stopped, as
    ': LINE', or nothing."""
    try:
        lines = (Path(path) / "run.log").read_text(errors="replace").splitlines()
    except OSError:
        return ""
    for line in lines:
        if re.search(r"too small|error|aborted|failed", line, re.IGNORECASE):
            return f": {line.strip()[:160]}"
    return ""


def read_sample(path, supply, number):
    path = Path(path)
    if not path.is_dir():
        return Sample(supply, number, path.name, "no folder")
    try:
        text = (path / "post.log").read_text()
    except FileNotFoundError:
        return Sample(supply, number, path.name, "no post.log" + run_error(path))
    except (OSError, UnicodeDecodeError) as error:
        why = error.strerror if isinstance(error, OSError) else "not text"
        return Sample(supply, number, path.name, f"cannot read post.log ({why})")
    figures, reason = read_post(text)
    return Sample(supply, number, path.name, reason, figures)


def collect(runs, samples, expected=()):
    """Samples 1 to SAMPLES of every supply, a missing folder counted as a
    failed sample."""
    runs = Path(runs)
    found = find_runs(runs)
    records = []
    for supply in match_supplies(found, expected):
        run, _ = found[supply]
        for number in range(1, samples + 1):
            records.append(read_sample(runs / f"{run}_sample_{number}", supply, number))
    return records


def left_out(runs, samples):
    """Sample folders numbered past SAMPLES."""
    return sorted(path.name for _, folders in find_runs(runs).values()
                  for number, path in folders.items() if number > samples)


# sizing

def read_sizing(path):
    """sigma_iu of the sizing report, the relative sigma of one unit current."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise YieldError(f"cannot read the sizing report {path} "
                         f"({error.strerror or error})") from None
    except ValueError as error:
        raise YieldError(f"the sizing report {path} is not JSON ({error})") from None
    value = data.get("sigma_iu") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise YieldError(f"the sizing report {path} has no sigma_iu")
    if not (math.isfinite(value) and value > 0):
        raise YieldError(f"the sizing report {path} gives a sigma_iu of {value}")
    return float(value)


# arithmetic

def share_good(records):
    return sum(record.good for record in records) / len(records)


def sample_sigma(values):
    """Standard deviation with ddof = 1, None below two values."""
    if len(values) < 2:
        return None
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def predicted_sigma(sigma_iu):
    """Sigma of DNL(31, 32) in LSB from the unit current mismatch."""
    return math.sqrt(CARRY_UNITS) * sigma_iu


def sigma_ratio(sigma, sigma_iu):
    return None if sigma is None else sigma / predicted_sigma(sigma_iu)


def ratio_passes(ratio):
    return ratio is not None and RATIO_BAND[0] <= ratio <= RATIO_BAND[1]


def greatest(records, name):
    """(value, sample) of the largest NAME. The first sample wins a tie."""
    if not records:
        return None
    best = max(records, key=lambda record: (record.figures[name], -record.number))
    return best.figures[name], best.number


def least(records, name):
    if not records:
        return None
    best = min(records, key=lambda record: (record.figures[name], record.number))
    return best.figures[name], best.number


def mean(values):
    return float(np.mean(values)) if len(values) else None


# report

@dataclass(frozen=True)
class Supply:
    supply: str
    run: str
    samples: int
    good: int
    share: float
    failed: list
    worst_dnl: tuple
    worst_inl: tuple
    sigma: float
    prediction: float
    ratio: float
    passed: bool
    full_scale_least: tuple
    full_scale_greatest: tuple
    full_scale_mean: float
    full_scale_sigma: float


def summarize(records, sigma_iu):
    """The report of every supply in RECORDS, highest supply first."""
    supplies = sorted({record.supply for record in records}, key=supply_order)
    summaries = []
    for supply in supplies:
        taken = sorted((record for record in records if record.supply == supply),
                       key=lambda record: record.number)
        runs = {run_name(record.folder) for record in taken}
        if len(runs) != 1:
            raise YieldError(f"samples of {len(runs)} runs at vdd = {supply}")
        ran = [record for record in taken if record.ok]
        sigma = sample_sigma([record.figures["dnl_31_32"] for record in ran])
        ratio = sigma_ratio(sigma, sigma_iu)
        full_scale = [record.figures["ifs_ua"] for record in ran]
        summaries.append(Supply(
            supply=supply, run=runs.pop(), samples=len(taken),
            good=sum(record.good for record in taken), share=share_good(taken),
            failed=[(record.folder, record.reason) for record in taken if not record.ok],
            worst_dnl=greatest(ran, "dnl_lsb"), worst_inl=greatest(ran, "inl_lsb"),
            sigma=sigma, prediction=predicted_sigma(sigma_iu), ratio=ratio,
            passed=ratio_passes(ratio),
            full_scale_least=least(ran, "ifs_ua"),
            full_scale_greatest=greatest(ran, "ifs_ua"),
            full_scale_mean=mean(full_scale), full_scale_sigma=sample_sigma(full_scale)))
    return summaries


def passed(summaries):
    return bool(summaries) and all(summary.passed for summary in summaries)


def header(source):
    return f"# generated by {PROGRAM} from {source}"


def _worst(pair, unit, digits=4):
    return "none ran" if pair is None else f"{pair[0]:.{digits}g} {unit} (sample {pair[1]})"


def _value(value, unit, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g} {unit}"


def supply_lines(summary):
    ran = summary.samples - len(summary.failed)
    if summary.ratio is None:
        comparison = f"not made, {ran} sample{'s' * (ran != 1)} ran, failed"
    else:
        comparison = (f"ratio {summary.ratio:.3f}, "
                      f"{'passed' if summary.passed else 'failed'}")
    lines = [
        f"VDD {summary.supply} V ({summary.run})",
        f"  good                {summary.good} of {summary.samples} "
        f"({summary.share * 100:.1f} %)",
        f"  ran                 {ran} of {summary.samples}",
        f"  worst |DNL|         {_worst(summary.worst_dnl, 'LSB')}",
        f"  worst |INL|         {_worst(summary.worst_inl, 'LSB')}",
        f"  sigma DNL(31, 32)   {_value(summary.sigma, 'LSB')} against "
        f"{summary.prediction:.4g} LSB predicted, {comparison}",
    ]
    if summary.full_scale_least is None:
        lines.append("  full scale          none ran")
    else:
        lines += [
            f"  full scale least    {_worst(summary.full_scale_least, 'uA', 5)}",
            f"  full scale greatest {_worst(summary.full_scale_greatest, 'uA', 5)}",
            f"  full scale mean     {_value(summary.full_scale_mean, 'uA', 5)}",
            f"  full scale sigma    {_value(summary.full_scale_sigma, 'uA')}",
        ]
    if summary.failed:
        lines.append("  failed samples")
        lines += [f"    {folder}: {reason}" for folder, reason in summary.failed]
    return lines


def report_text(summaries, sigma_iu, source):
    low, high = RATIO_BAND
    lines = [header(source), "",
             f"Monte Carlo yield at sigma_iu {sigma_iu:.4g}",
             f"sigma of DNL(31, 32) predicted as sqrt({CARRY_UNITS}) x sigma_iu, "
             f"passed for a ratio of {low} to {high}", ""]
    for summary in summaries:
        lines += supply_lines(summary) + [""]
    failing = [summary.supply for summary in summaries if not summary.passed]
    if failing:
        lines.append(f"sigma comparison failed at VDD {', '.join(failing)} V")
    else:
        lines.append("sigma comparison passed at every supply")
    return "\n".join(lines) + "\n"


# samples file

def number_text(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return repr(float(value))


def write_samples(path, records, source):
    records = sorted(records, key=lambda record: (supply_order(record.supply), record.number))
    with open(path, "w", newline="") as stream:
        stream.write(header(source) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([record.supply, record.number, record.folder,
                             "ok" if record.ok else "failed", record.reason,
                             *(number_text(record.figures.get(name)) for name in FIGURES)])


def _row_sample(row, where):
    try:
        supply, number, folder, status, reason = (row[name] for name in COLUMNS[:5])
        number = int(number)
        figures = {name: float(row[name]) for name in FIGURES if row[name] != ""}
    except (TypeError, ValueError):
        raise YieldError(f"{where}: cannot read the row") from None
    try:
        float(supply)
    except ValueError:
        raise YieldError(f"{where}: a supply of {supply!r}") from None
    if not SAMPLE_FOLDER.fullmatch(folder):
        raise YieldError(f"{where}: {folder!r} is not a sample folder")
    if status not in ("ok", "failed") or (status == "ok") != (reason == ""):
        raise YieldError(f"{where}: status {status!r} with reason {reason!r}")
    if status == "ok":
        _, problem = read_post("\n".join(f"{name} = {row[name]}" for name in FIGURES
                                          if row[name] != ""))
        if problem:
            raise YieldError(f"{where}: an ok sample with {problem}")
    return Sample(supply, number, folder, reason, figures)


def read_samples(path):
    """The samples of a yield_samples.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise YieldError(f"cannot read {path} ({error.strerror or error})") from None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    reader = csv.DictReader(lines[start:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise YieldError(f"{path}: columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
    records = [_row_sample(row, f"{path}:{start + reader.line_num}") for row in reader]
    if not records:
        raise YieldError(f"{path}: no sample")
    seen = set()
    for record in records:
        if (record.supply, record.number) in seen:
            raise YieldError(f"{path}: sample {record.number} at vdd = {record.supply} twice")
        seen.add((record.supply, record.number))
    return records


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.study.yield_report")
    parser.add_argument("folder", nargs="?", default="build/yield",
                        help="out folder of the mc run, default build/yield")
    parser.add_argument("--samples", type=int, default=500,
                        help="samples a supply, default 500")
    parser.add_argument("--vdd", action="append", default=[],
                        help="supplies that must be there, with commas between them")
    parser.add_argument("--sizing", default="build/sizing/sizing.json",
                        help="sizing report with sigma_iu, default build/sizing/sizing.json")
    parser.add_argument("--out", help="folder for the report and the samples file, "
                                      "default the mc run's folder")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error(f"--samples of {args.samples}")
    expected = [value for group in args.vdd for value in group.split(",") if value]
    for value in expected:
        try:
            float(value)
        except ValueError:
            parser.error(f"--vdd of {value!r}")

    folder = Path(args.folder)
    out = Path(args.out) if args.out else folder
    try:
        sigma_iu = read_sizing(args.sizing)
        records = collect(folder / RUNS, args.samples, expected)
        extra = left_out(folder / RUNS, args.samples)
        summaries = summarize(records, sigma_iu)
        text = report_text(summaries, sigma_iu, folder)
        out.mkdir(parents=True, exist_ok=True)
        (out / REPORT_NAME).write_text(text)
        write_samples(out / SAMPLES_NAME, records, folder)
    except (YieldError, OSError) as error:
        print(f"dartile.study.yield_report: {error}", file=sys.stderr)
        return 1
    if extra:
        print(f"dartile.study.yield_report: {len(extra)} folders past sample {args.samples} "
              f"left out (first {extra[0]})", file=sys.stderr)
    print(text, end="")
    return 0 if passed(summaries) else 1


if __name__ == "__main__":
    sys.exit(main())
