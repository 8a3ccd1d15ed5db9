"""Bank pattern test (umtile.bank.pattern) on the layout bank's own netlists:
the LVS reference netlist of umtile.bank (schematic) and its Magic extraction
(extracted), run as they are: the bank's decoder gates SEL (the WWL driver)
with its write enable WE, so reads (EN with WE low) raise no write word
line (docs/hand_analysis.md sections 22, 25).  Short form: a checkerboard
written, held 10 ms at 85 C, read back, the inverse written, held and read
again on four rows whose addresses carry every address bit at 0 and 1
(rows 0 and 15 on the extraction); schematic at tt and ff, extracted at tt; every bit must read right.  Planted
fault: the hold level tied to ground (VNEG = 0 V) makes the stored '1's read
back wrong after the same hold, bit by bit (on a valid solution whose read path
is shown to work).  The HSPICE-compatible parsing the bench uses is checked to
give the same numbers as the default on a cell bench, and where it does not:
devices on an edge two model bins share, at ff (issue 15).  The bench's
refusal of invalid solutions: tests/test_pattern_ref_case.py."""
import re
from collections import Counter

import pytest

from umtile import bank as bk
from umtile import sim, spec, tech
from umtile.bank import pattern as p
from umtile.cells.gc3t import GC3T
from umtile.cells.gc3t_bench import VMIN
from umtile.signoff.pex import _cap_fF

from helpers import fresh_dir

OUT = sim.BUILD / "tests" / "pattern"


@pytest.fixture(scope="module")
def nets():
    """The bank built and extracted once (its own folder), and the two bench netlists."""
    d = fresh_dir(OUT / "bank")
    src = bk.netlists(d)
    return {v: p.pattern_netlist(src[v], v, d / f"bank_{v}_pattern.spice") for v in p.VIEWS}


FAULT_SEQ = [  # row 0 written with '1's, read after a 0.05 ms hold, rewritten, read after 10 ms
    p.Op("w", 0, p.word("ones", 0)), p.Op("h", hold_ms=0.05), p.Op("r", 0, p.word("ones", 0), phase="short_hold"),
    p.Op("w", 0, p.word("ones", 0)), p.Op("h", hold_ms=p.HOLD_MS), p.Op("r", 0, p.word("ones", 0), phase="long_hold")]


@pytest.fixture(scope="module")
def decks(nets):
    """The module's four decks, two at a time on the two cores (one ngspice
    thread each): the extracted deck (tt, the longest) then the planted
    fault on one, the schematic tt then ff on the other."""
    from concurrent.futures import ThreadPoolExecutor

    def extracted_then_fault():
        ext = p.run("short", view="extracted", net=nets["extracted"])
        # the hold level tied to ground (VNEG = PWISO = 0 V) at tt, schematic: the
        # '1' survives a short hold (a working bank) and is lost over the test's hold
        j, sq = p.job("fault", "tt", nets["schematic"], vneg=0.0, seq=FAULT_SEQ, tag="_fault")
        return ext, {"runs": {("tt", "ones"): p.judge(sim.run(j), sq)}}

    def schematic():
        outs = [p.run("short", (c,), view="schematic", net=nets["schematic"]) for c in ("tt", "ff")]
        return {"runs": {k: v for o in outs for k, v in o["runs"].items()},
                "failures": [f for o in outs for f in o["failures"]]}

    with ThreadPoolExecutor(max_workers=2) as ex:
        a, b = ex.submit(extracted_then_fault), ex.submit(schematic)
        (ext, flt), sch = a.result(), b.result()
    return {"schematic": sch, "extracted": ext, "fault": flt}


@pytest.fixture(scope="module")
def short(decks):
    out = decks["schematic"]
    assert not out["failures"], out["failures"]
    return {"schematic": out}


@pytest.fixture(scope="module")
def short_ext(decks):
    return decks["extracted"]


@pytest.fixture(scope="module")
def fault(decks):
    return decks["fault"]


def _devices(text: str) -> Counter:
    """Kit device lines (terminals, model, sizes; m expanded) of a netlist."""
    out = Counter()
    for ln in text.splitlines():
        if ln[:1] in "Xx" and "sky130_fd_pr__" in ln:
            toks = ln.split()
            m = next((int(t[2:]) for t in toks if t.startswith("m=")), 1)
            out[" ".join(t for t in toks[1:] if not t.startswith("m="))] += m
    return out


def _body(text: str, name: str) -> str:
    a = text.index(f".subckt {name} ")
    return text[a:text.index(".ends", a)]


def test_schematic_is_the_layout_banks_netlist(nets):
    """The bench's schematic netlist is umtile.bank's (the netlist netgen
    matches in tests/test_bank_layout.py): the blocks' instance lines and
    subcircuits kept device for device, only the bit lines added as ports."""
    n = nets["schematic"]
    src, got = n.source.read_text(), n.path.read_text()
    b_src, b_got = _body(src, p.BANK).splitlines(), _body(got, p.BANK).splitlines()
    inst = lambda lines: [ln for ln in lines if ln.startswith("X")]
    # the bank's blocks less the hold loop (umtile.bank.bench_cut: its free-running
    # oscillator is benched on its own; VNEG from the bench's source)
    assert len(inst(b_src)) == 8 and inst(b_src) == inst(b_got)
    assert not [ln for ln in inst(b_src) if ln.startswith("Xhold_loop ")]
    src_ports = b_src[0].split()[2:]
    assert "WE" in src_ports and "EN" in src_ports
    assert n.ports == src_ports + [f"{b}_c{c}" for b in ("WBL", "RBL") for c in range(16)]
    assert "WSEL" not in got
    assert _devices(src) == _devices(got)
    models = set(re.findall(r"\b(sky130_fd_pr__\w+)", got))
    assert models <= {tech.NFET, tech.NFET_LVT, tech.PFET, tech.MIM, "sky130_fd_pr__res_xhigh_po_0p35"}
    assert not re.search(r"^\s*[BEGFHSCRLV]\w* ", got, re.M | re.I)      # no ideal element, no source
    assert len(n.sn) == 256 and n.sn[(3, 7)] == "xb.xarray.x0.x_r3_c7.sn"


def test_extracted_is_the_extraction_with_named_storage_nodes(nets):
    n = nets["extracted"]
    src, got = n.source.read_text(), n.path.read_text()
    dev = lambda text: sum(1 for ln in text.splitlines() if ln[:1] == "X" and "sky130_fd_pr__" in ln)
    caps = lambda text: sum(1 for ln in text.splitlines() if ln[:1] == "C")
    assert dev(got) == dev(src) > 2500 and caps(got) == caps(src) > 10000   # the whole bank
    assert "WSEL" not in got and "WE" in n.ports
    # SEL_r<k> (the decoder's NOR output) is the gate of the WWL driver's input inverter
    assert len(re.findall(r"^X\S* \S+ \S*SEL_r3 \S+ \S+ sky130", got, re.M)) == 2
    assert sorted(n.sn.values()) == sorted(f"xb.sn_r{r}_c{c}" for r in range(16) for c in range(16))
    for r, c in ((0, 0), (15, 15)):
        assert re.search(rf"^X\S* \S*WBL_c{c} \S*WWL_r{r} SN_r{r}_c{c} ", got, re.M) or \
            re.search(rf"^X\S* SN_r{r}_c{c} \S*WWL_r{r} \S*WBL_c{c} ", got, re.M)
    # the bank is extracted flat (hand_analysis.md section 27): the hierarchical flow gave
    # seven RWL-driver nfets a negative drain area (ngspice stopped on 'timestep too small'
    # at their drains) and word lines of the same drawing 11-19 fF from row to row
    assert not re.search(r"\b(ad|as|pd|ps)=-", got)
    caps = {}
    for ln in got.splitlines():
        t = ln.split()
        if t and t[0][:1] == "C":
            for node in t[1:3]:
                caps[node] = caps.get(node, 0.0) + _cap_fF(t[3])
    for line in ("WWL_r", "RWL_r"):
        # the bank's word lines, not the control timer's replica column (timer_0/timer_rep_0/RWL_r0)
        per_row = [v for k, v in caps.items()
                   if re.search(rf"(?:^|/){line}\d+$", k) and not k.startswith("timer")]
        assert len(per_row) == 16 and max(per_row) < 1.1 * min(per_row), (line, per_row)
    assert n.vref.endswith("/vref") and all(n.rbl[c].endswith(f"/rbl_c{c}") for c in range(16))


def test_extracted_read_bit_lines_kept_apart(nets):
    """The read bit lines of the mirrored columns face each other across
    every other column edge; the gc3t tile's VSS met2 shield and the bank's
    shield straps stand between them (hand_analysis.md section 30).  On the
    bank's flat extraction a '1' read on both neighbours (each RBL falling
    the measured 1.85 V) may pull a '0' line by at most 60 mV - what a '0' line
    sits above VREF at SAE with no '1' beside it (section 27.3) - through
    the RBL-RBL capacitance of both its edges over its own total.  Before
    the shield: 2.53 + 0.28 fF of 21.4 fF, 243 mV."""
    from umtile.bank.coupling import edges
    e = edges(nets["extracted"].source)
    assert [x["rbl_facing"] for x in e] == [k % 2 == 1 for k in range(15)]
    for c in range(1, 15):
        left, right = e[c - 1], e[c]
        droop = (left["rr"] + right["rr"]) / right["c_rbl"][0] * 1.85
        assert droop < 0.060, (c, left, right, droop)
        assert right["c_rbl"][0] > 15.0                      # the whole line, array to read row
    for x in e:
        if x["rbl_facing"]:
            assert x["rr"] <= e[0]["rr"], x                   # no more than across the WBL edges


def test_sequence_drives_every_row_of_the_pattern(nets):
    seq = p.ops("march")
    writes = [o for o in seq if o.kind == "w"]
    reads = [o for o in seq if o.kind == "r"]
    assert len(writes) == 48 and len(reads) == 48 and sum(o.kind == "h" for o in seq) == 3
    assert {o.row for o in reads} == set(range(16))
    assert [o.row for o in reads if o.phase == "down_r1"] == list(range(15, -1, -1))
    s = p.sequence(p.ops("checker", 1.0, (3,)), nets["schematic"])
    assert len(s.reads) == 1 and s.reads[0][1].bits == p.word("checker", 3)
    tm = p.Timing()
    assert s.reads[0][3] == tm.t_start + tm.w_slot + 10**9      # read 1 ms after the write's slot
    # the write raises WD of its own row only: every other row's driver stays in hold
    assert re.search(r"^v_wd_r3 wd_r3 0 pwl\(0p 0 \d+p 0 \d+p \{VDDV\}", s.text, re.M)
    assert re.search(r"^v_wd_r4 wd_r4 0 pwl\(0p 0\)$", s.text, re.M)
    # EN pulses in the write and in the read; WE spans the write's EN pulse only
    pwl = lambda n: [(int(a.rstrip("p")), b != "0") for a, b in zip(*[iter(
        re.search(rf"^v_{n} {n} 0 pwl\((.*)\)$", s.text, re.M).group(1).split())] * 2)]
    en, we = pwl("en"), pwl("we")
    ups = lambda w: [t for (t, a), (_t, b) in zip(w, w[1:]) if not a and b]
    downs = lambda w: [t for (t, a), (_t, b) in zip(w, w[1:]) if a and not b]
    assert len(ups(en)) == 2 and len(ups(we)) == 1
    assert ups(we)[0] < ups(en)[0] and downs(en)[0] < downs(we)[0] < s.reads[0][3] < ups(en)[1]
    assert p.Timing().precharge(1000).r_pre_end == tm.r_pre + 1000


def _check_short(v, key, rows=p.SHORT_ROWS):
    assert v["ok"], v["error"]
    # a solution the circuit can produce (issue 15), its read path shown to read both values
    assert not v["invalid"] and not v["read_path"], (key, v["invalid"][:3], v["read_path"][:3])
    lo, hi = p.windows()["rbl"]
    assert all(lo <= b["rbl"] <= hi and 0 <= b["vref"] <= tech.VDD for b in v["bits"]), key
    assert len(v["bits"]) == 2 * len(rows) * 16, key                   # two read phases
    assert {b["row"] for b in v["bits"]} == set(rows)
    assert v["nerr"] == 0 and v["nerr_ngspice"] == 0, (key, [b for b in v["bits"] if not b["ok"]][:5])
    ones = [b for b in v["bits"] if b["expect"] == 1]
    assert len(ones) == len(rows) * 16
    # the '1's still above the read's V_min after the 10 ms hold, the '0's near 0 V
    assert min(b["sn"] for b in ones) > VMIN, key
    assert max(b["sn"] for b in v["bits"] if b["expect"] == 0) < 0.2, key


def test_short_form_schematic_reads_every_bit_right(short):
    runs = short["schematic"]["runs"]
    assert set(runs) == {("tt", "checker_march"), ("ff", "checker_march")}
    for key, v in runs.items():
        _check_short(v, key)
    doc = sim.load("bank/pattern_test")
    got = {(q["view"], q["corner"], tuple(q["rows"])): q["value"] for q in doc["points"]
           if q["pattern"] == "checker_march"}
    assert got[("schematic", "tt", p.SHORT_ROWS)] == got[("schematic", "ff", p.SHORT_ROWS)] == 0


def test_short_form_extracted_reads_every_bit_right(short_ext):
    """The flat extraction of the bank at tt, rows 0 and 15: every bit reads
    right.  Until section 30 the '0's whose mirrored neighbour column read a
    '1' were pulled 120 mV under VREF by the facing read bit line (2.5 fF)
    and 7 of 64 read wrong; with the RBL shields they sit at -20 ... +5 mV
    from VREF (the rest of the pull is the read row's IP-IP coupling across
    its slices' mirror line, 1.6 fF, section 30) and the amplifier reads them
    right.  Rows 0, 5, 10, 15 via the CLI: 0 wrong at tt, ss and ff."""
    assert not short_ext["failures"], short_ext["failures"]
    runs = short_ext["runs"]
    assert set(runs) == {("tt", "checker_march")}
    for key, v in runs.items():
        _check_short(v, key, p.SHORT_ROWS_EXT)
    doc = sim.load("bank/pattern_test")
    got = {(q["view"], q["corner"], tuple(q["rows"])): q["value"] for q in doc["points"]
           if q["pattern"] == "checker_march"}
    assert got[("extracted", "tt", p.SHORT_ROWS_EXT)] == 0


def test_extracted_deck_runs_writes_and_holds(short_ext):
    """What the extracted bank does right (hand_analysis.md sections 27, 30): the deck runs to
    its end (the hierarchical extraction stopped it on 'timestep too small'), every cell holds
    what was written (a '1' above the read's V_min after 10 ms, a '0' near 0 V), every '1' reads
    right, and every '0' whose mirrored neighbour column does not read a '1' sits above VREF at
    SAE and reads right; a '0' beside a '1' sits within 60 mV of VREF (120 mV under it before the
    RBL shields of section 30)."""
    assert not short_ext["failures"], short_ext["failures"]
    v = short_ext["runs"][("tt", "checker_march")]
    assert v["ok"] and len(v["bits"]) == 2 * len(p.SHORT_ROWS_EXT) * 16
    ones = [b for b in v["bits"] if b["expect"] == 1]
    zeros = [b for b in v["bits"] if b["expect"] == 0]
    assert min(b["sn"] for b in ones) > VMIN and max(b["sn"] for b in zeros) < 0.2
    assert all(b["ok"] and b["m"] < 0 for b in ones), [b for b in ones if not b["ok"]][:3]
    bits = {(b["read"], b["col"]): b for b in v["bits"]}
    partner = lambda c: c + 1 if c % 2 else c - 1            # mirrored columns: (1, 2), (3, 4), ...
    alone = [b for b in zeros if (b["read"], partner(b["col"])) not in bits
             or bits[(b["read"], partner(b["col"]))]["expect"] == 0]
    assert alone and all(b["ok"] and b["m"] > 0 for b in alone), alone[:3]
    beside = [b for b in zeros if b not in alone]
    assert beside and all(b["m"] > -0.060 for b in beside), min(b["m"] for b in beside)


def test_planted_fault_hold_at_ground_is_caught(fault):
    v = fault["runs"][("tt", "ones")]
    assert v["ok"], v["error"]
    # a valid solution whose read path works (its check read a '0' on every column): the
    # wrong bits are the hold's, not a dead read
    assert not v["invalid"] and not v["read_path"], (v["invalid"][:3], v["read_path"][:3])
    assert {b["expect"] for b in v["checks"]} == {0} and all(b["ok"] for b in v["checks"])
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


BINS_BENCH = """* kit MOSFETs inside a model bin and on an edge two bins share, diode-connected at 1.8 V
* BENCH: drain current of nfet_01v8 / pfet_01v8 at W/L inside a bin (2/0.3, 0.84/0.15) and on a shared bin edge (2/0.25, 0.42/0.25)
* PARAMS: VD=1.8
* MEASURES: in_2_0p3 ip_2_0p3 in_0p84_0p15 ip_0p84_0p15 in_2_0p25 ip_2_0p25 in_0p42_0p25 ip_0p42_0p25
"""


def test_hspice_parsing_same_numbers_only_inside_model_bins():
    """Where 'same numbers' holds (issue 15; docs/hand_analysis.md section 18): at tt every
    device gives the same current in the two parse modes; at ff (and ss) a device whose L sits
    on an edge two of the kit's MOSFET bins share (0.25 um here; the bank also has 0.5 and
    1 um, and W = 1 um) is given the other bin in the hs mode, and the corner's per-bin
    parameters differ there: its current differs by more than 0.1 %.  A device inside its bin
    gives the same current to 1e-6 at every corner.  The cell's devices (W/L 0.5/0.15,
    0.84/0.94, 0.84/0.15) are inside their bins (its write-time bench agrees to 0.1 %, the
    test above); the bank's periphery is not, so at ss and ff the bank's deck gives close but
    not identical numbers in the two modes."""
    geo = {"2_0p3": (2, 0.3), "0p84_0p15": (0.84, 0.15), "2_0p25": (2, 0.25), "0p42_0p25": (0.42, 0.25)}
    L = [BINS_BENCH.rstrip()]
    for k, (w, l) in geo.items():
        L += [f"vn_{k} dn_{k} 0 {{VD}}", f"xn_{k} dn_{k} dn_{k} 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}",
              f"vp_{k} dp_{k} 0 {{-VD}}", f"xp_{k} dp_{k} dp_{k} 0 0 sky130_fd_pr__pfet_01v8 w={w} l={l}"]
    L += [".control", "op"] + [f"let i{t}_{k} = abs(i(v{t}_{k}))" for k in geo for t in ("n", "p")]
    L += ["print " + " ".join(f"i{t}_{k}" for k in geo for t in ("n", "p")), ".endc", ".end"]
    bench = sim.write_atomic(sim.BUILD / "test_pattern" / "bins.sp", "\n".join(L) + "\n")
    rel = {}
    for corner in ("tt", "ff"):
        res = {}
        for mode in ("default", "hs"):
            j = sim.Job(str(bench), corner, 85.0, tag=f"parse_{mode}")
            d = sim.SIMDIR / j.name()
            d.mkdir(parents=True, exist_ok=True)
            (d / ".spiceinit").write_text("set ngbehavior=hs\n" if mode == "hs" else "")
            r = sim.run(j)
            assert r.ok, r.error
            res[mode] = r.measures
        rel[corner] = {k: abs(res["hs"][k] / res["default"][k] - 1) for k in res["default"]}
    inside = ("in_2_0p3", "ip_2_0p3", "in_0p84_0p15", "ip_0p84_0p15")
    edge = ("in_2_0p25", "ip_2_0p25", "in_0p42_0p25", "ip_0p42_0p25")
    assert all(rel["tt"][k] < 1e-6 for k in inside + edge), rel["tt"]
    assert all(rel["ff"][k] < 1e-6 for k in inside), rel["ff"]
    assert all(rel["ff"][k] > 1e-3 for k in edge), rel["ff"]


def test_merged_fingers_keep_every_device():
    text = ("* t\n.subckt a x y\nX1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "X2 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX3 y x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            ".ends a\n")
    m = p.merge_fingers(text)
    assert _devices(m) == _devices(text)
    assert "X1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2" in m and "X2 " not in m


def test_pattern_result_is_outside_the_spec_table():
    """The pattern test has no spec row; the datasheet reads its result file."""
    table = spec.load_table()
    assert all(r["result"] != "bank/pattern_test" for r in table["rows"])
