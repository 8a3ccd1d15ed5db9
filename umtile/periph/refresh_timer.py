"""Refresh timer: a replica-cell leakage monitor (issue 6), schematic level.

The timer asks for a refresh when a dummy 3-T cell, written with the array and
held exactly as the array's cells are (write word line at the hold level, its
write bit line low: the worst pattern for a '1'), has leaked down to a trip
level V_trip that lies above the level V_MIN the array's read needs. The dummy
leaks through the same junction and channel, at the same temperature, corner
and bias as every cell, so the requested interval follows the retention over
temperature, as the plate-floating monitor of the reference thesis does
(docs/references/000_..., 4-3-2); the guard is (V1 - V_trip) / (V1 - V_MIN)
instead of the thesis' reduced capacitance, because the models hold no
"bad cells" whose leakage the thesis had to accelerate for.

The dummy is sensed as the array reads: its read device (gate EVAL) and its
storage device pull the precharged node P against a weak, ratioed pfet load
that is on only during EVAL. While the storage node is above V_trip the stack
wins and P falls; below it P stays high, and the strobe STB sets the request
latch (cross-coupled NANDs, REQ high). RSTB (low, from the bank's refresh
sequencer once the dummy is rewritten) clears it. Current flows only in the
EVAL window (tens of ns per sample period), so the timer adds almost nothing
to the standby current.

    SUBCKT refresh_timer VDD VSS WWLR WBLR PREB EVAL EVALB STB RSTB REQ

The dummy cell is the array's cell (umtile.cells.gc3t.GC3T, same parameters),
instanced under its own subckt name so the bank can include both.

    python -m umtile.periph.refresh_timer [--form short|long] [--plot PNG]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from umtile import sim
from umtile.cells.gc3t import GC3T
from umtile.periph._net import nfet, pfet

VMIN = 0.60            # the read's level (umtile.cells.gc3t_bench.VMIN), checked in tests
HOLD_V = -0.30
MC_SEED = 11
TEMPS_LONG = (27.0, 55.0, 85.0, 105.0)


@dataclass(frozen=True)
class RefreshTimer:
    cell: GC3T = field(default_factory=GC3T)
    # ratioed load: sets V_trip (the stack's current at V_trip equals the load's)
    w_load: float = 0.42
    l_load: float = 0.8
    w_pre: float = 0.42       # precharge pfet
    l_pre: float = 0.25
    # logic (standby-powered pfets L >= 0.25)
    wn: float = 0.42
    wp: float = 0.42
    lp: float = 0.25

    def netlist(self, name: str = "refresh_timer") -> str:
        dummy = f"{name}_dummy"
        L = [self.cell.spice(dummy).rstrip(),
             f".subckt {name} VDD VSS WWLR WBLR PREB EVAL EVALB STB RSTB REQ",
             f"xd WWLR WBLR EVAL P VSS {dummy}",
             pfet("pre", "P", "PREB", "VDD", "VDD", self.w_pre, self.l_pre),
             pfet("load", "P", "EVALB", "VDD", "VDD", self.w_load, self.l_load),
             # P -> PB -> PD (PD high: the dummy did not pull P down = too weak)
             pfet("i1p", "PB", "P", "VDD", "VDD", self.wp, self.lp),
             nfet("i1n", "PB", "P", "VSS", "VSS", self.wn, 0.15),
             pfet("i2p", "PD", "PB", "VDD", "VDD", self.wp, self.lp),
             nfet("i2n", "PD", "PB", "VSS", "VSS", self.wn, 0.15)]
        # SN_ = NAND(STB, PD); REQ = NAND(SN_, QB); QB = NAND(RSTB, REQ)
        for tag, a, b, y in (("s", "STB", "PD", "SETB"), ("q", "SETB", "QB", "REQ"),
                             ("r", "RSTB", "REQ", "QB")):
            L += [pfet(f"{tag}pa", y, a, "VDD", "VDD", self.wp, self.lp),
                  pfet(f"{tag}pb", y, b, "VDD", "VDD", self.wp, self.lp),
                  nfet(f"{tag}na", y, a, f"m{tag}", "VSS", self.wn, 0.15),
                  nfet(f"{tag}nb", f"m{tag}", b, "VSS", "VSS", self.wn, 0.15)]
        L.append(f".ends {name}")
        return "\n".join(L) + "\n"

    def write(self, path: Path | None = None, array_cell: GC3T | None = None) -> Path:
        """The timer's netlist, plus the array's cell as subckt 'array_cell'
        (the interval bench holds one beside the dummy and times both)."""
        ac = array_cell or GC3T()
        tag = "" if (ac == self.cell and path is None) else f"_{abs(hash((self, ac))) % 10**8}"
        p = path or sim.BUILD / "periph" / f"refresh_timer_schematic{tag}.spice"
        return sim.write_atomic(p, self.netlist() + ac.spice("array_cell"))


def trip_job(t: RefreshTimer, vsn: float, corner="tt", temp=85.0, seed=None,
             form="short") -> sim.Job:
    return sim.Job("refresh/trip.sp", corner, temp, form, seed=seed,
                   params={"VSN": round(vsn, 4)}, includes=[str(t.write())], tag="trip")


def trip_levels(t: RefreshTimer, keys, lo=VMIN, hi=1.2, steps=(12, 10)) -> dict:
    """V_trip per key (corner, temp) or (corner_mm, temp, seed): the storage-node level below which a sample
    sets REQ. Each key is sampled on a grid of ``steps[0]`` intervals over
    [lo, hi], then on ``steps[1]`` intervals inside the bracketing interval
    (50 mV, then 5 mV over the default range); V_trip is the middle of the
    last bracket. Each point is a full precharge / evaluate / strobe
    transient (benches/refresh/trip.sp, a batch bench: the points of one key
    run in one ngspice process). REQ must be set at every level below the
    trip and at none above it (a non-monotonic grid is an error)."""
    keys = list(keys)
    span = {k: (lo, hi) for k in keys}
    for n in steps:
        grid = {k: [span[k][0] + (span[k][1] - span[k][0]) * i / n for i in range(n + 1)]
                for k in keys}
        flat = [(k, v) for k in keys for v in grid[k]]
        res = sim.run_many([trip_job(t, v, *k) for k, v in flat])
        for r in res:
            if not r.ok:
                raise sim.SimError(r.error)
        req = {}
        for (k, v), r in zip(flat, res):
            req.setdefault(k, []).append(r.measures["req"] > 0.9)
        for k in keys:
            s = req[k]
            if not (s[0] and not s[-1]):
                raise sim.SimError(f"trip not bracketed in [{span[k][0]:.4f}, {span[k][1]:.4f}] V at {k}")
            i = s.index(False)
            if any(s[i:]) or not all(s[:i]):
                raise sim.SimError(f"REQ not monotonic in the storage-node level at {k}: {s}")
            span[k] = (grid[k][i - 1], grid[k][i])
    return {k: 0.5 * sum(span[k]) for k in keys}


def _tstop(temp: float) -> str:
    """Long enough for the cell at this temperature (junction leakage halves
    about every 8-10 C below 85 C; docs/device_report.md)."""
    return "20" if temp < 40 else "2" if temp < 70 else "200m"


def interval_job(t: RefreshTimer, vtrip: float, corner="tt", temp=85.0, form="short",
                 array_cell: GC3T | None = None) -> sim.Job:
    return sim.Job("refresh/interval.sp", corner, temp, form,
                   params={"VTRIP": round(vtrip, 4), "VMIN": VMIN, "VH": HOLD_V,
                           "TSTOP": _tstop(temp)},
                   includes=[str(t.write(array_cell=array_cell))], tag="interval")


def sim_seconds(s: str) -> float:
    return float(s[:-1]) * 1e-3 if s.endswith("m") else float(s)


def judge_interval(k, m: dict, vtrip: float) -> tuple[dict | None, str]:
    """The interval bench's measures ``m`` at key ``k`` as a point, or why
    they give no interval figure (issue 18: a time is a figure, or a lower
    bound, only when the node was on the readable side at the start of the
    hold).

    No point: the array cell's '1' not above VMIN at the start of the hold
    (retention 0: no interval is short enough); its retention not reached
    within TSTOP (the bench's tret_lb: a lower bound gives no ratio); the
    dummy not above V_trip at the start (the request comes at once, treq 0:
    the timer measured nothing). A point with a failure: the request at or
    after the retention (a treq lower bound, treq_lb, at or past the
    retention counts, as the request cannot come earlier)."""
    if m["va1"] <= VMIN:
        return None, (f"{k}: the array cell's '1' is not readable at the start of the hold "
                      f"({m['va1']:.3f} V <= VMIN {VMIN} V): retention 0, no interval figure")
    if m["tret_lb"]:
        return None, (f"{k}: retention not reached within TSTOP ({m['tret_ms']:.4g} ms, "
                      f"a lower bound: no ratio)")
    if m["v1"] <= vtrip:
        return None, (f"{k}: the dummy's '1' is not above V_trip at the start of the hold "
                      f"({m['v1']:.3f} V <= {vtrip:.3f} V): the request comes at once, "
                      f"no interval figure")
    why = ""
    if m["treq_ms"] >= m["tret_ms"]:
        why = (f"{k}: the request comes after the retention ({m['treq_ms']:.3g} ms"
               + (" or later, never reached within TSTOP" if m["treq_lb"] else "")
               + f" >= {m['tret_ms']:.3g} ms)")
    return ({"vtrip": vtrip, "t_req_ms": m["treq_ms"], "t_ret_ms": m["tret_ms"],
             "ratio": m["treq_ms"] / m["tret_ms"], "v1": m["v1"], "va1": m["va1"],
             "treq_lower_bound": bool(m["treq_lb"])}, why)


def run(form: str = "short", corners=("tt", "ss", "ff"), t: RefreshTimer | None = None,
        mc_n: int | None = None, array_cell: GC3T | None = None, save: bool = True,
        cold: bool = True) -> dict:
    """Trip level, requested interval and the same cell's retention per corner
    and temperature; a fixed-seed Monte Carlo of V_trip at tt_mm, 85 C (the
    load pfet against the dummy's storage and read devices), and the interval
    at the Monte Carlo's mean - 3 sigma trip level (the longest request).

    Short form: every corner at 27 and 85 C (the row's points; ``cold``
    False: 85 C only); long: 27, 55, 85, 105 C."""
    t = t or RefreshTimer()
    if form == "long":
        keys = [(c, T) for c in corners for T in TEMPS_LONG]
    else:
        keys = [(c, T) for c in corners for T in ((27.0, 85.0) if cold else (85.0,))]
    n = mc_n if mc_n is not None else (40 if form == "long" else 8)
    mc_keys = [("tt_mm", 85.0, MC_SEED + k) for k in range(n)]
    trips = trip_levels(t, keys + mc_keys)
    mc = [trips[k] for k in mc_keys]
    mean = sum(mc) / n
    sigma = (sum((v - mean) ** 2 for v in mc) / (n - 1)) ** 0.5 if n > 1 else 0.0
    v3 = mean - 3 * sigma
    jobs = [interval_job(t, trips[k], *k, form=form, array_cell=array_cell) for k in keys]
    jobs.append(interval_job(t, v3, "tt", 85.0, form=form, array_cell=array_cell))
    res = sim.run_many(jobs)
    pts, fails = {}, []
    for k, r in zip(keys + [("mc3s", 85.0)], res):
        if not r.ok:
            fails.append(r.error)
            continue
        pt, why = judge_interval(k, r.measures, v3 if k[0] == "mc3s" else trips[k])
        if why:
            fails.append(why)
        if pt is not None:
            pts[k] = pt
    worst = pts.pop(("mc3s", 85.0), None)
    if save:
        sim.merge_points("refresh/interval_ratio", "schematic",
                         [{"corner": c, "temp": T, "view": "schematic", "value": p["ratio"]}
                          for (c, T), p in pts.items()]
                         + ([{"corner": "tt_mm", "temp": 85.0, "view": "schematic",
                              "value": worst["ratio"], "montecarlo": f"mean-3sigma of {n}"}]
                            if worst else []))
    return {"points": pts, "failures": fails, "mc": {"n": n, "mean": mean, "sigma": sigma,
                                                     "vtrip_3s": v3, "worst": worst}}


def plot(out: dict, png: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for c, col in (("tt", "k"), ("ss", "b"), ("ff", "r")):
        ks = sorted(k for k in out["points"] if k[0] == c)
        if not ks:
            continue
        T = [k[1] for k in ks]
        ax.semilogy(T, [out["points"][k]["t_ret_ms"] for k in ks], col + "-o", ms=3,
                    label=f"cell retention {c}")
        ax.semilogy(T, [out["points"][k]["t_req_ms"] for k in ks], col + "--s", ms=3,
                    label=f"requested interval {c}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("time (ms)")
    ax.set_title("refresh timer (replica cell) vs. cell retention, hold -0.3 V", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    return png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--form", default="short", choices=("short", "long"))
    ap.add_argument("--plot", type=Path)
    a = ap.parse_args(argv)
    out = run(a.form)
    for (c, T), p in sorted(out["points"].items()):
        print(f"{c} {T:5.1f} C  V_trip {p['vtrip']:.3f} V  requested {p['t_req_ms']:.3g} ms  "
              f"retention {p['t_ret_ms']:.3g} ms  ratio {p['ratio']:.2f}")
    mc = out["mc"]
    print(f"V_trip Monte Carlo tt_mm 85 C, N={mc['n']}: mean {mc['mean']:.3f} V, "
          f"sigma {mc['sigma'] * 1e3:.1f} mV; at mean-3sigma {mc['vtrip_3s']:.3f} V: "
          + (f"ratio {mc['worst']['ratio']:.2f}" if mc["worst"] else "no point"))
    for f in out["failures"]:
        print("FAIL", f)
    if a.plot:
        plot(out, a.plot)
    return 1 if out["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
