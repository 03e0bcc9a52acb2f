# Deliberate test bug: the symbol's RTN pin is named VSSA. The pin stays where
# it was drawn, so the nets of the instance line do not change and only the
# subcircuit line that xschem writes for the symbol shows the wrong name.
# The netlisting test in tests/test_symbol.py must fail on it.
import sys
from pathlib import Path

OLD = "{name=RTN "
NEW = "{name=VSSA "


class FaultError(ValueError):
    pass


def plant(text):
    if text.count(OLD) != 1:
        raise FaultError(f"{text.count(OLD)} pin boxes of RTN in the symbol")
    return text.replace(OLD, NEW).replace("T {RTN}", "T {VSSA}")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: symbol_renamed_pin.py SYMBOL", file=sys.stderr)
        return 2
    path = Path(args[0])
    try:
        path.write_text(plant(path.read_text()))
    except (FaultError, OSError) as error:
        print(f"symbol_renamed_pin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
