"""The bank's control timer (issue 6): self-timed read and write control from
one clock edge, drawn from the primitives.

Inputs: CLK (an operation starts on its rising edge), RD / WR (request, logic
levels, set up before the edge; one of them at a time).  Outputs, each
generated on chip (hand_analysis.md section 24)::

    write:  WEB low, WD high at once; WEN (-> decoder -> SEL -> WWL) high
            after a lead, for a pulse width; WEB back high a tail after WEN
            falls; WD low one lead after WEB (the write driver's order)
    read:   PARK low, ENB low (reference on) and PREB low (precharge) at once;
            PREB high and REN (-> decoder -> SELB -> RWL) high after the
            precharge window; SAE when the *replica bit line* has fallen
            through the detector's threshold; a hold after SAE the read
            latch resets: REN, SAE low, PARK, ENB high

Logic (static CMOS, every pfet L = 0.25: powered in standby)::

    CKDB  = CLK through 3 inverters (edge pulse)
    SRB   = NAND3(CLK, CKDB, RD)       SWB = NAND3(CLK, CKDB, WR)   (active-low start pulses)
    RA    = NAND2(SRB, RAB), RAB = NAND2(RA, RRB)                  read latch, reset RRB
    WA    = NAND2(SWB, WAB), WAB = NAND2(WA, WRB)                  write latch, reset WRB
    RA -> chain (n_pre pairs) -> RAP;  PREB = NAND2(RA, not RAP);  REN = RA and RAP
    PARK = ENB = not RA (own inverters)
    REN -> 3 inverters -> RWL driver (the array's) -> RRWL          replica word line
    RTRIP = not RRBL;  SAE = REN and RTRIP (buffered)
    SAE -> chain (n_hold pairs, odd) -> RRB                        read reset
    WA -> chain: WT1 (n_lead pairs), WT2 (+ n_w pairs), WT3 (+ n_tail pairs)
    WEN = WT1 and not WT2;  WRB = not WT3;  WEB = not WA;  WD = WA or WT1

Replica read path: a column of NROW cells of the array's own gc3t (its
netlist read at run time), N_REP of them with their write word line at VDD
and their write bit line at VR = V_min (the worst '1' after retention,
0.60 V: a ratio of two res_xhigh_po, switched on by RA and *held* on the
dummy storage nodes between reads, both switches off), their read word line
RRWL; the others with both word lines at VSS: the real bit line's load.  The
replica bit line RRBL carries the read slice's precharge/park devices and the
sense amplifier's input load (isolation pfet + one input device of the pair),
and its drawn wire (``c_rrbl``, ``c_rrbl_rwl``: measured off the extraction,
``rrbl_load``), so it discharges N_REP times faster than a data line reading
V_min, over every corner and temperature; the detector (a skewed inverter)
trips after ~1 V of swing, i.e. when the real '1' line has fallen
~1 V / N_REP (hand_analysis.md section 24).

Netlist: ``Timer.spice()`` (subckt ``timer``, ports ``PORTS``); layout:
``block`` (logic in slot rows, the replica column from the gc3t tile).

    python -m umtile.periph.timing [--form short|long] [--layout DIR] [--extracted]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from umtile import sim, spec, tech
from umtile.periph._net import cli_tail, fingers, write_text

PORTS = ("CLK", "RD", "WR", "WEN", "WEB", "WD", "PREB", "PARK", "ENB", "REN", "SAE", "VDD", "VSS")
NROW = 16
RXH = "sky130_fd_pr__res_xhigh_po_0p35"
TEMPS = (27.0, 85.0)


@dataclass(frozen=True)
class Timer:
    n_rep: int = 10            # replica cells reading (RRBL falls n_rep x faster than a V_min '1')
    # delay chains: pairs of inverters of long devices (wd x ld)
    wd: float = 0.42
    ld: float = 1.0
    n_pre: int = 1             # precharge window
    n_hold: int = 1            # SAE high time (the latch decides and D is sampled)
    n_lead: int = 1            # WEB/WD before WEN
    n_w: int = 2               # WEN width
    n_tail: int = 1            # WEN fall -> WEB rise
    # logic
    wn: float = 0.42
    wp: float = 0.42
    wn2: float = 0.84          # nfets of NAND stacks
    ln: float = 0.15
    lp: float = 0.25
    # output buffers: fingers of 0.84 n / 0.84 p
    nf_out: int = 2
    nf_web: int = 4            # WEB drives 16 write drivers' wide WEB gates
    # VR divider: VR = VDD * r_bot / (r_top + r_bot), switched at both ends
    r_top_l: float = 1.5
    r_bot_l: float = 1.0
    w_sw: float = 2.0
    # the real read slice's devices on the replica bit line (read from SenseAmp)
    rwl_wn: float = 0.84       # the RWL driver (umtile.periph.rwl_driver sizes)
    rwl_wp: float = 1.26
    rwl_l: float = 0.25
    # the detector on RRBL: a skewed inverter (wide pfet, long nfet) that trips
    # nearer the precharge level than VDD/2 (less swing to time: hand_analysis.md 24)
    trip_wp: float = 2.0
    trip_wn: float = 0.42
    trip_ln: float = 1.0
    # RRBL's drawn wiring (fF), measured off the Magic extraction of ``block``
    # (``rrbl_load``; tests/test_timing.py checks it against the extraction) and
    # carried in the schematic as CW is for the data line: to VSS and the other
    # quiet nets, and the coupling to the replica word line RRWL (rises during the read)
    c_rrbl: float = 27.6
    c_rrbl_rwl: float = 7.7

    # ------------------------------------------------------------ gate table
    def gates(self) -> list[tuple]:
        """(name, kind, inputs, output, size) with kind inv/nand and size
        'logic' | 'delay' | 'out' | 'web'."""
        g = []
        inv = lambda nm, a, o, s="logic": g.append((nm, "inv", (a,), o, s))
        nand = lambda nm, ins, o, s="logic": g.append((nm, "nand", tuple(ins), o, s))

        def chain(prefix, a, pairs):
            x = a
            for k in range(pairs):
                inv(f"{prefix}{k}a", x, f"{prefix}{k}x", "delay")
                inv(f"{prefix}{k}b", f"{prefix}{k}x", f"{prefix}{k}y", "delay")
                x = f"{prefix}{k}y"
            return x
        # edge pulse and latches
        inv("ck0", "CLK", "CK1", "delay")
        inv("ck1", "CK1", "CK2", "delay")
        inv("ck2", "CK2", "CKDB", "delay")
        nand("nsr", ("CLK", "CKDB", "RD"), "SRB")
        nand("nsw", ("CLK", "CKDB", "WR"), "SWB")
        nand("lr0", ("SRB", "RAB"), "RA", "out")          # RA, WA drive long wires: output size
        nand("lr1", ("RA", "RRB"), "RAB")
        nand("lw0", ("SWB", "WAB"), "WA", "out")
        nand("lw1", ("WA", "WRB"), "WAB")
        # read
        rap = chain("dp", "RA", self.n_pre)
        inv("irap", rap, "RAPB")
        nand("npre", ("RA", "RAPB"), "PREB", "out")
        nand("nren", ("RA", rap), "RENB")
        inv("iren", "RENB", "REN", "out")
        inv("ipark", "RA", "PARK", "out")
        inv("ienb", "RA", "ENB")
        inv("rr0", "REN", "RR1")
        inv("rr1", "RR1", "RR2")
        inv("rr2", "RR2", "RSELB")
        inv("itrip", "RRBL", "RTRIP", "trip")
        nand("nsae", ("REN", "RTRIP"), "SAEB")
        inv("isae", "SAEB", "SAE", "out")
        h = chain("dh", "SAE", self.n_hold)
        inv("irrb", h, "RRB")
        # write
        t1 = chain("dl", "WA", self.n_lead)
        t2 = chain("dw", t1, self.n_w)
        t3 = chain("dt", t2, self.n_tail)
        inv("iwt2", t2, "WT2B")
        nand("nwen", (t1, "WT2B"), "WENB")
        inv("iwen", "WENB", "WEN", "out")
        inv("iwrb", t3, "WRB")
        inv("iweb", "WA", "WEB", "web")
        inv("iwt1", t1, "WT1B")
        nand("nwd", ("WEB", "WT1B"), "WD", "out")
        return g

    def parts(self) -> list[tuple]:
        """(name, kind, d, g, s, b, w, l, nf) of every logic device."""
        out = []
        for name, kind, ins, o, size in self.gates():
            if size == "delay":
                wn, wp, ln, lp, nf = self.wd, self.wd, self.ld, self.ld, 1
            elif size == "trip":
                wn, wp, ln, lp, nf = self.trip_wn, self.trip_wp, self.trip_ln, self.lp, 1
            elif size in ("out", "web"):
                wn, wp, ln, lp = 0.84, 0.84, self.ln, self.lp
                nf = self.nf_web if size == "web" else self.nf_out
            else:
                wn, wp, ln, lp, nf = self.wn, self.wp, self.ln, self.lp, 1
            if kind == "inv":
                out.append((f"{name}_n", "n", o, ins[0], "VSS", "VSS", wn, ln, nf))
                out.append((f"{name}_p", "p", o, ins[0], "VDD", "VDD", wp * (2 if size == "out" else 1), lp, nf))
            else:
                node = o
                for i, a in enumerate(ins):
                    nxt = "VSS" if i == len(ins) - 1 else f"{name}_x{i + 1}"
                    out.append((f"{name}_n{i}", "n", node, a, nxt, "VSS", max(wn, self.wn2) if nf == 1 else wn,
                                ln, nf * (2 if nf > 1 else 1)))
                    node = nxt
                for i, a in enumerate(ins):
                    out.append((f"{name}_p{i}", "p", o, a, "VDD", "VDD", wp, lp, nf))
        return out

    def replica_parts(self) -> list[tuple]:
        """The replica's own devices besides the cells: RWL driver, precharge
        / park and the amplifier's input load (the read slice's sizes), the
        VR divider's switches."""
        from umtile.periph.sense_amp import SenseAmp
        sa = SenseAmp()
        return [
            ("mrwn", "n", "RRWL", "RSELB", "VSS", "VSS", self.rwl_wn, self.rwl_l, 1),
            ("mrwp", "p", "RRWL", "RSELB", "VDD", "VDD", self.rwl_wp, self.rwl_l, 1),
            ("mpre", "p", "RRBL", "PREB", "VDD", "VDD", sa.w_pre, sa.l_pre, sa.nf_pre),
            ("mpark", "n", "RRBL", "PARK", "VSS", "VSS", sa.w_park, sa.l_park, 1),
            ("mi1", "p", "RIP", "SAE", "RRBL", "VDD", sa.w_iso, sa.l_iso, 1),
            # one side of the input pair as in the amplifier: drain at the reset level
            # (VDD), source on a tail node held by an off tail device of half the tail
            ("mld", "n", "VDD", "RIP", "RTS", "VSS", sa.w_in, sa.l_in, sa.nf_in),
            ("mtl", "n", "RTS", "VSS", "VSS", "VSS", sa.w_tail, sa.l_tail, max(1, sa.nf_tail // 2)),
            ("msw_p", "p", "VRT", "ENB", "VDD", "VDD", self.w_sw, self.lp, 1),
            ("msw_n", "n", "VRB", "RA", "VSS", "VSS", self.w_sw, self.ln, 1),
        ]

    def devices(self) -> list[tuple]:
        return fingers(self.parts() + self.replica_parts())

    def cells(self) -> list[tuple]:
        """(name, WWL, WBL, RWL, RBL) of the replica column's gc3t cells."""
        return [(f"xc{k}", "VDD" if k < self.n_rep else "VSS", "VR", "RRWL" if k < self.n_rep else "VSS", "RRBL")
                for k in range(NROW)]

    def spice(self, name: str = "timer", cell: str | None = None, wire: bool = False) -> str:
        """The timer subcircuit; the gc3t cell subcircuit (``cell``, default the
        GC3T() name) must be included beside it.  ``wire``: add RRBL's drawn
        wiring (``c_rrbl``, ``c_rrbl_rwl``) as bench loads for the schematic
        benches (never in the netlist the layout is compared with)."""
        from umtile.cells.gc3t import GC3T
        cell = cell or GC3T().name
        lines = [f"* control timer, generated by umtile.periph.timing", f"* {self}",
                 f".subckt {name} {' '.join(PORTS)}"]
        for nm, model, d, g, s, b, w, l in self.devices():
            a, p = tech.diff_area_perim(w)
            lines.append(f"X{nm} {d} {g} {s} {b} {model} w={w:g} l={l:g} "
                         f"ad={a:.4g} pd={p:.4g} as={a:.4g} ps={p:.4g}")
        lines.append(f"Xrt VRT VR VSS {RXH} l={self.r_top_l:g}")
        lines.append(f"Xrb VR VRB VSS {RXH} l={self.r_bot_l:g}")
        for nm, wwl, wbl, rwl, rbl in self.cells():
            lines.append(f"{nm} {wwl} {wbl} {rwl} {rbl} VSS {cell}")
        if wire and self.c_rrbl > 0:
            lines.append(f"* bench load: RRBL's drawn wire, measured off the extraction (rrbl_load)")
            lines.append(f"Cw_rrbl RRBL VSS {self.c_rrbl:g}f")
        if wire and self.c_rrbl_rwl > 0:
            lines.append(f"Cw_rrbl_rwl RRBL RRWL {self.c_rrbl_rwl:g}f")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path: Path, name: str = "timer", cell: str = "gc3t", wire: bool = True) -> Path:
        """The timer alone (the benches include the cell as ``gc3t``), with
        RRBL's wire load (``wire``) for the benches."""
        return write_text(path, self.spice(name, cell, wire))


# ---------------------------------------------------------------- benches

def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


def netlists(tm: Timer, tag: str, timer_netlist: Path | None = None) -> list[str]:
    """Includes of the benches: gc3t, the read column, the row decoder, the
    RWL driver (all schematic) and the timer (``timer_netlist``: e.g. the
    extracted block wrapped as ``timer``)."""
    from umtile.cells.gc3t import GC3T
    from umtile.periph.row_decoder import RowDecoder
    from umtile.periph.rwl_driver import RWLDriver
    from umtile.periph.sense_amp import SenseAmp
    d = sim.BUILD / "periph"
    inst = "xt.x0" if timer_netlist else "xt"
    ic = write_text(d / f"timer_ic_{'x' if timer_netlist else 's'}.inc",
                    "* the timer's latches at rest at t = 0 (a power-on state; uic benches)\n.ic "
                    + " ".join(f"v({inst}.{n.lower()})={v}" for n, v in
                               (("RA", 0), ("RAB", tech.VDD), ("WA", 0), ("WAB", tech.VDD))) + "\n")
    return [str(GC3T().write_spice(d / "gc3t_schematic_tim.spice")),
            str(SenseAmp().write_spice(d / "sense_amp_tim.spice")),
            str(RowDecoder().write_spice(d / "row_decoder_tim.spice")),
            str(RWLDriver().write_spice(d / "rwl_driver_tim.spice")),
            str(timer_netlist or tm.write_spice(d / f"timer_{tag}.spice")), str(ic)]


def read_job(tm: Timer, corner: str, temp: float, form: str = "short", tag: str = "design",
             params: dict | None = None, includes: list | None = None) -> sim.Job:
    # MREQ (the read's need at the sense instant) from the table, not the deck's default
    return _hs(sim.Job("timing/read.sp", corner, temp, form, params=dict({"MREQ": READ_MREQ}, **(params or {})),
                       tag=tag,
                       includes=includes or netlists(tm, tag)))


def _hs(job: sim.Job) -> sim.Job:
    """ngspice's HSPICE-compatible parse mode for the job's deck (as the bank's
    pattern bench: the same models and numbers, the kit's subcircuits expand in
    seconds; hand_analysis.md section 18)."""
    d = sim.SIMDIR / job.name()
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set ngbehavior=hs\n")
    return job


def write_job(tm: Timer, corner: str, temp: float, form: str = "short", tag: str = "design",
              includes: list | None = None) -> sim.Job:
    from umtile.periph.write_driver import WriteDriver
    if includes is None:
        includes = netlists(tm, tag)
    inc = [includes[0], includes[2], includes[4], includes[5]]
    inc.append(str(WriteDriver().write_spice(sim.BUILD / "periph" / "write_driver_tim.spice")))
    return _hs(sim.Job("timing/write.sp", corner, temp, form, tag=tag, includes=inc))


def write_time_job(corner: str, temp: float) -> sim.Job:
    """The cell's own write-time bench (the write_time row's figure) at a corner."""
    from umtile.cells.gc3t import GC3T
    net = GC3T().write_spice(sim.BUILD / "periph" / "gc3t_schematic_tim.spice")
    return sim.Job("gc3t/write_time.sp", corner, temp, "short", includes=[str(net)], tag="timing")


# The checks (hand_analysis.md section 24)
WEN_FACTOR = 1.5       # the word line's select width >= 1.5 x the cell's write time (same corner)
LEAD_WD = 0.6          # WD before SEL (the WWL driver's need, ss 27 C, hand_analysis.md 14)
LEAD_WEB = 0.8         # WEB before SEL (the write driver bench's set-up TSU)
TAIL_WEB = 0.5         # SEL falls (WWL to 0 V) before WEB releases the bit line


def read_checks(m: dict) -> list[str]:
    """The read's tracking check: SAE after the instant the real column
    reaches the read_margin row's need, both reads right."""
    e = []
    if m["slack_ns"] <= 0:
        e.append(f"SAE {m['ts_ns']:.2f} ns after RWL, before the margin is there ({m['t_need_ns']:.2f} ns)")
    if m["margin_mv"] < 1000 * float(READ_MREQ):
        e.append(f"margin at SAE {m['margin_mv']:.1f} mV < {1000 * float(READ_MREQ):.0f} mV")
    if not (m["d1"] > 0.8 * tech.VDD and m["d0"] < 0.2 * tech.VDD):
        e.append(f"read wrong: D1 {m['d1']:.2f} V, D0 {m['d0']:.2f} V")
    return e


def write_checks(m: dict, tw_ns: float | None) -> list[str]:
    e = []
    if tw_ns is not None and m["sel_w_ns"] < WEN_FACTOR * tw_ns:
        e.append(f"SEL width {m['sel_w_ns']:.2f} ns < {WEN_FACTOR} x write time {tw_ns:.2f} ns")
    if m["lead_wd_ns"] < LEAD_WD:
        e.append(f"WD leads SEL by {m['lead_wd_ns']:.2f} ns < {LEAD_WD}")
    if m["lead_web_ns"] < LEAD_WEB:
        e.append(f"WEB leads SEL by {m['lead_web_ns']:.2f} ns < {LEAD_WEB}")
    if m["tail_web_ns"] < TAIL_WEB:
        e.append(f"WEB rises {m['tail_web_ns']:.2f} ns after SEL falls < {TAIL_WEB}")
    if m["tail_wd_ns"] <= 0:
        e.append(f"WD falls before WEB rises ({m['tail_wd_ns']:.2f} ns)")
    return e


def read_mreq() -> str:
    """The read's need at the sense instant, in V, from the table: the
    read_margin row's limit (x 3-sigma offset) times the sa_offset row's limit
    (mV): read_margin holds at any offset the sa_offset row allows."""
    return f"{spec.limit_of('read_margin') * spec.limit_of('sa_offset') / 1000:g}"


READ_MREQ = read_mreq()


def run(form: str = "short", tm: Timer | None = None, tag: str = "design", save: bool = True,
        view: str = "schematic", points: list | None = None, includes: list | None = None,
        write: bool = True, read_params: dict | None = None) -> dict:
    """Read and write benches at ``points`` ((corner, temp); default every
    corner of the form x 27 / 85 C) with the cell's write-time bench beside;
    points saved under ``view``: timing/sense_slack (SAE after RWL minus the
    real column's need, ns) and timing/write_pulse (SEL width / write time)."""
    tm = tm or Timer()
    t0 = time.time()
    pts = list(points or [(c, t) for c in corners(form) for t in TEMPS])
    jobs = [read_job(tm, c, t, form, tag, params=read_params, includes=includes) for c, t in pts]
    if write:
        jobs += [write_job(tm, c, t, form, tag, includes=includes) for c, t in pts]
        jobs += [write_time_job(c, t) for c, t in pts]
    res = sim.run_many(jobs)
    out = {"failures": [r.error for r in res if not r.ok], "read": {}, "write": {}, "tw": {}, "errors": {}}
    for r in res:
        if not r.ok:
            continue
        k = (r.job.corner, r.job.temp)
        b = r.job.bench
        (out["read"] if b == "timing/read.sp" else out["write"] if b == "timing/write.sp" else out["tw"])[k] = r.measures
    rpts, wpts = [], []
    for k in pts:
        e = []
        if k in out["read"]:
            m = out["read"][k]
            e += read_checks(m)
            rpts.append({"corner": k[0], "temp": k[1], "view": view, "value": m["slack_ns"],
                         "ts_ns": m["ts_ns"], "t_need_ns": m["t_need_ns"], "margin_mv": m["margin_mv"],
                         "mreq_mv": 1000 * float(READ_MREQ), "d1": m["d1"], "d0": m["d0"],
                         "cycle_ns": m["cycle_ns"], "pass": not read_checks(m)})
        if k in out["write"]:
            m = out["write"][k]
            tw = out["tw"].get(k, {}).get("tw_ns")
            e += write_checks(m, tw)
            wpts.append({"corner": k[0], "temp": k[1], "view": view,
                         "value": m["sel_w_ns"] / tw if tw else None, "sel_w_ns": m["sel_w_ns"],
                         "write_time_ns": tw, "lead_wd_ns": m["lead_wd_ns"], "lead_web_ns": m["lead_web_ns"],
                         "tail_web_ns": m["tail_web_ns"], "tail_wd_ns": m["tail_wd_ns"],
                         "pass": not write_checks(m, tw)})
        out["errors"][k] = e
    if save:
        if rpts:
            sim.merge_points("timing/sense_slack", view, rpts,
                             {"unit": "ns", "figure": "SAE (replica-timed) after RWL minus the time the real "
                              "column's margin reaches 3 x the sa_offset limit", "form": form,
                              "source": "umtile.periph.timing"})
        if wpts:
            sim.merge_points("timing/write_pulse", view, wpts,
                             {"unit": "x write time", "figure": "SEL_r width from the timer's WEN over the "
                              "cell's write time at the same corner", "form": form,
                              "source": "umtile.periph.timing"})
    out["elapsed"] = time.time() - t0
    return out


def _table(out: dict) -> None:
    print("corner temp | RWL->SAE  need  slack (ns)  margin(mV)  D1 D0  cycle | SEL w  t_write  lead WD/WEB  tail WEB/WD")
    for k in sorted(set(out["read"]) | set(out["write"])):
        r, w, tw = out["read"].get(k), out["write"].get(k), out["tw"].get(k, {}).get("tw_ns", float("nan"))
        s = f"{k[0]:>4} {k[1]:4g} |"
        if r:
            s += (f" {r['ts_ns']:6.2f} {r['t_need_ns']:6.2f} {r['slack_ns']:6.2f}  {r['margin_mv']:8.1f}  "
                  f"{r['d1']:.2f} {r['d0']:.2f} {r['cycle_ns']:5.1f} |")
        if w:
            s += (f" {w['sel_w_ns']:5.2f} {tw:6.2f}  {w['lead_wd_ns']:5.2f}/{w['lead_web_ns']:5.2f}  "
                  f"{w['tail_web_ns']:5.2f}/{w['tail_wd_ns']:5.2f}")
        print(s, "" if not out["errors"].get(k) else "FAIL: " + "; ".join(out["errors"][k]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--layout", metavar="DIR", help="write the block's GDS and netlist into DIR and stop")
    ap.add_argument("--extracted", action="store_true",
                    help="read and write benches on the Magic-extracted block (tt 27, ss 27, ff 85 C)")
    a = ap.parse_args(argv)
    if a.layout:
        print(*write_block(Timer(), Path(a.layout)))
        return 0
    out = run_extracted() if a.extracted else run(a.form)
    _table(out)
    bad = [k for k, e in out["errors"].items() if e]
    out["failures"] += [f"{k}: {out['errors'][k]}" for k in bad]
    return cli_tail(out)



# ---------------------------------------------------------------- layout
#
# One slot-row tile (``row_decoder.SlotRow``) holds every device of the logic
# and of the replica's periphery, in gate order, each gate's nfets beside its
# pfets (pfets of two neighbouring gates share an nwell).  Spines (met1, left
# of the devices): VSS, VDD, RRWL, RRBL, VRT, VRB.  Above the tile: the two
# res_xhigh_po of the VR divider and the replica column (``gc3t_array`` of
# NROW x 1 with its ring); the spines of VDD, RRWL, RRBL, VRT, VRB go up as
# met1 and jog right on met1 (the rightmost spine lowest), each jog ending on
# a met2 riser: RRBL is the column's RBL wire, VR its WBL wire, RRWL and VDD
# risers beside the ring meet the word-line straps of rows 0..n_rep-1, and the
# idle rows' word lines end on the ring (VSS) through an mcon.

SPINES = ["VSS", "VDD", "RRWL", "RRBL", "VRT", "VRB"]
UP = ["VDD", "RRWL", "RRBL", "VRT", "VRB"]       # spines going up, jogs highest first
JOG = 0.50                                       # jog pitch (met1 0.26 + 0.24)
LATCH_NETS = ("RA", "RAB", "WA", "WAB")
NAMED_NETS = LATCH_NETS + ("RRBL",)              # internal labels (RRBL: its wire load is read off the extraction)
OUT_PINS = ("CLK", "RD", "WR", "WEN", "WEB", "WD", "PREB", "PARK", "ENB", "REN", "SAE")


# the devices on the replica bit line, drawn first in the top tile next to the
# spines (RRBL's wire as short as the layout allows: every fF on it slows the
# replica against the real line, hand_analysis.md section 24)
RRBL_SIDE = ("mtl", "mld", "mpark", "itrip_n", "itrip_p", "mi1", "mpre")


def _rrbl_side(tm: Timer) -> list[tuple]:
    parts = {p[0]: p for p in tm.parts() + tm.replica_parts()}
    return [parts[n] for n in RRBL_SIDE]


def _order(tm: Timer) -> list[tuple]:
    """Device parts in drawing order: per gate its nfets (stack reversed:
    VSS side first) and pfets, alternately n|p and p|n so that pfets of two
    gates share an nwell."""
    parts = [p for p in tm.parts() + tm.replica_parts() if p[0] not in RRBL_SIDE]
    groups: dict[str, list] = {}
    for p in parts:
        g = p[0].rsplit("_", 1)[0] if p[0] not in ("mrwn", "mrwp") else "mrw"
        if p[0] in ("msw_p", "msw_n"):
            g = "msw"
        groups.setdefault(g, []).append(p)
    out, flip = [], False
    for g, ps in groups.items():
        ns = [p for p in ps if p[1] == "n"][::-1]
        pp = [p for p in ps if p[1] == "p"]
        if not ns or not pp:
            seq = ns + pp
        else:
            seq = (pp + ns) if flip else (ns + pp)
            flip = not flip if seq[-1][1] == "p" else flip
            # keep like kinds adjacent across gates: next gate starts with the kind this one ended with
            flip = seq[-1][1] == "p"
        out += seq
    return out


RAILS_T = ("VSS", "VDD")


def _chunks(tm: Timer, k: int) -> list[list[tuple]]:
    """The drawing order cut into ``k`` runs of about equal device width
    (fingers x (w-independent pitch + l)), cut only between gates."""
    order = _order(tm)
    cost = [p[8] * (2.2 + p[7]) for p in order]
    total, out, cur, acc = sum(cost), [], [], 0.0
    gate = lambda p: p[0].rsplit("_", 1)[0]
    for i, (p, c) in enumerate(zip(order, cost)):
        cur.append(p)
        acc += c
        nxt = order[i + 1] if i + 1 < len(order) else None
        if (nxt is not None and len(out) < k - 1 and acc >= total * (len(out) + 1) / k
                and gate(nxt) != gate(p)):
            out.append(cur)
            cur = []
    out.append(cur)
    return out


def cross_nets(chunks) -> list[str]:
    """Nets with pins in more than one tile (they get a spine in every tile)."""
    seen: dict[str, set] = {}
    for i, ch in enumerate(chunks):
        for p in ch:
            for n in p[2:6]:
                seen.setdefault(n, set()).add(i)
    return sorted(n for n, s in seen.items() if len(s) > 1 and n not in SPINES)


NW_KEEP = 0.64           # nwell kept off a tile's top / bottom edge: two stacked tiles' nwells
                         # at any x offset keep nwell.2a (1.27) between them


def _clip_nwells(c, H: float) -> None:
    """Shrink the tile's full-height nwells to the pfets' diffusion and taps
    they hold (+ difftap.8 0.18), and at least ``NW_KEEP`` off both edges."""
    from umtile.tech.layers import gds
    nw, dif, tap = gds("nwell"), gds("diff"), gds("tap")
    inner = [s for s in c.shapes if s.ld in (dif, tap)]
    keep = round(NW_KEEP * 1000)
    for s in c.shapes:
        if s.ld != nw:
            continue
        (x0, y0), (x1, y1) = s.pts
        ys = [p[1] for q in inner for p in q.pts
              if min(p[0] for p in q.pts) >= x0 and max(p[0] for p in q.pts) <= x1]
        if not ys:
            continue
        lo, hi = min(ys) - 180, max(ys) + 180
        hi = max(hi, lo + 860)                      # nwell.1 (0.84) with a grid margin
        if lo < keep or hi > round(H * 1000) - keep:
            raise ValueError(f"{c.name}: pfets too near the tile edge for the nwell clip")
        s.pts = [(x0, lo), (x1, hi)]


def _drop_spine(c, x: float, H: float) -> None:
    """Remove the full-height met1 spine at x from a tile (a net with no pin there)."""
    from umtile.tech.layers import gds
    m1 = gds("met1")
    x0, x1 = round((x - 0.13) * 1000), round((x + 0.13) * 1000)
    c.shapes = [sh for sh in c.shapes if not (sh.ld == m1 and sh.pts == [(x0, 0), (x1, round(H * 1000))])]


def tiles(tm: Timer, k: int, H: float | None = None, drawn: dict | None = None):
    """(H, [SlotRow per run]) with one spine list for all: SPINES + the
    cross-tile nets; H the lowest height (row pitch + track pitches) that
    every tile fits."""
    from umtile.layout.gds import snap
    from umtile.periph.row_decoder import PITCH, SlotRow, row_pitch
    chunks = _chunks(tm, k)
    chunks[-1] = _rrbl_side(tm) + chunks[-1]
    spines = SPINES + cross_nets(chunks)
    outs = set(OUT_PINS)

    def build(Hh):
        res = []
        for i, ch in enumerate(chunks):
            s = SlotRow(f"timer_t{i}", Hh, spines, lead=0.90)
            prev = None
            for nm, kind, d, g, so, b, w, l, nf in ch:
                w, l = (drawn or {}).get(nm, (w, l))
                # one body tap per run of a kind (the decoder's rule: runs stay short)
                s.device(kind, w, l, {"D": d, "G": g, "S": so, "B": b}, nf=nf, tap=kind != prev)
                prev = kind
            s.finish(left=tuple(n for n in outs if n in s.stubs and n not in spines))
            _clip_nwells(s.c, Hh)
            if i < len(chunks) - 1:           # RRBL's spine only in the top tile
                _drop_spine(s.c, s.spines["RRBL"], Hh)
            s.c.params = {"H": Hh, "tile": s}
            res.append(s)
        return res
    if H is not None:
        return H, build(H)
    H0 = row_pitch()
    for j in range(40):
        Hh = snap(H0 + j * PITCH)
        try:
            return Hh, build(Hh)
        except ValueError as e:
            if "no free track" not in str(e) and "too near" not in str(e):
                raise
    raise ValueError("no tile height up to 40 extra tracks")


K_TILES = 6            # logic tiles stacked (hand_analysis.md section 24: the block's shape)
RISER_OFF = 1.8        # RRWL riser left of the column's left edge (the ring is 1.24 wide there)
VDD_OFF = 3.7          # VDD riser right of the column's left edge


def _via1(c, x, y, m2=True):
    """via1 with its met1 / met2 pads (0.26 x 0.32) at (x, y)."""
    from umtile.layout.gds import snap
    c.rect("via", snap(x - 0.075), snap(y - 0.075), snap(x + 0.075), snap(y + 0.075))
    c.rect("met1", snap(x - 0.13), snap(y - 0.16), snap(x + 0.13), snap(y + 0.16))
    if m2:
        c.rect("met2", snap(x - 0.13), snap(y - 0.16), snap(x + 0.13), snap(y + 0.16))


def _mcon(c, x, y):
    from umtile.layout.gds import snap
    c.rect("mcon", snap(x - 0.085), snap(y - 0.085), snap(x + 0.085), snap(y + 0.085))
    c.rect("met1", snap(x - 0.13), snap(y - 0.16), snap(x + 0.13), snap(y + 0.16))


def block(tm: Timer, lib, k: int = K_TILES, drawn: dict | None = None, rep_rows: int | None = None):
    """The timer's layout: ``k`` logic tiles stacked (odd ones mirrored),
    the VR divider and the replica column above (see the layout note).
    ``rep_rows``: word-line straps of that many rows to RRWL / VDD instead
    of ``n_rep`` (planted fault only).  Returns the top cell; params hold
    the column's netlist name and the block's size."""
    from umtile.cells.gc3t import GC3T, ring_li_sides
    from umtile.cells.gc3t_array import gc3t_array
    from umtile.layout.gds import snap
    from umtile.periph.row_decoder import STUB_W, TRK_W, paste_row
    from umtile.prim.passives import ResXhigh
    H, ts = tiles(tm, k, drawn=drawn)
    top = lib.new_cell("timer")
    for i, s in enumerate(ts):
        paste_row(top, s.c, 0.0, snap(i * H), i % 2 == 1)
    yT = snap(k * H)
    sp = ts[0].spines
    # ports: on a spine (top tile) or on the track's left end in its tile
    for n in OUT_PINS + RAILS_T:
        if n in sp:
            x = sp[n]
            top.pin(n, "met1", (snap(x - STUB_W / 2), snap(yT - H), snap(x + STUB_W / 2), yT), draw=False)
            continue
        i, s = next((i, s) for i, s in enumerate(ts) if n in s.track_of)
        ty = s.track_of[n]
        y = snap(i * H + (H - ty if i % 2 else ty))
        a, _b = s.span[n]
        top.pin(n, "met2", (a, snap(y - TRK_W / 2), snap(a + 0.30), snap(y + TRK_W / 2)), draw=False)
    # the latches' nets named (internal labels: the extracted netlist keeps the names
    # the benches' initial conditions use)
    for n in NAMED_NETS:
        if n in sp:
            top.label(n, "met1", sp[n], snap(yT - H / 2))
            continue
        i, s = next((i, s) for i, s in enumerate(ts) if n in s.track_of)
        ty = s.track_of[n]
        a, _b = s.span[n]
        top.label(n, "met2", snap(a + 0.15), snap(i * H + (H - ty if i % 2 else ty)))
    # jogs above the stack: the rightmost spine lowest
    xs_max = max(sp.values())
    yj = {n: snap(yT + 0.6 + JOG * (len(UP) - 1 - UP.index(n))) for n in UP}
    for n in UP:
        x = sp[n]
        top.rect("met1", snap(x - STUB_W / 2), snap(yT - 0.01), snap(x + STUB_W / 2), snap(yj[n] + 0.13))
    y_jtop = max(yj.values())
    # the divider
    rb = ResXhigh(0.35, tm.r_bot_l, 1).draw(lib.new_cell("timer_rbot"))
    rt = ResXhigh(0.35, tm.r_top_l, 1).draw(lib.new_cell("timer_rtop"))
    xb = snap(xs_max + 2.5)
    xt = snap(xb + rb.bbox()[2] - rt.bbox()[0] + 1.6)
    yR = snap(y_jtop + 0.6 + 2.28)
    top.paste(rb, xb, yR, rename={q: None for q in rb.pins})
    top.paste(rt, xt, yR, rename={q: None for q in rt.pins})
    hx = lambda x0: snap(x0 + 0.175)
    y_bot_head = snap(yR - 1.04)
    y_v = snap(yR + min(tm.r_bot_l, tm.r_top_l) + 0.8)        # both top heads span this y
    # the replica column
    col = gc3t_array(lib, GC3T(), NROW, 1, name="timer_rep")
    cb = col.bbox()
    xa = snap(xt + rt.bbox()[2] + 1.0 - cb[0] + RISER_OFF)
    ya = snap(y_v + 0.8 - cb[1])
    top.place(col, xa, ya)
    P = {n: (snap(p.box[0] + xa), snap(p.box[1] + ya), snap(p.box[2] + xa), snap(p.box[3] + ya))
         for n, p in col.pins.items()}
    mid = lambda b: (snap((b[0] + b[2]) / 2), snap((b[1] + b[3]) / 2))
    x_rbl, x_wbl = mid(P["RBL_c0"])[0], mid(P["WBL_c0"])[0]
    x_rwl, x_vdd = snap(xa - RISER_OFF), snap(xa + VDD_OFF)
    riser = {"VRB": hx(xb), "VRT": hx(xt), "RRWL": x_rwl, "RRBL": x_rbl, "VDD": x_vdd}
    for n in UP:
        x, y = riser[n], yj[n]
        top.rect("met1", snap(sp[n] - 0.13), snap(y - 0.13), snap(x + 0.13), snap(y + 0.13))
        _via1(top, x, y)
    # VRB / VRT: met2 risers to the bottom heads (via1 + mcon)
    for n in ("VRB", "VRT"):
        x = riser[n]
        top.rect("met2", snap(x - 0.13), snap(yj[n] - 0.16), snap(x + 0.13), snap(y_bot_head + 0.16))
        _via1(top, x, y_bot_head)
        _mcon(top, x, y_bot_head)
    # VR: both top heads and the column's WBL
    for x0 in (xb, xt):
        _mcon(top, hx(x0), y_v)
    top.rect("met1", snap(hx(xb) - 0.13), snap(y_v - 0.13), snap(x_wbl + 0.13), snap(y_v + 0.13))
    _via1(top, x_wbl, y_v)
    top.rect("met2", snap(x_wbl - 0.13), snap(y_v - 0.16), snap(x_wbl + 0.13), snap(P["WBL_c0"][1] + 0.3))
    # RRBL: the column's RBL down to its jog
    top.rect("met2", snap(x_rbl - 0.13), snap(yj["RRBL"] - 0.16), snap(x_rbl + 0.13), snap(P["RBL_c0"][1] + 0.3))
    # word lines: rows < n_rep to RRWL (left) / VDD (right), the others to the ring (VSS)
    ring = lib.get(col.name + "_ring")
    left, right = ring_li_sides(ring)
    xl, xr = snap((left[0] + left[2]) / 2 + xa), snap((right[0] + right[2]) / 2 + xa)
    nrep = tm.n_rep if rep_rows is None else rep_rows
    y_top_strap = {}
    for r in range(NROW):
        _xw, yw = mid(P[f"WWL_r{r}"])
        _xr, yr = mid(P[f"RWL_r{r}"])
        if r < nrep:
            top.rect("met1", x_rwl - 0.13, snap(yr - 0.115), P[f"RWL_r{r}"][0] + 0.1, snap(yr + 0.115))
            _via1(top, x_rwl, yr)
            top.rect("met1", P[f"WWL_r{r}"][2] - 0.1, snap(yw - 0.115), x_vdd + 0.13, snap(yw + 0.115))
            _via1(top, x_vdd, yw)
            y_top_strap["RRWL"] = max(y_top_strap.get("RRWL", 0), yr)
            y_top_strap["VDD"] = max(y_top_strap.get("VDD", 0), yw)
        else:
            top.rect("met1", snap(xl - 0.13), snap(yr - 0.115), P[f"RWL_r{r}"][0] + 0.1, snap(yr + 0.115))
            _mcon(top, xl, yr)
            top.rect("met1", P[f"WWL_r{r}"][2] - 0.1, snap(yw - 0.115), snap(xr + 0.13), snap(yw + 0.115))
            _mcon(top, xr, yw)
    for n in ("RRWL", "VDD"):
        x = riser[n]
        top.rect("met2", snap(x - 0.13), snap(yj[n] - 0.16), snap(x + 0.13), snap(y_top_strap[n] + 0.16))
    x0, y0, x1, y1 = top.bbox()
    top.rect("prBoundary", x0, y0, x1, y1, purpose="boundary")
    top.params = {"H": H, "k": k, "col": col, "size": (snap(x1 - x0), snap(y1 - y0)),
                  "tiles": ts}
    return top


def block_spice(tm: Timer, top) -> str:
    """The schematic the layout is compared with: the column's own netlist
    (``umtile.prim.tiling.netlist`` of the gc3t array with its ring) and the
    timer's devices, the replica cells as that column's instance."""
    from umtile.periph._net import subckt_ports
    from umtile.prim.tiling import netlist
    col = top.params["col"]
    ctext = netlist(col)
    ports = subckt_ports(ctext, col.name)
    conn = {}
    for k, (_nm, wwl, wbl, rwl, rbl) in enumerate(tm.cells()):
        conn[f"WWL_r{k}"], conn[f"RWL_r{k}"] = wwl, rwl
    conn.update({"WBL_c0": "VR", "RBL_c0": "RRBL", "VSS": "VSS"})
    body = tm.spice(top.name).splitlines()
    body = [ln for ln in body if not ln.startswith("xc")]
    body.insert(len(body) - 1, f"Xcol {' '.join(conn[p] for p in ports)} {col.name}")
    return ctext + "\n" + "\n".join(body) + "\n"


def write_block(tm: Timer, out: Path, **kw) -> tuple[Path, Path, str]:
    from umtile.periph._net import write_layout
    return write_layout(out, "timer", lambda lib: block(tm, lib, **kw), lambda top: block_spice(tm, top))


# ---------------------------------------------------------------- extracted view

EXTRACTED_POINTS = (("tt", 27.0), ("ss", 27.0), ("ff", 85.0))    # typical and the two extremes of the read


def extracted_timer(out: Path, tm: Timer | None = None) -> dict:
    """Magic PEX (capacitances) of the drawn block, wrapped as ``.subckt
    timer`` with ``PORTS`` (the substrate port joined to VSS)."""
    from umtile.periph._net import subckt_ports
    from umtile.signoff.pex import pex
    tm = tm or Timer()
    out = Path(out)
    g, _sp, cell = write_block(tm, out)
    r = pex(g, cell, out)
    text = r.netlist.read_text()
    ports = subckt_ports(text, cell)
    missing = set(PORTS) - set(ports)
    if missing:
        raise ValueError(f"extracted {cell} lacks ports {sorted(missing)}: {ports}")
    conn = [p if p in PORTS else "VSS" for p in ports]       # VSUBS (substrate) = VSS
    extra = [p for p in ports if p not in PORTS and p != "VSUBS"]
    if extra:
        raise ValueError(f"extracted {cell} has ports {extra} beyond the timer's")
    import re
    # the extracted top is named like the bench's subcircuit: renamed <cell>_x
    text = re.sub(rf"^\.subckt {cell}\b", f".subckt {cell}_x", text, flags=re.M)
    text = re.sub(rf"^\.ends {cell}\b", f".ends {cell}_x", text, flags=re.M)
    wrap = (out / "timer_extracted.spice").resolve()
    wrap.write_text(text + "\n" + "\n".join([f".subckt timer {' '.join(PORTS)}",
                                             f"X0 {' '.join(conn)} {cell}_x", ".ends timer"]) + "\n")
    return {"netlist": wrap, "pex": r, "devices": r.n_devices}


def rrbl_load(netlist_text: str, tm: "Timer | None" = None) -> tuple[float, float]:
    """(C to every net but RRWL, C to RRWL) on RRBL in fF, summed over the
    parasitic capacitors of a Magic-extracted ``block`` (RRBL is labelled;
    RRWL carries the column's name of a reading row's RWL)."""
    import re
    tm = tm or Timer()
    unit = {"a": 1e-3, "f": 1.0, "p": 1e3}
    c_other = c_rwl = 0.0
    for ln in netlist_text.splitlines():
        f = ln.split()
        if len(f) < 4 or not f[0][:1] in "Cc" or "RRBL" not in f[1:3]:
            continue
        m = re.fullmatch(r"([\d.eE+-]+)([afp]?)", f[3])
        if not m:
            continue
        v = float(m.group(1)) * (unit[m.group(2)] if m.group(2) else 1e15)
        other = f[2] if f[1] == "RRBL" else f[1]
        mr = re.search(r"/RWL_r(\d+)$", other)
        if other == "RRWL" or (mr and int(mr.group(1)) < tm.n_rep):
            c_rwl += v
        else:
            c_other += v
    return c_other, c_rwl


def run_extracted(out: Path | None = None, points: tuple = EXTRACTED_POINTS, save: bool = True,
                  tm: Timer | None = None) -> dict:
    tm = tm or Timer()
    t0 = time.time()
    from umtile.cells.gc3t import extracted_netlist
    out = Path(out or sim.BUILD / "timing" / "extracted")
    x = extracted_timer(out, tm)
    inc = netlists(tm, "extracted", timer_netlist=x["netlist"])
    # the real columns with the extracted cell too (CW = 0: the cells carry their
    # own piece of the bit line), as the read column's extracted view does (section 16)
    inc[0] = str(extracted_netlist(out / "gc3t"))
    o = run("short", tm, tag="extracted", save=save, view="extracted", points=list(points), includes=inc,
            read_params={"CW": "0"})
    o["extracted"] = x
    o["elapsed"] = time.time() - t0
    return o


if __name__ == "__main__":
    sys.exit(main())
