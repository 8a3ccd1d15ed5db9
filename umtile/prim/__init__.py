"""Primitive device layouts."""
from __future__ import annotations

from pathlib import Path


def write(dev, outdir: str | Path) -> tuple[Path, Path]:
    """Write <outdir>/<name>.gds and <name>.spice for any primitive with
    .name, .cell(lib) and .spice(); returns both paths."""
    from umtile.layout.gds import Library
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    lib = Library(dev.name)
    dev.cell(lib)
    g = lib.write(outdir / f"{dev.name}.gds")
    sp = outdir / f"{dev.name}.spice"
    sp.write_text(dev.spice())
    return g, sp
