"""Benches of the 3-T gain cell over the spec table's corners.

    python -m umtile.cells.gc3t_bench [--form short|long] [--view schematic|extracted --netlist F] [--plot PNG]
    python -m umtile.cells.gc3t_bench --tradeoff [--views schematic,extracted]

Runs benches/gc3t/{retention,write_time,read}.sp and a fixed-seed Monte Carlo
of the read path; writes the points of the spec rows retention_hold,
retention_zero, retention_ratio and write_time under build/results/gc3t/.
The retention limits VMIN / V0MAX are the levels the read needs
(docs/hand_analysis.md section 3), and the hold level is spec row hold_level's
design value.

Retention (issue 18) is how long the written state stays readable: a state
that is not readable at the start of the hold (vsn1_hold0 <= VMIN or
vsn0_hold0 >= V0MAX) has retention 0 (the bench prints w1 / w0 = 0); the
bench's TSTOP stands for the retention only when the state was readable at the
start and never left the range, and such a point is marked lower_bound (the
bench's tret_lb), never inferred from the value.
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


def retention_flags(m: dict) -> dict:
    """What a retention bench point stands for (benches/gc3t/retention.sp):
    ``written``: both states readable at the start of the hold (otherwise the
    retention is 0); ``lower_bound``: tret_ms is the simulated span TSTOP
    because both states were readable at the start and never left the range."""
    return {"written": bool(m["w1"]) and bool(m["w0"]), "lower_bound": bool(m["tret_lb"]),
            "vsn1_hold0": m["vsn1_hold0"], "vsn0_hold0": m["vsn0_hold0"]}


def retention_ratio(hold: dict, zero: dict) -> float | None:
    """retention with the hold over retention at 0 V, from the two benches'
    measures: 0 when the hold gives no retention (never a TSTOP fallback: see
    ``retention_flags``), None (no figure) when the 0 V retention is 0 and the
    held one is not."""
    h, z = hold["tret_ms"], zero["tret_ms"]
    if h <= 0:
        return 0.0
    if z <= 0:
        return None
    return h / z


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
    for name, rs in (("gc3t/retention_hold", ret_h), ("gc3t/retention_zero", ret_0)):
        pts = _pts(rs, "tret_ms", view)
        for p, r in zip(pts, [r for r in rs if r.ok]):
            p.update(retention_flags(r.measures))
        sim.merge_points(name, view, pts, {"vmin": VMIN, "v0max": V0MAX, "hold_v": HOLD_V})
    ratio = []
    for h in ret_h:
        z = next((z for z in ret_0 if z.job.corner == h.job.corner and z.ok), None)
        if h.ok and z is not None:
            v = retention_ratio(h.measures, z.measures)
            if v is None:
                fails.append(f"retention_ratio {h.job.corner}: no figure, the retention without "
                             f"the hold is 0 (state not readable at the start of the hold: "
                             f"vsn1_hold0 {z.measures['vsn1_hold0']:.3f} V, "
                             f"vsn0_hold0 {z.measures['vsn0_hold0']:.3f} V)")
                continue
            ratio.append({"corner": h.job.corner, "temp": RET_TEMP, "view": view, "value": v})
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


# Area against retention (issue 4, docs/hand_analysis.md section 10): cells
# without the MIM, drawn by the same generator, from the smallest storage
# device that fits the area row to the one that keeps the retention row.
TRADEOFF = {
    "s0.42/0.94 w0.42": GC3T(mim_w=0, w_write=0.42, w_store=0.42, w_read=0.42, l_store=0.94),
    "s0.42/1.00 w0.42": GC3T(mim_w=0, w_write=0.42, w_store=0.42, w_read=0.42, l_store=1.0),
    "s0.64/0.94 w0.42": GC3T(mim_w=0, w_write=0.42, w_store=0.64, w_read=0.64, l_store=0.94),
    "s0.84/0.94 w0.50": GC3T(mim_w=0),
    "s0.84/0.94 w0.42": GC3T(mim_w=0, w_write=0.42),
    "s0.84/1.05 w0.42": GC3T(mim_w=0, w_write=0.42, l_store=1.05),
    "default (MIM)": GC3T(),
}


def tradeoff(variants: dict | None = None, views=("schematic", "extracted")) -> list[dict]:
    """Cell area (tile pitch) against retention with the hold (tt/ss/ff, 85 C),
    retention at 0 V (ff) and write time (tt/ss/ff, 27/85 C) for each cell in
    ``variants``, on the schematic and/or the Magic-extracted netlist.  Points
    merged (by cell and view) into build/results/gc3t/area_tradeoff.json;
    returns the points of this run."""
    from concurrent.futures import ThreadPoolExecutor
    from umtile.cells.gc3t import extracted_netlist
    variants = variants or TRADEOFF
    nets = {}
    for k, p in variants.items():
        tag = p.name
        if "schematic" in views:
            nets[(k, "schematic")] = p.write_spice(sim.BUILD / "cells" / "tradeoff" / f"{tag}.spice")
    if "extracted" in views:
        with ThreadPoolExecutor(max_workers=sim.workers()) as ex:
            futs = {k: ex.submit(extracted_netlist, sim.BUILD / "cells" / "tradeoff" / p.name, p)
                    for k, p in variants.items()}
            for k, f in futs.items():
                nets[(k, "extracted")] = f.result()
    jobs = []
    for (k, view), net in nets.items():
        tag = f"tradeoff_{view}_{variants[k].name}"
        for c in ("tt", "ss", "ff"):
            jobs.append(sim.Job("gc3t/retention.sp", c, RET_TEMP, "short",
                                params={"VH": HOLD_V, "VMIN": VMIN, "V0MAX": V0MAX, "TSTOP": "100m"},
                                includes=[str(net)], tag=tag))
            for t in (27.0, 85.0):
                jobs.append(sim.Job("gc3t/write_time.sp", c, t, "short", includes=[str(net)], tag=tag))
        jobs.append(sim.Job("gc3t/retention.sp", "ff", RET_TEMP, "short",
                            params={"VH": 0.0, "VMIN": VMIN, "V0MAX": V0MAX, "TSTOP": "100m"},
                            includes=[str(net)], tag=tag))
    res = sim.run_many(jobs)
    pts = []
    for (k, view), net in nets.items():
        p = variants[k]
        w, h = p.pitch()
        tag = f"tradeoff_{view}_{p.name}"
        mine = [r for r in res if r.job.tag == tag]
        bad = [r.error for r in mine if not r.ok]
        if bad:
            raise sim.SimError(f"{k} {view}: {bad[0]}")
        pt = {"variant": k, "cell": p.name, "view": view, "x_pitch_um": w, "y_pitch_um": h,
              "area_um2": round(w * h, 4)}
        for r in mine:
            if r.job.bench.endswith("retention.sp"):
                key = "ret_hold" if r.job.params["VH"] == HOLD_V else "ret_zero"
                pt[f"{key}_{r.job.corner}_ms"] = r.measures["tret_ms"]
                f = retention_flags(r.measures)
                if f["lower_bound"] or not f["written"]:
                    pt[f"{key}_{r.job.corner}_note"] = ("lower bound (TSTOP)" if f["lower_bound"]
                                                        else "not readable at the start of the hold")
            else:
                pt[f"tw_{r.job.corner}{r.job.temp:g}_ns"] = r.measures["tw_ns"]
        pts.append(pt)
    old = (sim.load("gc3t/area_tradeoff") or {}).get("points", [])
    new = {(q["cell"], q["view"]) for q in pts}
    keep = [q for q in old if (q.get("cell"), q.get("view")) not in new]
    sim.save("gc3t/area_tradeoff", {"points": keep + pts, "vmin": VMIN, "hold_v": HOLD_V})
    return pts


def print_tradeoff(pts: list[dict]) -> None:
    print(f"{'variant':18s} {'view':9s} {'pitch':>13s} {'um2':>6s} {'ret tt/ss/ff (ms)':>20s} "
          f"{'0V ff':>6s} {'ratio':>6s} {'tw tt/ss/ff, worst 27/85 C (ns)':>30s}")
    for p in pts:
        tw = [max(p[f"tw_{c}27_ns"], p[f"tw_{c}85_ns"]) for c in ("tt", "ss", "ff")]
        print(f"{p['variant']:18s} {p['view']:9s} {p['x_pitch_um']:.3f}x{p['y_pitch_um']:.3f} "
              f"{p['area_um2']:6.3f} {p['ret_hold_tt_ms']:6.2f} {p['ret_hold_ss_ms']:6.2f} "
              f"{p['ret_hold_ff_ms']:6.2f} {p['ret_zero_ff_ms']:6.3f} "
              + (f"{p['ret_hold_ff_ms'] / p['ret_zero_ff_ms']:6.0f}" if p['ret_zero_ff_ms'] > 0
                 else f"{'-':>6s}")
              + f"   {tw[0]:.3f} {tw[1]:.3f} {tw[2]:.3f}"
              + "".join(f"  [{k[:-5]}: {v}]" for k, v in p.items() if k.endswith("_note")))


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
    ap.add_argument("--tradeoff", action="store_true",
                    help="area against retention and write time for the cells in TRADEOFF")
    ap.add_argument("--views", default="schematic,extracted")
    a = ap.parse_args(argv)
    if a.tradeoff:
        print_tradeoff(tradeoff(views=tuple(a.views.split(","))))
        return 0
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
