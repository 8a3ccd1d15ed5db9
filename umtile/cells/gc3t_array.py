"""The 3-T gain cell tiled into an array with one p-tap ring around it.

    lib = Library("top")
    top = gc3t_array(lib, GC3T(), 16, 16)       # array + ring (+ met4 ties)
    spice = netlist(top)                         # tile, array and top subcircuits

The tile (``GC3T.cell``) mirrors in rows and columns; ``umtile.prim.tiling.array``
places it by abutment (WWL_r<row>, RWL_r<row> on met1, WBL_c<col>, RBL_c<col>
on met2, VSS on the taps of every cell) and ``umtile.prim.ring.ring_around``
closes one ring around it.  With a MIM, the tiles' met4 planes (the capm top
plates, tile port VSSM) form one plane over the array; the kit's capm rules
keep met3 1.34 um from any capm, so the plane comes down to VSS only outside
the array: a via stack (``gc3t.vss_tie``) on the ring's left and right sides
in every row, joined to the plane by met4 - VSSM is joined to VSS at the top.
With ``mim_plate="vss_bottom"`` the tiles' met3 planes (the bottom plates,
port VSSM) form the plane instead; the ties stop at met3 and join it by met3.

Command line::

    python -m umtile.cells.gc3t_array [--rows 16 --cols 16] [--no-mim] [--out DIR]
"""
from __future__ import annotations

import argparse
from pathlib import Path

from umtile.cells.gc3t import GC3T, TIE_HALF, ring_li_sides, tie_ring_gap, vss_tie
from umtile.layout.gds import Cell, Library, snap
from umtile.prim.ring import ring_around
from umtile.prim.tile import tile_info
from umtile.prim.tiling import array, netlist


def gc3t_array(lib: Library, p: GC3T | None = None, rows: int = 16, cols: int = 16,
               name: str | None = None) -> Cell:
    p = p or GC3T()
    t = p.cell(lib)
    arr = array(lib, t, rows, cols, name=f"{t.name}_a{rows}x{cols}")
    mim = p.mim_w > 0
    vb = p.vss_bottom
    gap = None
    if mim and not vb:
        cx0, _, cx1, _ = t.params["geom"].capm
        W = tile_info(t).width
        last = (cols - 1) % 2 == 1                      # last column mirrored?
        xr = (cols - 1) * W + (W - cx0 if last else cx1)
        gap = tie_ring_gap(arr.bbox(), (cx0, xr))
    top = ring_around(lib, arr, "p", net="VSS", name=name or f"gc3t_a{rows}x{cols}",
                      gap=gap, join={"VSSM": "VSS"} if mim else None)
    if mim:
        ring = lib.get(top.name + "_ring")
        left, right = ring_li_sides(ring)
        xl, xr = snap((left[0] + left[2]) / 2), snap((right[0] + right[2]) / 2)
        info = tile_info(arr)
        H = tile_info(t).height
        for r in range(rows):
            cy = snap((r + 0.5) * H)
            vss_tie(top, xl, cy, "met3" if vb else "met4")
            vss_tie(top, xr, cy, "met3" if vb else "met4")
            if vb:      # met3 from the ties onto the tiles' VSS plane (mid-row: plane in every row)
                top.rect("met3", snap(xl - TIE_HALF), snap(cy - TIE_HALF), 0, snap(cy + TIE_HALF))
                top.rect("met3", info.width, snap(cy - TIE_HALF), snap(xr + TIE_HALF),
                         snap(cy + TIE_HALF))
        if not vb:
            top.rect("met4", snap(xl - TIE_HALF), 0, 0, info.height)
            top.rect("met4", info.width, 0, snap(xr + TIE_HALF), info.height)
    return top


def write(out_dir: Path, p: GC3T | None = None, rows: int = 16, cols: int = 16,
          name: str | None = None) -> tuple[Path, Path, str]:
    """<out_dir>/<top>.gds and <top>.spice; returns (gds, spice, top name)."""
    out_dir = Path(out_dir)
    lib = Library("gc3t_array")
    top = gc3t_array(lib, p, rows, cols, name)
    g = lib.write(out_dir / f"{top.name}.gds")
    sp = out_dir / f"{top.name}.spice"
    sp.write_text(netlist(top))
    return g, sp, top.name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="gc3t array with one ring: GDS and netlist")
    ap.add_argument("--rows", type=int, default=16)
    ap.add_argument("--cols", type=int, default=16)
    ap.add_argument("--no-mim", action="store_true")
    ap.add_argument("--out", type=Path, default=Path("build/cells/gc3t_array"))
    a = ap.parse_args(argv)
    p = GC3T(mim_w=0) if a.no_mim else GC3T()
    for f in write(a.out, p, a.rows, a.cols)[:2]:
        print(f)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
