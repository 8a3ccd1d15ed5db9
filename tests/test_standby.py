"""Standby current of the whole bank (umtile.bank.standby, spec row
standby_current): the layout bank's own netlist (its LVS reference netlist;
the Magic extraction for the port-order check) at its hold operating point,
85 C, plus the hold loop's average current from a loop run of this test
(umtile.bank.standby.run_loop, the schematic loop's short form), whose own
hold level and pump duty stand beside the current in each point.

The schematic view at tt, ss and ff (the row's corners, 85 C) is measured,
SAVED to build/results/bank/standby_current.json as ``make bank`` saves it,
and judged through the spec table (umtile.spec.evaluate).

Planted faults: a loop run that does not hold the hold level (VNEG tied to
ground through the loop bench's FAULT resistor) gives a standby point that
is not a pass, through the same run() and the table; loop points that do
not regulate (pump duty 0 or 1), that sit above the table's hold_level limit,
that carry no hold figures of their own run, or belong to another view, are
refused; the read row's reference divider left on in hold (ENB low) puts
the bank over the 500 nA limit."""
import json

import pytest

from umtile import bank as bk
from umtile import sim, spec
from umtile.bank import standby as sb

from helpers import fresh_dir

OUT = sim.BUILD / "tests" / "standby"
CORNERS = ("tt", "ss", "ff")
VIEW = "schematic"


def _row(rid="standby_current"):
    return next(r for r in spec.load_table()["rows"] if r["id"] == rid)


def _table_points(results, view=VIEW):
    """{corner: Point} of the standby_current row as the table judges ``results``."""
    ev = spec.evaluate(spec.load_table(), results)
    row, pts = next((r, p) for r, p in ev if r["id"] == "standby_current")
    return {p.corner: p for p in pts if p.view == view and p.temp == sb.TEMP}


@pytest.fixture(scope="module")
def nets():
    return bk.netlists(fresh_dir(OUT / "bank"))


@pytest.fixture(scope="module")
def loop():
    """The schematic hold loop at tt/ss/ff 85 C (short form): each point its
    current with the same run's hold level and pump duty.  Taken from the
    loop's result file where this suite's loop test (tests/test_pump.py, the
    same deck and load) has saved it with those figures, else run here."""
    lp = {c: p for c, p in sb.loop_points(VIEW).items() if p.get("form") == "short"}
    missing = tuple(c for c in CORNERS if c not in lp)
    if missing:
        lp.update(sb.run_loop(missing, VIEW))
    bad = {c: p["error"] for c, p in lp.items() if p.get("error")}
    assert not bad, bad
    return lp


@pytest.fixture(scope="module")
def standby(nets, loop):
    """The schematic standby points at tt/ss/ff 85 C, saved to the results as a real run saves them."""
    out = sb.run((VIEW,), CORNERS, save=True, loop={(VIEW, c): loop[c] for c in CORNERS},
                 netlists={VIEW: nets[VIEW]})
    assert not out["failures"], out["failures"]
    return out


def test_bench_instance_follows_each_netlists_port_order(nets):
    from umtile.bank.pattern import BANK, subckt_header
    for v in ("schematic", "extracted"):
        line = " ".join(sb.instance(nets[v]).replace("\n+", " ").split())
        ports = subckt_header(nets[v].read_text().splitlines(), BANK)[2]
        assert line.split()[1:-1] == ["0" if q in ("VSS", "VSUBS") else q.lower() for q in ports]
        assert line.split()[-1] == BANK


def test_standby_row_through_the_table(standby):
    """The saved points, judged by the table: standby_current passes at tt, ss and ff (schematic, 85 C)."""
    saved = {(p["view"], p["corner"]): p for p in sim.load(sb.RESULT)["points"]}
    for p in standby["points"]:
        assert saved[(p["view"], p["corner"])] == p          # what was measured is what was written
    tab = _table_points(sim.RESULTS)
    assert set(tab) == set(CORNERS)
    bad = {c: (p.value, p.status, saved[(VIEW, c)].get("not_measured")) for c, p in tab.items()
           if p.status != "pass"}
    assert not bad, bad
    for c in CORNERS:
        assert tab[c].value == pytest.approx(saved[(VIEW, c)]["value"])


def test_standby_points_pair_the_loop_run(standby, loop):
    """Each point: the bank's parts, and the loop's current beside the hold
    level and duty of the same loop run, which holds the table's hold level."""
    hold = _row("hold_level")
    pts = {p["corner"]: p for p in standby["points"]}
    assert set(pts) == set(CORNERS)
    for c, p in pts.items():
        q, lp = p["parts_na"], loop[c]
        assert p["loop_holds"] and "not_measured" not in p, p
        assert (p["loop_na"], p["loop_hold_v"], p["loop_en_duty"]) == (lp["value"], lp["hold_v"], lp["en_duty"])
        assert p["loop_form"] == "short" and "hold_loop" in p["loop_source"], p
        assert spec.judge(hold, c, p["loop_hold_v"]) == "pass" and 0 < p["loop_en_duty"] < 1, p
        assert p["hold_limit_v"] == spec.limit_at(hold, c)
        # the bank's own current: leakage of ~2900 devices, a few nA, not zero, far below the loop's
        assert 0.3 < p["bank_na"] < 100, (c, p)
        assert p["bank_na"] == pytest.approx(q["ivdd_na"] + q["ivwbl_na"] + q["invw_na"] + q["ictl_na"], abs=2e-3)
        # what the bank pushes into the hold level is what the loop bench loads VNEG with (16 held rows)
        assert 0 < p["bank_vneg_na"] < 5 * p["loop_load_na"] + 0.05, (c, p)
        assert p["value"] == pytest.approx(p["bank_na"] + p["loop_na"] + p["excess_na"], abs=2e-3)
    # ff leaks more than tt, tt more than ss
    assert pts["ff"]["bank_na"] > pts["tt"]["bank_na"] > pts["ss"]["bank_na"]


def test_planted_loop_that_does_not_hold(nets, tmp_path):
    """A real loop run whose hold level is tied to ground (FAULT): its
    standby point is written not measured, with the reason, and the table
    does not pass it; the CLI's report prints the reason."""
    bad = sb.run_loop(("tt",), VIEW, ILOAD="1n", FAULT=1, TUP="20u", TSKIP="0u", TWIN="20u")["tt"]
    assert not bad.get("error"), bad
    assert spec.judge(_row("hold_level"), "tt", bad["hold_v"]) == "FAIL", bad
    out = sb.run((VIEW,), ("tt",), save=False, loop={(VIEW, "tt"): bad}, netlists={VIEW: nets[VIEW]})
    assert not out["failures"], out["failures"]
    (p,) = out["points"]
    assert p["value"] is None and not p["loop_holds"], p
    assert "does not hold the hold level" in p["not_measured"], p
    assert p["loop_hold_v"] == bad["hold_v"] and p["bank_na"] > 0
    assert "NOT MEASURED: standby_current schematic tt" in sb.report(out)
    # written, the point is not a pass in the table
    (tmp_path / "bank").mkdir()
    (tmp_path / "bank" / "standby_current.json").write_text(json.dumps({"points": out["points"]}))
    assert _table_points(tmp_path)["tt"].status != "pass"


def test_planted_loop_points_refused(standby, loop):
    """From a good loop point (tt), one figure changed at a time: each change
    the check must refuse, and the unchanged point accepted, both judged on
    the bank's own measures of this run and through the table's limits."""
    hold = _row("hold_level")
    lim = spec.limit_at(hold, "tt")
    good = loop["tt"]
    b = standby["bank"][(VIEW, "tt")]
    point = lambda lp, view=VIEW: sb.standby_point(view, "tt", b, lp, 0.0, hold, "n")
    assert point(good)["value"] is not None
    cases = {
        "above the limit": dict(good, hold_v=lim + 0.001),
        "pump never enabled": dict(good, en_duty=0.0, hold_v=lim - 0.01),
        "pump always enabled": dict(good, en_duty=1.0),
        "run failed": dict(good, value=None, error="ngspice: timestep too small"),
        "no hold figures": {k: v for k, v in good.items() if k not in ("hold_v", "en_duty")},
        "bare current": good["value"],
        "another view": dict(good, view="extracted"),
        "another temperature": dict(good, temp=27.0),
    }
    row = _row()
    for what, lp in cases.items():
        p = point(lp)
        assert p["value"] is None and p["not_measured"], (what, p)
        assert spec.judge(row, "tt", p["value"]) != "pass", what
    assert "does not hold the hold level" in point(cases["above the limit"])["not_measured"]
    assert "does not regulate" in point(cases["pump never enabled"])["not_measured"]
    # the same checks on the extracted view
    assert point(dict(good, view="extracted", en_duty=0.0), view="extracted")["value"] is None
    assert point(dict(good, view="extracted"), view="extracted")["value"] is not None


def test_planted_fault_reference_left_on(nets):
    """ENB low in hold: the reference divider conducts VDD to ground (microamps)."""
    j = sb.job(nets["schematic"], "schematic", "tt", tag="_fault_enb", ENBL=0)
    r = sim.run(j)
    assert r.ok, r.error
    assert spec.judge(_row(), "tt", r.measures["ibank_na"]) == "FAIL", r.measures
