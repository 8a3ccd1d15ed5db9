"""The specification table and its checker."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from umtile import spec

BRIEF_ROWS = {"retention_hold", "retention_zero", "read_margin", "write_time", "standby_current",
              "pump_ripple", "cell_area_gc3t", "cell_area_6t", "bank_area", "device_stress",
              "drc_errors", "lvs", "post_extraction"}


def test_table_has_every_row_of_the_brief():
    t = spec.load_table()
    ids = {r["id"] for r in t["rows"]}
    assert BRIEF_ROWS <= ids
    for r in t["rows"]:
        assert r["hand"] is not None, r["id"]
        assert len(r["corners"]) >= 3 or r["direction"] == "report" or r["id"] in (
            "retention_ratio", "cell_area_gc3t", "cell_area_ratio", "bank_area",
            "drc_errors", "lvs", "post_extraction"), r["id"]


def _results(tmp: Path, name: str, points):
    p = tmp / f"{name}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"points": points}))


def test_pass_fail_and_not_measured(tmp_path):
    t = spec.load_table()
    res = tmp_path / "results"
    # write time: tt passes, ss fails its 2 ns limit; the rest not measured
    _results(res, "gc3t/write_time", [
        {"corner": "tt", "temp": 27, "view": "schematic", "value": 0.6},
        {"corner": "ss", "temp": 85, "view": "schematic", "value": 2.5}])
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(t, res))
    st = {(p.corner, p.temp, p.view): p.status for p in ev["write_time"]}
    assert st[("tt", 27.0, "schematic")] == "pass"
    assert st[("ss", 85.0, "schematic")] == "FAIL"
    assert st[("ff", 27.0, "schematic")] == "not measured"
    assert all(p.status == "not measured" for p in ev["retention_hold"])
    rc, text = spec.check(results=res)
    assert rc == 1 and "FAIL" in text and "not measured" in text


def test_missing_figure_never_passes(tmp_path):
    rc, text = spec.check(results=tmp_path / "empty")
    assert rc == 0
    assert " pass\n" not in text and "0 points pass" in text


def test_min_direction(tmp_path):
    res = tmp_path / "r"
    _results(res, "gc3t/retention_hold", [{"corner": "ff", "temp": 85, "value": 9.0},
                                         {"corner": "tt", "temp": 85, "value": 12.0}])
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), res))
    st = {p.corner: p.status for p in ev["retention_hold"] if p.view == "schematic"}
    assert st == {"ff": "FAIL", "tt": "pass", "ss": "not measured"}


def test_worst_of_several_reports_stands(tmp_path):
    """Two blocks report device stress at the same point: the worse one is
    judged, whichever was written last."""
    res = tmp_path / "r"
    _results(res, "bank/device_stress", [
        {"corner": "tt", "temp": 27, "view": "schematic", "value": 2.10},
        {"corner": "tt", "temp": 27, "view": "schematic", "value": 1.90}])
    _results(res, "gc3t/retention_hold", [
        {"corner": "tt", "temp": 85, "value": 8.0}, {"corner": "tt", "temp": 85, "value": 12.0}])
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), res))
    st = {(p.corner, p.temp, p.view): (p.value, p.status) for p in ev["device_stress"]}
    assert st[("tt", 27.0, "schematic")] == (2.10, "FAIL")
    rh = {(p.corner, p.view): (p.value, p.status) for p in ev["retention_hold"]}
    assert rh[("tt", "schematic")] == (8.0, "FAIL")


@pytest.mark.parametrize("mutate, words", [
    (lambda r: r.pop("unit"), "missing fields"),
    (lambda r: r.update(direction="sideways"), "direction"),
    (lambda r: r.update(limit="ten"), "limit"),
    (lambda r: r.update(revised={"from": 5}), "reason"),
    (lambda r: r.update(corners=[]), "corners"),
])
def test_malformed_table_names_the_row(tmp_path, mutate, words):
    doc = yaml.safe_load(spec.TABLE.read_text())
    row = doc["rows"][0]
    mutate(row)
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(doc, allow_unicode=True))
    with pytest.raises(spec.SpecError) as e:
        spec.load_table(bad)
    assert row["id"] in str(e.value) and words in str(e.value)
    p = subprocess.run([sys.executable, "-m", "umtile.spec", "check", "--table", str(bad)],
                       capture_output=True, text=True)
    assert p.returncode == 2 and row["id"] in p.stderr


def test_cli_prints_every_row():
    p = subprocess.run([sys.executable, "-m", "umtile.spec", "check"], capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr
    for rid in BRIEF_ROWS:
        assert f"[{rid}]" in p.stdout


def test_cell_areas_reach_the_table():
    """The area rows are measured from the drawn cells' pitches and judged (pass or FAIL)."""
    from umtile.cells import areas
    a = areas.save_all()
    assert a["ratio"]["value"] == pytest.approx(a["gc3t"]["value"] / a["sram6t"]["value"], rel=1e-3)
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), spec_results()))
    for row in ("cell_area_gc3t", "cell_area_ratio", "cell_area_6t"):
        assert all(p.status != "not measured" for p in ev[row]), row


def spec_results():
    from umtile.sim import RESULTS
    return RESULTS
