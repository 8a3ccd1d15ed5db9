"""Tiling primitives: MOS rows, tap strips, rings, the pitch-matched driver
frame and the array helper.  Every primitive alone, and tiled 4x4 by
abutment with one ring around, must have 0 errors on Magic drc(full) and on
the kit's KLayout deck, and match its netlist in LVS (uniquely, pins).
Every test writes into its own folder under build/signoff/tests/tiling/."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umtile.layout.gds import Library, to_dbu
from umtile.prim.cell3t import Cell3T, demo
from umtile.prim.frame import Driver
from umtile.prim.mos_row import MosRow
from umtile.prim.ring import Ring, ring_around
from umtile.prim.tile import tile_info
from umtile.prim.tiling import array, netlist
from umtile.prim.wells import TapStrip, lu_columns, lu_distance
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.tech import NFET, PFET
from umtile.tech.layers import gds

from helpers import fresh_dir

OUT = BUILD / "tests" / "tiling"




def _dir(name: str) -> Path:
    return fresh_dir(OUT / name)


def _signoff(lib: Library, top, d: Path, do_lvs: bool = True):
    g = lib.write(d / f"{top.name}.gds")
    rm = magic_drc(g, top.name, d)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, top.name, d)
    assert rk.count == 0, rk.summary()
    if not do_lvs:
        return g, None
    sp = d / f"{top.name}.spice"
    sp.write_text(netlist(top))
    r = lvs(g, top.name, sp, outdir=d)
    assert r.match, r.summary()
    return g, r


def _n_devices(r, model: str) -> int:
    return len(re.findall(r"^X\S*\s.*\b" + model + r"\b", r.layout_netlist.read_text(), re.M))


def _body_strip(row: MosRow, height: float) -> TapStrip:
    return TapStrip("p" if row.kind == "n" else "n", height, "B")


ROWS = {
    "nfet_nf3_rownets": MosRow.fingers("n", 0.84, 0.15, 3, row_nets=("G", "S")),
    "nfet_stack3": MosRow.stack("n", 0.42, 0.15, 3),
    "pfet_stack2": MosRow.stack("p", 0.42, 0.15, 2),
    "pfet_shared": MosRow.shared("p", 0.55, 0.18, ("A", "M", "C"), ("G1", "G2")),
}


# ---------------------------------------------------------------- no tools

def test_row_netlists_from_parameters():
    st = MosRow.stack("n", 0.42, 0.15, 3)
    sp = st.spice()
    assert sp.splitlines()[0] == f".subckt {st.name} S D G1 G2 G3 B"
    assert sp.count(NFET) == 3 and " x1 " in sp and " x2 " in sp   # inner nodes are nets
    f = MosRow.fingers("p", 1.0, 0.18, 4)
    assert f.spice().count(f"{PFET} w=1 l=0.18") == 4
    sh = ROWS["pfet_shared"]
    assert sh.devices() == [("M", "G1", "A"), ("C", "G2", "M")]
    with pytest.raises(ValueError):
        MosRow.shared("n", 0.42, 0.15, ("A", "B", "C"), ("G1", "G2"))       # B is the body
    with pytest.raises(ValueError):
        MosRow.shared("n", 0.42, 0.15, ("A", "C", "A", "C"), ("G1", "G2", "G3"))  # 2 bars, split gate


@pytest.mark.parametrize("key", list(ROWS))
def test_row_pins_on_li_with_mcon_room(key):
    row = ROWS[key]
    c = row.cell()
    t = tile_info(c)
    assert set(t.pins) == set(row.ports)
    for name, p in c.pins.items():
        x0, y0, x1, y1 = p.box
        assert p.layer == "li1" and x1 - x0 >= 0.17 - 1e-9 and y1 - y0 >= 0.17 - 1e-9, (name, p.box)
        assert 0 <= x0 and x1 <= t.width + 1e-9 and 0 <= y0 and y1 <= t.height + 1e-9
    for n in row.row_nets:                      # row wires reach both edges
        assert c.pins[n].box[0] == 0 and abs(c.pins[n].box[2] - t.width) < 1e-9


def test_array_structure_and_netlist():
    lib = Library("s")
    row = ROWS["nfet_nf3_rownets"]
    c = row.cell(lib)
    t = tile_info(c)
    a = array(lib, c, 4, 3, taps=_body_strip(row, t.height), tap_every=2)
    ex = tile_info(a).extra
    assert len(ex["strips"]) == 3                      # left, after column 2, right
    insts = a.insts
    assert len(insts) == 4 * 3 + 4 * 3
    flipped = [i for i in insts if i.cell is c and i.mirror_x]
    assert len(flipped) == 2 * 3 and all(i.y == to_dbu(2 * t.height) or i.y == to_dbu(4 * t.height)
                                         for i in flipped)
    sp = tile_info(a).spice
    assert sp.count(f" {c.name}\n") == 12
    assert "X_r3_c2 S_r3 D_r3_c2 G_r3 B " in sp
    with pytest.raises(ValueError):
        array(lib, c, 2, 2, taps=TapStrip("p", t.height + 0.1, "B"))
    with pytest.raises(ValueError, match="no pin shape"):       # body B: only strips carry it
        array(lib, c, 2, 2, name="nostrip")
    # mirrored columns: odd columns flipped about y (rot 180 + mirror)
    b = array(lib, c, 2, 2, mirror="both", name="both", taps=_body_strip(row, t.height))
    kinds = {(i.rot, i.mirror_x) for i in b.insts if i.cell is c}
    assert kinds == {(0, False), (180, True), (0, True), (180, False)}


def test_ring_closes_around_bbox():
    box = (-1.0, 2.0, 7.3, 9.15)
    for kind in ("p", "n"):
        r = Ring(kind, box)
        lib = Library("r")
        c = r.cell(lib)
        x0, y0, x1, y1 = c.bbox()
        assert x0 < box[0] - r.gap_used and y0 < box[1] - r.gap_used
        assert x1 > box[2] + r.gap_used and y1 > box[3] + r.gap_used
        tap = [s for s in c.shapes if s.ld == gds("tap")]
        assert len(tap) == 4                           # four sides, meeting at the corners
    assert Ring("n", box).gap_used >= 1.27              # nwell spacing to a block's well


def test_lu_pitch_from_kit():
    assert lu_distance() == 15.0
    assert lu_columns(1.0, 0.5) == 27


# ---------------------------------------------------------------- each primitive alone

@pytest.mark.parametrize("key", list(ROWS))
def test_row_alone_clean_and_lvs(key):
    row = ROWS[key]
    d = _dir(f"row_{key}")
    lib = Library(key)
    c = row.cell(lib)
    top = array(lib, c, 1, 1, taps=_body_strip(row, tile_info(c).height), name=f"{key}_alone")
    _, r = _signoff(lib, top, d)
    assert _n_devices(r, row.model) == len(row.gates)


def test_strips_and_rings_alone_clean():
    d = _dir("strips_rings")
    lib = Library("sr")
    top = lib.new_cell("strips_rings")
    x = 0.0
    for k in ("p", "n"):
        s = TapStrip(k, 2.5, "B").cell(lib)
        top.place(s, x, 0)
        x += 5.0
    for k in ("p", "n"):
        rc = Ring(k, (x, 0.0, x + 3.0, 2.0)).cell(lib, f"ring_{k}")
        top.place(rc, 0, 0)
        x += 9.0
    _signoff(lib, top, d, do_lvs=False)


def test_cell3t_alone_clean_and_lvs():
    d = _dir("cell3t")
    lib = Library("c3")
    c = Cell3T().cell(lib)
    _, r = _signoff(lib, c, d)
    assert _n_devices(r, NFET) == 3


def test_driver_alone_clean_and_lvs():
    d = _dir("driver")
    lib = Library("dr")
    t = Cell3T().cell(Library("tmp"))
    drv = Driver.for_tile(t, "WWL", through=("RWL",))
    c = drv.cell(lib)
    assert tile_info(c).height == tile_info(t).height          # pitch-matched
    _, r = _signoff(lib, c, d)
    assert _n_devices(r, NFET) == 1 and _n_devices(r, PFET) == 1


# ---------------------------------------------------------------- tiled 4x4 + one ring

@pytest.mark.parametrize("key,mirror,ring", [("nfet_nf3_rownets", "rows", "p"),
                                             ("pfet_stack2", "both", "n")])
def test_row_array_4x4_ring(key, mirror, ring):
    row = ROWS[key]
    d = _dir(f"array_{key}_{ring}")
    lib = Library(key)
    c = row.cell(lib)
    a = array(lib, c, 4, 4, mirror=mirror, taps=_body_strip(row, tile_info(c).height))
    top = ring_around(lib, a, ring, net="B" if (ring == "p") == (row.kind == "n") else None)
    _, r = _signoff(lib, top, d)
    assert r.details.get("pins") and len(r.details["pins"][0]) == len(top.params["ports"])


def test_cell3t_4x4_with_driver_frame_and_ring():
    d = _dir("cell3t_4x4")
    lib = Library("demo")
    top = demo(lib, 4, 4)
    _, r = _signoff(lib, top, d)
    text = r.layout_netlist.read_text()
    # hierarchical: the tile is extracted once and placed 16 times
    cell = Cell3T().name
    assert re.search(rf"^\.subckt {cell}\b", text, re.M)
    assert len(re.findall(rf"^X\S+ .* {cell}$", text, re.M)) == 16
    ports = set(top.params["ports"])
    assert {f"WWL_r{i}" for i in range(4)} <= ports and {f"RBL_c{i}" for i in range(4)} <= ports
    assert {f"IN_r{i}_c0" for i in range(4)} <= ports and {"VDD", "VSS"} <= ports


def test_tap_strips_at_latchup_pitch():
    """A 1 x 40 nfet row: strips at the latch-up pitch are clean for Magic's
    LU.2 check; strips only at the two ends are not."""
    d = _dir("latchup")
    lib = Library("lu")
    row = MosRow.fingers("n", 0.42, 0.15, 1, row_nets=("G",))
    c = row.cell(lib)
    strip = _body_strip(row, tile_info(c).height)
    good = array(lib, c, 1, 40, taps=strip, name="lu_pitch")
    bad = array(lib, c, 1, 40, taps=strip, tap_every=40, name="lu_ends")
    assert len(tile_info(good).extra["strips"]) == 3
    g = lib.write(d / "lu.gds")
    assert magic_drc(g, good.name, d).count == 0
    rb = magic_drc(g, bad.name, d)
    assert rb.count > 0 and all("LU.2" in k for k in rb.by_rule), rb.summary()


# ---------------------------------------------------------------- planted fault

def test_fault_open_wire_caught_by_lvs():
    """The 3T tile's SN met1 wire cut in two: still DRC-clean, LVS fails."""
    d = _dir("fault_open")
    lib = Library("fault")
    c = Cell3T().cell(lib)
    x0, y0, x1, y1 = tile_info(c).extra["sn_wire"]
    box = [(to_dbu(x0), to_dbu(y0)), (to_dbu(x1), to_dbu(y1))]
    shape = next(s for s in c.shapes if s.ld == gds("met1") and s.pts == box)
    c.shapes.remove(shape)
    xm = round((x0 + x1) / 2, 2)
    c.rect("met1", x0, y0, xm - 0.1, y1)
    c.rect("met1", xm + 0.1, y0, x1, y1)
    a = array(lib, c, 2, 2)
    g = lib.write(d / "fault.gds")
    assert magic_drc(g, a.name, d).count == 0
    sp = d / "fault.spice"
    sp.write_text(netlist(a))
    r = lvs(g, a.name, sp, outdir=d)
    assert not r.match, r.summary()
    # SN splits in two in each of the 4 tiles: 4 nets more than the schematic
    assert "net count 21 (layout) vs 17 (schematic)" in r.reason, r.summary()
