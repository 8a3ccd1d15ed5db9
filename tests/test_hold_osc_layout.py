"""Layout of the starved ring oscillator and its bias
(umtile.periph.hold_layout.osc_cell, issue 5), drawn from osc.netlist():
DRC 0 (Magic drc(full), KLayout sky130A_mr.drc feol/beol/offgrid), LVS
unique match with pins, every netlist device (m copies as m fingers) drawn."""
from __future__ import annotations

import pytest

from umtile.periph import hold_layout as h
from umtile.periph import osc
from umtile.signoff.common import BUILD

from helpers import fresh_dir

OUT = BUILD / "tests" / "hold_osc_layout"


@pytest.fixture(scope="module")
def blk():
    return h.signed_off("osc", fresh_dir(OUT / "osc"))


def test_osc_drc_clean(blk):
    assert not h.drc_errors(blk[-1])


def test_osc_lvs(blk):
    d, g, sp, cell, r = blk
    assert r["lvs"].match, r["lvs"].summary()
    text = r["lvs"].layout_netlist.read_text()
    assert set(h.subckt_pins(text, cell)) == set(h.parse(osc.netlist()).ports)
    # one extracted device per finger: sum of m over the netlist's MOS lines
    nl = h.parse(osc.netlist())
    n_fet = sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "fet" in ln)
    assert n_fet == sum(d_.m for d_ in nl.devs), n_fet
