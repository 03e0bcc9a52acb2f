# Deliberate test bug: the Verilog-A model of the phase-weight macro reads
# code input D4 as bit 3 and D3 as bit 4, so the thermometer lines count
# the two MSBs below D5 the wrong way round and code 8 gives 16 units.
# The comparison with the transistor level must fail on the transfer.
#
# Run on a copy of the generated model: python veriloga_swapped_bits.py FILE.va

import sys
from pathlib import Path

FIRST = "V(D4, VSS)"
SECOND = "V(D3, VSS)"
HOLD = "\0"


def plant(text):
    for name in (FIRST, SECOND):
        if text.count(name) != 1:
            raise ValueError(f"{name} is read {text.count(name)} times, not once")
    return text.replace(FIRST, HOLD).replace(SECOND, FIRST).replace(HOLD, SECOND)


def main(argv):
    if len(argv) != 1:
        print("usage: veriloga_swapped_bits.py FILE.va", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        path.write_text(plant(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"veriloga_swapped_bits: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
