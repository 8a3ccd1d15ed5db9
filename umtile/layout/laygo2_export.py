"""laygo2 Design -> our klayout.db GDS writer (instead of laygo2's exporters,
which write 1 nm as 1 um and drop pin labels).

    from umtile.tech.laygo2_tech import tech
    from umtile.layout.laygo2_export import to_cell, schematic
    t = tech()
    dsn = laygo2.object.database.Design("top", libname="umtile")
    ... place t.register(cell).generate(...), route on t.grids[...] ...
    lib = Library("top")
    top = to_cell(dsn, lib, t)              # a Cell of our writer; lib.write("build/x.gds")
    spice = schematic(dsn, t, ports=[...])  # the design's netlist from instance pin nets

Units: laygo2 integers are nanometres (``laygo2_tech.UNIT``); they become
microns here and the writer stores them at dbu 0.001 um, so 1 laygo2 unit =
1 database unit, and anything off the 5 nm grid is refused by the writer.

What is converted:

* ``Rect`` -> a box on its layer/purpose, grown by its h/v extensions (as
  laygo2 means them: a wire's centre line plus half its width);
* ``Pin`` -> our ``Cell.pin``: the box on ``<layer>.pin`` with the net name
  as text on ``.pin`` and ``.label`` (Magic and netgen read these), the box
  also drawn on the layer (``draw_pins``);
* ``Text`` -> a label;
* ``Instance`` (arrays too) -> a hierarchical instance of the template's cell
  (``Laygo2Tech.cells``), transforms R0/MX/MY/R180/R90/R270;
* ``VirtualInstance`` -> its native elements flattened (rects; its pins are
  drawn but not labelled: only the design's own pins are ports).
"""
from __future__ import annotations

from typing import Mapping

import numpy as np

import laygo2.object.physical as lp
from laygo2.util import transform as ltf

from .gds import Cell, Library

_UNIT = 0.001

# laygo2 transform -> (rotation in degrees, mirror about x before rotation)
TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False),
              "R90": (90, False), "R270": (270, False)}


def _um(v) -> float:
    return round(float(v) * _UNIT, 6)


def _box(xy) -> tuple[float, float, float, float]:
    xy = np.asarray(xy)
    x0, x1 = sorted((xy[0][0], xy[1][0]))
    y0, y1 = sorted((xy[0][1], xy[1][1]))
    return _um(x0), _um(y0), _um(x1), _um(y1)


def _cells(cells) -> Mapping[str, Cell]:
    return cells.cells if hasattr(cells, "cells") else cells


def _rect_xy(r: lp.Rect, mxy=np.array([0, 0]), mtf: str = "R0"):
    xy = np.sort(np.asarray(r.xy), axis=0)
    ext = np.array([[-r.hextension, -r.vextension], [r.hextension, r.vextension]])
    return mxy + np.dot(xy + ext, ltf.Mt(mtf).T)


def _layer(obj) -> tuple[str, str]:
    lay = list(np.asarray(obj.layer).tolist())
    return str(lay[0]), str(lay[1]) if len(lay) > 1 else "drawing"


def _pins(p: lp.Pin):
    if p.elements is None:
        return [p]
    return [e for _, e in np.ndenumerate(p.elements) if e is not None]


def to_cell(design, lib: Library, cells, name: str | None = None, draw_pins: bool = True) -> Cell:
    """Convert a laygo2 ``Design`` into a new cell of ``lib`` (named after the
    design unless ``name``).  ``cells`` maps template cell names to our cells
    (a ``Laygo2Tech`` or a dict)."""
    table = _cells(cells)
    top = lib.new_cell(name or design.cellname or design.name)
    for oname, obj in design.items():
        cls = obj.__class__
        if cls is lp.Rect:
            lay, purpose = _layer(obj)
            top.rect(lay, *_box(_rect_xy(obj)), purpose=purpose)
        elif cls is lp.Pin:
            lay, purpose = _layer(obj)
            for e in _pins(obj):
                net = e.netname or e.name or oname
                top.pin(str(net), lay, _box(e.xy), draw=draw_pins)
        elif cls is lp.Text:
            lay, purpose = _layer(obj)
            x, y = np.asarray(obj.xy).reshape(-1)[:2]
            top.label(str(obj.text), lay, _um(x), _um(y), purpose=purpose)
        elif cls is lp.VirtualInstance:
            _flatten(top, obj)
        elif cls is lp.Instance:
            child = table.get(obj.cellname)
            if child is None:
                raise KeyError(f"no cell for template {obj.cellname!r} (register it with the tech)")
            lib.add(child)
            for inst in _elements(obj):
                rot, mir = _transform(inst.transform)
                x, y = np.asarray(inst.xy)
                top.place(child, _um(x), _um(y), rot=rot, mirror_x=mir)
        elif cls is lp.Path:
            raise NotImplementedError(f"{oname}: laygo2 Path objects are not converted")
        else:
            raise TypeError(f"{oname}: cannot convert {cls.__name__}")
    return top


def _transform(tf: str) -> tuple[int, bool]:
    try:
        return TRANSFORMS[tf]
    except KeyError:
        raise ValueError(f"laygo2 transform {tf!r} not supported ({sorted(TRANSFORMS)})") from None


def _elements(inst: lp.Instance):
    if inst.shape is None or inst.elements is None:
        return [inst]
    return [e for _, e in np.ndenumerate(inst.elements)]


def _flatten(top: Cell, vinst: lp.VirtualInstance) -> None:
    for inst in _elements(vinst):
        mxy, mtf = np.asarray(inst.xy), inst.transform
        for _, e in inst.native_elements.items():
            if e.__class__ is lp.Rect:
                lay, purpose = _layer(e)
                top.rect(lay, *_box(_rect_xy(e, mxy, mtf)), purpose=purpose)
            elif e.__class__ is lp.Pin:
                lay, _ = _layer(e)
                for pe in _pins(e):
                    top.rect(lay, *_box(mxy + np.dot(np.asarray(pe.xy), ltf.Mt(mtf).T)))


def schematic(design, cells, ports, name: str | None = None, nets: Mapping[str, Mapping[str, str]] | None = None) -> str:
    """SPICE of the design: one ``.subckt`` with ``ports`` instancing every
    placed tile (a cell with ``params['tile']``; vias and other cells without
    a subcircuit are skipped), each tile port on the net its laygo2 pin
    carries (``Instance.pins[p].netname``, set through a template's
    ``generate(netmap=...)``), or as given in ``nets[instance][port]`` (ports
    with no pin shape, e.g. a row's body B).  The tiles' own subcircuits come
    first, once each."""
    from ..prim.tile import TileInfo
    table = _cells(cells)
    nets = nets or {}
    subs: dict[str, str] = {}
    lines = []
    for oname, obj in design.items():
        if obj.__class__ is not lp.Instance:
            continue
        cell = table.get(obj.cellname)
        t = cell.params.get("tile") if cell is not None and isinstance(cell.params, dict) else None
        if not isinstance(t, TileInfo):
            continue
        subs.setdefault(cell.name, t.spice)
        for k, inst in enumerate(_elements(obj)):
            given = nets.get(oname, {})
            conn = []
            for port in t.pins:
                if port in given:
                    conn.append(given[port])
                elif inst.pins and port in inst.pins and inst.pins[port].netname:
                    conn.append(str(inst.pins[port].netname))
                else:
                    raise ValueError(f"{oname}: no net for port {port} (give nets[{oname!r}][{port!r}])")
            suffix = f"_{k}" if obj.shape is not None else ""
            lines.append(f"X{oname}{suffix} {' '.join(conn)} {cell.name}")
    top = name or design.cellname or design.name
    body = "\n".join([f".subckt {top} {' '.join(ports)}", *lines, ".ends"]) + "\n"
    return "\n".join(list(subs.values()) + [body])
