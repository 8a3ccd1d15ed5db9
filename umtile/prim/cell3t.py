"""A small three-transistor test tile (gain-cell style), to prove the tiling:

    M1  write:  WBL -[WWL]- SN           (nfet)
    M2  read:   VSS -[SN]-  x1           (nfet, series stack with M3)
    M3  select: x1  -[RWL]- RBL          (nfet)

Drawing (one tile, rows mirrored in the array)::

    met1 WWL track                 (row wire, full width)
    met1 RWL track                 (row wire, full width)
    gate pads: WWL | SN | RWL      (li; SN joined by met1 to M1's SN column)
    diffusion: [WBL|WWL|SN]  [VSS|SN|x1|RWL|RBL]   (two MosRows)
    p-tap band + li VSS rail       (full width, centred on the bottom edge:
                                    shared by the mirrored row below)
    met2 WBL and RBL               (column wires, full height)

Not a kit bitcell: drawn here from the rule table like every other primitive.
``Cell3T().on_grid(track)`` is the same tile with every pin centred on a
track-grid point (see ``MosRow.on_grid``).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..layout.gds import Cell, Library, snap, snap_up
from ..tech.layers import rule
from .mos_row import LIC, MosRow, fmt
from .tile import MARGIN, TileInfo, subckt
from .wells import TAP_W, draw_tap

IMP_ENC = rule("nsd.5a")
DIFFTAP_SP = rule("difftap.3")
DIFF_SP = rule("difftap.3")
CT = rule("ct.1")
M1_ENC = rule("m1.4")
M1_ENC1 = rule("m1.5")
M1_W = rule("m1.1")
M1_SP = rule("m1.2")
M1_AREA = rule("m1.6")
VIA = rule("via.1a")
VIA_M1 = rule("via.4a")
VIA_M1_1 = rule("via.5a")
VIA_M2 = rule("m2.4")
VIA_M2_1 = rule("m2.5")

M1_TRACK = snap_up(CT + 2 * M1_ENC)               # met1 track width holding an mcon
M2_W = snap_up(VIA + 2 * VIA_M2)                   # met2 column wire holding a via
M1_PAD_W = snap_up(max(CT + 2 * M1_ENC, VIA + 2 * VIA_M1))
M1_PAD_H = snap_up(max(CT + 2 * M1_ENC1, VIA + 2 * VIA_M1_1, M1_AREA / M1_PAD_W))


def via_stack(c: Cell, cx: float, cy: float, m2: bool = True) -> None:
    """mcon (+ via) centred at (cx, cy) with its met1 landing pad."""
    c.rect("mcon", snap(cx - CT / 2), snap(cy - CT / 2), snap(cx + CT / 2), snap(cy + CT / 2))
    c.rect("met1", snap(cx - M1_PAD_W / 2), snap(cy - M1_PAD_H / 2), snap(cx + M1_PAD_W / 2), snap(cy + M1_PAD_H / 2))
    if m2:
        c.rect("via", snap(cx - VIA / 2), snap(cy - VIA / 2), snap(cx + VIA / 2), snap(cy + VIA / 2))


@dataclass(frozen=True)
class Cell3T:
    w: float = 0.42
    l: float = 0.15
    track: tuple = ()        # (px, py): on-grid tile (see on_grid); () = compact

    def on_grid(self, track) -> "Cell3T":
        """The tile with every pin centred on a point of the track grid
        ``(i*px, j*py)`` (e.g. the li1/met1 pitch of ``umtile.tech.laygo2_tech``):
        both MOS rows on-grid (``MosRow.on_grid``), the row wires WWL/RWL
        centred on y tracks, the bit-line columns WBL/RBL on x tracks, width
        and height even track multiples (so the full-width/-height wires'
        centres are on the grid too, and arrays keep the grid)."""
        t = (float(track), float(track)) if isinstance(track, (int, float)) else tuple(map(float, track))
        return Cell3T(self.w, self.l, t)

    @property
    def name(self) -> str:
        g = f"_g{fmt(self.track[0])}x{fmt(self.track[1])}" if self.track else ""
        return f"cell3t_w{fmt(self.w)}_l{fmt(self.l)}{g}"

    @property
    def m1(self) -> MosRow:
        r = MosRow.shared("n", self.w, self.l, ("WBL", "SN"), ("WWL",))
        return r.on_grid(self.track) if self.track else r

    @property
    def m23(self) -> MosRow:
        r = MosRow.shared("n", self.w, self.l, ("VSS", "x1", "RBL"), ("SN", "RWL"),
                          contacted=(True, False, True))
        return r.on_grid(self.track) if self.track else r

    PORTS = ("WBL", "RBL", "WWL", "RWL", "VSS")

    def spice(self, name: str | None = None) -> str:
        lines = self.m1.device_lines("XM1_", body="VSS") + self.m23.device_lines("XM23_", body="VSS")
        return subckt(name or self.name, self.PORTS, lines)

    def cell(self, lib: Library | None = None) -> Cell:
        if lib is None:
            return self._draw(Cell(self.name))
        return lib.cached(self.name, self._draw)

    def _draw(self, c: Cell) -> Cell:
        if self.track:
            return self._draw_grid(c)
        # the tap band straddles the bottom edge: mirrored rows share it
        tap_y0, tap_y1 = snap(-TAP_W / 2), snap(TAP_W / 2)
        psdm_top = snap(tap_y1 + IMP_ENC)
        dy = snap_up(max(tap_y1 + DIFFTAP_SP, psdm_top + IMP_ENC))
        x1 = MARGIN["diff"]
        g1 = self.m1.draw(c, x1, dy)
        x2 = snap(g1.diff[2] + DIFF_SP)
        g2 = self.m23.draw(c, x2, dy)
        wt = snap_up(g2.diff[2] + MARGIN["diff"])

        # SN: M1's SN column -> met1 -> the SN gate pad of M23
        sn_col, sn_pad = g1.pins["SN"], g2.pins["SN"]
        cx_col = (sn_col[0] + sn_col[2]) / 2
        cy_col = snap((sn_col[1] + sn_col[3]) / 2 - CT / 2) + CT / 2
        via_stack(c, cx_col, cy_col, m2=False)
        pad_cy = snap((sn_pad[1] + sn_pad[3]) / 2 - CT / 2) + CT / 2
        pad_cx = (sn_pad[0] + sn_pad[2]) / 2
        via_stack(c, pad_cx, pad_cy, m2=False)
        hw = M1_PAD_W / 2
        sn_top = snap(pad_cy + M1_PAD_H / 2)
        c.rect("met1", snap(cx_col - hw), snap(cy_col), snap(cx_col + hw), sn_top)
        sn_wire = c.rect("met1", snap(cx_col - hw), snap(pad_cy - M1_PAD_H / 2), snap(pad_cx + hw), sn_top)

        # row tracks: RWL then WWL above the gate pads, met1, full width
        t1 = snap_up(sn_top + M1_SP)
        t2 = snap(t1 + M1_TRACK + M1_SP)
        tracks = {}
        for net, t, g in (("RWL", t1, g2), ("WWL", t2, g1)):
            pad = g.pins[net]
            tracks[net] = c.rect("met1", 0, t, wt, snap(t + M1_TRACK))
            my = snap(t + M1_ENC)
            c.rect("mcon", pad[0], my, pad[2], snap(my + CT))
            c.rect("li1", pad[0], pad[1], pad[2], snap(my + CT))
        top_li = snap(t2 + M1_ENC + CT)
        ht = snap_up(max(t2 + M1_TRACK + MARGIN["met1"], top_li + MARGIN["li1"]))

        # column wires: WBL / RBL on met2 over their contact columns, full height
        cols = {}
        for net, g in (("WBL", g1), ("RBL", g2)):
            s = g.pins[net]
            cx = (s[0] + s[2]) / 2
            cy = snap((s[1] + s[3]) / 2 - CT / 2) + CT / 2
            via_stack(c, cx, cy)
            cols[net] = c.rect("met2", snap(cx - M2_W / 2), 0, snap(cx + M2_W / 2), ht)

        # own taps: p-tap band centred on the bottom edge (shared with the
        # mirrored row below and the neighbours left/right) with the VSS li rail
        draw_tap(c, (0, tap_y0, wt, tap_y1), "p", li=False)
        rail = c.rect("li1", 0, snap(-LIC / 2), wt, snap(LIC / 2))
        vss = g2.pins["VSS"]
        c.rect("li1", vss[0], rail[1], vss[2], vss[3])
        c.rect("psdm", -IMP_ENC, -psdm_top, snap(wt + IMP_ENC), psdm_top)
        c.rect("nsdm", 0, psdm_top, wt, ht)
        c.rect("prBoundary", 0, 0, wt, ht, purpose="boundary")

        c.pin("WBL", "met2", cols["WBL"], draw=False)
        c.pin("RBL", "met2", cols["RBL"], draw=False)
        c.pin("WWL", "met1", tracks["WWL"], draw=False)
        c.pin("RWL", "met1", tracks["RWL"], draw=False)
        c.pin("VSS", "li1", rail, draw=False)
        scopes = {"WBL": "col", "RBL": "col", "WWL": "row", "RWL": "row", "VSS": "global"}
        c.params = {"tile": TileInfo(wt, ht, scopes, self.spice(c.name), mirror_rows=True,
                                     extra={"tracks": {k: (v[1], v[3]) for k, v in tracks.items()},
                                            "vss_rail": (rail[1], rail[3]), "sn_wire": sn_wire,
                                            "tap": (tap_y0, tap_y1), "psdm_top": psdm_top,
                                            "diff_y": (dy, dy + self.w)})}
        return c

    def _draw_grid(self, c: Cell) -> Cell:
        """On-grid variant of ``_draw`` (same plan, every pin centre on a track point)."""
        from .mos_row import _up
        px, py = self.track
        tap_y0, tap_y1 = snap(-TAP_W / 2), snap(TAP_W / 2)
        psdm_top = snap(tap_y1 + IMP_ENC)
        dy_min = max(tap_y1 + DIFFTAP_SP, psdm_top + IMP_ENC)
        yc = _up(dy_min + snap_up(self.w / 2), py)          # contact strips' track
        # where each row's diffusion lies relative to its first column
        probe = Cell("probe")
        d1 = self.m1.draw(probe).diff
        d23 = self.m23.draw(probe).diff
        x1 = _up(MARGIN["diff"] - d1[0], px)
        g1 = self.m1.draw(c, x1, yc)
        x2 = _up(g1.diff[2] + DIFF_SP - d23[0], px)
        g2 = self.m23.draw(c, x2, yc)
        wt = _up(g2.diff[2] + MARGIN["diff"], 2 * px)

        # SN: M1's SN column -> met1 -> the SN gate pad of M23
        sn_col, sn_pad = g1.pins["SN"], g2.pins["SN"]
        cx_col, cy_col = _mid(sn_col)
        pad_cx, pad_cy = _mid(sn_pad)
        via_stack(c, cx_col, cy_col, m2=False)
        via_stack(c, pad_cx, pad_cy, m2=False)
        hw = M1_PAD_W / 2
        sn_top = snap(pad_cy + M1_PAD_H / 2)
        c.rect("met1", snap(cx_col - hw), snap(cy_col), snap(cx_col + hw), sn_top)
        sn_wire = c.rect("met1", snap(cx_col - hw), snap(pad_cy - M1_PAD_H / 2), snap(pad_cx + hw), sn_top)

        # row tracks RWL, WWL: met1 centred on y tracks, two tracks apart
        t1 = _up(sn_top + M1_SP + M1_TRACK / 2, py)
        t2 = _up(t1 + M1_TRACK + M1_SP, py)
        tracks = {}
        top_li = 0.0
        for net, t, g in (("RWL", t1, g2), ("WWL", t2, g1)):
            pad = g.pins[net]
            tracks[net] = c.rect("met1", 0, snap(t - M1_TRACK / 2), wt, snap(t + M1_TRACK / 2))
            c.rect("mcon", pad[0], snap(t - CT / 2), pad[2], snap(t + CT / 2))
            c.rect("li1", pad[0], pad[1], pad[2], snap(t + CT / 2))
            top_li = max(top_li, snap(t + CT / 2))
        ht = _up(max(t2 + M1_TRACK / 2 + MARGIN["met1"], top_li + MARGIN["li1"]), 2 * py)

        # column wires on x tracks, full height
        cols = {}
        for net, g in (("WBL", g1), ("RBL", g2)):
            cx, cy = _mid(g.pins[net])
            via_stack(c, cx, cy)
            cols[net] = c.rect("met2", snap(cx - M2_W / 2), 0, snap(cx + M2_W / 2), ht)

        draw_tap(c, (0, tap_y0, wt, tap_y1), "p", li=False)
        rail = c.rect("li1", 0, snap(-LIC / 2), wt, snap(LIC / 2))
        vss = g2.pins["VSS"]
        c.rect("li1", vss[0], rail[1], vss[2], vss[3])
        c.rect("psdm", -IMP_ENC, -psdm_top, snap(wt + IMP_ENC), psdm_top)
        c.rect("nsdm", 0, psdm_top, wt, ht)
        c.rect("prBoundary", 0, 0, wt, ht, purpose="boundary")

        c.pin("WBL", "met2", cols["WBL"], draw=False)
        c.pin("RBL", "met2", cols["RBL"], draw=False)
        c.pin("WWL", "met1", tracks["WWL"], draw=False)
        c.pin("RWL", "met1", tracks["RWL"], draw=False)
        c.pin("VSS", "li1", rail, draw=False)
        scopes = {"WBL": "col", "RBL": "col", "WWL": "row", "RWL": "row", "VSS": "global"}
        c.params = {"tile": TileInfo(wt, ht, scopes, self.spice(c.name), mirror_rows=True,
                                     extra={"tracks": {k: (v[1], v[3]) for k, v in tracks.items()},
                                            "vss_rail": (rail[1], rail[3]), "sn_wire": sn_wire,
                                            "tap": (tap_y0, tap_y1), "psdm_top": psdm_top,
                                            "diff_y": (g1.diff[1], g1.diff[3]),
                                            "track": self.track})}
        return c


def _mid(b) -> tuple[float, float]:
    return snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2)


def demo(lib: Library, rows: int = 4, cols: int = 4, cell: "Cell3T | None" = None,
         name: str | None = None) -> Cell:
    """The test tile tiled rows x cols (rows mirrored), a pitch-matched driver
    column for WWL on its left (RWL fed through), and one p-tap ring around
    both.  The returned top cell's netlist is ``tiling.netlist(top)``."""
    from .frame import Driver, frame_column
    from .ring import ring_around
    from .tiling import array, compose
    from .tile import tile_info
    t = (cell or Cell3T()).cell(lib)
    arr = array(lib, t, rows, cols)
    col = frame_column(lib, Driver.for_tile(t, "WWL", through=("RWL",)), rows)
    blk = compose(lib, f"{t.name}_blk{rows}x{cols}", [(col, -tile_info(col).width, 0), (arr, 0, 0)])
    return ring_around(lib, blk, "p", net="VSS", name=name)
