"""Benches of the 3-T gain cell over the spec table's corners.

    python -m umtile.cells.gc3t_bench [--form short|long] [--view schematic|extracted --netlist F] [--plot PNG]

Runs benches/gc3t/{retention,write_time,read}.sp and a fixed-seed Monte Carlo
of the read path; writes the points of the spec rows retention_hold,
retention_zero, retention_ratio and write_time under build/results/gc3t/.
The retention limits VMIN / V0MAX are the levels the read needs
(docs/hand_analysis.md section 3), and the hold level is spec row hold_level's
design value.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from umtile import sim
from umtile.cells.gc3t import GC3T

HOLD_V = -0.30          # design hold level (hand_analysis.md section 3)
VMIN, V0MAX = 0.60, 0.35
RET_TEMP = 85.0


def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


def schematic_netlist(cell: GC3T | None = None) -> Path:
    return (cell or GC3T()).write_spice(sim.BUILD / "cells" / "gc3t_schematic.spice")


def _pts(results, key, view, **extra):
    pts = []
    for r in results:
        if not r.ok:
            continue
        p = {"corner": r.job.corner, "temp": r.job.temp, "view": view, "value": r.measures[key]}
        p.update(extra)
        pts.append(p)
    return pts


def run(form: str = "short", view: str = "schematic", netlist: Path | None = None,
        mc_n: int | None = None) -> dict:
    net = str(netlist or schematic_netlist())
    cs = corners(form)
    tstop = "200m" if form == "long" else "100m"
    jobs = []
    for c in cs:
        for vh in (HOLD_V, 0.0):
            jobs.append(sim.Job("gc3t/retention.sp", c, RET_TEMP, form,
                                params={"VH": vh, "VMIN": VMIN, "V0MAX": V0MAX, "TSTOP": tstop},
                                includes=[net], tag=view))
        for t in (27.0, 85.0):
            jobs.append(sim.Job("gc3t/write_time.sp", c, t, form, includes=[net], tag=view))
            jobs.append(sim.Job("gc3t/read.sp", c, t, form, params={"VSN1": VMIN, "VSN0": V0MAX},
                                includes=[net], tag=view))
    res = sim.run_many(jobs)
    fails = [r.error for r in res if not r.ok]
    ret_h = [r for r in res if r.job.bench.endswith("retention.sp") and r.job.params["VH"] == HOLD_V]
    ret_0 = [r for r in res if r.job.bench.endswith("retention.sp") and r.job.params["VH"] == 0.0]
    bound = float(tstop.rstrip("m"))
    for name, rs in (("gc3t/retention_hold", ret_h), ("gc3t/retention_zero", ret_0)):
        pts = _pts(rs, "tret_ms", view)
        for p in pts:
            p["lower_bound"] = p["value"] >= bound   # never crossed within the simulated hold
        sim.merge_points(name, view, pts, {"vmin": VMIN, "v0max": V0MAX, "hold_v": HOLD_V})
    ratio = []
    for h in ret_h:
        z = next((z for z in ret_0 if z.job.corner == h.job.corner and z.ok), None)
        if h.ok and z is not None:
            ratio.append({"corner": h.job.corner, "temp": RET_TEMP, "view": view,
                          "value": h.measures["tret_ms"] / z.measures["tret_ms"]})
    sim.merge_points("gc3t/retention_ratio", view, ratio)
    wt = [r for r in res if r.job.bench.endswith("write_time.sp")]
    sim.merge_points("gc3t/write_time", view, _pts(wt, "tw_ns", view))
    rd = [r for r in res if r.job.bench.endswith("read.sp")]
    sim.merge_points("gc3t/read_development", view,
           [dict(p, dv1_mv=r.measures["dv1_mv"], dv0_mv=r.measures["dv0_mv"])
            for p, r in zip(_pts(rd, "dvdiff_mv", view), [r for r in rd if r.ok])])
    out = {"failures": fails, "results": {r.job.name(): r.measures for r in res if r.ok}}
    n = mc_n if mc_n is not None else (50 if form == "long" else 8)
    if n:
        mc = sim.monte_carlo("gc3t/read.sp", "dvdiff_mv", n, corner="ss_mm", temp=RET_TEMP,
                             seed=1, params={"VSN1": VMIN, "VSN0": V0MAX},
                             form=form, worst="min", includes=[net])
        sim.save(f"gc3t/read_mc_{view}", mc.as_dict())
        out["mc"] = mc.as_dict()
    return out


def plot(png: Path, netlist: Path | None = None) -> Path:
    """Storage-node voltage against hold time at 85 C, ff, with and without the hold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    net = str(netlist or schematic_netlist())
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for vh, style in ((HOLD_V, "-"), (0.0, "--")):
        for c, col in (("ff", "tab:red"), ("tt", "tab:blue")):
            r = sim.run(sim.Job("gc3t/retention.sp", c, RET_TEMP, "long",
                                params={"VH": vh, "VMIN": VMIN, "V0MAX": V0MAX, "TSTOP": "60m"},
                                includes=[net], tag="plot"))
            if not r.ok:
                raise sim.SimError(r.error)
            t, v1, v0 = [], [], []
            for line in (Path(r.deck).parent / "sn_wave.txt").read_text().split("\n"):
                f = line.split()
                if len(f) >= 4:
                    t.append(float(f[0]) * 1e3)
                    v1.append(float(f[1]))
                    v0.append(float(f[3]))
            lab = f"{c}, WWL {'%.1f V' % vh if vh else '0 V'}"
            ax.plot(t, v1, style, color=col, label=f"'1' {lab}")
            ax.plot(t, v0, style, color=col, alpha=0.45, label=f"'0' {lab}")
    ax.axhline(VMIN, color="k", lw=0.6)
    ax.axhline(V0MAX, color="k", lw=0.6)
    ax.set_xscale("log")
    ax.set_xlim(1e-3, 60)
    ax.set_xlabel("hold time (ms)")
    ax.set_ylabel("storage node (V)")
    ax.set_title("gc3t storage node at 85 °C: worst bit-line pattern")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args(argv)
    if a.view == "extracted" and not a.netlist:
        from umtile.cells.gc3t import extracted_netlist
        a.netlist = extracted_netlist(sim.BUILD / "cells" / "gc3t_layout")
        print("extracted view:", a.netlist)
    out = run(a.form, a.view, a.netlist)
    for k, v in sorted(out["results"].items()):
        print(k, " ".join(f"{m}={x:.4g}" for m, x in v.items()))
    if "mc" in out:
        m = out["mc"]
        print(f"read MC ss_mm 85 C: n={m['n']} mean={m['mean']:.1f} mV sigma={m['sigma']:.1f} mV "
              f"worst={m['worst']:.1f} mV (seed {m['worst_seed']})")
    for f in out["failures"]:
        print("FAILED:", f)
    if a.plot:
        print("wrote", plot(a.plot, a.netlist))
    return 1 if out["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
