"""Row decoder (umtile.periph.row_decoder, issue 6): 16 rows from 4 address
bits and an enable, static CMOS, pfets L >= 0.25 um.
Schematic bench: every address 0..15 (and back to 0) selects exactly one
SEL_r (and one SELB_r), the right one; address -> select delay measured.
Layout: 16 row tiles at the gc3t row pitch plus 12 predecode tiles, DRC 0 on
Magic drc(full) and KLayout sky130A_mr (feol, beol, offgrid), netgen LVS
unique match with pins; planted fault: row 0's NAND on the wrong predecode
line in the netlist -> LVS fails."""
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
    assert rd.ports()[:5] == ["A0", "A1", "A2", "A3", "EN"]


@pytest.fixture(scope="module")
def sim_res():
    out = rd.run(corners_=("tt", "ss"), temps=(85.0,), save=False)
    assert not out["failures"], out["failures"]
    return out


def test_all_16_addresses_select_one_row(sim_res):
    for key, errs in sim_res["functional"].items():
        assert errs == [], (key, errs)


def test_check_catches_a_wrong_row():
    """check() is what the test above relies on: it must see a wrong decode."""
    good = {f"{k}_{s}": v for s in range(17) for k, v in (("nh", 1), ("idx", s % 16), ("nb", 1))}
    assert rd.check(good) == []
    bad = dict(good, idx_5=6)
    assert len(rd.check(bad)) == 1
    assert len(rd.check(dict(good, nh_3=2))) == 1


def test_delay(sim_res):
    for key, m in sim_res["points"].items():
        for k in ("tpd_sel_rise_ps", "tpd_sel_fall_ps", "tpd_selb_fall_ps", "tpd_selb_rise_ps", "tpd_en_ps"):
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


def test_column_drc_clean(col):
    d, g, _sp, cell = col
    rm = magic_drc(g, cell, d)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True)
    assert rk.count == 0, rk.summary()


def test_column_lvs(col):
    d, g, sp, cell = col
    r = lvs(g, cell, sp, outdir=d)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    m = re.search(r"^\.subckt\s+" + cell + r"\s+(.*(?:\n\+.*)*)", text, re.M)
    pins = set(m.group(1).replace("\n+", " ").split())
    assert pins == set(rd.ports()), pins ^ set(rd.ports())
    n = sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "fet" in ln)
    assert n == len(rd.RowDecoder().devices())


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
