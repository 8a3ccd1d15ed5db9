"""Tile conventions shared by the tiling primitives (mos_row, wells, ring,
frame, tiling).

A *tile* is a cell with a boundary box ``(0, 0)-(width, height)`` (drawn on
``prBoundary``) that can be placed next to copies of itself, or of its mirror
image, with the boundaries touching, and stay DRC-clean:

* every shape that is not meant to join its neighbour keeps at least half its
  layer's spacing from each boundary edge (``MARGIN``), so two tiles facing
  each other - or a tile facing its own mirror image - are at full spacing;
* shapes meant to join (row or column wires, tap strips, implant and nwell
  fills) run exactly to the edge and merge with the neighbour's copy;
* implants (nsdm/psdm) and, for p-type tiles, the nwell fill the whole tile,
  so implant and well edges of neighbours coincide with no notch or sliver.

The tile's metadata is kept in ``cell.params['tile']`` (``TileInfo``): its
size, its pins with their *scope* (how abutment joins them in an array) and
its SPICE subcircuit, so that an array's netlist follows by construction.

Pin scopes:
  ``row``    the pin's wire crosses the left/right edges: one net per array row
  ``col``    crosses the top/bottom edges: one net per array column
  ``global`` one net for the whole array (e.g. a supply joined by abutment or
             through the substrate taps)
  ``local``  its own net per instance
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..layout.gds import Box, Cell, snap, snap_up
from ..tech.layers import GRID, rule


def half(v: float) -> float:
    """Half a spacing, rounded up to the grid."""
    return snap_up(v / 2)


# Edge margins: half each layer's spacing (so facing copies are at full
# spacing).  p-diffusion and n-tap need the nwell enclosure instead (the well
# ends at the tile edge when nothing abuts).
MARGIN = {
    "diff": half(rule("difftap.3")),
    "tap": half(rule("difftap.3")),
    "poly": half(rule("poly.2")),
    "licon1": half(rule("licon.2")),
    "li1": half(rule("li.3")),
    "mcon": half(rule("ct.2")),
    "met1": half(rule("m1.2")),
    "via": half(rule("via.2")),
    "met2": half(rule("m2.2")),
    "npc": half(rule("npc.1")),      # npc spacing equals its width (0.27)
}
MARGIN_NWELL_ENC = max(rule("difftap.8"), rule("difftap.10"))


@dataclass
class TileInfo:
    width: float
    height: float
    pins: dict[str, str]                 # pin name -> scope, in subckt port order
    spice: str                           # .subckt text of this cell
    mirror_rows: bool = False            # tile rows mirrored (odd rows flipped in y)
    mirror_cols: bool = False            # tile columns mirrored (odd columns flipped in x)
    pin_layer: dict[str, str] = field(default_factory=dict)
    extra: dict = field(default_factory=dict)


def tile_info(cell: Cell) -> TileInfo:
    t = cell.params.get("tile")
    if not isinstance(t, TileInfo):
        raise ValueError(f"cell {cell.name} is not a tile (no params['tile'])")
    return t


class Pen:
    """Draw into ``cell`` with an offset (dx, dy); returns absolute boxes."""

    def __init__(self, cell: Cell, dx: float = 0.0, dy: float = 0.0):
        self.cell, self.dx, self.dy = cell, dx, dy

    def rect(self, layer, x0, y0, x1, y1) -> Box:
        return self.cell.rect(layer, snap(x0 + self.dx), snap(y0 + self.dy),
                              snap(x1 + self.dx), snap(y1 + self.dy))

    def box(self, b: Box) -> Box:
        return (snap(b[0] + self.dx), snap(b[1] + self.dy), snap(b[2] + self.dx), snap(b[3] + self.dy))


def layer_bbox(cell: Cell, layers=None) -> dict[str, Box]:
    """Per-layer bounding boxes (microns) of a cell's own drawing shapes."""
    from ..tech.layers import gds
    names = {}
    for name in MARGIN:
        names[gds(name)] = name
    out: dict[str, list] = {}
    for s in cell.shapes:
        n = names.get(s.ld)
        if n is None or (layers is not None and n not in layers):
            continue
        xs = [p[0] for p in s.pts]
        ys = [p[1] for p in s.pts]
        b = out.setdefault(n, [min(xs), min(ys), max(xs), max(ys)])
        b[0], b[1] = min(b[0], min(xs)), min(b[1], min(ys))
        b[2], b[3] = max(b[2], max(xs)), max(b[3], max(ys))
    return {k: tuple(v * 0.001 for v in b) for k, b in out.items()}


def boundary_for(cell: Cell, margins: dict[str, float] | None = None) -> Box:
    """Smallest box (on grid) holding every own shape with its edge margin."""
    m = dict(MARGIN)
    m.update(margins or {})
    x0 = y0 = math.inf
    x1 = y1 = -math.inf
    for name, b in layer_bbox(cell).items():
        g = m[name]
        x0, y0 = min(x0, b[0] - g), min(y0, b[1] - g)
        x1, y1 = max(x1, b[2] + g), max(y1, b[3] + g)
    if x0 == math.inf:
        raise ValueError(f"{cell.name}: nothing drawn")
    return (math.floor(round(x0 / GRID, 6)) * GRID, math.floor(round(y0 / GRID, 6)) * GRID,
            snap_up(x1), snap_up(y1))


def shift(cell: Cell, dx: float, dy: float) -> None:
    """Move every own shape/text/instance of ``cell`` by (dx, dy) microns."""
    from ..layout.gds import to_dbu
    ix, iy = to_dbu(dx), to_dbu(dy)
    for s in cell.shapes:
        s.pts = [(x + ix, y + iy) for x, y in s.pts]
    for t in cell.texts:
        t.x += ix
        t.y += iy
    for i in cell.insts:
        i.x += ix
        i.y += iy
    for p in cell.pins.values():
        b = p.box
        p.box = (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy))


def fill(cell: Cell, width: float, height: float, implant: str | None = None,
         nwell: bool = False) -> None:
    """Implant and/or nwell over the whole tile, plus the prBoundary box."""
    if implant:
        cell.rect(implant, 0, 0, width, height)
    if nwell:
        cell.rect("nwell", 0, 0, width, height)
    cell.rect("prBoundary", 0, 0, width, height, purpose="boundary")


def subckt(name: str, ports, body_lines) -> str:
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body_lines, ".ends"]) + "\n"
