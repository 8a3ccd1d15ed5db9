"""Refresh timer (umtile.periph.refresh_timer), short form, schematic: the
replica cell's trip level, the requested interval against the array cell's
retention at tt/ss/ff 85 C and tt 27 C, a fixed-seed Monte Carlo of the trip,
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
    assert set(short["points"]) == {("tt", 85.0), ("ss", 85.0), ("ff", 85.0), ("tt", 27.0)}


def test_trip_between_the_read_level_and_the_written_one(short):
    for k, p in short["points"].items():
        assert rt.VMIN + 0.15 < p["vtrip"] < p["v1"] - 0.15, (k, p)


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
