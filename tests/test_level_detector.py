"""Sampled capacitive hold-level detector (umtile.periph.level_detector),
short form: trip up and down (hysteresis) at tt/ss/ff 85 C with the detector
clocked at 1 us, and a small fixed-seed Monte Carlo of the trip (tt_mm, 85 C;
the long form in benches/level_detector takes more points)."""
import pytest

from umtile import sim
from umtile.periph import level_detector, osc

TRIP = level_detector.TRIP
FAST = {"TR": "20u", "VLO": "-0.32", "VHI": "-0.28"}


def _net():
    p = sim.BUILD / "periph" / "det_test.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(osc.netlist() + level_detector.netlist())
    return str(p)


def test_capacitor_ratio_sets_minus_0p30():
    assert abs(-1.8 / level_detector.N_S - TRIP) < 1e-9


@pytest.fixture(scope="module")
def trips():
    inc = _net()
    jobs = [sim.Job("level_detector/trip.sp", c, 85.0, "short", params=FAST, includes=[inc])
            for c in ("tt", "ss", "ff")]
    res = sim.run_many(jobs)
    assert all(r.ok for r in res), [r.error for r in res if not r.ok]
    return {r.job.corner: r.measures for r in res}


def test_trip_within_15mV(trips):
    for c, m in trips.items():
        assert abs(m["trip_up"] - TRIP) < 0.015, (c, m)
        assert abs(m["trip_dn"] - TRIP) < 0.015, (c, m)


def test_hysteresis_small(trips):
    # a clocked comparator with a 2 mV-per-sample ramp: hysteresis is resolution plus kickback
    for c, m in trips.items():
        assert -2 < m["hyst_mv"] < 10, (c, m)


MC = {"TR": "20u", "VLO": "-0.33", "VHI": "-0.25"}


@pytest.fixture(scope="module")
def mc():
    st = sim.monte_carlo("level_detector/trip.sp", "trip_up", n=4, corner="tt_mm", temp=85.0,
                         seed=1, params=MC, includes=[_net()])
    assert not st.failures, st.failures
    return st


def test_monte_carlo_trip_spread(mc):
    # 4 fixed seeds in CI (the long form in level_detector.bench takes 20): mismatch spread
    assert mc.sigma < 0.006, mc.as_dict()


@pytest.mark.xfail(strict=True, reason="issue 5 open: measured tt_mm 85 C trip_up -0.284/-0.272/-0.280/-0.284 V"
                   " (seeds 1-4): a systematic +11-13 mV shift (B undershoots below VNEG when GB falls,"
                   " before INL is released) plus ~6 mV sigma; needs INL released before GB falls")
def test_monte_carlo_trip_mean(mc):
    assert abs(mc.mean - TRIP) < 0.015, mc.as_dict()
