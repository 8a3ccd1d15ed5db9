"""Special primitives: deep n-well region, MiM capacitor, xhigh_po resistor.

Each is DRC-clean on Magic drc(full) and the kit's KLayout deck (feol, beol,
offgrid) and LVS-matched (unique match, pins, properties); planted faults are
caught; PEX makes the substrate a port and refuses extresist hazards.
Every test writes into its own folder under build/signoff/tests/special/."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from umtile.layout.gds import Cell, Library, to_dbu
from umtile.prim.dnw import DnwRegion
from umtile.prim.nmos import Mos
from umtile.prim.passives import Mim, ResXhigh
from umtile.signoff import SignoffError
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_drc, magic_drc
from umtile.signoff.lvs import lvs
from umtile.signoff.pex import extresist_hazards, pex
from umtile.tech.layers import gds

from helpers import fresh_dir

OUT = BUILD / "tests" / "special"




def _dir(name: str) -> Path:
    return fresh_dir(OUT / name)


def _write(dev, d: Path, spice: str | None = None, edit=None, name: str | None = None):
    name = name or dev.name
    lib = Library(name)
    c = lib.cached(name, dev.draw)
    if edit:
        edit(c)
    g = lib.write(d / f"{name}.gds")
    sp = d / f"{name}.spice"
    sp.write_text(spice if spice is not None else dev.spice(name=name))
    return g, sp


def _drop(c: Cell, layer: str, box) -> None:
    """Remove the one drawn rectangle ``box`` on ``layer`` from cell c."""
    key = [(to_dbu(box[0]), to_dbu(box[1])), (to_dbu(box[2]), to_dbu(box[3]))]
    ld = gds(layer)
    n = len(c.shapes)
    c.shapes = [s for s in c.shapes if not (s.ld == ld and s.pts == key)]
    assert len(c.shapes) == n - 1, f"no {layer} rect {box} in {c.name}"


def _clean(g, cell, d):
    rm = magic_drc(g, cell, d)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True)
    assert rk.count == 0, rk.summary()


def _subckt_pins(text: str, cell: str) -> list[str]:
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", text, re.M)
    assert m, text
    return m.group(1).split()


DNW = DnwRegion((Mos("n", 0.42, 0.15, 1), Mos("n", 1.0, 0.5, 2)))
MIM = Mim(5.0, 3.0)
RES = [ResXhigh(0.35, 2.5, 1), ResXhigh(0.35, 10.0, 2)]


# ------------------------------------------------------------------ clean + LVS

def test_dnw_region_clean_and_isolated_body():
    d = _dir("dnw")
    g, sp = _write(DNW, d)
    _clean(g, DNW.name, d)
    r = lvs(g, DNW.name, sp, outdir=d)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    assert set(_subckt_pins(text, DNW.name)) == set(DNW.pins), text
    devs = [ln.split() for ln in text.splitlines() if "sky130_fd_pr__nfet_01v8" in ln]
    assert len(devs) == 3 and all(t[4] == "PW" for t in devs), text   # body = isolated p-well


def test_mim_clean():
    d = _dir("mim")
    g, sp = _write(MIM, d)
    _clean(g, MIM.name, d)
    r = lvs(g, MIM.name, sp, outdir=d)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    assert re.search(r"^X\S* c0 c1 sky130_fd_pr__cap_mim_m3_1 .*l=3 w=5", text, re.M), text


@pytest.mark.parametrize("res", RES, ids=lambda r: r.name)
def test_res_xhigh_clean(res):
    d = _dir(res.name)
    g, sp = _write(res, d)
    _clean(g, res.name, d)
    r = lvs(g, res.name, sp, outdir=d)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    lines = [ln for ln in text.splitlines() if res.model in ln]
    assert len(lines) == res.nseg, text                      # one device per segment
    total = sum(float(re.search(r"l=([0-9.]+)", ln).group(1)) for ln in lines)
    assert total == pytest.approx(res.l), text               # extracted l = poly_rs length


def test_mim_over_logic():
    """The cap on met3/met4 over an nfet (li/poly below): both decks clean, LVS match."""
    d = _dir("mim_over_nfet")
    m, cap = Mos("n", 1.0, 0.15, 2), Mim(4.0, 3.0)
    lib = Library("mim_over_nfet")
    top = lib.new_cell("mim_over_nfet")
    for dev, (ox, oy) in ((m, (0, 0)), (cap, (0.5, -0.5))):
        ch = dev.cell(lib)
        top.place(ch, ox, oy)
        for p in ch.pins.values():
            x0, y0, x1, y1 = p.box
            top.pin(p.name, p.layer, (x0 + ox, y0 + oy, x1 + ox, y1 + oy), draw=False)
    g = lib.write(d / "mim_over_nfet.gds")
    sp = d / "mim_over_nfet.spice"
    sp.write_text(m.spice() + cap.spice() + ".subckt mim_over_nfet D G S B c0 c1\n"
                  f"X1 D G S B {m.name}\nX2 c0 c1 {cap.name}\n.ends\n")
    _clean(g, "mim_over_nfet", d)
    r = lvs(g, "mim_over_nfet", sp, outdir=d)
    assert r.match, r.summary()


# ------------------------------------------------------------------ planted faults

def test_fault_dnw_removed_body_merges_into_substrate():
    bad = DnwRegion(DNW.devices, dnw=False)
    d = _dir("fault_no_dnw")
    g, sp = _write(bad, d, spice=DNW.spice(name=bad.name))
    r = lvs(g, bad.name, sp, outdir=d)
    assert not r.match, r.summary()
    pins = _subckt_pins(r.layout_netlist.read_text(), bad.name)
    assert "PW" in pins and "SUB" not in pins, pins            # one net now
    assert "pin" in r.reason, r.summary()


def test_fault_open_wire_caught():
    res = RES[1]                                   # serpentine: cut the li link
    d = _dir("fault_open")
    g, sp = _write(res, d, edit=lambda c: _drop(c, "li1", c.params["links"][0]))
    r = lvs(g, res.name, sp, outdir=d)
    assert not r.match, r.summary()
    assert "net count" in r.reason, r.summary()


def test_fault_missized_resistor_is_property_error():
    res = RES[1]
    d = _dir("fault_res_size")
    g, sp = _write(res, d, spice=res.spice(l_netlist=res.l * 1.1))
    r = lvs(g, res.name, sp, outdir=d)
    assert not r.match and "property" in r.reason, r.summary()


def test_fault_missized_cap_is_property_error():
    d = _dir("fault_cap_size")
    g, sp = _write(MIM, d, spice=MIM.spice(w_netlist=MIM.w * 1.1))
    r = lvs(g, MIM.name, sp, outdir=d)
    assert not r.match and "property" in r.reason, r.summary()


# ------------------------------------------------------------------ PEX substrate port

def test_pex_substrate_is_a_port():
    d = _dir("pex_mim")
    g, _ = _write(MIM, d)
    r = pex(g, MIM.name, d)
    text = r.netlist.read_text()
    assert r.substrate == "VSUBS" and r.substrate_added, r.summary()
    assert _subckt_pins(text, MIM.name)[-1] == "VSUBS", text
    assert re.search(r"^C\S* c[01] VSUBS ", text, re.M), text
    r0 = pex(g, MIM.name, d, sub_port=None)                 # Magic's own: internal
    assert "VSUBS" not in _subckt_pins(r0.netlist.read_text(), MIM.name)
    # labelled substrate (DNW region: the SUB tap) is kept as it is
    d2 = _dir("pex_dnw")
    g2, _ = _write(DNW, d2)
    r2 = pex(g2, DNW.name, d2, rc=True)
    assert r2.substrate == "SUB" and not r2.substrate_added and r2.n_res > 0, r2.summary()
    assert set(_subckt_pins(r2.netlist.read_text(), DNW.name)) == set(DNW.pins)


def test_pex_rc_refuses_two_ports_on_one_net():
    d = _dir("pex_twoport")
    lib = Library("twoport")
    c = lib.new_cell("twoport")
    MIM.draw(c)
    c.pin("c0b", "met4", (MIM.w - 1.0, MIM.l - 1.0, MIM.w, MIM.l), draw=False)   # second pin on c0
    g = lib.write(d / "twoport.gds")
    with pytest.raises(SignoffError, match="c0b"):
        pex(g, "twoport", d, rc=True)
    block, _ = extresist_hazards(d / "ext_pex" / "twoport.ext")
    assert block
    r = pex(g, "twoport", d)                                  # C-only extraction is fine
    assert r.n_devices == 1
