"""Hold-level loop (issues 5, 16, 20), schematic, short form: oscillator +
gate-received windowed detector + negative pump (umtile.periph.hold_loop)
at every point the table holds hold_level and pump_ripple at (tt/ss/ff x 27
and 85 C), from a reservoir preset at -0.30 V, with the bank's measured load
(16 x the WWL driver's hold current) and the bench's phase-swept refresh
bursts. The points are saved to the results (periph/hold_level, pump_ripple,
loop_current) as ``hold_loop.run(save=True)`` does, and the spec table
judges them (spec.evaluate): a point that does not meet its limit is the
table-level check's to report (spec/open_points.yaml), not a failure here.
What this file asserts is that every figure is a measurement of regulation
(the loop regulated within its allowance, EN switching in the window, the
window holding every phase of the refresh bursts against the oscillator,
the level inside the WWL driver's band), plus the planted faults: the hold
level tied to ground (the hold_level row fails, the run is not regulation)
and a window too short (the phase check says so).
The gc3t retention fault with WWL at 0 V is tests/test_gc3t_bench.py's."""
import re

import pytest

from umtile import sim, spec, tech
from umtile.periph import hold_loop, level_detector, osc, pump

CORNERS = ("tt", "ss", "ff")
TEMPS = (27.0, 85.0)
POINTS = {(c, t) for c in CORNERS for t in TEMPS}
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
           "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po_0p35"}


def _elements(text):
    return [l.split() for l in text.splitlines() if l and not l.startswith((".", "*"))]


def _row(rid):
    return next(r for r in spec.load_table()["rows"] if r["id"] == rid)


@pytest.mark.parametrize("net", [osc.netlist(), pump.netlist(), level_detector.netlist()])
def test_no_ideal_elements(net):
    for tok in _elements(net):
        assert tok[0][0].lower() == "x", tok          # subckt instances only
        model = next(t for t in tok if t.startswith("sky130"))
        assert model in ALLOWED, tok
        if "pfet_01v8" in model:
            L = float(re.search(r"l=([\d.]+)", " ".join(tok)).group(1))
            assert L >= 0.25, tok


def test_pump_nfets_in_isolated_well():
    for tok in _elements(pump.netlist()):
        if "nfet" in " ".join(tok):
            assert tok[4] == "PW", tok


def test_table_holds_the_rows_at_every_point():
    # the six points this file measures are the table's own (not a choice of this file)
    for rid in ("hold_level", "pump_ripple"):
        row = _row(rid)
        assert {(c, float(t)) for c in row["corners"] for t in row["temps"]} == POINTS, row


@pytest.fixture(scope="module")
def loop():
    """The short form at all six points, saved as the table's schematic points."""
    out = hold_loop.run("short", corners=CORNERS, temps=TEMPS, save=True)
    assert not out["fails"], out["fails"]
    return out, hold_loop.table(out)


def test_every_point_measured(loop):
    out, t = loop
    assert set(t) == POINTS


def test_bank_load_is_the_drivers(loop):
    # read from the driver's bench, not a constant: positive, leakiest at ff,
    # larger at 85 C; with N5's gate level-shifted to VNEG in hold (hand_analysis
    # section 14) under the 1 nA the pump was sized for
    out, t = loop
    for T in TEMPS:
        ld = {c: t[(c, T)]["load"] for c in CORNERS}
        assert all(v > 0 for v in ld.values()), ld
        assert ld["ff"] > ld["tt"] > ld["ss"], ld
        assert all(v < 1.0 for v in ld.values()), ld
    assert all(t[(c, 85.0)]["load"] > t[(c, 27.0)]["load"] for c in CORNERS)


def test_every_point_is_regulation(loop):
    """A loop, not a pump left on or off or a start-up ramp: regulated within
    the allowance (the detector released EN), EN duty strictly inside (0, 1)
    in the window, a refresh burst in every phase bin of the oscillator period
    (hold_loop.problems), and VNEG inside the band: deepest above the -0.33 V
    the WWL driver's stress margin allows, the window's average within 15 mV
    of the detector's trip (the hold_level row's reason)."""
    out, t = loop
    for k, why in out["problems"].items():
        assert not why, (k, why, t[k])
    for k, m in t.items():
        assert m["regulated"] == 1 and 0.0 < m["en_duty"] < 1.0, (k, m)
        assert m["deepest"] > -0.33, (k, m)
        assert abs(m["avg"] - level_detector.TRIP) < 0.015, (k, m)
        assert m["deepest"] <= m["avg"] <= m["hold"], (k, m)


def test_window_is_the_benchs_after_regulation(loop):
    # the window starts after the first regulation (t_reg > 0) and is the
    # bench's TWIN; its first half can only have the smaller ripple
    hdr = sim.parse_header(sim.bench_path("pump/loop.sp").read_text())
    twin_us = hold_loop._si(hdr["params"]["TWIN"]) * 1e6
    out, t = loop
    for k, m in t.items():
        assert m["startup"] > 0, (k, m)
        assert abs(m["window"] - twin_us) < 1e-3 * twin_us, (k, m)
        assert m["ripple_half"] <= m["ripple"] + 1e-9 and m["hold_half"] <= m["hold"] + 1e-12, (k, m)


def test_spec_rows_read_the_saved_points(loop):
    """The table judges the saved points (spec.evaluate on the results the
    run wrote): every (corner, temp) of both rows is measured, with the value
    this run measured and spec.judge's status for it. Whether a row is met is
    the table-level check's (conftest, spec/open_points.yaml)."""
    out, t = loop
    key = {"hold_level": "hold", "pump_ripple": "ripple"}
    ev = {row["id"]: pts for row, pts in spec.evaluate(spec.load_table(), sim.RESULTS)}
    for rid, k in key.items():
        row = _row(rid)
        pts = [p for p in ev[rid] if p.view == "schematic"]
        assert {(p.corner, p.temp) for p in pts} == POINTS, pts
        for p in pts:
            assert p.status in ("pass", "FAIL"), p
            assert p.value == pytest.approx(t[(p.corner, p.temp)][k], abs=1e-9), (p, t[(p.corner, p.temp)])
            assert p.status == spec.judge(row, p.corner, p.value), p
    doc = sim.load("periph/pump_ripple")
    mine = [p for p in doc["points"] if p.get("view") == "schematic"]
    assert all(p.get("regulated") is True for p in mine), mine


def test_loop_current(loop):
    # oscillator + windowed detector + pump from VDD, inside the standby row's 500 nA
    out, t = loop
    for k, m in t.items():
        assert 10 < m["current"] < 300, (k, m)


def test_device_stress(loop):
    out, t = loop
    for k, m in t.items():
        assert 0.3 < m["stress"] <= tech.V_RATING_1V8, (k, m)


def test_planted_fault_hold_level_to_ground():
    """VNEG shorted to ground: the loop never regulates (its figures are not a
    regulation measurement) and the hold_level row fails on them."""
    out = hold_loop.run("short", corners=("tt",), temps=(85.0,), save=False, FAULT=1, ILOAD="1n",
                        TUP="10u", TSKIP="0u", TWIN="10u")
    assert not out["fails"], out["fails"]
    v = out["hold"][0]["value"]
    assert abs(v) < 0.02, v
    assert spec.judge(_row("hold_level"), "tt", v) == "FAIL"
    assert any("not regulated" in w for w in out["problems"][("tt", 85.0)]), out["problems"]


def test_planted_fault_window_too_short():
    """A window of a few oscillator periods does not hold every phase of the
    refresh bursts: the run is flagged, not taken as a figure."""
    out = hold_loop.run("short", corners=("tt",), temps=(85.0,), save=False, ILOAD="1n", TWIN="15u")
    assert not out["fails"], out["fails"]
    why = out["problems"][("tt", 85.0)]
    assert any("window too short" in w for w in why), why


def test_table_points_of_a_run_that_does_not_regulate():
    """The points a loop run saves (hold_loop.table_points, used by the
    schematic and the extracted loop alike): a run with problems (not a
    measurement of regulation) gives no ripple figure and no passing hold
    level; a hold level it fails stays a failure; each loop-current point
    carries the same run's hold level, duty and problems (for the standby
    row)."""
    row = spec.row_of("hold_level")
    lim = spec.limit_at(row, "tt")
    pt = lambda c, v: {"corner": c, "temp": 85.0, "view": "extracted", "value": v}
    out = {"hold": [pt("tt", lim - 0.015), pt("ss", lim + 0.011), pt("ff", lim - 0.015)],
           "ripple": [pt("tt", 3.0), pt("ss", 2.0), pt("ff", 9.0)],
           "current": [pt("tt", 60.0), pt("ss", 40.0), pt("ff", 200.0)],
           "window": [pt(c, 600.0) for c in CORNERS], "en_duty": [pt("tt", 0.0), pt("ss", 0.0), pt("ff", 0.4)],
           "load": [pt(c, 0.1) for c in CORNERS],
           "problems": {("tt", 85.0): ["EN duty 0.000 in the window: no regulation cycle"],
                        ("ss", 85.0): ["not regulated within the allowance (run 100 us)"],
                        ("ff", 85.0): []}}
    res = hold_loop.table_points(out, "short")
    h = {p["corner"]: p for p in res["hold"]}
    r = {p["corner"]: p for p in res["ripple"]}
    i = {p["corner"]: p for p in res["current"]}
    assert h["tt"]["value"] is None and "no regulation cycle" in h["tt"]["not_measured"]   # would pass: not measured
    assert h["ss"]["value"] == pytest.approx(lim + 0.011) and not h["ss"]["regulated"]     # fails: stays a failure
    assert spec.judge(row, "ss", h["ss"]["value"]) == "FAIL"
    assert h["ff"]["value"] == pytest.approx(lim - 0.015) and h["ff"]["regulated"]
    assert r["tt"]["value"] is None and r["ss"]["value"] is None and r["ff"]["value"] == 9.0
    assert i["tt"]["hold_v"] == pytest.approx(lim - 0.015) and i["tt"]["en_duty"] == 0.0
    assert i["tt"]["problems"] and not i["ff"].get("problems") and i["ff"]["load_a"] == pytest.approx(1e-10)
    # the standby row refuses a loop point with problems (here only 'not regulated' at ss, above the limit)
    from umtile.bank import standby as sb
    assert sb.loop_reasons(dict(i["ff"], temp=85.0), "extracted", "ff", row) == []
    assert any("not a regulation measurement" in w
               for w in sb.loop_reasons(dict(i["ss"], temp=85.0), "extracted", "ss", row))
