"""Bank pattern test (umtile.bank.pattern), short form, schematic: the whole
16x16 bank (256 cells, WWL/RWL drivers, write drivers, precharge, sense
amplifiers, reference) written with a checkerboard, held 10 ms at 85 C,
read back, written with the inverse, held and read again on four rows whose
addresses carry every address bit at 0 and 1, at tt and ff; every bit read
must be right.  Planted fault: the hold level tied to ground (VNEG = 0 V)
makes the stored '1's read back wrong after the same hold, and the test sees
it bit by bit.  The HSPICE-compatible parsing the bench uses is checked to
give the same numbers as the default on a cell bench."""
import re

import pytest

from umtile import sim, spec, tech
from umtile.bank import pattern as p
from umtile.cells.gc3t import GC3T
from umtile.cells.gc3t_bench import VMIN


@pytest.fixture(scope="module")
def short():
    out = p.run("short")
    assert not out["failures"], out["failures"]
    return out


FAULT_SEQ = [  # row 0 written with '1's, read after a 0.05 ms hold, rewritten, read after 10 ms
    p.Op("w", 0, p.word("ones", 0)), p.Op("h", hold_ms=0.05), p.Op("r", 0, p.word("ones", 0), phase="short_hold"),
    p.Op("w", 0, p.word("ones", 0)), p.Op("h", hold_ms=p.HOLD_MS), p.Op("r", 0, p.word("ones", 0), phase="long_hold")]


@pytest.fixture(scope="module")
def fault():
    """The hold level tied to ground (VNEG = PWISO = 0 V) at tt: the '1' survives
    a short hold (a working bank) and is lost over the pattern test's hold."""
    j, sq = p.job("fault", "tt", "short", vneg=0.0, decoder=False, seq=FAULT_SEQ, tag="_fault")
    r = sim.run(j)
    return {"runs": {("tt", "ones"): p.judge(r, sq)}}


def test_netlist_is_the_blocks_with_kit_devices_only():
    text = p.bank_spice(merge=False)
    body = text[text.index(".subckt bank16x16"):]
    assert len(re.findall(r"^xc_r\d+_c\d+ .* gc3t$", body, re.M)) == 256
    for sub, n in (("wwl_driver", 16), ("rwl_driver", 16), ("write_driver", 16), ("rbl_pre", 16),
                   ("sa", 16), ("ref_div", 1), ("row_decoder", 2)):
        assert len(re.findall(rf"^x\S+ .* {sub}$", body, re.M)) == n, sub
    models = set(re.findall(r"\b(sky130_fd_pr__\w+)", text))
    assert models <= {tech.NFET, tech.NFET_LVT, tech.PFET, tech.MIM, "sky130_fd_pr__res_xhigh_po_0p35"}
    assert not re.search(r"^\s*[BEGFHS]\w* ", text, re.M | re.I)          # no ideal element


def test_merged_fingers_keep_every_device():
    """merge_fingers: the same devices (terminals, model, sizes) and the same total count."""
    def devices(text):
        out = {}
        for ln in text.splitlines():
            if ln[:1] in "Xx" and "sky130_fd_pr__" in ln:
                toks = ln.split()
                m = next((int(t[2:]) for t in toks if t.startswith("m=")), 1)
                key = " ".join(t for t in toks[1:] if not t.startswith("m="))
                out[key] = out.get(key, 0) + m
        return out
    a, b = p.bank_spice(merge=False), p.bank_spice(merge=True)
    assert devices(a) == devices(b)
    def n_lines(text, sub):
        body = text[text.index(f".subckt {sub} "):text.index(f".ends {sub}")]
        return sum(ln.startswith("X") for ln in body.splitlines())
    # fewer instance lines where a block has fingers (the write driver's are
    # several per device), never more (the WWL driver's devices are one finger each)
    assert n_lines(b, "write_driver") < n_lines(a, "write_driver")
    for sub in ("wwl_driver", "write_driver", "sa"):
        assert 0 < n_lines(b, sub) <= n_lines(a, sub), sub


def test_sequence_drives_every_row_of_the_pattern():
    seq = p.ops("march")
    writes = [o for o in seq if o.kind == "w"]
    reads = [o for o in seq if o.kind == "r"]
    assert len(writes) == 48 and len(reads) == 48 and sum(o.kind == "h" for o in seq) == 3
    assert {o.row for o in reads} == set(range(16))
    assert [o.row for o in reads if o.phase == "down_r1"] == list(range(15, -1, -1))
    s = p.sequence(p.ops("checker", 1.0, (3,)))
    assert len(s.reads) == 1 and s.reads[0][1].bits == p.word("checker", 3)
    # the read starts 1 ms (1e9 ps) after the write's slot has ended
    tm = p.Timing()
    assert s.reads[0][3] == tm.t_start + tm.w_slot + 10**9


def test_short_form_reads_every_bit_right(short):
    assert set(short["runs"]) == {("tt", "checker_march"), ("ff", "checker_march")}
    for key, v in short["runs"].items():
        assert v["ok"], v["error"]
        assert len(v["bits"]) == 2 * 4 * 16, key                    # two read phases, 4 rows x 16
        assert {b["row"] for b in v["bits"]} == set(p.SHORT_ROWS)
        assert v["nerr"] == 0 and v["nerr_ngspice"] == 0, (key, [b for b in v["bits"] if not b["ok"]][:5])
        ones = [b for b in v["bits"] if b["expect"] == 1]
        assert len(ones) == 64
        # the '1's still above the read's V_min after the 10 ms hold, the '0's near 0 V
        assert min(b["sn"] for b in ones) > VMIN, key
        assert max(b["sn"] for b in v["bits"] if b["expect"] == 0) < 0.2, key
    doc = sim.load("bank/pattern_test")
    got = {(q["corner"], q["pattern"]): q["value"] for q in doc["points"]
           if q["view"] == "schematic" and tuple(q["rows"]) == p.SHORT_ROWS}
    assert got == {("tt", "checker_march"): 0, ("ff", "checker_march"): 0}


def test_planted_fault_hold_at_ground_is_caught(fault):
    v = fault["runs"][("tt", "ones")]
    assert v["ok"], v["error"]
    short_ = [b for b in v["bits"] if b["phase"] == "short_hold"]
    long_ = [b for b in v["bits"] if b["phase"] == "long_hold"]
    assert len(short_) == len(long_) == 16
    assert all(b["ok"] for b in short_), short_             # written and read right after 0.05 ms
    wrong = [b for b in long_ if not b["ok"]]
    assert v["nerr"] == v["nerr_ngspice"] == len(wrong) > 0
    assert all(b["sn"] < VMIN for b in wrong)                 # the '1' has leaked away
    rep = p.report(fault)
    assert "FAIL" in rep and re.search(r"r0 +X", rep), rep   # the per-bit map shows it


def test_hspice_parsing_gives_the_same_numbers():
    """The bench parses in ngspice's HSPICE-compatible mode (fast subcircuit
    expansion); the write-time bench of the cell gives the same figures either way."""
    net = GC3T().write_spice(sim.BUILD / "test_pattern" / "gc3t.spice")
    res = {}
    for mode in ("default", "hs"):
        j = sim.Job("gc3t/write_time.sp", "ff", 85.0, includes=[str(net)], tag=f"parse_{mode}")
        d = sim.SIMDIR / j.name()
        d.mkdir(parents=True, exist_ok=True)
        init = d / ".spiceinit"
        if mode == "hs":
            init.write_text("set ngbehavior=hs\n")
        else:
            init.unlink(missing_ok=True)
        r = sim.run(j)
        assert r.ok, r.error
        res[mode] = r.measures
    for k, v in res["default"].items():
        assert res["hs"][k] == pytest.approx(v, rel=1e-3, abs=1e-6), k


def test_pattern_result_is_outside_the_spec_table():
    """The pattern test has no spec row; the datasheet reads its result file."""
    table = spec.load_table()
    assert all(r["result"] != "bank/pattern_test" for r in table["rows"])
