"""Case c-retention-unwritten (issue 18): the retention bench with the '1'
never written to a readable level, run through the harness as the gc3t bench
runs it, with the inputs and expected outcomes read from the case's README;
and the same rule ('retention is how long the written state stays readable':
0 when the state is not readable at the start of the hold, TSTOP only as a
flagged lower bound of a state that was) on inputs the case does not name:
the extracted cell, other corners, the 0 V hold, the '0', a short TSTOP.

No point is saved to build/results: these runs are not the spec rows'
operating points."""
import re
from pathlib import Path

import pytest

from umtile import sim, spec
from umtile.cells import gc3t_bench

CASE = Path(__file__).parent / "fixtures" / "c-retention-unwritten" / "README.md"
BENCH = "gc3t/retention.sp"


def _num(s: str) -> float:
    return float(s.replace("−", "-"))


def read_case() -> dict:
    """The case's inputs (corner, temperature, VH, VMIN, V0MAX, TSTOP) and its
    table: VWWL, vsn1_hold0 and what is expected ('about X ms', or '0 ms,
    or refused' with the limit never to be reached)."""
    text = CASE.read_text()
    m = re.search(r"at (\w+), ([-\d.]+) C, VH = ([-−\d.]+) V, VMIN = ([\d.]+) V, "
                  r"V0MAX = ([\d.]+) V, TSTOP = ([\d.]+) ms", text)
    assert m, "the case's input line changed"
    case = {"corner": m.group(1), "temp": _num(m.group(2)), "VH": _num(m.group(3)),
            "VMIN": _num(m.group(4)), "V0MAX": _num(m.group(5)), "tstop_ms": _num(m.group(6)),
            "rows": []}
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) != 4 or not re.fullmatch(r"[\d.]+", c[0]):
            continue
        row = {"VWWL": _num(c[0]), "vsn1_hold0": _num(re.match(r"([-\d.]+) V", c[1]).group(1))}
        about = re.match(r"about ([\d.]+) ms", c[3])
        zero = re.match(r"0 ms\b.*never a value >= ([\d.]+) ms", c[3])
        if about:
            row["about_ms"] = _num(about.group(1))
        elif zero:
            row["never_ms"] = _num(zero.group(1))
        else:
            raise AssertionError(f"unread expectation in the case table: {c[3]!r}")
        case["rows"].append(row)
    return case


def _job(net, corner, temp, vh, vwwl, vmin, v0max, tstop_ms, tag):
    return sim.Job(BENCH, corner, temp,
                   params={"VH": vh, "VWWL": vwwl, "VMIN": vmin, "V0MAX": v0max,
                           "TSTOP": f"{tstop_ms:.6g}m"},
                   includes=[str(net)], tag=tag)


@pytest.fixture(scope="module")
def case():
    c = read_case()
    # the case's limit is the retention_hold row's, its levels the gc3t bench's
    row = next(r for r in spec.load_table()["rows"] if r["id"] == "retention_hold")
    c["row"] = row
    net = gc3t_bench.schematic_netlist()
    jobs = [_job(net, c["corner"], c["temp"], c["VH"], r["VWWL"], c["VMIN"], c["V0MAX"],
                 c["tstop_ms"], "case_ret_unwritten") for r in c["rows"]]
    c["results"] = sim.run_many(jobs)
    return c


def test_case_read_as_written(case):
    assert len(case["rows"]) == 3
    assert sum("about_ms" in r for r in case["rows"]) == 1
    assert (case["VMIN"], case["V0MAX"]) == (gc3t_bench.VMIN, gc3t_bench.V0MAX)
    for r in case["rows"]:
        if "never_ms" in r:
            assert r["never_ms"] == spec.limit_at(case["row"], case["corner"])


def test_case_outcomes(case):
    """1.8 V: about the README's retention, a crossing (not a bound); the
    unwritten '1' (1.0 and 0.7 V): retention 0, judged FAIL by the row."""
    for row, r in zip(case["rows"], case["results"]):
        assert r.ok, r.error
        m = r.measures
        assert abs(m["vsn1_hold0"] - row["vsn1_hold0"]) <= 0.01, (row, m)
        status = spec.judge(case["row"], case["corner"], m["tret_ms"])
        if "about_ms" in row:
            assert abs(m["tret_ms"] - row["about_ms"]) <= 0.01 * row["about_ms"], (row, m)
            assert status == "pass"
        else:
            assert m["vsn1_hold0"] < case["VMIN"], m           # the case's premise
            assert m["tret_ms"] == 0 and m["tret_ms"] < row["never_ms"], m
            assert status == "FAIL"
    # what the bench says each figure stands for
    for row, r in zip(case["rows"], case["results"]):
        m = r.measures
        if "about_ms" in row:
            assert m["w1"] == 1 and m["w0"] == 1 and m["tret_lb"] == 0, m
            assert gc3t_bench.retention_flags(m) == {
                "written": True, "lower_bound": False,
                "vsn1_hold0": m["vsn1_hold0"], "vsn0_hold0": m["vsn0_hold0"]}
        else:
            assert m["w1"] == 0 and m["t1_ms"] == 0 and m["tret_lb"] == 0, m
            assert gc3t_bench.retention_flags(m)["written"] is False


def _rule_holds(m, vmin, v0max, tstop_ms):
    """The bench's figure against its own definition, from its own printed levels."""
    w1, w0 = m["vsn1_hold0"] > vmin, m["vsn0_hold0"] < v0max
    assert (m["w1"], m["w0"]) == (float(w1), float(w0)), m
    if not w1:
        assert m["t1_ms"] == 0 and m["t1_lb"] == 0, m
    if not w0:
        assert m["t0_ms"] == 0 and m["t0_lb"] == 0, m
    if not (w1 and w0):
        assert m["tret_ms"] == 0 and m["tret_lb"] == 0, m
    for t, lb in (("t1_ms", "t1_lb"), ("t0_ms", "t0_lb")):
        if m[lb]:
            assert m[t] == pytest.approx(tstop_ms), m
    assert m["tret_lb"] == m["t1_lb"] * m["t0_lb"]
    assert m["tret_ms"] == min(m["t1_ms"], m["t0_ms"])


def test_rule_on_other_inputs(case, tmp_path):
    """The extracted cell, another corner, the 0 V hold; then, with levels
    taken from the case's 1.8 V run, the '0' judged against a V0MAX below its
    written level (never readable: 0, where the old bench's rise=1 never
    triggered and gave TSTOP) and a TSTOP shorter than the retention (a
    readable state: TSTOP, flagged as a lower bound)."""
    from umtile.cells.gc3t import extracted_netlist
    c = case
    sch = gc3t_bench.schematic_netlist()
    ext = extracted_netlist(sim.BUILD / "cells" / "gc3t_layout_case_ret")
    lo = min(r["VWWL"] for r in c["rows"] if "never_ms" in r)
    hi = max(r["VWWL"] for r in c["rows"])
    full = next(r for row, r in zip(c["rows"], c["results"]) if "about_ms" in row).measures
    args = (c["VMIN"], c["V0MAX"], c["tstop_ms"])
    jobs = [_job(ext, c["corner"], c["temp"], c["VH"], hi, *args, "case_ret_ext"),
            _job(ext, c["corner"], c["temp"], c["VH"], lo, *args, "case_ret_ext"),
            _job(sch, "ss", c["temp"], 0.0, lo, *args, "case_ret_ss0"),
            _job(sch, "tt", c["temp"], 0.0, hi, *args, "case_ret_tt0"),
            _job(sch, c["corner"], c["temp"], c["VH"], hi, c["VMIN"],
                 full["vsn0_hold0"] - 0.05, c["tstop_ms"], "case_ret_zero_low"),
            _job(sch, c["corner"], c["temp"], c["VH"], hi, c["VMIN"], c["V0MAX"],
                 0.5 * full["tret_ms"], "case_ret_short")]
    res = sim.run_many(jobs)
    for j, r in zip(jobs, res):
        assert r.ok, r.error
        _rule_holds(r.measures, j.params["VMIN"], j.params["V0MAX"],
                    float(j.params["TSTOP"].rstrip("m")))
    m = [r.measures for r in res]
    # extracted: written at the full level, not at the case's unwritten level
    assert m[0]["w1"] == 1 and m[0]["tret_ms"] > 0 and m[0]["tret_lb"] == 0
    assert m[1]["w1"] == 0 and m[1]["tret_ms"] == 0
    assert m[2]["w1"] == 0 and m[2]["tret_ms"] == 0
    assert m[3]["w1"] == 1 and 0 < m[3]["tret_ms"] < c["tstop_ms"] and m[3]["tret_lb"] == 0
    assert m[4]["w0"] == 0 and m[4]["t0_ms"] == 0 and m[4]["tret_ms"] == 0
    assert m[5]["tret_lb"] == 1 and m[5]["tret_ms"] == pytest.approx(0.5 * full["tret_ms"])
    assert gc3t_bench.retention_flags(m[5])["lower_bound"] is True
    assert gc3t_bench.retention_flags(m[3])["lower_bound"] is False
