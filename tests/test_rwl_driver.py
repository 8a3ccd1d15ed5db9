"""Read word-line driver (umtile.periph.rwl_driver): short-form timing on a
16-cell row at tt/ss/ff, 27 and 85 C; the layout of a 16-row driver column at
the gc3t row pitch with one ring is DRC-clean (Magic drc(full), KLayout
feol/beol/offgrid) and matches its netlist in LVS."""
import re

import pytest

from umtile import sim, tech
from umtile.cells.gc3t import GC3T
from umtile.layout.gds import Library
from umtile.periph import rwl_driver as rd
from umtile.prim.ring import ring_around
from umtile.prim.tile import tile_info
from umtile.prim.tiling import netlist
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs

from helpers import fresh_dir


@pytest.fixture(scope="module")
def bench():
    out = rd.run("short")
    assert not out["failures"], out["failures"]
    return out


def test_every_corner_measured(bench):
    assert set(bench["points"]) == {(c, t) for c in ("tt", "ss", "ff") for t in (27.0, 85.0)}
    for p in ("delay", "rise", "fall"):
        pts = [q for q in sim.load(f"periph/rwl_{p}")["points"] if q["view"] == "schematic"]
        assert len(pts) >= 6


def test_rwl_timing_and_levels(bench):
    for key, m in bench["points"].items():
        # the read budget: the bit line develops for ~10 ns after RWL's 50 % point
        assert 20 < m["tpd_rise_ps"] < 400 and 20 < m["tpd_fall_ps"] < 400, (key, m)
        assert 20 < m["trise_ps"] < 500 and 10 < m["tfall_ps"] < 500, (key, m)
        assert tech.VDD - 0.05 < m["rwl_top"] < tech.V_RATING_1V8, (key, m)
        assert -0.15 < m["rwl_bot"] < 0.05, (key, m)


def test_column_layout_at_row_pitch_clean_and_lvs():
    d = fresh_dir(BUILD / "tests" / "rwl_driver" / "col16")
    drv = rd.RWLDriver()
    lib = Library("rwl")
    col = drv.column(lib, 16)
    t = lib.get(drv.driver().name)
    assert abs(tile_info(t).height - GC3T().pitch()[1]) < 1e-9          # pitch-matched
    top = ring_around(lib, col, "p", net="VSS")
    g = lib.write(d / f"{top.name}.gds")
    rm = magic_drc(g, top.name, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, top.name, d, feol=True, beol=True, offgrid=True, record=True)
    assert rk.count == 0, rk.summary()
    sp = d / f"{top.name}.spice"
    sp.write_text(netlist(top))
    r = lvs(g, top.name, sp, outdir=d, record=True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    assert len(re.findall(rf"\b{tech.PFET}\b.*w=1.26", text)) >= 1
