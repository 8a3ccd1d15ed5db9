"""gc3t benches (short form, schematic view) against the spec table, and the
planted faults the retention row must catch."""
import pytest

from umtile import sim, spec
from umtile.cells import gc3t_bench
from umtile.cells.gc3t import GC3T


def _status(row_id, results):
    ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), results))
    return {(p.corner, p.temp): p.status for p in ev[row_id] if p.view == "schematic"}


@pytest.fixture(scope="module")
def bench():
    out = gc3t_bench.run("short", "schematic", mc_n=4)
    assert not out["failures"], out["failures"]
    return out


def test_schematic_rows_measured_and_met(bench):
    for row in ("retention_hold", "retention_ratio", "write_time"):
        st = _status(row, sim.RESULTS)
        assert st and all(s == "pass" for s in st.values()), (row, st)
    assert all(s == "report" for s in _status("retention_zero", sim.RESULTS).values())
    mc = bench["mc"]
    assert mc["n"] == 4 and not mc["failures"] and mc["sigma"] > 0


def _retention_row_at_ff(tmp_path, netlist, vh, tag):
    """Run the retention bench at ff, 85 C and judge the value against the spec row."""
    r = sim.run(sim.Job("gc3t/retention.sp", "ff", 85.0, params={"VH": vh},
                        includes=[str(netlist)], tag=tag))
    assert r.ok, r.error
    res = tmp_path / "results"
    (res / "gc3t").mkdir(parents=True)
    (res / "gc3t" / "retention_hold.json").write_text(
        '{"points": [{"corner": "ff", "temp": 85, "view": "schematic", "value": %r}]}'
        % r.measures["tret_ms"])
    return _status("retention_hold", res)[("ff", 85.0)]


def test_hold_tied_to_ground_fails_retention(tmp_path):
    """Planted fault: the hold level tied to ground; the retention row must fail."""
    assert _retention_row_at_ff(tmp_path, gc3t_bench.schematic_netlist(), 0.0, "fault_hold_gnd") == "FAIL"


def test_undersized_storage_device_fails_retention(tmp_path):
    """Planted fault: a minimum storage device and no MIM; the retention row must fail."""
    small = GC3T(w_store=0.42, l_store=0.15, mim_w=0).write_spice(tmp_path / "small.spice")
    assert _retention_row_at_ff(tmp_path, small, -0.3, "fault_small_store") == "FAIL"


def test_design_passes_the_same_judgement(tmp_path):
    """The same judgement on the real cell and hold level passes: the faults above are what fail."""
    assert _retention_row_at_ff(tmp_path, gc3t_bench.schematic_netlist(), -0.3, "design") == "pass"


def test_rows_met_again_on_the_extracted_cell():
    """The retention and write-time rows on the Magic-extracted cell (short form, no Monte Carlo)."""
    from umtile.cells.gc3t import extracted_netlist
    net = extracted_netlist(sim.BUILD / "cells" / "gc3t_layout_test")
    assert "SN" in net.read_text()
    out = gc3t_bench.run("short", "extracted", netlist=net, mc_n=0)
    assert not out["failures"], out["failures"]
    for row in ("retention_hold", "write_time"):
        ev = dict((r["id"], pts) for r, pts in spec.evaluate(spec.load_table(), sim.RESULTS))
        st = {(p.corner, p.temp): p.status for p in ev[row] if p.view == "extracted"}
        assert st and all(s == "pass" for s in st.values()), (row, st)


def test_tradeoff_cell_without_mim_keeps_retention(tmp_path):
    """The smallest cell of the issue-4 trade-off that keeps the retention row
    (no MIM, storage 0.84/1.05, write 0.42: docs/hand_analysis.md section 10)
    passes it at ff on the schematic; the narrow cell that fits the area row fails it."""
    from umtile.cells.gc3t_bench import TRADEOFF
    keep = TRADEOFF["s0.84/1.05 w0.42"].write_spice(tmp_path / "keep.spice")
    assert _retention_row_at_ff(tmp_path / "a", keep, -0.3, "tradeoff_keep") == "pass"
    small = TRADEOFF["s0.42/1.00 w0.42"].write_spice(tmp_path / "small.spice")
    assert _retention_row_at_ff(tmp_path / "b", small, -0.3, "tradeoff_small") == "FAIL"


def test_saved_retention_points_say_what_they_stand_for(bench):
    """Issue 18: each saved retention point carries whether both states were
    readable at the start of the hold and whether its value is the simulated
    span (a lower bound), both as the bench printed them, not inferred from
    the value; at the design point every state is written."""
    runs = {k: m for k, m in bench["results"].items() if k.startswith("gc3t__retention-")}
    assert runs
    for name in ("gc3t/retention_hold", "gc3t/retention_zero"):
        pts = [p for p in sim.load(name)["points"] if p["view"] == "schematic"]
        assert pts
        for p in pts:
            m = next(m for k, m in runs.items()
                     if f"-{p['corner']}-" in k and m["tret_ms"] == p["value"]
                     and m["vsn1_hold0"] == p["vsn1_hold0"])
            assert p["written"] is True and m["w1"] == 1 and m["w0"] == 1, (name, p)
            assert p["lower_bound"] is bool(m["tret_lb"]), (name, p, m)
            assert p["value"] > 0


def test_retention_ratio_of_an_unwritten_state():
    """The ratio row from the two retentions: 0 when the hold gives none (an
    unwritten state, retention 0), no figure when only the 0 V one is 0."""
    r = gc3t_bench.retention_ratio
    assert r({"tret_ms": 12.0}, {"tret_ms": 0.1}) == pytest.approx(120.0)
    assert r({"tret_ms": 0.0}, {"tret_ms": 0.1}) == 0.0
    assert r({"tret_ms": 0.0}, {"tret_ms": 0.0}) == 0.0
    assert r({"tret_ms": 12.0}, {"tret_ms": 0.0}) is None


def test_tradeoff_table_prints_a_zero_retention(capsys):
    """A trade-off cell whose '1' is not written (retention 0 at 0 V) prints
    without a ratio and with the note, instead of dividing by zero."""
    pt = {"variant": "v", "view": "schematic", "x_pitch_um": 1.0, "y_pitch_um": 1.0,
          "area_um2": 1.0, "ret_hold_tt_ms": 0.0, "ret_hold_ss_ms": 0.0, "ret_hold_ff_ms": 0.0,
          "ret_zero_ff_ms": 0.0, "ret_zero_ff_note": "not readable at the start of the hold"}
    pt.update({f"tw_{c}{t}_ns": 1.0 for c in ("tt", "ss", "ff") for t in (27, 85)})
    gc3t_bench.print_tradeoff([pt])
    out = capsys.readouterr().out
    assert "not readable at the start of the hold" in out and " - " in out
