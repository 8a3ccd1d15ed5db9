"""Parasitic extraction (capacitance) with Magic: ``ext2spice cthresh 0``.

    from umtile.signoff.pex import pex
    r = pex("build/x.gds", "mycell"); r.netlist, r.n_caps, r.total_cap_fF

Command line::

    python -m umtile.signoff.pex GDS CELL [--out DIR]

Writes ``build/signoff/<cell>/<cell>.pex.spice`` (flat, every parasitic
capacitor kept).  Resistance is not extracted.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .common import SignoffError
from .extract import extract

_UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}


@dataclass
class PexResult:
    cell: str
    netlist: Path
    log: Path
    n_devices: int
    n_caps: int
    total_cap_fF: float
    seconds: float

    def summary(self) -> str:
        return (f"PEX {self.cell}: {self.n_devices} devices, {self.n_caps} parasitic caps, "
                f"{self.total_cap_fF:.3f} fF total [{self.seconds:.1f} s] -> {self.netlist}")


def _cap_fF(tok: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+?)([afpnu]?)(?:F)?", tok, re.I)
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _UNITS[m.group(2).lower()]


def pex(gds: str | Path, cell: str, outdir: str | Path | None = None,
        timeout: float = 600) -> PexResult:
    netlist, log, secs = extract(gds, cell, outdir, "pex", timeout)
    n_dev = n_cap = 0
    total = 0.0
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0][0] in "Xx":
            n_dev += 1
        elif tok[0][0] in "Cc" and len(tok) >= 4:
            n_cap += 1
            total += _cap_fF(tok[3])
    return PexResult(cell, netlist, log, n_dev, n_cap, total, secs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Magic parasitic-capacitance extraction of one cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    try:
        r = pex(a.gds, a.cell, a.out)
    except SignoffError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    print(r.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
