"""Pitch-matched frame: a driver column whose tile height is the array's row
pitch, placed by abutment against the array's left edge.

    drv = Driver.for_tile(array_tile, out="WWL", through=("RWL",))
    col = frame_column(lib, drv, rows)          # array(drv_cell, rows, 1)
    block = compose(lib, "blk", [(col, -col_width, 0), (arr, 0, 0)])

Each driver tile is an inverter (nfet + pfet sharing one vertical gate) with:

* the VSS p-tap band, li rail and psdm at the same heights as the array
  tile's (read from its ``TileInfo.extra``), so rails and implants run on;
* its output on met1 at the height of the array's row wire ``out`` reaching
  the right edge (it joins the array's wire by abutment: the pin is named
  like the array's pin, so the nets are WWL_r<row> on both sides);
* feed-through met1 tracks for the other row wires (``through``);
* the pfet in an nwell reaching the tile's top edge (mirrored rows share
  it), an n-tap beside it, and VDD on a met2 column wire over the n-tap;
* its input IN on an li pad at the left (per row: IN_r<row>).

The nwell keeps ``difftap.9`` (n-diff to nwell) from the right edge, so any
array tile whose n-diffusion keeps its own half-spacing margin may abut.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass

from ..layout.gds import Cell, Library, snap, snap_up
from ..tech import NFET, PFET
from ..tech.layers import GRID, rule
from .cell3t import CT, M1_ENC, M1_ENC1, M1_PAD_H, M1_SP, M2_W, via_stack
from .mos_row import (DIFF_ENC, DIFF_ENC_A, ENDCAP, GATE_LIC, LI_ENC, LI_SP, LI_W, LIC, LIC_SP,
                      NPC_ENC, PC_DIFF, PC_PDIFF, POLY_ENC, POLY_ENC_A, fmt)
from .tile import MARGIN, TileInfo, subckt, tile_info
from .tiling import array
from .wells import TAP_W, draw_tap

IMP_ENC = rule("nsd.5a")
DIFFTAP_SP = rule("difftap.3")
NW_ENC = rule("difftap.8")
NW_ENC_TAP = rule("difftap.10")
NDIFF_NW = rule("difftap.9")
POLY_DIFF = rule("poly.4")
DIFF_EXT = rule("poly.7")


@dataclass(frozen=True)
class Driver:
    height: float                       # = array row pitch
    out: str = "WWL"                    # row wire driven (pin name = array pin name)
    out_track: tuple = (0.0, 0.0)       # (y0, y1) of that met1 wire in the array tile
    through: tuple = ()                 # ((name, (y0, y1)), ...) met1 feed-throughs
    vss_rail: tuple = (0.0, 0.0)        # (y0, y1) of the li VSS rail
    tap: tuple = (0.0, 0.0)             # (y0, y1) of the p-tap band
    psdm_top: float = 0.0
    wn: float = 0.42
    wp: float = 0.42
    l: float = 0.15

    @classmethod
    def for_tile(cls, tile: Cell, out: str, through=(), wn=0.42, wp=0.42, l=0.15) -> "Driver":
        t = tile_info(tile)
        ex = t.extra
        return cls(t.height, out, tuple(ex["tracks"][out]),
                   tuple((n, tuple(ex["tracks"][n])) for n in through),
                   tuple(ex["vss_rail"]), tuple(ex["tap"]), ex["psdm_top"], wn, wp, l)

    @property
    def name(self) -> str:
        h = hashlib.md5(repr((self.out_track, self.through, self.vss_rail, self.tap,
                              self.psdm_top, self.l)).encode()).hexdigest()[:6]
        return f"drv_{self.out}_h{fmt(self.height)}_n{fmt(self.wn)}_p{fmt(self.wp)}_{h}"

    @property
    def ports(self) -> list[str]:
        return ["IN", self.out] + [n for n, _ in self.through] + ["VDD", "VSS"]

    def spice(self, name: str | None = None) -> str:
        o = self.out
        return subckt(name or self.name, self.ports, [
            f"XMN {o} IN VSS VSS {NFET} w={self.wn:g} l={self.l:g}",
            f"XMP {o} IN VDD VDD {PFET} w={self.wp:g} l={self.l:g}"])

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self._draw(Cell(self.name))
        return lib.cached(self.name, self._draw)

    # ------------------------------------------------------------ layout
    def _draw(self, c: Cell) -> Cell:
        H, L = self.height, self.l
        t0, t1 = self.tap
        end = snap_up(max(DIFF_ENC + LIC + GATE_LIC, DIFF_EXT))
        dlen = snap(2 * end + L)

        # --- y plan
        ny0 = snap_up(max(t1 + DIFFTAP_SP, self.psdm_top + IMP_ENC))
        ny1 = snap(ny0 + self.wn)
        sy0 = snap_up(ny1 + POLY_DIFF)                  # poly stub to the gate head
        gy0 = snap(sy0 + POLY_ENC_A)
        gy1 = snap(gy0 + LIC)
        sy1 = snap(gy1 + POLY_ENC_A)
        py0 = snap_up(max(ny1 + NDIFF_NW + NW_ENC, sy1 + POLY_DIFF))
        py1 = snap(py0 + self.wp)
        nw0 = snap(py0 - NW_ENC)
        if py1 + NW_ENC > H + 1e-9 or py1 + ENDCAP + MARGIN["poly"] > H + 1e-9:
            raise ValueError(f"row pitch {H} too small for the driver (needs {py1 + NW_ENC:.3f})")

        # --- x plan: [n-tap | gate head | diffusions]
        tx0 = snap_up(NW_ENC_TAP)
        tx1 = snap(tx0 + TAP_W)
        hlx = snap_up(tx1 + PC_DIFF)                     # head licon x
        xd = snap_up(hlx + LIC + max(PC_DIFF, PC_PDIFF))
        xg = snap(xd + end)
        scx = snap(xd + end - GATE_LIC - LIC)            # source column
        dcx = snap(xg + L + GATE_LIC)                    # drain column
        xde = snap(xd + dlen)
        nw1 = snap(xde + NW_ENC)
        wt = snap_up(nw1 + NDIFF_NW)

        # --- devices
        c.rect("diff", xd, ny0, xde, ny1)
        c.rect("diff", xd, py0, xde, py1)
        strips = {}
        for key, y0, y1 in (("n", ny0, ny1), ("p", py0, py1)):
            n = max(1, math.floor((y1 - y0 - 2 * DIFF_ENC_A - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
            span = n * LIC + (n - 1) * LIC_SP
            ly = snap(y0 + math.floor(round((y1 - y0 - span) / 2 / GRID, 6)) * GRID)
            for x in (scx, dcx):
                for k in range(n):
                    yy = snap(ly + k * (LIC + LIC_SP))
                    c.rect("licon1", x, yy, x + LIC, yy + LIC)
            lo, hi = snap(ly - LI_ENC), snap(ly + span + LI_ENC)
            strips[key] = (lo, hi)
            c.rect("li1", scx, lo, scx + LIC, hi)
            c.rect("li1", dcx, lo, dcx + LIC, hi)
        # gate: one vertical poly over both diffusions, stub left to the head
        c.rect("poly", xg, snap(ny0 - ENDCAP), snap(xg + L), snap(py1 + ENDCAP))
        hx0 = snap(hlx - POLY_ENC)
        c.rect("poly", hx0, sy0, snap(xg + L), sy1)
        c.rect("licon1", hlx, gy0, snap(hlx + LIC), gy1)
        c.rect("npc", snap(hlx - NPC_ENC), snap(gy0 - NPC_ENC), snap(hlx + LIC + NPC_ENC), snap(gy1 + NPC_ENC))
        inpad = c.rect("li1", hlx, sy0, snap(hlx + LIC), sy1)

        # --- VSS: p-tap band + full-width li rail (same heights as the array tile)
        draw_tap(c, (0, t0, wt, t1), "p", li=False)
        rail = c.rect("li1", 0, self.vss_rail[0], wt, self.vss_rail[1])
        c.rect("li1", scx, rail[1], scx + LIC, strips["n"][1])

        # --- VDD: n-tap in the nwell, li down to a via stack, met2 column wire
        ty0, ty1 = py0, snap(H - NW_ENC_TAP)
        tli = draw_tap(c, (tx0, ty0, tx1, ty1), "n")
        vy = snap(sy0 + M1_PAD_H / 2)                   # via stack below the pfet band
        c.rect("li1", tli[0], snap(vy - CT / 2), tli[2], tli[3])
        vcx = snap((tli[0] + tli[2]) / 2 - CT / 2) + CT / 2
        via_stack(c, vcx, vy)
        vdd = c.rect("met2", snap(vcx - M2_W / 2), 0, snap(vcx + M2_W / 2), H)
        bar_y0 = snap(max(strips["p"][0], sy1 + LI_SP))
        c.rect("li1", tli[0], bar_y0, scx + LIC, snap(bar_y0 + LI_W))
        if snap(vy + M1_PAD_H / 2) + M1_SP > min([self.out_track[0]] + [t[0] for _, t in self.through]) + 1e-9:
            raise ValueError("row wires too low for the driver's VDD via")

        # --- output: drains joined, up to the out track, met1 to the right edge
        oy0, oy1 = self.out_track
        my = snap(oy0 + M1_ENC)
        c.rect("li1", dcx, strips["n"][0], dcx + LIC, max(strips["p"][1], snap(my + CT)))
        c.rect("mcon", dcx, my, dcx + LIC, snap(my + CT))
        outw = c.rect("met1", snap(dcx - M1_ENC1), oy0, wt, oy1)
        feeds = {n: c.rect("met1", 0, y0, wt, y1) for n, (y0, y1) in self.through}

        # --- implants and well
        ymid = snap(py0 - IMP_ENC)
        c.rect("psdm", -IMP_ENC, min(0.0, snap(t0 - IMP_ENC)), snap(wt + IMP_ENC), self.psdm_top)
        c.rect("nsdm", 0, self.psdm_top, wt, ymid)
        split = snap(xd - IMP_ENC)          # psdm keeps licon.9 from the gate licon
        c.rect("nsdm", 0, ymid, split, H)
        c.rect("psdm", split, ymid, wt, H)
        c.rect("nwell", 0, nw0, nw1, H)
        c.rect("prBoundary", 0, 0, wt, H, purpose="boundary")

        c.pin("IN", "li1", inpad, draw=False)
        c.pin(self.out, "met1", outw, draw=False)
        for n, b in feeds.items():
            c.pin(n, "met1", b, draw=False)
        c.pin("VDD", "met2", vdd, draw=False)
        c.pin("VSS", "li1", rail, draw=False)
        scopes = {"IN": "local", self.out: "row", **{n: "row" for n, _ in self.through},
                  "VDD": "global", "VSS": "global"}
        c.params = {"tile": TileInfo(wt, H, scopes, self.spice(c.name), mirror_rows=True)}
        return c


def frame_column(lib: Library, drv: Driver, rows: int, name: str | None = None) -> Cell:
    """The driver tile stacked ``rows`` times (mirrored like the array rows)."""
    return array(lib, drv.cell(lib), rows, 1, mirror="rows", name=name)
