"""The specification table (spec/bank16x16.yaml) and its checker.

    python -m umtile.spec check [--table spec/bank16x16.yaml] [--results build/results]
    python -m umtile.spec hold  [--results build/results] [--open spec/open_points.yaml]
    python -m umtile.spec open  [--results build/results]

Each row names the result file it is measured by (build/results/<result>.json,
written by a bench). The file holds points::

    {"points": [{"corner": "tt", "temp": 85, "view": "schematic", "value": 12.1}, ...]}

Every row is printed with the brief's wording, its limit and the measured value
at each corner and temperature it is held at; a missing point is printed as
'not measured' and never counts as a pass. Exit status: 0 when no measured
point fails, 1 when one does, 2 when the table is malformed.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "spec" / "bank16x16.yaml"
DIRECTIONS = ("min", "max", "report")   # min: value >= limit; max: value <= limit
REQUIRED = ("id", "brief", "unit", "direction", "corners", "temps", "hand", "revised", "result")
VIEWS = ("schematic", "extracted")


class SpecError(ValueError):
    """The table is malformed; the message names the row."""


@dataclass
class Point:
    corner: str
    temp: float
    view: str
    value: float | None
    status: str          # pass, FAIL, not measured, report, partial, FAIL (partial)


def _num(x, row, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise SpecError(f"row '{row}': {what} must be a finite number, not {x!r}")
    return float(x)


def load_table(path: Path = TABLE) -> dict:
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise SpecError(f"{path}: needs a non-empty 'rows' list")
    seen = set()
    for i, r in enumerate(doc["rows"]):
        rid = r.get("id", f"#{i + 1}") if isinstance(r, dict) else f"#{i + 1}"
        if not isinstance(r, dict):
            raise SpecError(f"row '{rid}': must be a mapping")
        missing = [k for k in REQUIRED if k not in r]
        if missing:
            raise SpecError(f"row '{rid}': missing fields {missing}")
        if rid in seen:
            raise SpecError(f"row '{rid}': duplicate id")
        seen.add(rid)
        if r["direction"] not in DIRECTIONS:
            raise SpecError(f"row '{rid}': direction must be one of {DIRECTIONS}, not {r['direction']!r}")
        if not isinstance(r["corners"], list) or not r["corners"]:
            raise SpecError(f"row '{rid}': corners must be a non-empty list")
        if not isinstance(r["temps"], list) or not r["temps"]:
            raise SpecError(f"row '{rid}': temps must be a non-empty list")
        for t in r["temps"]:
            _num(t, rid, "each temperature")
        if r["direction"] != "report":
            lim = r.get("limit")
            if isinstance(lim, dict):
                for c in r["corners"]:
                    if c not in lim:
                        raise SpecError(f"row '{rid}': no limit for corner '{c}'")
                    _num(lim[c], rid, f"limit at {c}")
            else:
                _num(lim, rid, "limit")
        if r["hand"] is not None and not isinstance(r["hand"], (int, float)):
            raise SpecError(f"row '{rid}': hand must be a number or null")
        rev = r["revised"]
        if rev is not None and not (isinstance(rev, dict) and rev.get("reason") and "from" in rev):
            raise SpecError(f"row '{rid}': revised must be null or have 'from' and a written 'reason'")
        views = r.get("views", ["schematic"])
        if not isinstance(views, list) or any(v not in VIEWS for v in views):
            raise SpecError(f"row '{rid}': views must be a list from {VIEWS}")
    return doc


def limit_at(row: dict, corner: str) -> float | None:
    if row["direction"] == "report":
        return None
    lim = row["limit"]
    return float(lim[corner]) if isinstance(lim, dict) else float(lim)


def row_of(rid: str, table: dict | None = None) -> dict:
    """The row with id ``rid`` (of the project's table unless given)."""
    for r in (table or load_table())["rows"]:
        if r["id"] == rid:
            return r
    raise SpecError(f"no row '{rid}' in the table")


def limit_of(rid: str, corner: str = "tt", table: dict | None = None) -> float:
    """The limit of row ``rid`` at ``corner``: for a block bench that needs
    the table's number (never a copy of it)."""
    lim = limit_at(row_of(rid, table), corner)
    if lim is None:
        raise SpecError(f"row '{rid}' has no limit (direction report)")
    return lim


def judge(row: dict, corner: str, value: float | None) -> str:
    if value is None:
        return "not measured"
    if row["direction"] == "report":
        return "report"
    lim = limit_at(row, corner)
    ok = value >= lim if row["direction"] == "min" else value <= lim
    return "pass" if ok else "FAIL"


def load_points(results: Path, name: str) -> list[dict]:
    p = Path(results) / f"{name}.json"
    if not p.is_file():
        return []
    try:
        doc = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise SpecError(f"{p}: not valid JSON: {e}") from None
    pts = doc.get("points") if isinstance(doc, dict) else None
    if not isinstance(pts, list):
        raise SpecError(f"{p}: needs a 'points' list")
    return pts


def evaluate(table: dict, results: Path) -> list[tuple[dict, list[Point]]]:
    out = []
    for row in table["rows"]:
        pts = load_points(results, row["result"])
        evals = []
        for view in row.get("views", ["schematic"]):
            for c in row["corners"]:
                for t in row["temps"]:
                    vals = []
                    partial = False
                    for p in pts:
                        if p.get("corner") == c and float(p.get("temp", 1e9)) == float(t) \
                                and p.get("view", "schematic") == view:
                            v = p.get("value")
                            if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
                                vals.append(float(v))
                                partial = partial or bool(p.get("partial"))
                    # several blocks may report the same row and point (device
                    # stress): the worst one stands for the point
                    if not vals:
                        val = None
                    elif row["direction"] == "min":
                        val = min(vals)
                    elif row["direction"] == "max":
                        val = max(vals)
                    else:
                        val = vals[-1]
                    st = judge(row, c, val)
                    if partial and st != "not measured":
                        # a figure of an incomplete assembly (e.g. the bank's area
                        # before every block is placed) never passes
                        st = "FAIL (partial)" if st == "FAIL" else "partial"
                    evals.append(Point(c, float(t), view, val, st))
        out.append((row, evals))
    return out


def _lim_text(row) -> str:
    if row["direction"] == "report":
        return "reported"
    sym = ">=" if row["direction"] == "min" else "<="
    lim = row["limit"]
    if isinstance(lim, dict):
        return ", ".join(f"{c} {sym} {v:g}" for c, v in lim.items())
    return f"{sym} {lim:g}"


def render(evaluated) -> str:
    lines = []
    for row, pts in evaluated:
        lines.append(f"[{row['id']}] {row['brief']}")
        lines.append(f"    limit {_lim_text(row)} {row['unit']}; hand analysis "
                     f"{'—' if row['hand'] is None else format(row['hand'], 'g')} {row['unit']}")
        for p in pts:
            val = "—" if p.value is None else f"{p.value:.4g} {row['unit']}"
            lines.append(f"    {p.view:10s} {p.corner:6s} {p.temp:5g} C  {val:>22s}  {p.status}")
    return "\n".join(lines)


def check(table_path: Path = TABLE, results: Path | None = None) -> tuple[int, str]:
    from umtile.sim import RESULTS
    table = load_table(table_path)
    ev = evaluate(table, results or RESULTS)
    n_fail = sum(p.status.startswith("FAIL") for _, pts in ev for p in pts)
    n_pass = sum(p.status == "pass" for _, pts in ev for p in pts)
    n_nm = sum(p.status == "not measured" for _, pts in ev for p in pts)
    n_part = sum(p.status == "partial" for _, pts in ev for p in pts)
    text = render(ev) + (f"\nspec: {n_pass} points pass, {n_fail} fail, {n_nm} not measured"
                         + (f", {n_part} partial" if n_part else "") + "\n")
    return (1 if n_fail else 0), text


# ---------------------------------------------------------------- the suite's hold of the table

OPEN = ROOT / "spec" / "open_points.yaml"
OPEN_TOL = 0.01      # a listed point fails the hold when worse than its figure by 1 % of the limit


@dataclass
class Hold:
    rc: int                  # 0: every binding point passes or stands as listed; 1: not
    unexpected: list[str]    # why rc is 1, one line per point
    unmet: list[str]         # the binding rows not yet met, one line per row and view
    now_met: list[str]       # listed points that now pass (to be taken off the list)

    def text(self) -> str:
        L = [f"binding rows not yet met ({len(self.unmet)}):"]
        L += [f"  {u}" for u in self.unmet] or ["  none"]
        if self.now_met:
            L.append("listed in spec/open_points.yaml but met now (take them off the list):")
            L += [f"  {u}" for u in self.now_met]
        if self.unexpected:
            L.append(f"spec hold: FAILED, {len(self.unexpected)} points:")
            L += [f"  {u}" for u in self.unexpected]
        else:
            L.append("spec hold: every binding point passes or stands at its listed figure")
        return "\n".join(L)


def load_open(path: Path = OPEN, table: dict | None = None) -> dict:
    """spec/open_points.yaml: {(row, view, corner, temp): (figure or None, why)}.
    A figure is what the suite measured at that point when the row was found
    not met; None: the suite does not measure the point (why says so)."""
    table = table or load_table()
    ids = {r["id"]: r for r in table["rows"]}
    try:
        doc = yaml.safe_load(Path(path).read_text()) if Path(path).is_file() else {"open": []}
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    out = {}
    for i, e in enumerate((doc or {}).get("open") or []):
        rid, view, why = e.get("row"), e.get("view", "schematic"), e.get("why")
        if rid not in ids or ids[rid]["direction"] == "report":
            raise SpecError(f"{path}: entry {i + 1}: '{rid}' is not a binding row of the table")
        if view not in ids[rid].get("views", ["schematic"]):
            raise SpecError(f"{path}: entry {i + 1} ({rid}): the row is not held on view '{view}'")
        if not why:
            raise SpecError(f"{path}: entry {i + 1} ({rid} {view}): needs a written 'why'")
        for p in e.get("points") or []:
            c, t, f = p.get("corner"), p.get("temp"), p.get("figure")
            if c not in ids[rid]["corners"] or t is None or float(t) not in map(float, ids[rid]["temps"]):
                raise SpecError(f"{path}: {rid} {view}: {c} {t} C is not a point of the row")
            if f is not None:
                _num(f, rid, f"figure at {c} {t} C in {path}")
            out[(rid, view, c, float(t))] = (None if f is None else float(f), why)
    return out


def margin(row: dict, corner: str, value: float) -> float:
    """How far ``value`` is inside the limit (negative: past it), as a
    fraction of the limit (in the row's unit for a limit of 0)."""
    lim = limit_at(row, corner)
    d = lim - value if row["direction"] == "max" else value - lim
    return d / abs(lim) if lim else d


def _worse(row: dict, corner: str, value: float, figure: float) -> bool:
    tol = OPEN_TOL * abs(limit_at(row, corner))
    return value > figure + tol if row["direction"] == "max" else value < figure - tol


def hold(results: Path | None = None, table_path: Path = TABLE, open_path: Path = OPEN) -> Hold:
    """Hold every binding point of the table against the results: a point
    passes, or stands as listed in ``open_path`` (not worse than its figure
    there, or not measured where the list says so); anything else fails the
    hold.  Also the list of binding rows not yet met, with their figures."""
    from umtile.sim import RESULTS
    table = load_table(table_path)
    listed = load_open(open_path, table)
    ev = evaluate(table, Path(results or RESULTS))
    unexpected, unmet, now_met = [], [], []
    for row, pts in ev:
        if row["direction"] == "report":
            continue
        u = row["unit"]
        for view in row.get("views", ["schematic"]):
            vp = [p for p in pts if p.view == view]
            bad = [p for p in vp if p.status != "pass"]
            for p in vp:
                k = (row["id"], view, p.corner, p.temp)
                where = f"{row['id']} {view} {p.corner} {p.temp:g} C"
                val = "not measured" if p.value is None else f"{p.value:.4g} {u}"
                if p.status == "pass":
                    if k in listed:
                        now_met.append(f"{where}: {val} passes ({_lim_text(row)} {u})")
                    continue
                if k not in listed:
                    unexpected.append(f"{where}: {val}, {p.status} ({_lim_text(row)} {u}); "
                                      "not in spec/open_points.yaml")
                    continue
                fig, _why = listed[k]
                if fig is None and p.value is not None:
                    unexpected.append(f"{where}: {val}, {p.status}: measured now, listed as not measured "
                                      "(give its figure)")
                elif fig is not None and p.value is None:
                    unexpected.append(f"{where}: not measured, listed at {fig:.4g} {u}")
                elif fig is not None and _worse(row, p.corner, p.value, fig):
                    unexpected.append(f"{where}: {val}, worse than its listed {fig:.4g} {u} "
                                      f"by more than {100 * OPEN_TOL:g} % of the limit")
            if bad:
                meas = [p for p in vp if p.value is not None]
                fig = ""
                if meas:
                    w = min(meas, key=lambda p: margin(row, p.corner, p.value))
                    b = max(meas, key=lambda p: margin(row, p.corner, p.value))
                    fig = (f"; best {b.value:.4g} {u} ({b.corner} {b.temp:g} C), "
                           f"worst {w.value:.4g} {u} ({w.corner} {w.temp:g} C)")
                n_f = sum(p.status.startswith("FAIL") for p in vp)
                n_nm = sum(p.value is None for p in vp)
                n_pa = sum(p.status == "partial" for p in vp)
                unmet.append(f"{row['id']} ({view}): {n_f} fail, {n_pa} partial, {n_nm} not measured "
                             f"of {len(vp)} points; limit {_lim_text(row)} {u}{fig}")
    return Hold(1 if unexpected else 0, unexpected, unmet, now_met)


def open_yaml(results: Path | None = None, table_path: Path = TABLE) -> str:
    """The points of the results that do not pass, as spec/open_points.yaml
    entries (figure: the measured value, null when not measured): to start
    the list from a suite's run.  Each entry's 'why' is left to be written."""
    from umtile.sim import RESULTS
    ev = evaluate(load_table(table_path), Path(results or RESULTS))
    L = ["open:"]
    for row, pts in ev:
        if row["direction"] == "report":
            continue
        for view in row.get("views", ["schematic"]):
            bad = [p for p in pts if p.view == view and p.status != "pass"]
            if not bad:
                continue
            L += [f"  - row: {row['id']}", f"    view: {view}", "    why: TODO", "    points:"]
            for p in bad:
                f = "null" if p.value is None else f"{p.value:.6g}"
                L.append(f"      - {{corner: {p.corner}, temp: {p.temp:g}, figure: {f}}}")
    return "\n".join(L) + "\n"
