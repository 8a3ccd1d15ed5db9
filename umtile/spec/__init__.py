"""The specification table (spec/bank16x16.yaml) and its checker.

    python -m umtile.spec check [--table spec/bank16x16.yaml] [--results build/results]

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
