"""A small picture of a layout (matplotlib over the GDS polygons, flattened
with klayout.db): wells, diffusion, poly and the metals, each a colour.

    python -m umtile.bank.picture GDS CELL OUT.png
"""
from __future__ import annotations

import sys
from pathlib import Path

LAYERS = (  # (name, colour, alpha), drawn in this order
    ("dnwell", "#999999", 0.25), ("nwell", "#c8a000", 0.20), ("diff", "#2ca02c", 0.55),
    ("tap", "#1f7a1f", 0.55), ("poly", "#d62728", 0.55), ("li1", "#9467bd", 0.35),
    ("met1", "#1f77b4", 0.35), ("met2", "#ff7f0e", 0.35), ("met3", "#17becf", 0.30),
    ("met4", "#8c564b", 0.25), ("capm", "#e377c2", 0.30))


def picture(gds: str | Path, cell: str, out: str | Path, width_in: float = 9.0, dpi: int = 110,
            labels: list[tuple[str, tuple]] | None = None) -> Path:
    import klayout.db as kdb
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from umtile.tech.layers import gds as ld

    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    bb = top.dbbox()
    h_in = width_in * bb.height() / bb.width()
    fig, ax = plt.subplots(figsize=(width_in, h_in + 0.5), dpi=dpi)
    handles = []
    for name, col, alpha in LAYERS:
        try:
            li = ly.find_layer(*ld(name))
        except KeyError:
            continue
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li)).merged()
        polys = []
        for p in reg.each():
            pts = [(q.x * ly.dbu, q.y * ly.dbu) for q in p.to_simple_polygon().each_point()]
            polys.append(pts)
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=col, alpha=max(alpha, 0.5), label=name))
    for text, (x, y) in labels or []:
        ax.text(x, y, text, ha="center", va="center", fontsize=9, weight="bold",
                bbox={"facecolor": "white", "alpha": 0.7, "edgecolor": "none", "pad": 1})
    ax.set_xlim(bb.left, bb.right)
    ax.set_ylim(bb.bottom, bb.top)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell}: {bb.width():.1f} x {bb.height():.1f} um")
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=dpi)
    plt.close(fig)
    return out


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 3:
        print(__doc__)
        return 2
    print(picture(*argv))
    return 0


if __name__ == "__main__":
    sys.exit(main())
