"""Layouts of the hold-level loop: negative pump, oscillator, level detector,
and the three as one block with the pump's reservoir MIM over the oscillator.

Every layout is drawn from the block's own SPICE netlist text
(``pump.netlist()``, ``osc.netlist()``, ``level_detector.netlist()``): the
device lines are parsed (model, nets, w, l, m) and each becomes one
``umtile.prim.nmos.Mos`` of m fingers (lvt models get lvtn), each MIM line
one cap_mim_m3_1 of its w x l.  A change of a sizing constant in those
modules therefore flows into the layout, and the LVS reference is that same
netlist text.

Drawing (``block``), one flat cell per block, x to the right, y up::

    logic rows   (slot rows of umtile.periph.row_decoder.SlotRow, stacked with
                  a 1.4 um gap: nfets (substrate) then pfets in one nwell per
                  row, the row's pfets share one body net; the oscillator's
                  rows keep netlist order, an nwell per run of pfets)
    ... 4.5 um (Magic nwell.7) ...
    isolated p-well rows in ONE deep n-well region (umtile.prim.dnw._enclose:
                  nwell/n-tap ring tied to VSS by an mcon on the VSS spine,
                  substrate tap VSS): nfets whose body is not VSS
    spines: met1 vertical lines on the left at x = 0.30 + 0.40 k, k from a
            shared list (SHARED) first, so the three blocks stacked in the
            loop block join by their spines; then one per other port (all
            rows) or net used in more than one row (only over its rows).

Small MIMs stand over their row's devices: the row is 0.6 um taller than its
tracks (a band with no met2 track); each of the MIM's two nets lands in the
band on a met1 stub -> via1 -> met2 pad -> via2 -> met3 pad at a free column
near its other pins: the bottom-plate net's pad left of the plate (its met3
joins the plate, which runs up to the band), the top-plate net's pad an
island 1.2 um (capm.2b_a) right of the plate, reached by met4 from the top
plate (via3 on the island).  A cap that finds no columns over devices moves
to another row; only if none has room is a row widened.

res_xhigh_po lines (the detector's divider strings) become
``umtile.prim.passives.ResXhigh`` serpentines of 0.35 um poly (an even
number of segments, each at most RES_SEG long) in a resistor bank above the
device rows (``_res_bank``): each bank row sits over a channel of met2
tracks, one per net; every head and substrate tap drops a met1 stub to its
net's track, and the track runs left to the net's spine.  A device of many
fingers is drawn as parallel parts of at most 2 LU_LEN of diffusion, a body
tap after each (Magic LU.2/LU.3).

The pump's reservoir C_res lands on the VNEG and VSS spines above the pump's
rows; its plate starts where the oscillator's devices start (``cres_x``), so
that in the loop block (``loop_block``: pump, oscillator, detector from the
bottom) it stands over the oscillator's rows.  The oscillator keeps its own
MIM out of that x range (``keepout``).

    python -m umtile.periph.hold_layout [--out DIR] [--block pump|osc|det|loop|all]
    python -m umtile.periph.hold_layout --extracted [--only]   # loop bench on the extracted blocks
    python -m umtile.periph.hold_layout --osc-period           # oscillator period, schematic and extracted
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from umtile.layout.gds import Cell, Library, copy_shapes, snap, snap_up, to_dbu
from umtile.periph._net import MIM, RXH, subckt_header
from umtile.periph.row_decoder import CT, PITCH, STUB_END, STUB_W, TRK_W, VIA, SlotRow, tracks
from umtile.tech.layers import gds

# spine order shared by the three blocks (the loop block joins them by abutment of these)
SHARED = ("VNEG", "VSS", "VDD", "EN", "DEB", "SC", "CKB", "CKP", "CKPB", "VBP", "VBN")
ROW_GAP = 1.4            # between rows: nwell.2a (1.27) between the rows' nwells
DNW_NW = 4.5             # Magic nwell.7: nwell (not over DNW) to DNW
BAND = 0.6               # landing band above a cap row's tracks
V2 = 0.20                # via2 (exact)
PAD = 0.37               # met2 pad around via1 + via2 (via2.4 0.04, 0.085 directional)
ISL = 0.50               # met3 island (m3.6 area 0.24)
V3 = 0.20
M3_ENC = 0.14            # capm.3
BOT_SP = 1.20            # capm.2b_a: bottom plate to other met3
CAPM_VIA2 = 0.17         # via2 edge to capm: Magic capm.8 0.1, plus the via2 half-width
LVT_PAD = 0.4            # around an lvt device: Magic lvtn.3a (FET to lvtn 0.36)
LU_LEN = 10.0            # a device longer than this gets a second body tap on its right
# the oscillator's starved stages switch a few fF with a few nA: tracks on
# every other track (0.8 um pitch), rows in netlist order (a gate's nfets and
# pfets side by side) keep its ring nodes short and apart (hand_analysis.md
# section 15: they still carry 19-42 fF each)
OSC_WIRING = {"track_stride": 2, "spine_gap": 1, "mixed": True}
ROW_W = 44.0             # target width of a device row (um), spines excluded


# ---------------------------------------------------------------- netlist

@dataclass
class Dev:
    name: str
    kind: str            # 'n' / 'p'
    lvt: bool
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    m: int = 1


@dataclass
class Cap:
    name: str
    top: str             # c0: capm / met4
    bot: str             # c1: met3
    w: float
    l: float


@dataclass
class Res:
    name: str
    a: str               # r0
    b: str               # r1
    sub: str
    l: float             # total poly_rs length (um), res_xhigh_po 0.35


@dataclass
class Netlist:
    name: str
    ports: list
    devs: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    res: list = field(default_factory=list)


def parse(text: str) -> Netlist:
    """The first .subckt of ``text``: its MOS and MIM lines (x-instances)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    nl = None
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            if nl is None:
                nl = Netlist(t[1], t[2:])
            continue
        if t[0].lower().startswith(".ends"):
            if nl is not None:
                break
            continue
        if nl is None or t[0][0] not in "xX":
            continue
        kv = dict(p.split("=", 1) for p in t if "=" in p)
        pos = [p for p in t[1:] if "=" not in p]
        model = pos[-1]
        if model == MIM:
            nl.caps.append(Cap(t[0][1:], pos[0], pos[1], float(kv["w"]), float(kv["l"])))
        elif model == RXH:
            nl.res.append(Res(t[0][1:], pos[0], pos[1], pos[2], float(kv["l"])))
        elif "fet" in model:
            d, g, s, b = pos[:4]
            nl.devs.append(Dev(t[0][1:], "n" if "nfet" in model else "p", model.endswith("_lvt"),
                               d, g, s, b, float(kv["w"]), float(kv["l"]), int(kv.get("m", 1))))
        else:
            raise ValueError(f"{nl.name}: no layout for {ln}")
    if nl is None:
        raise ValueError("no .subckt")
    return nl


# ---------------------------------------------------------------- rows

def _advance(d: Dev) -> float:
    """x a device takes in a slot row."""
    s = SlotRow("_m", 6.0, [])
    x0 = s.x
    s.device(d.kind, d.w, d.l, {"D": d.d, "G": d.g, "S": d.s, "B": d.b}, nf=d.m, strap=d.b == d.s)
    return s.x - x0


def _rows(devs: list, width: float) -> list[list]:
    """Chunks of devices (netlist order) whose n-then-p slot row fits ``width``;
    pfets of different bodies never share a row."""
    rows, cur, wcur, body = [], [], 0.0, None
    for d in devs:
        a = _advance(d)
        pb = d.b if d.kind == "p" else None
        clash = pb is not None and body is not None and pb != body
        if cur and (wcur + a + 0.6 > width or clash):
            rows.append(cur)
            cur, wcur, body = [], 0.0, None
        cur.append(d)
        wcur += a
        if pb is not None:
            body = pb
    if cur:
        rows.append(cur)
    return rows


def _met1_boxes(c: Cell) -> list:
    m1 = gds("met1")
    out = []
    for s in c.shapes:
        if s.ld == m1 and len(s.pts) == 2:
            (a, b), (cc, d) = s.pts
            out.append((a * 1e-3, b * 1e-3, cc * 1e-3, d * 1e-3))
    return out


class _Row:
    """One slot row (tile frame) with its caps."""

    def __init__(self, name, devs, spines, caps, keepout, keep_spines, pad_ok=True, stride=1, mixed=False):
        self.devs, self.caps, self.stride, self.mixed = devs, caps, stride, mixed
        self.pad_ok = pad_ok
        feed = tuple(dict.fromkeys(n for c in caps for n in (c.top, c.bot)))
        err = None
        for k in range(40):
            H_tr = snap(3.2 + 0.4 * k)
            try:
                s = self._build(name, H_tr, spines, feed, keep_spines)
            except ValueError as e:
                err = e
                continue
            if caps:
                try:
                    self._caps(s, H_tr, keepout)
                except _NoRoom:
                    if not pad_ok:
                        raise
                    # widen: rebuild with padding until the caps fit (max a few tries)
                    ok = False
                    for pad in (4.0, 8.0, 12.0, 16.0, 24.0, 32.0):
                        s = self._build(name, H_tr, spines, feed, keep_spines, pad=pad)
                        try:
                            self._caps(s, H_tr, keepout)
                            ok = True
                            break
                        except _NoRoom:
                            continue
                    if not ok:
                        raise ValueError(f"{name}: no room for caps {[c.name for c in caps]}")
            self.s, self.H_tr = s, H_tr
            self.H = s.H
            self.W = s.W
            return
        raise ValueError(f"{name}: {err}")

    def _build(self, name, H_tr, spines, feed, keep_spines, pad=0.0) -> SlotRow:
        H = snap(H_tr + BAND) if self.caps else H_tr
        s = (_MixedRow if self.mixed else SlotRow)(name, H, list(spines), track_ys=tracks(H_tr)[::self.stride])
        order = list(self.devs) if self.mixed else (
            [d for d in self.devs if d.kind == "n"] + [d for d in self.devs if d.kind == "p"])
        for d in order:
            if d.lvt:
                s.x = snap(s.x + LVT_PAD)
            for part in _chunks(d):
                x0 = snap(s.x + 0.6) if (s.kind_prev == "n" and part.kind == "p") else s.x
                s.device(part.kind, part.w, part.l, {"D": part.d, "G": part.g, "S": part.s, "B": part.b},
                         nf=part.m, strap=part.b == part.s)
                if part.lvt:
                    _lvtn(s.c, x0, s.dev_y, part)
                    s.x = snap(s.x + LVT_PAD)
                if _diff_len(part) > LU_LEN or part is not d:
                    _end_tap(s, part)
        s.dev_end = s.x
        s.x = snap(s.x + pad)
        s.spines = {n: x for n, x in s.spines.items() if n in keep_spines}
        s.finish(feed=feed)
        return s

    def _caps(self, s: SlotRow, H_tr: float, keepout: float):
        """Caps from the right end leftwards, landings in the band."""
        H = s.H
        yl = snap(H_tr + 0.25)
        obst = _met1_boxes(s.c)
        # landings may use the free slots between the block's own spines, not the
        # shared ones (the loop block runs those over every block)
        x_lo = snap(0.30 + PITCH * len(SHARED) + 0.05)
        if keepout:                  # an x range kept clear (the reservoir's plate above)
            taken_init = [keepout]
        else:
            taken_init = []

        def free(px, ytr):
            y0, y1 = ytr - STUB_END, yl + STUB_END
            for b in obst:
                if b[0] < px + STUB_W / 2 + 0.14 and b[2] > px - STUB_W / 2 - 0.14 \
                        and b[1] < y1 + 0.14 and b[3] > y0 - 0.14:
                    return False
            return True

        def col(lo, hi, net):
            x = snap_up(hi) if False else snap(hi)
            while x >= lo - 1e-9:
                if free(x, s.track_of[net]):
                    return x
                x = snap(x - 0.05)
            return None

        # x extents of the row's devices (diffusion, poly, tap): a cap's capm should stand over them
        devl = {gds(n) for n in ("diff", "poly", "tap")}
        devx = sorted((sh.pts[0][0] * 1e-3, sh.pts[1][0] * 1e-3) for sh in s.c.shapes
                      if sh.ld in devl and len(sh.pts) == 2)
        placed = []
        taken: list = list(taken_init)   # x extents of the caps placed (plate, pads), BOT_SP kept between
        for cap in self.caps:
            pw, ph = snap(cap.w + 2 * M3_ENC), snap(cap.l + 2 * M3_ENC)
            if ph + 0.1 > H:
                raise ValueError(f"cap {cap.name} taller than its row")
            near_a = [p[0] for p in s.stubs.get(cap.top, [])] + ([s.spines[cap.top]] if cap.top in s.spines else [])
            near_b = [p[0] for p in s.stubs.get(cap.bot, [])] + ([s.spines[cap.bot]] if cap.bot in s.spines else [])
            best = None
            xa = snap(s.W - ISL / 2 - 0.1)
            lo_a = x_lo + 0.6 + pw + BOT_SP + ISL / 2
            while xa >= lo_a - 1e-9:
                if free(xa, s.track_of[cap.top]):
                    px1 = snap(xa - ISL / 2 - BOT_SP)
                    px0 = snap(px1 - pw)
                    # bottom-plate pad left of the plate, via2 >= 0.1 from capm (Magic capm.8)
                    xb = col(px0 - 0.6, snap(px0 - CAPM_VIA2), cap.bot)
                    if xb is not None and xb - PAD / 2 >= x_lo - 1e-9:
                        e0, e1 = xb - PAD / 2, xa + ISL / 2
                        if all(e1 + BOT_SP <= t0 or e0 >= t1 + BOT_SP for t0, t1 in taken):
                            cost = (min((abs(xa - v) for v in near_a), default=0.0)
                                    + min((abs(xb - v) for v in near_b), default=0.0)
                                    + 40.0 * (1.0 - _covered(devx, px0 + M3_ENC, px1 - M3_ENC)))
                            if best is None or cost < best[0]:
                                best = (cost, xa, xb, px0, px1)
                xa = snap(xa - 0.2)
            if best is None:
                raise _NoRoom(cap.name)
            _c, xa, xb, px0, px1 = best
            if not self.pad_ok and _covered(devx, px0 + M3_ENC, px1 - M3_ENC) < 0.5:
                raise _NoRoom(cap.name)      # first passes: only over devices (else try another row)
            placed.append((cap, xa, xb, px0, px1, pw, ph))
            taken.append((xb - PAD / 2, xa + ISL / 2))
            for px in (xa, xb):
                obst.append((px - STUB_W / 2, s.track_of[cap.top if px == xa else cap.bot] - STUB_END,
                             px + STUB_W / 2, yl + STUB_END))
        c = s.c
        for cap, xa, xb, px0, px1, pw, ph in placed:
            # the cap sits over the row's devices; its bottom plate runs up to
            # the row's top (the landing pad joins its side in the band)
            py0 = snap(s.dev_y - M3_ENC)        # capm from the diffusion's bottom up
            py1 = snap(py0 + ph)
            if py1 > H_tr - 0.3:
                py1 = snap(H_tr - 0.3)
                py0 = snap(py1 - ph)
            _landing(c, xa, s.track_of[cap.top], yl, island=True)
            _landing(c, xb, s.track_of[cap.bot], yl, island=False)
            _mim(c, px0, py0, cap.w, cap.l)
            c.rect("met3", px0, py0, px1, H)
            c.rect("met3", snap(xb - PAD / 2), snap(yl - PAD / 2), px0, snap(yl + PAD / 2))
            # met4 from the top plate's upper right corner to the island (via3 on it)
            cx1, cy1 = snap(px0 + M3_ENC + cap.w), snap(py1 - M3_ENC)
            c.rect("met4", snap(cx1 - 0.3), snap(cy1 - 0.3), cx1, snap(yl + ISL / 2))
            c.rect("met4", snap(cx1 - 0.3), snap(yl - ISL / 2), snap(xa + ISL / 2), snap(yl + ISL / 2))
            c.rect("via3", snap(xa - V3 / 2), snap(yl - V3 / 2), snap(xa + V3 / 2), snap(yl + V3 / 2))
        self.placed = placed
        # the cap nets' tracks were drawn over the full row (feed): cut each
        # back to what it joins (its stubs, its spine, its landings)
        land = {}
        for cap, xa, xb, *_ in placed:
            land.setdefault(cap.top, []).append(xa)
            land.setdefault(cap.bot, []).append(xb)
        m2 = gds("met2")
        for n, xs_l in land.items():
            xs = xs_l + [p[0] for p in s.stubs.get(n, [])]
            if n in s.spines:
                xs.append(s.spines[n])
            a, b = to_dbu(snap(min(xs) - STUB_END)), to_dbu(snap(max(xs) + STUB_END))
            ty = s.track_of[n]
            y0 = to_dbu(snap(ty - TRK_W / 2))
            for sh in s.c.shapes:
                if sh.ld == m2 and len(sh.pts) == 2 and sh.pts[0][1] == y0 and sh.pts[0][0] == 0:
                    sh.pts = [(a, sh.pts[0][1]), (b, sh.pts[1][1])]
                    break
            else:
                raise ValueError(f"track of {n} not found")
            s.span[n] = (a * 1e-3, b * 1e-3)


class _MixedRow(SlotRow):
    """A slot row whose devices keep their netlist order (n and p mixed: a
    gate's nfets and pfets side by side, so its nets stay short); every run
    of pfets gets its own nwell (all of one body net), 0.6 um of n-side
    spacing at each change (as SlotRow between its nfets and pfets)."""

    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.nw_done: list = []

    def device(self, kind, w, l, pins, nf=1, on_spine=(), strap=False):
        if self.kind_prev == "p" and kind == "n":
            self.nw_done.append(self.nw)
            self.nw = None
            self.x = snap(self.x + 0.6)
            self.kind_prev = None
        super().device(kind, w, l, pins, nf=nf, on_spine=on_spine, strap=strap)

    def finish(self, *a, **k):
        c = super().finish(*a, **k)
        for x0, x1 in self.nw_done:
            c.rect("nwell", x0, 0, x1, self.H)
        return c


def _covered(iv: list, a: float, b: float) -> float:
    """Fraction of [a, b] covered by the union of the x intervals ``iv`` (sorted)."""
    cov, cur = 0.0, a
    for x0, x1 in iv:
        if x1 <= cur or x0 >= b:
            continue
        lo = max(x0, cur)
        hi = min(x1, b)
        if hi > lo:
            cov += hi - lo
            cur = hi
    return cov / (b - a) if b > a else 0.0


class _NoRoom(Exception):
    pass


def _diff_len(d: Dev) -> float:
    from umtile.prim.nmos import Mos
    t = Mos(d.kind, d.w, d.l, d.m).draw(Cell("_l"))
    return t.bbox()[2]


def _chunks(d: Dev) -> list:
    """A device of many fingers as parallel parts of at most 2 LU_LEN of
    diffusion each (each part gets its own tap on the left and one after it:
    Magic LU.2/LU.3); a short device is itself."""
    if d.m == 1 or _diff_len(d) <= 2 * LU_LEN:
        return [d]
    per = max(1, int(d.m * 2 * LU_LEN / _diff_len(d)))
    out, left = [], d.m
    while left > 0:
        k = min(per, left)
        out.append(Dev(d.name, d.kind, d.lvt, d.d, d.g, d.s, d.b, d.w, d.l, k))
        left -= k
    return out


def _end_tap(s: SlotRow, d: Dev):
    """A body tap right after a long device (latch-up: Magic LU.2/LU.3 want
    every diffusion within 15 um of a tap; the device's own tap is on its
    left): the tap part of a one-finger Mos (shapes left of its diffusion),
    with a stub to the body net's track."""
    from umtile.prim.nmos import Mos
    t = Mos(d.kind, d.w, 0.15, 1).draw(Cell("_t"))
    x, y = s.x, s.dev_y
    keep = [sh for sh in t.shapes if max(p[0] for p in sh.pts) <= 0]
    for sh in keep:
        pts = [(px + to_dbu(x), py + to_dbu(y)) for px, py in sh.pts]
        from umtile.layout.gds import _Shape
        s.c.shapes.append(_Shape(sh.ld, pts))
    b = t.pins["B"].box
    bx, by = snap(x + (b[0] + b[2]) / 2), snap(y + (b[1] + b[3]) / 2)
    s.stubs.setdefault(d.b, []).append((bx, by))
    if d.kind == "p" and s.nw is not None:
        s.nw[1] = max(s.nw[1], snap(x - 0.27 + 0.2))
    s.x = snap(x + 1.1)          # the next device's tap keeps difftap.3 from this one


def _lvtn(c: Cell, x: float, y: float, d: Dev):
    """lvtn over an lvt device's diffusion and gates (0.18 around)."""
    from umtile.prim.nmos import Mos
    t = Mos(d.kind, d.w, d.l, d.m).draw(Cell("_l"))
    dg = gds("diff")
    xs = [p[0] * 1e-3 for s_ in t.shapes if s_.ld == dg for p in s_.pts]
    c.rect("lvtn", snap(x + min(xs) - 0.2), snap(y - 0.25), snap(x + max(xs) + 0.2), snap(y + d.w + 0.25))


def _landing(c: Cell, px: float, ytr: float, yl: float, island: bool):
    """met1 stub from a net's met2 track (via1) up to yl, via1 + met2 pad +
    via2 + met3 pad there (an island of min area when ``island``)."""
    c.rect("met1", snap(px - STUB_W / 2), snap(ytr - STUB_END), snap(px + STUB_W / 2), snap(yl + STUB_END))
    c.rect("via", snap(px - VIA / 2), snap(ytr - VIA / 2), snap(px + VIA / 2), snap(ytr + VIA / 2))
    _stack(c, px, yl, island)


def _stack(c: Cell, px: float, y: float, island: bool):
    c.rect("via", snap(px - VIA / 2), snap(y - VIA / 2), snap(px + VIA / 2), snap(y + VIA / 2))
    c.rect("met2", snap(px - PAD / 2), snap(y - PAD / 2), snap(px + PAD / 2), snap(y + PAD / 2))
    c.rect("via2", snap(px - V2 / 2), snap(y - V2 / 2), snap(px + V2 / 2), snap(y + V2 / 2))
    h = ISL / 2 if island else PAD / 2
    c.rect("met3", snap(px - h), snap(y - h), snap(px + h), snap(y + h))


def _mim(c: Cell, x0: float, y0: float, w: float, l: float):
    """cap_mim_m3_1 with its bottom plate's lower-left at (x0, y0): met3 plate
    (capm.3 around capm), capm = met4 top plate with a via3 array
    (umtile.prim.passives' drawing without its met3 tab)."""
    from umtile.prim.passives import _v3_axis
    cx, cy = snap(x0 + M3_ENC), snap(y0 + M3_ENC)
    c.rect("met3", x0, y0, snap(cx + w + M3_ENC), snap(cy + l + M3_ENC))
    c.rect("capm", cx, cy, snap(cx + w), snap(cy + l))
    c.rect("met4", cx, cy, snap(cx + w), snap(cy + l))
    for vx in _v3_axis(w):
        for vy in _v3_axis(l):
            c.rect("via3", snap(cx + vx), snap(cy + vy), snap(cx + vx + V3), snap(cy + vy + V3))


# ---------------------------------------------------------------- block

def block(lib: Library, text: str, name: str | None = None, dnw: bool = True,
          keepout: tuple | None = None, row_w: float = ROW_W, skip_caps: tuple = (),
          track_stride: int = 1, spine_gap: int = 1, mixed: bool = False,
          labels: bool = True) -> Cell:
    """One flat cell from a netlist (see module doc).  ``skip_caps``: caps
    drawn by the caller (the pump's reservoir).  Returns the cell with
    ``params`` rows, spines, dnw boxes, heights."""
    from umtile.prim.dnw import _enclose
    nl = parse(text)
    name = name or nl.name
    caps = [c for c in nl.caps if c.name not in skip_caps]
    logic = [d for d in nl.devs if not (d.kind == "n" and d.b != "VSS")]
    iso = [d for d in nl.devs if d.kind == "n" and d.b != "VSS"]
    if len({d.b for d in iso}) > 1:
        raise ValueError(f"{name}: one isolated p-well net per block ({ {d.b for d in iso} })")
    lrows = _rows(logic, row_w)
    irows = _rows(iso, row_w) if iso else []
    # spines: ports, nets in more than one row, cap nets
    seen = {}
    for i, r in enumerate(irows + lrows):
        for d in r:
            for n in (d.d, d.g, d.s, d.b):
                seen.setdefault(n, set()).add(i)
    multi = {n for n, rs in seen.items() if len(rs) > 1}
    capn = {n for c in nl.caps for n in (c.top, c.bot)}
    resn = {n for r in nl.res for n in (r.a, r.b, r.sub)}
    want = set(nl.ports) | multi | capn | resn
    if mixed:
        # gates using the most block-internal multi-row nets first: their
        # tracks to the spines on the left stay short
        def gate(d):
            return d.name.split("_", 1)[1] if "_" in d.name else d.name

        def rank(r):
            g = {}
            for d in r:
                g.setdefault(gate(d), []).append(d)
            score = lambda ds: -len({n for d in ds for n in (d.d, d.g, d.s) if n in multi and n not in SHARED})
            return [d for k in sorted(g, key=lambda k: score(g[k])) for d in g[k]]
        lrows = [rank(r) for r in lrows]
    extra = sorted(n for n in want if n not in SHARED)
    spines = list(SHARED)
    for k, n in enumerate(extra):          # an empty slot between two extra spines
        spines += [n] + [f"_gap{k}_{j}" for j in range(spine_gap)]
    top = lib.new_cell(name)
    full = set(nl.ports) | resn           # spines over every row (resistor nets reach the bank on top)
    built, rng = _build_rows(name, irows, lrows, caps, spines, want, full, keepout, track_stride, mixed)
    rows = []
    y = 0.0
    # isolated rows first (bottom), inside the DNW ring
    for k in range(len(irows)):
        R = built[k]
        rows.append((R, y))
        y = snap(y + R.H + ROW_GAP)
    boxes = None
    if irows:
        for R, y0 in rows:
            copy_shapes(top, R.s.c, lambda px, py, oy=to_dbu(y0): (px, py + oy))
        boxes = _enclose(top, _core(top), dnw, "VSS", "VSS")   # ring tied to VSS (below)
        y = snap(boxes["dnw"][3] + DNW_NW)
    first_logic = len(rows)
    for k in range(len(lrows)):
        R = built[len(irows) + k]
        rows.append((R, y))
        copy_shapes(top, R.s.c, lambda px, py, oy=to_dbu(y): (px, py + oy))
        y = snap(y + R.H + ROW_GAP)
    y_end = snap(y - ROW_GAP)
    # spines across the gaps (and the ring) over each net's row range, one pin per port
    sx = {n: x for n, x in SlotRow("_s", 1.0, list(spines)).spines.items() if n in rng}
    for n, x in sx.items():
        lo, hi = rng[n]
        y0 = 0.0 if n in full else rows[lo][1]
        y1 = y_end if n in full else snap(rows[hi][1] + rows[hi][0].H)
        top.rect("met1", snap(x - STUB_W / 2), y0, snap(x + STUB_W / 2), y1)
    if nl.res:
        y_end = _res_bank(top, nl.res, sx, y_end, row_w, full)
    if boxes is not None:
        _tie_ring(top, boxes, sx["VSS"])
    for n in nl.ports:
        x = sx[n]
        top.pin(n, "met1", (snap(x - STUB_W / 2), snap(y_end - 0.6), snap(x + STUB_W / 2), y_end), draw=False)
    if labels:
        done = set(nl.ports)
        for R, y0 in rows:
            for n, ty in R.s.track_of.items():
                if n in done:
                    continue
                done.add(n)
                a, b = R.s.span[n]
                top.label(n, "met2", snap((a + b) / 2), snap(y0 + ty))
    x0, y0, x1, y1 = top.bbox()
    top.params = {"netlist": nl, "rows": rows, "spines": sx, "dnw": boxes, "y_end": y_end,
                  "first_logic": first_logic, "spine_list": spines}
    return top


RES_SEG = 25.0           # um: longest serpentine segment of a drawn resistor
RES_GAP = 2.5            # um between two resistors' poly (urpm.2, poly.9 to the next one's tap)
RES_CH = 1.0             # um from the rows (or the bank below) to a channel's first track


def _res_segs(l: float) -> int:
    """Even segment count (both ends at the bottom) with a segment on the
    0.005 um grid and no longer than RES_SEG."""
    from umtile.prim.passives import _ongrid
    n = 2
    while n < 400:
        if l / n <= RES_SEG + 1e-9 and _ongrid(round(l / n, 6)):
            return n
        n += 2
    raise ValueError(f"resistor l={l}: no even segment count on grid")


def _res_bank(top: Cell, res: list, sx: dict, y_end: float, row_w: float, full: set) -> float:
    """The block's res_xhigh_po resistors (``umtile.prim.passives.ResXhigh``,
    0.35 um, an even number of segments so both heads are at the bottom) in
    rows above the device rows, each row over a channel of met2 tracks, one
    per net of its resistors; each head (and the substrate tap) drops a met1
    stub to its net's track, each track runs left to its net's met1 spine
    (via1).  The spines of ``full`` nets are extended to the new top.
    Returns the new top y."""
    from umtile.prim.passives import HEAD, ResXhigh
    x_lo = snap(max(sx.values()) + 2.0)
    cells = []
    for r in res:
        n = _res_segs(r.l)
        c = ResXhigh(0.35, r.l, n).draw(Cell(f"_r_{r.name}"))
        cells.append((r, c))
    # pack into rows no wider than row_w (at least one resistor per row)
    rows, cur, w = [], [], 0.0
    for r, c in cells:
        b = c.bbox()
        cw = b[2] - b[0] + RES_GAP
        if cur and w + cw > max(row_w, 30.0):
            rows.append(cur)
            cur, w = [], 0.0
        cur.append((r, c))
        w += cw
    if cur:
        rows.append(cur)
    y = y_end
    for row in rows:
        nets = sorted({n for r, _c in row for n in (r.a, r.b, r.sub)})
        ty = {n: snap(y + RES_CH + PITCH * k) for k, n in enumerate(nets)}
        y_top_tr = max(ty.values())
        x = x_lo
        xs_of = {n: [] for n in nets}
        y_row_top = y
        for r, c in row:
            b = c.bbox()
            ox = snap(x - b[0])                       # the tap's left edge at x
            oy = snap(y_top_tr + TRK_W / 2 + 1.0 - b[1])
            top.paste(c, ox, oy, rename={k: None for k in c.pins})
            for pin, net in (("r0", r.a), ("r1", r.b), ("sub", r.sub)):
                p = c.pins[pin].box
                px = snap(ox + (p[0] + p[2]) / 2)
                py = snap(oy + (p[1] + p[3]) / 2) if pin == "sub" else snap(oy + p[1] + 0.3)
                top.rect("mcon", snap(px - CT / 2), snap(py - CT / 2), snap(px + CT / 2), snap(py + CT / 2))
                top.rect("met1", snap(px - STUB_W / 2), snap(ty[net] - STUB_END),
                         snap(px + STUB_W / 2), snap(py + STUB_END))
                top.rect("via", snap(px - VIA / 2), snap(ty[net] - VIA / 2), snap(px + VIA / 2),
                         snap(ty[net] + VIA / 2))
                xs_of[net].append(px)
            x = snap(ox + b[2] + RES_GAP)
            y_row_top = max(y_row_top, snap(oy + b[3]))
        for n in nets:
            xs = sx[n]
            top.rect("met2", snap(xs - STUB_END), snap(ty[n] - TRK_W / 2),
                     snap(max(xs_of[n]) + STUB_END), snap(ty[n] + TRK_W / 2))
            top.rect("via", snap(xs - VIA / 2), snap(ty[n] - VIA / 2), snap(xs + VIA / 2), snap(ty[n] + VIA / 2))
        y = y_row_top
    y_new = snap(y + 0.5)
    for n in full:
        x = sx[n]
        top.rect("met1", snap(x - STUB_W / 2), snap(y_end - 0.01), snap(x + STUB_W / 2), y_new)
    return y_new


def _build_rows(name, irows, lrows, caps, spines, want, full, keepout, stride=1, mixed=False) -> tuple[list, dict]:
    """The rows (isolated first) and each spine net's row range.

    Small caps go to a row that already holds one of their nets (the one with
    the fewest caps), else round robin; a cap that finds no free landing
    columns in its row moves to the row holding the fewest caps; rows are
    widened only when that fails.  A spine runs only over the rows from the
    first to the last one using its net (devices or caps), except the nets in
    ``full`` (ports), which run over all rows."""
    allr = [(f"{name}_i{k}", r) for k, r in enumerate(irows)] + [(f"{name}_r{k}", r) for k, r in enumerate(lrows)]
    n = len(allr)
    dev_rows: dict = {}
    for i, (_nm, r) in enumerate(allr):
        for d in r:
            for net in (d.d, d.g, d.s, d.b):
                dev_rows.setdefault(net, set()).add(i)
    assign = {i: [] for i in range(n)}
    order = list(range(len(irows), n)) + list(range(len(irows)))   # logic rows first
    for k, cap in enumerate(sorted(caps, key=lambda c: -c.w * c.l)):
        near = [i for i in order if i in dev_rows.get(cap.top, ()) or i in dev_rows.get(cap.bot, ())]
        assign[min(near, key=lambda i: len(assign[i])) if near else order[k % n]].append(cap)

    def ranges():
        """Row range of every net that needs a spine (ports: all rows)."""
        rs = {}
        for net in want:
            if net in full:
                rs[net] = (0, n - 1)
                continue
            idx = set(dev_rows.get(net, ()))
            idx |= {i for i in range(n) for c in assign[i] if net in (c.top, c.bot)}
            if len(idx) > 1:
                rs[net] = (min(idx), max(idx))
        return rs

    def keep_of(i, rs):
        return frozenset(net for net, (lo, hi) in rs.items() if lo <= i <= hi)

    built: dict = {}
    tried = set()
    for _attempt in range(4 * n + 4 * len(caps)):
        rs = ranges()
        for i in list(built):
            if built[i][1] != keep_of(i, rs):
                built.pop(i)
        fail = None
        for i in range(n):
            if i in built:
                continue
            kp = keep_of(i, rs)
            try:
                built[i] = (_Row(allr[i][0], allr[i][1], spines, assign[i], keepout, kp, pad_ok=False, stride=stride, mixed=mixed), kp)
            except _NoRoom as e:
                fail = (i, e.args[0])
                break
        if fail is None:
            return [built[i][0] for i in range(n)], rs
        i, cname = fail
        cap = next(c for c in assign[i] if c.name == cname)
        cands = [j for j in range(n) if j != i and (cname, j) not in tried]
        if not cands:
            break
        j = min(cands, key=lambda j: (len(assign[j]), abs(j - i)))
        tried.add((cname, j))
        assign[i].remove(cap)
        assign[j].append(cap)
        built.pop(i, None)
        built.pop(j, None)
    rs = ranges()
    out = []
    for i in range(n):
        kp = keep_of(i, rs)
        if i in built and built[i][1] == kp:
            out.append(built[i][0])
        else:
            out.append(_Row(allr[i][0], allr[i][1], spines, assign[i], keepout, kp, pad_ok=True, stride=stride, mixed=mixed))
    return out, rs


def _core(c: Cell):
    """Bounding box of everything drawn so far (the isolated rows)."""
    return c.bbox()


def _tie_ring(top: Cell, boxes: dict, x_vss: float):
    """mcon from the VSS spine to the ring's top li (the DNW region's n-well at VSS)."""
    from umtile.prim.dnw import RING_W, TAP_W, LIC
    ox0, oy0, ox1, oy1 = boxes["outer"]
    m = snap((RING_W - TAP_W) / 2)
    ty1 = oy1 - m
    lt = snap(ty1 - TAP_W / 2 - LIC / 2)
    top.rect("mcon", snap(x_vss - CT / 2), lt, snap(x_vss + CT / 2), snap(lt + CT))


# ---------------------------------------------------------------- the three blocks

def cres_x() -> float:
    """x of the reservoir's plate: where the oscillator's devices begin (right
    of its spines), so that the plate stands over the oscillator's rows."""
    from umtile.periph import osc
    c = osc_cell(Library("_x"))
    return snap(SlotRow("_x", 1.0, list(c.params["spine_list"])).x - 1.0)


def pump_cell(lib: Library, dnw: bool = True, name: str = "hold_pump", text: str | None = None,
              x_res: float | None = None) -> Cell:
    """The pump: transfer and well nfets in the DNW p-well PW, clamps in an
    nwell at VSS, the flying caps over its rows, C_res landing on the VNEG and
    VSS spines above the rows and rising over what sits above them (its plate
    from ``x_res``, default ``cres_x()``: over the oscillator in the loop block)."""
    from umtile.periph import pump
    text = text or pump.netlist()
    nl = parse(text)
    res = [c for c in nl.caps if c.top == "VNEG" and c.bot == "VSS"]
    if len(res) != 1:
        raise ValueError("pump: one reservoir cap VNEG/VSS expected")
    cres = res[0]
    top = block(lib, text, name, dnw=dnw, skip_caps=(cres.name,))
    sx = top.params["spines"]
    ye = top.params["y_end"]
    xn, xs = sx["VNEG"], sx["VSS"]
    yn = snap(ye + 0.8)                     # VNEG island
    ys = snap(yn + ISL / 2 + BOT_SP + PAD / 2 + 0.05)    # VSS pad: bottom plate's corner
    for x, yy in ((xn, yn), (xs, ys)):
        top.rect("met1", snap(x - STUB_W / 2), ye, snap(x + STUB_W / 2), snap(yy + STUB_END))
    _stack(top, xn, yn, island=True)
    _stack(top, xs, ys, island=False)
    px0, py0 = snap(xs + CAPM_VIA2 + V2 / 2 - M3_ENC), snap(ys - PAD / 2)
    x_res = cres_x() if x_res is None else x_res
    if x_res > px0:                          # the VSS pad's met3 runs right to the plate
        top.rect("met3", snap(xs - PAD / 2), py0, x_res, snap(ys + PAD / 2))
        px0 = snap(x_res)
    _mim(top, px0, py0, cres.w, cres.l)
    # VNEG: via3 on the island, met4 up and into the top plate
    cx0, cy0 = snap(px0 + M3_ENC), snap(py0 + M3_ENC)
    top.rect("via3", snap(xn - V3 / 2), snap(yn - V3 / 2), snap(xn + V3 / 2), snap(yn + V3 / 2))
    top.rect("met4", snap(xn - ISL / 2), snap(yn - ISL / 2), snap(xn + ISL / 2), snap(cy0 + 0.6))
    top.rect("met4", snap(xn - ISL / 2), cy0, snap(cx0 + 0.6), snap(cy0 + 0.6))
    top.params["y_stack"] = snap(ys + PAD / 2 + 0.2)     # the landing strip above the rows
    top.params["cres"] = (px0, py0, snap(px0 + cres.w + 2 * M3_ENC), snap(py0 + cres.l + 2 * M3_ENC))
    return top


def osc_cell(lib: Library, keepout: tuple | None = None, name: str = "hold_osc", text: str | None = None) -> Cell:
    from umtile.periph import osc
    return block(lib, text or osc.netlist(), name, keepout=keepout, **OSC_WIRING)


def det_cell(lib: Library, keepout: tuple | None = None, dnw: bool = True, name: str = "hold_det",
             text: str | None = None) -> Cell:
    from umtile.periph import level_detector
    return block(lib, text or level_detector.netlist(), name, dnw=dnw, keepout=keepout)


def finish_cell(c: Cell) -> Cell:
    c.rect("prBoundary", *c.bbox(), purpose="boundary")
    return c


def area(c: Cell) -> tuple[float, float, float]:
    x0, y0, x1, y1 = c.bbox()
    return round(x1 - x0, 3), round(y1 - y0, 3), round((x1 - x0) * (y1 - y0), 1)


# ---------------------------------------------------------------- writers

def osc_period(out: Path | None = None, corner: str = "tt", temp: float = 27.0,
               tstop: str | None = None) -> dict:
    """benches/osc/osc_start.sp (power-up start) on the schematic and on the
    Magic-extracted oscillator: {'schematic': measures, 'extracted': measures,
    'ring_fF': {node: total extracted cap}}; ``tstop``: the bench's TSTOP
    (default 300u; a fast ring fits its periods in less)."""
    from umtile import sim
    from umtile.periph import osc
    from umtile.signoff.pex import _cap_fF, pex
    out = Path(out or sim.BUILD / "periph" / "hold_osc_extracted")
    g, sp, cell = write_block("osc", out)
    r = pex(g, cell, out, sub_port=None)
    text = r.netlist.read_text()
    i, j, _ports = subckt_header(text, cell)
    lines = text.splitlines()
    lines[i:j] = [f".subckt {cell} {' '.join(parse(sp.read_text()).ports)}"]
    xf = out / "hold_osc_extracted.spice"
    xf.write_text("\n".join(lines) + "\n")
    sf = out / "hold_osc_schematic.spice"
    sf.write_text(osc.netlist())
    ring = {n: 0.0 for n in ("n0", "n1", "n2", "n3", "n4")}
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Cc" and len(t) >= 4:
            for nn in t[1:3]:
                if nn in ring:
                    ring[nn] += _cap_fF(t[3])
    res = sim.run_many([sim.Job("osc/osc_start.sp", corner, temp, "short", includes=[str(f)], tag=v,
                                params={"TSTOP": tstop} if tstop else {})
                        for v, f in (("schematic", sf), ("extracted", xf))])
    o = {r_.job.tag: (r_.measures if r_.ok else r_.error) for r_ in res}
    o["ring_fF"] = {k: round(v, 1) for k, v in ring.items()}
    return o


def netlist_texts() -> dict:
    """The three blocks' schematic netlists (the layouts' only source of sizes)."""
    from umtile.periph import level_detector, osc, pump
    return {"pump": pump.netlist(), "osc": osc.netlist(), "det": level_detector.netlist()}


def write_block(which: str, out: Path, dnw: bool = True) -> tuple[Path, Path, str]:
    """GDS and reference netlist of one block ('pump', 'osc', 'det') or the
    loop block ('loop'); returns (gds, spice, cell)."""
    from umtile.periph import level_detector, osc, pump
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lib = Library(f"hold_{which}")
    suffix = "" if dnw else "_nodnw"
    if which == "pump":
        c = finish_cell(pump_cell(lib, dnw, "hold_pump" + suffix))
        text = pump.netlist().replace(".subckt hold_pump ", f".subckt {c.name} ").replace(
            ".ends hold_pump", f".ends {c.name}")
    elif which == "osc":
        c = finish_cell(osc_cell(lib))
        text = osc.netlist()
    elif which == "det":
        c = finish_cell(det_cell(lib, dnw=dnw, name="hold_det" + suffix))
        text = level_detector.netlist().replace(".subckt hold_det ", f".subckt {c.name} ").replace(
            ".ends hold_det", f".ends {c.name}")
    elif which == "loop":
        c = loop_block(lib)
        text = c.params["spice"]
    else:
        raise ValueError(which)
    g = lib.write(out / f"{c.name}.gds")
    sp = out / f"{c.name}.spice"
    sp.write_text(text)
    return g, sp, c.name


LOOP_PORTS = ("VDD", "VSS", "VNEG", "EN", "DEB", "SC", "CKB", "CKP", "CKPB", "VBP", "VBN")
BLOCK_GAP = 2.0


def loop_block(lib: Library, name: str = "hold_loop_blk") -> Cell:
    """Pump at the bottom, the oscillator above it under the pump's reservoir
    MIM, the detector on top; the shared spines (SHARED) run through all
    three (met1 over the full height, drawn here)."""
    from umtile.periph import level_detector, osc, pump
    p = pump_cell(lib)
    r = p.params["cres"]
    o = osc_cell(lib, keepout=(snap(r[0] - BOT_SP - 0.2), snap(r[2] + BOT_SP + 0.2)))   # under the reservoir
    d = det_cell(lib)
    top = lib.new_cell(name)
    ys = {}
    y_prev = None
    for key, c in (("pump", p), ("osc", o), ("det", d)):
        if y_prev is None:
            y = 0.0
        else:
            y = y_prev + BLOCK_GAP - c.bbox()[1]
            if c.params["dnw"]:         # nwell.7: the rows below keep 4.5 um from this DNW
                y = max(y, y_prev + DNW_NW - c.params["dnw"]["dnw"][1])
            y = snap_up(y)
        top.place(c, 0, y)
        ys[key] = y
        if key == "det" and y + c.bbox()[1] < p.params["cres"][3] + BOT_SP:
            raise ValueError("the detector's caps would meet the reservoir: the oscillator is too short")
        y_prev = snap(y + c.params.get("y_stack", c.params["y_end"]))
    y_end = y_prev
    for k, n in enumerate(SHARED):
        x = snap(0.30 + PITCH * k)
        assert all(c.params["spines"].get(n, x) == x for c in (p, d, o)), n
        top.rect("met1", snap(x - STUB_W / 2), 0.0, snap(x + STUB_W / 2), y_end)
        if n in LOOP_PORTS:
            top.pin(n, "met1", (snap(x - STUB_W / 2), snap(y_end - 0.6), snap(x + STUB_W / 2), y_end),
                    draw=False)
    top.rect("prBoundary", *top.bbox(), purpose="boundary")
    spice = (osc.netlist() + pump.netlist() + level_detector.netlist()
             + f".subckt {name} {' '.join(LOOP_PORTS)}\n"
             "xo VDD VSS EN DEB SC CKB CKP CKPB VBP VBN hold_osc\n"
             "xd VDD VSS VNEG SC CKB EN INL INR VBP VBN hold_det\n"
             "xp VSS VNEG CKP CKPB PW hold_pump\n"
             f".ends {name}\n")
    top.params = {"spice": spice, "pump": p, "det": d, "osc": o, "y": ys,
                  "cres": p.params["cres"]}
    return top


# ---------------------------------------------------------------- extracted view



def extracted_netlists(out: Path) -> dict:
    """Magic PEX (umtile.signoff.pex, capacitances, flat) of the pump, the
    oscillator and the detector, each as drawn (the pump with C_res), every
    .subckt header rewritten to the schematic's port order so that the loop
    bench (benches/pump/loop.sp) instantiates them unchanged.  Returns
    {'spice': combined file, 'pex': {block: PexResult}}."""
    from umtile.signoff.pex import pex
    out = Path(out)
    texts, res = [], {}
    for which in ("osc", "det", "pump"):
        g, sp, cell = write_block(which, out / which)
        sch_ports = parse(sp.read_text()).ports
        r = pex(g, cell, out / which, sub_port=None)
        text = r.netlist.read_text()
        i, j, ports = subckt_header(text, cell)
        if set(ports) != set(sch_ports):
            raise ValueError(f"extracted {cell}: ports {ports} != schematic {sch_ports}")
        lines = text.splitlines()
        lines[i:j] = [f".subckt {cell} {' '.join(sch_ports)}"]
        texts.append("\n".join(lines))
        res[which] = r
    f = out / "hold_extracted.spice"
    f.write_text("\n".join(texts) + "\n")
    sch = netlist_texts()
    mixed = {}
    for k, which in enumerate(("osc", "det", "pump")):
        # one block extracted, the other two schematic (which block's parasitics matter)
        mf = out / f"hold_extracted_{which}_only.spice"
        mf.write_text(texts[k] + "\n" + "".join(sch[o] for o in ("osc", "det", "pump") if o != which))
        mixed[which] = mf
    return {"spice": f, "pex": res, "only": mixed}


def run_extracted(out: Path | None = None, points=(("tt", 27.0), ("ff", 85.0)), form: str = "short",
                  save: bool = True, iload: str | None = None, only: bool = False,
                  schematic: bool = True, params: dict | None = None) -> dict:
    """The loop bench (benches/pump/loop.sp, hold_loop's load policy: 16 x the
    WWL driver's measured hold current per corner unless ``iload``) on the
    extracted pump, oscillator and detector, and (``schematic``) on the
    schematic at the same points for comparison (not saved); with ``only``
    also one block extracted at a time.  The window is the schematic loop's
    (hold_loop: TSKIP after the first regulation, the bench's TWIN; the long
    form from 0 V); ``params`` overrides bench parameters (e.g. a shorter
    TWIN for a smoke test; such a run must not be saved).  Each point's
    measures carry 'problems' (hold_loop.problems: why they are not a
    measurement of regulation).  The extracted points are saved with view
    'extracted' (hold_level, pump_ripple, loop_current), each marked
    'regulated'."""
    import time
    from umtile import sim
    from umtile.periph import hold_loop
    t0 = time.time()
    out = Path(out or sim.BUILD / "periph" / "hold_extracted")
    x = extracted_netlists(out)
    cs = sorted({c for c, _ in points})
    ts = sorted({t for _, t in points})
    loads = {} if iload else hold_loop.bank_load(tuple(cs), tuple(ts))
    jobs = []
    # the extracted loop's window of regulation (section 34) takes 15 min and
    # more a deck on a busy machine: the schematic loop's allowance, not the
    # harness's 900 s
    tmo = 6 * 3600.0 if form == "long" else 3600.0
    for c, t in points:
        p = dict(params or {}, ILOAD=iload or f"{loads[(c, t)]:.4g}")
        jobs.append(sim.Job("pump/loop.sp", c, t, form, params=p, includes=[str(x["spice"])], tag="extracted",
                            timeout=tmo))
        if schematic:
            jobs.append(hold_loop.loop_job(c, t, form, **p))
        if only:       # one block extracted at a time (not saved)
            for which, mf in x["only"].items():
                jobs.append(sim.Job("pump/loop.sp", c, t, form, params=p, includes=[str(mf)],
                                    tag=f"extracted_{which}_only", timeout=tmo))
    res = sim.run_many(jobs)
    o = {"failures": [r.error for r in res if not r.ok], "points": {}, "pex": x["pex"]}
    pts = {k: [] for k in ("hold", "ripple", "current", "window", "en_duty", "load")}
    pts["problems"] = {}
    for r in res:
        if not r.ok:
            continue
        m = r.measures
        view = r.job.tag if r.job.tag.startswith("extracted") else "schematic"
        why = hold_loop.problems(m, doubled=form == "long")
        o["points"][(r.job.corner, r.job.temp, view)] = dict(m, iload=r.job.params["ILOAD"], problems=why)
        if view == "extracted":
            base = {"corner": r.job.corner, "temp": r.job.temp, "view": "extracted"}
            for k, n in (("hold", "vneg_max"), ("ripple", "ripple_mv"), ("current", "iavg_na"),
                         ("window", "twin_us"), ("en_duty", "en_duty")):
                pts[k].append(dict(base, value=m[n]))
            pts["load"].append(dict(base, value=1e9 * hold_loop._si(r.job.params["ILOAD"])))
            pts["problems"][(r.job.corner, r.job.temp)] = why
    if save and params:
        raise ValueError(f"run_extracted: bench parameters {sorted(params)} change the window; not saved")
    if save:
        ex = {"form": form, "source": "umtile.periph.hold_layout"}
        held = hold_loop.table_points(pts, form)      # the same rule as the schematic loop's points
        sim.merge_points("periph/hold_level", "extracted", held["hold"], dict(ex, unit="V"))
        sim.merge_points("periph/pump_ripple", "extracted", held["ripple"], dict(ex, unit="mV"))
        sim.merge_points("periph/loop_current", "extracted", held["current"], dict(ex, unit="nA"))
    o["elapsed"] = time.time() - t0
    return o


def signoff(g: Path, cell: str, sp: Path, d: Path) -> dict:
    """Magic drc(full), KLayout sky130A_mr.drc (feol, beol, offgrid) and netgen
    LVS of one written block: {'magic', 'klayout', 'lvs'} results."""
    from umtile.signoff.drc import klayout_drc, magic_drc
    from umtile.signoff.lvs import lvs
    return {"magic": magic_drc(g, cell, d, record=True),
            "klayout": klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True, record=True),
            "lvs": lvs(g, cell, sp, outdir=d, record=True)}


def signed_off(which: str, d: Path, dnw: bool = True) -> tuple:
    """write_block + signoff: (dir, gds, spice, cell, {'magic', 'klayout', 'lvs'})."""
    g, sp, cell = write_block(which, d, dnw)
    return d, g, sp, cell, signoff(g, cell, sp, d)


def drc_errors(r: dict) -> list[str]:
    """The sign-off's DRC summaries that are not clean (empty when both decks pass)."""
    return [x.summary() for x in (r["magic"], r["klayout"]) if x.count]


def subckt_pins(text: str, cell: str) -> list[str]:
    return subckt_header(text, cell)[2]


def mim_over_logic(gds_path: Path, cell: str, grow: float = 0.5) -> list[tuple]:
    """Per capm shape of the flattened cell: (x0, y0, x1, y1, f_dev, f_wired):
    the fraction of its area over devices (diffusion, tap, poly, li1 grown by
    ``grow`` um) and over devices or their wiring (met1, met2 as well)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds_path))
    top = ly.cell(cell)
    reg = lambda n: kdb.Region(top.begin_shapes_rec(ly.find_layer(*gds(n))))
    dev = kdb.Region()
    for n in ("diff", "tap", "poly", "li1"):
        dev += reg(n)
    wired = dev + reg("met1") + reg("met2")
    dev = dev.merged().sized(to_dbu(grow))
    wired = wired.merged().sized(to_dbu(grow))
    out = []
    for p in reg("capm").merged().each():
        r = kdb.Region(p)
        a = r.area()
        b = p.bbox()
        out.append((b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3,
                    (r & dev).area() / a, (r & wired).area() / a))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/periph/hold_layout")
    ap.add_argument("--block", default="all", choices=("pump", "osc", "det", "loop", "all"))
    ap.add_argument("--osc-period", action="store_true",
                    help="the oscillator's period from power-up, schematic and extracted (--corner, --temp; tt 27 C)")
    ap.add_argument("--tstop", default=None, help="with --osc-period: the bench's TSTOP (default 300u)")
    ap.add_argument("--corner", default="tt", help="with --osc-period: corner (tt, ss, ff, ...)")
    ap.add_argument("--temp", type=float, default=27.0, help="with --osc-period: temperature (C)")
    ap.add_argument("--only", action="store_true",
                    help="with --extracted: also one block extracted at a time (tt 27 C only, not saved)")
    ap.add_argument("--extracted", action="store_true",
                    help="the loop bench on the extracted blocks at tt 27 C and ff 85 C (saved, view 'extracted')")
    a = ap.parse_args(argv)
    if a.osc_period:
        o = osc_period(corner=a.corner, temp=a.temp, tstop=a.tstop)
        for k in ("schematic", "extracted"):
            print(k, o[k])
        print("extracted ring-node capacitance (fF):", o["ring_fF"])
        return 0 if all(isinstance(o[k], dict) for k in ("schematic", "extracted")) else 1
    if a.extracted:
        o = run_extracted(points=(("tt", 27.0),), save=False, only=True) if a.only else run_extracted()
        print("corner temp view                  hold(V)  avg(V)   ripple(mV)  I(nA)  stress(V)  EN duty  load(A)  "
              "t_reg(us)  window(us)")
        for (c, t, v), m in sorted(o["points"].items()):
            print(f"{c:>4} {t:4g} {v:20s}  {m['vneg_max']:7.4f}  {m['vneg_avg']:7.4f}  {m['ripple_mv']:9.2f}  "
                  f"{m['iavg_na']:6.1f}  {m['vstress_max']:7.3f}  {m['en_duty']:5.2f}  {m['iload']}  "
                  f"{m['t_reg_us']:8.1f}  {m['twin_us']:8.0f}")
            for why in m["problems"]:
                print(f"      not a regulation measurement: {why}")
        for k, r in o["pex"].items():
            print(f"pex {k}: {r.n_devices} devices, {r.n_caps} caps, {r.total_cap_fF:.0f} fF")
        print(f"elapsed {o['elapsed']:.0f} s")
        for f in o["failures"]:
            print("FAILED:", f)
        return 1 if o["failures"] else 0
    for b in (("pump", "osc", "det", "loop") if a.block == "all" else (a.block,)):
        g, sp, cell = write_block(b, Path(a.out) / b)
        lib = Library("_a")
        print(g, sp, cell)
        print("  capm (side: % over devices / % over devices or wiring):",
              ", ".join(f"{x1 - x0:.1f}: {100 * f:.0f}/{100 * fw:.0f}"
                        for x0, y0, x1, y1, f, fw in mim_over_logic(g, cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
