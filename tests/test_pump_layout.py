"""Layout of the negative charge pump (umtile.periph.hold_layout.pump_cell,
issue 5), drawn from pump.netlist(): transfer and well nfets in an isolated
p-well (PW, its own net) inside one deep n-well, clamps in an nwell at VSS,
flying caps and the reservoir C_res on cap_mim_m3_1.  DRC 0 on Magic
drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid), LVS unique match
with pins; planted fault: the DNW removed -> LVS fails (PW merges into the
substrate)."""
from __future__ import annotations

import re

import pytest

from umtile import tech
from umtile.layout.gds import Library
from umtile.periph import hold_layout as h
from umtile.periph import pump
from umtile.signoff.common import BUILD
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

OUT = BUILD / "tests" / "pump_layout"


@pytest.fixture(scope="module")
def blk():
    return h.signed_off("pump", fresh_dir(OUT / "pump"))


def test_pump_drc_clean(blk):
    assert not h.drc_errors(blk[-1])


def test_pump_lvs_and_isolated_pwell(blk):
    d, g, sp, cell, r = blk
    assert r["lvs"].match, r["lvs"].summary()
    text = r["lvs"].layout_netlist.read_text()
    assert set(h.subckt_pins(text, cell)) == set(pump.netlist().split("\n")[0].split()[2:])
    fets = [ln.split() for ln in re.sub(r"\n\+", " ", text).splitlines()
            if ln[:1] in "Xx" and "fet" in ln]
    nbody = {t[4] for t in fets if t[5] == tech.NFET}
    pbody = {t[4] for t in fets if t[5] == tech.PFET}
    assert nbody == {"PW"} and pbody == {"VSS"}, (nbody, pbody)


def test_pump_caps_follow_the_netlist():
    """Every MIM of the netlist is drawn at its w x l (capm), read from the
    netlist text: a different C_fly in the netlist gives different caps."""
    import klayout.db as kdb
    from umtile.tech.layers import gds

    def capms(text):
        lib = Library("t")
        c = h.finish_cell(h.pump_cell(lib, text=text))
        g = lib.write(OUT / "caps" / "t.gds")
        ly = kdb.Layout()
        ly.read(str(g))
        reg = kdb.Region(ly.cell(c.name).begin_shapes_rec(ly.find_layer(*gds("capm")))).merged()
        return sorted((round(b.width() * 1e-3, 3), round(b.height() * 1e-3, 3))
                      for b in (p.bbox() for p in reg.each()))
    want = sorted((c.w, c.l) for c in h.parse(pump.netlist()).caps)
    assert capms(pump.netlist()) == want
    bigger = pump.netlist(cfly_side=pump.CFLY_SIDE + 0.6)
    assert capms(bigger) == sorted((c.w, c.l) for c in h.parse(bigger).caps) != want


def test_fault_pump_dnw_removed_caught_by_lvs():
    d = fresh_dir(OUT / "fault_nodnw")
    g, sp, cell = h.write_block("pump", d, dnw=False)
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match, r.summary()
    pins = h.subckt_pins(r.layout_netlist.read_text(), cell)
    # PW and the substrate (VSS) are one net now
    assert not ({"PW", "VSS"} <= set(pins)), pins
    assert "pin" in r.reason, r.summary()
