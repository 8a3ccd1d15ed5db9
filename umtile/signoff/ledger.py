"""The sign-off ledger: the writer of the table's three sign-off rows.

    python -m umtile.signoff.ledger [--results build/results]

A sign-off run of a real block (not a planted fault) is recorded by the
runner it goes through: ``magic_drc(..., record=True)``,
``klayout_drc(..., record=True)`` (only with feol, beol and offgrid: the
sign-off deck) and ``lvs(..., record=True)``.  Each layout is one entry of
build/results/signoff/layouts.json, keyed by cell and GDS file; a later run
of the same layout replaces its entry.  From the ledger two rows of
spec/bank16x16.yaml are written at every record:

* ``signoff/drc_errors`` (row drc_errors): Magic drc(full) plus KLayout
  sky130A_mr.drc errors summed over every recorded layout; the point is
  ``partial`` (never a pass) while a recorded layout lacks one of the decks;
* ``signoff/lvs_failures`` (row lvs): the recorded layouts whose netgen LVS
  is not "match uniquely, no property errors, pins matched"; ``partial``
  while a layout with a DRC record has no LVS record.

The third, ``signoff/post_extraction_failures`` (row post_extraction), is
the number of binding rows held on the extracted view that fail there
(``post_extraction``, run by the command above after the benches):
``partial`` while one of those rows has an extracted point not measured.
No record, no point: the table then says 'not measured'.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

LEDGER = "signoff/layouts"
DRC = "signoff/drc_errors"
LVS = "signoff/lvs_failures"
POST = "signoff/post_extraction_failures"
POINT = {"corner": "tt", "temp": 27.0}       # the rows' one point (spec/bank16x16.yaml)


def _sim():
    from umtile import sim
    return sim


def record(kind: str, cell: str, gds, value, reason: str = "") -> None:
    """One sign-off result of a layout: kind 'magic' or 'klayout' (value: the
    error count) or 'lvs' (value: True when it matches)."""
    if kind not in ("magic", "klayout", "lvs"):
        raise ValueError(f"unknown sign-off kind {kind!r}")
    sim = _sim()
    gds = str(Path(gds).resolve())
    key = f"{cell} @ {gds}"
    with sim.locked(LEDGER):
        doc = sim.load(LEDGER) or {"layouts": {}}
        e = doc["layouts"].setdefault(key, {"cell": cell, "gds": gds})
        e[kind] = bool(value) if kind == "lvs" else int(value)
        if kind == "lvs":
            e["lvs_reason"] = reason
        sim.save(LEDGER, doc)
        write_rows(doc)


def layouts(results: Path | None = None) -> dict:
    import json
    p = Path(results or _sim().RESULTS) / f"{LEDGER}.json"
    return json.loads(p.read_text())["layouts"] if p.is_file() else {}


def _name(e: dict) -> str:
    """A layout's name in the points: its cell and the folder of its GDS."""
    return f"{e['cell']} ({Path(e['gds']).parent.name})"


def rows(doc: dict) -> tuple[dict | None, dict | None]:
    """The drc_errors and lvs points of a ledger (None when nothing recorded)."""
    ls = list(doc.get("layouts", {}).values())
    drc_ls = [e for e in ls if "magic" in e or "klayout" in e]
    drc = lvs = None
    if drc_ls:
        lacking = [f"{_name(e)}: no {k} run" for e in drc_ls for k in ("magic", "klayout") if k not in e]
        drc = dict(POINT, view="schematic",
                   value=float(sum(e.get("magic", 0) + e.get("klayout", 0) for e in drc_ls)),
                   partial=bool(lacking), lacking=lacking,
                   layouts={_name(e): {"magic": e.get("magic"), "klayout": e.get("klayout")}
                            for e in drc_ls})
    lvs_ls = [e for e in ls if "lvs" in e]
    if lvs_ls:
        lacking = [f"{_name(e)}: no LVS run" for e in ls if "lvs" not in e]
        bad = [e for e in lvs_ls if not e["lvs"]]
        lvs = dict(POINT, view="schematic", value=float(len(bad)), partial=bool(lacking),
                   lacking=lacking, failing=[f"{_name(e)}: {e.get('lvs_reason', '')}" for e in bad],
                   layouts=sorted(_name(e) for e in lvs_ls))
    return drc, lvs


def write_rows(doc: dict) -> None:
    sim = _sim()
    drc, lvs = rows(doc)
    extra = {"source": "umtile.signoff.ledger", "unit": "errors"}
    if drc is not None:
        sim.save(DRC, dict(extra, points=[drc]))
    if lvs is not None:
        sim.save(LVS, dict(extra, unit="layouts", points=[lvs]))


def post_extraction(results: Path | None = None, table_path: Path | None = None,
                    save: bool = True) -> dict | None:
    """The post_extraction point from the table's own extracted points: the
    binding rows held on the extracted view with a point failing there."""
    from umtile import spec
    sim = _sim()
    results = Path(results or sim.RESULTS)
    table = spec.load_table(table_path or spec.TABLE)
    failing, missing, measured = [], [], 0
    for row, pts in spec.evaluate(table, results):
        if row["direction"] == "report" or row["result"] == POST:
            continue
        xp = [p for p in pts if p.view == "extracted"]
        if not xp:
            continue
        measured += sum(p.value is not None for p in xp)
        if any(p.status.startswith("FAIL") for p in xp):
            failing.append(row["id"])
        nm = [f"{p.corner} {p.temp:g} C" for p in xp if p.status in ("not measured", "partial")]
        if nm:
            missing.append(f"{row['id']} ({', '.join(nm)})")
    if not measured:
        return None
    pt = dict(POINT, view="extracted", value=float(len(failing)), failing=failing,
              partial=bool(missing), not_measured=missing)
    if save:
        p = results / f"{POST}.json"
        sim.write_atomic(p, __import__("json").dumps(
            {"points": [pt], "unit": "rows", "source": "umtile.signoff.ledger"}, indent=1))
    return pt


def report(results: Path | None = None) -> tuple[int, str]:
    results = Path(results or _sim().RESULTS)
    ls = layouts(results)
    L = [f"sign-off ledger: {len(ls)} layouts"]
    for e in sorted(ls.values(), key=lambda e: e["cell"]):
        lv = "—" if "lvs" not in e else ("match" if e["lvs"] else "FAIL " + e.get("lvs_reason", ""))
        L.append(f"  {_name(e):40s} magic {e.get('magic', '—')!s:>4}  klayout {e.get('klayout', '—')!s:>4}"
                 f"  LVS {lv}")
    drc, lvs = rows({"layouts": ls})
    post = post_extraction(results)
    bad = 0
    for name, p in (("drc_errors", drc), ("lvs", lvs), ("post_extraction", post)):
        if p is None:
            L.append(f"{name}: not measured")
            continue
        why = p.get("failing") or p.get("lacking") or p.get("not_measured") or []
        L.append(f"{name}: {p['value']:g}{' (partial)' if p.get('partial') else ''}"
                 + (": " + "; ".join(why) if why else ""))
        bad += bool(p["value"]) or bool(p.get("partial"))
    return (1 if bad else 0), "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--results", type=Path, default=None)
    a = ap.parse_args(argv)
    rc, text = report(a.results)
    print(text)
    return rc


if __name__ == "__main__":
    sys.exit(main())
