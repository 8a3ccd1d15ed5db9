"""Our hierarchical GDS writer (on klayout.db).

Coordinates are microns; the file's database unit is 0.001 um and every
coordinate must sit on the 0.005 um manufacturing grid (checked on write).

    lib = Library("top")
    c = lib.new_cell("nfet_w0p42_l0p15_nf1")  # one cell per parameter set
    c.rect("li1", 0, 0, 0.17, 0.5)
    c.pin("D", "li1", (0, 0, 0.17, 0.5))        # pin shape + text on li1.pin, text on li1.label
    top = lib.new_cell("top")
    top.place(c, 1.0, 2.0, mirror_x=True)
    lib.write("build/x.gds")

Layer arguments are kit layer names ('met1', 'li1', 'diff', ...; aliases
'li', 'm1', 'licon'...) resolved through ``umtile.tech.layers.gds``, or an
explicit (layer, datatype) tuple.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

import klayout.db as kdb

from ..tech.layers import GRID, gds

DBU = 0.001  # um per database unit
_GRID_DBU = round(GRID / DBU)

Box = tuple[float, float, float, float]


def to_dbu(v: float) -> int:
    return int(round(v / DBU))


def snap(v: float, grid: float = GRID) -> float:
    """Round a micron value to the manufacturing grid."""
    return round(round(v / grid) * grid, 6)


def snap_up(v: float, grid: float = GRID) -> float:
    import math
    return round(math.ceil(round(v / grid, 6)) * grid, 6)


def _ld(layer, purpose: str) -> tuple[int, int]:
    if isinstance(layer, tuple):
        return layer
    return gds(layer, purpose)


@dataclass
class _Shape:
    ld: tuple[int, int]
    pts: list[tuple[int, int]]          # dbu; 2 points = box


@dataclass
class _Text:
    ld: tuple[int, int]
    text: str
    x: int
    y: int


@dataclass
class _Inst:
    cell: "Cell"
    x: int
    y: int
    rot: int           # degrees, multiple of 90
    mirror_x: bool     # mirror about the x axis (before rotation)


@dataclass
class Pin:
    name: str
    layer: object
    box: Box


class Cell:
    def __init__(self, name: str):
        if not name or any(ch.isspace() for ch in name):
            raise ValueError(f"bad cell name {name!r}")
        self.name = name
        self.shapes: list[_Shape] = []
        self.texts: list[_Text] = []
        self.insts: list[_Inst] = []
        self.pins: dict[str, Pin] = {}
        self.params: dict = {}

    # -- drawing (microns)
    def rect(self, layer, x0: float, y0: float, x1: float, y1: float, purpose: str = "drawing") -> Box:
        a, b, c, d = to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1))
        if a == c or b == d:
            raise ValueError(f"{self.name}: zero-area rect on {layer}: {(x0, y0, x1, y1)}")
        self.shapes.append(_Shape(_ld(layer, purpose), [(a, b), (c, d)]))
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def box(self, layer, box: Box, purpose: str = "drawing") -> Box:
        return self.rect(layer, *box, purpose=purpose)

    def polygon(self, layer, pts: Sequence[tuple[float, float]], purpose: str = "drawing") -> None:
        if len(pts) < 3:
            raise ValueError("polygon needs 3 points or more")
        self.shapes.append(_Shape(_ld(layer, purpose), [(to_dbu(x), to_dbu(y)) for x, y in pts]))

    def label(self, text: str, layer, x: float, y: float, purpose: str = "label") -> None:
        self.texts.append(_Text(_ld(layer, purpose), text, to_dbu(x), to_dbu(y)))

    def pin(self, name: str, layer, box: Box, draw: bool = True) -> Pin:
        """A port: the box on ``layer.pin`` with the name as text on
        ``layer.pin`` and ``layer.label`` (Magic reads the .pin text as a port);
        with ``draw`` the box is also drawn on ``layer.drawing``."""
        x0, y0, x1, y1 = box
        if draw:
            self.rect(layer, *box)
        self.rect(layer, *box, purpose="pin")
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        self.label(name, layer, cx, cy, purpose="pin")
        try:
            self.label(name, layer, cx, cy, purpose="label")
        except KeyError:       # layer without a .label purpose (e.g. tap, mcon)
            pass
        p = Pin(name, layer, (x0, y0, x1, y1))
        self.pins[name] = p
        return p

    def substrate_pin(self, name: str, box: Box) -> Pin:
        """A substrate port: the box on ``pwell.pin`` (122/16) with the name on
        ``pwell.pin`` and ``pwell.label`` (64/59). Magic reads it as a p-well
        port; outside deep n-well that is the substrate node, so the extracted
        subcircuit gets the substrate as pin ``name``. Nothing is drawn."""
        return self.pin(name, "pwell", box, draw=False)

    def place(self, child: "Cell", x: float = 0.0, y: float = 0.0, rot: int = 0,
              mirror_x: bool = False) -> "_Inst":
        if rot % 90:
            raise ValueError("rotation must be a multiple of 90 degrees")
        inst = _Inst(child, to_dbu(x), to_dbu(y), rot % 360, mirror_x)
        self.insts.append(inst)
        return inst

    def paste(self, other: "Cell", dx: float = 0.0, dy: float = 0.0,
              rename: dict[str, str | None] | None = None) -> None:
        """Copy ``other``'s own shapes and texts (flat, no instances) into this
        cell moved by (dx, dy).  Texts and pins are renamed through ``rename``
        (a name missing from it is kept; mapped to None the pin is dropped:
        its texts and its ``.pin`` box go, its drawn shape stays).  Pins kept
        are registered on this cell under the new name."""
        if other.insts:
            raise ValueError(f"paste: {other.name} has instances (flat cells only)")
        rename = rename or {}
        ox, oy = to_dbu(dx), to_dbu(dy)
        if ox % _GRID_DBU or oy % _GRID_DBU:
            raise ValueError(f"paste offset {(dx, dy)} off the {GRID} um grid")
        dropped = {n for n, v in rename.items() if v is None}
        drop_boxes = set()
        for n in dropped:
            p = other.pins.get(n)
            if p is not None:
                drop_boxes.add((_ld(p.layer, "pin"), tuple(to_dbu(v) for v in p.box)))
        for s in other.shapes:
            if len(s.pts) == 2:
                key = (s.ld, (s.pts[0][0], s.pts[0][1], s.pts[1][0], s.pts[1][1]))
                if key in drop_boxes:
                    continue
            self.shapes.append(_Shape(s.ld, [(x + ox, y + oy) for x, y in s.pts]))
        for t in other.texts:
            new = rename.get(t.text, t.text)
            if new is None:
                continue
            self.texts.append(_Text(t.ld, new, t.x + ox, t.y + oy))
        for n, p in other.pins.items():
            new = rename.get(n, n)
            if new is None:
                continue
            x0, y0, x1, y1 = p.box
            self.pins[new] = Pin(new, p.layer, (round(x0 + dx, 6), round(y0 + dy, 6),
                                                round(x1 + dx, 6), round(y1 + dy, 6)))

    # -- queries
    def bbox(self) -> Box:
        """Bounding box in microns over own shapes and placed children."""
        xs, ys = [], []
        for s in self.shapes:
            xs += [p[0] for p in s.pts]
            ys += [p[1] for p in s.pts]
        for i in self.insts:
            bx0, by0, bx1, by1 = i.cell.bbox()
            t = _trans(i)
            b = t * kdb.Box(to_dbu(bx0), to_dbu(by0), to_dbu(bx1), to_dbu(by1))
            xs += [b.left, b.right]
            ys += [b.bottom, b.top]
        if not xs:
            return (0.0, 0.0, 0.0, 0.0)
        return (min(xs) * DBU, min(ys) * DBU, max(xs) * DBU, max(ys) * DBU)

    def children(self) -> list["Cell"]:
        seen: dict[str, Cell] = {}
        for i in self.insts:
            seen.setdefault(i.cell.name, i.cell)
        return list(seen.values())


def _trans(i: _Inst) -> kdb.Trans:
    return kdb.Trans(i.rot // 90, i.mirror_x, i.x, i.y)


class Library:
    """A set of cells written to one GDS file."""

    def __init__(self, name: str = "umtile"):
        self.name = name
        self.cells: dict[str, Cell] = {}

    def new_cell(self, name: str) -> Cell:
        if name in self.cells:
            raise ValueError(f"cell {name} exists already")
        c = Cell(name)
        self.cells[name] = c
        return c

    def get(self, name: str) -> Cell | None:
        return self.cells.get(name)

    def cached(self, name: str, build) -> Cell:
        """Return cell ``name``, building it with ``build(cell)`` the first time
        (one cell per distinct parameter set)."""
        c = self.cells.get(name)
        if c is None:
            c = self.new_cell(name)
            build(c)
        return c

    def add(self, cell: Cell) -> Cell:
        """Add a cell (and its children) built elsewhere."""
        for ch in cell.children():
            self.add(ch)
        old = self.cells.get(cell.name)
        if old is not None and old is not cell:
            raise ValueError(f"two different cells named {cell.name}")
        self.cells[cell.name] = cell
        return cell

    def _all(self) -> list[Cell]:
        for c in list(self.cells.values()):
            self.add(c)
        return list(self.cells.values())

    def to_layout(self) -> kdb.Layout:
        ly = kdb.Layout()
        ly.dbu = DBU
        kcells: dict[str, kdb.Cell] = {}
        cells = self._all()
        for c in cells:
            kcells[c.name] = ly.create_cell(c.name)
        layer_idx: dict[tuple[int, int], int] = {}

        def li(ld):
            if ld not in layer_idx:
                layer_idx[ld] = ly.layer(kdb.LayerInfo(*ld))
            return layer_idx[ld]

        offgrid = []
        for c in cells:
            kc = kcells[c.name]
            for s in c.shapes:
                if any(v % _GRID_DBU for p in s.pts for v in p):
                    offgrid.append((c.name, s.ld, s.pts))
                if len(s.pts) == 2:
                    (a, b), (cc, d) = s.pts
                    kc.shapes(li(s.ld)).insert(kdb.Box(a, b, cc, d))
                else:
                    kc.shapes(li(s.ld)).insert(kdb.Polygon([kdb.Point(x, y) for x, y in s.pts]))
            for t in c.texts:
                kc.shapes(li(t.ld)).insert(kdb.Text(t.text, kdb.Trans(t.x, t.y)))
            for i in c.insts:
                if i.x % _GRID_DBU or i.y % _GRID_DBU:
                    offgrid.append((c.name, "instance", i.cell.name, (i.x, i.y)))
                kc.insert(kdb.CellInstArray(kcells[i.cell.name].cell_index(), _trans(i)))
        if offgrid:
            raise ValueError(f"off-grid ({GRID} um) coordinates: {offgrid[:5]}")
        return ly

    def write(self, path: str | Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ly = self.to_layout()
        opt = kdb.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_libname = self.name
        ly.write(str(path), opt)
        return path


def copy_shapes(top: "Cell", tile: "Cell", f) -> None:
    """Copy a tile's shapes flat into top, each point through f (dbu -> dbu),
    boxes kept as (lower-left, upper-right); the tile's prBoundary stays out."""
    from umtile.tech.layers import gds
    bnd = gds("prBoundary", "boundary")
    for s in tile.shapes:
        if s.ld == bnd:
            continue
        pts = [f(*p) for p in s.pts]
        if len(pts) == 2:
            (a, b), (c, d) = pts
            pts = [(min(a, c), min(b, d)), (max(a, c), max(b, d))]
        top.shapes.append(_Shape(s.ld, pts))
