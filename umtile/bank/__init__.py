"""The 16x16 bank assembly (issue 6): one placement list, from which both the
bank's GDS and its netlist are written (LVS by construction, as
``umtile.prim.tiling.compose`` / ``netlist`` do for arrays).

    lib = Library("bank")
    bank = build(lib)          # Bank: .top (Cell), .spice (netlist text), .blocks, .straps, .missing, .unrouted
    g, sp, bank = write(Path("build/bank"))      # the same, written to <out>/bank16x16.{gds,spice}

Floorplan (x to the right, y up; origin = the array's lower-left cell corner;
hand_analysis.md section 28)::

    +-------------+  |row decoder| RWL |  gap  | WWL driver column   |  | ring | gc3t 16x16 array | ring
    | hold loop   |  |row tiles  | col.|(nw.7) | DNW region | logic  |  |      |                  |
    | (mirrored:  |  |rows 0..15 |     |       |                     |  |      +------------------+
    |  spines on  |  |-----------+-----+       |                               | write-driver row |
    |  its right) |  |predecode block  |  corner (VNEG route, NWISO tie)       +------------------+
    | level det.  |  |(under row 0)    |                       | ref. divider || sense-amp row    |
    | (res. bank) |  |                                                         || (read row, ring) |
    | oscillator  |  +---------------------------------------------------------------------+
    | + reservoir |  | control timer (logic tiles, VR divider, replica column)    |
    |   MIM       |  | ports on its left edge                                     |
    | pump (DNW)  |  +------------------------------------------------------------+
    +-------------+

The hold loop (``hold_loop_block``) is the tallest block and sets the bank's
height; its right edge is GAP_LOOP from the decoder and the timer.  The
timer (``timer_block``) sits GAP_T under the read row, flush with the bank's
left edge.

Each block is a ``Block`` of the placement list (``place``): a cell placed at
(x, y) (a hierarchical GDS instance, optionally mirrored about x), its
subcircuit text and port order, and a map from its ports to bank nets (the
identity where the names agree, e.g. the WWL column's WWL_r<k> and the
array's WWL_r<k>; ports in ``Block.local`` stay inside the bank).  The bank's netlist is one instance line per block with
those nets; its layout is the same instances plus the straps between the
blocks' pins (``Strap``), every one placed from the blocks' pin boxes (read,
never hard-coded; levels and x positions are asserted):

* WWL_r<k>: met1 from the WWL column's output pin (its right edge) across the
  array's ring onto the array's WWL row wire;
* RWL_r<k>: the RWL driver tiles are flipped row by row into the frame of
  the array row they drive (``rwl_column``: the tile is drawn in the cell's
  mirrored row frame); output met1 -> via stack -> met3 over the WWL column on
  a mid-row line -> via stack in the 1 um gap before the ring -> met1 onto the
  array's RWL row wire;
* WBL_c<k>, RBL_c<k>: met2 from the write-driver row's top-edge pins across
  the ring onto the array's bit lines; RBL_c<k> runs on through the row to its
  bottom edge, where met2 straps take it to the sense-amp row's top-edge pins
  (``sense_amp_row``, with the reference divider beside it: ``ref_div_block``);
* RBL shields: where the mirrored columns' read bit lines face each other
  (edges (1, 2), (3, 4), ...), the array's VSS met2 shield (``GC3T.rbl_shield``)
  continues between their straps, across the array's ring to the write-driver
  row and from it to the read row, tied to the rings' li (``_rbl_shields``);
* SELB_r<k>: decoder output track -> via stack -> met3 -> stack down onto the
  RWL driver's li input pad.  The decoder's row tile r is level with array
  row r; its predecode block hangs under row 0, below the RWL column and
  beside the write-driver row's height (``umtile.periph.row_decoder.column``);
* SEL_r<k>: decoder output -> met4 over the RWL column and the DNW region ->
  via2 onto the WWL driver's SEL track, where ``via2_on_track`` finds room:
  the SEL track (top track of the row tile) has SELB 0.40 um below and the
  mirrored neighbour row's SEL track 0.46 um above, so the 0.28 um via2 pad
  pushed 0.02 um towards the row edge keeps m2.2 on both sides; a mirrored
  row pair's landings are staggered 1.5 um in x (met3/met4 pads).  Rows where
  no room is found would leave the decoder's SEL_r<k> and the driver's input
  (WSEL_r<k>) as separate bank ports, listed in ``Bank.unrouted``;
* VDD: a met3 bus under the array ring (the WWL column's VDD spine and the
  write-driver row's VDD strap) and one above the rows (decoder, RWL column,
  WWL column); NWISO (the WWL column's deep n-well ring) stacked up to the
  lower bus (``_route_vdd``); the hold loop's VDD spine from the decoder's
  VDD spine above its top row, the timer's from the loop's (met3);
* VSS: every block's p-taps sit in the one substrate (array ring, the WWL
  column's substrate tap, the drivers' and the decoder's body taps), and the
  hold loop's VSS spine is strapped on met3 to the decoder's VSS spine, the
  timer's to the loop's;
* VNEG: the hold loop's VNEG spine (met1 -> met3 stack) on met3 under the
  predecode block and up the corner under the WWL column to that column's
  VNEG spine, extended down out of the column (``_route_loop``); the
  column's isolated p-well PWISO tied to its VNEG spine (``_tie_pwiso``).
  Every landing on a spine of the loop or the timer is searched for
  (``_landing``) in the blocks' own shapes, not assumed.

Bank ports: the inputs still driven from outside (WD_r<k>, DIN_c<k>, WEB, A0..A3,
EN, WE (the decoder's write enable: SEL_r<k>, and so the WWL driver's pull-up,
rises only with WE; a read, WE low, raises SELB_r<k> alone; a met2 pin on its
predecode tile's track, like the address inputs), the read row's PREB, PARK,
SAE and the divider's ENB), the timer's inputs CLK, RD, WR and its outputs
T_WEN, T_REN, T_WEB, T_WD, T_PREB, T_PARK, T_ENB, T_SAE (not wired to the
blocks they are meant for: ``Bank.unrouted``), the read outputs (OUTP_c<k>,
OUTN_c<k>, D_c<k>, DB_c<k>), the supplies (VDD, VSS, VWBL) and VNEG (joined
inside, kept as a port: ``EXPORTED``).  ``Bank.missing`` (blocks not placed,
the bank_area point partial) is empty.  The pattern and standby benches run
the bank's netlists with the hold loop cut out (``netlists``, ``bench_cut``).

    python -m umtile.bank [--out DIR] [--png docs/bank_layout.png] [--no-pex]
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from umtile.layout.gds import Box, Cell, Library, snap
from umtile.prim.tiling import expose, placement, xform
from umtile.prim.tile import subckt, tile_info
from umtile.periph._net import subckt_ports

ROWS = COLS = 16
GAP = 1.00          # the write-driver row's top edge to the array ring's outer edge
DNW_NWELL = 4.5     # Magic nwell.7: nwell outside a DNW to the DNW edge


# ---------------------------------------------------------------- placement list

@dataclass
class Block:
    """One entry of the placement list: ``cell`` placed at (x, y), mirrored
    about the x axis first when ``mirror`` (GDS instance transform), its
    subcircuit ``spice`` (all the subcircuits below it, the block's last)
    named ``subckt``, and ``nets``: block port -> bank net (default: same name)."""
    name: str
    cell: Cell
    x: float
    y: float
    spice: str
    subckt: str
    nets: dict = field(default_factory=dict)
    mirror: bool = False
    rot: int = 0                      # degrees after the mirror (180 with ``mirror``: mirrored about y)
    local: frozenset = frozenset()    # ports whose nets stay inside the bank (never bank ports)
    _flat: dict = field(default_factory=dict, repr=False, compare=False)

    def ports(self) -> list[str]:
        return subckt_ports(self.spice, self.subckt)

    def net(self, port: str) -> str:
        return self.nets.get(port, port)

    def box(self, b: Box) -> Box:
        """A box of the block's cell in bank coordinates."""
        return xform(b, self.x, self.y, self.rot, self.mirror)

    def flat(self, layer: str) -> list[Box]:
        """Every box on ``layer`` in the block's cell and the cells below it
        (polygons as their bounding boxes), in bank coordinates."""
        if layer not in self._flat:
            self._flat[layer] = [self.box(b) for b in flat_boxes(self.cell, layer)]
        return self._flat[layer]

    def pin(self, port: str) -> tuple[str, Box]:
        """(layer, box) of a port's pin shape in bank coordinates."""
        p = self.cell.pins[port]
        return p.layer, self.box(p.box)

    def bbox(self) -> Box:
        return self.box(self.cell.bbox())

    def shapes(self, layer: str) -> list[Box]:
        """The block cell's own (flat) boxes on ``layer``, in bank coordinates."""
        from umtile.tech.layers import gds
        ld = gds(layer)
        return [self.box((s.pts[0][0] / 1000, s.pts[0][1] / 1000, s.pts[1][0] / 1000, s.pts[1][1] / 1000))
                for s in self.cell.shapes if s.ld == ld and len(s.pts) == 2]


def flat_boxes(cell: Cell, layer: str) -> list[Box]:
    """Bounding boxes of every shape on ``layer`` in ``cell`` and below it, in
    the cell's coordinates."""
    import klayout.db as kdb
    from umtile.tech.layers import gds
    ld = gds(layer)
    out: list[Box] = []

    def walk(c: Cell, t):
        for s in c.shapes:
            if s.ld == ld:
                xs, ys = [p[0] for p in s.pts], [p[1] for p in s.pts]
                b = t * kdb.Box(min(xs), min(ys), max(xs), max(ys))
                out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        for i in c.insts:
            walk(i.cell, t * kdb.Trans(i.rot // 90, i.mirror_x, i.x, i.y))

    walk(cell, kdb.Trans())
    return out


@dataclass
class Strap:
    """A shape drawn in the bank between blocks (``key`` names it for the
    planted-fault builds, e.g. ('WWL', 3))."""
    key: tuple
    layer: str
    box: Box




# ---------------------------------------------------------------- blocks

def array_block(lib: Library, cell=None) -> Block:
    from umtile.cells.gc3t import GC3T
    from umtile.cells.gc3t_array import gc3t_array
    from umtile.prim.tiling import netlist
    top = gc3t_array(lib, cell or GC3T(), ROWS, COLS)
    return Block("array", top, 0.0, 0.0, netlist(top), top.name)


def rwl_column(lib: Library, drv=None, rows: int = ROWS, mirror_x: bool = False) -> Cell:
    """The RWL driver tile stacked ``rows`` times, each tile flipped to the
    frame of the array row it drives (the tile is drawn in the cell's mirrored
    row frame: flipped for even rows), mirrored in x so that its output faces
    left (the array) when ``mirror_x``.  Ports IN_r<k>, RWL_r<k>, VDD, VSS."""
    from umtile.periph.rwl_driver import RWLDriver
    d = (drv or RWLDriver()).driver()
    t = d.cell(lib)
    info = tile_info(t)
    W, H = info.width, info.height
    c = lib.new_cell(f"rwl_col{rows}" + ("_mx" if mirror_x else ""))
    ports, lines = {}, []
    for r in range(rows):
        at = placement(W, H, 0.0, snap(r * H), r % 2 == 0, mirror_x)
        c.place(t, *at[:2], rot=at[2], mirror_x=at[3])
        nets = []
        for pin, scope in info.pins.items():
            net = f"{pin}_r{r}" if scope in ("local", "row") else pin
            nets.append(net)
            if net not in ports:
                ports[net] = expose(c, t, at, pin, net)
        lines.append(f"X{r} {' '.join(nets)} {t.name}")
    c.rect("prBoundary", 0, 0, W, snap(rows * H), purpose="boundary")
    c.params = {"spice": info.spice + subckt(c.name, list(ports), lines), "ports": ports}
    return c


def rwl_block(lib: Library, x: float, mirror_x: bool = False) -> Block:
    c = rwl_column(lib, mirror_x=mirror_x)
    nets = {f"IN_r{r}": f"SELB_r{r}" for r in range(ROWS)}
    return Block("rwl", c, x, 0.0, c.params["spice"], c.name, nets)


def wwl_block(lib: Library, x_right: float) -> Block:
    """The WWL driver column with its right edge (the WWL outputs) at x_right."""
    from umtile.periph import wwl_driver as w
    drv = w.WWLDriver()
    c = w.column(drv, lib, ROWS)
    x = snap(x_right - c.bbox()[2])
    return Block("wwl", c, x, 0.0, w.column_spice(drv, ROWS, c.name), c.name)


def write_driver_block(lib: Library, y_top: float) -> Block:
    """The write-driver row with its top edge (bit-line pins) at y_top."""
    from umtile.periph import write_driver as wd
    drv = wd.WriteDriver()
    c = wd.row(drv, lib, COLS)
    y = snap(y_top - c.bbox()[3])
    return Block("write_driver", c, 0.0, y, wd.row_spice(drv, COLS, c.name), c.name)


def decoder_block(lib: Library, x_right: float, H: float) -> Block:
    """The row decoder with its right edge (the SEL/SELB outputs) at x_right,
    its row tile r level with array row r (the cell's origin is row 0's
    corner: the predecode block hangs below it, under the RWL column)."""
    from umtile.periph import row_decoder as rd
    dec = rd.RowDecoder()
    c = rd.column(dec, lib, H)
    x = snap(x_right - c.params["row_width"])
    return Block("decoder", c, x, 0.0, dec.spice(c.name), c.name)


# ---- places for the blocks still without layouts (issue 6, drawn by other helpers)

GAP_SA = 1.0        # the sense-amp row's ring top to the write-driver row's bottom


def sense_amp_row(lib: Library, bank: "Bank") -> Block | None:
    """The read row (``umtile.periph.sense_amp``: 16 read slices at the gc3t
    column pitch with their p-tap ring, as ``write_row`` builds it) under the
    write-driver row, GAP_SA below it.  The array's read bit lines end at its
    bottom edge and run on through the write-driver row to its bottom edge
    (met2 feed-throughs at the array's RBL x), so the row's RBL_c<k> pins (its
    top edge) take met2 straps straight up to those feed-throughs.  VDD: a
    met2 strap from the row's VDD rail up to the write-driver row's VDD rail
    (both end caps carry it at the same x).  VSS: the ring and every p-tap in
    the substrate.  Outputs, control nets and VREF are bank ports."""
    from umtile.periph import sense_amp as sa_
    from umtile.prim.ring import ring_around
    sa = sa_.SenseAmp()
    core = sa_.row(sa, lib, COLS, name=f"read_row{COLS}_core")
    top = ring_around(lib, core, "p", net="VSS", name=f"read_row{COLS}")
    wdr = bank.block("write_driver")
    y = snap(wdr.bbox()[1] - GAP_SA - top.bbox()[3])
    spice = sa_.row_spice(sa, COLS, core.name) + top.params["spice"]
    blk = Block("sense_amp", top, 0.0, y, spice, top.name)
    for c in range(COLS):
        sb = blk.box(core.pins[f"RBL_c{c}"].box)
        _l2, wb = wdr.pin(f"RBL_c{c}")
        track = [t for t in wdr.shapes("met2") if t[0] <= wb[0] + 1e-9 and t[2] >= wb[2] - 1e-9
                 and t[1] <= wb[1] + 1e-9 and t[3] >= wb[3] - 1e-9]
        if abs(sb[0] - wb[0]) > 1e-9 or abs(sb[2] - wb[2]) > 1e-9 or not track:
            raise ValueError(f"RBL_c{c}: sense-amp pin {sb} not under the write-driver row's {wb}")
        t = min(track, key=lambda t: t[1])
        bank.straps.append(Strap(("RBL", c), "met2", (sb[0], sb[1], sb[2], snap(t[1] + 0.30))))
    vs = blk.box(core.pins["VDD"].box)
    _l, vw = wdr.pin("VDD")
    if abs(vs[0] - vw[0]) > 1e-9 or abs(vs[2] - vw[2]) > 1e-9:
        raise ValueError(f"VDD rails not aligned: {vs} {vw}")
    bank.straps.append(Strap(("VDD",), "met2", (vs[0], snap(vs[3] - 0.30), vs[2], snap(vw[1] + 0.30))))
    return [blk, ref_div_block(lib, bank, sa, blk, core)]


GAP_DIV = 2.0       # the reference divider's right edge to the read row's ring


def ref_div_block(lib: Library, bank: "Bank", sa, row: Block, core: Cell) -> Block:
    """The reference divider (``sense_amp.ref_div_cell``, one per bank) left of
    the read row's ring, its VDD pin level with the row's core y = 5 um (below
    the row's SAE and VSS rails: a met2 wire from the left reaches the VDD
    rail crossing no other rail).  VDD: li pin -> mcon -> met1 -> via ->
    met2 to the row's VDD rail.  VREF: met1 pin -> via -> met2 up to the
    row's VREF pin height -> met2 to it (the rails left of it, PARK and PREB,
    are short pins far above).  VSS: its substrate taps.  ENB: a bank port."""
    from umtile.periph import sense_amp as sa_
    c = sa_.ref_div_cell(sa, lib, name="ref_div")
    x = snap(row.bbox()[0] - GAP_DIV - c.bbox()[2])
    vdd = c.pins["VDD"].box
    y = snap(row.y + 5.0 - mid(vdd)[1])
    blk = Block("ref_div", c, x, y, row.spice, c.name)
    key = ("VREFDIV",)
    vx, vy = mid(blk.box(vdd))
    rail = row.box(core.pins["VDD"].box)
    straps = bank.straps
    straps.append(Strap(key, "mcon", _b(vx, vy, 0.17, 0.17)))
    stack(straps, key, vx, vy, "met1", "met2")
    hwire(straps, key, "met2", vx, mid(rail)[0], vy)
    px, py = mid(blk.box(c.pins["VREF"].box))
    tb = row.box(core.pins["VREF"].box)
    ty = mid(tb)[1]
    stack(straps, key, px, py, "met1", "met2")
    vwire(straps, key, "met2", px, py, ty)
    hwire(straps, key, "met2", px, mid(tb)[0], ty)
    return blk


GAP_LOOP = 1.0      # the hold loop's right edge to the bank's left edge (decoder, timer): room
                    # for one met3 jog (0.34 + 2 x 0.30); 0.5 um also draws clean (no jog then)
GAP_T = 2.0         # the bank's bottom (the read row's ring) to the timer's top


def _extent(blocks: list) -> Box:
    bs = [b.bbox() for b in blocks]
    return min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs)


def timer_block(lib: Library, bank: "Bank") -> Block:
    """The control timer (``umtile.periph.timing.block``: logic tiles, the VR
    divider and its replica column) under the bank, GAP_T below the read row,
    its left edge (all its ports: met2 track ends and met1 spines) flush with
    the bank's left edge, facing the hold loop.  CLK, RD, WR are bank inputs;
    its outputs are bank ports of their own, T_<name> (not wired to the
    decoder, the write-driver row, the WWL column or the read row: see
    ``build``'s ``unrouted``); VDD and VSS come from the hold loop's spines
    (``hold_loop_block``)."""
    from umtile.periph import timing as tmg
    tm = tmg.Timer()
    c = tmg.block(tm, lib)
    x0, y0, _x1, _y1 = _extent(bank.blocks)
    cb = c.bbox()
    nets = {p: p if p in ("CLK", "RD", "WR", "VDD", "VSS") else f"T_{p}" for p in tmg.PORTS}
    return Block("timer", c, snap(x0 - cb[0]), snap(y0 - GAP_T - cb[3]), tmg.block_spice(tm, c), c.name, nets)


def hold_loop_block(lib: Library, bank: "Bank") -> Block:
    """The hold loop (``umtile.periph.hold_layout.loop_block``: pump with the
    reservoir MIM over the oscillator, the oscillator, the level detector, one
    cell with its shared met1 spines VNEG, VSS, VDD, ... on its left edge)
    mirrored about y, so that its spines face the bank: its right edge
    GAP_LOOP left of the decoder and the timer, its top level with the bank's
    top (or its bottom level with the timer's, if it is too short to reach
    it).  Routes (``_route_loop``): VNEG from its spine (met1 -> met3 stack)
    on met3 under the decoder's predecode block and up the corner under the
    WWL column to that column's VNEG spine, extended down out of the column;
    VDD and VSS on met3 from the decoder's spines above its top row (the
    upper VDD bus, ``_route_vdd``); the timer's VDD and VSS from the loop's
    spines.  The loop's other ports (EN, DEB, SC, CKB, CKP, CKPB, VBP, VBN:
    its internal nodes, pins for its own benches) stay inside the bank as
    HL_<name>."""
    from umtile.periph import hold_layout as hl
    c = hl.loop_block(lib)
    cb = c.bbox()
    core = [b for b in bank.blocks if b.name != "timer"]
    x0, _y0, _x1, y1 = _extent(core)
    y = snap(y1 - cb[3])                               # top level with the bank's top
    tmr = next((b for b in bank.blocks if b.name == "timer"), None)
    if tmr is not None and y + cb[1] > tmr.bbox()[1]:  # too short: bottom level with the timer's
        y = snap(tmr.bbox()[1] - cb[1])
    nets = {q: q if q in ("VNEG", "VDD", "VSS") else f"HL_{q}" for q in hl.LOOP_PORTS}
    local = frozenset(q for q in hl.LOOP_PORTS if q not in ("VNEG", "VDD", "VSS"))
    # mirrored about y (GDS: mirror about x, then 180 degrees): x -> x_off - x
    blk = Block("hold_loop", c, snap(x0 - GAP_LOOP + cb[0]), y, c.params["spice"], c.name, nets,
                mirror=True, rot=180, local=local)
    _route_loop(bank, blk, tmr)
    return blk


# ---------------------------------------------------------------- spine landings

def _clr(box: Box, others: list, d: float) -> bool:
    """``box`` at least ``d`` from every box in ``others`` (1 nm of tolerance)."""
    d = d - 1e-6
    return all(box[2] + d <= o[0] or o[2] + d <= box[0] or box[3] + d <= o[1] or o[3] + d <= box[1]
               for o in others)


def spine(blk: Block, port: str) -> Box:
    """The met1 spine that holds a port's pin: the block cell's own met1
    boxes of the pin's x span, joined along y through the pin, in bank
    coordinates."""
    _l, pb = blk.pin(port)
    segs = sorted((s for s in blk.shapes("met1") if abs(s[0] - pb[0]) < 1e-6 and abs(s[2] - pb[2]) < 1e-6),
                  key=lambda s: s[1])
    run = [s for s in segs if s[1] <= pb[1] + 1e-6 and s[3] >= pb[3] - 1e-6]
    if not run:
        raise ValueError(f"{blk.name}: no met1 spine under {port}'s pin {pb}")
    y0, y1 = run[0][1], run[0][3]
    for s in segs:                                   # upwards
        if s[1] <= y1 + 1e-6 and s[3] > y1:
            y1 = s[3]
    for s in reversed(segs):                         # downwards
        if s[3] >= y0 - 1e-6 and s[1] < y0:
            y0 = s[1]
    return (pb[0], y0, pb[2], y1)


def _plates(blk: Block) -> list[Box]:
    """The block's met3 boxes under a MIM top plate (bottom plates: other met3 keeps 1.2 um, capm.2b)."""
    caps = blk.flat("capm")
    return [m for m in blk.flat("met3") if any(c[0] >= m[0] - 1e-6 and c[2] <= m[2] + 1e-6
                                               and c[1] >= m[1] - 1e-6 and c[3] <= m[3] + 1e-6 for c in caps)]


def _landing_clear(blk: Block, cx: float, y: float, x_far: float) -> bool:
    """A met1 -> met3 via stack at (cx, y) on a met1 spine of ``blk`` and a
    met3 wire from it to x_far at the same y: the met2 pad 0.14 um and the
    met3 pad and wire 0.30 um clear of the block's met2 / met3 (1.25 um of a
    MIM's bottom plate)."""
    p2 = _b(cx, y, *PAD["met2"])
    w = PAD["met3"][0] / 2
    w3 = (snap(min(cx - w, x_far)), snap(y - PAD["met3"][1] / 2), snap(max(cx + w, x_far)),
          snap(y + PAD["met3"][1] / 2))
    return (_clr(p2, blk.flat("met2"), 0.14) and _clr(w3, blk.flat("met3"), 0.30)
            and _clr(w3, _plates(blk), 1.25))


def _landing(blk: Block, port: str, x_far: float, y_pref: float, lo: float = -1e9, hi: float = 1e9,
             taken=()) -> tuple[float, float, Box]:
    """(x, y, spine) of a via stack on ``blk``'s met1 spine of ``port`` with a
    met3 wire from it to x_far (``_landing_clear``), y tried from y_pref
    outwards (0.05 um steps) within [lo, hi] and the spine (0.3 um in from
    its ends), at least 0.64 um (met3 wire + m3.2) from every y in ``taken``."""
    sp = spine(blk, port)
    cx = mid(sp)[0]
    a, b = max(lo, sp[1] + 0.3), min(hi, sp[3] - 0.3)
    y0 = min(max(snap(y_pref), a), b)
    n = int((b - a) / 0.05) + 2
    ys = sorted({snap(y0 + 0.05 * k) for k in range(-n, n + 1)}, key=lambda v: (abs(v - y_pref), v))
    for y in (v for v in ys if a - 1e-9 <= v <= b + 1e-9):
        if all(abs(y - t) >= 0.64 for t in taken) and _landing_clear(blk, cx, y, x_far):
            return cx, y, sp
    raise ValueError(f"{blk.name}: no landing on {port}'s spine {sp} within [{lo}, {hi}] near {y_pref}")


def _jog(straps: list, key, x0: float, y0: float, x1: float, y1: float, xj: float) -> None:
    """met3 from (x0, y0) to (x1, y1): straight when level, else across at y0
    to xj, along x = xj to y1, across to x1."""
    if abs(y0 - y1) < 1e-9:
        hwire(straps, key, "met3", x0, x1, y0)
        return
    hwire(straps, key, "met3", x0, xj, y0)
    vwire(straps, key, "met3", xj, y0, y1)
    hwire(straps, key, "met3", xj, x1, y1)


def _route_loop(bank: "Bank", loop: Block, tmr: Block | None) -> None:
    """VNEG, VDD and VSS of the hold loop, and the timer's VDD and VSS (see
    ``hold_loop_block``).  Every landing on a spine is searched for
    (``_landing``), not assumed: the loop's outline is its module's."""
    from umtile.cells.gc3t import GC3T
    H = GC3T().pitch()[1]
    straps = bank.straps
    wwl, dec = bank.block("wwl"), bank.block("decoder")
    x_in = snap(loop.bbox()[2] + 0.5)                  # the wires leave the loop to the right
    # VNEG: the WWL column's spine down out of the column, stack to met3 in the corner
    key = ("VNEG", "loop")
    _l, vp = wwl.pin("VNEG")                           # met1 spine, pin on row 0
    vx = mid(vp)[0]
    ys = snap(wwl.bbox()[1] - 1.0)
    straps.append(Strap(key, "met1", (vp[0], snap(ys - 0.13), vp[2], snap(vp[1] + 0.3))))
    stack(straps, key, vx, ys, "met1", "met3")
    ybot = dec.bbox()[1]                               # the predecode block's bottom
    lo = snap(tmr.bbox()[3] + 0.7) if tmr is not None else -1e9
    lx, yh, _sp = _landing(loop, "VNEG", x_in, snap(ybot - 1.0), lo=lo, hi=snap(ybot - 0.7))
    stack(straps, key, lx, yh, "met1", "met3", lo_pad=False)
    vwire(straps, key, "met3", vx, ys, yh)
    hwire(straps, key + ("h",), "met3", lx, vx, yh)    # the planted open ('open_vneg') leaves this out
    # VDD and VSS from the decoder's spines above its top row
    ytop = snap(ROWS * H + 1.10)                       # the upper VDD bus (_route_vdd)
    _l, dp = dec.pin("VDD")
    _l, qp = dec.pin("VSS")
    yq = snap(ytop - 0.66)
    kq = ("VSS", "loop")
    straps.append(Strap(kq, "met1", (qp[0], snap(qp[3] - 0.3), qp[2], snap(yq + 0.2))))
    stack(straps, kq, mid(qp)[0], yq, "met1", "met3", lo_pad=False)
    taken = [yh]
    xg = snap((loop.bbox()[2] + dec.bbox()[0]) / 2)    # a jog in the gap, if a landing is off level
    jogs = 0
    for net, bx, by in (("VDD", mid(dp)[0], ytop), ("VSS", mid(qp)[0], yq)):
        k = (net, "loop")
        cx, cy, _sp = _landing(loop, net, x_in, by, taken=taken)
        taken.append(cy)
        jogs += abs(cy - by) > 1e-9
        if jogs > 1 or (jogs and dec.bbox()[0] - loop.bbox()[2] < WIRE["met3"] + 0.6 - 1e-9):
            raise ValueError(f"hold loop: its {net} landing is off level ({cy} for {by}) and the "
                             f"{GAP_LOOP} um gap has no room for the jog: widen GAP_LOOP")
        stack(straps, k, cx, cy, "met1", "met3", lo_pad=False)
        _jog(straps, k, bx, by, cx, cy, xg)
    if tmr is None:
        return
    # the timer's VDD and VSS spines (its left edge) up past their tops, stacks, met3 to the loop's spines
    tv, ts = spine(tmr, "VDD"), spine(tmr, "VSS")
    m1 = tmr.flat("met1")
    # met1 of other nets: what neither touches the spine nor lies on it
    others = {id(sp): [m for m in m1 if _clr(m, [sp], 1e-3)] for sp in (tv, ts)}
    y = snap(max(tv[3], ts[3]) + 0.6)
    while y < tmr.bbox()[3] - 1.5:
        pads = {"VDD": (tv, y), "VSS": (ts, snap(y + 0.8))}
        ok = True
        for net, (sp, yy) in pads.items():
            cx = mid(sp)[0]
            ext = (sp[0], sp[3] - 0.01, sp[2], snap(yy + 0.2))
            ok = ok and _clr(ext, others[id(sp)], 0.14) and _landing_clear(tmr, cx, yy, x_in) \
                and _landing_clear(loop, mid(spine(loop, net))[0], yy, snap(tmr.bbox()[0])) \
                and all(abs(yy - t) >= 0.7 for t in taken)
        if ok:
            break
        y = snap(y + 0.05)
    else:
        raise ValueError("timer: no room for its VDD / VSS stacks above its spines")
    for net, (sp, yy) in pads.items():
        k = (net, "timer")
        cx = mid(sp)[0]
        straps.append(Strap(k, "met1", (sp[0], snap(sp[3] - 0.3), sp[2], snap(yy + 0.2))))
        stack(straps, k, cx, yy, "met1", "met3", lo_pad=False)
        lx = mid(spine(loop, net))[0]
        stack(straps, k, lx, yy, "met1", "met3", lo_pad=False)
        hwire(straps, k, "met3", lx, cx, yy)


# ---------------------------------------------------------------- routing helpers
#
# Pads of a via stack, elongated in x (x, y): every via enclosed by its two
# metals with the larger enclosure along x (via 0.15: m1 0.055/0.085, m2
# 0.055/0.085; via2 0.20: m2 0.04/0.085, m3 0.065; via3 0.20: m3 0.06/0.09,
# m4 0.065; mcon 0.17: m1 0.03/0.06); areas above m1.6 / m3.6 / m4.4a.

LEVELS = ("li1", "met1", "met2", "met3", "met4")
VIAS = {("li1", "met1"): ("mcon", 0.17), ("met1", "met2"): ("via", 0.15),
        ("met2", "met3"): ("via2", 0.20), ("met3", "met4"): ("via3", 0.20)}
PAD = {"met1": (0.40, 0.26), "met2": (0.48, 0.30), "met3": (0.72, 0.34), "met4": (0.72, 0.40)}
WIRE = {"met1": 0.23, "met2": 0.26, "met3": 0.34, "met4": 0.40}


def _b(cx, cy, w, h) -> Box:
    return (snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2))


def stack(straps: list, key, cx: float, cy: float, lo: str, hi: str, lo_pad: bool = True) -> None:
    """Vias from ``lo`` up to ``hi`` centred at (cx, cy), with a pad on every
    metal between (``lo``'s pad only when it is a metal and ``lo_pad``)."""
    i0, i1 = LEVELS.index(lo), LEVELS.index(hi)
    for i in range(i0, i1 + 1):
        m = LEVELS[i]
        if m in PAD and (lo_pad or i > i0):
            straps.append(Strap(key, m, _b(cx, cy, *PAD[m])))
        if i < i1:
            v, s = VIAS[(m, LEVELS[i + 1])]
            straps.append(Strap(key, v, _b(cx, cy, s, s)))


def hwire(straps: list, key, layer: str, x0: float, x1: float, y: float) -> None:
    w = WIRE[layer] / 2
    straps.append(Strap(key, layer, (snap(min(x0, x1) - w), snap(y - w), snap(max(x0, x1) + w), snap(y + w))))


def vwire(straps: list, key, layer: str, x: float, y0: float, y1: float) -> None:
    w = WIRE[layer] / 2
    straps.append(Strap(key, layer, (snap(x - w), snap(min(y0, y1) - w), snap(x + w), snap(max(y0, y1) + w))))


def mid(b: Box) -> tuple[float, float]:
    return snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2)


def _clear(box: Box, others: list[Box], d: float) -> bool:
    return all(box[2] + d <= o[0] or o[2] + d <= box[0] or box[3] + d <= o[1] or o[3] + d <= box[1]
               for o in others)


def via2_on_track(block: Block, pin: str, shift: float = 0.0) -> tuple[float, float, Box]:
    """A place for a via2 on a pin's met2 track inside ``block``: (cx, cy, pad)
    with a met2 pad 0.37 x 0.28 (via2 0.20, 0.085 / 0.04 enclosure) keeping
    m2.2 (0.14) from every other met2 shape of the block.  The track is the
    block's met2 shape holding the pin; positions along it are tried from the
    pin (moved by ``shift`` in x) outwards, the pad centred on the track or
    0.01 / 0.02 to either side (0.02 away from a track 0.40 off: the pad's
    0.28 um then keeps 0.14 from it, and the bulge faces the wider gap)."""
    _l, pb = block.pin(pin)
    m2 = block.shapes("met2")
    track = next(s for s in m2 if s[0] <= pb[0] + 1e-9 and s[2] >= pb[2] - 1e-9
                 and s[1] <= pb[1] + 1e-9 and s[3] >= pb[3] - 1e-9)
    same = [s for s in m2 if not (s[2] < track[0] or s[0] > track[2] or s[3] < track[1] or s[1] > track[3])]
    others = [s for s in m2 if s not in same]
    ty = snap((track[1] + track[3]) / 2)
    px, py = 0.37, 0.28
    x = snap(track[0] + px / 2)
    cands = []
    while x + px / 2 <= track[2] + 1e-9:
        cands.append(x)
        x = snap(x + 0.05)
    pcx = snap(mid(pb)[0] + shift)
    for x in sorted(cands, key=lambda v: abs(v - pcx)):
        for dy in (0.0, 0.01, -0.01, 0.02, -0.02):
            pad = _b(x, ty + dy, px, py)
            if _clear(pad, others, 0.14):
                return x, snap(ty + dy), pad
    raise ValueError(f"{block.name}: no room for a via2 on {pin}'s track {track}")


def _word_line_straps(arr: Block, drv: Block, pin: str, straps: list) -> None:
    """met1 from the driver column's output pins (right edge) to the array's row wires."""
    for r in range(ROWS):
        _l, ab = arr.pin(f"{pin}_r{r}")
        dl, db = drv.pin(f"{pin}_r{r}")
        if dl != "met1" or abs(ab[1] - db[1]) > 1e-9 or abs(ab[3] - db[3]) > 1e-9:
            raise ValueError(f"{pin}_r{r}: driver pin {dl} {db} not level with the array's {ab}")
        straps.append(Strap((pin, r), "met1", (db[0], db[1], snap(ab[0] + 0.30), db[3])))


def _bit_line_straps(arr: Block, row: Block, straps: list) -> None:
    """met2 from the write-driver row's top-edge pins up to the array's bit lines."""
    for c in range(COLS):
        for n in ("WBL", "RBL"):
            _l, ab = arr.pin(f"{n}_c{c}")
            _l2, rb = row.pin(f"{n}_c{c}")
            if abs(ab[0] - rb[0]) > 1e-9 or abs(ab[2] - rb[2]) > 1e-9:
                raise ValueError(f"{n}_c{c}: write-driver pin {rb} not under the array's {ab}")
            straps.append(Strap((n, c), "met2", (rb[0], rb[1], rb[2], snap(ab[1] + 0.30))))


M2_SP = 0.14        # m2.2 (and m1.2)


def _rbl_shields(arr: Block, wdr: Block, sa: Block, straps: list) -> list[float]:
    """VSS met2 shields between the facing read bit lines outside the array
    (hand_analysis.md section 30).  In the array the mirrored columns' RBLs
    face each other across every other column edge, with the gc3t tile's VSS
    met2 shield between them (``GC3T.rbl_shield``); their straps to the
    write-driver row and from it to the read row face each other too.  On
    each such edge (x read from the RBL pins; the array's shield asserted
    there) a met2 shield continues the array's down across its ring to the
    write-driver row's own met2 at that x, tied by mcon/via to the ring's li
    (VSS), and a second one runs from the write-driver row's lowest met2 at
    that x down across the gap to the read row's ring, tied to its li.  Each
    is asserted clear of every other met2 (m2.2) and of every via and via2 of
    the blocks.  Returns the edges' x."""
    w = WIRE["met2"] / 2
    m2 = [b for blk in (arr, wdr, sa) for b in blk.flat("met2")] + \
         [st.box for st in straps if st.layer == "met2"]
    vias = [b for blk in (arr, wdr, sa) for lay in ("via", "via2") for b in blk.flat(lay)]
    m1 = [b for blk in (arr, wdr, sa) for b in blk.flat("met1")] + \
         [st.box for st in straps if st.layer == "met1"]
    edges = []
    for c in range(COLS - 1):
        _l, a = arr.pin(f"RBL_c{c}")
        _l, b = arr.pin(f"RBL_c{c + 1}")
        _l, wa = arr.pin(f"WBL_c{c}")
        _l, wb = arr.pin(f"WBL_c{c + 1}")
        if not (wa[0] < a[0] and b[2] < wb[2]):        # a WBL between them: not a facing pair
            continue
        x = snap((a[2] + b[0]) / 2)
        sh = [m for m in arr.flat("met2") if m[0] <= x - w + 1e-9 and m[2] >= x + w - 1e-9
              and m[1] <= 0.0 + 1e-9 and m[3] > 0.0]
        if not sh:
            raise ValueError(f"no VSS met2 shield in the array at x = {x} (RBL_c{c} / RBL_c{c + 1})")
        edges.append(x)
        col = (snap(x - w - M2_SP), snap(x + w + M2_SP))
        near = [m for m in m2 if m[0] < col[1] - 1e-9 and m[2] > col[0] + 1e-9]
        # array ring -> write-driver row: from the array's shield down to the row's met2
        y_hi = min(m[1] for m in sh)
        y_lo = snap(max(m[3] for m in near if m[3] <= wdr.bbox()[3] + 1e-9) + M2_SP)
        ring = [l for l in arr.flat("li1") if l[0] <= x - 0.085 and l[2] >= x + 0.085
                and l[3] < 0.0 and y_lo + 0.15 <= l[1]]
        if not ring:
            raise ValueError(f"no array ring li under the RBL shield at x = {x}")
        _cx, ty = mid(min(ring, key=lambda l: l[1]))
        up = (snap(x - w), y_lo, snap(x + w), snap(y_hi + 0.16))
        # read row ring -> write-driver row: from the ring's li up to the row's lowest met2
        y_top = snap(min(m[1] for m in near if wdr.bbox()[1] - 1e-9 <= m[1] <= wdr.bbox()[3]) - M2_SP)
        ring2 = [l for l in sa.flat("li1") if l[0] <= x - 0.085 and l[2] >= x + 0.085
                 and l[1] >= sa.bbox()[3] - 2.0]
        if not ring2:
            raise ValueError(f"no read row ring li under the RBL shield at x = {x}")
        _cx, ty2 = mid(max(ring2, key=lambda l: l[3]))
        dn = (snap(x - w), snap(ty2 - PAD["met2"][1] / 2), snap(x + w), y_top)
        for k, (box, tie_y) in enumerate(((up, ty), (dn, ty2))):
            new: list[Strap] = []
            stack(new, ("RBL_SH", c, k), x, tie_y, "li1", "met2")
            new.append(Strap(("RBL_SH", c, k), "met2", box))
            for st in new:
                if st.layer == "met2" and not _clear(st.box, [m for m in m2 if m not in sh], M2_SP - 1e-6):
                    raise ValueError(f"RBL shield at x = {x}: met2 {st.box} closer than m2.2 to a met2")
                own = [v for v in vias if any(v[0] >= m[0] - 1e-9 and v[2] <= m[2] + 1e-9
                                              and v[1] >= m[1] - 1e-9 and v[3] <= m[3] + 1e-9 for m in sh)]
                if st.layer == "met2" and not _clear(st.box, [v for v in vias if v not in own], 0.0):
                    raise ValueError(f"RBL shield at x = {x}: met2 {st.box} over a via")
                if st.layer == "met1" and not _clear(st.box, m1, M2_SP - 1e-6):
                    raise ValueError(f"RBL shield at x = {x}: met1 {st.box} closer than m1.2 to a met1")
            straps.extend(new)
    return edges


def _nwell_right(cell: Cell) -> float:
    from umtile.tech.layers import gds
    ld = gds("nwell")
    return max(max(p[0] for p in s.pts) for s in cell.shapes if s.ld == ld) / 1000


# ---------------------------------------------------------------- the bank

@dataclass
class Bank:
    name: str
    top: Cell | None
    blocks: list[Block]
    straps: list[Strap]
    ports: list[str]
    spice: str
    missing: list[str]                 # blocks not placed: the bank_area point is partial
    unrouted: list[str] = field(default_factory=list)   # signals left as bank ports instead of routed

    def block(self, name: str) -> Block:
        return next(b for b in self.blocks if b.name == name)

    def corner(self) -> Box:
        """The corner under the WWL column, empty of blocks (only the hold
        loop's VNEG route and the NWISO tie cross it): x from the decoder's
        right edge (its predecode block, the widest part) to the left edge of
        the blocks under the array (write-driver row, sense-amp row, reference
        divider), y from the lowest of those blocks' bottoms to the WWL
        column's bottom."""
        dec, wwl = self.block("decoder"), self.block("wwl")
        under = [b for b in self.blocks if b.name in ("write_driver", "sense_amp", "ref_div")]
        y0 = min(b.bbox()[1] for b in under)
        return dec.bbox()[2], y0, min(b.bbox()[0] for b in under), wwl.bbox()[1]

    def area(self) -> tuple[float, float, float]:
        x0, y0, x1, y1 = self.top.bbox()
        return snap(x1 - x0), snap(y1 - y0), round((x1 - x0) * (y1 - y0), 3)


GAP_DEC = 2.0       # decoder right edge to the RWL column (SEL / SELB via stacks)
GAP_ARR = 1.0       # WWL column right edge to the array ring (RWL via stacks)


def place(lib: Library, straps: list) -> tuple[list[Block], list[int]]:
    """The placement list (blocks, and the straps between them appended to
    ``straps``) and the rows whose SEL could not be routed (``_route_sel``)."""
    from umtile.cells.gc3t import GC3T
    H = GC3T().pitch()[1]
    arr = array_block(lib)
    ax0, ay0, ax1, ay1 = arr.bbox()                   # the ring's outer edge
    wwl = wwl_block(lib, snap(ax0 - GAP_ARR))
    _word_line_straps(arr, wwl, "WWL", straps)
    wdr = write_driver_block(lib, snap(ay0 - GAP))
    _bit_line_straps(arr, wdr, straps)
    # RWL column left of the WWL column, its nwell at Magic's nwell.7 from the DNW
    dnw_x0 = wwl.x + wwl.cell.params["dnw"]["dnw"][0]
    probe = rwl_column(Library("probe"), mirror_x=False)
    xr = snap(dnw_x0 - DNW_NWELL - 0.10 - _nwell_right(probe.insts[0].cell))
    rwl = rwl_block(lib, xr)
    dec = decoder_block(lib, snap(rwl.bbox()[0] - GAP_DEC), H)
    blocks = [arr, wwl, rwl, wdr, dec]
    _route_rwl(arr, wwl, rwl, straps, H)
    unrouted = _route_sel(dec, rwl, wwl, straps, H)
    for r in unrouted:              # the WWL driver's input stays a port of its own
        wwl.nets[f"SEL_r{r}"] = f"WSEL_r{r}"
    _route_vdd(arr, wwl, rwl, wdr, dec, straps, H)
    _tie_pwiso(wwl, straps)
    return blocks, unrouted


def _tie_pwiso(wwl: Block, straps: list) -> None:
    """The WWL column's isolated p-well (PWISO: the body of N4, N_a and N5,
    its li1 pin on N4's tap in row 0) to VNEG, the level the driver holds in
    it (the benches set PWISO = VNEG): mcon on the tap's li -> met1 onto the
    column's VNEG spine beside it (the met1 between them is asserted empty).
    The p-well stays its own net inside the column (its LVS still catches a
    missing deep n-well: PWISO would join the substrate, VSS)."""
    key = ("PWISO",)
    _l, pb = wwl.pin("PWISO")
    _l, vp = wwl.pin("VNEG")
    cx, cy = mid(pb)
    m = (snap(min(cx - 0.145, vp[0])), snap(cy - 0.115), snap(max(cx + 0.145, vp[2])), snap(cy + 0.115))
    near = [b for b in wwl.flat("met1") if not _clr(m, [b], 0.14)
            and not (b[0] >= vp[0] - 1e-6 and b[2] <= vp[2] + 1e-6)]
    if near:
        raise ValueError(f"PWISO tie {m}: met1 of another net within 0.14 um: {near}")
    wwl.nets["PWISO"] = "VNEG"
    straps.append(Strap(key, "mcon", _b(cx, cy, 0.17, 0.17)))
    straps.append(Strap(key, "met1", m))


def _route_rwl(arr: Block, wwl: Block, rwl: Block, straps: list, H: float) -> None:
    """RWL_r<k>: the RWL column's output (met1, right edge) -> stack to met3 ->
    met3 over the WWL column (on a mid-row line y', clear of the SEL landing)
    -> stack down in the gap before the array ring -> met1 onto the array's
    RWL row wire."""
    xs = snap(rwl.bbox()[2] + 0.60)
    xa = snap(wwl.bbox()[2] + GAP_ARR / 2)
    for r in range(ROWS):
        key = ("RWL", r)
        _l, ob = rwl.pin(f"RWL_r{r}")
        _l, ab = arr.pin(f"RWL_r{r}")
        if abs(ob[1] - ab[1]) > 1e-9 or abs(ob[3] - ab[3]) > 1e-9:
            raise ValueError(f"RWL_r{r}: RWL driver pin {ob} not level with the array's {ab}")
        y = mid(ob)[1]
        straps.append(Strap(key, "met1", (ob[0], ob[1], snap(xs + 0.2), ob[3])))
        stack(straps, key, xs, y, "met1", "met3")
        yl = _line_y(r, H, avoid=[y, mid(wwl.pin(f"SEL_r{r}")[1])[1]])
        vwire(straps, key, "met3", xs, y, yl)
        hwire(straps, key, "met3", xs, xa, yl)
        vwire(straps, key, "met3", xa, yl, y)
        stack(straps, key, xa, y, "met1", "met3")
        straps.append(Strap(key, "met1", (snap(xa - 0.2), ab[1], snap(ab[0] + 0.30), ab[3])))


def _line_y(r: float, H: float, avoid: list[float], clear: float = 0.70) -> float:
    """A met3 line height in row band r, >= ``clear`` from each y in ``avoid``
    and 0.40 inside the band (neighbouring rows' lines 0.3 apart or more)."""
    lo, hi = snap(r * H + 0.40), snap((r + 1) * H - 0.40)
    best, y = None, lo
    while y <= hi + 1e-9:
        d = min(abs(y - a) for a in avoid)
        if d >= clear and (best is None or abs(y - (lo + hi) / 2) < abs(best - (lo + hi) / 2)):
            best = y
        y = snap(y + 0.05)
    if best is None:
        raise ValueError(f"row {r}: no met3 line height clear of {avoid}")
    return best


def _route_sel(dec: Block, rwl: Block, wwl: Block, straps: list, H: float) -> list[int]:
    """SELB_r<k>: decoder output track -> extended past the decoder's edge ->
    stack to met3 -> met3 into the RWL column -> stack down to the RWL
    driver's input (li pad).
    SEL_r<k>: decoder output track -> extended past the decoder's edge ->
    stack to met4 -> met4 over the RWL column and the WWL column's deep
    n-well region -> stack down (met3, via2) onto the WWL driver's SEL track,
    where ``via2_on_track`` finds room for a via2.  Returns the rows where it
    found none (their SEL stays a pair of bank ports, see ``build``)."""
    xe = snap(dec.x + dec.cell.params["row_width"])   # the row tiles' right edge (outputs)
    x_sel, x_selb = snap(xe + 0.50), snap(xe + 1.60)
    unrouted = []
    for rd in range(ROWS):
        r = rd                                         # the bank row the decoder row drives
        _l, sb = dec.pin(f"SEL_r{rd}")
        _l, bb = dec.pin(f"SELB_r{rd}")
        ys, yb = mid(sb)[1], mid(bb)[1]
        s = 1 if ys > yb else -1                       # pads pushed away from the other track
        # SEL (only where the WWL column's SEL track has room for a via2)
        try:
            # odd rows 1.5 um further in: the landings of a mirrored row pair
            # face each other across the row edge (met3/met4 pads 0.42 apart)
            cx, cy, pad = via2_on_track(wwl, f"SEL_r{r}", shift=1.5 if r % 2 else 0.0)
        except ValueError:
            unrouted.append(r)
        else:
            key = ("SEL", r)
            straps.append(Strap(key, "met2", (xe, sb[1], snap(x_sel + 0.1), sb[3])))
            yp = snap(ys + s * 0.10)
            stack(straps, key, x_sel, yp, "met2", "met4")
            straps.append(Strap(key, "met2", pad))
            stack(straps, key, cx, cy, "met2", "met4", lo_pad=False)
            hwire(straps, key, "met4", x_sel, cx, yp)
            vwire(straps, key, "met4", cx, yp, cy)
        # SELB: track extension, stack to met3, met3 to the RWL input, stack down
        key = ("SELB", r)
        straps.append(Strap(key, "met2", (xe, bb[1], snap(x_selb + 0.1), bb[3])))
        yq = snap(yb - s * 0.10)
        stack(straps, key, x_selb, yq, "met2", "met3")
        _l, ib = rwl.pin(f"IN_r{r}")
        ix, iy = mid(ib)
        # met2 pad right of the input (the tile's VDD met2 runs on its left)
        vx = snap(ix + 0.31)
        straps.append(Strap(key, "met1", _b(ix, iy, 0.26, 0.32)))
        straps.append(Strap(key, "mcon", _b(ix, iy, 0.17, 0.17)))
        straps.append(Strap(key, "via", _b(ix, iy, 0.15, 0.15)))
        straps.append(Strap(key, "met2", (snap(ix - 0.13), snap(iy - 0.16), snap(vx + 0.24), snap(iy + 0.16))))
        straps.append(Strap(key, "via2", _b(vx, iy, 0.20, 0.20)))
        straps.append(Strap(key, "met3", _b(vx, iy, *PAD["met3"])))
        # the jog as wide as the pad: no same-net notch between pad and wire
        w3, h3 = PAD["met3"][0] / 2, WIRE["met3"] / 2
        straps.append(Strap(key, "met3", (snap(x_selb - w3), snap(min(yq, iy) - h3), snap(x_selb + w3),
                                          snap(max(yq, iy) + h3))))
        hwire(straps, key, "met3", x_selb, vx, iy)
    return unrouted


def _route_vdd(arr, wwl, rwl, wdr, dec, straps: list, H: float) -> None:
    """VDD: a met3 bus under the array ring (the WWL column's VDD spine and the
    write-driver row's VDD strap) and one above the rows (the decoder's VDD
    spine, the RWL column's VDD wire, the WWL column's VDD spine)."""
    key = ("VDD",)
    _l, vb = wdr.pin("VDD")
    ybus = snap(vb[3] + 0.6)
    vx = mid(vb)[0]
    straps.append(Strap(key, "met2", (vb[0], vb[1], vb[2], ybus)))
    stack(straps, key, vx, ybus, "met2", "met3")
    _l, sp = wwl.pin("VDD")                            # met1 spine, row 0
    sx = mid(sp)[0]
    straps.append(Strap(key, "met1", (sp[0], ybus, sp[2], snap(sp[1] + 0.3))))
    stack(straps, key, sx, ybus, "met1", "met3")
    hwire(straps, key, "met3", sx, vx, ybus)
    # top bus: above the last row
    top = snap(ROWS * H)
    ytop = snap(top + 1.10)
    straps.append(Strap(key, "met1", (sp[0], snap(top - 0.3), sp[2], ytop)))
    stack(straps, key, sx, ytop, "met1", "met3")
    _l, rp = rwl.pin("VDD")                            # met2 column wire
    rx = mid(rp)[0]
    straps.append(Strap(key, "met2", (rp[0], snap(top - 0.3), rp[2], ytop)))
    stack(straps, key, rx, ytop, "met2", "met3")
    _l, dp = dec.pin("VDD")                            # met1 spine, pin on the top row
    dx = mid(dp)[0]
    straps.append(Strap(key, "met1", (dp[0], snap(top - 0.3), dp[2], ytop)))
    stack(straps, key, dx, ytop, "met1", "met3")
    hwire(straps, key, "met3", dx, sx, ytop)
    # NWISO (the WWL column's deep n-well ring, li1 pin on its bottom side) to VDD,
    # as the benches bias it: li -> met3 stack, met3 down to the lower bus
    _l, nb = wwl.pin("NWISO")
    nx, ny = mid(nb)
    kn = ("NWISO",)
    stack(straps, kn, nx, ny, "li1", "met3")
    vwire(straps, kn, "met3", nx, ny, ybus)
    hwire(straps, kn, "met3", nx, sx, ybus)
    wwl.nets["NWISO"] = "VDD"


# nets joined inside the bank that stay bank ports: the hold level (the loop drives
# it; a pin to observe it, and the benches force it with the loop cut out, ``netlists``)
EXPORTED = frozenset({"VNEG"})
TIMER_OUT = ("WEN", "REN", "WEB", "WD", "PREB", "PARK", "ENB", "SAE")


def build(lib: Library, name: str = "bank16x16", fault: str | None = None) -> Bank:
    """The bank: blocks placed, straps drawn, netlist written.  ``fault``
    (planted faults for the tests): 'short_bl' (WBL_c0 and WBL_c1 joined by a
    met2 bridge under the array ring), 'open_wwl' (the WWL_r5 strap left
    out), 'spacing' (a met2 tab on the WBL_c0 strap 0.10 um from WBL_c1's:
    under m2.2, 0.14), 'open_vneg' (the met3 run of the hold loop's VNEG
    route under the decoder left out: the loop's output apart from the WWL
    column's VNEG); several joined by '+' (e.g. 'open_wwl+open_vneg')."""
    straps: list[Strap] = []
    blocks, unrouted_sel = place(lib, straps)
    arr = blocks[0]
    missing, unrouted = [], []
    if unrouted_sel:
        unrouted.append(f"decoder SEL -> WWL driver SEL on rows {sorted(unrouted_sel)}: the WWL column's SEL "
                        "met2 track has met2 tracks 0.40 um above and below over its whole length, no "
                        "room for a via2 (bank ports SEL_r<k> = decoder outputs, WSEL_r<k> = driver inputs)")
    stub = Bank(name, None, blocks, straps, [], "", [])
    for fn, what in ((sense_amp_row, "sense-amp row"), (timer_block, "control timer"),
                     (hold_loop_block, "hold loop (pump, oscillator, level detector, reservoir MIM)")):
        b = fn(lib, stub)
        if b is None:
            missing.append(what)
        else:
            blocks.extend(b if isinstance(b, list) else [b])
    if any(b.name == "timer" for b in blocks):
        unrouted.append("control timer outputs: bank ports " + ", ".join(f"T_{n}" for n in TIMER_OUT)
                        + " of their own, not wired to the decoder's EN / WE, the write-driver row's WEB, "
                        "the WWL column's WD_r<k>, the read row's PREB / PARK / SAE or the divider's ENB "
                        "(those stay bank ports, driven by the pattern and standby benches): the decoder's EN "
                        "would take WEN or REN (a gate not drawn) and WE a write level, and the bank has one "
                        "WD_r<k> per row where the timer has one WD; the timer's CLK, RD, WR are bank inputs")

    names = {b.name for b in blocks}
    if {"write_driver", "sense_amp"} <= names:
        _rbl_shields(arr, stub.block("write_driver"), stub.block("sense_amp"), straps)

    ay0 = arr.bbox()[1]
    for f in (fault.split("+") if fault else []):
        if f == "open_wwl":
            straps = [s for s in straps if s.key != ("WWL", 5)]
        elif f == "open_vneg":
            n = len(straps)
            straps = [s for s in straps if s.key != ("VNEG", "loop", "h")]
            assert len(straps) == n - 1, "open_vneg: the VNEG run under the decoder not found"
        elif f == "short_bl":
            _l, a = arr.pin("WBL_c0")
            _l, b = arr.pin("WBL_c1")
            straps.append(Strap(("fault",), "met2", (a[2], snap(ay0 - 0.6), b[0], snap(ay0 - 0.3))))
        elif f == "spacing":
            _l, b = arr.pin("WBL_c1")
            s = next(s for s in straps if s.key == ("WBL", 0))
            straps.append(Strap(("fault",), "met2", (s.box[2], snap(ay0 - 0.6), snap(b[0] - 0.10),
                                                     snap(ay0 - 0.3))))
        else:
            raise ValueError(f"unknown fault {f!r}")

    top = lib.new_cell(name)
    for b in blocks:
        lib.add(b.cell)
        top.place(b.cell, b.x, b.y, rot=b.rot, mirror_x=b.mirror)
    for s in straps:
        top.rect(s.layer, *s.box)

    # bank ports: every block net that is not joined between blocks inside the bank
    # (and not a block's local net), and the EXPORTED nets
    count: dict[str, int] = {}
    for b in blocks:
        for p in b.ports():
            count[b.net(p)] = count.get(b.net(p), 0) + 1
    shared = {"VDD", "VSS"}
    internal = {n for n, k in count.items() if k > 1 and n not in shared} - EXPORTED
    local = {b.net(p) for b in blocks for p in b.local}
    ports, where, lines = [], {}, []
    for b in blocks:
        nets = [b.net(p) for p in b.ports()]
        lines.append(f"X{b.name} {' '.join(nets)} {b.subckt}")
        for p, n in zip(b.ports(), nets):
            if n not in internal and n not in local and n not in where and p in b.cell.pins:
                where[n] = (b, p)
                ports.append(n)
    for n in ports:
        b, p = where[n]
        layer, box = b.pin(p)
        top.pin(n, layer, box, draw=layer not in ("pwell", "nwell"))
    x0, y0, x1, y1 = top.bbox()
    top.rect("prBoundary", x0, y0, x1, y1, purpose="boundary")
    body = merge_subckts([b.spice for b in blocks])
    spice = (f"* {name}: 16x16 gc3t bank, generated by umtile.bank\n{body}\n"
             + subckt(name, ports, lines))
    return Bank(name, top, blocks, straps, ports, spice, missing, unrouted)


def merge_subckts(texts: list[str]) -> str:
    """The blocks' netlist texts as one: each .subckt once (blocks built from
    the same cells repeat them, e.g. the array's gc3t cell in the timer's
    replica column); a name defined twice with different bodies is an error."""
    seen: dict[str, str] = {}
    out: list[str] = []
    for text in texts:
        cur: list[str] | None = None
        name = None
        for ln in text.strip().splitlines():
            t = ln.split()
            if cur is None and t[:1] and t[0].lower() == ".subckt":
                cur, name = [ln], t[1]
                continue
            if cur is not None:
                cur.append(ln)
                if t[:1] and t[0].lower() == ".ends":
                    body = "\n".join(cur)
                    if name in seen:
                        if seen[name] != body:
                            raise ValueError(f"two different subcircuits named {name}")
                    else:
                        seen[name] = body
                        out.append(body)
                    cur = None
                continue
            out.append(ln)
    return "\n".join(out)


def write(out: Path, fault: str | None = None, name: str = "bank16x16") -> tuple:
    """GDS and netlist of the bank into ``out``: (gds, spice, Bank)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lib = Library(name)
    bank = build(lib, name, fault)
    g = lib.write(out / f"{name}.gds")
    sp = out / f"{name}.spice"
    sp.write_text(bank.spice)
    return g, sp, bank


# ---------------------------------------------------------------- sign-off and the area row

def signoff(gds: Path, spice: Path, cell: str, out: Path, pex: bool = True, log=None) -> dict:
    """Magic drc(full), KLayout (feol, beol, offgrid), netgen LVS and (``pex``)
    Magic extraction with capacitances of the whole bank; each stage timed.
    The kit's density deck runs too (the bank is the finished tile)."""
    import time
    from umtile.signoff.drc import klayout_density, klayout_drc, magic_drc
    from umtile.signoff.lvs import lvs
    say = log or (lambda *_: None)
    res = {}
    for k, fn in (("magic", lambda: magic_drc(gds, cell, out, record=True)),
                  ("klayout", lambda: klayout_drc(gds, cell, out, feol=True, beol=True, offgrid=True,
                                                  record=True)),
                  ("lvs", lambda: lvs(gds, cell, spice, outdir=out, record=True)),
                  ("density", lambda: klayout_density(gds, cell, out))):
        t = time.time()
        res[k] = fn()
        say(f"{k:14s} {time.time() - t:7.1f} s  {res[k].summary()}")
    if pex:
        from umtile.signoff.pex import pex as run_pex
        t = time.time()
        r = run_pex(gds, cell, out, flat=True)      # flattened first: docs/hand_analysis.md section 27
        res["pex"] = r
        say(f"{'extraction':14s} {time.time() - t:7.1f} s  {r.netlist}: {r.n_devices} devices, "
            f"{r.n_caps} capacitors, {r.total_cap_fF:.0f} fF")
    return res


def save_area(bank: Bank) -> Path:
    """The bank_area row's point (build/results/bank/bank_area.json): the
    bounding box of the bank as placed, marked ``partial`` (with the list)
    only while a block is missing (``Bank.missing``; the spec checker never
    passes a partial point).  Signals left as bank ports (``Bank.unrouted``)
    do not make the area partial: they are listed in the point beside it."""
    from umtile import sim
    w, h, a = bank.area()
    blocks = {}
    names = [b.name for b in bank.blocks]
    for b in bank.blocks:
        x0, y0, x1, y1 = b.bbox()
        blocks[b.name] = round((x1 - x0) * (y1 - y0), 1)
    pt = {"corner": "tt", "temp": 27.0, "view": "schematic", "value": round(a, 1),
          "width_um": w, "height_um": h, "partial": bool(bank.missing), "missing": bank.missing,
          "unrouted": bank.unrouted,
          "note": ("bounding box of the bank as placed: " + ", ".join(b.name for b in bank.blocks)
                   + (". Not yet in it: " + "; ".join(bank.missing) if bank.missing else "")),
          "blocks_bbox_um2": blocks, "source": "umtile.bank"}
    if all(n in names for n in ("decoder", "write_driver", "wwl")):
        x0, y0, x1, y1 = bank.corner()
        pt["corner_under_wwl_um"] = [snap(x1 - x0), snap(y1 - y0)]
    return sim.save("bank/bank_area", {"points": [pt], "unit": "um2"})


# ---------------------------------------------------------------- netlists for the benches

def netlists(out: Path | None = None, name: str = "bank16x16", pex: bool = True,
             rebuild: bool = False) -> dict:
    """The bank's two netlists as the benches (umtile.bank.pattern, .standby)
    run them: {'schematic': the LVS reference netlist netgen matches
    (``<out>/<name>.spice``), 'extracted': Magic's extraction of the same GDS
    with capacitances (``<out>/<name>.pex.spice``, only with ``pex``)}, each
    cut by ``bench_cut`` (``<out>/<name>.bench.spice``,
    ``<out>/<name>.pex.bench.spice``); built (and extracted) when missing or
    with ``rebuild``."""
    from umtile import sim
    out = Path(out or sim.BUILD / "bank")
    sp, px = out / f"{name}.spice", out / f"{name}.pex.spice"
    if rebuild or not sp.is_file() or (pex and not px.is_file()):
        g, sp, _bank = write(out, name=name)
        if pex:
            from umtile.signoff.pex import pex as run_pex
            px = run_pex(g, name, out, flat=True).netlist   # as signoff()
    res = {"schematic": (sp, out / f"{name}.bench.spice")}
    if pex:
        res["extracted"] = (px, out / f"{name}.pex.bench.spice")
    for v, (src, dst) in res.items():
        tmp = dst.with_name(f".{dst.name}.{os.getpid()}")
        tmp.write_text(bench_cut(src.read_text(), name, v))
        tmp.replace(dst)                  # atomic: a concurrent bench never reads half a file
    return {v: dst for v, (_src, dst) in res.items()}


LOOP_CELL = "hold_loop_blk"      # umtile.periph.hold_layout.loop_block's cell
TIMER_IN = ("CLK", "RD", "WR")


def bench_cut(text: str, name: str = "bank16x16", view: str = "schematic") -> str:
    """The bank's netlist as the pattern and standby benches run it: the
    hold loop cut out and the timer idle, everything else as built.

    * the hold loop: its oscillator runs free (it clocks the detector), so
      with it a transient bench would resolve every oscillator period of a
      10 ms hold and a DC operating point would sit the ring at its
      metastable point; the benches force VNEG (a bank port, ``EXPORTED``)
      from a source instead, and the standby bench adds the loop's own
      measured current.  Schematic: its instance line goes; extracted (flat):
      every device and capacitor on a node inside the loop's instance
      (Magic's ``<cell>_0/`` prefix) goes; a device of the loop whose
      terminals are all bank nets (the reservoir MIM, VNEG / VSS) stays;
    * the timer's inputs CLK, RD, WR tied to VSS (the timer at rest, as in a
      hold: its leakage stays in the standby current) and taken off the
      port list; its outputs T_<name> stay ports, left open by the benches."""
    import re
    from umtile.periph._net import subckt_header
    i, j, ports = subckt_header(text, name)
    lines = text.splitlines()
    body_end = next(k for k in range(j, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends")
    body = lines[j:body_end]
    tie = set(TIMER_IN)
    sub = lambda ln: " ".join("VSS" if t in tie else t for t in ln.split())
    if view == "schematic":
        keep, skip = [], False
        for ln in body:
            if ln.startswith("+"):
                if not skip:
                    keep.append(ln)
                continue
            skip = ln.split()[:1] == ["Xhold_loop"]
            if not skip:
                keep.append(sub(ln) if ln.startswith("Xtimer ") else ln)
        if len(keep) == len(body):
            raise ValueError("bench_cut: no hold loop instance (Xhold_loop) in the bank")
    else:
        pre = f"{LOOP_CELL}_0/"
        keep, cut = [], 0
        for ln in body:
            t = ln.split()
            if t[:1] and t[0][:1] in "XC":
                nodes = t[1:3] if t[0][0] == "C" else \
                    t[1:next(k for k, v in enumerate(t) if v.startswith("sky130_fd_pr__"))]
                if any(nd.startswith(pre) for nd in nodes):
                    cut += 1
                    continue
            keep.append(sub(ln) if any(x in ln.split() for x in tie) else ln)
        if not cut:
            raise ValueError(f"bench_cut: no node of the hold loop ({pre}...) in the extraction")
    head = [f".subckt {name} " + " ".join(p for p in ports if p not in tie)]    # one line, as ``subckt`` writes it
    note = f"* bench cut (umtile.bank.bench_cut): hold loop out, timer inputs {', '.join(TIMER_IN)} at VSS"
    return "\n".join(lines[:i] + [note] + head + keep + lines[body_end:]) + "\n"
