"""Every path that judges a figure against the table (issue 21): the
specification check (``umtile.spec.evaluate`` / ``check`` and its command
line), the datasheet, the suite's hold of the table (``umtile.spec.hold``)
and the block benches that need a limit of the table (the timer's read
need).  A figure just past a limit must fail on each side and kind of limit
(minimum, maximum, negative, per corner, limit 0), at one corner while the
others pass; a figure on the limit passes.

The handed-over case tests/fixtures/c-spec-edge/ (from ../shared/cases/,
unchanged): one point 0.2 % past its limit per binding row and view, the rest
0.2 % inside, and the status of each of its 88 points in expected.tsv."""
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from umtile import spec
from umtile.bank import datasheet

HERE = Path(__file__).resolve().parent
CASE = HERE / "fixtures" / "c-spec-edge"
SHARED = HERE.parents[1] / "shared" / "cases" / "c-spec-edge"
EDGE = 0.002            # the case's 0.2 % of the limit


def _expected() -> dict:
    with open(CASE / "expected.tsv") as f:
        return {(r["row"], r["view"], r["corner"], float(r["temp"])): (float(r["value"]), r["status"])
                for r in csv.DictReader(f, delimiter="\t")}


def _statuses(evaluated) -> dict:
    return {(r["id"], p.view, p.corner, p.temp): p.status for r, pts in evaluated for p in pts
            if r["direction"] != "report"}


def _datasheet_statuses(text: str, table: dict) -> dict:
    """(row, view, corner, temp) -> status word from the datasheet's per-row tables."""
    out = {}
    for r in table["rows"]:
        sec = text.split(f"### `{r['id']}`:", 1)[1].split("\n### ", 1)[0]
        for m in re.finditer(r"^\| (\w+) \| ([-\d.]+) \| (.*?) \| (.*?) \|$", sec, re.M):
            for view, cell in zip(spec.VIEWS, (m.group(3), m.group(4))):
                if ":" in cell:
                    out[(r["id"], view, m.group(1), float(m.group(2)))] = cell.rsplit(": ", 1)[1]
                elif cell == "not measured":
                    out[(r["id"], view, m.group(1), float(m.group(2)))] = "not measured"
    return out


DS_WORD = {"pass": "pass", "FAIL": "fail"}


# ---------------------------------------------------------------- the handed-over case

def test_case_is_the_handed_over_one():
    """tests/fixtures/c-spec-edge is ../shared/cases/c-spec-edge unchanged
    (where that folder is there to compare with)."""
    files = sorted(p.relative_to(CASE) for p in CASE.rglob("*") if p.is_file())
    assert len(files) == 2 + 16, files            # README, expected.tsv, 16 result files
    if SHARED.is_dir():
        theirs = sorted(p.relative_to(SHARED) for p in SHARED.rglob("*") if p.is_file())
        assert files == theirs
        for f in files:
            assert (CASE / f).read_bytes() == (SHARED / f).read_bytes(), f


def test_case_statuses_in_the_check():
    exp = _expected()
    assert len(exp) == 88 and sum(s == "FAIL" for _, s in exp.values()) == 23
    got = _statuses(spec.evaluate(spec.load_table(), CASE / "results"))
    assert set(got) == set(exp)
    wrong = {k: (exp[k], got[k]) for k in exp if got[k] != exp[k][1]}
    assert not wrong, wrong


def test_case_in_the_check_command_line():
    p = subprocess.run([sys.executable, "-m", "umtile.spec", "check", "--results", str(CASE / "results")],
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stderr
    assert "spec: 65 points pass, 23 fail, 7 not measured" in p.stdout, p.stdout[-400:]
    # the report rows (no limit) are the only ones not measured
    nm = [l for l in p.stdout.splitlines() if l.startswith("    ") and l.rstrip().endswith("not measured")]
    assert len(nm) == 7


def test_case_in_the_datasheet(tmp_path):
    exp = _expected()
    table = spec.load_table()
    text = datasheet.render(results=CASE / "results", docs=tmp_path)
    assert "Points: 65 pass, 23 fail, 7 not measured." in text
    got = _datasheet_statuses(text, table)
    wrong = {k: (v, got.get(k)) for k, v in exp.items() if got.get(k) != DS_WORD[v[1]]}
    assert not wrong, wrong


def test_case_in_the_suite_hold(tmp_path):
    """With nothing listed as open, the hold fails on exactly the 23 points past their limits."""
    empty = tmp_path / "open.yaml"
    empty.write_text("open: []\n")
    h = spec.hold(CASE / "results", open_path=empty)
    assert h.rc == 1
    fails = {k for k, (_, s) in _expected().items() if s == "FAIL"}
    named = {(l.split()[0], l.split()[1], l.split()[2], float(l.split()[3])) for l in h.unexpected}
    assert named == fails
    assert len(h.unmet) == 23
    # listed at their own figures, the same points stand, and the rows are still named
    entries = []
    for (rid, view, c, t), (v, s) in _expected().items():
        if s == "FAIL":
            entries.append({"row": rid, "view": view, "why": "case", "points":
                            [{"corner": c, "temp": t, "figure": v}]})
    listed = tmp_path / "listed.yaml"
    listed.write_text(json.dumps({"open": entries}))
    h = spec.hold(CASE / "results", open_path=listed)
    assert h.rc == 0, h.unexpected
    assert len(h.unmet) == 23


# ---------------------------------------------------------------- every row, view and point

def _binding_rows():
    return [r for r in spec.load_table()["rows"] if r["direction"] != "report"]


def _inside(row, corner, frac):
    """A value ``frac`` of the limit inside it (negative: past it); a limit of
    0 moves by ``frac`` x 500 (a whole error, cell or row at 0.2 %)."""
    lim = spec.limit_at(row, corner)
    step = abs(lim) * frac if lim else frac * 500
    return lim - step if row["direction"] == "max" else lim + step


def _write(res: Path, row, pts):
    p = res / f"{row['result']}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"points": pts}))


@pytest.mark.parametrize("row", _binding_rows(), ids=lambda r: r["id"])
def test_each_point_just_past_its_limit_fails_alone(row, tmp_path):
    """For every point of the row: that point 0.2 % past, the others 0.2 %
    inside: the check, the datasheet and the hold fail that point alone.
    The limit itself passes."""
    table = spec.load_table()
    keys = [(v, c, float(t)) for v in row.get("views", ["schematic"])
            for c in row["corners"] for t in row["temps"]]
    empty = tmp_path / "open.yaml"
    empty.write_text("open: []\n")
    for i, bad in enumerate(keys):
        res = tmp_path / f"r{i}"
        pts = [{"view": v, "corner": c, "temp": t,
                "value": _inside(row, c, -EDGE if (v, c, t) == bad else EDGE)} for v, c, t in keys]
        _write(res, row, pts)
        ev = dict((r["id"], p) for r, p in spec.evaluate(table, res))[row["id"]]
        st = {(p.view, p.corner, p.temp): p.status for p in ev}
        assert st == {k: ("FAIL" if k == bad else "pass") for k in keys}, (bad, st)
        if i == 0:      # the other paths, once per row (the datasheet renders the whole table)
            ds = _datasheet_statuses(datasheet.render(results=res, docs=tmp_path), table)
            assert {k: ds[(row["id"],) + k] for k in keys} == {
                k: ("fail" if k == bad else "pass") for k in keys}
        h = spec.hold(res, open_path=empty)        # (the other rows: not measured here)
        assert [l.split()[:4] for l in h.unexpected if l.split()[0] == row["id"]] == [
            [row["id"], bad[0], bad[1], f"{bad[2]:g}"]]
    # on the limit: every point passes
    res = tmp_path / "on"
    _write(res, row, [{"view": v, "corner": c, "temp": t, "value": spec.limit_at(row, c)} for v, c, t in keys])
    ev = dict((r["id"], p) for r, p in spec.evaluate(table, res))[row["id"]]
    assert {p.status for p in ev} == {"pass"}


def test_judge_each_kind_of_limit():
    """The one comparison: min and max, negative, per corner, 0, on each side."""
    rows = {r["id"]: r for r in spec.load_table()["rows"]}
    for rid, c, ok, past in [("retention_hold", "ff", 10.0, 9.999),      # min
                             ("pump_ripple", "tt", 10.0, 10.001),        # max
                             ("hold_level", "ss", -0.285, -0.2849),      # max, negative limit
                             ("write_time", "ss", 2.0, 2.001),           # per corner
                             ("write_time", "tt", 1.0, 1.001),
                             ("drc_errors", "tt", 0.0, 1.0)]:           # limit 0
        assert spec.judge(rows[rid], c, ok) == "pass", rid
        assert spec.judge(rows[rid], c, past) == "FAIL", rid
    assert spec.judge(rows["write_time"], "tt", 1.5) == "FAIL"
    assert spec.judge(rows["write_time"], "ss", 1.5) == "pass"
    assert spec.judge(rows["retention_zero"], "tt", 0.01) == "report"
    assert spec.judge(rows["retention_hold"], "tt", None) == "not measured"


# ---------------------------------------------------------------- the hold's list of open points

def _one(tmp_path, rid, view, c, t, value):
    row = spec.row_of(rid)
    res = tmp_path / "res"
    keys = [(v, cc, float(tt)) for v in row.get("views", ["schematic"]) for cc in row["corners"]
            for tt in row["temps"]]
    _write(res, row, [{"view": v, "corner": cc, "temp": tt,
                       "value": value if (v, cc, tt) == (view, c, t) else _inside(row, cc, EDGE)}
                      for v, cc, tt in keys])
    return res


def _open(tmp_path, rid, view, c, t, figure, name="open.yaml"):
    p = tmp_path / name
    p.write_text(json.dumps({"open": [{"row": rid, "view": view, "why": "test",
                                       "points": [{"corner": c, "temp": t, "figure": figure}]}]}))
    return p


def _bad(h, rid):
    """The hold's failing lines of one row (the other rows are not measured in these results)."""
    return [u for u in h.unexpected if u.split()[0] == rid]


def test_hold_listed_point_stands_only_at_its_figure(tmp_path):
    """A listed point passes the hold at its figure (and within 1 % of the
    limit of it), fails it when worse by more, and is named 'met now' when it passes."""
    op = _open(tmp_path, "pump_ripple", "schematic", "ss", 27.0, 12.0)
    for v, rc in ((12.0, 0), (12.09, 0), (11.0, 0), (12.2, 1), (13.0, 1)):
        h = spec.hold(_one(tmp_path, "pump_ripple", "schematic", "ss", 27.0, v), open_path=op)
        assert len(_bad(h, "pump_ripple")) == rc, (v, _bad(h, "pump_ripple"))
        assert any(u.startswith("pump_ripple (schematic)") for u in h.unmet)
    h = spec.hold(_one(tmp_path, "pump_ripple", "schematic", "ss", 27.0, 9.0), open_path=op)
    assert not _bad(h, "pump_ripple") and h.now_met
    assert not any(u.startswith("pump_ripple") for u in h.unmet)
    # a minimum row: worse is lower
    op = _open(tmp_path, "read_margin", "extracted", "tt", 85.0, 1.0, "o2.yaml")
    assert not _bad(spec.hold(_one(tmp_path, "read_margin", "extracted", "tt", 85.0, 0.99), open_path=op),
                    "read_margin")
    assert _bad(spec.hold(_one(tmp_path, "read_margin", "extracted", "tt", 85.0, 0.9), open_path=op),
                "read_margin")


def test_hold_not_measured_points(tmp_path):
    """A point not measured fails the hold unless listed as not measured; a
    point listed as not measured that is measured now must be given its figure."""
    row = spec.row_of("refresh_interval")
    res = tmp_path / "res"
    _write(res, row, [{"view": "schematic", "corner": "tt", "temp": 27.0, "value": 0.5}])
    empty = tmp_path / "empty.yaml"
    empty.write_text("open: []\n")
    h = spec.hold(res, open_path=empty)
    assert h.rc == 1 and len(_bad(h, "refresh_interval")) == 5
    entries = [{"row": "refresh_interval", "view": "schematic", "why": "not in the suite",
                "points": [{"corner": c, "temp": t, "figure": None} for c in row["corners"]
                           for t in row["temps"]]}]
    op = tmp_path / "o.yaml"
    op.write_text(json.dumps({"open": entries}))
    h = spec.hold(res, open_path=op)
    assert not _bad(h, "refresh_interval"), h.unexpected
    _write(res, row, [{"view": "schematic", "corner": c, "temp": t, "value": 0.9}
                      for c in row["corners"] for t in row["temps"]])
    h = spec.hold(res, open_path=op)
    assert sum("give its figure" in u for u in h.unexpected) == 6


@pytest.mark.parametrize("entry, words", [
    ({"row": "nope", "view": "schematic", "why": "x", "points": []}, "not a binding row"),
    ({"row": "retention_zero", "view": "schematic", "why": "x", "points": []}, "not a binding row"),
    ({"row": "sa_offset", "view": "extracted", "why": "x", "points": []}, "not held on view"),
    ({"row": "sa_offset", "view": "schematic", "points": []}, "needs a written 'why'"),
    ({"row": "sa_offset", "view": "schematic", "why": "x",
      "points": [{"corner": "tt", "temp": 27, "figure": 1}]}, "not a point of the row"),
])
def test_open_list_malformed(tmp_path, entry, words):
    p = tmp_path / "o.yaml"
    p.write_text(json.dumps({"open": [entry]}))
    with pytest.raises(spec.SpecError) as e:
        spec.load_open(p)
    assert words in str(e.value)


def test_the_projects_open_list_is_valid():
    """spec/open_points.yaml loads against the table, every entry with its reason."""
    listed = spec.load_open()
    assert all(why for _, why in listed.values())


# ---------------------------------------------------------------- a block bench's limit

def test_timer_read_need_is_the_tables():
    """umtile.periph.timing judges the read at the sense instant against
    read_margin x sa_offset from the table, passed to its deck, and the
    check fails just below it."""
    from umtile.periph import timing as T
    need = spec.limit_of("read_margin") * spec.limit_of("sa_offset")      # mV
    assert float(T.READ_MREQ) * 1000 == pytest.approx(need)
    job = T.read_job(T.Timer(), "tt", 27.0, includes=["x"])
    assert float(job.params["MREQ"]) * 1000 == pytest.approx(need)
    m = {"slack_ns": 0.1, "ts_ns": 1, "t_need_ns": 0.9, "d1": 1.8, "d0": 0.0}
    assert not T.read_checks(dict(m, margin_mv=need * (1 + EDGE)))
    assert any("margin at SAE" in e for e in T.read_checks(dict(m, margin_mv=need * (1 - EDGE))))


def test_device_rating_is_the_stress_rows_limit():
    """The blocks check device stress against tech.V_RATING_1V8: the same
    number as the device_stress row's limit (one number, two names)."""
    from umtile import tech
    row = spec.row_of("device_stress")
    for c in row["corners"]:
        assert spec.limit_of("device_stress", c) == tech.V_RATING_1V8
