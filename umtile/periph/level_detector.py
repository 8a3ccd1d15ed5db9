"""Sampled hold-level detector (schematic only; no DC idling current).

Divider: res_xhigh_po_0p35 R1 (top) and R2 (bottom) from VDD to VNEG, switched
on only while DEB is low (one short window per oscillator period) by pfet P1
(gate DEB) in series with cascode pfet P2 (gate at VSS, n-well tied to its own
source) so that no device sees VDD - VNEG = 2.1 V when the divider is off
(P1 about 1.8 V, P2 about 0.3 V). The reference is ground itself: R1/R2 = 6
puts the middle node MID at 0 V when VNEG = -0.30 V, so no reference current
flows (cf. the gate-received detector, docs/references/000_..., 4-4-1).
Comparator: pfet-input StrongARM latch (inputs MID and VSS), evaluating while
CKB is low, no static current once decided or in reset; a NOR SR latch holds
EN = 1 (pump on) when MID > 0, i.e. VNEG above the trip.
Ports: VDD VSS VNEG DEB CKB EN MID. Layout is not done (schematic level only).
"""
from __future__ import annotations

from umtile.periph._net import nfet, pfet, res, res_len

R_TOTAL = 10e6          # ohm, divider (0.21 uA while on)
TRIP = -0.30            # V
WI, LI = 2.0, 0.5       # input pfets
L1 = res_len(R_TOTAL * 1.8 / (1.8 - TRIP))
L2 = res_len(R_TOTAL * (-TRIP) / (1.8 - TRIP))


def netlist(l1: float = L1, l2: float = L2) -> str:
    L = [".subckt hold_det VDD VSS VNEG DEB CKB EN MID",
         pfet("p1", "dx", "DEB", "VDD", "VDD", 0.42, 0.25),
         pfet("p2", "dt", "VSS", "dx", "dx", 0.42, 0.25),
         res("r1", "dt", "MID", "VSS", l1),
         res("r2", "MID", "VNEG", "VSS", l2),
         # StrongARM, pfet input
         pfet("mt", "tl", "CKB", "VDD", "VDD", 1.0, 0.25),
         pfet("m1", "x1", "MID", "tl", "VDD", WI, LI),
         pfet("m2", "x2", "VSS", "tl", "VDD", WI, LI),
         pfet("m3", "op", "om", "x1", "VDD", 0.84, 0.25),
         pfet("m4", "om", "op", "x2", "VDD", 0.84, 0.25),
         nfet("m5", "op", "om", "VSS", "VSS", 0.42, 0.15),
         nfet("m6", "om", "op", "VSS", "VSS", 0.42, 0.15),
         nfet("r1n", "op", "CKB", "VSS", "VSS", 0.42, 0.15),
         nfet("r2n", "om", "CKB", "VSS", "VSS", 0.42, 0.15),
         nfet("r3n", "x1", "CKB", "VSS", "VSS", 0.42, 0.15),
         nfet("r4n", "x2", "CKB", "VSS", "VSS", 0.42, 0.15),
         # NOR SR latch: S = om -> EN high, R = op -> EN low
         pfet("la1", "la_m1", "op", "VDD", "VDD", 0.42, 0.25),
         pfet("la2", "EN", "ENB", "la_m1", "VDD", 0.42, 0.25),
         nfet("la3", "EN", "op", "VSS", "VSS", 0.42, 0.15),
         nfet("la4", "EN", "ENB", "VSS", "VSS", 0.42, 0.15),
         pfet("lb1", "lb_m1", "om", "VDD", "VDD", 0.42, 0.25),
         pfet("lb2", "ENB", "EN", "lb_m1", "VDD", 0.42, 0.25),
         nfet("lb3", "ENB", "om", "VSS", "VSS", 0.42, 0.15),
         nfet("lb4", "ENB", "EN", "VSS", "VSS", 0.42, 0.15),
         ".ends hold_det"]
    return "\n".join(L) + "\n"
