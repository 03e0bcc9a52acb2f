import math
import os
import sys
from pathlib import Path

WEIGHTS = (8, 4, 2, 1)
OUTPUT = "switch.txt"

# share of its segment current that the conducting side must carry; a run
# outside this band sits on a false operating point or has its gates swapped
CONDUCTING_BAND = 0.10


class BenchError(RuntimeError):
    pass


def vectors():
    names = []
    for weight in WEIGHTS:
        names += [f"v(s{weight}a)", f"v(o{weight}a)"]
        names += [f"i(v{kind}{weight}{copy})" for copy in "ab" for kind in "sod"]
    return names


def read(path):
    """The one row of a wrdata file of the switch bench, by vector name."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"no switch bench output {path} ({error.strerror or error})") from None
    expected = vectors()
    header = lines[0].split() if lines else []
    if [name.lower() for name in header[1:]] != expected:
        raise BenchError(f"{path}: unexpected columns {header[1:]}")
    if len(lines) != 2:
        raise BenchError(f"{path}: {len(lines) - 1} rows of op output, expected 1")
    words = lines[1].split()
    if len(words) != len(header):
        raise BenchError(f"{path}: {len(words)} values for {len(header)} columns")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path}: unreadable value in {lines[1].strip()!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise BenchError(f"{path}: a value is not finite")
    return dict(zip(expected, numbers[1:]))


def _conducting(values, weight, copy, side):
    source = values[f"i(vs{weight}{copy})"]
    current = values[f"i(v{side}{weight}{copy})"]
    if source <= 0:
        raise BenchError(f"pair {weight}{copy}: segment current {source:g} A is not positive")
    if abs(current - source) > CONDUCTING_BAND * source:
        raise BenchError(f"pair {weight}{copy}: the conducting side carries {current:g} A "
                         f"of {source:g} A")


def figures(values):
    """drop_v and off_na, the worst over the four pairs and both copies."""
    drops, offs = [], []
    for weight in WEIGHTS:
        _conducting(values, weight, "a", "o")
        _conducting(values, weight, "b", "d")
        drop = values[f"v(s{weight}a)"] - values[f"v(o{weight}a)"]
        if drop <= 0:
            raise BenchError(f"pair {weight}a: S is {-drop:g} V below OUT while it conducts")
        drops.append(drop)
        offs += [abs(values[f"i(vd{weight}a)"]), abs(values[f"i(vo{weight}b)"])]
    return {"drop_v": max(drops), "off_na": max(offs) * 1e9}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.stderr.write("switch bench: SIGNOFF_DIR is not set and no file was given\n")
            return 2
        path = Path(folder) / OUTPUT
    try:
        result = figures(read(path))
    except BenchError as error:
        sys.stderr.write(f"switch bench: {error}\n")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
