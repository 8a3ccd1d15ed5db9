"""The logic-rule 6T cell (issue 4): netlist and layout from one parameter
set, sign-off of the cell (a mirrored pair with its tap strips) and of the
16x16 array with one ring (Magic drc(full) and KLayout sky130A_mr.drc: 0;
LVS: unique match, pins, properties), a planted layout fault LVS must catch,
and the benches (short form) with results that make sense.
Sign-off outputs go to build/signoff/tests/sram6t/<test>/."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umtile import sim
from umtile.cells import sram6t_bench
from umtile.cells.sram6t import SRAM6T, SramTapStrip, bank, schematic, with_taps
from umtile.layout.gds import Library, to_dbu
from umtile.prim.tile import tile_info
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.tech import NFET, PFET
from umtile.tech.layers import gds

from helpers import fresh_dir

OUT = BUILD / "tests" / "sram6t"
HAND_AREA = 7.2          # spec row cell_area_6t, hand estimate (um2)




def _dir(name: str) -> Path:
    return fresh_dir(OUT / name)


def _signoff(lib: Library, top, d: Path):
    g = lib.write(d / f"{top.name}.gds")
    rm = magic_drc(g, top.name, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, top.name, d, record=True)
    assert rk.count == 0, rk.summary()
    sp = d / f"{top.name}.spice"
    sp.write_text(schematic(top))
    r = lvs(g, top.name, sp, outdir=d, record=True)
    assert r.match, r.summary()
    return g, r


# ---------------------------------------------------------------- no tools

def test_netlist_and_sizing_from_parameters():
    s = SRAM6T()
    sp = s.spice("c")
    assert sp.splitlines()[0] == ".subckt c WL BL BLB VDD VSS"
    assert sp.count(NFET) == 4 and sp.count(PFET) == 2
    assert "XAX1 BL WL Q VSS" in sp and "XAX2 BLB WL QB VSS" in sp
    assert "XPU1 Q QB VDD VDD" in sp and "XPD2 QB Q VSS VSS" in sp
    assert 1.5 <= s.cell_ratio <= 2.0            # read stability
    half = s.half_spice()
    assert half.count(NFET) == 2 and half.count(PFET) == 1
    with pytest.raises(ValueError):
        SRAM6T(w_pd=0.64).plan()                  # one straight n diffusion


def test_tile_pitch_pins_and_area():
    s = SRAM6T()
    lib = Library("t")
    c = s.cell(lib)
    t = tile_info(c)
    w, h = s.pitch
    assert (t.width, t.height) == (w, h)
    assert s.area == pytest.approx(w * h) and s.area < HAND_AREA
    assert t.pins == {"WL": "row", "BL": "col", "BLB": "col", "VDD": "global", "VSS": "global"}
    assert c.pins["WL"].layer == "met1" and c.pins["BL"].layer == "met2"
    x0, y0, x1, y1 = c.pins["WL"].box                         # WL crosses the tile
    assert x0 == 0 and x1 == pytest.approx(w) and (y1 - y0) < 0.5
    for k in ("BL", "BLB"):                                     # bit lines run top to bottom
        b = c.pins[k].box
        assert b[1] == 0 and b[3] == pytest.approx(h) and b[2] - b[0] < 0.5
    strip = SramTapStrip(s).cell(lib)
    assert tile_info(strip).height == h


# ---------------------------------------------------------------- sign-off

def test_cell_clean_and_lvs():
    """The cell as a mirrored pair (the tiling unit) with its two tap strips."""
    d = _dir("cell")
    lib = Library("c")
    top = with_taps(lib, SRAM6T(), 2, 1, name="sram6t_pair")
    _, r = _signoff(lib, top, d)
    text = r.layout_netlist.read_text()
    name = SRAM6T().name
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert m and sorted(m.group(1).split()) == sorted(SRAM6T.PORTS)   # bodies tied in the cell
    body = text[m.end():text.index(".ends", m.end())]
    assert len(re.findall(NFET + r"\b", body)) == 4 and len(re.findall(PFET + r"\b", body)) == 2
    assert "l=0.23" in body and "l=0.15" in body


def test_array_16x16_ring_clean_and_lvs():
    d = _dir("array")
    lib = Library("a")
    top = bank(lib, 16, 16)
    _, r = _signoff(lib, top, d)
    text = r.layout_netlist.read_text()
    name = SRAM6T().name
    assert len(re.findall(rf"^X\S+ .* {name}$", text, re.M)) == 256   # hierarchical
    ports = set(top.params["ports"])
    assert {f"WL_r{i}" for i in range(16)} <= ports
    assert {f"BL_c{i}" for i in range(16)} <= ports and {f"BLB_c{i}" for i in range(16)} <= ports
    assert {"VDD", "VSS"} <= ports and len(ports) == 50
    assert len(r.details["pins"][0]) == 50


def test_fault_access_device_missized_in_layout():
    """AX1's gate drawn 0.19 um instead of 0.23 in the layout only: still
    DRC-clean, and LVS fails on properties."""
    d = _dir("fault_ax")
    lib = Library("f")
    s = SRAM6T()
    c = s.cell(lib)
    x0, y0, x1, y1 = tile_info(c).extra["ax_poly"]["AX1"]
    pts = [(to_dbu(x0), to_dbu(y0)), (to_dbu(x1), to_dbu(y1))]
    shape = next(sh for sh in c.shapes if sh.ld == gds("poly") and sh.pts == pts)
    c.shapes.remove(shape)
    c.rect("poly", x0 + 0.02, y0, x1 - 0.02, y1)
    top = with_taps(lib, s, 2, 1, name="sram6t_fault", cell=c)
    g = lib.write(d / "fault.gds")
    assert magic_drc(g, top.name, d).count == 0
    sp = d / "fault.spice"
    sp.write_text(schematic(top))
    r = lvs(g, top.name, sp, outdir=d)
    assert not r.match and "property errors" in r.reason, r.summary()
    assert "l=0.19" in r.layout_netlist.read_text()


# ---------------------------------------------------------------- benches

@pytest.fixture(scope="module")
def bench():
    out = sram6t_bench.run("short", "schematic", mc_n=8)
    assert not out["failures"], out["failures"]
    return out


def test_benches_over_corners(bench):
    t = bench["table"]
    for c in ("tt", "ss", "ff"):
        for temp in (27.0, 85.0):
            snm = t[("snm", c, temp)]
            assert snm["hold_snm_mv"] > snm["read_snm_mv"] > 0.1 * 1800, (c, temp, snm)
            w = t[("write", c, temp)]
            assert w["flipped"] == 1 and 0 < w["wm_mv"] < 1800, (c, temp, w)
            rd = t[("read_current", c, temp)]
            assert rd["iread_ua"] > 10 and 0 < rd["vq_read_mv"] < 600, (c, temp, rd)   # read bump below the trip point
            assert rd["ileak_pa"] > 0
            assert 0 < rd["pu_ax_ratio"] < 1, (c, temp, rd)        # writability
    # fast corners: more read current; hot: more leakage
    assert t[("read_current", "ff", 27.0)]["iread_ua"] > t[("read_current", "ss", 27.0)]["iread_ua"]
    assert t[("read_current", "tt", 85.0)]["ileak_pa"] > t[("read_current", "tt", 27.0)]["ileak_pa"]


def test_monte_carlo_and_saved_points(bench):
    mc = bench["mc"]
    assert mc["n"] == 8 and not mc["failures"] and mc["sigma"] > 0
    assert 0 < mc["worst"] <= mc["mean"]
    assert mc["section"] == "tt_mm" and mc["seed"] == 1
    area = sim.load("cells/cell_area_6t")["points"]
    assert len(area) == 1 and area[0]["corner"] == "tt" and area[0]["temp"] == 27
    assert area[0]["view"] == "schematic" and area[0]["value"] == pytest.approx(SRAM6T().area)
    for name in ("hold_snm", "read_snm", "write_margin", "read_current"):
        pts = [p for p in sim.load(f"sram6t/{name}")["points"] if p["view"] == "schematic"]
        assert {(p["corner"], p["temp"]) for p in pts} == {(c, t) for c in ("tt", "ss", "ff")
                                                          for t in (27.0, 85.0)}, name


def test_fault_strong_pullup_fails_to_write(tmp_path):
    """Planted fault: a pull-up three times wider than the access device (and
    a long access gate) - the bit line can no longer flip the cell."""
    net = SRAM6T(w_pu=1.5, l_ax=0.5).write_spice(tmp_path / "strong_pu.spice")
    r = sim.run(sim.Job("sram6t/write.sp", "tt", 27.0, includes=[str(net)], tag="fault_pu"))
    assert r.ok, r.error
    assert r.measures["flipped"] == 0 and "wm_mv" not in r.measures, r.measures
    good = sim.run(sim.Job("sram6t/write.sp", "tt", 27.0,
                           includes=[str(sram6t_bench.schematic_netlist())], tag="fault_pu_ref"))
    assert good.ok and good.measures["flipped"] == 1 and good.measures["wm_mv"] > 0
