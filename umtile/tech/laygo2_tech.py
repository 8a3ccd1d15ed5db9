"""Our laygo2 technology for sky130A, built from the numbers of
``umtile.tech.layers`` (layer map from the kit's .lyp, rules from the kit's
DRC decks) - no laygo2 tech files, no kit cells.

    from umtile.tech.laygo2_tech import tech
    t = tech()                          # one shared instance
    t.grids["placement"]                # laygo2 PlacementGrid, li1 x met1 track pitch
    t.grids["route_li1_met1"]           # laygo2 RoutingGrid: li1 vertical, met1 horizontal, mcon
    t.grids["route_met1_met2"]          # met2 vertical, met1 horizontal, via
    t.grids["route_met2_met3"]          # met2 vertical, met3 horizontal, via2
    t.templates["via_mcon"]             # laygo2 NativeInstanceTemplate (drawn by t.cells[...])
    tmpl = t.register(cell)             # any umtile Cell (e.g. a MosRow tile) as a template

Units
-----
laygo2 works on integers; here one unit is 1 nm = 0.001 um = the database
unit of our GDS writer (``umtile.layout.gds.DBU``).  ``nm(um)`` and
``um(nm)`` convert.  Every track, width and via size below is a multiple of
the 5 nm manufacturing grid.

Routing pitches (``PITCH``, ``pitch_derivation()``)
---------------------------------------------------
A track pitch is the smallest one (on the 5 nm grid) at which a wire on one
track and a via landing pad on the next track keep the layer's spacing::

    pitch = max(width, widest pad across the wire) / 2 + width / 2 + spacing

with the pads of the vias landing on that layer, the one-direction (larger)
enclosure laid along the wire.  From the kit's rules this gives li1 0.34,
met1 0.34 (via landing pad 0.26 across: via.1a + 2 x via.4a), met2 0.35 (via2
landing pad 0.28 across: via2.1a + 2 x via2.4) and met3 0.615 (via2 pad 0.33:
via2.1a + 2 x m3.4) um.  The kit's standard-cell tech LEF uses 0.46 (met2)
and 0.68 (met3), conventions of the standard-cell router, not rule minima;
``lef_pitches()`` reads them and the tests check every derived pitch is at or
below them.  Two vias on *adjacent* tracks at the same place do not fit
(pad to pad needs one more pitch step): the router staggers them.

Wire directions follow the kit's LEF: li1 vertical, met1 horizontal, met2
vertical, met3 horizontal.  All tracks start at 0 (``x = i * pitch``).

Where laygo2 (0.6.9) falls short, and klayout.db is used instead
-----------------------------------------------------------------
* **GDS export.**  laygo2's exporters write 1 nm as 1 um and drop pin labels;
  designs are written by ``umtile.layout.laygo2_export`` through our
  klayout.db writer (``umtile.layout.gds``, dbu 0.001 um, pin text on
  ``.pin`` and ``.label`` for Magic/netgen).
* **Cells.**  laygo2 places templates but does not draw devices or via
  cells; every template here names a cell drawn by our writer
  (``Laygo2Tech.cells``): via cells below, primitives through ``register``.
  laygo2 sees only their bounding box and pins.
* **Design rules.**  laygo2 grids carry widths and pitches but no spacing,
  enclosure or area rule: pitches and pads are derived here, and every
  design is signed off by Magic and the kit's KLayout deck (``umtile.signoff``).
* **Rounding.**  ``RoutingGrid.route`` halves widths with ``int(width / 2)``;
  all widths here are even in nm, so nothing is lost (checked at build).
* **Transforms.**  laygo2's GDS path ignores instance transforms; the
  converter maps R0/MX/MY/R180/R90/R270 onto klayout transformations.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

import laygo2.object.database as ldb
from laygo2.object.grid import (CircularMapping, CircularMappingArray, OneDimGrid,
                                PlacementGrid, RoutingGrid)
from laygo2.object.physical import Pin as LPin
from laygo2.object.template import NativeInstanceTemplate

from . import pdk_dir
from .layers import GRID, rule

UNIT = 0.001            # um per laygo2 integer unit (= our GDS dbu)
LIBNAME = "umtile"      # laygo2 library name of every template


def nm(v: float) -> int:
    """Microns to laygo2 units (nm); refuses values off the 5 nm grid."""
    n = int(round(v / UNIT))
    if abs(n * UNIT - v) > 1e-9 or n % round(GRID / UNIT):
        raise ValueError(f"{v} um is off the {GRID} um grid")
    return n


def um(n) -> float:
    return round(float(n) * UNIT, 6)


def _snap_up(v: float) -> float:
    return round(math.ceil(round(v / GRID, 6)) * GRID, 6)


# ---------------------------------------------------------------- layers and vias

@dataclass(frozen=True)
class Metal:
    name: str           # kit layer name
    width: float        # min width (um)
    space: float        # min spacing (um)
    direction: str      # 'vertical' or 'horizontal'
    area: float         # min area (um^2)


@dataclass(frozen=True)
class ViaDef:
    name: str           # template name
    cut: str            # kit layer of the cut
    size: float         # cut size (square, exact)
    bottom: str
    bot_enc: float      # enclosure all round
    bot_enc1: float     # enclosure one direction (laid along the bottom wire)
    top: str
    top_enc: float
    top_enc1: float

    def pad(self, layer: str, along: str) -> tuple[float, float]:
        """(x, y) size of the landing pad on ``layer`` whose wires run ``along``."""
        e, e1 = (self.bot_enc, self.bot_enc1) if layer == self.bottom else (self.top_enc, self.top_enc1)
        across, length = self.size + 2 * e, self.size + 2 * e1
        return (length, across) if along == "horizontal" else (across, length)


METALS = {
    "li1": Metal("li1", rule("li.1"), rule("li.3"), "vertical", rule("li.6")),
    "met1": Metal("met1", rule("m1.1"), rule("m1.2"), "horizontal", rule("m1.6")),
    "met2": Metal("met2", rule("m2.1"), rule("m2.2"), "vertical", rule("m2.6")),
    "met3": Metal("met3", rule("m3.1"), rule("m3.2"), "horizontal", rule("m3.6")),
}

VIAS = {
    # li1 must cover mcon (ct.4: no enclosure); met1 m1.4 all round, m1.5 one direction
    "via_mcon": ViaDef("via_mcon", "mcon", rule("ct.1"), "li1", 0.0, 0.0,
                       "met1", rule("m1.4"), rule("m1.5")),
    "via_via1": ViaDef("via_via1", "via", rule("via.1a"), "met1", rule("via.4a"), rule("via.5a"),
                       "met2", rule("m2.4"), rule("m2.5")),
    "via_via2": ViaDef("via_via2", "via2", rule("via2.1a"), "met2", rule("via2.4"), rule("via2.4a"),
                       "met3", rule("m3.4"), rule("m3.4")),
}


def _pads_on(layer: str) -> list[tuple[str, float]]:
    """(via, pad size across the wire) of every via landing on ``layer``."""
    m = METALS[layer]
    out = []
    for v in VIAS.values():
        if layer in (v.bottom, v.top):
            px, py = v.pad(layer, m.direction)
            out.append((v.name, px if m.direction == "vertical" else py))
    return out


def pitch_derivation(layer: str) -> dict:
    m = METALS[layer]
    pads = _pads_on(layer)
    widest = max([m.width] + [p for _, p in pads])
    p = _snap_up(widest / 2 + m.width / 2 + m.space)
    return {"layer": layer, "width": m.width, "space": m.space, "pads": pads,
            "widest": widest, "pitch": max(p, _snap_up(m.width + m.space))}


PITCH = {name: pitch_derivation(name)["pitch"] for name in METALS}


def lef_pitches() -> dict[str, float]:
    """PITCH of li1/met1/met2/met3 in the kit's standard-cell tech LEF along
    each layer's routing direction (of 'PITCH x y' the x pitch for a vertical
    layer, the y pitch for a horizontal one), for comparison only."""
    p = pdk_dir() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not p.is_file():
        return {}
    out = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", p.read_text(), re.S | re.M):
        pm = re.search(r"^\s*PITCH\s+([0-9.]+)(?:\s+([0-9.]+))?", m.group(2), re.M)
        if m.group(1) in METALS and pm:
            vertical = METALS[m.group(1)].direction == "vertical"
            out[m.group(1)] = float(pm.group(1) if vertical or not pm.group(2) else pm.group(2))
    return out


# ---------------------------------------------------------------- the technology

def _cm(values, dtype=int):
    return CircularMapping(np.array(values, dtype=dtype) if dtype is not object else values, dtype=dtype)


class Laygo2Tech:
    """Grids, via templates and the cells drawing them (see module doc)."""

    def __init__(self):
        from ..layout.gds import Cell   # our writer's cells draw every template
        self.Cell = Cell
        self.pitch = dict(PITCH)
        self.cells: dict[str, Cell] = {}
        self.templates = ldb.TemplateLibrary(LIBNAME)
        self.grids = ldb.GridLibrary(LIBNAME)
        for v in VIAS.values():
            self.templates.append(self._via_template(v))
        self._build_grids()

    # -- vias
    def _via_template(self, v: ViaDef) -> NativeInstanceTemplate:
        c = self.Cell(f"umtile_{v.name}")
        h = v.size / 2
        c.rect(v.cut, -h, -h, h, h)
        boxes = []
        for layer in (v.bottom, v.top):
            px, py = v.pad(layer, METALS[layer].direction)
            boxes.append(c.rect(layer, -px / 2, -py / 2, px / 2, py / 2))
        self.cells[v.name] = c
        x0 = min(b[0] for b in boxes)
        y0 = min(b[1] for b in boxes)
        x1 = max(b[2] for b in boxes)
        y1 = max(b[3] for b in boxes)
        t = NativeInstanceTemplate(libname=LIBNAME, cellname=v.name,
                                   bbox=np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]]), pins=None)
        return t

    # -- grids
    def _axis(self, name: str, pitch: float) -> OneDimGrid:
        return OneDimGrid(name=name, scope=[0, nm(pitch)], elements=[0])

    def _routing(self, name: str, vlayer: str, hlayer: str, via: str) -> RoutingGrid:
        mv, mh = METALS[vlayer], METALS[hlayer]
        for m in (mv, mh):
            if nm(m.width) % 2:
                raise ValueError(f"{m.name} width {m.width} is odd in nm (laygo2 halves it)")
        tv = self.templates[via]
        pv = VIAS[via].pad(vlayer, "vertical")[1]      # pad length along the vertical wire
        ph = VIAS[via].pad(hlayer, "horizontal")[0]
        obj = lambda v: CircularMapping(np.array([v], dtype=object), dtype=object)
        return RoutingGrid(
            name=name,
            vgrid=self._axis(f"{name}_x", self.pitch[vlayer]),
            hgrid=self._axis(f"{name}_y", self.pitch[hlayer]),
            vwidth=_cm([nm(mv.width)]), hwidth=_cm([nm(mh.width)]),
            vextension=_cm([nm(mv.width) // 2]), hextension=_cm([nm(mh.width) // 2]),
            vextension0=_cm([nm(_snap_up(pv / 2))]), hextension0=_cm([nm(_snap_up(ph / 2))]),
            vlayer=obj([vlayer, "drawing"]), hlayer=obj([hlayer, "drawing"]),
            pin_vlayer=obj([vlayer, "pin"]), pin_hlayer=obj([hlayer, "pin"]),
            viamap=CircularMappingArray(elements=np.array([[tv]], dtype=object), dtype=object),
            xcolor=obj(None), ycolor=obj(None),
            primary_grid="horizontal",
        )

    def _build_grids(self):
        pl = PlacementGrid(name="placement", vgrid=self._axis("placement_x", self.pitch["li1"]),
                           hgrid=self._axis("placement_y", self.pitch["met1"]))
        fine = PlacementGrid(name="placement_mfg", vgrid=self._axis("mfg_x", GRID),
                             hgrid=self._axis("mfg_y", GRID))
        for g in (pl, fine,
                  self._routing("route_li1_met1", "li1", "met1", "via_mcon"),
                  self._routing("route_met1_met2", "met2", "met1", "via_via1"),
                  self._routing("route_met2_met3", "met2", "met3", "via_via2")):
            self.grids.append(g)

    @property
    def track(self) -> tuple[float, float]:
        """(x, y) pitch of the placement grid = li1 (vertical) x met1 (horizontal)
        tracks; pass it to ``MosRow.on_grid`` / ``Cell3T.on_grid``."""
        return (self.pitch["li1"], self.pitch["met1"])

    # -- primitives as templates
    def register(self, cell, name: str | None = None) -> NativeInstanceTemplate:
        """Make a template of one of our cells (e.g. a MosRow tile): bbox = its
        tile box (or drawn bbox), pins = its pins on ``<layer>.pin``.  Cell
        names are one per parameter set: registering the same cell object
        again returns its template; another object under the same name is
        refused (as ``Library.add`` does)."""
        name = name or cell.name
        old = self.cells.get(name)
        if old is not None:
            if old is not cell:
                raise ValueError(f"another cell is registered as {name}")
            return self.templates[name]
        t = cell.params.get("tile") if isinstance(cell.params, dict) else None
        if t is not None:
            bbox = [[0, 0], [nm(t.width), nm(t.height)]]
        else:
            b = cell.bbox()
            bbox = [[nm(b[0]), nm(b[1])], [nm(b[2]), nm(b[3])]]
        pins = {}
        for pn, p in cell.pins.items():
            x0, y0, x1, y1 = p.box
            pins[pn] = LPin(xy=np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]]),
                            layer=[p.layer, "pin"], netname=pn, name=pn)
        tmpl = NativeInstanceTemplate(libname=LIBNAME, cellname=name, bbox=np.array(bbox), pins=pins)
        self.templates.append(tmpl)
        self.cells[name] = cell
        return tmpl


@lru_cache(maxsize=1)
def tech() -> Laygo2Tech:
    """The shared technology instance."""
    return Laygo2Tech()


def on_track(grid, box) -> tuple[int, int] | None:
    """Grid indices (m, n) of the centre of ``box`` (um, as our pins) if it is
    a point of ``grid`` (a laygo2 grid: vertical x tracks, horizontal y
    tracks), else None."""
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    ix, iy = int(round(cx / UNIT)), int(round(cy / UNIT))
    if abs(ix * UNIT - cx) > 1e-9 or abs(iy * UNIT - cy) > 1e-9:
        return None
    m, n = grid.vgrid == ix, grid.hgrid == iy
    if m is None or n is None:
        return None
    return int(m), int(n)
