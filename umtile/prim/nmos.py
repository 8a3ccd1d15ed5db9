"""A 1.8 V MOSFET primitive (nfet_01v8 / pfet_01v8): layout and netlist from
the same parameters.

Drawing (x to the right, y up; diffusion from y=0 to y=W)::

    gate li bar  (pin G)   over poly bar with poly licons (+ npc)
    drain li bar (pin D)   joins the odd contact columns
    |tap|  S | G | D | G | S ...     vertical poly gates, contact columns between
    source li bar (pin S)  joins the even contact columns
    body tap to the left of the device (pin B): p-tap for nfet, n-tap for pfet

Every number comes from ``umtile.tech.layers.RULES`` by rule name.
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.gds import Cell, Library, snap, snap_up
from ..tech import NFET, PFET
from ..tech.layers import GRID, rule

LIC = rule("licon.1")            # licon size
LIC_SP = rule("licon.2")
GATE_LIC = rule("licon.11")      # diff licon to gate
DIFF_ENC = rule("licon.5c")      # diff around licon, one direction
DIFF_ENC_A = rule("licon.5a")    # diff around licon, all sides
TAP_ENC = rule("licon.7")
POLY_ENC = rule("licon.8")
POLY_ENC_A = rule("licon.8a")
NPC_ENC = rule("licon.15")
LI_W = rule("li.1")
LI_SP = rule("li.3")
LI_ENC = rule("li.5")
LI_AREA = rule("li.6")
ENDCAP = rule("poly.8")
DIFF_EXT = rule("poly.7")
DIFFTAP_SP = rule("difftap.3")
IMP_ENC = rule("nsd.5a")
NW_ENC_P = rule("difftap.8")
NW_ENC_TAP = rule("difftap.10")
NW_W = rule("nwell.1")
W_MIN = rule("difftap.1")
L_MIN = rule("poly.1a")


def gate_bar(c, xg: list, L: float, gy0: float, y_poly0: float = -ENDCAP) -> tuple:
    """Poly fingers at x in xg (length L) up to a poly bar at gy0 carrying one
    licon per finger, with its npc; returns the li1 box over the licons
    (grown to the li1 minimum area) for the caller to draw as pin or bar."""
    gy1 = snap(gy0 + LIC)
    glic = [snap(x + L / 2 - LIC / 2) for x in xg]
    px0 = min(xg[0], snap(glic[0] - POLY_ENC))
    px1 = max(xg[-1] + L, snap(glic[-1] + LIC + POLY_ENC))
    pb0, pb1 = snap(gy0 - POLY_ENC_A), snap(gy1 + POLY_ENC_A)
    for x in xg:
        c.rect("poly", x, y_poly0, x + L, pb0)
    c.rect("poly", px0, pb0, px1, pb1)
    for x in glic:
        c.rect("licon1", x, gy0, x + LIC, gy1)
    c.rect("npc", glic[0] - NPC_ENC, gy0 - NPC_ENC, glic[-1] + LIC + NPC_ENC, gy1 + NPC_ENC)
    gx0, gx1 = snap(glic[0] - LI_ENC), snap(glic[-1] + LIC + LI_ENC)
    if (gx1 - gx0) * LIC < LI_AREA + 1e-9:
        grow = snap_up((LI_AREA / LIC - (gx1 - gx0)) / 2 + GRID)
        gx0, gx1 = gx0 - grow, gx1 + grow
    return (gx0, gy0, gx1, gy1)


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return s.replace(".", "p")


@dataclass(frozen=True)
class Mos:
    kind: str = "n"     # 'n' (nfet_01v8) or 'p' (pfet_01v8)
    w: float = 0.42     # um, per finger
    l: float = 0.15     # um
    nf: int = 1

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        if self.nf < 1:
            raise ValueError("nf >= 1")
        for v, lo, what in ((self.w, W_MIN, "w"), (self.l, L_MIN, "l")):
            if v < lo - 1e-9:
                raise ValueError(f"{what}={v} below {lo}")
            if abs(v / GRID - round(v / GRID)) > 1e-6:
                raise ValueError(f"{what}={v} not on the {GRID} um grid")

    @property
    def model(self) -> str:
        return NFET if self.kind == "n" else PFET

    @property
    def name(self) -> str:
        return f"{self.kind}fet_w{_fmt(self.w)}_l{_fmt(self.l)}_nf{self.nf}"

    # ------------------------------------------------------------ netlist
    def spice(self, name: str | None = None, w_netlist: float | None = None) -> str:
        """Subcircuit with one device line per finger (pins D G S B).
        ``w_netlist`` overrides w in the netlist only (for planted-fault tests)."""
        w = self.w if w_netlist is None else w_netlist
        lines = [f".subckt {name or self.name} D G S B"]
        for i in range(self.nf):
            a, b = ("S", "D") if i % 2 == 0 else ("D", "S")
            lines.append(f"X{i} {b} G {a} B {self.model} w={w:g} l={self.l:g}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # ------------------------------------------------------------ layout
    def draw(self, c: Cell) -> Cell:
        W, L, nf = self.w, self.l, self.nf
        imp, tap_imp = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        c.params = {"kind": self.kind, "w": W, "l": L, "nf": nf}

        sd = 2 * GATE_LIC + LIC                                   # gate to gate
        end = snap_up(max(DIFF_ENC + LIC + GATE_LIC, DIFF_EXT))   # diff end beyond gate
        xg = [snap(end + i * (L + sd)) for i in range(nf)]
        xdiff = snap(2 * end + nf * L + (nf - 1) * sd)
        c.rect("diff", 0, 0, xdiff, W)
        c.rect(imp, -IMP_ENC, -IMP_ENC, xdiff + IMP_ENC, W + IMP_ENC)

        # contact rows along W
        n = max(1, math.floor((W - 2 * DIFF_ENC_A - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
        span = n * LIC + (n - 1) * LIC_SP
        if span + 2 * DIFF_ENC_A > W + 1e-9:
            raise ValueError(f"w={W} too narrow for a contact (needs {span + 2 * DIFF_ENC_A})")
        y0 = math.floor((W - span) / 2 / GRID + 1e-9) * GRID
        ys = [snap(y0 + k * (LIC + LIC_SP)) for k in range(n)]
        strip_lo, strip_hi = snap(y0 - LI_ENC), snap(y0 + span + LI_ENC)
        # li strips shorter than li.6 area would allow are lengthened
        min_len = snap_up(LI_AREA / LI_W + GRID)
        if strip_hi - strip_lo < min_len:
            strip_lo = snap(strip_lo - (min_len - (strip_hi - strip_lo)) / 2)
            strip_hi = snap(strip_lo + min_len)

        cols = [snap(end - GATE_LIC - LIC)] + [snap(x + L + GATE_LIC) for x in xg]
        for x in cols:
            for y in ys:
                c.rect("licon1", x, y, x + LIC, y + LIC)

        # source (even columns) down to the source bar, drain (odd) up to the drain bar
        s_top, s_bot = strip_hi, snap(strip_lo - LI_SP - LI_W)
        d_bot, d_top = strip_lo, snap(strip_hi + LI_SP + LI_W)
        src, drn = cols[0::2], cols[1::2]
        for x in src:
            c.rect("li1", x, s_bot, x + LIC, s_top)
        for x in drn:
            c.rect("li1", x, d_bot, x + LIC, d_top)
        c.pin("S", "li1", (src[0], s_bot, src[-1] + LIC, s_bot + LI_W))
        c.pin("D", "li1", (drn[0], d_top - LI_W, drn[-1] + LIC, d_top))

        # gate: poly fingers up to a poly bar carrying one licon per finger
        c.pin("G", "li1", gate_bar(c, xg, L, snap(d_top + LI_SP)))

        # body tap on the left
        tap_w = LIC + 2 * TAP_ENC
        tap_h = max(W, tap_w)
        tx1 = -DIFFTAP_SP
        tx0 = snap(tx1 - tap_w)
        ty0 = snap(W / 2 - tap_h / 2)
        ty1 = snap(ty0 + tap_h)
        c.rect("tap", tx0, ty0, tx1, ty1)
        c.rect(tap_imp, tx0 - IMP_ENC, ty0 - IMP_ENC, -IMP_ENC, ty1 + IMP_ENC)  # abuts the device implant
        nt = max(1, math.floor((tap_h - 2 * TAP_ENC - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
        tspan = nt * LIC + (nt - 1) * LIC_SP
        tly0 = snap(ty0 + math.floor((tap_h - tspan) / 2 / GRID + 1e-9) * GRID)
        tlx = snap(tx0 + TAP_ENC)
        for k in range(nt):
            yy = snap(tly0 + k * (LIC + LIC_SP))
            c.rect("licon1", tlx, yy, tlx + LIC, yy + LIC)
        c.pin("B", "li1", (tlx, snap(tly0 - LI_ENC), tlx + LIC, snap(tly0 + tspan + LI_ENC)))

        if self.kind == "p":
            nx0, ny0 = tx0 - NW_ENC_TAP, min(ty0 - NW_ENC_TAP, -NW_ENC_P)
            nx1, ny1 = xdiff + NW_ENC_P, max(ty1 + NW_ENC_TAP, W + NW_ENC_P)
            if ny1 - ny0 < NW_W:
                ny0 = snap(ny0 - (NW_W - (ny1 - ny0)) / 2)
                ny1 = snap(ny0 + NW_W)
            c.rect("nwell", nx0, ny0, nx1, ny1)
        return c

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self.draw(Cell(self.name))
        return lib.cached(self.name, self.draw)


from umtile.prim import write  # noqa: E402  (one writer for every primitive)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write a MOSFET primitive (GDS + SPICE)")
    ap.add_argument("kind", choices=["n", "p"])
    ap.add_argument("--w", type=float, default=0.42)
    ap.add_argument("--l", type=float, default=0.15)
    ap.add_argument("--nf", type=int, default=1)
    ap.add_argument("--out", default="build/prim")
    a = ap.parse_args(argv)
    for p in write(Mos(a.kind, a.w, a.l, a.nf), a.out):
        print(p)


if __name__ == "__main__":
    main()
