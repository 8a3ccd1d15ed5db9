"""Write word-line driver (umtile.periph.wwl_driver), short form, schematic:
timing on a 16-cell row, hold current per row, device stress, and the planted
fault (no nfet cascode) that the stress check must catch."""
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
        assert 20 < m["trise_ps"] < 500, (key, m)      # well under the 1 ns write
        assert m["wwl_top"] < tech.VDD + 0.1, (key, m)


def test_two_step_pull_down_reaches_hold(bench):
    for key, m in bench["points"].items():
        assert 0 < m["tfall_ps"] < 5000, (key, m)
        assert 0 < m["tsettle_ns"] < 20, (key, m)
        assert abs(m["wwl_end"] - w.HOLD_V) < 0.005, (key, m)


def test_hold_current_per_row(bench):
    # 500 nA bank budget, 16 rows, most of it for the pump and cells: < 5 nA per row
    for key, m in bench["points"].items():
        assert 0 <= m["ivdd_na"] < 5 and 0 <= m["ivneg_na"] < 5, (key, m)
        assert abs(m["wwl_hold"] - w.HOLD_V) < 0.005


def test_stress_within_rating(bench):
    assert len(bench["stress"]) == 6
    for p in bench["stress"]:
        assert 1.8 <= p["value"] <= tech.V_RATING_1V8, p
    saved = sim.load("bank/device_stress")["points"]
    assert {(p["corner"], p["temp"]) for p in saved if p["view"] == "schematic"} >= \
        {(p["corner"], p["temp"]) for p in bench["stress"]}


def test_missing_cascode_is_caught():
    """Planted fault: N3 removed (N4 drain on WWL) -> stress above 1.98 V."""
    r = sim.run(w.tran_job(w.WWLDriver(no_cascode=True), "tt", 27.0, "short", "fault_nocasc"))
    assert "stress_v" in r.measures, r.error
    assert r.measures["stress_v"] > tech.V_RATING_1V8
    names = w.device_names(w.WWLDriver(no_cascode=True))
    assert names[int(r.measures["stress_idx"]) - 1] == "mn4"
