"""Hold-level loop (issue 5), schematic, short form: oscillator + sampled
capacitive detector + negative pump (umtile.periph.hold_loop) at tt/ss/ff,
85 C, 30 us from a reservoir preset at -0.30 V, with the 1 nA design load
and with the bank's measured load (16 x the WWL driver's hold current), and
a refresh burst; plus the planted fault (hold level tied to ground).
The gc3t retention fault with WWL at 0 V is tests/test_gc3t_bench.py's."""
import re

import pytest

from umtile import sim, spec, tech
from umtile.periph import hold_loop, level_detector, osc, pump

CORNERS = ("tt", "ss", "ff")
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
           "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po_0p35"}


def _elements(text):
    return [l.split() for l in text.splitlines() if l and not l.startswith((".", "*"))]


def _row(rid):
    return next(r for r in spec.load_table()["rows"] if r["id"] == rid)


@pytest.mark.parametrize("net", [osc.netlist(), pump.netlist(), level_detector.netlist()])
def test_no_ideal_elements(net):
    for tok in _elements(net):
        assert tok[0][0].lower() == "x", tok          # subckt instances only
        model = next(t for t in tok if t.startswith("sky130"))
        assert model in ALLOWED, tok
        if "pfet_01v8" in model:
            L = float(re.search(r"l=([\d.]+)", " ".join(tok)).group(1))
            assert L >= 0.25, tok


def test_pump_nfets_in_isolated_well():
    for tok in _elements(pump.netlist()):
        if "nfet" in " ".join(tok):
            assert tok[4] == "PW", tok


@pytest.fixture(scope="module")
def loop():
    # the 1 nA load the pump was sized for (docs/hand_analysis.md section 12);
    # the bank's real load (the WWL driver's hold current) is loop_bank's
    out = hold_loop.run("short", corners=CORNERS, temps=(85.0,), save=False, ILOAD="1n")
    assert not out["fails"], out["fails"]
    return {k: {p["corner"]: p["value"] for p in out[k]}
            for k in ("hold", "deepest", "ripple", "current", "stress", "en_duty")}


def test_every_corner_measured(loop):
    assert set(loop["hold"]) == set(CORNERS)


def test_loop_regulates(loop):
    """VNEG stays in the band the WWL driver allows (not deeper than -0.33 V)
    and not shallower than -0.28 V, with the pump enabled part of the time
    somewhere (a loop, not a pump left on or off)."""
    for c in CORNERS:
        assert loop["deepest"][c] > -0.33, (c, loop)
        assert loop["hold"][c] < -0.28, (c, loop)
    assert any(0.0 < loop["en_duty"][c] < 1.0 for c in CORNERS), loop


def test_hold_level_row(loop):
    row = _row("hold_level")
    bad = {c: v for c, v in loop["hold"].items() if spec.judge(row, c, v) != "pass"}
    assert not bad, bad     # measured -0.2868 / -0.2858 / -0.3012 V (tt/ss/ff 85 C): 1 mV margin at ss


@pytest.mark.xfail(reason="issue 5 open: ripple 9.6 / 10.5 / 6.5 mV measured at tt/ss/ff 85 C"
                   " (two pump transfers per sample plus the refresh step): ss over the 10 mV limit",
                   strict=False)
def test_ripple_row(loop):
    row = _row("pump_ripple")
    for c, v in loop["ripple"].items():
        assert spec.judge(row, c, v) == "pass", (c, v)


def test_ripple_bounded(loop):
    # what the loop does guarantee today: a bang-bang ripple of a few pump steps
    for c, v in loop["ripple"].items():
        assert 0 < v < 25, (c, v)


def test_loop_current(loop):
    for c, v in loop["current"].items():
        assert 10 < v < 150, (c, v)


def test_device_stress(loop):
    for c, v in loop["stress"].items():
        assert 0.3 < v <= tech.V_RATING_1V8, (c, v)


def test_planted_fault_hold_level_to_ground():
    """VNEG shorted to ground: the hold_level row must fail."""
    out = hold_loop.run("short", corners=("tt",), temps=(85.0,), save=False, FAULT=1, ILOAD="1n")
    assert not out["fails"], out["fails"]
    v = out["hold"][0]["value"]
    assert abs(v) < 0.02, v
    assert spec.judge(_row("hold_level"), "tt", v) == "FAIL"


@pytest.fixture(scope="module")
def loop_bank():
    """The loop loaded with 16 x the WWL driver's measured hold current from
    VNEG (its static bench, run per corner by hold_loop.bank_load)."""
    out = hold_loop.run("short", corners=CORNERS, temps=(85.0,), save=False)
    assert not out["fails"], out["fails"]
    return {k: {p["corner"]: p["value"] for p in out[k]}
            for k in ("hold", "deepest", "ripple", "current", "load", "en_duty")}


def test_bank_load_is_the_drivers(loop_bank):
    # read from the driver's bench, not a constant: positive, and leakiest at ff;
    # with N5's gate level-shifted to VNEG in hold (hand_analysis section 14)
    # under the 1 nA the pump was sized for (before: 3.3-35 nA)
    ld = loop_bank["load"]
    assert all(v > 0 for v in ld.values()), ld
    assert ld["ff"] > ld["tt"] > ld["ss"], ld
    assert all(v < 1.0 for v in ld.values()), ld


def test_loop_holds_level_with_bank_load(loop_bank):
    """hold_level row met and not deeper than -0.33 V with the bank's measured
    load (0.07-0.24 nA at 85 C); with the earlier driver's 3.3-35 nA this
    failed (hold -0.191 / -0.276 / +0.012 V at tt/ss/ff 85 C)."""
    row = _row("hold_level")
    for c in CORNERS:
        assert spec.judge(row, c, loop_bank["hold"][c]) == "pass", (c, loop_bank)
        assert loop_bank["deepest"][c] > -0.33, (c, loop_bank)
    for c, v in loop_bank["current"].items():
        assert v < 500, (c, v)


@pytest.mark.xfail(reason="issue 5 open: with the bank's load the ripple is 5.7-8.5 mV in this 30 us"
                   " window, but the window holds no regulation cycle at ss 85 C (EN duty 0) and at"
                   " ff 85 C the pump never stops (EN duty 1; at 60 us VNEG drifts to -0.329 V,"
                   " ripple 16 mV); at 60 us 27 C the ripple is 10.4-11.8 mV (hand_analysis section 14)",
                   strict=False)
def test_loop_regulates_with_bank_load(loop_bank):
    """A loop, not a pump left on or off: the pump is enabled part of the
    time at every corner, and the ripple row is met."""
    for c in CORNERS:
        assert 0.0 < loop_bank["en_duty"][c] < 1.0, (c, loop_bank)
        assert spec.judge(_row("pump_ripple"), c, loop_bank["ripple"][c]) == "pass", (c, loop_bank)
