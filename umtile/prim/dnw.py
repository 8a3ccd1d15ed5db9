"""Deep n-well region: nfet_01v8 devices in an isolated p-well.

Drawing (x right, y up)::

    +-- nwell ring (DNW edge - 1.03 .. DNW edge + 0.4), n-tap ring on it, li ring, pin NW --+
    |   isolated p-well (DNW, no nwell):                                                    |
    |     PW li bar --+-- B tap | device k   (pins D<k> G<k> S<k>)                          |
    |                 +-- B tap | device 0                                                  |
    +---------------------------------------------------------------------------------------+
        p-tap outside the ring, pin SUB (the substrate)

Every device is ``Mos('n', ...)`` (nmos.py) pasted flat; its own body p-tap
sits in the isolated p-well and an li strap joins all the body taps to the
bar carrying pin ``PW``.  Netlist (pins ``D0 G0 S0 D1 G1 S1 ... PW NW SUB``)::

    X0 D0 G0 S0 PW sky130_fd_pr__nfet_01v8 w= l=     (one line per finger)

Extraction (Magic, sky130A tech): ``substrate ... $SUB -dnwell`` takes p-well
under deep n-well out of the global substrate, so the nfet body (pwell
terminal) is the isolated p-well's own node, named by the ``PW`` label; the
nwell ring and the DNW are one node (``NW``, they connect); ``SUB`` is the
substrate.  Without the DNW the p-well falls back into the substrate and
PW/SUB merge (the planted fault of the tests).

``dnw_around(lib, block)`` draws the same enclosure (``_enclose``: hole,
DNW, nwell ring, n-tap ring, substrate tap) once around a whole tiled block,
e.g. a 4x4 nfet array from ``umtile.prim.tiling.array`` with p-tap strips:
one DNW and one ring per array, the strips' body net (``B``) the isolated
p-well, pins ``NW`` and ``SUB`` added.

Rules (stated with their names; checked by both decks in the tests):
nwell overlaps DNW by 0.4 outside and 1.03 inside (Magic 'nwell_missing',
KLayout nwell.6 hole enclosure 1.03), dnwell.2 width 3.0, difftap.9/11
spacing to nwell, difftap.10 nwell around n-tap.
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.gds import Cell, Library, snap, snap_up
from .nmos import Mos, _fmt
from ..tech.layers import rule

DNW_NW_OUT = 0.40     # nwell beyond the DNW edge (nwell.5a/7; Magic "N-well overlap of Deep N-well")
DNW_NW_IN = 1.03      # nwell inside the DNW edge (nwell.6: DNW encloses the nwell hole by 1.03)
RING_W = DNW_NW_IN + DNW_NW_OUT
DNW_W = rule("dnwell.2")
MARGIN = 0.60         # device implant bbox to the nwell hole (>= difftap.9 0.34, difftap.11 0.13)
DEV_GAP = 0.60        # between stacked device bboxes (>= nsdm.1 0.38, li/poly spacings)
SUB_GAP = 0.50        # ring's outer nwell edge to the substrate tap (>= difftap.11 0.13)

LIC = rule("licon.1")
LIC_SP = rule("licon.2")
TAP_ENC = rule("licon.7")
LI_W = rule("li.1")
LI_SP = rule("li.3")
LI_ENC = rule("li.5")
IMP_ENC = rule("nsd.5a")
TAP_W = snap(LIC + 2 * TAP_ENC)


def _licons_along(c: Cell, a0: float, a1: float, b: float, horizontal: bool) -> None:
    """A row of licons centred in [a0, a1] (keeping TAP_ENC to the ends),
    across-position b (lower-left of the licon)."""
    span = a1 - a0
    n = max(1, math.floor((span - 2 * TAP_ENC - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
    used = n * LIC + (n - 1) * LIC_SP
    o = snap(a0 + math.floor((span - used) / 2 / 0.005 + 1e-9) * 0.005)
    for k in range(n):
        p = snap(o + k * (LIC + LIC_SP))
        if horizontal:
            c.rect("licon1", p, b, p + LIC, b + LIC)
        else:
            c.rect("licon1", b, p, b + LIC, p + LIC)


def _tap_strip(c: Cell, box, imp: str, horizontal: bool) -> None:
    x0, y0, x1, y1 = box
    c.rect("tap", *box)
    c.rect(imp, x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    if horizontal:
        b = snap((y0 + y1) / 2 - LIC / 2)
        _licons_along(c, x0, x1, b, True)
        c.rect("li1", x0 + TAP_ENC - LI_ENC, b, x1 - TAP_ENC + LI_ENC, b + LIC)
    else:
        b = snap((x0 + x1) / 2 - LIC / 2)
        _licons_along(c, y0, y1, b, False)
        c.rect("li1", b, y0 + TAP_ENC - LI_ENC, b + LIC, y1 - TAP_ENC + LI_ENC)


def _enclose(c: Cell, core, dnw: bool = True, nw: str = "NW", sub: str = "SUB") -> dict:
    """Draw into ``c`` the isolated p-well around ``core`` (a box holding
    every device/tap implant): the nwell hole ``MARGIN`` outside it, the DNW
    ``DNW_NW_IN`` beyond the hole (at least dnwell.2 wide; left out when
    ``dnw`` is False), the nwell ring over the DNW edge with a contacted n-tap
    ring and a closed li ring on it (pin ``nw``), and a substrate p-tap below
    it (pin ``sub``).  Returns the boxes drawn: 'hole', 'dnw', 'outer'."""
    cx0, cy0, cx1, cy1 = core
    hx0, hy0, hx1, hy1 = (snap(cx0 - MARGIN), snap(cy0 - MARGIN),
                          snap(cx1 + MARGIN), snap(cy1 + MARGIN))
    # DNW at least dnwell.2 wide
    dx0, dy0, dx1, dy1 = hx0 - DNW_NW_IN, hy0 - DNW_NW_IN, hx1 + DNW_NW_IN, hy1 + DNW_NW_IN
    if dx1 - dx0 < DNW_W:
        g = snap_up((DNW_W - (dx1 - dx0)) / 2)
        hx0, hx1, dx0, dx1 = hx0 - g, hx1 + g, dx0 - g, dx1 + g
    if dy1 - dy0 < DNW_W:
        g = snap_up((DNW_W - (dy1 - dy0)) / 2)
        hy0, hy1, dy0, dy1 = hy0 - g, hy1 + g, dy0 - g, dy1 + g
    hx0, hy0, hx1, hy1, dx0, dy0, dx1, dy1 = map(snap, (hx0, hy0, hx1, hy1, dx0, dy0, dx1, dy1))
    if dnw:
        c.rect("dnwell", dx0, dy0, dx1, dy1)
    ox0, oy0, ox1, oy1 = (snap(dx0 - DNW_NW_OUT), snap(dy0 - DNW_NW_OUT),
                          snap(dx1 + DNW_NW_OUT), snap(dy1 + DNW_NW_OUT))
    c.rect("nwell", ox0, oy0, ox1, hy0)          # bottom
    c.rect("nwell", ox0, hy1, ox1, oy1)          # top
    c.rect("nwell", ox0, hy0, hx0, hy1)          # left
    c.rect("nwell", hx1, hy0, ox1, hy1)          # right
    # n-tap ring on the centre line of the nwell ring
    m = snap((RING_W - TAP_W) / 2)
    tx0, ty0, tx1, ty1 = ox0 + m, oy0 + m, ox1 - m, oy1 - m
    _tap_strip(c, (tx0, ty0, tx1, ty0 + TAP_W), "nsdm", True)
    _tap_strip(c, (tx0, ty1 - TAP_W, tx1, ty1), "nsdm", True)
    _tap_strip(c, (tx0, ty0 + TAP_W, tx0 + TAP_W, ty1 - TAP_W), "nsdm", False)
    _tap_strip(c, (tx1 - TAP_W, ty0 + TAP_W, tx1, ty1 - TAP_W), "nsdm", False)
    # close the li ring at the corners
    lb = snap(ty0 + TAP_W / 2 - LIC / 2)
    lt = snap(ty1 - TAP_W / 2 - LIC / 2)
    ll = snap(tx0 + TAP_W / 2 - LIC / 2)
    lr = snap(tx1 - TAP_W / 2 - LIC / 2)
    c.rect("li1", ll, lb, lr + LIC, lb + LIC)
    c.rect("li1", ll, lt, lr + LIC, lt + LIC)
    c.rect("li1", ll, lb, ll + LIC, lt + LIC)
    c.rect("li1", lr, lb, lr + LIC, lt + LIC)
    xm = snap((ll + lr) / 2)
    c.pin(nw, "li1", (snap(xm - 0.5), lb, snap(xm + 0.5), lb + LIC), draw=False)
    # substrate tap below the ring
    sy1 = snap(oy0 - SUB_GAP)
    sy0 = snap(sy1 - TAP_W)
    sx0, sx1 = snap(xm - 1.0), snap(xm + 1.0)
    _tap_strip(c, (sx0, sy0, sx1, sy1), "psdm", True)
    sb = snap((sy0 + sy1) / 2 - LIC / 2)
    c.pin(sub, "li1", (sx0 + TAP_ENC - LI_ENC, sb, sx1 - TAP_ENC + LI_ENC, sb + LIC), draw=False)
    return {"hole": (hx0, hy0, hx1, hy1), "dnw": (dx0, dy0, dx1, dy1), "outer": (ox0, oy0, ox1, oy1)}


@dataclass(frozen=True)
class DnwRegion:
    devices: tuple = (Mos("n", 0.42, 0.15, 1), Mos("n", 0.42, 0.15, 1))
    dnw: bool = True            # False only for the planted-fault test

    def __post_init__(self):
        if not self.devices:
            raise ValueError("at least one device")
        for m in self.devices:
            if not isinstance(m, Mos) or m.kind != "n":
                raise ValueError("DnwRegion holds nfet_01v8 devices (Mos('n', ...)) only")

    @property
    def name(self) -> str:
        s = "_".join(f"w{_fmt(m.w)}l{_fmt(m.l)}f{m.nf}" for m in self.devices)
        return f"dnw_{s}" + ("" if self.dnw else "_nodnw")

    @property
    def pins(self) -> list[str]:
        p = []
        for k in range(len(self.devices)):
            p += [f"D{k}", f"G{k}", f"S{k}"]
        return p + ["PW", "NW", "SUB"]

    def spice(self, name: str | None = None, body: str = "PW") -> str:
        lines = [f".subckt {name or self.name} {' '.join(self.pins)}"]
        j = 0
        for k, m in enumerate(self.devices):
            for i in range(m.nf):
                a, b = (f"S{k}", f"D{k}") if i % 2 == 0 else (f"D{k}", f"S{k}")
                lines.append(f"X{j} {b} G{k} {a} {body} {m.model} w={m.w:g} l={m.l:g}")
                j += 1
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def draw(self, c: Cell) -> Cell:
        c.params = {"devices": [(m.w, m.l, m.nf) for m in self.devices], "dnw": self.dnw}
        # devices stacked, left edges (implant bbox) aligned at x = 0
        y = 0.0
        straps = []
        for k, m in enumerate(self.devices):
            t = m.draw(Cell(f"_tmp{k}"))
            bx0, by0, bx1, by1 = t.bbox()
            dx, dy = snap(-bx0), snap(y - by0)
            t_b = t.pins["B"].box
            c.paste(t, dx, dy, rename={"D": f"D{k}", "G": f"G{k}", "S": f"S{k}", "B": None})
            straps.append((snap(t_b[0] + dx), snap(t_b[1] + dy), snap(t_b[3] + dy)))
            y = snap(y + (by1 - by0) + DEV_GAP)
        top = snap(y - DEV_GAP)
        # PW bar left of the devices, straps to each body tap's li
        bar_x1 = -LI_SP
        bar_x0 = snap(bar_x1 - LI_W)
        ys = [(b0 + b1) / 2 for _, b0, b1 in straps]
        by0, by1 = snap(min(ys) - LI_W / 2), snap(max(ys) + LI_W / 2)
        if by1 - by0 < 1.0:
            by1 = snap(by0 + 1.0)
        c.pin("PW", "li1", (bar_x0, by0, bar_x1, by1))
        c.params["pw_straps"] = []
        for xb, b0, b1 in straps:
            yc = snap((b0 + b1) / 2 - LI_W / 2)
            c.params["pw_straps"].append(c.rect("li1", bar_x0, yc, xb + LIC, yc + LI_W))
        # hole (isolated p-well), DNW, nwell ring, n-tap ring, substrate tap
        _enclose(c, (bar_x0, 0.0, max(snap(c.bbox()[2]), bar_x0), top), self.dnw)
        return c

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self.draw(Cell(self.name))
        return lib.cached(self.name, self.draw)


def dnw_around(lib: Library, block: Cell, name: str | None = None, dnw: bool = True,
               nw: str = "NW", sub: str = "SUB") -> Cell:
    """One deep n-well region around a whole tiled block (e.g. an nfet array
    from ``umtile.prim.tiling.array`` with p-tap strips): ``block`` at the
    origin and, around its bounding box, one DNW with one nwell ring and n-tap
    ring (pin ``nw``) and a substrate tap outside (pin ``sub``), drawn as in
    ``DnwRegion`` (``_enclose``).  The block's p-taps sit in the isolated
    p-well, so the block's body net (e.g. ``B`` of its tap strips) is its own
    net, apart from ``sub``.  The block's ports are labelled again at the top;
    ``params['spice']`` instances the block's subcircuit (``tiling.netlist``
    collects it).  ``dnw=False`` leaves the DNW out (planted-fault tests)."""
    from .tile import subckt, tile_info
    from .tiling import Port
    lib.add(block)
    name = name or f"{block.name}_dnw" + ("" if dnw else "_nodnw")
    top = lib.new_cell(name)
    top.place(block, 0, 0)
    ports = dict(block.params.get("ports", {}))
    clash = {nw, sub} & set(ports)
    if clash:
        raise ValueError(f"block ports {sorted(clash)} clash with the region's pins")
    for n, p in ports.items():
        top.pin(n, p.layer, p.box, draw=p.layer not in ("pwell", "nwell"))
    boxes = _enclose(top, block.bbox(), dnw, nw, sub)
    order = list(ports) + [nw, sub]
    inst = f"X0 {' '.join(tile_info(block).pins)} {block.name}"
    top.params = {"spice": subckt(name, order, [inst]), "dnw": boxes,
                  "ports": {**ports, nw: Port("li1", top.pins[nw].box),
                            sub: Port("li1", top.pins[sub].box)}}
    return top


from umtile.prim import write  # noqa: E402  (one writer for every primitive)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write a deep-n-well region (GDS + SPICE)")
    ap.add_argument("--dev", action="append", default=None, metavar="W,L,NF",
                    help="an nfet (repeat); default two 0.42/0.15/1")
    ap.add_argument("--out", default="build/prim")
    a = ap.parse_args(argv)
    devs = tuple(Mos("n", float(w), float(l), int(nf))
                 for w, l, nf in (s.split(",") for s in (a.dev or ["0.42,0.15,1", "0.42,0.15,1"])))
    for p in write(DnwRegion(devs), a.out):
        print(p)


if __name__ == "__main__":
    main()
