"""Write word-line driver (umtile.periph.wwl_driver), short form, schematic:
timing on a 16-cell row with 50 ps input edges (the bench default), hold
current per row, device stress (also at 20 ps edges), and planted faults: the
level-limiting pass device of N4's gate removed (the stress check must catch
it), the nfet cascode removed (WWL no longer reaches VDD), and the level shift
of N5's gate removed (the earlier driver: hold current from VNEG x 10 and more)."""
import pytest

from umtile import sim, tech
from umtile.periph import wwl_driver as w


@pytest.fixture(scope="module")
def bench():
    out = w.run("short")
    assert not out["failures"], out["failures"]
    return out


def test_every_corner_measured(bench):
    assert set(bench["points"]) == {(c, t) for c in ("tt", "ss", "ff") for t in (27.0, 85.0)}


def test_wwl_rise_and_delay_inside_write_budget(bench):
    for key, m in bench["points"].items():
        assert 20 < m["tpd_rise_ps"] < 600, (key, m)
        assert 20 < m["trise_ps"] < 500, (key, m)      # VSS -> VDD edge, well under the 1 ns write
        assert m["wwl_top"] < tech.VDD + 0.1, (key, m)


def test_two_step_pull_down_reaches_hold(bench):
    for key, m in bench["points"].items():
        assert 0 < m["tfall_ps"] < 2000, (key, m)     # step 1, VDD -> VSS
        assert 0 < m["tsettle_ns"] < 20, (key, m)
        assert abs(m["wwl_end"] - w.HOLD_V) < 0.005, (key, m)


def test_hold_current_per_row(bench):
    # from VDD: 500 nA bank budget, < 5 nA per row; from VNEG: the pump is sized
    # for about 1 nA for the bank (16 rows), so < 0.1 nA per row: N5's gate sits
    # at VNEG in hold (WDX), no nfet with its gate above VNEG joins 0 V to VNEG
    for key, m in bench["points"].items():
        assert 0 <= m["ivdd_na"] < 5 and 0 <= m["ivneg_na"] < 0.1, (key, m)
        assert abs(m["wwl_hold"] - w.HOLD_V) < 0.005
        assert abs(m["wdx_v"] - w.HOLD_V) < 0.005, (key, m)
        # release held long: WDX's DC level against VNEG (N_a drain-source, N5 gate-body)
        assert 1.0 < m["stress_rel"] <= tech.V_RATING_1V8, (key, m)


def test_missing_level_shift_is_caught(bench):
    """Planted fault: the earlier driver (N5's gate from WD through the pass
    device only, 0 V in hold): N5 at V_GS = +0.3 V leaks VSS -> VNEG, the hold
    current from VNEG rises more than tenfold (ff, 85 C)."""
    r = sim.run(w.static_job(w.WWLDriver(no_shift=True), "ff", 85.0, "short", "fault_noshift"))
    assert r.ok, r.error
    good = bench["points"][("ff", 85.0)]["ivneg_na"]
    assert r.measures["ivneg_na"] > 10 * good, (r.measures, good)
    assert abs(r.measures["wdx_v"]) < 0.01, r.measures


def test_stress_within_rating(bench):
    assert len(bench["stress"]) == 6
    for p in bench["stress"]:
        assert 1.8 <= p["value"] <= tech.V_RATING_1V8, p
    saved = sim.load("bank/device_stress")["points"]
    assert {(p["corner"], p["temp"]) for p in saved if p["view"] == "schematic"} >= \
        {(p["corner"], p["temp"]) for p in bench["stress"]}


def test_stress_margin_holds_at_20ps_edges():
    """The margin does not hang on the input edge: 20 ps edges at ss (the worst
    corner at 50 ps) stay within the rating."""
    d = w.WWLDriver()
    r = sim.run(w.tran_job(d, "ss", 27.0, "short", "edge20", params={"TR": "20p"}))
    assert r.ok, r.error
    assert r.measures["stress_v"] <= tech.V_RATING_1V8, r.measures


def test_missing_level_limit_is_caught():
    """Planted fault: HOLD (0/VDD) drives N4's gate directly (and N_a's, P_w's)
    -> VDD - VNEG = 2.1 V gate to source in hold: stress above 1.98 V on one of them."""
    d = w.WWLDriver(no_limit=True)
    r = sim.run(w.tran_job(d, "tt", 27.0, "short", "fault_nolimit"))
    assert "stress_v" in r.measures, r.error
    assert r.measures["stress_v"] > tech.V_RATING_1V8
    assert w.device_of(w.device_names(d)[int(r.measures["stress_idx"]) - 1]) in ("mn4", "mna", "mpw")


def test_missing_cascode_is_caught():
    """Planted fault: N3 removed (N4/N5 drains on WWL): the step-1 device N5
    clamps WWL during the write, WWL does not reach VDD (the rise is not
    even measurable)."""
    r = sim.run(w.tran_job(w.WWLDriver(no_cascode=True), "tt", 27.0, "short", "fault_nocasc"))
    assert "wwl_top" in r.measures, r.error
    assert r.measures["wwl_top"] < tech.VDD - 0.3
    assert not r.ok
