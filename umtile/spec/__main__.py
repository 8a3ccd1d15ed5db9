import argparse
import sys
from pathlib import Path

from umtile.spec import OPEN, TABLE, SpecError, check, hold, open_yaml


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m umtile.spec",
                                 description="check: every row beside its limit (exit 1 when a point "
                                 "fails); hold: every binding point passes or stands as listed in "
                                 "spec/open_points.yaml, and the rows not yet met (exit 1 when not); "
                                 "open: the points that do not pass, as entries of that list")
    ap.add_argument("cmd", choices=["check", "hold", "open"])
    ap.add_argument("--table", type=Path, default=TABLE)
    ap.add_argument("--results", type=Path, default=None)
    ap.add_argument("--open", type=Path, default=OPEN, help="with hold: the list of open points")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "hold":
            h = hold(a.results, a.table, a.open)
            print(h.text())
            return h.rc
        if a.cmd == "open":
            print(open_yaml(a.results, a.table), end="")
            return 0
        rc, text = check(a.table, a.results)
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    print(text, end="")
    return rc


if __name__ == "__main__":
    sys.exit(main())
