"""Layout of the sampled capacitive level detector
(umtile.periph.hold_layout.det_cell, issue 5), drawn from
level_detector.netlist(): the VNEG-side lvt nfet in an isolated p-well at
VNEG (deep n-well), the lvt pfet in an nwell at VSS, the unit MIMs over the
rows.  DRC 0 (Magic drc(full), KLayout sky130A_mr.drc feol/beol/offgrid),
LVS unique match with pins; planted fault: the DNW removed -> LVS fails."""
from __future__ import annotations

import pytest

from umtile.periph import hold_layout as h
from umtile.periph import level_detector
from umtile.signoff.common import BUILD
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

OUT = BUILD / "tests" / "level_detector_layout"


@pytest.fixture(scope="module")
def blk():
    return h.signed_off("det", fresh_dir(OUT / "det"))


def test_det_drc_clean(blk):
    assert not h.drc_errors(blk[-1])


def test_det_lvs_with_lvt_devices(blk):
    d, g, sp, cell, r = blk
    assert r["lvs"].match, r["lvs"].summary()
    text = r["lvs"].layout_netlist.read_text()
    assert set(h.subckt_pins(text, cell)) == set(h.parse(level_detector.netlist()).ports)
    lvt = [ln.split() for ln in text.splitlines() if "_lvt" in ln]
    assert sorted((t[5].split("__")[1], t[4]) for t in lvt) == [
        ("nfet_01v8_lvt", "VNEG"), ("pfet_01v8_lvt", "VSS")], lvt


def test_det_caps_over_the_rows(blk):
    d, g, sp, cell, r = blk
    caps = h.mim_over_logic(g, cell)
    assert len(caps) == len(h.parse(level_detector.netlist()).caps)
    # every cap over the rows' devices or wiring, most of them over devices
    assert min(fw for *_, fw in caps) > 0.3, caps
    assert sum(1 for *_, f, _fw in caps if f > 0.5) >= 2 * len(caps) // 3, caps


def test_fault_det_dnw_removed_caught_by_lvs():
    d = fresh_dir(OUT / "fault_nodnw")
    g, sp, cell = h.write_block("det", d, dnw=False)
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match, r.summary()
    pins = h.subckt_pins(r.layout_netlist.read_text(), cell)
    assert not ({"VNEG", "VSS"} <= set(pins)), pins
