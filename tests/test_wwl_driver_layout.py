"""Layout of the write word-line driver (umtile.periph.wwl_driver, issue 5):
row tiles at the gc3t row pitch, a 16-row column in ONE deep n-well region
with one ring, folded in issue 6 to at most 3/4 of the issue-5 column's
width (53.47 um), DRC 0 on Magic drc(full) and KLayout sky130A_mr.drc
(feol, beol, offgrid), netgen LVS unique match with pins; the isolated p-well
bodies (PWISO, and one M well per row for the cascode) are their own nets;
planted fault: the DNW removed -> LVS fails (PWISO merges into the
substrate); the transient bench on the Magic-extracted driver (and extracted
gc3t cells as the load) at tt/ss/ff, and the static hold bench on it at
85 C (hold currents), points saved with view 'extracted'."""
from __future__ import annotations

import re

import pytest

from umtile import sim, tech
from umtile.cells.gc3t import GC3T
from umtile.periph import wwl_driver as w
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

OUT = BUILD / "tests" / "wwl_driver"
ROWS = 16


def _pins(text: str, cell: str) -> list[str]:
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*(?:\n\+.*)*)", text, re.M)
    assert m, cell
    return m.group(1).replace("\n+", " ").split()


def _devices(text: str) -> list[list[str]]:
    out = []
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx" and len(t) > 5 and "fet" in t[5]:
            out.append(t)
    return out


# ---------------------------------------------------------------- no tools

def test_tiles_at_the_gc3t_row_pitch():
    g = GC3T()
    H = g.pitch()[1]
    wwl = g.cell().pins["WWL"].box
    drv = w.WWLDriver()
    for t in (w.iso_tile(drv, *w._pitch()), w.logic_tile(drv, *w._pitch())):
        assert t.params["H"] == H
        x0, y0, x1, y1 = t.bbox()
        assert y0 >= -1e-9 and y1 <= H + 1e-9, (t.name, t.bbox())
    log = w.logic_tile(drv, *w._pitch())
    b = log.params["wwl_m1"]
    # the driver's met1 WWL reaches its right edge at the array's WWL row wire
    assert b[2] == log.params["W"] and (b[1], b[3]) == (wwl[1], wwl[3])
    # the same device list in the netlist and the layout
    names = {p[0] for p in drv.parts()}
    assert names == {w.device_of(d[0]) for d in drv.devices()}


# ---------------------------------------------------------------- column sign-off

@pytest.fixture(scope="module")
def col():
    d = fresh_dir(OUT / "col16")
    g, sp, cell = w.write_column(w.WWLDriver(), d, ROWS)
    return d, g, sp, cell


def test_column_drc_clean(col):
    d, g, _sp, cell = col
    rm = magic_drc(g, cell, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True, record=True)
    assert rk.count == 0, rk.summary()


def test_column_lvs_and_isolated_bodies(col):
    d, g, sp, cell = col
    r = lvs(g, cell, sp, outdir=d, record=True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    assert set(_pins(text, cell)) == set(_pins(sp.read_text(), cell))
    devs = _devices(text)
    nf = [t for t in devs if t[5] == tech.NFET]
    drv = w.WWLDriver()
    per_row = {p[0]: p[8] for p in drv.parts()}
    # N4, N5 and N_a (all fingers, all rows) have the one isolated p-well PWISO as body
    assert sum(1 for t in nf if t[4] == "PWISO") == ROWS * (per_row["mn4"] + per_row["mn5"] + per_row["mna"])
    # P2 (body U) and P_w (body WDX1) each sit in their own nwell per row: 2 x ROWS
    # distinct pfet bodies besides VDD
    pf = [t for t in devs if t[5] == tech.PFET]
    assert len({t[4] for t in pf if t[4] != "VDD"}) == 2 * ROWS
    # the cascode N3 sits in its own p-well per row: 16 distinct body nets, each
    # also the source (M) of that row, none of them PWISO or VSS
    n3_bodies = {t[4] for t in nf if t[4] not in ("PWISO", "VSS")}
    assert len(n3_bodies) == ROWS, n3_bodies
    # one deep n-well shape for the whole column
    import klayout.db as kdb
    from umtile.tech.layers import gds
    ly = kdb.Layout()
    ly.read(str(g))
    li = ly.find_layer(*gds("dnwell"))
    top = ly.cell(cell)
    # folded (issue 6): at most 3/4 of the issue-5 column (53.47 um with its ring),
    # the same rows' height
    assert top.dbbox().width() <= 0.75 * 53.47, top.dbbox()
    assert top.dbbox().height() <= 57.26 + 1e-6, top.dbbox()
    n = sum(1 for _ in top.begin_shapes_rec(li))
    assert n == 1, n


def test_fault_dnw_removed_caught_by_lvs():
    d = fresh_dir(OUT / "fault_nodnw")
    g, sp, cell = w.write_column(w.WWLDriver(), d, 2, dnw=False)
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match, r.summary()
    pins = _pins(r.layout_netlist.read_text(), cell)
    # the isolated body is gone: it is the substrate (VSS) now
    assert "PWISO" not in pins, pins
    assert "pin" in r.reason, r.summary()


# ---------------------------------------------------------------- extracted transient

@pytest.fixture(scope="module")
def ext():
    # the transient at both temperatures the device_stress row is held at (saved, view extracted)
    out = w.run_extracted(fresh_dir(OUT / "pex"), ("tt", "ss", "ff"), (27.0, 85.0), static_temps=(85.0,))
    assert not out["failures"], out["failures"]
    return out


def test_extracted_driver_has_every_device(ext):
    assert len(ext["devices"]) == len(w.WWLDriver().devices())


def test_extracted_timing_and_hold(ext):
    assert set(ext["points"]) == {(c, t) for c in ("tt", "ss", "ff") for t in (27.0, 85.0)}
    for key, m in ext["points"].items():
        assert 20 < m["tpd_rise_ps"] < 1000, (key, m)
        assert 20 < m["trise_ps"] < 1000, (key, m)         # well inside the write pulse
        assert 0 < m["tfall_ps"] < 3000, (key, m)
        assert 0 < m["tsettle_ns"] < 20, (key, m)
        assert abs(m["wwl_end"] - w.HOLD_V) < 0.005, (key, m)


def test_extracted_stress_within_rating_and_saved(ext):
    for p in ext["stress"]:
        assert 1.8 <= p["value"] <= tech.V_RATING_1V8, p
    saved = sim.load("bank/device_stress")["points"]
    mine = {(p["corner"], p["temp"]) for p in saved if p["view"] == "extracted"
            and p.get("source") == "umtile.periph.wwl_driver"}
    assert mine >= {(p["corner"], p["temp"]) for p in ext["stress"]}


def test_extracted_hold_current_and_levels(ext):
    """The static hold bench on the extracted driver (16 extracted cells on
    the row) at 85 C: the same per-row limits as the schematic test (from
    VDD < 5 nA, from VNEG < 0.1 nA), WWL and N5's gate WDX at VNEG, and the
    long-release DC level of WDX against VNEG within the rating."""
    assert set(ext["static"]) == {(c, 85.0) for c in ("tt", "ss", "ff")}
    for key, m in ext["static"].items():
        assert 0 <= m["ivdd_na"] < 5 and 0 <= m["ivneg_na"] < 0.1, (key, m)
        assert abs(m["wwl_hold"] - w.HOLD_V) < 0.005 and abs(m["wdx_v"] - w.HOLD_V) < 0.005, (key, m)
        assert 1.0 < m["stress_rel"] <= tech.V_RATING_1V8, (key, m)
    saved = [p for p in sim.load("periph/wwl_ivneg")["points"] if p["view"] == "extracted"]
    assert {(p["corner"], p["temp"]) for p in saved} >= set(ext["static"])
