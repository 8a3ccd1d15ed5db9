#!/usr/bin/env python3
"""Benchmark of the tiling flow (not a test): the three-transistor test tile
tiled rows x cols (default 16 x 16) with its pitch-matched driver column and
one p-tap ring.  Prints the generation time, the time and result of each
check (Magic drc(full), the kit's KLayout deck, LVS) and the area overhead of
the ring and the taps.

    build/venv/bin/python scripts/bench_tiling.py [--rows 16] [--cols 16]

Areas (um^2):
  total    bounding box of the top cell (ring included)
  ring     total minus the block it closes around (ring, its gap and implant)
  taps     the tiles' own p-tap bands: psdm (tap + implant enclosure) inside
           the array, which holds no other psdm
  frame    the driver column (for information; not counted as overhead)
Outputs go to build/bench_tiling/.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from umtile.layout.gds import Library  # noqa: E402
from umtile.prim.cell3t import Cell3T, demo  # noqa: E402
from umtile.prim.tile import tile_info  # noqa: E402
from umtile.prim.tiling import netlist  # noqa: E402
from umtile.signoff.drc import klayout_drc, magic_drc  # noqa: E402
from umtile.signoff.lvs import lvs  # noqa: E402
from umtile.tech.layers import gds  # noqa: E402


def _area(box) -> float:
    return (box[2] - box[0]) * (box[3] - box[1])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rows", type=int, default=16)
    ap.add_argument("--cols", type=int, default=16)
    ap.add_argument("--out", default=str(REPO / "build" / "bench_tiling"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)

    t0 = time.monotonic()
    lib = Library("bench")
    top = demo(lib, a.rows, a.cols)
    gds_path = lib.write(out / f"{top.name}.gds")
    sp = out / f"{top.name}.spice"
    sp.write_text(netlist(top))
    t_gen = time.monotonic() - t0

    rm = magic_drc(gds_path, top.name, out)
    rk = klayout_drc(gds_path, top.name, out)
    rl = lvs(gds_path, top.name, sp, outdir=out)

    # areas
    block = top.insts[0].cell                       # frame + array
    arr = next(p.cell for p in block.insts if p.cell.name.startswith(Cell3T().name + "_a"))
    arr_inst = next(p for p in block.insts if p.cell is arr)
    frame = next(p.cell for p in block.insts if p.cell is not arr)
    a_total = _area(top.bbox())
    a_block = _area(block.bbox())
    a_ring = a_total - a_block
    ly = kdb.Layout()
    ly.read(str(gds_path))
    ti = tile_info(arr)
    ax, ay = arr_inst.x / 1000, arr_inst.y / 1000
    clip = kdb.Region(kdb.Box(round(ax * 1000), round(ay * 1000),
                              round((ax + ti.width) * 1000), round((ay + ti.height) * 1000)))
    psdm = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*gds("psdm")))).merged() & clip
    a_taps = psdm.area() * 1e-6
    a_frame = tile_info(frame).width * tile_info(frame).height

    n = a.rows * a.cols
    print(f"tiling bench: {a.rows} x {a.cols} = {n} tiles of {Cell3T().name} "
          f"({tile_info(arr).extra['pitch'][0]:.3f} x {tile_info(arr).extra['pitch'][1]:.3f} um), "
          f"driver column, one p-tap ring")
    print(f"  generation (cells + GDS + netlist): {t_gen:8.2f} s")
    print(f"  Magic DRC drc(full):                {rm.seconds:8.2f} s   {rm.count} errors")
    print(f"  KLayout DRC sky130A_mr.drc:         {rk.seconds:8.2f} s   {rk.count} errors")
    print(f"  LVS (Magic extract + netgen):       {rl.seconds:8.2f} s   "
          f"{'MATCH' if rl.match else 'FAIL'} ({rl.reason})")
    print(f"  area total {a_total:10.2f} um^2")
    print(f"       ring  {a_ring:10.2f} um^2 ({100 * a_ring / a_total:5.2f} %)")
    print(f"       taps  {a_taps:10.2f} um^2 ({100 * a_taps / a_total:5.2f} %)")
    print(f"       frame {a_frame:10.2f} um^2 ({100 * a_frame / a_total:5.2f} %, driver column)")
    print(f"  overhead (ring + taps) / total: {100 * (a_ring + a_taps) / a_total:.2f} %")
    print(f"  outputs: {out}")
    ok = rm.clean and rk.clean and rl.match
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
