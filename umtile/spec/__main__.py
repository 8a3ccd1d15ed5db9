import argparse
import sys
from pathlib import Path

from umtile.spec import TABLE, SpecError, check


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m umtile.spec")
    ap.add_argument("cmd", choices=["check"])
    ap.add_argument("--table", type=Path, default=TABLE)
    ap.add_argument("--results", type=Path, default=None)
    a = ap.parse_args(argv)
    try:
        rc, text = check(a.table, a.results)
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    print(text, end="")
    return rc


if __name__ == "__main__":
    sys.exit(main())
