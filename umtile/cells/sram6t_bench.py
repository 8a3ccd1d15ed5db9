"""Benches of the logic-rule 6T cell over corners and temperatures.

    python -m umtile.cells.sram6t_bench [--form short|long] [--view schematic|extracted --netlist F] [--plot PNG]

Runs benches/sram6t/{snm,write,read_current}.sp at tt, ss, ff (long form:
also sf, fs) and 27 / 85 C on the cell's netlist (``SRAM6T.write_spice``:
subcircuits sram6t and sram6t_half), and a fixed-seed Monte Carlo of the read
SNM (section tt_mm, 27 C, seed 1; N = 8 short, 50 long).  Writes under
build/results/:

    sram6t/hold_snm, sram6t/read_snm       SNM (mV) from the butterfly curves
    sram6t/write_margin                    BL level that flips the cell (mV)
    sram6t/read_current                    read current (uA)
    sram6t/hold_leakage                    cell leakage in hold (pA)
    sram6t/read_snm_mc_<view>              Monte Carlo statistics
    cells/cell_area_6t                     x pitch * y pitch of the tile (um2),
                                           spec row cell_area_6t

each as ``{"points": [{"corner", "temp", "view", "value", ...}]}``.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from umtile import sim
from umtile.cells.sram6t import SRAM6T
from umtile.tech import VDD

TEMPS = (27.0, 85.0)
MC_CORNER, MC_TEMP, MC_SEED = "tt_mm", 27.0, 1


def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


def schematic_netlist(cell: SRAM6T | None = None) -> Path:
    return (cell or SRAM6T()).write_spice(sim.BUILD / "cells" / "sram6t_schematic.spice")


def save_area(cell: SRAM6T | None = None) -> dict:
    """The spec row cell_area_6t: the tile's x pitch times y pitch."""
    c = cell or SRAM6T()
    w, h = c.pitch
    pt = {"corner": "tt", "temp": 27.0, "view": "schematic", "value": round(w * h, 6),
          "x_pitch_um": w, "y_pitch_um": h, "cell": c.name}
    sim.save("cells/cell_area_6t", {"points": [pt]})
    return pt


def jobs_for(form: str, net: str, view: str) -> list[sim.Job]:
    jobs = []
    for c in corners(form):
        for t in TEMPS:
            jobs.append(sim.Job("sram6t/snm.sp", c, t, form, includes=[net], tag=view))
            jobs.append(sim.Job("sram6t/write.sp", c, t, form, includes=[net], tag=view))
            jobs.append(sim.Job("sram6t/read_current.sp", c, t, form, includes=[net], tag=view))
    return jobs


def run(form: str = "short", view: str = "schematic", netlist: Path | None = None,
        mc_n: int | None = None, cell: SRAM6T | None = None, save: bool = True) -> dict:
    """Run the benches; returns {'failures', 'table', 'mc', 'area'}: 'table'
    maps (bench, corner, temp) to the measures.  With ``save`` the spec
    points are written (a planted-fault run passes save=False)."""
    net = str(netlist or schematic_netlist(cell))
    res = sim.run_many(jobs_for(form, net, view))
    fails = [r.error for r in res if not r.ok]
    table = {}
    for r in res:
        if r.ok:
            key = r.job.bench.split("/")[-1][:-3]
            table[(key, r.job.corner, r.job.temp)] = r.measures

    def pts(key, m, **extra_keys):
        out = []
        for (k, c, t), meas in sorted(table.items()):
            if k == key and m in meas:
                p = {"corner": c, "temp": t, "view": view, "value": meas[m]}
                p.update({e: meas[e] for e in extra_keys.get("also", ()) if e in meas})
                out.append(p)
        return out

    out = {"failures": fails, "table": table}
    if save:
        sim.merge_points("sram6t/hold_snm", view, pts("snm", "hold_snm_mv"), {"unit": "mV"})
        sim.merge_points("sram6t/read_snm", view, pts("snm", "read_snm_mv"), {"unit": "mV"})
        sim.merge_points("sram6t/write_margin", view, pts("write", "wm_mv", also=("flipped", "wl_flip_mv")),
               {"unit": "mV", "method": "BL level at which Q falls through QB (WL, BLB at VDD)"})
        sim.merge_points("sram6t/read_current", view, pts("read_current", "iread_ua", also=("vq_read_mv", "pu_ax_ratio")),
               {"unit": "uA"})
        sim.merge_points("sram6t/hold_leakage", view, pts("read_current", "ileak_pa"), {"unit": "pA"})
        out["area"] = save_area(cell)
    n = mc_n if mc_n is not None else (50 if form == "long" else 8)
    if n:
        mc = sim.monte_carlo("sram6t/snm.sp", "read_snm_mv", n, corner=MC_CORNER, temp=MC_TEMP,
                             seed=MC_SEED, form=form,
                             worst="min", includes=[net])
        d = mc.as_dict()
        d.update({"section": MC_CORNER, "temp": MC_TEMP, "seed": MC_SEED, "unit": "mV",
                  "what": "read SNM"})
        if save:
            sim.save(f"sram6t/read_snm_mc_{view}", d)
        out["mc"] = d
    return out


def plot(png: Path, netlist: Path | None = None) -> Path:
    """Butterfly curves (hold and read) at tt, 27 C."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    net = str(netlist or schematic_netlist())
    fig, ax = plt.subplots(figsize=(4.8, 4.8), dpi=100)
    r = sim.run(sim.Job("sram6t/snm.sp", "tt", 27.0, "short", includes=[net], tag="plot"))
    if not r.ok:
        raise sim.SimError(r.error)
    for key, col in (("hold", "tab:blue"), ("read", "tab:red")):
        # wrdata: (scale, value) pairs for v(x1) v(y1) v(x2) v(y2)
        rows = [[float(v) for v in ln.split()] for ln in
                (Path(r.deck).parent / f"butterfly_{key}.txt").read_text().splitlines() if ln.strip()]
        x1, y1 = [c[1] for c in rows], [c[3] for c in rows]
        x2, y2 = [c[5] for c in rows], [c[7] for c in rows]
        ax.plot(x1, y1, color=col, label=f"{key}: SNM {r.measures[key + '_snm_mv']:.0f} mV")
        ax.plot(x2, y2, color=col)
    # a margin round the box, so the curves' flat parts along the rails stay visible
    ax.set_xlim(-0.05, VDD + 0.05)
    ax.set_ylim(-0.05, VDD + 0.05)
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("6T butterfly curves, tt 27 °C")
    ax.legend(fontsize=8)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--netlist", type=Path, help="a netlist with subcircuits sram6t and sram6t_half")
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args(argv)
    if a.view == "extracted" and not a.netlist:
        ap.error("--view extracted needs --netlist")
    out = run(a.form, a.view, a.netlist)
    print(f"{'bench':14s} {'corner':6s} {'T':>4s}  measures")
    for (k, c, t), m in sorted(out["table"].items()):
        print(f"{k:14s} {c:6s} {t:4.0f}  " + " ".join(f"{n}={v:.4g}" for n, v in m.items()))
    if "mc" in out:
        m = out["mc"]
        print(f"read SNM Monte Carlo {m['section']} {m['temp']:g} C seed {m['seed']}: n={m['n']} "
              f"mean={m['mean']:.1f} mV sigma={m['sigma']:.1f} mV worst={m['worst']:.1f} mV "
              f"(seed {m['worst_seed']})")
    if "area" in out:
        p = out["area"]
        print(f"cell area: {p['x_pitch_um']:.3f} x {p['y_pitch_um']:.3f} = {p['value']:.3f} um2")
    for f in out["failures"]:
        print("FAILED:", f)
    if a.plot:
        print("wrote", plot(a.plot, a.netlist))
    return 1 if out["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
