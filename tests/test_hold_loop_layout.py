"""The hold-level loop as one block (umtile.periph.hold_layout.loop_block,
issue 5): pump, oscillator and detector cells stacked on shared spines, the
pump's reservoir MIM over the oscillator.  DRC 0 (Magic drc(full), KLayout
sky130A_mr.drc feol/beol/offgrid), hierarchical LVS unique match with pins;
the reservoir stands over logic; the loop bench (benches/pump/loop.sp) on
the Magic-extracted blocks at tt 27 C (a 60 us smoke run of the short form)
holds VNEG below ground within the rating (whether it regulates is in the
point's 'problems'; hold_level extracted is the table's)."""
from __future__ import annotations

import pytest

from umtile import tech
from umtile.periph import hold_layout as h
from umtile.periph import pump
from umtile.signoff.common import BUILD

from helpers import fresh_dir

OUT = BUILD / "tests" / "hold_loop_layout"


@pytest.fixture(scope="module")
def blk():
    return h.signed_off("loop", fresh_dir(OUT / "loop"))


def test_loop_drc_clean(blk):
    assert not h.drc_errors(blk[-1])


def test_loop_lvs(blk):
    d, g, sp, cell, r = blk
    assert r["lvs"].match, r["lvs"].summary()
    assert set(h.subckt_pins(r["lvs"].layout_netlist.read_text(), cell)) == set(h.LOOP_PORTS)


def test_reservoir_over_logic(blk):
    d, g, sp, cell, r = blk
    caps = h.mim_over_logic(g, cell)
    side = h.parse(pump.netlist()).caps
    big = max(caps, key=lambda c: (c[2] - c[0]) * (c[3] - c[1]))
    assert abs((big[2] - big[0]) - max(c.w for c in side)) < 1e-6, big
    # the reservoir's capm lies over the oscillator's devices (diffusion, poly,
    # li, 0.5 um around) for a good part, and over its devices or wiring mostly
    assert big[4] > 0.35 and big[5] > 0.6, big


@pytest.fixture(scope="module")
def ext():
    # a smoke run (not saved): the bench's window logic with a 60 us run, as
    # long as the short form used to be; the saved extracted points (make bank)
    # use the bench's own window, as the schematic loop does
    o = h.run_extracted(fresh_dir(OUT / "pex"), points=(("tt", 27.0),), save=False, schematic=False,
                        params={"TUP": "20u", "TSKIP": "0u", "TWIN": "40u"})
    assert not o["failures"], o["failures"]
    return o


def test_extracted_loop_holds_vneg_below_ground(ext):
    m = ext["points"][("tt", 27.0, "extracted")]
    assert -0.40 < m["vneg_max"] < -0.20, m
    assert abs(m["twin_us"] - 40.0) < 0.1, m           # the window asked for, not the bench's default
    assert m["ripple_mv"] < 50, m
    assert m["vstress_max"] < tech.V_RATING_1V8, m
    # every device of the three blocks came through the extraction (a resistor: one per segment)
    n = sum(r.n_devices for r in ext["pex"].values())
    want = sum(sum(d_.m for d_ in nl.devs) + len(nl.caps) + sum(h._res_segs(r_.l) for r_ in nl.res)
               for nl in (h.parse(t) for t in h.netlist_texts().values()))
    assert n == want, (n, want)
