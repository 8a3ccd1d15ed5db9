"""Standby current of the whole 16x16 bank (spec row standby_current, issue 6).

    python -m umtile.bank.standby [--views schematic,extracted] [--corners tt,ss,ff] [--run-loop]
                                  [--loop-form short|long]

standby_current = the bank's own supply current in hold + the hold loop's
average supply current:

* the bank (benches/bank/standby.sp): the layout bank's own netlist (the LVS
  reference netlist of ``umtile.bank`` for the schematic view, its Magic
  extraction for the extracted view; ``umtile.bank.netlists``: both with the
  hold loop cut out, the control timer at rest with CLK, RD, WR at VSS) at
  its DC operating point in hold, 85 C: every WD_r<k> low (16 write word
  lines at VNEG), decoder disabled, write drivers idle, RBLs parked, sense
  amplifiers off, reference divider off.  Current from VDD (with the WWL
  column's deep n-well, NWISO, tied to VDD in the bank), the 1.5 V write
  rail and the control inputs held at VDD (``ibank_na``); the current the
  bank pushes into the hold level (VNEG, with the isolated p-well PWISO tied
  to it in the bank, ``ineg_na``) is the pump's load and is reported beside it;
* the hold loop (pump, level detector, oscillator; umtile.periph.hold_loop,
  umtile.periph.hold_layout.run_extracted for the extracted view): its
  average supply current together with the hold figures of the SAME loop
  run, kept beside it in the point: the loop's VNEG maximum (``loop_hold_v``),
  its pump enable duty (``loop_en_duty``), ripple, form and source.  With
  ``--run-loop`` the loop's own bench is run here (not saved in the loop's
  files) for every corner that has no such point; a point of the loop's
  result file periph/loop_current is taken only when it carries its own
  run's hold level and duty (``hold_v``, ``en_duty``).  The loop bench loads
  VNEG with 16 x the WWL driver's hold current (``hold_loop.bank_load``);
  where the bank's measured VNEG current ``ineg_na`` is larger than that
  load, the excess is added once more to the total (a pump delivers at most
  the charge it takes from VDD: at least 1 x the excess; ``excess_na``).

The row is the bank held at the hold level by its own loop.  A point whose
loop run does not show that (its VNEG maximum above the spec table's
hold_level limit, a pump enable duty of 0 or 1, i.e. a pump never or always
on and no regulation, a failed run, a current without its run's hold
figures) is written with value null (not measured, never a pass), its parts
and loop figures kept and the reason in ``not_measured``; the CLI prints the
reason and exits 1.

The point (build/results/bank/standby_current.json) is the sum, with the parts.
docs/hand_analysis.md section 22.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

from umtile import sim

TEMP = 85.0
CORNERS = ("tt", "ss", "ff")
VIEWS = ("schematic", "extracted")
BENCH = "bank/standby.sp"
RESULT = "bank/standby_current"
LOOP_RESULT = "periph/loop_current"
HOLD_ROW = "hold_level"
ROW = "standby_current"
MEASURES = ("ivdd_na", "ivwbl_na", "invw_na", "ictl_na", "ibank_na", "ivneg_na", "ipw_na", "ineg_na")


def instance(source: Path) -> str:
    """The bank's instance line for ``source`` (its own port order; node =
    port in lower case, VSS and the substrate = 0)."""
    from umtile.bank.pattern import BANK, _fold, subckt_header
    _i0, _i1, ports = subckt_header(Path(source).read_text().splitlines(), BANK)
    return "\n".join(_fold("xb", ["0" if p in ("VSS", "VSUBS") else p.lower() for p in ports] + [BANK]))


def job(source: Path, view: str, corner: str, tag: str = "", **params) -> sim.Job:
    j = sim.Job(BENCH, corner, TEMP, "short", params=params, includes=[str(source)], tag=view + tag)
    d = sim.SIMDIR / j.name()
    d.mkdir(parents=True, exist_ok=True)
    (d / "standby.inc").write_text(f"* bank instance ({source}), umtile.bank.standby\n{instance(source)}\n")
    (d / ".spiceinit").write_text("set ngbehavior=hs\n")      # as the pattern bench (section 18)
    return j


LOOP_KEYS = ("value", "hold_v", "en_duty")     # a loop point's current and its own run's hold figures


def hold_row(table: dict | None = None) -> dict:
    """The spec table's hold_level row (its limit is the hold level the bank must be held at)."""
    from umtile import spec
    return next(r for r in (table or spec.load_table())["rows"] if r["id"] == HOLD_ROW)


def _num(x) -> float | None:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(float(x)):
        return None
    return float(x)


def loop_reasons(lp, view: str, corner: str, row: dict) -> list:
    """Why the loop point ``lp`` does not stand for the bank held at the hold
    level by its own loop ([] when it does): no point or its run failed; the
    point of another view, corner or temperature; a current without its own
    run's hold level (``hold_v``, the loop's VNEG maximum) and pump enable
    duty (``en_duty``); that VNEG maximum above the hold_level row's limit
    (``row``, the spec table's); a duty of 0 or 1 (the pump never / always
    on: not a regulating loop)."""
    from umtile import spec
    if lp is None:
        return ["no hold-loop point"]
    if not isinstance(lp, dict):
        return [f"hold-loop current given ({lp!r}) without its own run's hold level and pump duty"]
    if lp.get("error"):
        return [f"hold-loop run failed: {lp['error']}"]
    why = []
    got = (lp.get("view"), lp.get("corner"), _num(lp.get("temp")))
    if got != (view, corner, TEMP):
        why.append(f"hold-loop point is of {got[0]} {got[1]} {got[2]} C, not {view} {corner} {TEMP:g} C")
    miss = [k for k in LOOP_KEYS if _num(lp.get(k)) is None]
    if miss:
        why.append(f"hold-loop point carries no {', '.join(miss)} of its own run")
        return why
    hold, duty = float(lp["hold_v"]), float(lp["en_duty"])
    if spec.judge(row, corner, hold) != "pass":
        why.append(f"the loop does not hold the hold level: its VNEG max {hold:.4f} V > "
                   f"{row['id']} limit {spec.limit_at(row, corner):g} V")
    if not 0.0 < duty < 1.0:
        why.append(f"the loop does not regulate: pump enable duty {duty:g} "
                   f"({'pump never enabled' if duty <= 0 else 'pump always enabled'})")
    # the loop bench's own reasons its run is not a measurement of regulation
    # (umtile.periph.hold_loop.problems), those not already given above
    for w in lp.get("problems") or []:
        if not w.startswith("EN duty"):
            why.append(f"the loop run is not a regulation measurement: {w}")
    return why


def loop_points(view: str) -> dict:
    """{corner: point} of the hold loop at 85 C in ``view`` from its result file
    periph/loop_current, only the points that carry their own run's hold level
    and pump duty (``hold_v``, ``en_duty``): a current whose hold figures sit in
    another file (periph/hold_level) or were not kept may be of another run,
    and is not paired with them here (``run_loop`` runs the loop instead)."""
    doc = sim.load(LOOP_RESULT) or {}
    form, src = doc.get("form"), doc.get("source", "hold loop bench")
    return {p["corner"]: dict(p, form=p.get("form", form), source=f"{LOOP_RESULT} ({p.get('source', src)})")
            for p in doc.get("points", [])
            if p.get("view") == view and _num(p.get("temp")) == TEMP
            and all(_num(p.get(k)) is not None for k in LOOP_KEYS)}


def _amps(v) -> float | None:
    if v is None:
        return None
    s = str(v).strip().lower()
    for suf, f in (("p", 1e-12), ("n", 1e-9), ("u", 1e-6)):
        if s.endswith(suf):
            return float(s[:-1]) * f
    return float(s)


def run_loop(corners, view: str, form: str = "short", **params) -> dict:
    """The hold loop's own bench for ``corners`` at 85 C in ``view``, its
    points NOT saved (the loop's result files hold points of other corners
    and temperatures that its run functions would replace): {corner: point},
    each point the loop's current (``value``, nA) with the hold figures of
    the same run beside it: ``hold_v`` (VNEG max), ``en_duty``, ``ripple_mv``,
    ``load_a``, ``form``, ``source``.  A corner whose run failed gets a
    point with ``error`` and no value.  ``params``: the loop bench's
    parameters (schematic; the extracted run takes ILOAD only)."""
    stamp = time.strftime("%Y-%m-%d %H:%M:%S")
    pts, bad = {}, []
    try:
        if view == "schematic":
            from umtile.periph import hold_loop
            src = "umtile.periph.hold_loop.run"
            out = hold_loop.run(form, tuple(corners), (TEMP,), save=False, **params)
            bad = list(out["fails"])
            by = {k: {(p["corner"], _num(p["temp"])): p["value"] for p in out[k]}
                  for k in ("hold", "en_duty", "ripple", "load")}
            for p in out["current"]:
                key = (p["corner"], _num(p["temp"]))
                pts[p["corner"]] = {"corner": p["corner"], "temp": key[1], "view": view,
                                    "value": p["value"], "hold_v": by["hold"].get(key),
                                    "en_duty": by["en_duty"].get(key), "ripple_mv": by["ripple"].get(key),
                                    "load_a": None if by["load"].get(key) is None else by["load"][key] * 1e-9,
                                    "problems": list(out.get("problems", {}).get(key, []))}
        elif view == "extracted":
            from umtile.periph import hold_layout
            src = "umtile.periph.hold_layout.run_extracted"
            extra = {k: v for k, v in params.items() if k != "ILOAD"}
            if extra:
                raise ValueError(f"the extracted loop run takes ILOAD only, not {sorted(extra)}")
            out = hold_layout.run_extracted(points=tuple((c, TEMP) for c in corners), form=form,
                                            schematic=False, save=False, iload=params.get("ILOAD"))
            bad = list(out["failures"])
            for (c, t, v), m in out["points"].items():
                if v == "extracted" and _num(t) == TEMP and c in corners:
                    pts[c] = {"corner": c, "temp": TEMP, "view": v, "value": m.get("iavg_na"),
                              "hold_v": m.get("vneg_max"), "en_duty": m.get("en_duty"),
                              "ripple_mv": m.get("ripple_mv"), "load_a": _amps(m.get("iload")),
                              "problems": list(m.get("problems") or [])}
        else:
            raise ValueError(f"view {view!r} not in {VIEWS}")
    except (sim.SimError, OSError, RuntimeError, ValueError, KeyError) as e:
        bad.append(f"{type(e).__name__}: {e}")
    note = f"{src}, {form} form, run by umtile.bank.standby at {stamp} (not saved there)" \
        if view in VIEWS else f"no loop for view {view!r}"
    res = {c: dict(p, form=form, source=note) for c, p in pts.items()}
    for c in corners:
        if c not in res:
            res[c] = {"corner": c, "temp": TEMP, "view": view, "value": None, "form": form, "source": note,
                      "error": "; ".join(bad) or "the loop bench returned no point"}
    return res


def standby_point(view: str, corner: str, b: dict, lp, load_na: float, row: dict, netlist) -> dict:
    """One standby_current point from the bank's measures ``b`` (this
    module's bench) and the loop point ``lp``: the total only where the loop
    point holds the hold level (``loop_reasons``); otherwise value None (not
    measured) and the reasons in ``not_measured``, the parts kept."""
    from umtile import spec
    why = loop_reasons(lp, view, corner, row)
    lpd = lp if isinstance(lp, dict) else {}
    iloop = _num(lpd.get("value")) if isinstance(lp, dict) else _num(lp)
    excess = max(b["ineg_na"] - load_na, 0.0)
    total = None if why else b["ibank_na"] + iloop + excess
    return {"corner": corner, "temp": TEMP, "view": view, "value": None if total is None else round(total, 3),
            "bank_na": round(b["ibank_na"], 3), "loop_na": iloop,
            "loop_hold_v": _num(lpd.get("hold_v")), "loop_en_duty": _num(lpd.get("en_duty")),
            "loop_ripple_mv": _num(lpd.get("ripple_mv")), "loop_form": lpd.get("form"),
            "loop_source": lpd.get("source", "given" if lp is not None else None),
            "hold_limit_v": spec.limit_at(row, corner), "loop_holds": not why,
            "bank_vneg_na": round(b["ineg_na"], 4), "loop_load_na": round(load_na, 4),
            "excess_na": round(excess, 4),
            "parts_na": {k: round(b[k], 4) for k in MEASURES},
            "netlist": str(netlist), "seconds": b.get("seconds"),
            **({"not_measured": "; ".join(why)} if why else {})}


def run(views=VIEWS, corners=CORNERS, save: bool = True, loop: dict | None = None,
        run_missing_loop: bool = False, netlists: dict | None = None, loop_form: str = "short") -> dict:
    """Standby points per (view, corner).  ``loop``: {(view, corner): loop
    point as ``run_loop`` returns it} to use instead of the loop's result file
    (tests); ``run_missing_loop``: run the loop's bench (``loop_form``) where
    neither has a point.  A point whose loop does not hold the hold level is
    written with value None (not measured) and the reason (``not_measured``)."""
    from umtile.bank import netlists as bank_netlists
    t0 = time.time()
    row = hold_row()
    nets = netlists or bank_netlists(pex="extracted" in views)
    jobs = [job(nets[v], v, c) for v in views for c in corners]
    res = sim.run_many(jobs)
    out = {"bank": {}, "points": [], "failures": [r.error for r in res if not r.ok], "missing_loop": [],
           "unheld": []}
    for r in res:
        if r.ok:
            out["bank"][(r.job.tag, r.job.corner)] = dict(r.measures, seconds=round(r.seconds, 1))
    pts, cache = [], {}
    for v in views:
        lp = loop_points(v)
        lp.update({c: p for (vv, c), p in (loop or {}).items() if vv == v})
        missing = [c for c in corners if c not in lp]
        if missing and run_missing_loop:
            lp.update(run_loop(missing, v, loop_form))
        for c in corners:
            b = out["bank"].get((v, c))
            if b is None:
                continue
            p = lp.get(c)
            if p is None:
                out["missing_loop"].append((v, c))
            load = p.get("load_a") if isinstance(p, dict) else None
            pt = standby_point(v, c, b, p, round(_load_na(load, c, cache), 4), row, nets[v])
            if pt["value"] is None:
                out["unheld"].append((v, c, pt["not_measured"]))
            pts.append(pt)
    if save and pts:
        with sim.locked(RESULT):
            doc = sim.load(RESULT) or {"points": []}
            new = {(q["view"], q["corner"]) for q in pts}
            keep = [p for p in doc.get("points", []) if (p.get("view"), p.get("corner")) not in new]
            sim.save(RESULT, {"points": keep + pts, "unit": "nA", "source": "umtile.bank.standby",
                              "figure": "whole-bank supply current in hold at 85 C: the bank's DC supply "
                                        "current (layout bank netlist) + the hold loop's average current, "
                                        "only where that loop run holds the hold level (hold_level's limit, "
                                        "pump enable duty strictly between 0 and 1); else value null, "
                                        "reason in not_measured"})
    out["points"] = pts
    out["elapsed"] = time.time() - t0
    return out


def _load_na(load, corner: str, cache: dict) -> float:
    """The loop bench's VNEG load in nA: its point's own figure (``load_a``, the
    extracted points carry it) or else the loop's load policy, 16 x the WWL
    driver's hold current (``hold_loop.bank_load``, an operating point of the
    driver's static bench, a few seconds)."""
    if load is not None:
        return float(load) * 1e9
    if corner not in cache:
        from umtile.periph import hold_loop
        cache[corner] = hold_loop.bank_load((corner,), (TEMP,))[(corner, TEMP)] * 1e9
    return cache[corner]


def report(out: dict) -> str:
    """The points, each judged by the spec table's standby_current row, and
    for every point not measured the reason (the loop does not hold the hold
    level, its run failed, no loop point)."""
    from umtile import spec
    row = next(r for r in spec.load_table()["rows"] if r["id"] == ROW)
    f = lambda v, fmt: "—" if v is None else format(v, fmt)
    L = ["view       corner  bank(nA)  loop(nA)  loop VNEG max(V)  EN duty  bank VNEG(nA)  loop load(nA)  "
         "total(nA)  status        [VDD / VWBL / NWISO / ctl]"]
    for p in out["points"]:
        q = p["parts_na"]
        L.append(f"{p['view']:10s} {p['corner']:6s} {p['bank_na']:9.3f} {f(p['loop_na'], '.2f'):>9s} "
                 f"{f(p.get('loop_hold_v'), '.4f'):>17s} {f(p.get('loop_en_duty'), '.3f'):>8s} "
                 f"{p['bank_vneg_na']:13.4f} {p['loop_load_na']:14.3f} {f(p['value'], '.2f'):>10s}  "
                 f"{spec.judge(row, p['corner'], p['value']):12s}  [{q['ivdd_na']:.3f} / {q['ivwbl_na']:.3f} / "
                 f"{q['invw_na']:.3f} / {q['ictl_na']:.4f}]")
    for f_ in out["failures"]:
        L.append(f"FAILED: {f_}")
    for v, c, why in out.get("unheld", []):
        L.append(f"NOT MEASURED: standby_current {v} {c} {TEMP:g} C: {why}")
    for v, c in out["missing_loop"]:
        L.append(f"no hold-loop point with its own hold level and pump duty for {v} {c} {TEMP:g} C "
                 f"in {LOOP_RESULT} (run with --run-loop)")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--views", default=",".join(VIEWS))
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--run-loop", action="store_true",
                    help="run the hold loop's bench where no loop point with its own hold figures is given")
    ap.add_argument("--loop-form", default="short", choices=("short", "long"),
                    help="form of the loop bench that --run-loop runs")
    a = ap.parse_args(argv)
    out = run(tuple(a.views.split(",")), tuple(a.corners.split(",")), run_missing_loop=a.run_loop,
              loop_form=a.loop_form)
    print(report(out))
    print(f"elapsed {out['elapsed']:.1f} s")
    return 1 if out["failures"] or out["missing_loop"] or out["unheld"] else 0


if __name__ == "__main__":
    sys.exit(main())
