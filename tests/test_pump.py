"""Hold-level loop (issue 5), schematic level.

Structural checks only. The loop does not regulate yet (issue 5 stays open):
the starved oscillator's decode outputs sit near 0.8 V instead of swinging
rail to rail, so the divider stays half on and the pump does not run. No
regulation figure is claimed until a bench shows one.
"""
import re

import pytest

from umtile.periph import level_detector, osc, pump

ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po_0p35"}


def _elements(text):
    return [l.split() for l in text.splitlines() if l and not l.startswith((".", "*"))]


@pytest.mark.parametrize("net", [osc.netlist(), pump.netlist(), level_detector.netlist()])
def test_no_ideal_elements(net):
    for tok in _elements(net):
        assert tok[0][0].lower() == "x", tok          # subckt instances only
        model = next(t for t in tok if t.startswith("sky130"))
        assert model in ALLOWED, tok
        if model.endswith("pfet_01v8"):
            L = float(re.search(r"l=([\d.]+)", " ".join(tok)).group(1))
            assert L >= 0.25, tok


def test_divider_ratio_trips_at_minus_0p30():
    l1, l2 = level_detector.L1, level_detector.L2
    # MID = 0 when VNEG = -0.30 V: R1/R2 = 1.8/0.3
    assert abs(l1 / l2 - 6.0) < 0.01


def test_pump_nfets_in_isolated_well():
    for tok in _elements(pump.netlist()):
        if "nfet" in " ".join(tok):
            assert tok[4] == "PW", tok
