"""Passive primitives: MiM capacitor (cap_mim_m3_1) and 2 kOhm/sq poly
resistor (res_xhigh_po, fixed-width variants); layout and netlist from the
same parameters.

MiM capacitor ``Mim(w, l)`` (``sky130_fd_pr__cap_mim_m3_1``)::

    met4 top plate = capm (89/44) W x L, via3 array on capm   -> pin c0 (met4)
    met3 bottom plate = capm grown by capm.3, plus a tab left  -> pin c1 (met3)
    netlist  X0 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=W l=L

W is the capm size along x, L along y (Magic extracts w/l that way: checked by
the tests).  Nothing below met3 is used, so the cap may sit over other logic.

Resistor ``ResXhigh(w, l, nseg)`` (``sky130_fd_pr__res_xhigh_po_<w>``)::

    nseg vertical poly segments of width w (one of 0.35/0.69/1.41/2.85/5.73),
    each with a poly_rs (66/13) body of length l/nseg between two heads
    (0.19 x 2.0 licon slot on a poly head of 2.08 beyond poly_rs);
    heads joined by li1 (serpentine), URPM + PSDM + NPC over all the poly;
    a p-tap (pin sub) beside it for the substrate terminal.
    netlist  X0 r0 r1 sub sky130_fd_pr__res_xhigh_po_0p35 l=L

Magic extracts the kit's fixed-width subcircuits (``..._0p35`` etc. selected
by width) with ``l`` = poly_rs length; netgen merges the series segments
(``l add``), so the netlist holds one device of the total length.  The
fixed-width models take ``l`` only (the width is part of the name).

Tiles (``umtile.prim.tile`` conventions, for ``umtile.prim.tiling.array``;
neither mirrors):

* ``Mim.tile()``: capm half its spacing (capm.2a) from each edge, the met3
  bottom plate filling the tile (abutted plates form one plate: pin ``c1``
  global; this also keeps KLayout capm.2b and Magic capm.11 quiet), met4 top
  plate per cap (pin ``c0`` local).  ``Mim.for_pitch(w, h)`` sizes a cap to a
  logic tile's pitch, to stack one cap per logic tile.
* ``ResXhigh.tile()``: ``draw``'s resistor and substrate tap inside half the
  urpm spacing (urpm.2) and the ``tile.MARGIN`` half-spacings; psdm fills
  the tile.  Pins ``r0``/``r1`` local, ``sub`` global.

Numbers not in ``RULES`` are stated here with their SkyWater rule names
(periphery rules: capm.*, via3.*, licon.1b/1c, urpm.*, poly.9) and the Magic
tech-file checks they satisfy.
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.gds import Cell, Library, snap, snap_up
from ..tech import MIM, RES_XHIGH
from ..tech.layers import GRID, rule

# ---------------------------------------------------------------- MiM cap rules
CAPM_W = 1.0          # capm.1 min width
M3_ENC_CAPM = 0.14    # capm.3 met3 enclosure of capm
CAPM_ENC_V3 = 0.14    # capm.4 capm enclosure of via3
V3 = 0.20             # via3.1 size (exact)
V3_SP = 0.20          # via3.2 spacing
M3_W = 0.30           # m3.1
M4_W = 0.30           # m4.1
CAP_TAB = 1.0         # length of the met3 bottom-plate tab holding pin c1
CAPM_SP = 0.84        # capm.2a capm spacing
MIM_TILE_MARGIN = snap_up(CAPM_SP / 2)   # capm to a tile edge (facing caps at capm.2a)

# ---------------------------------------------------------------- resistor rules
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # kit's fixed-width variants
RLIC_W = 0.19         # licon.1b: poly-resistor licon width
RLIC_L = 2.0          # licon.1c: poly-resistor licon length
RHEAD_ENC = 0.08      # poly around the resistor licon at the far end (li.5 / Magic slot border)
HEAD = RLIC_L + RHEAD_ENC   # poly beyond poly_rs (poly_rs ends at the licon edge)
RES_SP = 0.48         # segment spacing (poly.9 res to poly; Magic 'precision resistor' 0.21 min)
RES_DIFF_SP = 0.48    # poly.9: precision resistor to diffusion
PSDM_ENC = 0.11       # psdm enclosure of the resistor poly (as Magic writes it)
NPC_ENC_R = 0.095     # npc enclosure of the resistor poly (as Magic writes it)
URPM_ENC = 0.20       # urpm enclosure of the resistor poly (rpm.3)
URPM_W = 1.27         # urpm.1a
URPM_SP = 0.84        # urpm.2 urpm spacing
L_MIN_RES = 0.5       # per segment (kit lmin)

LIC = rule("licon.1")
LIC_SP = rule("licon.2")
TAP_ENC = rule("licon.7")
LI_W = rule("li.1")
LI_SP = rule("li.3")
LI_ENC = rule("li.5")
IMP_ENC = rule("nsd.5a")


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return s.replace(".", "p")


def _ongrid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


# ====================================================================== MiM cap

@dataclass(frozen=True)
class Mim:
    w: float = 5.0      # um, capm along x
    l: float = 5.0      # um, capm along y

    def __post_init__(self):
        for v, what in ((self.w, "w"), (self.l, "l")):
            if v < CAPM_W - 1e-9:
                raise ValueError(f"{what}={v} below capm.1 {CAPM_W}")
            if not _ongrid(v):
                raise ValueError(f"{what}={v} not on the {GRID} um grid")

    model = MIM

    @classmethod
    def for_pitch(cls, width: float, height: float) -> "Mim":
        """The largest cap whose tile (``tile()``) is ``width`` x ``height``,
        e.g. the pitch of a logic tile it is stacked over, one cap per tile."""
        m = max(MIM_TILE_MARGIN, M3_ENC_CAPM)
        return cls(snap(width - 2 * m), snap(height - 2 * m))

    @property
    def name(self) -> str:
        return f"mim_w{_fmt(self.w)}_l{_fmt(self.l)}"

    def spice(self, name: str | None = None, w_netlist: float | None = None,
              l_netlist: float | None = None) -> str:
        w = self.w if w_netlist is None else w_netlist
        l = self.l if l_netlist is None else l_netlist
        return (f".subckt {name or self.name} c0 c1\n"
                f"X0 c0 c1 {self.model} w={w:g} l={l:g}\n.ends\n")

    def draw(self, c: Cell) -> Cell:
        W, L = self.w, self.l
        c.params = {"w": W, "l": L}
        c.rect("capm", 0, 0, W, L)
        # bottom plate with a tab to the left for pin c1
        e = M3_ENC_CAPM
        c.rect("met3", -e, -e, W + e, L + e)
        tab = (snap(-e - CAP_TAB), -e, -e, snap(-e + max(M3_W, min(L + 2 * e, 1.0))))
        c.pin("c1", "met3", tab)
        # top plate: via3 array on capm, met4 = capm
        for x in _v3_axis(W):
            for y in _v3_axis(L):
                c.rect("via3", x, y, x + V3, y + V3)
        c.rect("met4", 0, 0, W, L)
        c.pin("c0", "met4", (0, 0, W, min(L, 1.0)), draw=False)
        return c

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self.draw(Cell(self.name))
        return lib.cached(self.name, self.draw)

    # ------------------------------------------------------------ tile
    @property
    def tile_name(self) -> str:
        return self.name + "_tile"

    def tile(self, lib: Library | None = None) -> Cell:
        """The cap as a tile (``umtile.prim.tile``) for ``tiling.array``.

        capm keeps half its spacing (capm.2a) from each edge, so facing caps
        are at 0.84; the met3 bottom plate fills the whole tile and joins its
        neighbours by abutment: one bottom plate for the array (pin ``c1``,
        scope ``global``), which is also what keeps adjacent plates legal
        (KLayout capm.2b flags bottom plates closer than 1.2 only where met3
        does not fill the gap; Magic capm.11 is ``surround_ok``).  The met4 top
        plate stays on the capm (pin ``c0``, scope ``local``: one net per cap).
        Not mirrored (the tile is symmetric)."""
        if lib is None:
            return self._tile(Cell(self.tile_name))
        return lib.cached(self.tile_name, self._tile)

    def _tile(self, c: Cell) -> Cell:
        from .tile import TileInfo, fill
        W, L = self.w, self.l
        m = max(MIM_TILE_MARGIN, M3_ENC_CAPM)
        wt, ht = snap(W + 2 * m), snap(L + 2 * m)
        c.params = {"w": W, "l": L}
        c.rect("capm", m, m, m + W, m + L)
        c.rect("met3", 0, 0, wt, ht)
        for x in _v3_axis(W):
            for y in _v3_axis(L):
                c.rect("via3", m + x, m + y, m + x + V3, m + y + V3)
        c.rect("met4", m, m, m + W, m + L)
        c.pin("c0", "met4", (m, m, m + W, m + min(L, 1.0)), draw=False)
        c.pin("c1", "met3", (0, 0, wt, m), draw=False)
        fill(c, wt, ht)
        c.params["tile"] = TileInfo(wt, ht, {"c0": "local", "c1": "global"},
                                    self.spice(name=c.name))
        return c


def _v3_axis(span: float) -> list[float]:
    """via3 positions (lower edges) centred along a capm side of ``span``."""
    n = max(1, math.floor((span - 2 * CAPM_ENC_V3 - V3) / (V3 + V3_SP) + 1e-9) + 1)
    used = n * V3 + (n - 1) * V3_SP
    o = math.floor((span - used) / 2 / GRID + 1e-9) * GRID
    return [snap(o + k * (V3 + V3_SP)) for k in range(n)]


# ====================================================================== resistor

@dataclass(frozen=True)
class ResXhigh:
    w: float = 0.35     # um, one of RES_WIDTHS
    l: float = 4.0      # um, total poly_rs length (sum over segments)
    nseg: int = 1       # number of series segments (serpentine)

    def __post_init__(self):
        if not any(abs(self.w - x) < 1e-9 for x in RES_WIDTHS):
            raise ValueError(f"w={self.w}: res_xhigh_po comes in widths {RES_WIDTHS} only")
        if self.nseg < 1:
            raise ValueError("nseg >= 1")
        if self.l / self.nseg < L_MIN_RES - 1e-9:
            raise ValueError(f"segment length {self.l / self.nseg} below {L_MIN_RES}")
        if not _ongrid(self.l / self.nseg):
            raise ValueError(f"segment length l/nseg={self.l / self.nseg} not on the {GRID} um grid")

    @property
    def model(self) -> str:
        return f"{RES_XHIGH}_{self.w:.2f}".replace(".", "p")

    @property
    def seg_l(self) -> float:
        return round(self.l / self.nseg, 6)

    @property
    def name(self) -> str:
        return f"rxh_w{_fmt(self.w)}_l{_fmt(self.l)}_s{self.nseg}"

    def spice(self, name: str | None = None, l_netlist: float | None = None) -> str:
        """One device of the total length (netgen merges the layout's series
        segments). ``l_netlist`` overrides l (planted-fault tests)."""
        l = self.l if l_netlist is None else l_netlist
        return (f".subckt {name or self.name} r0 r1 sub\n"
                f"X0 r0 r1 sub {self.model} l={l:g}\n.ends\n")

    def draw(self, c: Cell) -> Cell:
        W, Ls, n = self.w, self.seg_l, self.nseg
        c.params = {"w": W, "l": self.l, "nseg": n}
        pitch = snap(W + RES_SP)
        y0, y1 = -HEAD, Ls + HEAD           # poly extent of a segment
        xs = [snap(i * pitch) for i in range(n)]
        lx = snap((W - RLIC_W) / 2)          # licon offset across the segment
        heads = []                           # (x, bottom li box, top li box)
        for x in xs:
            c.rect("poly", x, y0, x + W, y1)
            c.rect("poly", x, 0, x + W, Ls, purpose="res")       # poly_rs 66/13 = body
            bot = (x, y0, x + W, 0.0)
            top = (x, Ls, x + W, y1)
            # licon slots start at the poly_rs edge and stop RHEAD_ENC before the poly end
            c.rect("licon1", x + lx, -RLIC_L, x + lx + RLIC_W, 0.0)
            c.rect("licon1", x + lx, Ls, x + lx + RLIC_W, Ls + RLIC_L)
            c.box("li1", bot)
            c.box("li1", top)
            heads.append((x, bot, top))
        # serpentine: join top heads of (0,1), bottom heads of (1,2), ...
        c.params["links"] = []
        for i in range(n - 1):
            xa, xb = xs[i], xs[i + 1] + W
            if i % 2 == 0:
                c.params["links"].append(c.rect("li1", xa, y1 - LI_W, xb, y1))
            else:
                c.params["links"].append(c.rect("li1", xa, y0, xb, y0 + LI_W))
        xend = xs[-1] + W
        # implants / markers over all the resistor poly
        c.rect("psdm", -PSDM_ENC, y0 - PSDM_ENC, xend + PSDM_ENC, y1 + PSDM_ENC)
        c.rect("npc", -NPC_ENC_R, y0 - NPC_ENC_R, xend + NPC_ENC_R, y1 + NPC_ENC_R)
        ux0, ux1 = -URPM_ENC, xend + URPM_ENC
        if ux1 - ux0 < URPM_W:
            ux0 = snap(ux0 - (URPM_W - (ux1 - ux0)) / 2)
            ux1 = snap(ux0 + URPM_W)
        c.rect("urpm", ux0, y0 - URPM_ENC, ux1, y1 + URPM_ENC)
        # pins: r0 on the first bottom head, r1 on the last segment's free head
        c.pin("r0", "li1", heads[0][1], draw=False)
        c.pin("r1", "li1", heads[-1][2] if n % 2 == 1 else heads[-1][1], draw=False)
        # substrate tap to the left (p-tap in psdm, licon column, li pin 'sub')
        tw = snap(LIC + 2 * TAP_ENC)
        tx1 = -RES_DIFF_SP
        tx0 = snap(tx1 - tw)
        th = min(y1 - y0, 4.0)
        ty0 = snap((y0 + y1) / 2 - th / 2)
        ty1 = snap(ty0 + th)
        c.rect("tap", tx0, ty0, tx1, ty1)
        c.rect("psdm", tx0 - IMP_ENC, ty0 - IMP_ENC, -PSDM_ENC, ty1 + IMP_ENC)
        nl = max(1, math.floor((th - 2 * TAP_ENC - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
        span = nl * LIC + (nl - 1) * LIC_SP
        ly = snap(ty0 + math.floor((th - span) / 2 / GRID + 1e-9) * GRID)
        lxx = snap(tx0 + TAP_ENC)
        for k in range(nl):
            yy = snap(ly + k * (LIC + LIC_SP))
            c.rect("licon1", lxx, yy, lxx + LIC, yy + LIC)
        c.pin("sub", "li1", (lxx, snap(ly - LI_ENC), lxx + LIC, snap(ly + span + LI_ENC)))
        return c

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self.draw(Cell(self.name))
        return lib.cached(self.name, self.draw)

    # ------------------------------------------------------------ tile
    @property
    def tile_name(self) -> str:
        return self.name + "_tile"

    def tile(self, lib: Library | None = None) -> Cell:
        """The resistor with its substrate tap as a tile (``umtile.prim.tile``)
        for ``tiling.array``.

        The drawing is ``draw``'s; the boundary keeps half the urpm spacing
        (urpm.2) around the urpm marker and half-spacing margins
        (``tile.MARGIN``) around the tap, licons and li1, so facing tiles are
        at full spacing (and a neighbour's tap is >= 0.62 + 0.135 from this
        resistor's poly, above poly.9's 0.48).  psdm fills the whole tile, so
        neighbours' implants merge with no notch.  Pins ``r0``/``r1`` are
        ``local`` (one resistor per tile), ``sub`` is ``global`` (every tile's
        tap sits in the one substrate).  Not mirrored."""
        if lib is None:
            return self._tile(Cell(self.tile_name))
        return lib.cached(self.tile_name, self._tile)

    def _tile(self, c: Cell) -> Cell:
        from ..tech.layers import gds
        from .tile import MARGIN, TileInfo, fill, shift
        self.draw(c)
        margins = {gds(k): v for k, v in MARGIN.items()}
        margins[gds("urpm")] = snap_up(URPM_SP / 2)
        x0 = y0 = math.inf
        x1 = y1 = -math.inf
        for s in c.shapes:
            g = margins.get(s.ld)
            if g is None:
                continue
            xs = [p[0] * 0.001 for p in s.pts]
            ys = [p[1] * 0.001 for p in s.pts]
            x0, y0 = min(x0, min(xs) - g), min(y0, min(ys) - g)
            x1, y1 = max(x1, max(xs) + g), max(y1, max(ys) + g)
        x0 = math.floor(round(x0 / GRID, 6)) * GRID
        y0 = math.floor(round(y0 / GRID, 6)) * GRID
        shift(c, -x0, -y0)
        wt, ht = snap_up(x1 - x0), snap_up(y1 - y0)
        c.params["links"] = [(snap(b[0] - x0), snap(b[1] - y0), snap(b[2] - x0), snap(b[3] - y0))
                             for b in c.params["links"]]
        fill(c, wt, ht, implant="psdm")
        c.params["tile"] = TileInfo(wt, ht, {"r0": "local", "r1": "local", "sub": "global"},
                                    self.spice(name=c.name))
        return c


from umtile.prim import write  # noqa: E402  (one writer for every primitive)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write a passive primitive (GDS + SPICE)")
    sub = ap.add_subparsers(dest="kind", required=True)
    m = sub.add_parser("mim")
    m.add_argument("--w", type=float, default=5.0)
    m.add_argument("--l", type=float, default=5.0)
    r = sub.add_parser("res")
    r.add_argument("--w", type=float, default=0.35)
    r.add_argument("--l", type=float, default=4.0)
    r.add_argument("--nseg", type=int, default=1)
    for p in (m, r):
        p.add_argument("--out", default="build/prim")
    a = ap.parse_args(argv)
    dev = Mim(a.w, a.l) if a.kind == "mim" else ResXhigh(a.w, a.l, a.nseg)
    for p in write(dev, a.out):
        print(p)


if __name__ == "__main__":
    main()
