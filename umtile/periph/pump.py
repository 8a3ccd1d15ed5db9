"""Single-stage cross-coupled negative charge pump for the hold level (schematic only).

    CKP ──||── A          CKPB ──||── B        (C_fly, cap_mim_m3_1)
    clamps  : pfet VSS->A gate B, pfet VSS->B gate A   (n-well at VSS)
    transfer: nfet A->VNEG gate B, nfet B->VNEG gate A (isolated p-well PW)
    well    : nfet PW->A gate B, nfet PW->B gate A     (PW follows the lower flying node)
    C_res   : VNEG to VSS, cap_mim_m3_1 (~2 pF)

In steady state A and B swing between VSS and about -VDD in antiphase. The
isolated p-well PW is switched to whichever flying node is at -VDD, so it sits
near -VDD: every source/drain-to-body junction is reverse biased and the
transfer nfet has no body effect when it conducts. Stress (steady state,
VDD = 1.8 V, VNEG = -0.30 V): transfer nfet gate-drain A/B pair 1.8 V,
gate-VNEG 1.5 V, body-gate 1.8 V, body-VNEG 1.5 V; clamp pfets gate-drain
1.8 V, gate-body (n-well at VSS) 1.8 V; the DNW of PW at VSS sees 1.8 V.
All <= 1.8 V < 1.98 V (rating); the benches check the worst pair in transient.
Ports: VSS VNEG CKP CKPB PW. Layout is not done (schematic level only).
"""
from __future__ import annotations

from umtile.periph._net import mim, nfet, pfet

CFLY_SIDE = 1.2      # um: 1.44 um^2 -> about 3.6 fF with perimeter, per side
CRES_SIDE = 31.6     # um: 1000 um^2 -> about 2.0 pF
WT, LT = 0.42, 0.15  # transfer nfets
WC, LC = 0.42, 0.25  # clamp pfets (standby powered: L >= 0.25)
WW, LW = 0.42, 0.15  # well switches


def netlist(cfly_side: float = CFLY_SIDE, cres_side: float = CRES_SIDE) -> str:
    L = [".subckt hold_pump VSS VNEG CKP CKPB PW",
         mim("cfa", "CKP", "fa", cfly_side, cfly_side),
         mim("cfb", "CKPB", "fb", cfly_side, cfly_side),
         pfet("pca", "fa", "fb", "VSS", "VSS", WC, LC),
         pfet("pcb", "fb", "fa", "VSS", "VSS", WC, LC),
         nfet("nta", "fa", "fb", "VNEG", "PW", WT, LT),
         nfet("ntb", "fb", "fa", "VNEG", "PW", WT, LT),
         nfet("nwa", "PW", "fb", "fa", "PW", WW, LW),
         nfet("nwb", "PW", "fa", "fb", "PW", WW, LW),
         mim("cres", "VNEG", "VSS", cres_side, cres_side),
         ".ends hold_pump"]
    return "\n".join(L) + "\n"
