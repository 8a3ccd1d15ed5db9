"""The writer of the table's three sign-off rows (issue 17,
umtile.signoff.ledger): drc_errors and lvs from the sign-off runs recorded by
the runners (record=True), post_extraction from the table's own extracted
points.  Each row is measured, judged by the table, and never passes on an
incomplete sign-off."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umtile import sim, spec
from umtile.prim.nmos import Mos
from umtile.layout.gds import Library
from umtile.signoff import ledger
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

CASE = Path(__file__).resolve().parent / "fixtures" / "c-spec-edge"


@pytest.fixture
def results(tmp_path, monkeypatch):
    res = tmp_path / "results"
    monkeypatch.setattr(sim, "RESULTS", res)
    return res


def _status(results, rid):
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), results))
    (p,) = ev[rid]
    return p.value, p.status


def test_rows_from_recorded_runs(results):
    assert _status(results, "drc_errors") == (None, "not measured")
    ledger.record("magic", "blk_a", "/x/a.gds", 0)
    ledger.record("klayout", "blk_a", "/x/a.gds", 0)
    ledger.record("lvs", "blk_a", "/x/a.gds", True, "match")
    assert _status(results, "drc_errors") == (0.0, "pass")
    assert _status(results, "lvs") == (0.0, "pass")
    # a second layout with errors on one deck and no other run: counted, and partial
    ledger.record("magic", "blk_b", "/x/b.gds", 2)
    assert _status(results, "drc_errors") == (2.0, "FAIL (partial)")
    assert _status(results, "lvs") == (0.0, "partial")          # blk_b has no LVS run: never a pass
    ledger.record("klayout", "blk_b", "/x/b.gds", 1)
    ledger.record("lvs", "blk_b", "/x/b.gds", False, "netlists do not match")
    assert _status(results, "drc_errors") == (3.0, "FAIL")
    assert _status(results, "lvs") == (1.0, "FAIL")
    # a later clean run of the same layout replaces its entry
    for k, v in (("magic", 0), ("klayout", 0), ("lvs", True)):
        ledger.record(k, "blk_b", "/x/b.gds", v)
    assert _status(results, "drc_errors") == (0.0, "pass")
    assert _status(results, "lvs") == (0.0, "pass")
    rc, text = ledger.report(results)
    assert rc == 0 and "2 layouts" in text


def test_runner_records_only_when_asked(results):
    """A real Magic DRC and LVS of a primitive with record=True reach the ledger;
    the same run without it (a planted fault's) does not; a KLayout run without
    the full deck cannot be recorded."""
    d = fresh_dir(sim.BUILD / "tests" / "ledger")
    mos = Mos("n", 0.42, 0.15, 1)
    lib = Library(mos.name)
    mos.cell(lib)
    g = lib.write(d / f"{mos.name}.gds")
    sp = d / f"{mos.name}.spice"
    sp.write_text(mos.spice())
    magic_drc(g, mos.name, d)
    assert ledger.layouts(results) == {}
    assert magic_drc(g, mos.name, d, record=True).count == 0
    assert lvs(g, mos.name, sp, outdir=d, record=True).match
    (e,) = ledger.layouts(results).values()
    assert e["magic"] == 0 and e["lvs"] is True and "klayout" not in e
    assert _status(results, "drc_errors") == (0.0, "partial")     # KLayout's deck not yet run
    from umtile.signoff import SignoffError
    with pytest.raises(SignoffError):
        klayout_drc(g, mos.name, d, feol=True, beol=False, record=True)


def test_post_extraction_from_the_tables_extracted_points(results):
    shutil.copytree(CASE / "results", results)
    (results / f"{ledger.POST}.json").unlink()
    exp = {}
    with open(CASE / "expected.tsv") as f:
        next(f)
        for line in f:
            rid, view, _c, _t, _v, st = line.rstrip("\n").split("\t")
            if view == "extracted" and rid != "post_extraction":
                exp[rid] = exp.get(rid, False) or st == "FAIL"
    pt = ledger.post_extraction(results)
    assert sorted(pt["failing"]) == sorted(r for r, bad in exp.items() if bad)
    assert pt["value"] == len(pt["failing"]) and not pt["partial"]
    assert _status(results, "post_extraction") == (float(len(pt["failing"])), "FAIL")
    # every extracted point inside its limit: 0, a pass
    table = spec.load_table()
    for r in table["rows"]:
        p = results / f"{r['result']}.json"
        if r["direction"] == "report" or "extracted" not in r.get("views", []) or not p.is_file():
            continue
        doc = json.loads(p.read_text())
        for q in doc["points"]:
            if q.get("view") == "extracted":
                lim = spec.limit_at(r, q["corner"])
                q["value"] = lim - abs(lim) * 0.01 if r["direction"] == "max" else lim + abs(lim) * 0.01
        p.write_text(json.dumps(doc))
    assert ledger.post_extraction(results)["value"] == 0
    assert _status(results, "post_extraction") == (0.0, "pass")
    # one extracted point missing: partial, never a pass
    p = results / "gc3t" / "write_time.json"
    doc = json.loads(p.read_text())
    doc["points"] = [q for q in doc["points"] if not (q["view"] == "extracted" and q["corner"] == "ss")]
    p.write_text(json.dumps(doc))
    pt = ledger.post_extraction(results)
    assert pt["partial"] and any(s.startswith("write_time") for s in pt["not_measured"])
    assert _status(results, "post_extraction") == (0.0, "partial")


def test_no_extracted_point_no_figure(results):
    assert ledger.post_extraction(results) is None
    assert _status(results, "post_extraction") == (None, "not measured")


def test_command_line(tmp_path):
    res = tmp_path / "r"
    shutil.copytree(CASE / "results", res)
    p = subprocess.run([sys.executable, "-m", "umtile.signoff.ledger", "--results", str(res)],
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stderr
    assert "post_extraction: 7" in p.stdout and "drc_errors: not measured" in p.stdout, p.stdout
