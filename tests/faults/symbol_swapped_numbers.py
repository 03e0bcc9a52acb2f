# Deliberate test bug: the sim_pinnumber values of D1 and D0 are swapped while
# the pin boxes stay in subcircuit order. xschem sorts the pins by
# sim_pinnumber when every pin has one, so D0 comes before D1 in @pinlist.
# The netlisting test in tests/test_symbol.py must fail on it.
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"(\{name=(D1|D0) [^}]*sim_pinnumber=)([0-9]+)")


class FaultError(ValueError):
    pass


def plant(text):
    numbers = {match.group(2): match.group(3) for match in NUMBER.finditer(text)}
    if sorted(numbers) != ["D0", "D1"] or len(NUMBER.findall(text)) != 2:
        raise FaultError("the symbol has no single sim_pinnumber for each of D1 and D0")
    swapped = {"D1": numbers["D0"], "D0": numbers["D1"]}
    return NUMBER.sub(lambda match: match.group(1) + swapped[match.group(2)], text)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: symbol_swapped_numbers.py SYMBOL", file=sys.stderr)
        return 2
    path = Path(args[0])
    try:
        path.write_text(plant(path.read_text()))
    except (FaultError, OSError) as error:
        print(f"symbol_swapped_numbers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
