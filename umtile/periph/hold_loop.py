"""Benches of the hold-level loop (pump + level detector + oscillator).

    python -m umtile.periph.hold_loop [--form short|long] [--convergence [FACTOR]]

Writes the schematic netlist build/periph/hold_schematic.spice and the spec
points periph/hold_level (V, the least negative level of the window),
periph/pump_ripple (mV p-p over the same window), periph/loop_current (nA,
whole loop from VDD, window average), periph/hold_startup (long form only:
us from power-up at 0 V to the loop's first regulation; no spec row) and
bank/device_stress (V, worst pair of the pump's and the detector's VNEG-side
devices over the whole run; merged with the points other blocks write there,
see merge_stress) at tt/ss/ff and 27/85 C.

What is measured (benches/pump/loop.sp, issue 16): the regulated level and
its ripple after start-up. The run goes until the detector first releases EN
after having asked for the pump (t_reg: the level reached); the window starts
TSKIP later and is TWIN long. The short form starts the reservoir at -0.30 V
(an initial condition), the long form from 0 V (power-up, its t_reg is the
start-up time) and measures a window twice as long: both forms measure the
same quantity, and the long form's first half (``ripple_half_mv``) is the
short form's window length, so every make bank run checks the window.
A point is a measurement of regulation (``problems`` empty) when the loop
regulated within its allowance, EN's duty in the window is strictly between
0 and 1, and the window holds every phase of the regulation: a refresh burst
landed in each of the ``phase_bins`` parts of the oscillator period (the
bench sweeps the bursts' phase). A window is long enough when doubling it
moves the ripple by at most RIPPLE_TOL_MV and the hold level by at most
HOLD_TOL_V (``convergence``; docs/hand_analysis.md, the section on issue 16).
The VNEG load is 16 x the WWL driver's measured hold current per corner
(bank_load).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from umtile import sim
from umtile.periph import level_detector, osc, pump, wwl_driver

CORNERS = ("tt", "ss", "ff")
TEMPS = (27.0, 85.0)
SOURCE = "umtile.periph.hold_loop"
ROWS = 16              # held word lines of the bank (spec/bank16x16.yaml)
# A window is long enough when doubling it changes the ripple by at most
# RIPPLE_TOL_MV and the hold level by at most HOLD_TOL_V. The loop is a
# bang-bang loop with an asynchronous refresh: its peak-to-peak creeps with
# the window as rarer coincidences turn up (a refresh burst just before the
# detector's window and its kick), so no window makes the change zero. The
# tolerance is 10 % of the ripple limit (10 mV) and 1/15 of the hold level's
# 15 mV margin, and below every single term of the ripple (one refresh burst
# about 1.6 mV, one pump stroke 1.5-2 mV, the detector's kick 3.4-3.8 mV on
# the 3 pF reservoir): a window that misses a whole mechanism shows
# (docs/hand_analysis.md, the section on issue 16;
# python -m umtile.periph.hold_loop --convergence).
RIPPLE_TOL_MV = 1.0
HOLD_TOL_V = 1.0e-3


def schematic_netlist() -> Path:
    # written atomically: loops run in parallel processes read it while another writes it
    p = sim.BUILD / "periph" / "hold_schematic.spice"
    return sim.write_atomic(p, osc.netlist() + pump.netlist() + level_detector.netlist())


def loop_job(corner="tt", temp=27.0, form="short", **params) -> sim.Job:
    # the long form powers up from VNEG = 0 V (milliseconds at 5 ns steps)
    # and measures twice the short form's window: beyond the harness's 900 s
    return sim.Job("pump/loop.sp", corner, temp, form, params=params,
                   includes=[str(schematic_netlist())], tag="schematic",
                   timeout=6 * 3600.0 if form == "long" else 3600.0)


def problems(m: dict, doubled: bool = False) -> list[str]:
    """Why a loop run's measures are not a measurement of regulation (empty
    when they are): the loop did not regulate within its allowance, EN was not
    switching in the window (pump always on or always off), or the window did
    not hold every phase of the refresh bursts against the oscillator; with
    ``doubled`` (the long form, whose window is twice the short form's) also
    when the whole window's ripple or hold level differs from its first
    half's by more than RIPPLE_TOL_MV / HOLD_TOL_V (the window too short)."""
    out = []
    if m.get("regulated", 0) < 0.5:
        out.append(f"not regulated within the allowance (run {m.get('t_reg_us', 0):.0f} us)")
    d = m.get("en_duty", -1)
    if not 0.0 < d < 1.0:
        out.append(f"EN duty {d:.3f} in the window: no regulation cycle")
    hit, bins = m.get("phase_bins_hit", 0), m.get("phase_bins", 1)
    if hit < bins:
        out.append(f"refresh bursts in {hit:g} of {bins:g} phase bins of the oscillator period: window too short")
    if doubled and "ripple_half_mv" in m:
        dr = m["ripple_mv"] - m["ripple_half_mv"]
        dh = m["vneg_max"] - m["vneg_max_half"]
        if dr > RIPPLE_TOL_MV or abs(dh) > HOLD_TOL_V:
            out.append(f"the window's second half moved the ripple by {dr:+.2f} mV and the hold level by "
                       f"{1e3 * dh:+.2f} mV: window too short")
    return out


def table_points(out: dict, form: str) -> dict:
    """The points a loop run saves for the table, from ``run``'s (or
    ``hold_layout.run_extracted``'s) lists ``hold``, ``ripple``, ``current``
    and its ``problems``: a run that is not a measurement of regulation
    (``problems``) gives no ripple figure (value None, the reasons in
    'not_measured': the peak-to-peak of a pump that never or always runs is
    not a ripple) and no passing hold level (a level it does not reach stays a
    failure; one it would pass is not measured).  Each loop-current point
    carries the same run's hold level, pump duty, ripple, load and problems,
    so that a reader (umtile.bank.standby) pairs them without another file."""
    from umtile import spec
    row = spec.row_of("hold_level")
    key = lambda p: (p["corner"], p["temp"])
    at = lambda k, p: next((q["value"] for q in out.get(k, []) if key(q) == key(p)), None)
    res = {"hold": [], "ripple": [], "current": []}
    for p in out["hold"]:
        why = out["problems"].get(key(p), [])
        base = dict(p, regulated=not why, window_us=at("window", p), form=form)
        if why:
            base["problems"] = why
        hold = dict(base)
        if why and spec.judge(row, p["corner"], p["value"]) == "pass":
            hold.update(value=None, measured_v=p["value"], not_measured="; ".join(why))
        res["hold"].append(hold)
        rp = next((q for q in out["ripple"] if key(q) == key(p)), None)
        if rp is not None:
            rip = dict(base, value=rp["value"])
            if why:
                rip.update(value=None, measured_mv=rp["value"], not_measured="; ".join(why))
            res["ripple"].append(rip)
        cp = next((q for q in out["current"] if key(q) == key(p)), None)
        if cp is not None:
            res["current"].append(dict(base, value=cp["value"], hold_v=p["value"], en_duty=at("en_duty", p),
                                       ripple_mv=None if rp is None else rp["value"],
                                       load_a=None if at("load", p) is None else at("load", p) * 1e-9))
    return res


def merge_stress(pts: list) -> Path:
    """Add our device_stress points without dropping other blocks' (the WWL
    driver writes the same file). merge_points replaces every point of a view,
    so the points of other sources are read back and passed along; within one
    (corner, temp, view) the spec table reads the last point, so the list is
    ordered with the worst (largest) value last."""
    old = (sim.load("bank/device_stress") or {}).get("points", [])
    others = [p for p in old if p.get("view") == "schematic" and p.get("source") != SOURCE]
    allp = others + [dict(p, source=SOURCE) for p in pts]
    allp.sort(key=lambda p: (p["corner"], float(p["temp"]), p["value"]))
    return sim.merge_points("bank/device_stress", "schematic", allp)


def _si(v) -> float:
    v = str(v).strip().lower()
    for suf, f in (("n", 1e-9), ("u", 1e-6), ("p", 1e-12), ("m", 1e-3)):
        if v.endswith(suf):
            return float(v[:-1]) * f
    return float(v)


def bank_load(corners=CORNERS, temps=TEMPS, rows: int = ROWS) -> dict:
    """Hold current the bank draws from VNEG, per (corner, temp), in A:
    ``rows`` x the WWL driver's measured per-row hold current (its static
    bench, benches/wwl_driver/static.sp, an operating point of a few s)."""
    drv = wwl_driver.WWLDriver()
    res = sim.run_many([wwl_driver.static_job(drv, c, t, "short", "hold_load")
                        for c in corners for t in temps])
    bad = [r.error for r in res if not r.ok]
    if bad:
        raise sim.SimError(f"wwl_driver static bench failed: {bad}")
    return {(r.job.corner, r.job.temp): rows * max(r.measures["ivneg_na"], 0.0) * 1e-9
            for r in res}


KEYS = ("hold", "avg", "deepest", "ripple", "current", "stress", "en_duty", "load", "startup",
        "regulated", "window", "ripple_half", "hold_half", "phase")


def run(form: str = "short", corners=CORNERS, temps=TEMPS, save: bool = True, **params) -> dict:
    """Loop benches; the VNEG load (ILOAD) is the WWL driver's measured hold
    current x ROWS per corner unless ILOAD is given. Per key a list of points
    {corner, temp, view, value}; 'problems' maps (corner, temp) to the
    reasons its figures are not of regulation (``problems``); 'fails' lists
    decks that gave no numbers. Saved points carry 'regulated' (False: the
    figure is not of a regulating loop, e.g. the level shorted to ground)."""
    loads = {} if "ILOAD" in params else bank_load(corners, temps)
    jobs = [loop_job(c, t, form, **dict(params, **({"ILOAD": f"{loads[(c, t)]:.4g}"} if loads else {})))
            for c in corners for t in temps]
    res = sim.run_many(jobs)
    out = {k: [] for k in KEYS}
    out.update({"problems": {}, "seconds": {}, "fails": [r.error for r in res if not r.ok]})
    names = {"hold": "vneg_max", "avg": "vneg_avg", "deepest": "vneg_min", "ripple": "ripple_mv",
             "current": "iavg_na", "stress": "vstress_max", "en_duty": "en_duty",
             "startup": "t_reg_us", "regulated": "regulated", "window": "twin_us",
             "ripple_half": "ripple_half_mv", "hold_half": "vneg_max_half", "phase": "phase_bins_hit"}
    for r in res:
        if not r.ok:
            continue
        base = {"corner": r.job.corner, "temp": r.job.temp, "view": "schematic"}
        m = r.measures
        for k, n in names.items():
            out[k].append(dict(base, value=m[n]))
        out["stress"][-1]["device"] = "hold pump/detector"
        out["load"].append(dict(base, value=1e9 * _si(r.job.params.get("ILOAD", "1n"))))
        out["problems"][(r.job.corner, r.job.temp)] = problems(m, doubled=form == "long")
        out["seconds"][(r.job.corner, r.job.temp)] = r.seconds
    if save and out["hold"]:            # a run with every job failed keeps the saved points
        ex = {"form": form, "source": SOURCE}
        reg = {(p["corner"], p["temp"]): not out["problems"][(p["corner"], p["temp"])] for p in out["hold"]}
        held = table_points(out, form)
        sim.merge_points("periph/hold_level", "schematic", held["hold"], dict(ex, unit="V"))
        sim.merge_points("periph/pump_ripple", "schematic", held["ripple"], dict(ex, unit="mV"))
        sim.merge_points("periph/loop_current", "schematic", held["current"], dict(ex, unit="nA"))
        if form == "long":      # from 0 V: the start-up time (the short form starts at the preset)
            sim.merge_points("periph/hold_startup", "schematic",
                             [p for p in out["startup"] if reg[(p["corner"], p["temp"])]],
                             dict(ex, unit="us", note="power-up from 0 V to the loop's first regulation; no spec row"))
        merge_stress(out["stress"])
    return out


def _at(pts: list, p: dict):
    return next(q["value"] for q in pts if (q["corner"], q["temp"]) == (p["corner"], p["temp"]))


def table(out: dict) -> dict:
    """{(corner, temp): {key: value}} of a run's points."""
    t: dict = {}
    for k in KEYS:
        for p in out[k]:
            t.setdefault((p["corner"], p["temp"]), {})[k] = p["value"]
    return t


def convergence(corners=CORNERS, temps=TEMPS, factor: float = 2.0, **params) -> dict:
    """The short form at its window and at ``factor`` x its window (same start,
    same t_reg): per (corner, temp) the ripple and hold level of both, their
    differences and whether they are within RIPPLE_TOL_MV / HOLD_TOL_V."""
    hdr = sim.parse_header(sim.bench_path("pump/loop.sp").read_text())
    twin = _si(params.pop("TWIN", hdr["params"]["TWIN"]))
    loads = {} if "ILOAD" in params else bank_load(corners, temps)
    jobs = []
    for w in (twin, factor * twin):
        for c in corners:
            for t in temps:
                p = dict(params, TWIN=f"{w * 1e6:.6g}u")
                if loads:
                    p["ILOAD"] = f"{loads[(c, t)]:.4g}"
                jobs.append(loop_job(c, t, "short", **p))
    res = sim.run_many(jobs)
    o = {"fails": [r.error for r in res if not r.ok], "points": {}, "twin_us": twin * 1e6, "factor": factor}
    n = len(corners) * len(temps)
    for a, b in zip(res[:n], res[n:]):
        if not (a.ok and b.ok):
            continue
        ma, mb = a.measures, b.measures
        o["points"][(a.job.corner, a.job.temp)] = {
            "ripple": ma["ripple_mv"], "ripple_long": mb["ripple_mv"],
            "hold": ma["vneg_max"], "hold_long": mb["vneg_max"],
            "d_ripple": mb["ripple_mv"] - ma["ripple_mv"], "d_hold": mb["vneg_max"] - ma["vneg_max"],
            "ok": (mb["ripple_mv"] - ma["ripple_mv"] <= RIPPLE_TOL_MV
                   and abs(mb["vneg_max"] - ma["vneg_max"]) <= HOLD_TOL_V),
            "problems": problems(ma) + problems(mb), "seconds": (a.seconds, b.seconds)}
    return o


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--form", default="short", choices=("short", "long"))
    ap.add_argument("--convergence", nargs="?", type=float, const=2.0, default=None, metavar="FACTOR",
                    help="the short form's window against FACTOR x it (default 2) at all six points (not saved)")
    a = ap.parse_args(argv)
    if a.convergence:
        o = convergence(factor=a.convergence)
        w = o["twin_us"]
        print(f"window {w:g} us against {a.convergence * w:g} us "
              f"(long enough: ripple within {RIPPLE_TOL_MV} mV, hold within {HOLD_TOL_V * 1e3:g} mV)")
        print("corner temp  ripple(mV)  longer  delta   hold(V)   longer   delta(mV)  ok  seconds")
        for (c, t), m in sorted(o["points"].items()):
            print(f"{c:>4} {t:4g}  {m['ripple']:8.2f}  {m['ripple_long']:7.2f}  {m['d_ripple']:+5.2f}  "
                  f"{m['hold']:8.4f}  {m['hold_long']:8.4f}  {1e3 * m['d_hold']:+6.2f}  "
                  f"{'yes' if m['ok'] else 'NO ':3s}  {m['seconds'][0]:.0f}/{m['seconds'][1]:.0f}"
                  + ("  " + "; ".join(m["problems"]) if m["problems"] else ""))
        for f in o["fails"]:
            print("FAIL", f)
        return 1 if o["fails"] or not all(m["ok"] for m in o["points"].values()) else 0
    out = run(a.form)
    print("corner temp  hold(V)  avg(V)   deepest(V)  ripple(mV)  half(mV)  I(nA)  stress(V)  EN duty  "
          "load(nA)  t_reg(us)  window(us)  phases  seconds")
    for (c, t), m in sorted(table(out).items()):
        print(f"{c:>4} {t:4g}  {m['hold']:7.4f}  {m['avg']:7.4f}  {m['deepest']:8.4f}  "
              f"{m['ripple']:9.2f}  {m['ripple_half']:8.2f}  {m['current']:6.1f}  "
              f"{m['stress']:7.3f}  {m['en_duty']:5.2f}  {m['load']:7.3f}  {m['startup']:8.1f}  "
              f"{m['window']:8.0f}  {m['phase']:4.0f}  {out['seconds'][(c, t)]:6.0f}")
        for why in out["problems"][(c, t)]:
            print(f"      not a regulation measurement: {why}")
    for f in out["fails"]:
        print("FAIL", f)
    bad = [k for k, v in out["problems"].items() if v]
    return 1 if out["fails"] or bad else 0


if __name__ == "__main__":
    sys.exit(main())
