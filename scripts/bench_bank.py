#!/usr/bin/env python3
"""Benchmark of the bank's layout flow (not a test): for each layout that exists,
the time to generate it (GDS + netlist) and the time of each check - Magic
drc(full), KLayout sky130A_mr.drc (feol, beol, offgrid), netgen LVS, Magic
PEX - each stage's time on its own line, with its result.

The whole bank is taken from ``umtile.bank``'s layout builder when it is
importable (``umtile.bank.write(out)`` returning (gds, spice, ...)); otherwise
(or with ``--blocks``) the blocks that have layouts are benched one by one:
the gc3t array, the WWL driver column, the RWL driver column, the write-driver
row and the row decoder.

    build/venv/bin/python scripts/bench_bank.py [--blocks] [--only NAME] [--no-pex]

Outputs go to build/bench_bank/.
"""
from __future__ import annotations

import argparse
import sys
import time
import traceback
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from umtile.signoff.drc import klayout_drc, magic_drc  # noqa: E402
from umtile.signoff.lvs import lvs  # noqa: E402
from umtile.signoff.pex import pex  # noqa: E402


# ---------------------------------------------------------------- generators
# each returns (gds, spice, cell) written into the given folder

def gen_bank(out: Path):
    import umtile.bank as bank
    r = bank.write(out)
    g, sp = Path(r[0]), Path(r[1])
    cell = r[2] if len(r) > 2 and isinstance(r[2], str) else getattr(r[2], "name", None) \
        or getattr(getattr(r[2], "top", None), "name", None) or g.stem
    return g, sp, cell


def gen_array(out: Path):
    from umtile.cells.gc3t_array import write
    return write(out)


def gen_wwl(out: Path):
    from umtile.periph.wwl_driver import WWLDriver, write_column
    return write_column(WWLDriver(), out)


def gen_rwl(out: Path):
    from umtile.layout.gds import Library
    from umtile.periph.rwl_driver import RWLDriver
    from umtile.prim.tiling import netlist
    lib = Library("rwl_col")
    top = RWLDriver().column(lib, 16)
    g = lib.write(out / f"{top.name}.gds")
    sp = out / f"{top.name}.spice"
    sp.write_text(netlist(top))
    return g, sp, top.name


def gen_write_driver(out: Path):
    from umtile.periph.write_driver import WriteDriver, write_row
    return write_row(WriteDriver(), out)


def gen_decoder(out: Path):
    from umtile.periph.row_decoder import RowDecoder, write_column
    return write_column(RowDecoder(), out)


BLOCKS = {"gc3t_array": gen_array, "wwl_column": gen_wwl, "rwl_column": gen_rwl,
          "write_driver_row": gen_write_driver, "row_decoder": gen_decoder}


def bank_builder():
    """umtile.bank's ``write`` when the bank assembly is importable, else None."""
    try:
        import umtile.bank as bank
    except ImportError:
        return None
    return gen_bank if callable(getattr(bank, "write", None)) else None


def line(name: str, stage: str, secs: float, result: str) -> None:
    print(f"{name:18s} {stage:12s} {secs:8.1f} s  {result}", flush=True)


def bench(name: str, gen, out: Path, do_pex: bool) -> bool:
    d = out / name
    d.mkdir(parents=True, exist_ok=True)
    ok = True
    t0 = time.monotonic()
    try:
        g, sp, cell = gen(d)
    except Exception as e:                                    # noqa: BLE001 - reported, not hidden
        line(name, "generate", time.monotonic() - t0, f"FAILED: {e!r}")
        traceback.print_exc()
        return False
    line(name, "generate", time.monotonic() - t0, f"{Path(g).name} ({cell})")
    stages = [("magic_drc", lambda: magic_drc(g, cell, d)),
              ("klayout_drc", lambda: klayout_drc(g, cell, d)),
              ("lvs", lambda: lvs(g, cell, sp, outdir=d))]
    if do_pex:
        stages.append(("pex", lambda: pex(g, cell, d / "pex")))
    for stage, fn in stages:
        t0 = time.monotonic()
        try:
            r = fn()
        except Exception as e:                                # noqa: BLE001
            line(name, stage, time.monotonic() - t0, f"FAILED: {e}")
            ok = False
            continue
        dt = time.monotonic() - t0
        if stage.endswith("drc"):
            res = f"{r.count} errors"
            ok &= r.count == 0
        elif stage == "lvs":
            res = "match" if r.match else f"NO MATCH: {r.reason}"
            ok &= bool(r.match)
        else:
            res = f"{r.n_devices} devices, {r.n_caps} capacitors ({r.total_cap_fF:.0f} fF)"
        line(name, stage, dt, res)
    return ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", action="store_true", help="bench the blocks even when the bank builder exists")
    ap.add_argument("--only", default=None, help="comma list of names to bench")
    ap.add_argument("--no-pex", action="store_true")
    ap.add_argument("--out", default=str(REPO / "build" / "bench_bank"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    builder = None if a.blocks else bank_builder()
    todo = {"bank": builder} if builder else dict(BLOCKS)
    if a.only:
        keep = set(a.only.split(","))
        todo = {k: v for k, v in {**BLOCKS, **({"bank": builder} if builder else {})}.items() if k in keep}
    print(f"{'layout':18s} {'stage':12s} {'time':>10s}  result")
    t0 = time.monotonic()
    ok = all([bench(n, g, out, not a.no_pex) for n, g in todo.items()])
    print(f"{'total':18s} {'':12s} {time.monotonic() - t0:8.1f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
