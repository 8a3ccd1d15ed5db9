"""Slow current-starved ring oscillator and the loop's timing decode (schematic only).

Every gate (ring stage or decode gate) is a minimum switching pair between its
own starving stacks: NS series nfets (W 0.42, L 20, gate at VDD) to VSS and PS
series pfets (W 0.42, L 20, gate at VSS) to VDD. A gate's current is therefore
bounded by the stacks' saturation current at every instant, so the slow ring
edges cause no large crowbar current in the gates that read them. The ring
period is set by cap_mim_m3_1 loads on the ring nodes; ring nodes n1 and n2
carry a light load so that two short windows can be decoded:

    DEB  = NAND(n0, !n2)  low for d1+d2 after n0 rises: divider enable (active low)
    CKB  = NAND(!n1, !n2) low for d2 inside that window: comparator evaluate (active low)
    CKP/CKPB = NAND(n3, EN) and its inverse: pump clock, static while EN = 0

Ports: VDD VSS EN DEB CKB CKP CKPB N0. All pfets are standby-powered and have
L >= 0.25 um (starving stacks L 20 um); switching nfets L 0.15.
Layout is not done (schematic level only).
"""
from __future__ import annotations

from pathlib import Path

from umtile.periph._net import mim, nfet, pfet

NS, PS, LS = 36, 9, 20.0          # starving stacks
WN, LN, WP, LP = 0.42, 0.15, 0.42, 0.25
# ring-node MIM sides (um): heavy on n0, n3, n4; light on n1, n2 (the windows)
RING_MIM = {"n0": 2.0, "n1": 1.0, "n2": 1.0, "n3": 2.0, "n4": 2.0}


def _stacks(tag: str, vp: str, vn: str) -> list[str]:
    out = []
    prev = "VDD"
    for k in range(PS):
        nxt = vp if k == PS - 1 else f"sp_{tag}_{k}"
        out.append(pfet(f"ps_{tag}_{k}", nxt, "VSS", prev, "VDD", WP, LS))
        prev = nxt
    prev = "VSS"
    for k in range(NS):
        nxt = vn if k == NS - 1 else f"sn_{tag}_{k}"
        out.append(nfet(f"ns_{tag}_{k}", nxt, "VDD", prev, "VSS", WN, LS))
        prev = nxt
    return out


def _inv(tag, a, y):
    vp, vn = f"vp_{tag}", f"vn_{tag}"
    return _stacks(tag, vp, vn) + [pfet(f"p_{tag}", y, a, vp, "VDD", WP, LP),
                                   nfet(f"n_{tag}", y, a, vn, "VSS", WN, LN)]


def _nand(tag, a, b, y):
    vp, vn = f"vp_{tag}", f"vn_{tag}"
    return _stacks(tag, vp, vn) + [pfet(f"pa_{tag}", y, a, vp, "VDD", WP, LP),
                                   pfet(f"pb_{tag}", y, b, vp, "VDD", WP, LP),
                                   nfet(f"na_{tag}", y, a, f"m_{tag}", "VSS", WN, LN),
                                   nfet(f"nb_{tag}", f"m_{tag}", b, vn, "VSS", WN, LN)]


def netlist(ring_mim: dict | None = None) -> str:
    rm = dict(RING_MIM, **(ring_mim or {}))
    L = [".subckt hold_osc VDD VSS EN DEB CKB CKP CKPB N0"]
    nodes = ["n0", "n1", "n2", "n3", "n4"]
    for i, a in enumerate(nodes):
        y = nodes[(i + 1) % 5]
        L += _inv(f"r{i}", a, y)
        L.append(mim(f"c{a}", a, "VSS", rm[y], rm[y]))
    L += _inv("i1", "n1", "n1b") + _inv("i2", "n2", "n2b")
    L += _nand("de", "n0", "n2b", "DEB")
    L += _nand("ck", "n1b", "n2b", "CKB")
    L += _nand("pp", "n3", "EN", "CKP")
    L += _inv("pq", "CKP", "CKPB")
    L.append(".ends hold_osc")
    return "\n".join(L) + "\n"
