"""Our laygo2 technology (umtile.tech.laygo2_tech), the laygo2 -> GDS
converter (umtile.layout.laygo2_export), on-grid primitives, and the column
frame.  A laygo2-placed and -routed design, and an array with row frame,
column frame and one ring, must have 0 errors on Magic drc(full) and the
kit's KLayout deck and match their netlists in LVS.  Outputs go to
build/signoff/tests/laygo2/<test>/."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

import laygo2.object.database as ldb
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from umtile.layout.gds import Library
from umtile.layout.laygo2_export import schematic, to_cell
from umtile.prim.cell3t import Cell3T
from umtile.prim.frame import ColumnStub, framed_block
from umtile.prim.mos_row import MosRow
from umtile.prim.tile import tile_info
from umtile.prim.tiling import netlist
from umtile.prim.wells import TapStrip
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.tech import NFET
from umtile.tech.laygo2_tech import (METALS, PITCH, VIAS, Laygo2Tech, lef_pitches, nm, on_track,
                                     pitch_derivation, tech)
from umtile.tech.layers import gds, rule

OUT = BUILD / "tests" / "laygo2"


@pytest.fixture
def t():
    """A fresh technology per test (templates are registered per instance);
    ``tech()`` is the shared one."""
    assert isinstance(tech(), Laygo2Tech)
    return Laygo2Tech()


def _dir(name: str) -> Path:
    d = OUT / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _tools():
    missing = [x for x in ("magic", "netgen", "klayout") if shutil.which(x) is None]
    if missing:
        pytest.fail(f"sign-off tools missing from PATH: {missing} (tests do not skip)")


def _signoff(g: Path, cell: str, spice: str, d: Path):
    _tools()
    rm = magic_drc(g, cell, d)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d)
    assert rk.count == 0, rk.summary()
    sp = d / f"{cell}.spice"
    sp.write_text(spice)
    r = lvs(g, cell, sp, outdir=d)
    return r


# ---------------------------------------------------------------- technology (no tools)

def test_pitches_derived_from_kit_rules():
    assert PITCH == {"li1": 0.34, "met1": 0.34, "met2": 0.35, "met3": 0.615}
    # met1: via landing pad across the wire (via.1a + 2 via.4a) / 2 + width / 2 + spacing
    d = pitch_derivation("met1")
    assert d["widest"] == pytest.approx(rule("via.1a") + 2 * rule("via.4a"))
    assert d["pitch"] == pytest.approx(d["widest"] / 2 + rule("m1.1") / 2 + rule("m1.2"))
    assert pitch_derivation("met2")["widest"] == pytest.approx(rule("via2.1a") + 2 * rule("via2.4"))
    assert pitch_derivation("met3")["widest"] == pytest.approx(rule("via2.1a") + 2 * rule("m3.4"))
    lef = lef_pitches()
    assert set(lef) == set(METALS)
    for layer, p in PITCH.items():          # never denser than the kit's router convention
        assert p <= lef[layer] + 1e-9, (layer, p, lef[layer])


def test_laygo2_objects(t):
    assert isinstance(t.grids["placement"], PlacementGrid)
    for name, (v, h, via) in {"route_li1_met1": ("li1", "met1", "via_mcon"),
                              "route_met1_met2": ("met2", "met1", "via_via1"),
                              "route_met2_met3": ("met2", "met3", "via_via2")}.items():
        g = t.grids[name]
        assert isinstance(g, RoutingGrid)
        assert list(g.vlayer[0]) == [v, "drawing"] and list(g.hlayer[0]) == [h, "drawing"]
        assert list(g[3, 2]) == [3 * nm(PITCH[v]), 2 * nm(PITCH[h])]
        assert g.vwidth[0] == nm(METALS[v].width) and g.hwidth[0] == nm(METALS[h].width)
        assert g.viamap[0, 0].cellname == via
    assert list(t.grids["placement"][2, 5]) == [680, 1700]
    # a laygo2 route: a met2 wire with a via1 at each end, integer nm
    r = t.grids["route_met1_met2"].route([[1, 0], [1, 4]], via_tag=[True, True])
    assert [type(o) for o in r] == [Instance, Rect, Instance]
    assert r[1].xy.tolist() == [[350, 0], [350, 1360]] and r[1].hextension == 70
    # via cells drawn by our writer: exact cut, pads with the enclosures of the rules
    for name, v in VIAS.items():
        c = t.cells[name]
        cut = [s for s in c.shapes if s.ld == gds(v.cut)]
        assert len(cut) == 1 and cut[0].pts == [(-nm(v.size / 2), -nm(v.size / 2)),
                                                  (nm(v.size / 2), nm(v.size / 2))]
        assert isinstance(t.templates[name], NativeInstanceTemplate)
    via1 = t.cells["via_via1"]
    m1 = next(s for s in via1.shapes if s.ld == gds("met1"))
    assert m1.pts == [(-160, -130), (160, 130)]          # 0.085 along met1 (x), 0.055 across


def test_register_template(t):
    c = MosRow.fingers("n", 0.42, 0.15, 1).on_grid(t.track).cell()
    tm = t.register(c)
    assert t.register(c) is tm                   # once per cell
    ti = tile_info(c)
    assert tm.bbox().tolist() == [[0, 0], [nm(ti.width), nm(ti.height)]]
    assert set(tm.pins()) == set(c.pins)
    p = tm.pins()["D"]
    assert list(p.layer) == ["li1", "pin"] and p.xy.tolist() == [[nm(v) for v in c.pins["D"].box[:2]],
                                                                 [nm(v) for v in c.pins["D"].box[2:]]]


def test_export_units_labels_transforms(tmp_path, t):
    """1 laygo2 unit = 1 nm = 1 dbu; pins keep their text; MX/MY/R180 instances."""
    c = MosRow.fingers("n", 0.42, 0.15, 1).on_grid(t.track).cell()
    tm = t.register(c)
    dsn = ldb.Design("units", libname="umtile")
    dsn.append(Rect(xy=[[0, 0], [1000, 0]], layer=["met1", "drawing"], hextension=70, vextension=70))
    dsn.append(Pin(xy=[[0, -70], [1000, 70]], layer=["met1", "pin"], netname="W", name="W"))
    for i, tf in enumerate(("R0", "MX", "MY", "R180")):
        inst = tm.generate(name=f"I{i}", transform=tf)
        inst.xy = np.array([3400 * i, 3400])
        dsn.append(inst)
    lib = Library("units")
    top = to_cell(dsn, lib, t)
    path = lib.write(tmp_path / "units.gds")
    ly = kdb.Layout()
    ly.read(str(path))
    assert ly.dbu == pytest.approx(0.001)
    kc = ly.cell(top.name)
    boxes = [s.box for s in kc.shapes(ly.layer(*gds("met1"))).each() if s.is_box()]
    assert kdb.Box(-70, -70, 1070, 70) in boxes                 # 1 um wire is 1000 dbu long
    for purpose in ("pin", "label"):
        texts = [s.text for s in kc.shapes(ly.layer(*gds("met1", purpose))).each() if s.is_text()]
        assert [(x.string, x.x, x.y) for x in texts] == [("W", 500, 0)]
    # a point (1, 2) of the child through each instance: R0, MX, MY, R180
    moved = sorted((i.trans * kdb.Point(1, 2)).to_s() for i in kc.each_inst())
    assert moved == sorted(["1,3402", "3401,3398", "6799,3402", "10199,3398"])
    # laygo2's own pin bookkeeping agrees with where our writer put the shapes
    i1 = dsn.instances["I1"]                     # MX: y mirrored about the origin
    b = c.pins["D"].box
    assert np.sort(i1.pins["D"].xy, axis=0).tolist() == [[3400 + nm(b[0]), 3400 - nm(b[3])],
                                                         [3400 + nm(b[2]), 3400 - nm(b[1])]]


# ---------------------------------------------------------------- pins on tracks (no tools)

ROWS = {
    "nfet_nf3_rownets": MosRow.fingers("n", 0.84, 0.15, 3, row_nets=("G", "S")),
    "nfet_nf1": MosRow.fingers("n", 0.42, 0.15, 1),
    "nfet_stack3": MosRow.stack("n", 0.42, 0.15, 3),
    "pfet_stack2": MosRow.stack("p", 0.42, 0.15, 2),
    "pfet_shared": MosRow.shared("p", 0.55, 0.18, ("A", "M", "C"), ("G1", "G2")),
    "pfet_nf4_l0p5": MosRow.fingers("p", 1.0, 0.5, 4),
    "nfet_two_bars": MosRow.fingers("n", 0.65, 0.15, 4),
}


def _off_track(cell, grid) -> list:
    return [(n, p.box) for n, p in cell.pins.items() if on_track(grid, p.box) is None]


def _on_grid_cells(t):
    out = {f"row_{k}": r.on_grid(t.track).cell() for k, r in ROWS.items()}
    c3 = Cell3T().on_grid(t.track).cell()
    out["cell3t"] = c3
    out["colstub"] = ColumnStub.for_tile(c3).cell()
    return out


def test_every_pin_on_a_track(t):
    """Every pin of the on-grid MosRows, Cell3T and column stub has its centre
    on a point of the li1/met1 routing grid (an mcon there lands on it), and
    tile sizes are whole track multiples (so arrays and mirrors keep it)."""
    g = t.grids["route_li1_met1"]
    px, py = t.track
    for key, c in _on_grid_cells(t).items():
        assert c.pins, key
        assert _off_track(c, g) == [], key
        ti = tile_info(c)
        assert abs(ti.width / px - round(ti.width / px)) < 1e-6, (key, ti.width)
        assert abs(ti.height / py - round(ti.height / py)) < 1e-6, (key, ti.height)
        for n, p in c.pins.items():              # every li1 pin is wide enough for the mcon
            if p.layer == "li1":
                assert p.box[2] - p.box[0] >= rule("ct.1") - 1e-9 and p.box[3] - p.box[1] >= rule("ct.1") - 1e-9
    # the check discriminates: the compact primitives are off the grid
    assert _off_track(Cell3T().cell(), g)
    assert _off_track(ROWS["nfet_nf1"].cell(), g)


# ---------------------------------------------------------------- sign-off

def _routed_design(t, drop_via: bool = False):
    """Two nfets on the placement grid (I0 drives I1's gate), a p-tap strip
    abutting on the left, net N routed li1 -mcon- met1 -via- met2 -via- met1
    -mcon- li1 on the routing grids."""
    row = MosRow.fingers("n", 0.42, 0.15, 1).on_grid(t.track).cell()
    H = tile_info(row).height
    strip = TapStrip("p", H, "VSS").cell()
    trow, tstrip = t.register(row), t.register(strip)
    dsn = ldb.Design("l2route", libname="umtile")
    pg, fg = t.grids["placement"], t.grids["placement_mfg"]
    g1, g2 = t.grids["route_li1_met1"], t.grids["route_met1_met2"]
    ncol = round(tile_info(row).width / t.track[0])
    i0 = dsn.place(trow.generate(name="I0", netmap={"S": "S0", "D": "N", "G": "A"}), pg, [0, 0])
    i1 = dsn.place(trow.generate(name="I1", netmap={"S": "S1", "D": "Y", "G": "N"}), pg, [ncol, 0])
    ts = dsn.place(tstrip.generate(name="T0"), fg, [-nm(tile_info(strip).width) // 5, 0])
    # the pins are on the li1/met1 grid: laygo2 finds them as grid points
    a, b = g1.mn.center(i0.pins["D"]), g1.mn.center(i1.pins["G"])
    assert a is not None and None not in list(a) and None not in list(b)
    dsn.via(g1, a)
    dsn.via(g1, b)
    # a met2 track between the two pins, and the li1 tracks around it for the met1 legs
    p2, p1 = nm(t.pitch["met2"]), nm(t.pitch["li1"])
    m = int(g1.abs2phy[b][0] // p2)
    lo, hi = (m * p2) // p1, -(-(m * p2) // p1)
    dsn.route(g1, [a, [hi, a[1]]])
    dsn.route(g1, [[lo, b[1]], b])
    r = dsn.route(g2, [[m, a[1]], [m, b[1]]], via_tag=[True, not drop_via])
    dsn.pin("N", g2, np.array([[m, a[1]], [m, b[1]]]), netname="N")
    for inst, pn in ((i0, "G"), (i0, "S"), (i1, "S"), (i1, "D"), (ts, "VSS")):
        p = inst.pins[pn]
        dsn.append(Pin(xy=p.xy, layer=p.layer, netname=p.netname, name=f"{inst.name}_{pn}"))
    spice = schematic(dsn, t, ports=["A", "N", "Y", "S0", "S1", "VSS"],
                      nets={"I0": {"B": "VSS"}, "I1": {"B": "VSS"}})
    return dsn, spice, r


def test_laygo2_routed_design_clean_and_lvs(t):
    d = _dir("routed")
    dsn, spice, route = _routed_design(t)
    assert sum(isinstance(o, Instance) and o.cellname == "via_via1" for o in route) == 2
    assert "XI0 S0 N A VSS " in spice and "XI1 S1 Y N VSS " in spice
    lib = Library("l2route")
    top = to_cell(dsn, lib, t)
    g = lib.write(d / "l2route.gds")
    r = _signoff(g, top.name, spice, d)
    assert r.match, r.summary()
    assert len(re.findall(rf"\b{NFET}\b", r.layout_netlist.read_text())) == 1   # one cell, placed twice
    assert sorted(map(str, r.details["pins"][0])) == sorted(["A", "N", "Y", "S0", "S1", "VSS"])


def test_fault_missing_via_caught_by_lvs(t):
    """The same design with the via1 at I1's end left out: DRC-clean, LVS fails."""
    d = _dir("routed_fault")
    dsn, spice, _ = _routed_design(t, drop_via=True)
    lib = Library("l2fault")
    top = to_cell(dsn, lib, t, name="l2fault")
    g = lib.write(d / "l2fault.gds")
    r = _signoff(g, top.name, spice.replace(".subckt l2route ", ".subckt l2fault "), d)
    assert not r.match, r.summary()
    assert "net count 7 (layout) vs 6 (schematic)" in r.reason, r.summary()   # N split in two


@pytest.mark.parametrize("key", ["nfet_nf3_rownets", "pfet_stack2"])
def test_on_grid_rows_clean_and_lvs(t, key):
    from umtile.prim.tiling import array
    row = ROWS[key].on_grid(t.track)
    d = _dir(f"row_{key}")
    lib = Library(key)
    c = row.cell(lib)
    strip = TapStrip("p" if row.kind == "n" else "n", tile_info(c).height, "B")
    a = array(lib, c, 2, 2, mirror="both", taps=strip, name=f"{key}_grid2x2")
    g = lib.write(d / f"{key}.gds")
    r = _signoff(g, a.name, netlist(a), d)
    assert r.match, r.summary()


@pytest.mark.parametrize("grid", [True, False], ids=["on_grid", "compact"])
def test_array_with_row_frame_column_frame_and_ring(t, grid):
    """3T tile 4x4 + driver column (row frame) + write-driver stubs at the
    column pitch (column frame) + one p ring: clean on both decks, LVS match."""
    d = _dir(f"framed_{'grid' if grid else 'compact'}")
    lib = Library("framed")
    c3 = Cell3T().on_grid(t.track) if grid else Cell3T()
    tile = c3.cell(lib)
    top = framed_block(lib, tile, 4, 4, name=f"framed_{'grid' if grid else 'compact'}")
    stub = lib.get(ColumnStub.for_tile(tile).name)
    assert tile_info(stub).width == tile_info(tile).width                 # column pitch
    assert stub.pins["WBL"].box[0::2] == tile.pins["WBL"].box[0::2]      # bit line continues
    g = lib.write(d / f"{top.name}.gds")
    r = _signoff(g, top.name, netlist(top), d)
    assert r.match, r.summary()
    ports = set(top.params["ports"])
    assert {f"DIN_c{i}" for i in range(4)} <= ports and "WE_r0" in ports
    assert {f"WBL_c{i}" for i in range(4)} <= ports and {f"WWL_r{i}" for i in range(4)} <= ports
    text = r.layout_netlist.read_text()
    assert re.search(rf"^\.subckt {stub.name}\b", text, re.M)
    assert len(re.findall(rf"^X\S+ .* {stub.name}$", text, re.M)) == 4
