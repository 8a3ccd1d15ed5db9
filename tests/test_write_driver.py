"""Write bit-line driver (umtile.periph.write_driver, issue 6), schematic:
one column's driver on 16 gc3t cells (one written, 15 holding at the hold
level) writes a '1' and a '0'; the write time through the driver (WWL at
50 % to the storage node within 10 % of its final level, the definition of
benches/gc3t/write_time.sp) meets the write_time row's limit of
spec/bank16x16.yaml at tt/ss/ff, 85 C (the slower temperature); WBL reaches
VWBL, the '0' column stays low, the driver draws ~nothing from VWBL in hold
and no device exceeds the 1.8 V rating.  Planted fault: a driver whose
pull-up is a tenth as wide misses the write-time limit.
Layout: 16 drivers at the gc3t column pitch (odd columns mirrored), DRC 0 on
Magic drc(full) and KLayout sky130A_mr (feol, beol, offgrid), LVS unique
match with pins; planted fault: a wrong gate net in the netlist -> LVS fails."""
from __future__ import annotations

import pytest

from umtile import sim, spec, tech
from umtile.periph import write_driver as w


def _ok(corner: str, value: float) -> bool:
    """The write_time row's verdict (umtile.spec.judge, the table's one comparison)."""
    return spec.judge(spec.row_of("write_time"), corner, value) == "pass"


CORNERS = ("tt", "ss", "ff")


def test_netlist_from_the_device_table():
    drv = w.WriteDriver()
    sp = drv.spice()
    assert sp.splitlines()[2] == ".subckt write_driver DIN WEB WBL VDD VWBL VSS"
    n = sum(p[8] for p in drv.parts())
    assert sum(1 for ln in sp.splitlines() if ln.startswith("X")) == n
    # every pfet at L >= 0.25 (standby-powered), bodies on VDD
    for nm, kind, d, g, s, b, wdt, l, nf in drv.parts():
        if kind == "p":
            assert l >= 0.25 and b == "VDD", nm


@pytest.fixture(scope="module")
def res():
    out = w.run(corners_=CORNERS, temps=(85.0,), save=False)
    assert not out["failures"], out["failures"]
    return out


def test_write_time_through_the_driver(res):
    assert set(res["points"]) == {(c, 85.0) for c in CORNERS}
    for (c, t), m in res["points"].items():
        assert 0 < m["tw1_ns"] and _ok(c, m["tw1_ns"]), (c, t, m["tw1_ns"])
        assert 0 < m["tw0_ns"] and _ok(c, m["tw0_ns"]), (c, t, m["tw0_ns"])


def test_levels_and_hold(res):
    for key, m in res["points"].items():
        assert abs(m["wbl_hi"] - 1.5) < 0.01, (key, m["wbl_hi"])      # VWBL reached
        assert m["wbl_lo0"] < 0.3, (key, m["wbl_lo0"])                 # the '0' column stays low
        assert m["vsn0_final"] < 0.05 and m["vsn1_final"] > 1.0, key
        assert m["ivwbl_hold_na"] < 5, (key, m["ivwbl_hold_na"])       # nothing drawn in hold
        assert 0 < m["trise_ps"] < 2000 and 0 < m["tfall_ps"] < 500, key


def test_stress_within_rating(res):
    for key, m in res["points"].items():
        assert 1.5 <= m["stress_v"] <= tech.V_RATING_1V8, (key, m["stress_v"])


def test_fault_weak_pullup_misses_the_limit():
    weak = w.WriteDriver(wp_out=0.42, nfp_out=1, wn_out=0.42, nfn_out=1, lp_out=1.0)
    r = sim.run(w.job(weak, "ss", 85.0, tag="fault_weak"))
    assert r.ok, r.error
    assert not _ok("ss", r.measures["tw1_ns"]), r.measures["tw1_ns"]


# ---------------------------------------------------------------- layout

import re  # noqa: E402

from umtile.cells.gc3t import GC3T  # noqa: E402
from umtile.signoff.common import BUILD  # noqa: E402
from umtile.signoff.drc import klayout_drc, magic_drc  # noqa: E402
from umtile.signoff.lvs import lvs  # noqa: E402

from helpers import fresh_dir  # noqa: E402

OUT = BUILD / "tests" / "write_driver"


def test_tile_at_the_column_pitch_and_bit_line_x():
    g = GC3T()
    t = g.cell()
    s = w.driver_tile(w.WriteDriver())
    assert s.H == g.pitch()[0]
    for n in ("WBL", "RBL"):
        b = t.pins[n].box
        assert s.track_of[n] == pytest.approx((b[0] + b[2]) / 2), n
    # WBL's wire reaches the top edge (the array side), RBL runs through
    assert s.span["WBL"][1] == s.W and s.span["RBL"] == (0.0, s.W)


@pytest.fixture(scope="module")
def row16():
    d = fresh_dir(OUT / "row16")
    g, sp, cell = w.write_row(w.WriteDriver(), d, 16)
    return d, g, sp, cell


def test_row_drc_clean(row16):
    d, g, _sp, cell = row16
    rm = magic_drc(g, cell, d, record=True)
    assert rm.count == 0, rm.summary()
    rk = klayout_drc(g, cell, d, feol=True, beol=True, offgrid=True, record=True)
    assert rk.count == 0, rk.summary()


def test_row_lvs(row16):
    d, g, sp, cell = row16
    r = lvs(g, cell, sp, outdir=d, record=True)
    assert r.match, r.summary()
    text = r.layout_netlist.read_text()
    m = re.search(r"^\.subckt\s+" + cell + r"\s+(.*(?:\n\+.*)*)", text, re.M)
    pins = set(m.group(1).replace("\n+", " ").split())
    want = {f"{n}_c{c}" for c in range(16) for n in ("DIN", "WBL", "RBL")} | set(w.RAILS)
    assert pins == want, pins ^ want
    n = sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "fet" in ln)
    assert n == 16 * len(w.WriteDriver().devices())


def test_fault_wrong_gate_caught_by_lvs():
    """The netlist's mn1 gated by DB instead of WEB: LVS fails."""
    d = fresh_dir(OUT / "fault_gate")
    g, sp, cell = w.write_row(w.WriteDriver(), d, 2)
    text = re.sub(r"^(Xmn1\S* WBL) WEB ", r"\1 DB ", sp.read_text(), flags=re.M)
    assert text != sp.read_text()
    sp.write_text(text)
    r = lvs(g, cell, sp, outdir=d)
    assert not r.match, r.summary()


def test_extracted_write_time_tt85():
    """The bench on the Magic-extracted driver (one-column row) and extracted
    gc3t cells at tt, 85 C (the corner with the least margin to its limit)."""
    out = w.run_extracted(fresh_dir(OUT / "pex"), ("tt",), (85.0,), save=False)
    assert not out["failures"], out["failures"]
    assert len(out["devices"]) == len(w.WriteDriver().devices())
    m = out["points"][("tt", 85.0)]
    assert 0 < m["tw1_ns"] and _ok("tt", m["tw1_ns"]) and 0 < m["tw0_ns"] and _ok("tt", m["tw0_ns"]), m
    assert abs(m["wbl_hi"] - 1.5) < 0.01 and m["stress_v"] <= tech.V_RATING_1V8, m
