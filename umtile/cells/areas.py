"""Cell areas for the spec rows cell_area_gc3t, cell_area_6t and cell_area_ratio.

    python -m umtile.cells.areas

Each area is the tile's x pitch times its y pitch, read from the same
parameters that draw the layout (the layouts are signed off in
tests/test_gc3t_layout.py and tests/test_sram6t.py).
"""
from __future__ import annotations

import sys

from umtile import sim
from umtile.cells.gc3t import GC3T
from umtile.cells.sram6t_bench import save_area as save_area_6t


def save_all(cell: GC3T | None = None) -> dict:
    c = cell or GC3T()
    w, h = c.pitch()
    g = {"corner": "tt", "temp": 27.0, "view": "schematic", "value": round(w * h, 6),
         "x_pitch_um": w, "y_pitch_um": h, "cell": c.name}
    sim.save("cells/cell_area_gc3t", {"points": [g]})
    s = save_area_6t()
    r = {"corner": "tt", "temp": 27.0, "view": "schematic", "value": round(g["value"] / s["value"], 4)}
    sim.save("cells/cell_area_ratio", {"points": [r]})
    return {"gc3t": g, "sram6t": s, "ratio": r}


def main() -> int:
    a = save_all()
    print(f"gc3t   {a['gc3t']['x_pitch_um']:.3f} x {a['gc3t']['y_pitch_um']:.3f} um = {a['gc3t']['value']:.3f} um2")
    print(f"sram6t {a['sram6t']['x_pitch_um']:.3f} x {a['sram6t']['y_pitch_um']:.3f} um = {a['sram6t']['value']:.3f} um2")
    print(f"ratio  {a['ratio']['value']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
