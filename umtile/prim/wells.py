"""Well and tap strips that abut.

* ``draw_tap(cell, box, kind)`` - a contacted tap rectangle (licons along its
  long side, li1 over them); used by the strips, the ring and the test cells.
* ``TapStrip(kind, height)`` - a tap *tile* (see ``umtile.prim.tile``): a
  vertical column of p-tap (``kind='p'``, in the substrate) or n-tap
  (``kind='n'``, nwell filling the strip) of a given height - the array's
  row pitch - to abut a row of tiles.  The tap and its li1 rail run the full
  height, so stacked strips (abutted or mirrored) form one continuous tap and
  rail with no gap; the implant (and nwell) enclosure sticks out at the top
  and bottom ends.  Across, the tap keeps half the diffusion spacing (p) or
  the nwell enclosure (n) from the edges; implant and nwell fill the strip and
  merge with the abutting row tiles' fills (nwell of pfet tiles; nsdm/psdm
  meet edge to edge).
* ``lu_distance()`` - the latch-up distance Magic's drc(full) checks (LU.2 /
  LU.3: every diffusion within 15 um of a contacted tap of its well), read
  from the kit's Magic tech file; ``lu_columns()`` - how many tile columns
  may sit between two strips.  ``umtile.prim.tiling.array`` inserts strips
  at that pitch: taps per array, not a ring per device.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from ..layout.gds import Box, Cell, Library, snap, snap_up
from ..tech.layers import GRID, kit_magic_tech, rule
from .tile import MARGIN, TileInfo, fill, subckt

LIC = rule("licon.1")
LIC_SP = rule("licon.2")
TAP_ENC = rule("licon.7")         # tap around licon, along the tap
TAP_ENC_A = rule("licon.5a")      # across the tap
LI_ENC = rule("li.5")
LI_W = rule("li.1")
IMP_ENC = rule("nsd.5a")
NW_ENC_TAP = rule("difftap.10")
NW_W = rule("nwell.1")
TAP_W = snap_up(LIC + 2 * TAP_ENC_A)       # narrowest contacted tap (0.25 um)


@lru_cache(maxsize=1)
def lu_distance() -> float:
    """LU.2 distance (um) from Magic's drc(full) rules in the kit tech file."""
    text = kit_magic_tech().read_text()
    m = re.search(r"N-diff distance to P-tap must be < ([0-9.]+)um \(LU\.2\)", text)
    if not m:
        raise ValueError(f"no LU.2 rule in {kit_magic_tech()}")
    return float(m.group(1))


def lu_columns(tile_width: float, strip_width: float, guard: float = 1.0) -> int:
    """Most tile columns between two tap strips so that every point of the
    tiles is within ``lu_distance() - guard`` of a strip's tap."""
    reach = lu_distance() - guard - strip_width / 2
    k = math.floor(2 * reach / tile_width)
    if k < 1:
        raise ValueError(f"tile {tile_width} um too wide for the latch-up distance")
    return k


def draw_tap(c: Cell, box: Box, kind: str, implant: bool = False, li: bool = True,
             end: float = TAP_ENC) -> Box | None:
    """A tap rectangle with a line of licons along its longer side and an li1
    strip over them; returns the li1 box.  ``implant`` adds the psdm/nsdm
    enclosure (else the caller fills implant); ``end`` is the keep-off of the
    first/last licon from the tap's ends (at least licon.7)."""
    x0, y0, x1, y1 = box
    horiz = (x1 - x0) >= (y1 - y0)
    long0, long1, s0, s1 = (x0, x1, y0, y1) if horiz else (y0, y1, x0, x1)
    if s1 - s0 < TAP_W - 1e-9:
        raise ValueError(f"tap {box} narrower than {TAP_W}")
    n = math.floor((long1 - long0 - 2 * end - LIC) / (LIC + LIC_SP) + 1e-9) + 1
    if n < 1:
        raise ValueError(f"tap {box} too short for a contact")
    span = n * LIC + (n - 1) * LIC_SP
    a0 = snap(long0 + math.floor(round((long1 - long0 - span) / 2 / GRID, 6)) * GRID)
    b0 = snap(s0 + math.floor(round((s1 - s0 - LIC) / 2 / GRID, 6)) * GRID)
    c.rect("tap", x0, y0, x1, y1)
    for k in range(n):
        a = snap(a0 + k * (LIC + LIC_SP))
        if horiz:
            c.rect("licon1", a, b0, a + LIC, b0 + LIC)
        else:
            c.rect("licon1", b0, a, b0 + LIC, a + LIC)
    if implant:
        c.rect("psdm" if kind == "p" else "nsdm", x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    if not li:
        return None
    la0, la1 = snap(a0 - LI_ENC), snap(a0 + span + LI_ENC)
    if horiz:
        return c.rect("li1", la0, b0, la1, b0 + LIC)
    return c.rect("li1", b0, la0, b0 + LIC, la1)


def tap_margin(kind: str) -> float:
    """Tap keep-off from a tile edge: half the diff/tap spacing for a p-tap,
    the nwell enclosure of an n-tap (the well may end at the edge)."""
    return MARGIN["tap"] if kind == "p" else max(MARGIN["tap"], NW_ENC_TAP)


@dataclass(frozen=True)
class TapStrip:
    kind: str = "p"          # 'p': p-tap (substrate), 'n': n-tap in nwell
    height: float = 2.0      # = the row pitch of the tiles it abuts
    net: str = "B"

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")

    @property
    def name(self) -> str:
        return f"{self.kind}tapstrip_h{str(round(self.height, 3)).replace('.', 'p')}_{self.net}"

    @property
    def width(self) -> float:
        w = snap(TAP_W + 2 * tap_margin(self.kind))
        return max(w, NW_W) if self.kind == "n" else w

    def spice(self, name: str | None = None) -> str:
        return subckt(name or self.name, [self.net], [])

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self._draw(Cell(self.name))
        return lib.cached(self.name, self._draw)

    def _draw(self, c: Cell) -> Cell:
        H, wt = self.height, self.width
        if H < LIC + 2 * TAP_ENC:
            raise ValueError(f"height {H} too small for a tap strip")
        # the tap runs the full height: stacked strips (abutted or mirrored)
        # form one continuous tap; its implant (and nwell) enclosure at the
        # top/bottom ends sticks out of the tile and merges with the next strip
        tx0 = snap(math.floor(round((wt - TAP_W) / 2 / GRID, 6)) * GRID)
        tli = draw_tap(c, (tx0, 0, tx0 + TAP_W, H), self.kind)
        rail = c.rect("li1", tli[0], 0, tli[2], H)
        imp = "psdm" if self.kind == "p" else "nsdm"
        fill(c, wt, H)
        c.rect(imp, 0, -IMP_ENC, wt, snap(H + IMP_ENC))
        if self.kind == "n":
            c.rect("nwell", 0, -NW_ENC_TAP, wt, snap(H + NW_ENC_TAP))
        c.pin(self.net, "li1", rail, draw=False)
        c.params = {"tile": TileInfo(wt, H, {self.net: "global"}, self.spice(c.name),
                                     mirror_rows=True, extra={"tap": self.kind})}
        return c
