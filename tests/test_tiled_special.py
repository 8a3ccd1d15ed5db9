"""Special primitives tiled by abutment: the MiM cap (cap_mim_m3_1) and the
res_xhigh_po resistor as tiles, alone and 4x4 with ``tiling.array`` (neither
mirrors); a 4x4 MiM array stacked over a 4x4 nfet array; one deep n-well
region (one DNW, one nwell/n-tap ring) around a tiled 4x4 nfet array with
its isolated p-well body its own net.

Each case: 0 errors on Magic drc(full) and the kit's KLayout deck (feol,
beol, offgrid), LVS match (unique, pins, properties) against the netlist
built from the same placement.  Planted faults: DNW removed (body merges into
the substrate: pin mismatch), an open link in the resistor tile, a mis-sized
cap in the array netlist.  Every test writes into its own folder under
build/signoff/tests/tiled_special/."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umtile.layout.gds import Library, to_dbu
from umtile.prim.dnw import dnw_around
from umtile.prim.mos_row import MosRow
from umtile.prim.passives import MIM_TILE_MARGIN, URPM_SP, Mim, ResXhigh
from umtile.prim.tile import tile_info
from umtile.prim.tiling import array, compose, netlist
from umtile.prim.wells import TapStrip
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.tech import MIM, NFET
from umtile.tech.layers import gds

from helpers import fresh_dir

OUT = BUILD / "tests" / "tiled_special"

CAP = Mim(3.0, 2.0)
RES = ResXhigh(0.35, 4.0, 2)            # serpentine: two segments joined by li
ROW = MosRow.fingers("n", 0.84, 0.15, 3, row_nets=("G", "S"))




def _dir(name: str) -> Path:
    return fresh_dir(OUT / name)


def _write(lib: Library, top, d: Path, spice: str | None = None):
    g = lib.write(d / f"{top.name}.gds")
    sp = d / f"{top.name}.spice"
    sp.write_text(netlist(top) if spice is None else spice)
    return g, sp


def _signoff(lib: Library, top, d: Path):
    g, sp = _write(lib, top, d)
    rm = magic_drc(g, top.name, d)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, top.name, d, feol=True, beol=True, offgrid=True)
    assert rk.count == 0, rk.summary()
    r = lvs(g, top.name, sp, outdir=d)
    assert r.match, r.summary()
    pins = r.details.get("pins")
    assert pins and len(pins[0]) == len(pins[1]) == len(top.params["ports"]), r.summary()
    return r


def _n_inst(r, cell: str) -> int:
    return len(re.findall(rf"^X\S+ .* {re.escape(cell)}$", r.layout_netlist.read_text(), re.M))


def _logic(lib: Library):
    """A 4x4 nfet row array (rows mirrored) with p-tap strips, body net B."""
    c = ROW.cell(lib)
    return array(lib, c, 4, 4, mirror="rows", taps=TapStrip("p", tile_info(c).height, "B"))


def _edge_gap(cell, layer: str, purpose: str = "drawing") -> float:
    t = tile_info(cell)
    ld = gds(layer, purpose)
    gaps = []
    for s in cell.shapes:
        if s.ld != ld:
            continue
        xs = [p[0] / 1000 for p in s.pts]
        ys = [p[1] / 1000 for p in s.pts]
        gaps += [min(xs), min(ys), t.width - max(xs), t.height - max(ys)]
    assert gaps, f"no {layer} in {cell.name}"
    return round(min(gaps), 6)


# ---------------------------------------------------------------- no tools

def test_tiles_structure():
    cap = CAP.tile()
    t = tile_info(cap)
    assert t.pins == {"c0": "local", "c1": "global"} and not (t.mirror_rows or t.mirror_cols)
    assert _edge_gap(cap, "capm") >= MIM_TILE_MARGIN >= 0.84 / 2      # capm.2a across tiles
    assert _edge_gap(cap, "met3") == 0                                # bottom plates join
    res = RES.tile()
    t = tile_info(res)
    assert t.pins == {"r0": "local", "r1": "local", "sub": "global"}
    assert _edge_gap(res, "urpm") >= URPM_SP / 2 - 1e-9               # urpm.2 across tiles
    assert _edge_gap(res, "psdm") == 0                                # implant fills the tile
    assert Mim.for_pitch(t.width, t.height).tile().params["tile"].width == pytest.approx(t.width)
    lib = Library("s")
    a = array(lib, CAP.tile(lib), 4, 4)
    sp = tile_info(a).spice
    assert sp.count(f" {CAP.tile_name}\n") == 16 and "X_r3_c2 c0_r3_c2 c1 " in sp
    assert len(a.params["ports"]) == 17                              # 16 top plates + c1


# ---------------------------------------------------------------- MiM cap

def test_mim_tile_alone():
    d = _dir("mim_alone")
    lib = Library("mim1")
    top = array(lib, CAP.tile(lib), 1, 1, name="mim_tile_alone")
    r = _signoff(lib, top, d)
    text = r.layout_netlist.read_text()
    assert re.search(rf"^X\S* c0 c1 {MIM} .*l=2 w=3", text, re.M), text


def test_mim_4x4():
    d = _dir("mim_4x4")
    lib = Library("mim4")
    top = array(lib, CAP.tile(lib), 4, 4)
    r = _signoff(lib, top, d)
    assert _n_inst(r, CAP.tile_name) == 16                 # hierarchical: one cap, 16 places


def test_mim_4x4_over_nfet_4x4():
    """One cap per nfet tile, same pitch, stacked over the nfet array (met3/
    met4 over li): both decks clean, one LVS of the combined block."""
    d = _dir("mim_over_logic")
    lib = Library("mimlogic")
    logic = _logic(lib)
    lt = tile_info(ROW.cell(lib))
    cap = Mim.for_pitch(lt.width, lt.height)
    caps = array(lib, cap.tile(lib), 4, 4)
    x0 = tile_info(logic).extra["x"][0]                   # first nfet column (after the tap strip)
    cb, lb = caps.bbox(), logic.bbox()
    assert lb[0] <= x0 + cb[0] and x0 + cb[2] <= lb[2] and lb[1] <= cb[1] and cb[3] <= lb[3]
    top = compose(lib, "mim4x4_over_nfet4x4", [(logic, 0, 0), (caps, x0, 0)])
    r = _signoff(lib, top, d)
    assert _n_inst(r, cap.tile_name) == 16 and _n_inst(r, ROW.name) == 16


def test_fault_missized_cap_in_array_is_property_error():
    d = _dir("fault_cap_size")
    lib = Library("mimbad")
    top = array(lib, CAP.tile(lib), 4, 4)
    bad = netlist(top).replace(f"w={CAP.w:g} l={CAP.l:g}", f"w={CAP.w * 1.1:g} l={CAP.l:g}")
    assert bad != netlist(top)
    g, sp = _write(lib, top, d, spice=bad)
    r = lvs(g, top.name, sp, outdir=d)
    assert not r.match and "property" in r.reason, r.summary()


# ---------------------------------------------------------------- res_xhigh_po

def test_res_tile_alone():
    d = _dir("res_alone")
    lib = Library("res1")
    top = array(lib, RES.tile(lib), 1, 1, name="res_tile_alone")
    r = _signoff(lib, top, d)
    lines = [ln for ln in r.layout_netlist.read_text().splitlines() if RES.model in ln]
    assert len(lines) == RES.nseg                                   # series segments
    assert sum(float(re.search(r"l=([0-9.]+)", ln).group(1)) for ln in lines) == pytest.approx(RES.l)


def test_res_4x4():
    d = _dir("res_4x4")
    lib = Library("res4")
    top = array(lib, RES.tile(lib), 4, 4)
    r = _signoff(lib, top, d)
    assert _n_inst(r, RES.tile_name) == 16


def test_fault_open_link_in_res_tile_caught():
    d = _dir("fault_res_open")
    lib = Library("resbad")
    t = RES.tile(lib)
    x0, y0, x1, y1 = t.params["links"][0]
    key = [(to_dbu(x0), to_dbu(y0)), (to_dbu(x1), to_dbu(y1))]
    n = len(t.shapes)
    t.shapes = [s for s in t.shapes if not (s.ld == gds("li1") and s.pts == key)]
    assert len(t.shapes) == n - 1
    top = array(lib, t, 4, 4)
    g, sp = _write(lib, top, d)
    assert magic_drc(g, top.name, d).count == 0            # still clean, but open in 16 tiles
    r = lvs(g, top.name, sp, outdir=d)
    assert not r.match, r.summary()
    # schematic: netgen merges each tile's two series segments (3 nets per
    # tile); layout: the open leaves both segments with a dangling end (5)
    assert "net count 65 (layout) vs 33 (schematic)" in r.reason, r.summary()


# ---------------------------------------------------------------- deep n-well

def test_dnw_region_around_nfet_4x4():
    d = _dir("dnw_4x4")
    lib = Library("dnw4")
    top = dnw_around(lib, _logic(lib))
    shapes = [s for s in top.shapes if s.ld == gds("dnwell")]
    assert len(shapes) == 1                                  # one DNW for the whole array
    r = _signoff(lib, top, d)
    assert _n_inst(r, ROW.name) == 16
    text = r.layout_netlist.read_text()
    m = re.search(rf"^\.subckt {re.escape(top.name)} (.*?)\n(?!\+)", text, re.M | re.S)
    pins = m.group(1).replace("\n+", " ").split()
    assert {"B", "NW", "SUB"} <= set(pins), pins             # body apart from NW and SUB
    assert len(re.findall(rf"\b{NFET}\b", text)) == 3        # the row tile, extracted once


def test_fault_dnw_removed_body_merges_into_substrate():
    d = _dir("fault_no_dnw")
    lib = Library("nodnw")
    top = dnw_around(lib, _logic(lib), dnw=False)
    good = netlist(top)                                      # schematic: B and SUB apart
    g, sp = _write(lib, top, d, spice=good)
    assert magic_drc(g, top.name, d).count == 0
    r = lvs(g, top.name, sp, outdir=d)
    assert not r.match and "pin" in r.reason, r.summary()
    lay = r.details["pins"][0]
    assert "SUB" not in lay and "B" in lay, lay              # one net now
