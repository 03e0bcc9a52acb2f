# Deliberate test bug: the Verilog-A model of the phase-weight macro ignores
# code bit D0, whose level is held at 0, so every odd code reads one LSB low.
# The comparison with the transistor level must fail on the transfer.
#
# Run on a copy of the generated model: python veriloga_ignored_bit.py FILE.va

import re
import sys
from pathlib import Path

LEVEL = re.compile(r"(?m)^(\s*bit0 = )[^;\n]*;$")


def plant(text):
    if len(LEVEL.findall(text)) != 1:
        raise ValueError("no single level of bit0 in the model")
    return LEVEL.sub(r"\g<1>0;", text)


def main(argv):
    if len(argv) != 1:
        print("usage: veriloga_ignored_bit.py FILE.va", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        path.write_text(plant(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"veriloga_ignored_bit: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
