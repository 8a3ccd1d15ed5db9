"""Read column (umtile.periph.sense_amp), short form, schematic: a 16-cell
column read '1' (storage node at V_min after the worst retention) and '0'
through precharge + sense amplifier against the divider reference at
tt, ss and ff x 27 and 85 C (every point the read_margin row is held at; ss
27 C is the weakest '1', ff 85 C the leakiest '0'); the long form (make
bank) adds sf and fs; the sense amplifier's offset by fixed-seed Monte Carlo
(8 points per corner at 85 C); the spec rows read_margin and sa_offset judged
on the points written; and a planted fault (the reference divider mis-sized)
that the read check must catch."""
import re

import pytest

from umtile import sim, spec, tech
from umtile.periph import sense_amp as s


POINTS = tuple((c, t) for c in ("tt", "ss", "ff") for t in (27.0, 85.0))     # every read_margin point


def _status(row_id):
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), sim.RESULTS))
    return {(p.corner, p.temp): (p.status, p.value) for p in ev[row_id] if p.view == "schematic"}


@pytest.fixture(scope="module")
def bench():
    out = s.run("short", points=POINTS)
    assert not out["failures"], out["failures"]
    return out


def test_netlist_has_kit_devices_only():
    text = s.SenseAmp().spice()
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith(("*", ".subckt", ".ends"))]
    assert body and all(ln.startswith("X") for ln in body), body
    models = set(re.findall(r"\b(sky130_fd_pr__\w+)", text))
    assert models == {tech.NFET, tech.PFET, s.RXH}
    # every standby-powered pfet (all pfets here) is at least 0.25 long, except the
    # isolation pfets, which are on in standby
    for ln in body:
        m = re.match(r"X(\w+) .* " + tech.PFET + r" w=\S+ l=(\S+)", ln)
        if m and not m.group(1).startswith("mi"):
            assert float(m.group(2)) >= 0.25, ln


def test_every_corner_reads_correctly(bench):
    assert set(bench["points"]) == set(POINTS)
    v = tech.VDD
    for key, m in bench["points"].items():
        assert m["d1"] > 0.9 * v and m["outp1"] < 0.1 * v, (key, m)     # '1' read as 1
        assert m["d0"] < 0.1 * v and m["outn0"] < 0.1 * v, (key, m)     # '0' read as 0, resolved
        assert 0 < m["tsense_ns"] < 15, (key, m)
        assert m["margin_mv"] > 0, (key, m)


def test_offset_monte_carlo(bench):
    assert set(bench["offset"]) == {(c, 85.0) for c in ("tt", "ss", "ff")}
    for key, st in bench["offset"].items():
        assert st.n == 8 and not st.failures and st.sigma > 0.5, (key, st)
        assert len(set(st.values)) >= st.n // 2             # a mismatch draw per seed (0.16 mV bins)


def test_spec_rows_met(bench):
    off = _status("sa_offset")
    assert off and all(st == "pass" for st, _ in off.values()), off
    rm = _status("read_margin")
    assert all(rm[k][0] == "pass" for k in POINTS), rm


def test_planted_fault_reference_too_low_is_caught():
    """Reference divider with a long top resistor: VREF near 0.9 V, below the '1' line:
    the '1' is read as 0 and the margin goes negative."""
    bad = s.SenseAmp(r_top_l=20.0)
    r = sim.run(s.column_job(bad, "tt", 27.0, tag="fault_vref"))
    assert r.ok, r.error
    m = s.with_tsense(r.measures)
    assert m["vref_mv"] < 1200 and m["margin_mv"] < 0
    assert m["d1"] < 0.1 * tech.VDD and m["tsense_ns"] == -1
