"""Case c-pattern-ref (issue 15): the pattern test's command line on rows 2,
7, 9, 12 at ss, schematic, patterns zeros, ones and checker, run exactly as
the case's README says (the three commands, through a subprocess, after the
bank is built by the project's own code), with the outcomes of its
expected.tsv: every run reads every bit right (exit 0) or stops naming an
invalid solution (non-zero exit, never a PASS), and in every run that reports
a result the reference and the read bit lines stay within the case's window
at every strobe (|bit line - VREF| below its limit).

Before the fix the hs parse mode solved the deck to a reference at -2714 V;
the all-zeros run read its 64 '0's right on that solution and passed.  The
unit tests below plant such solutions (and a dead amplifier, and an
all-zeros run with no '1' read) in the bench's own judging code and check
that none of them passes.

The case's runs use their own build folder (UMTILE_BUILD) and results
(UMTILE_RESULTS): they are not the spec rows' or the suite's points."""
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from umtile import bank as bk
from umtile import sim
from umtile.bank import pattern as p

from helpers import fresh_dir

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "fixtures" / "c-pattern-ref"
OUT = sim.BUILD / "tests" / "pattern_ref_case"


def read_case() -> dict:
    """The README's commands and window, expected.tsv's rows."""
    text = (CASE / "README.md").read_text()
    cmds = [ln.strip() for ln in text.splitlines() if ln.startswith("    python -m umtile.bank.pattern")]
    m = re.search(r"lie within (-?[\d.]+) V \.\. (-?[\d.]+) V", text)
    assert m, "the case's window line changed"
    rows = []
    lines = (CASE / "expected.tsv").read_text().splitlines()
    head = lines[0].split("\t")
    for ln in lines[1:]:
        if not ln.strip():
            continue
        r = dict(zip(head, ln.split("\t")))
        wrong = re.match(r"(\d+) \(or a non-zero exit naming an invalid solution\)$", r["wrong_bits"])
        lim = re.match(r"< (\d+)$", r["max_abs_bitline_minus_vref_mV"])
        assert wrong and lim, f"unread expectation in expected.tsv: {r}"
        rows.append({"command": r["command"], "pattern": r["pattern"], "wrong": int(wrong.group(1)),
                     "max_abs_mv": float(lim.group(1))})
    return {"commands": cmds, "window": (float(m.group(1)), float(m.group(2))), "rows": rows}


def _run(cmd: str, env: dict) -> dict:
    argv = shlex.split(cmd)
    assert argv[0] == "python"
    t0 = time.time()
    r = subprocess.run([sys.executable] + argv[1:], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=1800)
    return {"rc": r.returncode, "out": r.stdout, "err": r.stderr, "seconds": time.time() - t0}


@pytest.fixture(scope="module")
def case():
    c = read_case()
    d = fresh_dir(OUT)
    bk.netlists(d / "bank", pex=False)          # the bank as umtile.bank builds it (schematic view)
    env = dict(os.environ, UMTILE_BUILD=str(d), UMTILE_RESULTS=str(d / "results"))
    with ThreadPoolExecutor(max_workers=max(1, min(len(c["rows"]), sim.workers()))) as ex:
        res = list(ex.map(lambda r: _run(r["command"], env), c["rows"]))
    c["runs"] = {r["command"]: x for r, x in zip(c["rows"], res)}
    for cmd, x in c["runs"].items():
        print(f"{x['seconds']:6.1f} s  exit {x['rc']}  {cmd}")
    return c


def _rows_of(cmd: str) -> list:
    return [int(x) for x in re.search(r"--rows (\S+)", cmd).group(1).split(",")]


def test_case_read_as_written():
    c = read_case()
    assert c["commands"] == [r["command"] for r in c["rows"]]
    assert [r["pattern"] for r in c["rows"]] == ["zeros", "ones", "checker"]
    assert all(f"--patterns {r['pattern']}" in r["command"] for r in c["rows"])
    assert c["window"] == (-0.5, 2.3)


def test_each_command_reads_right_or_names_an_invalid_solution(case):
    for r in case["rows"]:
        x = case["runs"][r["command"]]
        out = x["out"]
        assert "Traceback" not in x["err"], x["err"][-2000:]
        head = re.search(rf"^ss 85 C {r['pattern']}: (\d+) bits (read|sampled)(.*)$", out, re.M)
        assert head, out[-3000:]
        if x["rc"] == 0:
            assert "INVALID" not in out
            assert int(head.group(1)) == 16 * len(_rows_of(r["command"]))
            assert re.match(rf", {r['wrong']} wrong \(\d+ s\)  PASS$", head.group(3)), head.group(0)
            assert re.search(rf"^pattern test: {r['wrong']} wrong bits$", out, re.M), out[-2000:]
            assert re.search(r"^  read path \(.*\): ok$", out, re.M), out[-2000:]
        else:
            # the only other outcome the case accepts: refused, naming the invalid solution
            assert x["rc"] == p.EXIT_INVALID, (x["rc"], out[-3000:])
            assert "INVALID SOLUTION" in head.group(0) and "PASS" not in out
            assert re.search(r"^pattern test: INVALID SOLUTION in 1 run\(s\)", out, re.M)


def test_reported_runs_stay_within_the_supplies(case):
    lo, hi = case["window"]
    reported = 0
    for r in case["rows"]:
        x = case["runs"][r["command"]]
        if x["rc"] != 0:
            continue
        reported += 1
        m = re.search(r"^  at SAE: VREF (\S+) \.\. (\S+) V, read bit lines (\S+) \.\. (\S+) V, "
                      r"max \|bit line - VREF\| (\S+) mV$", x["out"], re.M)
        assert m, x["out"][-2000:]
        vref0, vref1, rbl0, rbl1, mx = map(float, m.groups())
        assert lo <= vref0 <= vref1 <= hi and lo <= rbl0 <= rbl1 <= hi, m.group(0)
        assert mx < r["max_abs_mv"], m.group(0)
    # a '1' bit line sits below the reference and a '0' above it in a working read: the
    # checkerboard's runs show both (the bench's own margins line)
    x = case["runs"][case["rows"][2]["command"]]
    if x["rc"] == 0:
        mm = re.search(r"^  bit line - VREF at SAE: '0' min (\S+) mV, '1' max (\S+) mV$", x["out"], re.M)
        assert mm and float(mm.group(1)) > 0 > float(mm.group(2)), x["out"][-2000:]
    print(f"{reported} of {len(case['rows'])} runs reported a result")


# ---------------------------------------------------------------- the guard on planted solutions

ROWS = (2, 7, 9, 12)


def _net() -> p.BenchNet:
    """A bench netlist's names (no file is read: ``sequence`` only names nodes)."""
    return p.BenchNet(Path("bank.spice"), "schematic", Path("bank.spice"), ["VSS", "VDD"],
                      {(r, c): f"xb.sn_r{r}_c{c}" for r in range(16) for c in range(16)},
                      {c: f"rbl_c{c}" for c in range(16)}, "xb.vref")


def _planted(pattern: str, sample, check: bool = True) -> tuple:
    """The judged run of ``pattern`` on ROWS whose ngspice log holds
    ``sample(op, expect) -> dict(q, b, m, r, v, s)`` at every strobe."""
    seq = p.ops(pattern, p.HOLD_MS, ROWS)
    if check:
        seq = p.read_path_check(seq) + seq
    sq = p.sequence(seq, _net())
    L, nerr = [], 0
    for k, op, *_t in sq.reads:
        for c in range(16):
            s = sample(op, op.bits[c])
            L += [f"q{k}_{c}               =  {s['q']:.6e}", f"b{k}_{c}  = {s['b']:.6e}",
                  f"m{k}_{c} = {s['r'] - s['v']:.6e}", f"r{k}_{c} = {s['r']:.6e}",
                  f"s{k}_{c} = {s['s']:.6e}"]
            if op.phase != p.CHECK_PHASE:
                e = op.bits[c]
                nerr += not ((s["q"] > 0.8 * 1.8 and s["b"] < 0.36) if e else (s["q"] < 0.36 and s["b"] > 1.44))
        L.append(f"v{k}_0 = {sample(op, 0)['v']:.6e}")
    n = sum(op.phase != p.CHECK_PHASE for _k, op, *_t in sq.reads)
    v = p.judge_values("\n".join(L), sq, {"ok": True, "error": "", "seconds": 1.0, "bits": []},
                       p.HOLD_V, {"nerr": nerr, "nread": n})
    out = p.account({"runs": {}, "failures": [], "points": []}, "ss", pattern, v, "planted/run.sp",
                    {"corner": "ss", "pattern": pattern, "rows": list(ROWS)})
    return v, out


def _working(vref=1.777):
    """What a working read gives (the case's measured levels): '0' line 41 mV above the
    reference, '1' line at 0 V, the amplifier's outputs at the rails."""
    def s(op, e):
        return {"q": 1.8 if e else 0.0, "b": 0.0 if e else 1.8, "r": 0.0 if e else vref + 0.041,
                "v": vref, "s": 0.8 if e else 0.0}
    return s


def test_guard_passes_a_working_read():
    """The guard can pass: a solution inside the supplies that reads every bit right."""
    for pattern in ("zeros", "ones", "checker"):
        v, out = _planted(pattern, _working())
        assert not v["invalid"] and not v["read_path"] and v["nerr"] == 0, (v["invalid"], v["read_path"])
        text, rc = p.verdict(out)
        assert rc == 0 and "pattern test: 0 wrong bits" in text
        assert "PASS" in p.report(out)


def test_guard_refuses_the_reference_at_minus_2714_volts():
    """The hs solution of issue 15: VREF at -2714 V, every '0' line 2.7 kV above it, D low
    and DB high at every strobe - every bit 'reads' '0'.  Refused: not judged, no PASS, the
    command's exit names the invalid solution."""
    def s(op, e):
        return {"q": 0.0, "b": 1.8, "r": 1.818, "v": -2713.87, "s": 0.8 if e else 0.0}
    v, out = _planted("zeros", s)
    assert v["invalid"] and v["nerr"] is None
    assert any("VREF" in m and "-2714 V" in m for m in v["invalid"]), v["invalid"][:3]
    rep = p.report(out)
    assert "INVALID SOLUTION" in rep and "PASS" not in rep, rep
    text, rc = p.verdict(out)
    assert rc == p.EXIT_INVALID and "INVALID SOLUTION" in text, text
    assert out["points"][0]["value"] is None and out["points"][0]["invalid"]


@pytest.mark.parametrize("key,value", [("r", 2.31), ("r", -0.51), ("v", 1.81), ("v", -0.01),
                                       ("q", 2.4), ("b", -0.6), ("s", -0.81)])
def test_guard_window_edges(key, value):
    """Any one sampled quantity just outside its window makes the run invalid (the bit line,
    D and DB within 0.5 V of VSS .. VDD, the reference within VSS .. VDD, the storage node
    within 0.5 V of the hold level .. VDD); the same run inside is valid."""
    base = _working()

    def row9(val):
        """The working samples with ``key`` at ``val`` on row 9's strobes."""
        def s(op, e):
            x = base(op, e)
            if op.row == 9 and op.phase != p.CHECK_PHASE:
                x[key] = val
            return x
        return s
    v, out = _planted("checker", row9(value))
    assert v["invalid"], (key, value)
    assert p.verdict(out)[1] == p.EXIT_INVALID
    lo, hi = {"r": (-0.5, 2.3), "v": (0.0, 1.8), "q": (-0.5, 2.3), "b": (-0.5, 2.3), "s": (-0.8, 2.3)}[key]
    v2, _ = _planted("checker", row9(min(max(value, lo), hi)))
    assert not v2["invalid"], v2["invalid"][:3]


def test_dead_amplifier_fails_an_all_zeros_run():
    """A sense amplifier that never resolves (D and DB both low) reads no '0' either:
    with a valid reference the all-zeros run is 64 wrong bits, not a PASS."""
    def s(op, e):
        return dict(_working()(op, e), q=0.0, b=0.0)
    v, out = _planted("zeros", s)
    assert not v["invalid"] and v["nerr"] == 64
    text, rc = p.verdict(out)
    assert rc == 1 and "PASS" not in p.report(out)


def test_all_zeros_run_must_show_its_amplifier_read_a_one():
    """An amplifier stuck at '0' (D low, DB high, whatever the bit line) reads every '0' of an
    all-zeros pattern right; the run's read-path check (a '1' written and read back before
    the pattern) then reads wrong and the run fails.  A zeros run without the check (no '1'
    read anywhere in it) does not pass either."""
    def stuck(op, e):
        return dict(_working()(op, e), q=0.0, b=1.8)
    v, out = _planted("zeros", stuck)
    assert not v["invalid"] and v["nerr"] == 0 and v["read_path"]
    assert {b["expect"] for b in v["checks"]} == {1}
    text, rc = p.verdict(out)
    assert rc == 1 and "READ PATH CHECK FAILED" in text and "PASS" not in p.report(out)
    assert out["points"][0]["value"] is None
    v, out = _planted("zeros", _working(), check=False)
    assert v["nerr"] == 0 and any("never read a '1'" in m for m in v["read_path"])
    assert p.verdict(out)[1] == 1


def test_read_path_check_only_where_the_pattern_lacks_a_value():
    """The check's operations: a solid '1' word for zeros, a solid '0' word for ones (written
    and read at once, before the pattern, on its first read row); none for the
    checkerboard, whose reads hold both values in every column."""
    def check(pattern):
        return p.read_path_check(p.ops(pattern, p.HOLD_MS, ROWS))
    assert [(o.kind, o.row, o.bits) for o in check("zeros")] == [("w", 2, (1,) * 16), ("r", 2, (1,) * 16)]
    assert [(o.kind, o.bits) for o in check("ones")] == [("w", (0,) * 16), ("r", (0,) * 16)]
    assert check("checker") == [] and check("checker_march") == []
    assert all(o.phase == p.CHECK_PHASE for o in check("ones") if o.kind == "r")
