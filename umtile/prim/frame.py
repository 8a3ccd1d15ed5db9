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

Column frame: ``ColumnStub`` is a column-pitch tile (a write-driver stub on
the bit line) stacked under the array by abutment, ``column_frame`` repeats
it per column, and ``framed_block`` assembles array + driver column (row
frame) + stub row (column frame) + one ring.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass

from ..layout.gds import Cell, Library, snap, snap_up
from ..tech import NFET, PFET
from ..tech.layers import GRID, rule
from .cell3t import CT, M1_ENC, M1_ENC1, M1_PAD_H, M1_SP, M1_TRACK, M2_W, via_stack
from .mos_row import (DIFF_ENC, DIFF_ENC_A, ENDCAP, GATE_LIC, LI_ENC, LI_SP, LI_W, LIC, LIC_SP,
                      NPC_ENC, PC_DIFF, PC_PDIFF, POLY_ENC, POLY_ENC_A, fmt)
from .tile import MARGIN, TileInfo, subckt, tile_info
from .mos_row import MosRow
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


# ---------------------------------------------------------------- column frame

@dataclass(frozen=True)
class ColumnStub:
    """A column-pitch periphery tile: a write-driver stub (one nfet passing
    ``DIN`` onto the bit line ``bl`` when ``WE`` is high) whose width is the
    array's column pitch, stacked under the array by abutment::

        col = column_frame(lib, ColumnStub.for_tile(array_tile), cols)
        block = compose(lib, "blk", [(arr, 0, 0), (col, 0, -tile_info(col).height)])

    * top edge: the array tile's bottom p-tap band, VSS li rail and psdm,
      drawn at the same heights (mirrored about the shared edge), so they
      overlap the array's exactly; the nfet's body is that tap (VSS);
    * the bit line ``bl`` on met2 at the array's x over the full height, with
      a via stack down to the nfet's drain column (joins the array's wire by
      abutment: same pin name, scope ``col``); ``through`` met2 bit lines
      (e.g. RBL) fed through the full height;
    * ``WE`` on a met1 row wire through the gate pad, full width (one net for
      the whole frame row), ``DIN`` the nfet's other contact (li1, per column);
    * on-grid when the array tile is (``TileInfo.extra['track']``): the nfet
      row on-grid, height an even track multiple, WE on a y track.
    """
    width: float                 # = array column pitch
    bl: str = "WBL"
    bl_x: tuple = (0.0, 0.0)     # (x0, x1) of the bl met2 wire in the array tile
    through: tuple = ()          # ((name, (x0, x1)), ...) met2 feed-throughs
    vss_rail: tuple = (0.0, 0.0)
    tap: tuple = (0.0, 0.0)
    psdm_top: float = 0.0
    wn: float = 0.42
    l: float = 0.15
    track: tuple = ()

    @classmethod
    def for_tile(cls, tile: Cell, bl: str = "WBL", through=("RBL",), wn=0.42, l=0.15) -> "ColumnStub":
        t = tile_info(tile)
        ex = t.extra
        xs = lambda n: (tile.pins[n].box[0], tile.pins[n].box[2])
        for n in (bl, *through):
            if tile.pins[n].layer != "met2" or t.pins.get(n) != "col":
                raise ValueError(f"{n}: a met2 column wire (scope 'col') is expected")
        return cls(t.width, bl, xs(bl), tuple((n, xs(n)) for n in through), tuple(ex["vss_rail"]),
                   tuple(ex["tap"]), ex["psdm_top"], wn, l, tuple(ex.get("track", ())))

    @property
    def row(self) -> MosRow:
        r = MosRow.shared("n", self.wn, self.l, (self.bl, "DIN"), ("WE",))
        return r.on_grid(self.track) if self.track else r

    @property
    def name(self) -> str:
        h = hashlib.md5(repr((self.bl_x, self.through, self.vss_rail, self.tap, self.psdm_top,
                              self.track)).encode()).hexdigest()[:6]
        return f"colstub_{self.bl}_w{fmt(self.width)}_n{fmt(self.wn)}_l{fmt(self.l)}_{h}"

    @property
    def ports(self) -> list[str]:
        return [self.bl, *[n for n, _ in self.through], "WE", "DIN", "VSS"]

    def spice(self, name: str | None = None) -> str:
        return subckt(name or self.name, self.ports, self.row.device_lines("XM", body="VSS"))

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self._draw(Cell(self.name))
        return lib.cached(self.name, self._draw)

    def _draw(self, c: Cell) -> Cell:
        from .mos_row import _up
        from .tile import boundary_for
        wt = self.width
        row = self.row
        probe = Cell("probe")
        pg = row.draw(probe)
        bx_loc = (pg.pins[self.bl][0] + pg.pins[self.bl][2]) / 2
        bl_cx = snap((self.bl_x[0] + self.bl_x[1]) / 2)
        dx = snap(bl_cx - bx_loc)
        if self.track:
            px, py = self.track
            dy = _up(MARGIN["diff"] - pg.diff[1], py)
        else:
            dy = snap_up(MARGIN["diff"] - pg.diff[1])
        g = row.draw(c, dx, dy)
        bx = boundary_for(c)
        if bx[0] < -1e-9 or bx[2] > wt + 1e-9:
            raise ValueError(f"column pitch {wt} too small for the stub (needs x {bx[0]:.3f}..{bx[2]:.3f})")

        # WE: met1 row wire through the gate pad (centred on it)
        pad = g.heads["WE"]
        wy = snap((pad[1] + pad[3]) / 2)
        we = (0.0, snap(wy - M1_TRACK / 2), wt, snap(wy + M1_TRACK / 2))
        # bit line: via stack on the drain column, met2 up to the top edge
        s = g.pins[self.bl]
        sy = snap((s[1] + s[3]) / 2)

        # height: everything below the shared tap band / rail / psdm
        need = max(g.diff[3] + IMP_ENC + self.psdm_top,                    # nsdm around n-diff
                   g.diff[3] + DIFFTAP_SP - self.tap[0],
                   _top(c, "poly") + POLY_DIFF - self.tap[0],
                   _top(c, "licon1") + (PC_PDIFF - IMP_ENC) + self.psdm_top,   # licon.9
                   _top(c, "li1") + LI_SP - self.vss_rail[0],
                   we[3] + MARGIN["met1"])
        H = _up(need, 2 * self.track[1]) if self.track else snap_up(need)

        c.rect("mcon", pad[0], snap(wy - CT / 2), pad[2], snap(wy + CT / 2))
        wire_we = c.rect("met1", *we)
        bx_c = snap((s[0] + s[2]) / 2)
        via_stack(c, bx_c, sy)
        blw = c.rect("met2", self.bl_x[0], 0, self.bl_x[1], H)       # full height, like the array's
        feeds = {n: c.rect("met2", x0, 0, x1, H) for n, (x0, x1) in self.through}

        # shared top-edge band: p-tap, VSS rail, psdm (as the array tile's bottom)
        t0, t1 = snap(H + self.tap[0]), snap(H + self.tap[1])
        draw_tap(c, (0, t0, wt, t1), "p", li=False)
        rail = c.rect("li1", 0, snap(H + self.vss_rail[0]), wt, snap(H + self.vss_rail[1]))
        c.rect("psdm", -IMP_ENC, snap(H - self.psdm_top), snap(wt + IMP_ENC), snap(H + self.psdm_top))
        c.rect("nsdm", 0, 0, wt, snap(H - self.psdm_top))
        c.rect("prBoundary", 0, 0, wt, H, purpose="boundary")

        c.pin(self.bl, "met2", blw, draw=False)
        for n, b in feeds.items():
            c.pin(n, "met2", b, draw=False)
        c.pin("WE", "met1", wire_we, draw=False)
        c.pin("DIN", "li1", g.pins["DIN"], draw=False)
        c.pin("VSS", "li1", rail, draw=False)
        scopes = {self.bl: "col", **{n: "col" for n, _ in self.through}, "WE": "row",
                  "DIN": "col", "VSS": "global"}
        c.params = {"tile": TileInfo(wt, H, scopes, self.spice(c.name),
                                     extra={"track": self.track, "we": (we[1], we[3])})}
        return c


def _top(c: Cell, layer: str) -> float:
    from ..tech.layers import gds as _gds
    ld = _gds(layer)
    ys = [p[1] for s in c.shapes if s.ld == ld for p in s.pts]
    return max(ys) * 0.001 if ys else 0.0


def column_frame(lib: Library, stub: ColumnStub, cols: int, name: str | None = None) -> Cell:
    """The column stub repeated ``cols`` times by abutment (one frame row)."""
    return array(lib, stub.cell(lib), 1, cols, mirror="none", name=name)


def framed_block(lib: Library, tile: Cell, rows: int, cols: int, name: str | None = None,
                 out: str = "WWL", through=("RWL",), bl: str = "WBL", bl_through=("RBL",)) -> Cell:
    """``tile`` arrayed rows x cols, a pitch-matched driver column on its left
    (``Driver``, row frame), a column-pitch stub row under it (``ColumnStub``,
    column frame) and one p-tap ring (VSS) around all.  The top cell's
    netlist is ``tiling.netlist(top)``."""
    from .ring import ring_around
    from .tiling import compose
    arr = array(lib, tile, rows, cols)
    drv = frame_column(lib, Driver.for_tile(tile, out, through=through), rows)
    colf = column_frame(lib, ColumnStub.for_tile(tile, bl, through=bl_through), cols)
    blk = compose(lib, f"{tile.name}_fblk{rows}x{cols}",
                  [(drv, -tile_info(drv).width, 0), (arr, 0, 0), (colf, 0, -tile_info(colf).height)])
    return ring_around(lib, blk, "p", net="VSS", name=name)
