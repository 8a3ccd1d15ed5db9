"""Row decoder (umtile.periph.row_decoder, issue 6): 16 rows from 4 address
bits, an enable and a write enable, static CMOS, pfets L >= 0.25 um.
Schematic bench: with WE high every address 0..15 (and back to 0) selects
exactly one SEL_r (and one SELB_r), the right one; with WE low (a read) no
SEL_r rises and SELB_r still decodes; address -> select delay measured.
Layout: 16 row tiles at the gc3t row pitch and a predecode block under row
0 (the column's shape checked), DRC 0 on
Magic drc(full) and KLayout sky130A_mr (feol, beol, offgrid), netgen LVS
unique match with pins; planted fault: row 0's NAND on the wrong predecode
line in the netlist -> LVS fails; the walk on the extracted column (tt 85 C)."""
from __future__ import annotations

import re

import pytest

from umtile.cells.gc3t import GC3T
from umtile.periph import row_decoder as rd
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

OUT = BUILD / "tests" / "row_decoder"


def test_gates_and_pfet_lengths():
    dec = rd.RowDecoder()
    devs = dec.devices()
    assert all(l >= 0.25 for _n, k, *_r, l in devs if k == "p")
    # every row: NAND2 of one PL and one PH, 16 distinct pairs
    pairs = {g[2] for g in dec.gates() if g[0].startswith("nr")}
    assert len(pairs) == 16
    assert rd.ports()[:6] == ["A0", "A1", "A2", "A3", "EN", "WE"]
    # every SEL_r is a NOR of its SELB_r and the one WRB = inv(WE)
    nors = [g for g in dec.gates() if g[1] == "nor"]
    assert len(nors) == 16 and all(g[2][1] == "WRB" and g[2][0] == "SELB" + g[3][3:] for g in nors)
    assert [g[2] for g in dec.gates() if g[3] == "WRB"] == [("WE",)]


@pytest.fixture(scope="module")
def sim_res():
    out = rd.run(corners_=("tt", "ss"), temps=(85.0,), save=False)
    assert not out["failures"], out["failures"]
    return out


def test_all_16_addresses_select_one_row(sim_res):
    for key, errs in sim_res["functional"].items():
        assert errs == [], (key, errs)


def test_read_raises_no_sel(sim_res):
    """WE low (the read walk): SELB decodes, and no SEL_r (WWL driver) rises."""
    for key, m in sim_res["points"].items():
        assert [round(m[f"rh_{s}"]) for s in rd.READ_SLOTS] == [0] * 16, key
        assert [round(m[f"ridx_{s}"]) for s in rd.READ_SLOTS] == [s % 16 for s in rd.READ_SLOTS], key


def test_check_catches_a_wrong_row():
    """check() is what the test above relies on: it must see a wrong decode."""
    good = {f"{k}_{s}": v for s in range(17) for k, v in (("nh", 1), ("idx", s % 16), ("nb", 1))}
    good.update({f"{k}_{s}": v for s in rd.READ_SLOTS for k, v in (("rh", 0), ("ridx", s % 16), ("rb", 1))})
    assert rd.check(good) == []
    assert len(rd.check(dict(good, rh_20=1))) == 1      # a read raising a SEL
    bad = dict(good, idx_5=6)
    assert len(rd.check(bad)) == 1
    assert len(rd.check(dict(good, nh_3=2))) == 1


def test_delay(sim_res):
    for key, m in sim_res["points"].items():
        for k in ("tpd_sel_rise_ps", "tpd_sel_fall_ps", "tpd_selb_fall_ps", "tpd_selb_rise_ps", "tpd_en_ps",
                  "tpd_we_ps"):
            assert 20 < m[k] < 2000, (key, k, m[k])
        assert m["sel_hi"] > 1.7 and m["sel_lo"] < 0.1, key


@pytest.fixture(scope="module")
def col():
    d = fresh_dir(OUT / "col")
    g, sp, cell = rd.write_column(rd.RowDecoder(), d)
    return d, g, sp, cell


def test_tiles_at_the_row_pitch(col):
    H = GC3T().pitch()[1]
    dec = rd.RowDecoder()
    t = rd.gate_tile(dec, "row0", H)
    assert t.H == H and t.c.bbox()[1] >= 0 and t.c.bbox()[3] <= H + 1e-9


def test_column_shape():
    """Row part: 16 tiles from y = 0 to 16 H exactly (nothing above the
    array's rows); the predecode is all below row 0 (adds no height beside
    the rows) and every gate of the table is drawn in exactly one tile."""
    from umtile.layout.gds import Library
    H = GC3T().pitch()[1]
    dec = rd.RowDecoder()
    c = rd.column(dec, Library("t"))
    x0, y0, x1, y1 = c.bbox()
    assert abs(y1 - rd.ROWS * H) < 1e-9 and x0 == 0
    assert c.params["y_pre"] < 0 and abs(y0 - c.params["y_pre"]) < 1e-9
    pre = [g for g in c.params["groups"] if g.startswith("pre")]
    assert abs(sum(c.params["pre_heights"]) + rd.PRE_GAP + c.params["y_pre"]) < 1e-9
    # the rows carry only the row gates' spines: narrower than the predecode
    assert c.params["row_width"] < min(c.params["pre_widths"])
    drawn = {g for g in c.params["groups"]}
    assert {g[4] for g in dec.gates()} == drawn and len(pre) == len(rd.PRE_TILES)
    # every device in some tile, exactly once
    n = sum(len([d for d in dec.devices() if rd._group_of(dec, d[0]) == g]) for g in drawn)
    assert n == len(dec.devices())
    # one body tap per run: fewer taps than devices, at least one per tile and kind
    from umtile.tech.layers import gds
    taps = sum(1 for s in c.shapes if s.ld == gds("tap"))
    assert 2 * len(drawn) <= taps < len(dec.devices())


def test_column_drc_clean(col):
    d, g, _sp, cell = col
    rm = magic_drc(g, cell, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True, record=True)
    assert rk.count == 0, rk.summary()


def test_column_lvs(col):
    d, g, sp, cell = col
    r = lvs(g, cell, sp, outdir=d, record=True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    m = re.search(r"^\.subckt\s+" + cell + r"\s+(.*(?:\n\+.*)*)", text, re.M)
    pins = set(m.group(1).replace("\n+", " ").split())
    assert pins == set(rd.ports()), pins ^ set(rd.ports())
    n = sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "fet" in ln)
    assert n == len(rd.RowDecoder().devices())


def test_extracted_decode():
    """The decode walk on the Magic-extracted column (capacitances), tt 85 C:
    every address selects its one row; the decode is slower than the
    schematic's but settles within the extracted walk's slot."""
    out = rd.run_extracted(fresh_dir(OUT / "pex"), corners_=("tt",), temps=(85.0,), save=False)
    assert not out["failures"], out["failures"]
    (key, m), = out["points"].items()
    assert out["functional"][key] == [], out["functional"][key]
    ts_ps = float(rd.EXTRACTED_TS.rstrip("n")) * 1000
    d = max(m["tpd_sel_rise_ps"], m["tpd_sel_fall_ps"], m["tpd_selb_fall_ps"], m["tpd_selb_rise_ps"])
    assert 20 < d < 0.9 * ts_ps, d


def test_fault_wrong_row_input_caught_by_lvs():
    """Row 0's NAND fed by PH1 instead of PH0 in the netlist (row 0 would
    decode address 4): LVS fails."""
    d = fresh_dir(OUT / "fault_input")
    g, sp, cell = rd.write_column(rd.RowDecoder(), d)
    lines = [ln.replace(" PH0 ", " PH1 ") if ln.startswith("Xnr0_") else ln
             for ln in sp.read_text().splitlines()]
    assert sum(" PH1 " in ln for ln in lines if ln.startswith("Xnr0_")) == 2
    sp.write_text("\n".join(lines) + "\n")
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match, r.summary()
