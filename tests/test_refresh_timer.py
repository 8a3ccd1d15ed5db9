"""Refresh timer (umtile.periph.refresh_timer), short form, schematic: the
replica cell's trip level, the requested interval against the array cell's
retention at tt/ss/ff x 27/85 C, a fixed-seed Monte Carlo of the trip,
and a planted fault (a dummy cell unlike the array's) that the check catches."""
import pytest

from umtile import sim
from umtile.cells import gc3t_bench
from umtile.cells.gc3t import GC3T
from umtile.periph import refresh_timer as rt


@pytest.fixture(scope="module")
def short():
    return rt.run("short", mc_n=4)


def test_levels_are_the_cell_bench_levels():
    assert rt.VMIN == gc3t_bench.VMIN and rt.HOLD_V == gc3t_bench.HOLD_V


def test_every_point_measured(short):
    assert not short["failures"], short["failures"]
    # every point the refresh_interval row is held at (tt/ss/ff x 27/85 C), saved for the table
    assert set(short["points"]) == {(c, t) for c in ("tt", "ss", "ff") for t in (27.0, 85.0)}
    saved = {(p["corner"], p["temp"]) for p in sim.load("refresh/interval_ratio")["points"]
             if p.get("view", "schematic") == "schematic"}
    assert set(short["points"]) <= saved


def test_trip_between_the_read_level_and_the_written_one(short):
    """Above V_MIN + 0.15 V (hand_analysis.md section 13: the request comes
    well before the cell stops reading) and below the written level by more
    than 3 sigma of the trip's Monte Carlo (the dummy must not read as tripped
    right after its write): at ss 27 C the written level is 1.04 V and the
    trip 0.90 V, 0.14 V under it."""
    s3 = 3 * short["mc"]["sigma"]
    for k, p in short["points"].items():
        assert rt.VMIN + 0.15 < p["vtrip"] < p["v1"] - s3, (k, p, s3)


def test_request_before_retention_with_margin(short):
    for k, p in short["points"].items():
        assert 0.2 < p["ratio"] < 0.8, (k, p)
    assert 0.2 < short["mc"]["worst"]["ratio"] < 0.8, short["mc"]


def test_interval_follows_temperature(short):
    """The replica leaks as the cells do: the request stretches with the
    retention from 85 C to 27 C instead of staying at a fixed period."""
    p85, p27 = short["points"][("tt", 85.0)], short["points"][("tt", 27.0)]
    grow = p27["t_ret_ms"] / p85["t_ret_ms"]
    assert grow > 10
    assert 0.5 * grow < p27["t_req_ms"] / p85["t_req_ms"] < 2 * grow


def test_trip_monte_carlo(short):
    mc = short["mc"]
    assert mc["n"] == 4 and 0 < mc["sigma"] < 0.05
    saved = sim.load("refresh/interval_ratio")["points"]
    assert any(p["corner"] == "tt_mm" for p in saved)


def test_mis_sized_dummy_is_caught():
    """Planted fault: the dummy with a 4 x 4 um MIM, not the array cell's (slower droop, same sense):
    its request comes after the array cell has lost its data."""
    bad = rt.RefreshTimer(cell=GC3T(mim_w=4.0, mim_l=4.0))
    out = rt.run("short", corners=("ff",), t=bad, mc_n=2, array_cell=GC3T(),
                 save=False, cold=False)
    assert any("after the retention" in f for f in out["failures"]), out


def _interval(vtrip, tstop=None, **params):
    p = {"VTRIP": round(vtrip, 4), "VMIN": rt.VMIN, "VH": rt.HOLD_V,
         "TSTOP": tstop or rt._tstop(85.0), **params}
    return sim.Job("refresh/interval.sp", "ff", 85.0, "short", params=p,
                   includes=[str(rt.RefreshTimer().write())], tag="interval_issue18")


def test_a_time_is_a_figure_only_from_a_written_state(short):
    """Issue 18 on the interval bench: a node that is not on the readable side
    at the start of the hold gives 0 (retention) or an immediate request, not
    TSTOP; TSTOP stands only for a written node that never crossed, flagged
    as a lower bound; none of them makes an interval point. The write word
    line at 1.0 V leaves both '1's below VMIN; at 1.2 V the array cell is
    readable but the dummy starts below V_trip."""
    k = ("ff", 85.0)
    full = short["points"][k]
    assert full["va1"] > rt.VMIN and full["v1"] > full["vtrip"] and not full["treq_lower_bound"]
    vtrip = full["vtrip"]
    res = sim.run_many([_interval(vtrip, VWWL=1.0), _interval(vtrip, VWWL=1.2),
                        _interval(vtrip, tstop=f"{0.5 * full['t_ret_ms']:.4g}m")])
    assert all(r.ok for r in res), [r.error for r in res]
    lo, mid, cut = (r.measures for r in res)
    assert lo["va1"] <= rt.VMIN and lo["v1"] <= vtrip            # premise: nothing written
    assert lo["tret_ms"] == 0 and lo["tret_lb"] == 0 and lo["treq_ms"] == 0, lo
    pt, why = rt.judge_interval(k, lo, vtrip)
    assert pt is None and "not readable at the start of the hold" in why
    assert mid["va1"] > rt.VMIN and mid["v1"] <= vtrip           # premise
    assert mid["treq_ms"] == 0 and mid["treq_lb"] == 0, mid
    assert 0 < mid["tret_ms"] < full["t_ret_ms"] and mid["tret_lb"] == 0, mid
    pt, why = rt.judge_interval(k, mid, vtrip)
    assert pt is None and "request comes at once" in why
    assert cut["tret_lb"] == 1 and cut["tret_ms"] == pytest.approx(0.5 * full["t_ret_ms"], rel=1e-3)
    assert cut["va1"] > rt.VMIN, cut
    pt, why = rt.judge_interval(k, cut, vtrip)
    assert pt is None and "not reached within TSTOP" in why
