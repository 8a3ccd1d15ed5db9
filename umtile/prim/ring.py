"""One guard ring per array: a contacted tap ring that closes around any
block's bounding box.

    r = Ring("p", block_bbox)            # p-tap ring in the substrate (net VSS)
    r = Ring("n", block_bbox, net="VNW") # n-tap ring in an nwell ring
    top = ring_around(lib, array_cell, "p")   # block + ring + the block's ports

The ring's tap runs at ``gap`` outside the box (default: the larger of the
implant spacing + enclosure and, for the n ring, nwell spacing + enclosure, so
any tiled block - whose implant and wells reach its boundary - is clean),
with one line of licons along each side and an li1 ring over them (the pin).
The p ring connects to the substrate, i.e. to every p-tap of the block: it is
the block's substrate net (VSS).  The n ring's nwell is its own net.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..layout.gds import Box, Cell, Library, snap, snap_up
from ..tech.layers import GRID, rule
from .tile import subckt, tile_info
from .wells import LIC, TAP_ENC, TAP_W, draw_tap

IMP_ENC = rule("nsd.5a")
IMP_SP = rule("nsdm.1")
NW_ENC = rule("difftap.10")
NW_SP = rule("nwell.2a")
NW_W = rule("nwell.1")
LIC_SP = rule("licon.2")
DIFF_ENC_A = rule("licon.5a")


@dataclass(frozen=True)
class Ring:
    kind: str                 # 'p' (p-tap, substrate) or 'n' (n-tap in nwell)
    inner: Box                # the box to close around (block bbox)
    gap: float | None = None  # box to tap spacing
    width: float = TAP_W      # tap width
    net: str | None = None    # pin name (default VSS for p, VNW for n)

    @property
    def net_name(self) -> str:
        return self.net or ("VSS" if self.kind == "p" else "VNW")

    @property
    def well_enc(self) -> float:
        return snap_up(max(NW_ENC, (NW_W - self.width) / 2))

    @property
    def gap_used(self) -> float:
        if self.gap is not None:
            return self.gap
        g = IMP_SP + IMP_ENC
        if self.kind == "n":
            g = max(g, NW_SP + self.well_enc)
        return snap_up(g)

    def outer(self) -> Box:
        """Bounding box of everything the ring draws."""
        x0, y0, x1, y1 = self.inner
        e = self.gap_used + self.width + (self.well_enc if self.kind == "n" else IMP_ENC)
        return (snap(x0 - e), snap(y0 - e), snap(x1 + e), snap(y1 + e))

    def draw(self, c: Cell) -> Box:
        """Draw into ``c`` (coordinates of the block); returns the li1 box of the pin."""
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        g, tw = self.gap_used, self.width
        bx0, by0, bx1, by1 = self.inner
        ix0, iy0 = snap(math.floor(round((bx0 - g) / GRID, 6)) * GRID), snap(math.floor(round((by0 - g) / GRID, 6)) * GRID)
        ix1, iy1 = snap_up(bx1 + g), snap_up(by1 + g)
        ox0, oy0, ox1, oy1 = snap(ix0 - tw), snap(iy0 - tw), snap(ix1 + tw), snap(iy1 + tw)
        # corner licons of the bottom/top lines sit DIFF_ENC_A inside the ring;
        # the side lines keep licon spacing from them
        side_end = max(TAP_ENC, snap_up(LIC_SP - DIFF_ENC_A))
        draw_tap(c, (ox0, oy0, ox1, iy0), self.kind, li=False)
        draw_tap(c, (ox0, iy1, ox1, oy1), self.kind, li=False)
        draw_tap(c, (ox0, iy0, ix0, iy1), self.kind, li=False, end=side_end)
        draw_tap(c, (ix1, iy0, ox1, iy1), self.kind, li=False, end=side_end)
        # li1 ring over the licon lines
        off = snap(math.floor(round((tw - LIC) / 2 / GRID, 6)) * GRID)
        lx0, lx1 = snap(ox0 + off), snap(ix1 + off)
        ly0, ly1 = snap(oy0 + off), snap(iy1 + off)
        pin = c.rect("li1", lx0, ly0, lx1 + LIC, ly0 + LIC)
        c.rect("li1", lx0, ly1, lx1 + LIC, ly1 + LIC)
        c.rect("li1", lx0, ly0, lx0 + LIC, ly1 + LIC)
        c.rect("li1", lx1, ly0, lx1 + LIC, ly1 + LIC)
        imp = "psdm" if self.kind == "p" else "nsdm"
        _frame(c, imp, (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1), IMP_ENC)
        if self.kind == "n":
            _frame(c, "nwell", (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1), self.well_enc)
        return pin

    def cell(self, lib: Library | None = None, name: str | None = None) -> Cell:
        b = self.inner
        name = name or f"ring_{self.kind}_{self.net_name}_{_n(b[2] - b[0])}x{_n(b[3] - b[1])}"
        c = lib.new_cell(name) if lib is not None else Cell(name)
        pin = self.draw(c)
        c.pin(self.net_name, "li1", pin, draw=False)
        c.params = {"spice": subckt(name, [self.net_name], [])}
        return c


def _n(v: float) -> str:
    return str(round(v, 3)).replace(".", "p")


def _frame(c: Cell, layer: str, outer: Box, inner: Box, enc: float) -> None:
    """A rectangular frame covering outer..inner grown by ``enc`` both ways."""
    ox0, oy0, ox1, oy1 = (snap(outer[0] - enc), snap(outer[1] - enc), snap(outer[2] + enc), snap(outer[3] + enc))
    ix0, iy0, ix1, iy1 = (snap(inner[0] + enc), snap(inner[1] + enc), snap(inner[2] - enc), snap(inner[3] - enc))
    c.rect(layer, ox0, oy0, ox1, iy0)
    c.rect(layer, ox0, iy1, ox1, oy1)
    c.rect(layer, ox0, iy0, ix0, iy1)
    c.rect(layer, ix1, iy0, ox1, iy1)


def ring_around(lib: Library, block: Cell, kind: str = "p", name: str | None = None,
                net: str | None = None, gap: float | None = None,
                join: dict[str, str] | None = None) -> Cell:
    """A top cell: ``block`` at the origin, a ring around its bbox, and the
    block's ports (``block.params['ports']``) labelled again at the top.
    The top's netlist (``params['spice']``) instances the block's subcircuit;
    a p ring joins the block's substrate net ``net`` (default VSS; pass the
    block's body net name, e.g. 'B').  ``join`` maps block ports that the
    caller connects to another top net by drawing (e.g. {'VSSM': 'VSS'}):
    they are not labelled at the top and the instance line passes the
    joined net."""
    join = dict(join or {})
    lib.add(block)
    name = name or f"{block.name}_ring{kind}"
    top = lib.new_cell(name)
    top.place(block, 0, 0)
    r = Ring(kind, block.bbox(), gap=gap, net=net)
    rc = r.cell(lib, name + "_ring")
    top.place(rc, 0, 0)
    ports = {n: p for n, p in block.params.get("ports", {}).items() if n not in join}
    for n, p in ports.items():
        top.pin(n, p.layer, p.box, draw=p.layer not in ("pwell", "nwell"))
    rnet = r.net_name
    if rnet not in ports:
        top.pin(rnet, "li1", rc.pins[rnet].box)
    order = list(ports) + ([rnet] if rnet not in ports else [])
    binfo = tile_info(block)
    inst = f"X0 {' '.join(join.get(n, n) for n in binfo.pins)} {block.name}"
    lines = [inst]
    top.params = {"spice": subckt(name, order, lines), "ring": r,
                  "ports": {**ports, rnet: ports.get(rnet) or _port(rc.pins[rnet])}}
    return top


def _port(p):
    from .tiling import Port
    return Port(p.layer, p.box)
