"""Layout of the 3-T gain cell (issue 4): the tile alone and a 16x16 array
with one ring are DRC-clean on Magic drc(full) and the kit's KLayout deck
(feol, beol, offgrid) and match their netlists in LVS (unique match, pins,
properties); the PEX netlist of one cell keeps the five ports and the storage
node SN; the VSS met2 shield between the mirrored columns' read bit lines
takes their coupling in the extracted array to nothing (without it, the
planted fault, 2 fF); planted faults (mis-sized storage device, shorted nets, the MIM top
plate left untied) are caught by LVS.
Every test writes into its own folder under build/signoff/tests/gc3t/."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from umtile.cells.gc3t import GC3T, PORTS, extracted_netlist, standalone, write_standalone
from umtile.cells import gc3t_array
from umtile.layout.gds import Library
from umtile.prim.tile import tile_info
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.tech import MIM, NFET, NFET_LVT

OUT = BUILD / "tests" / "gc3t"
SB = GC3T(mim_w=1.06, mim_l=1.06, mim_plate="sn_bottom")     # SN on the met3 bottom plate


@pytest.fixture(scope="session", autouse=True)
def _tools():
    missing = [t for t in ("magic", "netgen", "klayout") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"sign-off tools missing from PATH: {missing} (tests do not skip)")


def _dir(name: str) -> Path:
    d = OUT / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _clean(g, cell, d, record=False):
    rm = magic_drc(g, cell, d, record=record)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True, record=record)
    assert rk.count == 0, rk.summary()


# ---------------------------------------------------------------- no tools

def test_tile_from_parameters():
    p = SB
    w, h = p.pitch()
    assert (w, h) == (2.54, 2.685)                     # with the 1.06 x 1.06 MIM
    assert GC3T(mim_w=0).pitch() == (1.995, 2.12)      # without it
    t = p.cell()
    info = tile_info(t)
    assert list(info.pins) == ["WWL", "WBL", "RWL", "RBL", "VSS", "VSSM"]
    assert info.mirror_rows and info.mirror_cols
    assert {n: t.pins[n].layer for n in PORTS} == {"WWL": "met1", "WBL": "met2", "RWL": "met1",
                                                   "RBL": "met2", "VSS": "li1"}
    # rows cross left/right, columns top/bottom
    for n in ("WWL", "RWL"):
        assert t.pins[n].box[0] <= 0 and t.pins[n].box[2] >= w
    for n in ("WBL", "RBL"):
        assert t.pins[n].box[1] <= 0 and t.pins[n].box[3] >= h
    assert any(x.text == "SN" for x in t.texts)
    sp = p.spice("gc3t")
    assert sp.splitlines()[1] == ".subckt gc3t WWL WBL RWL RBL VSS"
    assert f"Xc VSS SN {MIM} w=1.06 l=1.06" in sp
    assert f"Xc VSSM SN {MIM}" in p.tile_spice("x")
    with pytest.raises(ValueError):
        GC3T(w_store=0.84, w_read=0.6).cell()


def test_rbl_shield_from_parameters():
    """A VSS met2 shield on the tile's left edge (the RBL side, where the
    mirrored columns' read bit lines face each other), tied to the tap band's
    li on the top edge and, between the RBL contacts, on the bottom edge."""
    from umtile.tech.layers import gds
    p = GC3T()
    assert p.rbl_shield == 0.26 and p.name.endswith("_sh0p26") and GC3T(rbl_shield=0).name != p.name
    assert GC3T(rbl_shield=0).pitch() == p.pitch()                  # no area
    t = p.cell()
    H = p.pitch()[1]
    boxes = lambda layer: [(a / 1000, b / 1000, c / 1000, d / 1000) for s in t.shapes if s.ld == gds(layer)
                           for (a, b), (c, d) in [s.pts]]
    sh = [b for b in boxes("met2") if b[0] == -0.13 and b[2] == 0.13 and b[1] <= 0 and b[3] >= H]
    assert sh, boxes("met2")
    rbl = t.pins["RBL"].box
    assert rbl[0] - sh[0][2] >= 0.14                                 # m2.2 to the RBL column
    for y in (0.0, H):                                               # a via and an mcon on each edge
        for layer in ("via", "mcon"):
            assert any(b[0] < 0 < b[2] and b[1] < y < b[3] for b in boxes(layer)), (layer, y)
    assert any(b[0] < 0 < b[2] and b[1] < 0 < b[3] for b in boxes("li1"))
    assert not [b for b in GC3T(rbl_shield=0).cell().shapes if b.ld == gds("met2")
                and b.pts[0][0] < 0]
    with pytest.raises(ValueError):
        GC3T(rbl_shield=0.10)
    with pytest.raises(ValueError):
        GC3T(rbl_shield=0.8).cell()                                  # into the RBL column's m2.2


def test_array_rbl_shield_coupling():
    """Flat extraction of a 16 x 4 array: the RBLs of the mirrored columns 1
    and 2 face each other across the shield; their coupling is under 1 % of
    the line (none within the extraction's resolution, hand_analysis.md
    section 30).  Planted fault: the same array without the shield couples
    them by more than 10 % of the line."""
    from umtile.bank.coupling import edges
    from umtile.signoff.pex import pex
    got = {}
    for w in (0.26, 0):
        d = _dir(f"rbl_shield_{w:g}")
        g, _sp, top = gc3t_array.write(d, GC3T(rbl_shield=w), 16, 4)
        if w:
            _clean(g, top, d)
        e = edges(pex(g, top, d, flat=True).netlist, 4)
        assert [x["rbl_facing"] for x in e] == [False, True, False]
        got[w] = e[1]
    ok, bad = got[0.26], got[0]
    assert ok["rr"] < 0.01 * min(ok["c_rbl"]), ok
    assert bad["rr"] > 0.10 * min(bad["c_rbl"]), bad


# ---------------------------------------------------------------- cell alone

def test_tile_alone_drc():
    """The bare tile (sn_bottom MIM version) with nothing around it."""
    d = _dir("tile")
    lib = Library("t")
    t = SB.cell(lib)
    g = lib.write(d / f"{t.name}.gds")
    _clean(g, t.name, d)


def test_tradeoff_cells_from_parameters():
    """The area/retention trade-off cells of issue 4 (gc3t_bench.TRADEOFF,
    docs/hand_analysis.md section 10): pitches from the rules."""
    from umtile.cells.gc3t_bench import TRADEOFF
    assert TRADEOFF["s0.42/1.00 w0.42"].pitch() == (1.57, 2.18)       # fits the 3.48 um2 of the ratio row
    assert TRADEOFF["s0.84/1.05 w0.42"].pitch() == (1.99, 2.23)       # keeps 10 ms at ff
    for p in TRADEOFF.values():
        p.cell()


NARROW = GC3T(mim_w=0, w_write=0.42, w_store=0.42, w_read=0.42, l_store=1.0)


@pytest.mark.parametrize("mim", [True, False, "narrow"], ids=["mim", "nomim", "narrow"])
def test_cell_alone_drc_lvs(mim):
    """The cell with its ring (and, with the MIM, the met4 tie to VSS)."""
    p = NARROW if mim == "narrow" else GC3T() if mim else GC3T(mim_w=0)
    d = _dir(f"cell_{'narrow' if mim == 'narrow' else 'mim' if mim else 'nomim'}")
    g, sp = write_standalone(p, d)
    _clean(g, "gc3t", d, record=mim is True)          # the product's cell is signed off
    r = lvs(g, "gc3t", sp, outdir=d, record=mim is True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    assert re.search(rf"^X\S* \S+ WWL SN VSS {NFET_LVT} .*w={p.w_write:g} l=0.15", text, re.M), text
    assert len(re.findall(rf"\b{NFET}\b", text)) == 2
    assert (MIM in text) == (p.mim_w > 0)


# ---------------------------------------------------------------- array

def test_array_16x16_with_ring():
    d = _dir("array16")
    g, sp, top = gc3t_array.write(d, GC3T(), 16, 16)
    _clean(g, top, d, record=True)
    r = lvs(g, top, sp, outdir=d, record=True)
    assert r.match, r.summary()
    ports = re.search(rf"^\.subckt {top} (.*)$", sp.read_text(), re.M).group(1).split()
    assert len(ports) == 16 * 4 + 1 and "VSS" in ports and "VSSM" not in ports
    assert len(re.findall(rf"^X_r\d+_c\d+ .* {GC3T().name}$", sp.read_text(), re.M)) == 256


# ---------------------------------------------------------------- PEX

def test_extracted_netlist():
    d = _dir("pex")
    net = extracted_netlist(d)
    text = net.read_text()
    assert re.search(r"^\.subckt gc3t WWL WBL RWL RBL VSS$", text, re.M), text
    assert re.search(r"\sSN\s", text)
    assert re.search(rf"^X\S* SN VSS {MIM} .*w=1.155", text, re.M), text
    caps = re.findall(r"^C\S+ (\S+) (\S+) (\S+)", text, re.M)
    assert any({"SN", "WWL"} == {a, b} for a, b, _ in caps)      # coupling to the storage node
    assert len(caps) >= 10


# ---------------------------------------------------------------- planted faults

def test_fault_storage_missized():
    """Layout storage gate 0.90 long, schematic 0.94: a property error."""
    d = _dir("fault_size")
    g, sp = write_standalone(GC3T(l_store=0.90, mim_w=0), d)
    sp.write_text(GC3T(mim_w=0).spice("gc3t"))
    r = lvs(g, "gc3t", sp, outdir=d)
    assert not r.match and "property" in r.reason, r.summary()


def test_fault_short():
    """A met1 bar joining the WWL and RWL rows."""
    d = _dir("fault_short")
    p = GC3T(mim_w=0)
    lib = Library("gc3t")
    c = standalone(p, lib)
    rwl, wwl = c.pins["RWL"].box, c.pins["WWL"].box
    c.rect("met1", 0.0, rwl[1], 0.2, wwl[3])
    g = lib.write(d / "gc3t.gds")
    sp = d / "gc3t.spice"
    sp.write_text(p.spice("gc3t"))
    r = lvs(g, "gc3t", sp, outdir=d)
    assert not r.match, r.summary()


def test_fault_mim_untied():
    """Without the via3 off the capm (the default MIM: the SN island's via3)
    the MIM top plate is not SN: LVS fails."""
    d = _dir("fault_untied")
    p = GC3T()
    lib = Library("gc3t")
    c = standalone(p, lib)
    from umtile.tech.layers import gds
    c.shapes = [s for s in c.shapes if s.ld not in (gds("via3"),) or _inside_capm(s, c)]
    g = lib.write(d / "gc3t.gds")
    sp = d / "gc3t.spice"
    sp.write_text(p.spice("gc3t"))
    r = lvs(g, "gc3t", sp, outdir=d)
    assert not r.match, r.summary()


def _inside_capm(s, c) -> bool:
    x0, y0, x1, y1 = c.params["geom"].capm
    (a, b), (cc, dd) = s.pts
    return x0 * 1000 <= a and cc <= x1 * 1000 and y0 * 1000 <= b and dd <= y1 * 1000


# ---------------------------------------------------------------- MIM with the VSS plane as bottom plate

VB = GC3T(mim_w=1.155, mim_l=1.0, mim_plate="vss_bottom")     # the default


def test_vss_bottom_from_parameters():
    """met3 bottom plate = VSS plane (tile port VSSM, global), capm/met4 top
    plate = SN; the SN met3 island keeps capm.11's 1.34 um from the capm,
    which sets the y pitch (the x pitch is the no-MIM one)."""
    assert VB == GC3T()
    assert VB.pitch() == (1.995, 3.26)
    assert VB.pitch()[0] == GC3T(mim_w=0).pitch()[0]
    assert VB.name != GC3T(mim_w=1.155, mim_l=1.0, mim_plate="sn_bottom").name
    sp = VB.spice("gc3t")
    assert f"Xc SN VSS {MIM} w=1.155 l=1" in sp
    assert f"Xc SN VSSM {MIM}" in VB.tile_spice("x")
    t = VB.cell()
    info = tile_info(t)
    assert list(info.pins) == ["WWL", "WBL", "RWL", "RBL", "VSS", "VSSM"]
    assert info.pins["VSSM"] == "global" and t.pins["VSSM"].layer == "met3"
    assert t.params["geom"].capm == (0.42, 0.42, 1.575, 1.42)
    with pytest.raises(ValueError):
        GC3T(mim_plate="top")
    # a wider capm widens the x pitch (capm.2a to the mirrored neighbours)
    assert GC3T(mim_w=1.2, mim_l=1.0, mim_plate="vss_bottom").pitch() == (2.04, 3.26)


@pytest.mark.parametrize("p", [VB, SB], ids=["vss_bottom", "sn_bottom"])
def test_mim_plate_cell_drc_lvs(p):
    d = _dir(f"cell_{p.mim_plate}")
    g, sp = write_standalone(p, d)
    _clean(g, "gc3t", d)
    r = lvs(g, "gc3t", sp, outdir=d)
    assert r.match, r.summary()
    top, bot = ("SN", "VSS") if p.mim_plate == "vss_bottom" else ("VSS", "SN")
    assert re.search(rf"^X\S* {top} {bot} {MIM} .*w={p.mim_w:g}", r.layout_netlist.read_text(), re.M)


def test_sn_bottom_array_16x16_with_ring():
    """The earlier default (SN on the met3 bottom plate) in the array."""
    d = _dir("array16_sb")
    g, sp, top = gc3t_array.write(d, SB, 16, 16)
    _clean(g, top, d)
    r = lvs(g, top, sp, outdir=d)
    assert r.match, r.summary()
    assert len(re.findall(rf"^X_r\d+_c\d+ .* {SB.name}$", sp.read_text(), re.M)) == 256
