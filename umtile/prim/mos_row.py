"""MOS rows: nfet_01v8 / pfet_01v8 devices sharing one diffusion strip, with
layout and SPICE subcircuit from the same parameters.

A row is a sequence of gates along one diffusion, ``len(gates) + 1``
diffusion *nodes* between and beside them::

    node0 | gate0 | node1 | gate1 | node2 ...

* fingers:   nodes S D S D ..., every gate G (one poly bar joins them)
* stack:     nodes S x1 x2 ... D, gates G1 G2 ...; the inner nodes are not
             contacted (gate-to-gate at poly spacing) and are their own nets
* shared:    any nodes/gates, e.g. nodes A M C with gates G1 G2 = two devices
             sharing the diffusion node M (the name B is kept for the body)

Drawing (x along the row, y up; diffusion y = 0..W)::

    gate contacts (poly licons, li pads or one li bar)   <- G pins
    [top li bar]          second multi-column diffusion net (common gate only)
    diffusion with contact columns on the contacted nodes (li strips)
    [bottom li bar]       first multi-column diffusion net

A contacted node's li strip is its pin when the net has one column; a net
with several columns (or one listed in ``row_nets``) gets an li bar, which
is its pin.  Every pin is li1 at least 0.17 um wide, so an mcon lands on it
(met1 reaches every pin through one mcon).  A single gate, or gates on
different nets, each get a poly head with one licon and an li pad (the pin;
heads of neighbouring gates keep poly spacing, which sets the gate pitch);
several gates on one net share a poly bar with an li bar.

``MosRow.cell()`` returns a *tile* (see ``umtile.prim.tile``): boundary at
half-spacing margins, implant (and nwell for pfet) filling the tile; nets in
``row_nets`` run on li1 to the left/right edges so abutted copies join.  The
row has no body tap: taps come from the abutting strips of
``umtile.prim.wells`` (pin B of the subcircuit is the substrate / nwell).

Every number comes from ``umtile.tech.layers.RULES`` by rule name, except
``PC_PDIFF`` (see below).

``row.on_grid(track)`` draws the same row with every pin centred on a point
of a track grid (e.g. ``umtile.tech.laygo2_tech.tech().track``, the li1 x
met1 pitch), so a router on that grid reaches each pin with one mcon; it is
longer than the compact row (gates on tracks).
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field

from ..layout.gds import Box, Cell, Library, snap, snap_up
from ..tech import NFET, PFET
from ..tech.layers import GRID, rule
from .nmos import gate_bar
from .tile import MARGIN_NWELL_ENC, Pen, TileInfo, boundary_for, fill, shift, subckt

LIC = rule("licon.1")
LIC_SP = rule("licon.2")
GATE_LIC = rule("licon.11")
DIFF_ENC = rule("licon.5c")
DIFF_ENC_A = rule("licon.5a")
POLY_ENC = rule("licon.8")
POLY_ENC_A = rule("licon.8a")
NPC_ENC = rule("licon.15")
PC_DIFF = rule("licon.14")
# poly licon to p-diffusion: Magic's sky130A.tech checks 0.235 um
# ("spacing pc allpdifflv ... 235 (licon.9 + psdm.5a)"), i.e. licon.9 (0.11,
# to psdm) plus the psdm enclosure of p-diff nsd.5a.
PC_PDIFF = snap(0.11 + rule("nsd.5a"))
LI_W = rule("li.1")
LI_SP = rule("li.3")
LI_ENC = rule("li.5")
LI_AREA = rule("li.6")
ENDCAP = rule("poly.8")
DIFF_EXT = rule("poly.7")
POLY_SP = rule("poly.2")
W_MIN = rule("difftap.1")
L_MIN = rule("poly.1a")

HEAD_H = snap(LIC + 2 * POLY_ENC_A)           # poly head (and its li pad) height
PAD_H = max(HEAD_H, snap_up(LI_AREA / LI_W + GRID))


def fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return s.replace(".", "p")


@dataclass
class RowGeom:
    """Where a drawn row's pieces are (absolute microns in the cell)."""
    pins: dict[str, Box] = field(default_factory=dict)      # net -> li1 pin box
    bars: dict[str, Box] = field(default_factory=dict)      # net -> li1 bar (row-capable)
    diff: Box = (0, 0, 0, 0)
    gate_x: list = field(default_factory=list)              # x of each gate (left edge)
    heads: dict[str, Box] = field(default_factory=dict)     # gate net -> li pad


@dataclass(frozen=True)
class MosRow:
    kind: str = "n"
    w: float = 0.42
    l: float = 0.15
    gates: tuple = ("G",)
    nodes: tuple = ("S", "D")
    contacted: tuple | None = None      # per node; default: all contacted
    row_nets: tuple = ()                # diffusion/gate nets run to the tile's left/right edges
    label: str = ""                     # name stem (set by the constructors)
    track: tuple = ()                   # (px, py): on-grid mode (see on_grid), () = compact

    # ------------------------------------------------------------ constructors
    @classmethod
    def fingers(cls, kind="n", w=0.42, l=0.15, nf=1, row_nets=()) -> "MosRow":
        nodes = tuple("S" if i % 2 == 0 else "D" for i in range(nf + 1))
        return cls(kind, w, l, ("G",) * nf, nodes, None, tuple(row_nets), f"nf{nf}")

    @classmethod
    def stack(cls, kind="n", w=0.42, l=0.15, n=2) -> "MosRow":
        """n devices in series: S - G1 - x1 - G2 - ... - Gn - D; inner nodes uncontacted."""
        nodes = ("S",) + tuple(f"x{i}" for i in range(1, n)) + ("D",)
        gates = tuple(f"G{i}" for i in range(1, n + 1))
        cont = (True,) + (False,) * (n - 1) + (True,)
        return cls(kind, w, l, gates, nodes, cont, (), f"st{n}")

    @classmethod
    def shared(cls, kind, w, l, nodes, gates, contacted=None, row_nets=()) -> "MosRow":
        return cls(kind, w, l, tuple(gates), tuple(nodes),
                   None if contacted is None else tuple(contacted), tuple(row_nets), "")

    def on_grid(self, track) -> "MosRow":
        """The same row drawn on a track grid: every pin's centre (contact
        column strips, bars, gate pads, row-net rails) on a point of the grid
        ``x = i*px, y = j*py`` of the tile (``track`` = p or (px, py), e.g. the
        li1/met1 pitch of ``umtile.tech.laygo2_tech``), tile width and height
        even multiples of the pitch, so pins stay on the grid when the tile is
        placed on a pitch multiple, mirrored, or arrayed.  Gates sit on tracks
        too (gate-to-gate centre distance an even number of tracks), so an
        on-grid row is longer than the compact one."""
        from dataclasses import replace
        t = (float(track), float(track)) if isinstance(track, (int, float)) else tuple(map(float, track))
        return replace(self, track=t)

    def __post_init__(self):
        if self.track:
            if len(self.track) != 2 or any(v <= 0 or abs(v / GRID - round(v / GRID)) > 1e-6
                                           for v in self.track):
                raise ValueError(f"track {self.track}: two positive pitches on the {GRID} um grid")
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        k = len(self.gates)
        if k < 1 or len(self.nodes) != k + 1:
            raise ValueError("need len(nodes) == len(gates) + 1 >= 2")
        c = self.cont
        if len(c) != k + 1 or not (c[0] and c[-1]):
            raise ValueError("contacted: one flag per node, both end nodes contacted")
        for v, lo, what in ((self.w, W_MIN, "w"), (self.l, L_MIN, "l")):
            if v < lo - 1e-9:
                raise ValueError(f"{what}={v} below {lo}")
            if abs(v / GRID - round(v / GRID)) > 1e-6:
                raise ValueError(f"{what}={v} not on the {GRID} um grid")
        for i, ok in enumerate(c):
            if not ok and self.nodes[i] in {n for n, cc in zip(self.nodes, c) if cc}:
                raise ValueError(f"uncontacted node {self.nodes[i]} also named on a contact")
        bars = self._bar_nets()
        if len(bars) > 2:
            raise ValueError(f"at most two diffusion nets may need bars, got {bars}")
        if len(bars) == 2 and not self.common_gate:
            raise ValueError("two barred diffusion nets need a common gate")
        if not self.common_gate and len(set(self.gates)) != len(self.gates):
            raise ValueError("gates are either all one net or all distinct nets")
        for n in self.row_nets:
            if n not in self.nodes and n not in self.gates:
                raise ValueError(f"row net {n} is not a net of the row")
            if n in self.gates and not self.common_gate:
                raise ValueError("only a common gate can be a row net")
        if "B" in self.gates or "B" in self.nodes:
            raise ValueError("net name B is the body (reserved)")
        if set(self.gates) & set(self.nodes):
            raise ValueError("a gate net may not also be a diffusion net")

    # ------------------------------------------------------------ nets
    @property
    def cont(self) -> tuple:
        return self.contacted if self.contacted is not None else (True,) * len(self.nodes)

    @property
    def common_gate(self) -> bool:
        return len(set(self.gates)) == 1

    @property
    def model(self) -> str:
        return NFET if self.kind == "n" else PFET

    def _columns(self) -> dict[str, list[int]]:
        cols: dict[str, list[int]] = {}
        for i, (n, c) in enumerate(zip(self.nodes, self.cont)):
            if c:
                cols.setdefault(n, []).append(i)
        return cols

    def _bar_nets(self) -> list[str]:
        return [n for n, ii in self._columns().items() if len(ii) > 1 or n in self.row_nets]

    @property
    def ports(self) -> list[str]:
        out = list(self._columns())
        for g in self.gates:
            if g not in out:
                out.append(g)
        return out + ["B"]

    @property
    def name(self) -> str:
        stem = self.label or "row"
        base = f"{self.kind}{stem}_w{fmt(self.w)}_l{fmt(self.l)}{self._grid_suffix()}"
        if self.label and not self.row_nets:
            return base
        h = hashlib.md5(repr((self.gates, self.nodes, self.cont, self.row_nets)).encode()).hexdigest()
        return f"{base}_{h[:6]}"

    def _grid_suffix(self) -> str:
        return f"_g{fmt(self.track[0])}x{fmt(self.track[1])}" if self.track else ""

    def devices(self) -> list[tuple[str, str, str]]:
        """(drain, gate, source) per gate, left to right."""
        return [(self.nodes[i + 1], g, self.nodes[i]) for i, g in enumerate(self.gates)]

    def device_lines(self, prefix="X", net=lambda n: n, body="B") -> list[str]:
        return [f"{prefix}{i} {net(d)} {net(g)} {net(s)} {body} {self.model} w={self.w:g} l={self.l:g}"
                for i, (d, g, s) in enumerate(self.devices())]

    def spice(self, name: str | None = None) -> str:
        return subckt(name or self.name, self.ports, self.device_lines())

    # ------------------------------------------------------------ layout
    def draw(self, c: Cell, dx: float = 0.0, dy: float = 0.0) -> RowGeom:
        """Draw the row into ``c`` with its diffusion's lower-left corner at
        (dx, dy); no implant, well or tap.  Returns where the pins are.
        On-grid rows (``track`` set): (dx, dy) is the track point on which the
        first contact column and the contact strips are centred (see
        ``_draw_grid``)."""
        if self.track:
            return self._draw_grid(c, dx, dy)
        p = Pen(c, dx, dy)
        W, L = self.w, self.l
        k = len(self.gates)
        cont = self.cont
        common = self.common_gate
        g = RowGeom()

        head_w = max(L, snap(LIC + 2 * POLY_ENC))
        pitch = snap_up(head_w + POLY_SP)       # head-to-head centre pitch (separate gates)
        end = snap_up(max(DIFF_ENC + LIC + GATE_LIC, DIFF_EXT))
        gaps = []
        for i in range(1, k):
            gap = 2 * GATE_LIC + LIC if cont[i] else POLY_SP
            if not common:
                gap = max(gap, pitch - L)
            gaps.append(snap_up(gap))
        xg = [end]
        for gap in gaps:
            xg.append(snap(xg[-1] + L + gap))
        xdiff = snap(xg[-1] + L + end)
        g.gate_x = [snap(x + dx) for x in xg]
        g.diff = p.rect("diff", 0, 0, xdiff, W)

        # contact columns
        colx: dict[int, float] = {0: snap(end - GATE_LIC - LIC), k: snap(xg[-1] + L + GATE_LIC)}
        for i in range(1, k):
            if cont[i]:
                lo = xg[i - 1] + L
                colx[i] = snap(lo + math.floor(round((gaps[i - 1] - LIC) / 2 / GRID, 6)) * GRID)
        n = max(1, math.floor((W - 2 * DIFF_ENC_A - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
        span = n * LIC + (n - 1) * LIC_SP
        if span + 2 * DIFF_ENC_A > W + 1e-9:
            raise ValueError(f"w={W} too narrow for a contact")
        y0 = math.floor((W - span) / 2 / GRID + 1e-9) * GRID
        ys = [snap(y0 + j * (LIC + LIC_SP)) for j in range(n)]
        s_lo, s_hi = snap(y0 - LI_ENC), snap(y0 + span + LI_ENC)
        min_len = snap_up(LI_AREA / LI_W + GRID)
        if s_hi - s_lo < min_len:
            s_lo = snap(s_lo - (min_len - (s_hi - s_lo)) / 2)
            s_hi = snap(s_lo + min_len)
        for x in colx.values():
            for y in ys:
                p.rect("licon1", x, y, x + LIC, y + LIC)

        bars = self._bar_nets()
        cols = self._columns()
        b_bot = snap(s_lo - LI_SP - LI_W)
        b_top = snap(s_hi + LI_SP + LI_W)
        for net, idx in cols.items():
            lo, hi = s_lo, s_hi
            where = None
            if net in bars:
                where = "bot" if bars.index(net) == 0 else "top"
                if where == "bot":
                    lo = b_bot
                else:
                    hi = b_top
            for i in idx:
                box = p.rect("li1", colx[i], lo, colx[i] + LIC, hi)
            if where is None:
                g.pins[net] = box
            else:
                x0, x1 = colx[idx[0]], colx[idx[-1]] + LIC
                yb = (b_bot, b_bot + LI_W) if where == "bot" else (b_top - LI_W, b_top)
                if x1 - x0 < min_len:                # li.6 on a one-column bar
                    x0 = snap(x0 - (min_len - (x1 - x0)) / 2)
                    x1 = snap(x0 + min_len)
                g.pins[net] = g.bars[net] = p.rect("li1", x0, yb[0], x1, yb[1])

        # gates
        pc_sp = PC_PDIFF if self.kind == "p" else PC_DIFF
        top_li = b_top if len(bars) == 2 else s_hi
        if common and k > 1:
            gx0, gy0, gx1, gy1 = gate_bar(p, xg, L, snap_up(max(top_li + LI_SP, W + pc_sp)))
            net = self.gates[0]
            g.pins[net] = g.bars[net] = g.heads[net] = p.rect("li1", gx0, gy0, gx1, gy1)
        else:
            gy0 = snap_up(max(top_li + LI_SP + (PAD_H - LIC) / 2, W + pc_sp))
            gy1 = snap(gy0 + LIC)
            lxs = []
            for x, net in zip(xg, self.gates):
                lx = snap(math.floor(round((x + L / 2 - LIC / 2) / GRID, 6)) * GRID)
                lxs.append(lx)
                hx0, hx1 = min(x, snap(lx - POLY_ENC)), max(x + L, snap(lx + LIC + POLY_ENC))
                p.rect("poly", x, -ENDCAP, x + L, gy0 - POLY_ENC_A)
                p.rect("poly", hx0, gy0 - POLY_ENC_A, hx1, gy1 + POLY_ENC_A)
                p.rect("licon1", lx, gy0, lx + LIC, gy1)
                py0 = snap(gy0 + LIC / 2 - PAD_H / 2)
                g.pins[net] = g.heads[net] = g.bars[net] = p.rect("li1", lx, py0, lx + LIC, py0 + PAD_H)
            p.rect("npc", lxs[0] - NPC_ENC, gy0 - NPC_ENC, lxs[-1] + LIC + NPC_ENC, gy1 + NPC_ENC)
        return g

    def _draw_grid(self, c: Cell, dx: float, dy: float) -> RowGeom:
        """On-grid drawing, in track coordinates around (dx, dy):

        * contact columns and gates centred on x tracks: column to gate centre
          ``e`` = the first track at licon/2 + licon.11 + L/2; gate to gate
          over an uncontacted node an even number of tracks (poly spacing, or
          the gate-head pitch for separate gates), so all gates - and all
          columns - share a parity and any bar's centre is on a track;
        * contact strips centred on y = 0, bars (if any) on the first track
          below / above at li spacing, gate pads (or the common-gate li bar)
          on the first track above the strips / bars at li spacing and at
          licon.14 (or the p-diff value) from the diffusion.
        """
        px, py = self.track
        p = Pen(c, dx, dy)
        W, L = self.w, self.l
        k = len(self.gates)
        cont = self.cont
        common = self.common_gate
        g = RowGeom()

        head_w = max(L, snap(LIC + 2 * POLY_ENC))
        e = _up(LIC / 2 + GATE_LIC + L / 2, px)
        d_u = L + POLY_SP if common else max(L + POLY_SP, snap_up(head_w + POLY_SP))
        d_u = _up(d_u, 2 * px)
        xc: dict[int, float] = {0: 0.0}
        gc: list[float] = []
        for i in range(k):
            gc.append(snap(xc[i] + e) if cont[i] else snap(gc[-1] + d_u))
            if cont[i + 1]:
                xc[i + 1] = snap(gc[-1] + e)
        xg = [snap(math.floor(round((x - L / 2) / GRID, 6)) * GRID) for x in gc]   # gate left edges
        g.gate_x = [snap(x + dx) for x in xg]

        # contacts: licons centred on y = 0
        n = max(1, math.floor((W - 2 * DIFF_ENC_A - LIC) / (LIC + LIC_SP) + 1e-9) + 1)
        span = n * LIC + (n - 1) * LIC_SP
        if span + 2 * DIFF_ENC_A > W + 1e-9:
            raise ValueError(f"w={W} too narrow for a contact")
        dy0 = -snap_up(W / 2)
        dy1 = snap(dy0 + W)
        if dy0 > -span / 2 - DIFF_ENC_A + 1e-9 or dy1 < span / 2 + DIFF_ENC_A - 1e-9:
            raise ValueError(f"w={W}: centred contacts do not fit on the {GRID} um grid")
        xd0 = min(snap(xc[0] - LIC / 2 - DIFF_ENC), snap(xg[0] - DIFF_EXT))
        xd1 = max(snap(xc[k] + LIC / 2 + DIFF_ENC), snap(xg[-1] + L + DIFF_EXT))
        g.diff = p.rect("diff", xd0, dy0, xd1, dy1)
        ys = [snap(-span / 2 + j * (LIC + LIC_SP)) for j in range(n)]
        for x in xc.values():
            for y in ys:
                p.rect("licon1", x - LIC / 2, y, x + LIC / 2, y + LIC)
        min_len = snap_up(LI_AREA / LI_W + GRID)
        hs = max(snap(span / 2 + LI_ENC), snap_up(min_len / 2))

        bars = self._bar_nets()
        cols = self._columns()
        yb = {"bot": -_up(hs + LI_SP + LI_W / 2, py), "top": _up(hs + LI_SP + LI_W / 2, py)}
        for net, idx in cols.items():
            lo, hi = -hs, hs
            where = None
            if net in bars:
                where = "bot" if bars.index(net) == 0 else "top"
                if where == "bot":
                    lo = snap(yb["bot"] - LI_W / 2)
                else:
                    hi = snap(yb["top"] + LI_W / 2)
            for i in idx:
                box = p.rect("li1", xc[i] - LIC / 2, lo, xc[i] + LIC / 2, hi)
            if where is None:
                g.pins[net] = box
            else:
                x0, x1 = xc[idx[0]] - LIC / 2, xc[idx[-1]] + LIC / 2
                if x1 - x0 < min_len:                # li.6, grown symmetrically
                    grow = snap_up((min_len - (x1 - x0)) / 2)
                    x0, x1 = x0 - grow, x1 + grow
                y = yb[where]
                g.pins[net] = g.bars[net] = p.rect("li1", x0, y - LI_W / 2, x1, y + LI_W / 2)

        # gates
        pc_sp = PC_PDIFF if self.kind == "p" else PC_DIFF
        top_li = snap(yb["top"] + LI_W / 2) if len(bars) == 2 else hs
        if common and k > 1:
            yh = _up(max(top_li + LI_SP, dy1 + pc_sp) + LIC / 2, py)
            gy0, gy1 = snap(yh - LIC / 2), snap(yh + LIC / 2)
            glic = [snap(x - LIC / 2) for x in gc]
            px0 = min(xg[0], snap(glic[0] - POLY_ENC))
            px1 = max(xg[-1] + L, snap(glic[-1] + LIC + POLY_ENC))
            pb0, pb1 = snap(gy0 - POLY_ENC_A), snap(gy1 + POLY_ENC_A)
            for x in xg:
                p.rect("poly", x, dy0 - ENDCAP, x + L, pb0)
            p.rect("poly", px0, pb0, px1, pb1)
            for x in glic:
                p.rect("licon1", x, gy0, x + LIC, gy1)
            p.rect("npc", glic[0] - NPC_ENC, gy0 - NPC_ENC, glic[-1] + LIC + NPC_ENC, gy1 + NPC_ENC)
            gx0, gx1 = snap(glic[0] - LI_ENC), snap(glic[-1] + LIC + LI_ENC)
            if (gx1 - gx0) * LIC < LI_AREA + 1e-9:
                grow = snap_up((LI_AREA / LIC - (gx1 - gx0)) / 2 + GRID)
                gx0, gx1 = gx0 - grow, gx1 + grow
            net = self.gates[0]
            g.pins[net] = g.bars[net] = g.heads[net] = p.rect("li1", gx0, gy0, gx1, gy1)
        else:
            pad_h = _up(PAD_H, 2 * GRID)
            yh = _up(max(top_li + LI_SP + pad_h / 2, dy1 + pc_sp + LIC / 2), py)
            gy0, gy1 = snap(yh - LIC / 2), snap(yh + LIC / 2)
            lxs = []
            for x, xcen, net in zip(xg, gc, self.gates):
                lx = snap(xcen - LIC / 2)
                lxs.append(lx)
                hx0, hx1 = min(x, snap(lx - POLY_ENC)), max(x + L, snap(lx + LIC + POLY_ENC))
                p.rect("poly", x, dy0 - ENDCAP, x + L, gy0 - POLY_ENC_A)
                p.rect("poly", hx0, gy0 - POLY_ENC_A, hx1, gy1 + POLY_ENC_A)
                p.rect("licon1", lx, gy0, lx + LIC, gy1)
                g.pins[net] = g.heads[net] = g.bars[net] = p.rect(
                    "li1", lx, yh - pad_h / 2, lx + LIC, yh + pad_h / 2)
            p.rect("npc", lxs[0] - NPC_ENC, gy0 - NPC_ENC, lxs[-1] + LIC + NPC_ENC, gy1 + NPC_ENC)
        return g

    def cell(self, lib: Library | None = None) -> Cell:
        """The row as a tile (see module doc)."""
        if lib is None:
            return self._tile(Cell(self.name))
        return lib.cached(self.name, self._tile)

    def _tile(self, c: Cell) -> Cell:
        geo = self.draw(c)
        m = {"diff": MARGIN_NWELL_ENC} if self.kind == "p" else {}
        bx = boundary_for(c, m)
        if self.track:          # origin on a track, width/height even track multiples
            px, py = self.track
            x0, y0 = _down(bx[0], px), _down(bx[1], py)
            bx = (x0, y0, snap(x0 + _up(bx[2] - x0, 2 * px)), snap(y0 + _up(bx[3] - y0, 2 * py)))
        shift(c, -bx[0], -bx[1])
        wt, ht = snap(bx[2] - bx[0]), snap(bx[3] - bx[1])
        dxy = lambda b: (snap(b[0] - bx[0]), snap(b[1] - bx[1]), snap(b[2] - bx[0]), snap(b[3] - bx[1]))
        pins = {n: dxy(b) for n, b in geo.pins.items()}
        for net in self.row_nets:                      # run to the left/right edges
            b = dxy(geo.bars[net])
            pins[net] = c.rect("li1", 0, b[1], wt, b[3])
        fill(c, wt, ht, implant="nsdm" if self.kind == "n" else "psdm", nwell=self.kind == "p")
        for n, b in pins.items():
            c.pin(n, "li1", b, draw=False)
        scopes = {n: ("row" if n in self.row_nets else "local") for n in self.ports}
        scopes["B"] = "global"
        c.params = {"kind": self.kind, "w": self.w, "l": self.l, "gates": self.gates,
                    "nodes": self.nodes,
                    "tile": TileInfo(wt, ht, scopes, self.spice(c.name), mirror_rows=True,
                                     extra={"diff": dxy(geo.diff), "gate_x": [snap(x - bx[0]) for x in geo.gate_x]})}
        return c


def _up(v: float, q: float) -> float:
    """Smallest multiple of ``q`` at or above ``v`` (on the manufacturing grid)."""
    return snap(math.ceil(round(v / q, 6)) * q)


def _down(v: float, q: float) -> float:
    """Largest multiple of ``q`` at or below ``v``."""
    return snap(math.floor(round(v / q, 6)) * q)
