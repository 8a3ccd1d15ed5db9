"""Tile one cell into an array by abutment, with the array's netlist built
from the same placement (LVS by construction).

    lib = Library("top")
    arr = array(lib, cell, rows=4, cols=4)            # mirrored as the cell says
    spice = netlist(arr)                               # cell + array subcircuits

Each instance is a hierarchical GDS instance of ``cell`` (a tile, see
``umtile.prim.tile``).  Odd rows are mirrored about x when the tile mirrors
in rows (``TileInfo.mirror_rows``), odd columns about y when it mirrors in
columns; ``mirror=`` overrides ('none', 'rows', 'cols', 'both').

Net names follow the pins' scopes: ``row`` -> ``P_r<row>``, ``col`` ->
``P_c<col>``, ``global`` -> ``P``, ``local`` -> ``P_r<row>_c<col>``.  Each net
gets one port label in the array cell (on a copy of a pin shape of one
instance), so the array's extracted netlist has the same ports as its
schematic.

With ``taps=TapStrip(...)`` tap-strip columns are placed at the left, right
and every ``tap_every`` columns (default: the latch-up pitch from
``wells.lu_columns``).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..layout.gds import Box, Cell, Library, snap, to_dbu
from .tile import TileInfo, subckt, tile_info
from .wells import TapStrip, lu_columns


def xform(box: Box, x: float, y: float, rot: int = 0, mirror_x: bool = False) -> Box:
    """A child's box in the parent for an instance at (x, y) (see Cell.place)."""
    t = kdb.Trans(rot // 90, mirror_x, to_dbu(x), to_dbu(y))
    b = t * kdb.Box(to_dbu(box[0]), to_dbu(box[1]), to_dbu(box[2]), to_dbu(box[3]))
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


def placement(w: float, h: float, x: float, y: float, flip_y: bool, flip_x: bool):
    """(x, y, rot, mirror_x) placing a w*h tile's box at (x, y), flipped as asked."""
    if flip_x and flip_y:
        return snap(x + w), snap(y + h), 180, False
    if flip_y:
        return x, snap(y + h), 0, True
    if flip_x:
        return snap(x + w), y, 180, True
    return x, y, 0, False


def net_name(pin: str, scope: str, r: int, c: int) -> str:
    return {"row": f"{pin}_r{r}", "col": f"{pin}_c{c}", "global": pin}.get(scope, f"{pin}_r{r}_c{c}")


@dataclass
class Port:
    layer: object
    box: Box


def expose(parent: Cell, child: Cell, at: tuple, pin: str, net: str) -> Port:
    """Label ``net`` in ``parent`` on a copy of ``child``'s pin shape for an
    instance placed at ``at`` = (x, y, rot, mirror_x)."""
    p = child.pins[pin]
    b = xform(p.box, *at)
    parent.pin(net, p.layer, b, draw=p.layer not in ("pwell", "nwell"))
    return Port(p.layer, b)


def _mirror(mirror, info: TileInfo) -> tuple[bool, bool]:
    if mirror is None:
        return info.mirror_rows, info.mirror_cols
    if isinstance(mirror, tuple):
        return bool(mirror[0]), bool(mirror[1])
    table = {"none": (False, False), "rows": (True, False), "cols": (False, True), "both": (True, True)}
    if mirror not in table:
        raise ValueError(f"mirror is one of {list(table)} or (rows, cols)")
    return table[mirror]


def array(lib: Library, cell: Cell, rows: int, cols: int, mirror=None, name: str | None = None,
          taps: TapStrip | None = None, tap_every: int | None = None) -> Cell:
    """``rows`` x ``cols`` copies of tile ``cell`` by abutment (see module doc)."""
    if rows < 1 or cols < 1:
        raise ValueError("rows, cols >= 1")
    info = tile_info(cell)
    mr, mc = _mirror(mirror, info)
    W, H = info.width, info.height
    name = name or f"{cell.name}_a{rows}x{cols}"
    lib.add(cell)
    strip = None
    if taps is not None:
        if abs(taps.height - H) > 1e-9:
            raise ValueError(f"tap strip height {taps.height} != row pitch {H}")
        strip = taps.cell(lib)
        sw = tile_info(strip).width
        k = tap_every or lu_columns(W, sw)
    xs, strips, x = [], [], 0.0
    if strip:
        strips.append(x)
        x = snap(x + sw)
    for c in range(cols):
        xs.append(x)
        x = snap(x + W)
        if strip and ((c + 1) % k == 0 or c == cols - 1):
            strips.append(x)
            x = snap(x + sw)
    arr = lib.new_cell(name)
    ports: dict[str, Port] = {}
    lines = []
    for r in range(rows):
        fy = mr and r % 2 == 1
        y = snap(r * H)
        for c in range(cols):
            at = placement(W, H, xs[c], y, fy, mc and c % 2 == 1)
            arr.place(cell, *at[:2], rot=at[2], mirror_x=at[3])
            nets = []
            for pin, scope in info.pins.items():
                net = net_name(pin, scope, r, c)
                nets.append(net)
                if net not in ports and pin in cell.pins:
                    ports[net] = expose(arr, cell, at, pin, net)
            lines.append(f"X_r{r}_c{c} {' '.join(nets)} {cell.name}")
        if strip:
            sinfo = tile_info(strip)
            for i, sx in enumerate(strips):
                at = placement(sw, H, sx, y, fy, False)
                arr.place(strip, *at[:2], rot=at[2], mirror_x=at[3])
                nets = []
                for pin, scope in sinfo.pins.items():
                    net = net_name(pin, scope, r, i)
                    nets.append(net)
                    if net not in ports:
                        ports[net] = expose(arr, strip, at, pin, net)
                lines.append(f"X_t{r}_{i} {' '.join(nets)} {strip.name}")
    missing = [n for n in dict.fromkeys(n for ln in lines for n in ln.split()[1:-1]) if n not in ports]
    if missing:
        del lib.cells[name]
        raise ValueError(f"nets with no pin shape to label: {missing}")
    width, height = x, snap(rows * H)
    arr.rect("prBoundary", 0, 0, width, height, purpose="boundary")
    arr.params = {
        "tile": TileInfo(width, height, {n: "global" for n in ports}, subckt(name, list(ports), lines),
                         extra={"rows": rows, "cols": cols, "pitch": (W, H), "x": xs, "strips": strips,
                                "mirror": (mr, mc)}),
        "ports": ports,
    }
    return arr


def netlist(cell: Cell) -> str:
    """SPICE text of ``cell`` and every tile below it (children first, once each)."""
    out: list[str] = []
    seen: set[str] = set()

    def visit(c: Cell):
        if c.name in seen:
            return
        seen.add(c.name)
        for ch in c.children():
            visit(ch)
        t = c.params.get("tile") if isinstance(c.params, dict) else None
        if isinstance(t, TileInfo):
            out.append(t.spice)
        elif isinstance(c.params, dict) and "spice" in c.params:
            out.append(c.params["spice"])

    visit(cell)
    return "\n".join(out)


def compose(lib: Library, name: str, parts) -> Cell:
    """One block from already-built blocks placed side by side (no rotation):
    ``parts`` = [(cell, x, y), ...], each cell with ``params['ports']`` (as
    ``array`` makes).  Nets of the same name join (e.g. a driver column's
    WWL_r0 and the array's WWL_r0, which meet by abutment); the block's
    netlist instances each part's subcircuit."""
    blk = lib.new_cell(name)
    ports: dict[str, Port] = {}
    lines = []
    for i, (cell, x, y) in enumerate(parts):
        lib.add(cell)
        blk.place(cell, x, y)
        for net, p in cell.params["ports"].items():
            if net not in ports:
                b = xform(p.box, x, y)
                blk.pin(net, p.layer, b, draw=p.layer not in ("pwell", "nwell"))
                ports[net] = Port(p.layer, b)
        lines.append(f"X{i} {' '.join(tile_info(cell).pins)} {cell.name}")
    x0, y0, x1, y1 = blk.bbox()
    blk.params = {"tile": TileInfo(snap(x1 - x0), snap(y1 - y0), {n: "global" for n in ports},
                                   subckt(name, list(ports), lines)),
                  "ports": ports}
    return blk
