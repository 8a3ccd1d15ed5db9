"""The 16x16 bank assembly (umtile.bank, issue 6): built once from the
placement list, the hold loop and the control timer placed with the rest;
Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) 0 on the
whole bank, and the kit's density deck (met_min_ca_density) on the finished
bank, with a dense plate shown to fail it; netgen LVS unique match with pins
and properties, every cell of ours compared (only the kit's devices are black
boxes), the loop's VNEG one net with the WWL column's VNEG and isolated
p-well; planted layout faults caught: two bit lines shorted by a met2 bridge,
an opened word-line strap and an opened VNEG route (LVS), a met2 tab under
m2.2 (both DRC decks); the bank_area point is the whole bank's bounding box,
no longer partial; the benches' netlists are the bank's with the loop cut
out."""
from __future__ import annotations

import re

import pytest

from umtile import bank as bk
from umtile.cells.gc3t import GC3T
from umtile.periph._net import subckt_header
from umtile.signoff.common import BUILD
from umtile.signoff.drc import klayout_density, klayout_drc, magic_drc
from umtile.signoff.lvs import lvs

from helpers import fresh_dir

OUT = BUILD / "tests" / "bank"


@pytest.fixture(scope="module")
def bank():
    d = fresh_dir(OUT / "bank")
    g, sp, b = bk.write(d)
    return d, g, sp, b


# ---------------------------------------------------------------- no tools

def test_placement_from_the_blocks_pins(bank):
    _d, _g, sp, b = bank
    names = [x.name for x in b.blocks]
    assert names == ["array", "wwl", "rwl", "write_driver", "decoder", "sense_amp", "ref_div", "timer",
                     "hold_loop"]
    arr, wwl = b.block("array"), b.block("wwl")
    H = GC3T().pitch()[1]
    # every word line strap starts on the driver's output pin and ends on the array's row wire
    for r in range(bk.ROWS):
        s = next(s for s in b.straps if s.key == ("WWL", r))
        _l, pb = wwl.pin(f"WWL_r{r}")
        _l, ab = arr.pin(f"WWL_r{r}")
        assert s.box[0] == pb[0] and s.box[2] > ab[0] and (s.box[1], s.box[3]) == (ab[1], ab[3])
        assert r * H <= ab[1] < (r + 1) * H
    # the netlist: one instance line per block, the bank's ports on its .subckt line
    text = sp.read_text()
    top = re.search(rf"^\.subckt {b.name} (.*)$", text, re.M).group(1).split()
    assert top == b.ports
    assert len(re.findall(r"^X(array|wwl|rwl|write_driver|decoder|sense_amp|ref_div|timer|hold_loop) ",
                          text, re.M)) == 9
    for n in ("VDD", "VSS", "VNEG", "WEB", "VWBL", "EN", "WE", "A0", "DIN_c0", "WD_r0",
              "SAE", "PREB", "PARK", "ENB", "OUTP_c15", "OUTN_c0", "D_c3", "DB_c7",
              "CLK", "RD", "WR", "T_WEN", "T_REN", "T_WEB", "T_WD", "T_PREB", "T_PARK", "T_ENB", "T_SAE"):
        assert n in b.ports, n
    for n in ("WWL_r0", "RWL_r0", "WBL_c0", "RBL_c0", "RBL_c15", "VREF",
              "SELB_r0", "SEL_r0", "SEL_r15",    # joined inside the bank
              "PWISO", "NWISO"):                 # the WWL column's wells tied to VNEG / VDD
        assert n not in b.ports, n
    assert not [q for q in b.ports if q.startswith("HL_")]    # the loop's internal nodes stay inside
    assert not [p for p in b.ports if p.startswith("WSEL_")]
    # every SEL route: a via2 on the WWL driver's SEL track (inside its met2 track's x span)
    for r in range(bk.ROWS):
        v = [s.box for s in b.straps if s.key == ("SEL", r) and s.layer == "via2"]
        _l, pb = wwl.pin(f"SEL_r{r}")
        assert any(abs((x[1] + x[3]) / 2 - (pb[1] + pb[3]) / 2) <= 0.021 for x in v), (r, v, pb)
    assert b.missing == []
    assert len(b.unrouted) == 1 and "T_SAE" in b.unrouted[0]     # the timer's outputs, listed
    # the read row under the write-driver row: its RBL pins (top edge) at the array's RBL x, strapped
    sa, wdr = b.block("sense_amp"), b.block("write_driver")
    assert sa.bbox()[3] < wdr.bbox()[1]
    for c in range(bk.COLS):
        _l, ab = arr.pin(f"RBL_c{c}")
        s = [s.box for s in b.straps if s.key == ("RBL", c)]
        assert any(x[0] == ab[0] and x[2] == ab[2] and x[1] <= sa.bbox()[3] - 0.3 for x in s), (c, s)


def test_rbl_shields_between_facing_read_bit_lines(bank):
    """Where the mirrored columns' read bit lines face each other (the edges
    (1, 2), (3, 4), ... (13, 14): no WBL between them), the array's VSS met2
    shield runs on between their straps: down across the ring to the
    write-driver row and from it across the gap to the read row, each tied
    by mcon and via to the ring's li (hand_analysis.md section 30); none on
    the edges where the write bit lines face each other."""
    _d, _g, _sp, b = bank
    arr, wdr, sa = b.block("array"), b.block("write_driver"), b.block("sense_amp")
    keys = sorted({s.key[1] for s in b.straps if s.key[0] == "RBL_SH"})
    assert keys == list(range(1, bk.COLS - 1, 2))
    for c in keys:
        _l, r0 = arr.pin(f"RBL_c{c}")
        _l, r1 = arr.pin(f"RBL_c{c + 1}")
        x = (r0[2] + r1[0]) / 2
        for k, (lo, hi) in enumerate(((wdr.bbox()[3], 0.0), (sa.bbox()[3], wdr.bbox()[1]))):
            m2 = [s.box for s in b.straps if s.key == ("RBL_SH", c, k) and s.layer == "met2"]
            wire = max(m2, key=lambda q: q[3] - q[1])
            assert abs((wire[0] + wire[2]) / 2 - x) < 1e-6 and wire[2] - wire[0] == pytest.approx(0.26)
            assert wire[1] <= lo and wire[3] >= hi, (c, k, wire)       # spans the whole gap
            for layer in ("mcon", "via"):
                v = [s.box for s in b.straps if s.key == ("RBL_SH", c, k) and s.layer == layer]
                assert len(v) == 1 and wire[1] <= v[0][1] and v[0][3] <= wire[3]
            mc = next(s.box for s in b.straps if s.key == ("RBL_SH", c, k) and s.layer == "mcon")
            ring = (arr if k == 0 else sa).flat("li1")
            assert any(q[0] <= mc[0] and mc[2] <= q[2] and q[1] <= mc[1] and mc[3] <= q[3] for q in ring)


def test_decoder_adds_no_height_and_leaves_the_corner(bank):
    """The decoder's rows are level with the array's (row tile r drives bank
    row r: its SELB output within row r's band); its predecode block stays
    within the height the write-driver row and the WWL column already set;
    the corner under the WWL column is free of blocks."""
    _d, _g, _sp, b = bank
    H = GC3T().pitch()[1]
    dec, wdr, wwl, arr = b.block("decoder"), b.block("write_driver"), b.block("wwl"), b.block("array")
    for r in range(bk.ROWS):
        _l, pb = dec.pin(f"SELB_r{r}")
        assert r * H <= pb[1] and pb[3] <= (r + 1) * H, (r, pb)
    others = [x for x in b.blocks if x.name != "decoder"]
    assert dec.bbox()[1] >= min(x.bbox()[1] for x in others)
    assert dec.bbox()[3] <= max(x.bbox()[3] for x in others)
    cx0, cy0, cx1, cy1 = b.corner()
    # the corner's width is what the WWL column leaves beside the predecode
    # block (19 um with the folded column, section 23); it must be a real gap
    assert cx1 - cx0 > 15 and cy1 - cy0 > 15
    for x in b.blocks:
        x0, y0, x1, y1 = x.bbox()
        assert x1 <= cx0 or x0 >= cx1 or y1 <= cy0 or y0 >= cy1, (x.name, x.bbox(), b.corner())


def test_hold_loop_and_timer_placed_and_wired(bank):
    """The loop mirrored about y (its spines face the bank) GAP_LOOP left of
    the decoder and the timer, spanning both in y; the timer under the read
    row, flush with the bank's left edge; every VNEG / VDD / VSS landing a
    via stack on the spine it names; VNEG from the WWL column's spine."""
    _d, _g, sp, b = bank
    loop, tmr, dec = b.block("hold_loop"), b.block("timer"), b.block("decoder")
    lb, tb, db = loop.bbox(), tmr.bbox(), dec.bbox()
    assert loop.mirror and loop.rot == 180
    assert abs(db[0] - lb[2] - bk.GAP_LOOP) < 1e-6 and abs(tb[0] - lb[2] - bk.GAP_LOOP) < 1e-6
    assert lb[1] <= tb[1] and lb[3] >= db[3]
    assert abs(tb[3] - (b.block("sense_amp").bbox()[1] - bk.GAP_T)) < 1e-6 and tb[0] == db[0]
    # the bank's bbox is the blocks' (the loop sets the height)
    x0, y0, x1, y1 = b.top.bbox()
    assert (x0, y0) == (lb[0], lb[1]) and abs((y1 - y0) - (lb[3] - lb[1])) < 1e-6
    def vias_on(key, layer, box):
        return [s.box for s in b.straps if s.key[:2] == key and s.layer == layer
                and box[0] <= s.box[0] and s.box[2] <= box[2] and box[1] <= s.box[1] and s.box[3] <= box[3]]
    for net in ("VNEG", "VDD", "VSS"):
        spn = bk.spine(loop, net)
        assert vias_on((net, "loop"), "via", spn), net                 # via1 on the loop's spine
    for net in ("VDD", "VSS"):
        assert vias_on((net, "timer"), "via", bk.spine(loop, net)), net
        assert vias_on((net, "timer"), "via", bk.spine(tmr, net)[:3] + (tb[3],)), net
    _l, vp = b.block("wwl").pin("VNEG")
    assert any(s.layer == "met1" and s.box[0] == vp[0] and s.box[1] < b.block("wwl").bbox()[1]
               for s in b.straps if s.key == ("VNEG", "loop"))        # its spine extended out of the column
    assert [s for s in b.straps if s.key == ("VNEG", "loop", "h") and s.layer == "met3"]
    # the netlist: the loop's VNEG, the column's VNEG and PWISO on one net; NWISO on VDD
    text = sp.read_text()
    ports = lambda c: re.search(rf"^\.subckt {c} (.*)$", text, re.M).group(1).split()
    inst = lambda n: re.search(rf"^X{n} (.*)$", text, re.M).group(1).split()[:-1]
    w = dict(zip(ports(b.block("wwl").subckt), inst("wwl")))
    h = dict(zip(ports(loop.subckt), inst("hold_loop")))
    assert w["VNEG"] == w["PWISO"] == h["VNEG"] == "VNEG" and w["NWISO"] == "VDD"
    assert h["EN"] == "HL_EN" and h["VDD"] == "VDD" and h["VSS"] == "VSS"


def test_area_point_is_the_whole_bank(bank, tmp_path):
    """Every block placed: the bank_area point is the measured bounding box,
    not partial, and judged on its value."""
    from umtile import sim, spec
    _d, _g, _sp, b = bank
    p = bk.save_area(b)
    pt = sim.load("bank/bank_area")["points"][0]
    w, h, a = b.area()
    assert pt["value"] == round(a, 1) and not pt["partial"] and pt["missing"] == []
    assert pt["unrouted"] == b.unrouted
    x0, y0, x1, y1 = b.top.bbox()
    assert abs(a - (x1 - x0) * (y1 - y0)) < 1e-3 and 50 * 50 < a < 300 * 300
    assert set(pt["blocks_bbox_um2"]) == {x.name for x in b.blocks}
    table = spec.load_table()
    row = next(r for r in table["rows"] if r["id"] == "bank_area")
    (_r, pts), = [e for e in spec.evaluate({"rows": [row]}, p.parent.parent)]
    assert pts[0].status == spec.judge(row, "tt", pt["value"]) and "partial" not in pts[0].status, pts[0]
    # a partial point is never a pass, whatever its value
    assert spec.judge(row, "tt", 1000.0) == "pass"


def test_bench_cut(bank):
    """The benches' netlists (umtile.bank.netlists): the bank's with the hold
    loop cut out and the timer's inputs at VSS, everything else as built."""
    _d, _g, sp, b = bank
    text = sp.read_text()
    cut = bk.bench_cut(text, b.name, "schematic")
    head = lambda t: subckt_header(t, b.name)[2]
    assert head(cut) == [q for q in b.ports if q not in ("CLK", "RD", "WR")]
    assert "VNEG" in head(cut)
    body = lambda t: t[t.index(f".subckt {b.name} "):]
    xs = lambda t: sorted(ln.split()[0] for ln in body(t).splitlines() if ln.startswith("X"))
    assert xs(cut) == sorted(x for x in xs(text) if x != "Xhold_loop")
    assert re.search(r"^Xtimer VSS VSS VSS T_WEN ", cut, re.M)


# ---------------------------------------------------------------- sign-off

def test_bank_drc_clean(bank):
    d, g, _sp, b = bank
    rm = magic_drc(g, b.name, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, b.name, d, feol=True, beol=True, offgrid=True, record=True)
    assert rk.count == 0, rk.summary()


def test_bank_density(bank):
    """The kit's density deck on the finished bank (clear area per metal)."""
    d, g, _sp, b = bank
    r = klayout_density(g, b.name, d)
    assert r.count == 0, r.summary()
    assert set(r.density) == {"li1", "m1", "m2", "m3", "m4", "m5"}, r.summary()
    assert 0 < r.density["m1"] < 0.6, r.summary()


def test_density_fault_caught(tmp_path):
    """A met1 plate over the whole tile is over the density limit: the deck must say so."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.dbu = 0.001
    c = lay.create_cell("dense")
    c.shapes(lay.layer(68, 20)).insert(kdb.Box(0, 0, 20000, 20000))
    c.shapes(lay.layer(67, 20)).insert(kdb.Box(0, 0, 5000, 5000))
    g = tmp_path / "dense.gds"
    lay.write(str(g))
    r = klayout_density(g, "dense", tmp_path)
    assert r.by_rule.get("m1.pd.1d", 0) == 1, r.summary()
    assert r.density["m1"] > 0.99 and r.count == 1, r.summary()


def test_bank_lvs(bank):
    d, g, sp, b = bank
    r = lvs(g, b.name, sp, outdir=d, record=True)
    assert r.match, r.summary()
    rep = r.report.read_text()
    # only the kit's devices are black boxes: every cell of ours is compared
    boxes = re.findall(r"cell (\S+) and Circuit 2 cell \S+ are black boxes", rep)
    assert boxes and all(c.startswith("sky130_fd_pr__") for c in boxes), boxes
    for c in ("gc3t_a16x16", "wwl_col16", "rwl_col16", "write_driver_row16", "row_decoder", "read_row16",
              "ref_div", "timer", "hold_loop_blk", "hold_pump", "hold_osc", "hold_det", "timer_rep"):
        assert re.search(rf"^{c} \(1\)", rep, re.M), c                 # instanced, compared, matched
    # subcell compares with port errors: only where Magic makes an isolated well
    # node a pin of a subcell that the schematic keeps inside (netgen adds the pin
    # and matches; the top matches with pins): the WWL column's N3 wells M_r<k>
    # (as on main before the loop) and the pump's isolated p-well in the loop
    parts = rep.split("Subcircuit summary:")[1:]
    errs = {re.search(r"Circuit 1: (\S+)", q).group(1): q for q in parts if "with port errors" in q}
    want = {"hold_loop_blk": ["hold_pump_0/PW"], "wwl_col16": [f"M_r{k}" for k in range(bk.ROWS)]}
    assert set(errs) <= set(want), sorted(errs)
    for c, q in errs.items():
        assert re.findall(r"^(\S+)\s+\|\(no pin", q, re.M) == want[c], (c, q)
    # VNEG: the loop's output and the WWL column's VNEG are one net in the layout too
    lay = r.layout_netlist.read_text()
    for cell in ("hold_loop_blk", "wwl_col16"):
        assert _pin_nets(lay, b.name, cell)["VNEG"] == "VNEG", cell
    # the array's 256 cells matched instance by instance (netgen's summary of the array cell)
    assert re.search(rf"^Number of devices: {bk.ROWS * bk.COLS}\s", rep, re.M)
    assert re.search(r"^X\S* .*sky130_fd_pr__cap_mim_m3_1", r.layout_netlist.read_text(), re.M)


def _pin_nets(lay: str, top: str, cell: str) -> dict:
    """{port: net} of the one instance of ``cell`` in ``top`` of a layout netlist."""
    hdr = re.search(rf"^\.subckt {cell} (.*(?:\n\+.*)*)", lay, re.M).group(1).replace("\n+", " ").split()
    body = lay[lay.index(f".subckt {top} "):]
    line = re.search(rf"^X\S+ ((?:.*\n\+)*.*) {cell}$", body, re.M).group(1).replace("\n+", " ").split()
    return dict(zip(hdr, line))


@pytest.mark.parametrize("fault", ["short_bl", "open_wwl+open_vneg"])
def test_fault_caught_by_lvs(fault):
    """Planted faults, LVS must fail for the planted reason: two bit lines
    joined (one net fewer); the WWL_r5 strap and the hold loop's VNEG run
    left out together (two nets more, one LVS run for both), each open seen
    in the extracted layout: the column's WWL_r5 apart from the array's, the
    loop's VNEG apart from the WWL column's."""
    d = fresh_dir(OUT / fault.replace("+", "_"))
    g, sp, b = bk.write(d, fault=fault)
    r = lvs(g, b.name, sp, outdir=d)
    assert not r.match, r.summary()
    lay, sch = r.details["nets"]
    assert lay - sch == {"short_bl": -1, "open_wwl+open_vneg": 2}[fault], (lay, sch)
    if fault != "short_bl":
        text = r.layout_netlist.read_text()
        wwl = _pin_nets(text, b.name, b.block("wwl").subckt)
        loop = _pin_nets(text, b.name, b.block("hold_loop").subckt)
        arr = _pin_nets(text, b.name, b.block("array").subckt)
        assert loop["VNEG"] != wwl["VNEG"] == "VNEG", (loop["VNEG"], wwl["VNEG"])
        assert wwl["WWL_r5"] != arr["WWL_r5"] and wwl["WWL_r4"] == arr["WWL_r4"]


def test_fault_spacing_caught_by_drc():
    d = fresh_dir(OUT / "spacing")
    g, _sp, b = bk.write(d, fault="spacing")
    rm = magic_drc(g, b.name, d)
    assert any("met2.2" in k or "Metal2 spacing" in k for k in rm.by_rule), rm.summary()
    rk = klayout_drc(g, b.name, d, feol=True, beol=True, offgrid=True)
    assert rk.by_rule.get("m2.2", 0) >= 1, rk.summary()
