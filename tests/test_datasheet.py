"""Datasheet (umtile.bank.datasheet): every spec row is listed; a row with no
result is 'not measured', a point over its limit is 'fail', one within it
'pass', judged by umtile.spec on the same results; the pattern test and the
figures appear (a missing figure is said to be missing)."""
import json
import re
from pathlib import Path

from helpers import fresh_dir

from umtile import sim, spec
from umtile.bank import datasheet as ds

OUT = sim.BUILD / "test_datasheet"


def _results(d: Path, name: str, points: list) -> None:
    p = d / f"{name}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"points": points}))


def _row_line(text: str, rid: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith(f"| `{rid}` |"))


def _section(text: str, rid: str) -> str:
    a = text.index(f"### `{rid}`")
    b = text.find("\n### ", a + 1)
    return text[a:b if b > 0 else len(text)]


def test_datasheet_marks_missing_failing_and_passing_rows():
    d = fresh_dir(OUT / "case1")
    res, docs = d / "results", d / "docs"
    docs.mkdir()
    # write_time (max 1.0 ns at tt): tt 27 C fails on the schematic, tt 85 C passes
    _results(res, "gc3t/write_time", [
        {"corner": "tt", "temp": 27, "view": "schematic", "value": 1.7},
        {"corner": "tt", "temp": 85, "view": "schematic", "value": 0.8}])
    # cell_area_gc3t (max 3.96 um2, tt 27 C, schematic only): passes
    _results(res, "cells/cell_area_gc3t", [{"corner": "tt", "temp": 27, "view": "schematic",
                                            "value": 3.5}])
    (docs / "gc3t_retention.png").write_bytes(b"\x89PNG")
    out = ds.write(docs / "datasheet.md", spec.TABLE, res, docs)
    text = out.read_text()
    table = spec.load_table()
    for row in table["rows"]:                                  # every row, with its wording
        assert f"`{row['id']}`" in text and row["brief"].replace("|", "\\|") in text
    wt = _section(text, "write_time")
    assert re.search(r"\| tt \| 27 \| 1\.7 ns: fail \|", wt), wt
    assert re.search(r"\| tt \| 85 \| 0\.8 ns: pass \|", wt), wt
    assert re.search(r"\| ss \| 85 \| not measured \| not measured \|", wt), wt
    assert "| fail |" in _row_line(text, "write_time")
    ca = _row_line(text, "cell_area_gc3t")
    assert ca.endswith("| pass | — |"), ca                      # schematic only: extracted not held
    assert "not held" in _section(text, "cell_area_gc3t")
    rh = _row_line(text, "retention_hold")
    assert rh.endswith("| not measured | not measured |"), rh
    # figures: the one present is linked, the others said to be missing
    assert "(gc3t_retention.png)" in text
    assert "`bank_layout.png` not generated yet" in text
    assert "## Pattern test" in text and "not measured" in text.split("## Pattern test")[1]


def test_datasheet_agrees_with_the_spec_checker():
    """Same verdict counts as umtile.spec.check on the same results."""
    d = fresh_dir(OUT / "case2")
    res = d / "results"
    _results(res, "bank/sa_offset", [{"corner": c, "temp": 85, "view": "schematic", "value": v}
                                     for c, v in (("tt", 20.0), ("ss", 30.0), ("ff", 24.9))])
    _results(res, "bank/pattern_test", [{"corner": "ff", "temp": 85, "view": "schematic", "value": 3,
                                         "pattern": "march", "bits_read": 768, "rows": list(range(16)),
                                         "hold_ms": 10},
                                        {"corner": "ss", "temp": 85, "view": "schematic", "value": None,
                                         "pattern": "zeros", "bits_read": 64, "rows": [2, 7, 9, 12],
                                         "hold_ms": 10, "invalid": ["VREF at SAE -2714 V"]},
                                        {"corner": "tt", "temp": 85, "view": "schematic", "value": None,
                                         "pattern": "ones", "bits_read": 64, "rows": [2, 7, 9, 12],
                                         "hold_ms": 10, "read_path": ["column 3 read a '0' wrong"]}])
    text = ds.render(spec.TABLE, res, d)
    rc, check = spec.check(spec.TABLE, res)
    m = re.search(r"spec: (\d+) points pass, (\d+) fail, (\d+) not measured", check)
    assert f"Points: {m.group(1)} pass, {m.group(2)} fail, {m.group(3)} not measured." in text
    assert rc == 1 and m.group(2) == "1"
    so = _section(text, "sa_offset")
    assert "| ss | 85 | 30 mV: fail |" in so and "| ff | 85 | 24.9 mV: pass |" in so
    pat = text.split("## Pattern test")[1].split("## Figures")[0]
    assert re.search(r"\| schematic \| ff \| 85 \| march \| all 16 \| 10 \| 768 \| 3 \| fail \|", pat), pat
    # a run not judged (issue 15) reads as a failure with its reason, never a pass
    assert "| zeros | 2,7,9,12 | 10 | 64 | — | fail: invalid solution, not judged |" in pat, pat
    assert "| ones | 2,7,9,12 | 10 | 64 | — | fail: read path check failed |" in pat, pat


def test_datasheet_shows_the_standby_current_and_its_parts():
    """standby_current: the row judged from the point's total, the parts listed."""
    d = fresh_dir(OUT / "case4")
    res = d / "results"
    _results(res, "bank/standby_current", [
        {"corner": "tt", "temp": 85, "view": "schematic", "value": 88.1, "bank_na": 3.935, "loop_na": 84.1,
         "bank_vneg_na": 0.095, "loop_load_na": 0.104, "excess_na": 0.0},
        {"corner": "ff", "temp": 85, "view": "extracted", "value": 612.0, "bank_na": 12.0, "loop_na": 600.0,
         "bank_vneg_na": 0.2, "loop_load_na": 0.236, "excess_na": 0.0},
        {"corner": "tt", "temp": 85, "view": "extracted", "value": None, "bank_na": 3.9, "loop_na": 63.8,
         "loop_hold_v": -0.2741, "loop_en_duty": 0.0,
         "not_measured": "the loop does not hold the hold level: its VNEG max -0.2741 V > -0.285 V"}])
    text = ds.render(spec.TABLE, res, d)
    st = _section(text, "standby_current")
    assert "| tt | 85 | 88.1 nA: pass |" in st, st
    assert re.search(r"\| ff \| 85 \| not measured \| 612 nA: fail \|", st), st
    assert _row_line(text, "standby_current").endswith("| not measured | fail |")
    parts = text.split("## Standby current, parts")[1].split("## Figures")[0]
    assert "| schematic | tt | 85 | 3.935 | 84.1 | — | — | 0.095 | 0.104 | 0.000 | 88.1 |" in parts, parts
    assert "| extracted | ff | 85 | 12.000 | 600.0 |" in parts, parts
    # a point whose loop does not hold the level: not measured, with its loop figures and the reason
    assert "| extracted | tt | 85 | 3.900 | 63.8 | -0.2741 | 0.00 |" in parts, parts
    assert "extracted tt 85 °C, not measured: the loop does not hold the hold level" in parts, parts
    assert re.search(r"\| tt \| 85 \| 88.1 nA: pass \| not measured \|", st), st


def test_module_writes_the_file():
    d = fresh_dir(OUT / "case3")
    rc = ds.main(["--results", str(d / "none"), "--out", str(d / "datasheet.md")])
    assert rc == 0
    text = (d / "datasheet.md").read_text()
    n_rows = len(spec.load_table()["rows"])
    assert text.count("\n### `") == n_rows
    assert "0 pass, 0 fail" in text


def test_partial_point_is_shown_and_never_passes():
    """A point marked partial (bank_area while blocks are missing) over its limit
    reads 'fail (partial)', as umtile.spec judges it."""
    d = fresh_dir(OUT / "case5")
    res = d / "results"
    _results(res, "bank/bank_area", [{"corner": "tt", "temp": 27, "view": "schematic", "value": 17853.0,
                                      "partial": True, "missing": ["hold loop"]}])
    text = ds.render(spec.TABLE, res, d)
    assert "| tt | 27 | 1.785e+04 um2: fail (partial) |" in _section(text, "bank_area")
    assert "| fail |" in _row_line(text, "bank_area")
    rc, check = spec.check(spec.TABLE, res)
    m = re.search(r"spec: (\d+) points pass, (\d+) fail", check)
    assert f"Points: {m.group(1)} pass, {m.group(2)} fail" in text
