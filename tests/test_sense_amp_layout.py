"""Read column layout (umtile.periph.sense_amp, issue 6): one read slice
(RBL precharge/park + StrongARM sense amplifier) per gc3t column, drawn at
the column pitch read from GC3T; 16 of them in a row with one p-tap ring,
RBL wires at the array's RBL x on the array side.  DRC 0 (Magic drc(full),
KLayout sky130A_mr feol/beol/offgrid), LVS unique match with pins and sizes;
the reference divider (res_xhigh_po + switch) likewise.  Planted fault: one
input transistor of the pair drawn narrower -> LVS property error.
Extracted view (short form): the column read at V_min and the offset Monte
Carlo (8 points) on the Magic-extracted slice, divider and gc3t cells at tt
and ss, 85 C; the points are written with view 'extracted'.  They fail
(systematic offset of the one-pitch slice): two strict xfails hold the
measured failure."""
from __future__ import annotations

import re

import pytest

from umtile import sim, spec, tech
from umtile.cells.gc3t import GC3T
from umtile.periph import sense_amp as s
from umtile.signoff.common import BUILD
from umtile.signoff.lvs import lvs

from helpers import assert_drc_clean, fresh_dir

OUT = BUILD / "tests" / "sense_amp_layout"


def _ports(netlist_text: str, cell: str) -> set[str]:
    m = re.search(r"^\.subckt\s+" + cell + r"\s+(.*(?:\n\+.*)*)", netlist_text, re.M)
    return set(m.group(1).replace("\n+", " ").split())


def test_slice_at_the_column_pitch_and_rbl_x():
    g = GC3T()
    b = g.cell().pins["RBL"].box
    t = s.slice_tile(s.SenseAmp())
    assert t.H == g.pitch()[0]
    assert t.track_of["RBL"] == pytest.approx((b[0] + b[2]) / 2)
    assert t.span["RBL"][1] == t.W                       # RBL reaches the array side
    assert t.span["D"][0] == 0 and t.span["DB"][0] == 0  # outputs reach the far side
    # every finger within the width the pitch allows
    assert max(p[6] for p in s.SenseAmp().sa_parts() + s.SenseAmp().pre_parts()) <= s.W_MAX


@pytest.fixture(scope="module")
def row16():
    d = fresh_dir(OUT / "row16")
    g, sp, cell = s.write_row(s.SenseAmp(), d, 16)
    return d, g, sp, cell


def test_row_drc_clean(row16):
    d, g, _sp, cell = row16
    assert_drc_clean(g, cell, d, record=True)


def test_row_lvs(row16):
    d, g, sp, cell = row16
    r = lvs(g, cell, sp, outdir=d, record=True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    want = {f"{n}_c{c}" for c in range(16) for n in s.COL_PINS} | set(s.RAILS)
    pins = _ports(text, cell)
    assert pins == want, pins ^ want
    sa = s.SenseAmp()
    n = sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "fet" in ln)
    assert n == 16 * (len(sa.sa_devices()) + len(sa.pre_devices()))


def test_rbl_pins_at_the_array_wires(row16):
    """RBL_c<k> on the ring's outer top edge, at column k's RBL x (odd columns
    mirrored as the array's), so the row abuts the array."""
    import klayout.db as kdb
    from umtile.tech.layers import gds
    d, g, _sp, cell = row16
    ly = kdb.Layout()
    ly.read(str(g))
    top = ly.cell(cell)
    y_top = top.bbox().top * ly.dbu
    W = GC3T().pitch()[0]
    b = GC3T().cell().pins["RBL"].box
    x_rbl = (b[0] + b[2]) / 2
    found = {}
    it = top.begin_shapes_rec(ly.layer(*gds("met2", "pin")))
    while not it.at_end():
        sh = it.shape()
        if not sh.is_text():
            bx = sh.bbox().transformed(it.trans())
            found[(bx.center().x * ly.dbu, bx.top * ly.dbu)] = True
        it.next()
    for c in range(16):
        x = c * W + (W - x_rbl if c % 2 else x_rbl)
        assert any(abs(px - x) < 1e-3 and abs(py - y_top) < 1e-3 for px, py in found), (c, x)


def test_ref_div_drc_lvs():
    d = fresh_dir(OUT / "div")
    g, sp, cell = s.write_ref_div(s.SenseAmp(), d)
    assert_drc_clean(g, cell, d, record=True)
    r = lvs(g, cell, sp, outdir=d, record=True)
    assert r.match, r.summary()
    assert _ports(r.layout_netlist.read_text(), cell) == set(s.DIV_PORTS)


def test_fault_missized_input_device_fails_lvs():
    """m1 (one input transistor of the pair) drawn at W 0.42 per finger
    instead of 0.5: the netlist is the table's, LVS must fail on properties."""
    d = fresh_dir(OUT / "fault_m1")
    sa = s.SenseAmp()
    g, sp, cell = s.write_row(sa, d, 1, ring=False, drawn={"m1": (0.42, sa.l_in)})
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match and "property" in r.reason, r.summary()


# ---------------------------------------------------------------- extracted view

def _status(row_id, view):
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), sim.RESULTS))
    return {(p.corner, p.temp): (p.status, p.value) for p in ev[row_id] if p.view == view}


CI_CORNERS = ("tt", "ss", "ff")
CI_TEMPS = (27.0, 85.0)


@pytest.fixture(scope="module")
def extracted():
    # CI: every point the read_margin row is held at (tt/ss/ff x 27/85 C; the
    # 27 C margins divided by the 85 C offset of the corner, as on the
    # schematic) with 4 Monte Carlo points per corner (both rows fail, see
    # KNOWN); the long form (make bank) runs 8 and more
    out = s.run_extracted(fresh_dir(OUT / "pex"), corners_=CI_CORNERS, temps=CI_TEMPS, mc_n=4)
    assert not out["failures"], out["failures"]
    return out


def test_extracted_view_measured(extracted):
    """The extracted benches ran and wrote their points: a read at every
    corner and temperature, a real offset distribution at 85 C (inside the
    widened search span)."""
    pts = extracted["points"]
    assert set(pts) == {(c, t) for c in CI_CORNERS for t in CI_TEMPS}
    sa = s.SenseAmp()
    assert extracted["extracted"]["devices"] == len(sa.sa_devices()) + len(sa.pre_devices())
    span = 1000 * float(s.OFF_WIDE["VSPAN"])
    for key, st in extracted["offset"].items():
        assert st.n == 4 and not st.failures and st.sigma > 0.5, (key, st)
        assert max(abs(v) for v in st.values) < span - 1, (key, st.values)
    for row, want in (("read_margin", set(pts)), ("sa_offset", {(c, 85.0) for c in CI_CORNERS})):
        doc = sim.load(f"bank/{row}")
        assert {(p["corner"], p["temp"]) for p in doc["points"] if p["view"] == "extracted"} == want


# Known failure, measured (hand_analysis.md section 16): the extracted slice
# has a systematic input offset of about -146 mV (X/Y and OUTP/OUTN wiring
# not mirror-symmetric in the one-pitch slice) and the '0' line falls below
# the reference; strict, so a fix shows up as XPASS.
KNOWN = pytest.mark.xfail(strict=True, reason="extracted slice: systematic offset ~ -146 mV, "
                          "read_margin negative at tt/ss 85 C (hand_analysis.md section 16)")


@KNOWN
def test_extracted_offset_within_limit(extracted):
    lim = next(r for r in spec.load_table()["rows"] if r["id"] == "sa_offset")["limit"]
    for key, st in extracted["offset"].items():
        assert s.three_sigma(st) <= lim, (key, s.three_sigma(st), lim)


@KNOWN
def test_extracted_read_margin_met(extracted):
    v = tech.VDD
    for key, m in extracted["points"].items():
        assert m["d1"] > 0.9 * v and m["d0"] < 0.1 * v, (key, m)
    rm = _status("read_margin", "extracted")
    assert rm and all(st == "pass" for st, _ in rm.values()), rm
