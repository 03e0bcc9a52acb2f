import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from dartile import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/shape.toml"

# the grid of make shapes
RESOLUTIONS = range(2, 10)
UNARY_MSBS = range(0, 4)
UNIT_CURRENTS = (2, 5, 10)
LOADS = (("2p5kohm", "2.5 kOhm"), ("5kohm", "5 kOhm"))

FIELD = re.compile(r"([a-z_]+(?:\.[a-z_]+)?): ")
AREA = re.compile(r": [\d.]+ x [\d.]+ um, (\d+) um2, invariants passed")


def mapping(resolution, unary_msbs, unit, load):
    return {"name": f"grid_bits{resolution}_unary{unary_msbs}_{unit}ua_{load[0]}",
            "kit": "ihp-sg13g2", "resolution": resolution, "unary_msbs": unary_msbs,
            "unit_current": f"{unit} uA", "reference_current": f"{2 * unit} uA",
            "load": {"resistance": load[1], "capacitance": "1 pF"},
            "supply": {"minimum": "3.0 V", "nominal": "3.3 V"}}


def grid():
    return [mapping(resolution, unary, unit, load)
            for unit in UNIT_CURRENTS for load in LOADS for resolution in RESOLUTIONS
            for unary in UNARY_MSBS if unary <= resolution]


@dataclass
class Outcome:
    name: str
    area: str = ""
    result: str = ""
    kind: str = ""

    @property
    def line(self):
        return f"{self.name:40} {self.area:>8} {self.kind:8} {self.result}"


def refusal(message):
    """The message when it names a field of the spec first, else None."""
    found = FIELD.match(message)
    if found and found.group(1) in spec_module.PATHS.values():
        return message
    return None


def last_line(text):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else ""


def run(point, root=ROOT, python=sys.executable, cores=1):
    """Load, build and sign off one point of the grid."""
    name = point["name"]
    outcome = Outcome(name)
    try:
        spec_module.from_mapping(point)
    except spec_module.SpecError as error:
        outcome.kind, outcome.result = "refused", f"loader: {error}"
        return outcome

    folder = root / "build" / "shapes"
    (folder / "specs").mkdir(parents=True, exist_ok=True)
    path = folder / "specs" / f"{name}.yaml"
    path.write_text(yaml.safe_dump(point, sort_keys=False))
    built = subprocess.run([python, "-m", "dartile", "build", str(path), "--out",
                            str(folder / name)], cwd=root, capture_output=True, text=True)
    if built.returncode:
        message = last_line(built.stderr).removeprefix("dartile build: ")
        outcome.kind = "refused" if built.returncode == 1 and refusal(message) else "failed"
        outcome.result = f"build: {message}"
        return outcome
    area = AREA.search(built.stdout)
    outcome.area = area.group(1) if area else "?"

    signed = subprocess.run(["signoff", "run", CONFIG, "-D", f"shape={name}", "-j", str(cores)],
                            cwd=root, capture_output=True, text=True)
    outcome.result = last_line(signed.stdout) or last_line(signed.stderr)
    outcome.kind = "passed" if outcome.result.startswith("SIGNOFF PASS") else "failed"
    return outcome


def table(outcomes):
    head = f"{'shape':40} {'area um2':>8} {'outcome':8} SIGNOFF line or refusal"
    counts = {kind: sum(outcome.kind == kind for outcome in outcomes)
              for kind in ("passed", "refused", "failed")}
    tail = ", ".join(f"{count} {kind}" for kind, count in counts.items())
    return "\n".join([head, *(outcome.line for outcome in outcomes), "", tail, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.shapes")
    parser.add_argument("--jobs", type=int, default=2, help="points run at a time")
    parser.add_argument("--only", help="run only the points whose name holds this text")
    parser.add_argument("--out", default="build/shapes/table.txt")
    args = parser.parse_args(argv)
    points = [point for point in grid() if not args.only or args.only in point["name"]]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        outcomes = list(pool.map(run, points))
    text = table(outcomes)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return int(any(outcome.kind == "failed" for outcome in outcomes))


if __name__ == "__main__":
    sys.exit(main())
