"""Sampled capacitive hold-level detector (schematic only; no DC current, no resistor).

Why not a resistive divider from VDD to VNEG: every microampere-second the
divider is on is charge pushed into VNEG. With 10 MOhm of res_xhigh_po (1.4 mm
of 0.35 um poly) the divider carries 0.21 uA; it must stay on a few hundred
ns for the distributed RC of the poly to settle, i.e. about 60 fC per sample:
30 mV on the 2 pF reservoir (the ripple limit is 10 mV) and a 15-30 nA load
on a pump sized for the bank's 1 nA. A schematic run of that version showed
VNEG pulled up to +0.25 V. Hence a capacitive divider, made of unit MIMs so
the trip is a capacitance ratio (like the resistor ratio, process-independent):

    sampling plate  CS = N_S units: top INL, bottom B
    reference plate CR = 1 unit: top INR, bottom SC (0 V, then VDD in the window)
    dummy           CD = N_S - 1 units: top INR, bottom VSS (equal total cap on both inputs)

Outside the window (DEB high): INL, INR reset to VSS (nfets SA, SA2), B on
VNEG (nfet SB), so CS holds -VNEG. In the window (oscillator, umtile.periph.osc):
DEB falls (resets and SB off), then SC rises: B goes to VSS through SCN and
CR's bottom to VDD, so INL = |VNEG| g and INR = VDD g / N_S with the same g =
C_unit N_S / (C_unit N_S + C_in); then CKB evaluates a pfet-input StrongARM
(tail starved by VBP mirrors); a starved NOR SR latch holds EN = 1 (pump on)
while INL < INR, i.e. |VNEG| < VDD / N_S = 0.30 V (N_S = 6).

SB (lvt nfet, B to VNEG) sits in the isolated p-well at VNEG; SCP (lvt pfet,
B to VSS) in an n-well at VSS (B stays in [VNEG, 0]). Their gates GB and GC
are driven through coupling MIMs from DEB and from SCB (SC inverted, locally)
and DC-restored by a clamp: a diode-connected nfet from the gate node to VSS
in the p-substrate, whose channel stops the node about one Vth above VSS and
whose drain junction stops it about 0.6 V below VSS (the clamp current comes
from VSS, never from VNEG), so the gates swing between about +0.5 V and
about -0.6 V to -0.9 V: SB on with Vgs ~ 0.8 V to
VNEG, SCP on with Vsg ~ 1 V from VSS (B is pulled all the way to VSS), both
off with about 0.5 V of reverse drive; no pair of any of these devices
exceeds ~1.3 V and no 1.8 V logic level reaches a device whose other end is
below ground.
GC's clamp is KC_STACK diodes in series and the SC -> SCB inverter has M_SCI
copies of I_ref. Both are 1 (the drawn, signed-off detector). With one diode
GC sits at +0.19 V at ff 85 C and SCP's leakage pulls B off VNEG between SB's
turn-off and INL's release, so the loop keeps the pump on there;
KC_STACK = 2 with M_SCI = 6 makes the loop regulate at every corner but
widens the trip's Monte Carlo spread (sigma about 16 mV, one seed at
-0.276 V): measured, not adopted (docs/hand_analysis.md 14.1).
Charge taken from VNEG per sample: CS |VNEG| plus B's parasitic, a few fC.
Ports: VDD VSS VNEG DEB SC CKB EN INL INR VBP VBN.
Status (issue 5): schematic, benched by benches/level_detector (trip,
hysteresis, fixed-seed Monte Carlo offset, current); layout not done.
"""
from __future__ import annotations

from umtile.periph._net import MIM, nfet, pfet
from umtile.periph.osc import inv, nor

NFL = "sky130_fd_pr__nfet_01v8_lvt"
PFL = "sky130_fd_pr__pfet_01v8_lvt"
TRIP = -0.30            # V = -VDD / N_S
N_S = 6                 # sampling plate units (reference plate is 1 unit)
UNIT = 1.0              # um, side of one unit MIM (capm.1 minimum)
CG_SIDE = 2.0           # um, gate coupling MIM of SB (GB)
CGC_SIDE = 2.0          # um, gate coupling MIM of SCP (GC)
M_SCI = 1               # SC -> SCB inverter: copies of I_ref (6: GC falls well before CKB, section 14.1)
WI, LI = 2.0, 0.5       # input pfets
M_TAIL = 12             # StrongARM tail: copies of the reference current
KC_STACK = 1            # GC clamp: diode-connected nfets in series (2: SCP further off in reset, section 14.1)


def _mim(name, a, b, side):
    return f"x{name} {a} {b} {MIM} w={side:g} l={side:g}"


def _nlvt(name, d, g, s, b, w, l):
    return f"x{name} {d} {g} {s} {b} {NFL} w={w:g} l={l:g}"


def _plvt(name, d, g, s, b, w, l):
    return f"x{name} {d} {g} {s} {b} {PFL} w={w:g} l={l:g}"


def _clamp(name, g, n):
    """n diode-connected nfets in series from gate node g to VSS (p-substrate)."""
    nodes = [g] + [f"{name}_{k}" for k in range(1, n)] + ["VSS"]
    return [nfet(name if k == 0 else f"{name}{k}", nodes[k], nodes[k], nodes[k + 1], "VSS", 0.42, 0.5)
            for k in range(n)]


def netlist(n_s: int = N_S) -> str:
    L = [".subckt hold_det VDD VSS VNEG DEB SC CKB EN INL INR VBP VBN"]
    # capacitive divider of unit MIMs (top plate, the capm/met4 side, on the inputs)
    L += [_mim(f"cs{k}", "INL", "B", UNIT) for k in range(n_s)]
    L.append(_mim("cr0", "INR", "SC", UNIT))
    L += [_mim(f"cd{k}", "INR", "VSS", UNIT) for k in range(n_s - 1)]
    # resets (INL, INR in [0, 0.3 V])
    L += [nfet("sa", "INL", "DEB", "VSS", "VSS", 0.42, 0.15),
          nfet("sa2", "INR", "DEB", "VSS", "VSS", 0.42, 0.15)]
    # VNEG-domain switches, isolated p-well at VNEG, cap-coupled gates with clamps
    L += [_nlvt("sb", "B", "GB", "VNEG", "VNEG", 0.42, 0.35),
          _plvt("scp", "B", "GC", "VSS", "VSS", 1.0, 0.35),
          _mim("cgb", "DEB", "GB", CG_SIDE),
          _mim("cgc", "SCB", "GC", CGC_SIDE),
          nfet("kb", "GB", "GB", "VSS", "VSS", 0.42, 0.5),
          ] + _clamp("kc", "GC", KC_STACK)
    L += inv("sci", "SC", "SCB", M_SCI)
    # StrongARM, pfet input (INR on m1, INL on m2), tail starved by a VBP mirror
    L += [pfet("ms", "ts", "VBP", "VDD", "VDD", 0.42, 1.0) + f" m={M_TAIL}",
          pfet("mt", "tl", "CKB", "ts", "VDD", 1.0, 0.25),
          pfet("m1", "x1", "INR", "tl", "VDD", WI, LI),
          pfet("m2", "x2", "INL", "tl", "VDD", WI, LI),
          pfet("m3", "op", "om", "x1", "VDD", 0.84, 0.25),
          pfet("m4", "om", "op", "x2", "VDD", 0.84, 0.25),
          nfet("m5", "op", "om", "VSS", "VSS", 0.42, 0.15),
          nfet("m6", "om", "op", "VSS", "VSS", 0.42, 0.15),
          nfet("r1n", "op", "CKB", "VSS", "VSS", 0.42, 0.15),
          nfet("r2n", "om", "CKB", "VSS", "VSS", 0.42, 0.15),
          nfet("r3n", "x1", "CKB", "VSS", "VSS", 0.42, 0.15),
          nfet("r4n", "x2", "CKB", "VSS", "VSS", 0.42, 0.15)]
    # NOR SR latch: S = om (INL < INR: VNEG too shallow) -> EN high, R = op -> EN low
    L += nor("la", "op", "ENB", "EN", M_TAIL)
    L += nor("lb", "om", "EN", "ENB", M_TAIL)
    L.append(".ends hold_det")
    return "\n".join(L) + "\n"


def bench(form: str = "short", corners=("tt", "ss", "ff"), temps=(27.0, 85.0),
          mc_n: int = 20) -> dict:
    """benches/level_detector/trip.sp: trip up/down over corners and a
    fixed-seed Monte Carlo of trip_up (tt_mm, 85 C, seeds 1..mc_n)."""
    from umtile import sim
    from umtile.periph import osc
    p = sim.BUILD / "periph" / "hold_det.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(osc.netlist() + netlist())
    fast = {"TR": "20u", "VLO": "-0.32", "VHI": "-0.28"}
    jobs = [sim.Job("level_detector/trip.sp", c, t, form, params=fast, includes=[str(p)])
            for c in corners for t in temps]
    out = {"trips": [(r.job.corner, r.job.temp, r.measures if r.ok else r.error)
                     for r in sim.run_many(jobs)]}
    if mc_n:
        out["mc"] = sim.monte_carlo("level_detector/trip.sp", "trip_up", n=mc_n, corner="tt_mm",
                                    temp=85.0, seed=1, params=fast, form=form,
                                    includes=[str(p)]).as_dict()
    return out


if __name__ == "__main__":
    import sys
    res = bench(sys.argv[1] if len(sys.argv) > 1 else "short")
    for c, t, m in res["trips"]:
        print(c, t, m if isinstance(m, str) else
              " ".join(f"{k}={v:.4g}" for k, v in sorted(m.items())))
    if "mc" in res:
        mc = res["mc"]
        print(f"MC trip_up tt_mm 85C n={mc['n']} mean={mc['mean']:.4f} sigma={mc['sigma']*1e3:.2f} mV "
              f"3sigma={3*mc['sigma']*1e3:.2f} mV failures={len(mc['failures'])}")
