# Deliberate test bug: the symbol loses the pin box of its last code input,
# so the macro's instance line comes out one net short.
# The netlisting test in tests/test_symbol.py must fail on it.
import re
import sys
from pathlib import Path

PIN = re.compile(r"B 5 .*\{name=D0 .*\}\n")


class FaultError(ValueError):
    pass


def plant(text):
    changed, count = PIN.subn("", text)
    if count != 1:
        raise FaultError(f"{count} pin boxes of D0 in the symbol")
    return changed


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: symbol_missing_pin.py SYMBOL", file=sys.stderr)
        return 2
    path = Path(args[0])
    try:
        path.write_text(plant(path.read_text()))
    except (FaultError, OSError) as error:
        print(f"symbol_missing_pin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
