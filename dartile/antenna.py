import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from dartile import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# the kit's antenna deck writes each of these categories even when it is empty,
# so a report without one of them comes from a deck that did not run in full
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be")
         + tuple(f"Ant.{kind}_{via}" for via in VIAS for kind in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))

OUT = Path("build/antenna")
SHOWN = 5


class AntennaError(RuntimeError):
    pass


@dataclass
class Result:
    layout: Path
    violations: Counter = field(default_factory=Counter)
    seconds: float = 0.0
    error: str = None

    @property
    def count(self):
        return sum(self.violations.values())

    @property
    def passed(self):
        return self.error is None and self.count == 0

    def line(self):
        if self.error:
            status = f"failed, {self.error}"
        elif self.count:
            rules = ", ".join(f"{rule} {count}" for rule, count in sorted(self.violations.items())
                              if count)
            status = f"{self.count} antenna violations ({rules})"
        else:
            status = f"clean, 0 antenna violations in {len(self.violations)} rules"
        return f"{self.layout}: {status}, {self.seconds:.1f} s"


def _listed(items):
    items = list(items)
    shown = ", ".join(str(item) for item in items[:SHOWN])
    return shown + (f" and {len(items) - SHOWN} more" if len(items) > SHOWN else "")


def runner():
    """The kit's KLayout DRC runner."""
    script = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise AntennaError(f"the kit has no DRC runner at {script}")
    return script


def top_cell(gds):
    """Name of the single top cell of GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError("no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AntennaError(f"cannot read the layout ({str(error).strip()})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise AntennaError(f"the layout has {len(tops)} top cells ({_listed(tops)}), not one")
    return tops[0]


def _category(text):
    # items name their category as a path, quoted when the name holds a dot
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    return text


def read_report(path, top):
    """Violations by rule in the report database PATH of a run on cell TOP.

    Every rule of RULES is counted, with 0 where the deck found nothing.
    """
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise AntennaError(f"{path}: no report") from None
    except OSError as error:
        raise AntennaError(f"{path}: cannot read the report ({error.strerror or error})") from None
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a report database (root element {root.tag})")

    categories = root.find("categories")
    items = root.find("items")
    for name, section in (("categories", categories), ("items", items)):
        if section is None:
            raise AntennaError(f"{path}: the report has no {name} section")

    names = set()
    for number, category in enumerate(categories.findall("category"), 1):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise AntennaError(f"{path}: category {number} has no name")
        names.add(name)
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise AntennaError(f"{path}: the report has no category {_listed(missing)}, "
                           "so the antenna deck did not run in full")

    reported = (root.findtext("top-cell") or "").strip()
    if reported != top:
        raise AntennaError(f"{path}: the report is of cell {reported or 'none'!r}, not {top!r}")

    violations = Counter({name: 0 for name in names})
    for number, item in enumerate(items.findall("item"), 1):
        name = _category(item.findtext("category"))
        if name not in names:
            raise AntennaError(f"{path}: item {number} has the unknown category {name!r}")
        violations[name] += 1
    return violations


def _check_log(log, gds):
    """Raise unless the deck's own log says that it ran on GDS."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise AntennaError(f"{log}: no log of the antenna deck "
                           f"({error.strerror or error})") from None
    started = f"antenna runset on {gds}"
    if not any(line.rstrip().endswith(started) for line in text.splitlines()):
        raise AntennaError(f"{log}: the antenna deck did not log a run on {gds}")


def _run(gds, folder, script):
    script = Path(script) if script else runner()
    if not script.is_file():
        raise AntennaError(f"no DRC runner at {script}")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH")
    top = top_cell(gds)
    source = Path(gds).resolve()

    # clear the last run so that its report is never read as this one's
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.lyrdb"), *folder.glob("*.log")]:
        stale.unlink()
    report = folder / f"{source.stem}_{top}_antenna.lyrdb"
    deck_log = folder / f"{source.stem}_{top}_antenna.log"
    runner_log = folder / "runner.log"

    # an empty KLAYOUT_HOME keeps the user's macros and packages out of the run
    home = folder / "klayout_home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_HOME=str(home))
    command = [sys.executable, str(script), f"--path={source}", f"--topcell={top}",
               f"--run_dir={folder}", "--antenna_only", "--mp=1", "--density_thr=1"]
    with runner_log.open("w") as log:
        code = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT).returncode

    if not report.is_file():
        raise AntennaError(f"the runner exited {code} and wrote no report {report.name} "
                           f"(see {runner_log})")
    violations = read_report(report, top)
    _check_log(deck_log, source)
    if code != 0 and not sum(violations.values()):
        raise AntennaError(f"the runner exited {code} with a clean report (see {runner_log})")
    return violations


def check(gds, out=OUT, script=None):
    """Run the kit's antenna deck on GDS in the folder OUT/NAME and read its report.

    SCRIPT replaces the kit's runner. Every failure to run or to read comes back
    as the error of the result, never as a pass.
    """
    gds = Path(gds)
    start = time.monotonic()
    try:
        violations = _run(gds, Path(out) / gds.stem, script)
        error = None
    except (AntennaError, kit.KitError) as failure:
        violations, error = Counter(), str(failure)
    except OSError as failure:
        violations, error = Counter(), f"cannot run ({failure})"
    return Result(gds, violations, time.monotonic() - start, error)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="dartile.antenna",
        description="run the antenna deck of the kit's KLayout DRC runner on each layout")
    parser.add_argument("--out", type=Path, default=OUT,
                        help=f"each layout runs in OUT/NAME (default {OUT})")
    parser.add_argument("--jobs", type=int, default=1, help="layouts run at a time")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    names = Counter(path.stem for path in args.gds)
    shared = sorted(name for name, count in names.items() if count > 1)
    if shared:
        print(f"dartile.antenna: layouts share the run folder {_listed(shared)}, "
              "so run them with separate --out folders", file=sys.stderr)
        return 1

    failed = 0
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        for result in pool.map(lambda gds: check(gds, args.out), args.gds):
            print(result.line(), flush=True)
            failed += not result.passed
    if failed:
        print(f"dartile.antenna: {failed} of {len(args.gds)} layouts failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
