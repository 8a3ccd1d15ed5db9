"""Read column of the bank (issue 6): read bit-line precharge, latch-type sense
amplifier, and the reference it compares against.

Netlists (schematic; every device a kit device, no ideal element)::

    rbl_pre   RBL PREB PARK VDD VSS      precharge pfet RBL->VDD (gate PREB) and a
                                         park nfet RBL->VSS (gate PARK): RBL rests at
                                         0 V in standby (hand_analysis.md section 1)
    sa        INP INN SAE OUTP OUTN D DB VDD VSS
                                         StrongARM latch, nfet input pair; each input
                                         (INP = RBL, INN = VREF) reaches its gate through
                                         an isolation pfet opened by SAE, so the latch's
                                         kickback lands on two equal small nodes, not on
                                         the bit line or the shared reference; reset pfets
                                         on the outputs and the pair's drains; one output
                                         inverter per side (D = read data, DB its twin)
    ref_div   VREF ENB VDD VSS           VREF = VDD * Rbot / (Rtop + Rbot) from
                                         res_xhigh_po, switched by a pfet (gate ENB): on
                                         only while a read is under way (duty-cycled);
                                         one divider for the bank's 16 sense amplifiers

Why a reference voltage and not a replica column: in the column bench
(benches/sense_amp/column.sp: 16 cells, 5 fF of wire, the amplifier's input)
a '1' at V_min pulls the bit line 0.10-1.13 V below VDD 10 ns after RWL (fs
27 C to sf 85 C), while a '0' leaves it 0.08-0.10 V *above* VDD (precharge
gate and word-line coupling; the '0' at 0.35 V and 15 leaking neighbours
included).  A fixed level between the two (1.775 V) splits them at every
corner; it is a ratio of two resistors of one kind, so it tracks VDD and not
the corner.  A replica line shared by 16 amplifiers carries 16 input loads and
their kickback against one on a data line (tried first: the reference line
fell 0.4 V before the word line rose).  Known weakness: the '1' margin is set
by the slow-nfet corners at 27 C (fs 73 mV, ss 116 mV) and the time the word
line is left on (TS = 10 ns).

Every cell-side size is read from ``umtile.cells.gc3t.GC3T`` at run time (the
benches instantiate the gc3t cell's own netlist).

    python -m umtile.periph.sense_amp [--form short|long] [--mc N]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from umtile import sim, tech
from umtile.periph._net import cli_tail
from umtile.cells.gc3t import GC3T

VMIN = 0.60            # worst '1' after retention (umtile.cells.gc3t_bench.VMIN)
V0MAX = 0.35           # worst '0' after retention (gc3t_bench.V0MAX)
RXH = "sky130_fd_pr__res_xhigh_po_0p35"
W_MIN = 0.42           # contacted diffusion, difftap.2 in practice (umtile.prim.mos_row)
GRID = 0.005

SA_PORTS = ("INP", "INN", "SAE", "OUTP", "OUTN", "D", "DB", "VDD", "VSS")
PRE_PORTS = ("RBL", "PREB", "PARK", "VDD", "VSS")
DIV_PORTS = ("VREF", "ENB", "VDD", "VSS")


def _g(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def _line(name, model, d, g, s, b, w, l):
    a, p = tech.diff_area_perim(w)
    return (f"X{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} "
            f"ad={a:.4g} pd={p:.4g} as={a:.4g} ps={p:.4g}")


@dataclass(frozen=True)
class SenseAmp:
    # StrongARM latch (hand_analysis.md section 4: input pair W 2 / L 0.5)
    # W 4 (not the hand analysis' 2): the 16-point MC at tt 85 C gave |mean| + 3 sigma
    # = 25.0 mV with W 2 / latch W 1, 18.6 with W 4, 15.6 with W 4 / latch W 2
    w_in: float = 4.0
    l_in: float = 0.5
    w_ln: float = 2.0          # cross-coupled nfets
    l_ln: float = 0.5
    w_lp: float = 2.0          # cross-coupled pfets
    l_lp: float = 0.5
    w_tail: float = 2.0
    l_tail: float = 0.15
    w_iso: float = 0.42        # input isolation pfets (gate SAE)
    l_iso: float = 0.15
    w_rst: float = 0.42        # reset pfets (standby-powered pfets: L >= 0.25)
    l_rst: float = 0.25
    wn_inv: float = 0.42       # output inverters
    wp_inv: float = 0.84
    wn_dly2: float = 0.84      # second delay inverter drives the tail and the resets
    wp_dly2: float = 1.68
    lp_inv: float = 0.25
    # precharge / park
    w_pre: float = 1.0
    l_pre: float = 0.25
    w_park: float = 0.42
    l_park: float = 0.15
    # reference divider
    w_en: float = 2.0          # switch
    l_en: float = 0.25
    # res_xhigh_po 0.35 um, lengths (um): VREF = VDD * Rbot / (Rtop + Rbot) less the
    # switch's drop, 1.775 V: the '0' line sits 0.08-0.10 V above VDD at the sense
    # instant (word-line and precharge-gate coupling), the weakest '1' (fs and ss,
    # 27 C) 0.1-0.14 V below VDD.  Rbot 20 um (VREF 1.725 V) left 28 mV at fs 27 C,
    # 40 um (1.763 V) 62 mV, 60 um (1.775 V) 73 mV (column bench, schematic)
    r_top_l: float = 0.5
    r_bot_l: float = 60.0

    # -------------------------------------------------------------- netlists
    def sa_devices(self):
        n, p = tech.NFET, tech.PFET
        return [
            # SAE -> SAEB -> SAD: the latch fires (tail on, resets off) a two-gate delay
            # after SAE has closed the isolation pfets
            ("md1n", n, "SAEB", "SAE", "VSS", "VSS", self.wn_inv, 0.15),
            ("md1p", p, "SAEB", "SAE", "VDD", "VDD", self.wp_inv, self.lp_inv),
            ("md2n", n, "SAD", "SAEB", "VSS", "VSS", self.wn_dly2, 0.15),
            ("md2p", p, "SAD", "SAEB", "VDD", "VDD", self.wp_dly2, self.lp_inv),
            ("mt", n, "TS", "SAD", "VSS", "VSS", self.w_tail, self.l_tail),
            ("mi1", p, "IP", "SAE", "INP", "VDD", self.w_iso, self.l_iso),
            ("mi2", p, "IN", "SAE", "INN", "VDD", self.w_iso, self.l_iso),
            ("m1", n, "X", "IP", "TS", "VSS", self.w_in, self.l_in),
            ("m2", n, "Y", "IN", "TS", "VSS", self.w_in, self.l_in),
            ("m3", n, "OUTN", "OUTP", "X", "VSS", self.w_ln, self.l_ln),
            ("m4", n, "OUTP", "OUTN", "Y", "VSS", self.w_ln, self.l_ln),
            ("m5", p, "OUTN", "OUTP", "VDD", "VDD", self.w_lp, self.l_lp),
            ("m6", p, "OUTP", "OUTN", "VDD", "VDD", self.w_lp, self.l_lp),
            ("mr1", p, "OUTN", "SAD", "VDD", "VDD", self.w_rst, self.l_rst),
            ("mr2", p, "OUTP", "SAD", "VDD", "VDD", self.w_rst, self.l_rst),
            ("mr3", p, "X", "SAD", "VDD", "VDD", self.w_rst, self.l_rst),
            ("mr4", p, "Y", "SAD", "VDD", "VDD", self.w_rst, self.l_rst),
            # D = not OUTP: a '1' (RBL below the reference) pulls OUTP low
            ("mid", n, "D", "OUTP", "VSS", "VSS", self.wn_inv, 0.15),
            ("mipd", p, "D", "OUTP", "VDD", "VDD", self.wp_inv, self.lp_inv),
            ("midb", n, "DB", "OUTN", "VSS", "VSS", self.wn_inv, 0.15),
            ("mipdb", p, "DB", "OUTN", "VDD", "VDD", self.wp_inv, self.lp_inv),
        ]

    def pre_devices(self):
        return [("mpre", tech.PFET, "RBL", "PREB", "VDD", "VDD", self.w_pre, self.l_pre),
                ("mpark", tech.NFET, "RBL", "PARK", "VSS", "VSS", self.w_park, self.l_park)]

    def div_devices(self):
        return [("men", tech.PFET, "VT", "ENB", "VDD", "VDD", self.w_en, self.l_en)]

    def spice(self, prefix: str = "") -> str:
        """All three subcircuits (names prefixed by ``prefix``)."""
        out = [f"* read column: generated by umtile.periph.sense_amp", f"* {self}"]

        def sub(name, ports, devs, extra=()):
            out.append(f".subckt {prefix}{name} {' '.join(ports)}")
            out.extend(_line(*d) for d in devs)
            out.extend(extra)
            out.append(f".ends {prefix}{name}")

        sub("sa", SA_PORTS, self.sa_devices())
        sub("rbl_pre", PRE_PORTS, self.pre_devices())
        sub("ref_div", DIV_PORTS, self.div_devices(),
            [f"Xrt VT VREF VSS {RXH} l={self.r_top_l:g}",
             f"Xrb VREF VSS VSS {RXH} l={self.r_bot_l:g}"])
        return "\n".join(out) + "\n"

    def write_spice(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice())
        return path


# ---------------------------------------------------------------- benches

TEMPS = (27.0, 85.0)


def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


def netlists(sa: SenseAmp, tag: str, cell_netlist: Path | None = None) -> list[str]:
    """[gc3t netlist, read-column netlist] for the benches' includes."""
    d = sim.BUILD / "periph"
    cell = cell_netlist or GC3T().write_spice(d / "gc3t_schematic_sa.spice")
    return [str(cell), str(sa.write_spice(d / f"sense_amp_{tag}.spice"))]


def column_job(sa: SenseAmp, corner: str, temp: float, form: str = "short", tag: str = "design",
               seed: int | None = None, params: dict | None = None,
               cell_netlist: Path | None = None) -> sim.Job:
    return sim.Job("sense_amp/column.sp", corner, temp, form, seed, dict(params or {}),
                   tag=tag, includes=netlists(sa, tag, cell_netlist))


def with_tsense(m: dict) -> dict:
    """The measures with tsense_ns: RWL 50 % to the later of the two decisions, -1
    when either decision was not made."""
    m = dict(m)
    ok = "tsd1" in m and "tso0" in m
    m["tsense_ns"] = max(m["tsd1"], m["tso0"]) * 1e9 if ok else -1.0
    return m


def offset_mc(sa: SenseAmp, corner: str, temp: float, n: int, form: str = "short",
              tag: str = "design", params: dict | None = None) -> sim.MCStats:
    inc = netlists(sa, tag)
    return sim.monte_carlo("sense_amp/offset.sp", "vos_mv", n, corner=f"{corner}_mm", temp=temp,
                           seed=1, params=dict(params or {}), form=form, worst="max", includes=inc)


def three_sigma(st: sim.MCStats) -> float:
    """|mean| + 3 sigma of the MC input offset (mV): the offset the margin must beat."""
    return abs(st.mean) + 3 * st.sigma


def run(form: str = "short", sa: SenseAmp | None = None, tag: str = "design", mc_n: int | None = None,
        save: bool = True, view: str = "schematic", cell_netlist: Path | None = None,
        off_temps: tuple | None = None) -> dict:
    sa = sa or SenseAmp()
    t0 = time.time()
    n = mc_n if mc_n is not None else (50 if form == "long" else 8)
    cs = corners(form)
    jobs = [column_job(sa, c, t, form, tag, cell_netlist=cell_netlist) for c in cs for t in TEMPS]
    res = sim.run_many(jobs)
    out = {"failures": [r.error for r in res if not r.ok], "points": {}, "offset": {}}
    for r in res:
        if r.ok:
            out["points"][(r.job.corner, r.job.temp)] = with_tsense(r.measures)
    # SA offset: fixed-seed Monte Carlo at 85 C (the spec row's temperature); the
    # 27 C read-margin points are divided by the 85 C offset of the same corner
    # (each point says so in 'offset_temp'); off_temps=TEMPS measures both
    off_temps = tuple(off_temps or (85.0,))
    for c in ("tt", "ss", "ff"):
        for t in off_temps:
            if n:
                st = offset_mc(sa, c, t, n, form, tag)
                out["offset"][(c, t)] = st
                out["failures"] += st.failures
    if save and n:
        pts, mpts = [], []
        for (c, t), st in out["offset"].items():
            if t == 85.0 and view == "schematic":
                pts.append({"corner": c, "temp": t, "view": "schematic", "value": three_sigma(st),
                            "mean_mv": st.mean, "sigma_mv": st.sigma, "n": st.n, "seed": 1,
                            "section": f"{c}_mm"})
        for (c, t), m in out["points"].items():
            ot = t if (c, t) in out["offset"] else 85.0
            st = out["offset"].get((c, ot))
            if st is None:
                continue
            os3 = three_sigma(st)
            mpts.append({"corner": c, "temp": t, "view": view, "value": m["margin_mv"] / os3,
                         "offset_temp": ot,
                         "margin_mv": m["margin_mv"], "offset3s_mv": os3, "dv1_mv": m["dv1_mv"],
                         "dv0_mv": m["dv0_mv"], "vref_mv": m["vref_mv"],
                         "tsense_ns": m["tsense_ns"]})
        if pts:
            sim.merge_points("bank/sa_offset", "schematic", pts,
                             {"unit": "mV", "figure": "|mean| + 3 sigma of the input offset",
                              "source": "umtile.periph.sense_amp", "form": form})
        sim.merge_points("bank/read_margin", view, mpts,
                         {"source": "umtile.periph.sense_amp", "form": form})
    out["elapsed"] = time.time() - t0
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--both-temps", action="store_true", help="offset Monte Carlo at 27 C too")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo points per corner (default 8 short, 50 long)")
    a = ap.parse_args(argv)
    out = run(a.form, mc_n=a.mc, off_temps=TEMPS if a.both_temps else None)
    print("corner temp  dv1   dv0  vref  margin(mV)  3sig-offset(mV)  ratio  tsense(ns)  D1 D0")
    for (c, t), m in sorted(out["points"].items()):
        st = out["offset"].get((c, t)) or out["offset"].get((c, 85.0))
        os3 = three_sigma(st) if st else float("nan")
        print(f"{c:>4} {t:4g}  {m['dv1_mv']:5.0f} {m['dv0_mv']:5.0f} {m['vref_mv']:5.0f}  "
              f"{m['margin_mv']:8.1f}  {os3:10.2f}  {m['margin_mv'] / os3:7.2f}  {m['tsense_ns']:6.2f}  "
              f"{m['d1']:.2f} {m['d0']:.2f}")
    for (c, t), st in sorted(out["offset"].items()):
        print(f"offset {c}_mm {t:g} C: n={st.n} mean={st.mean:.2f} sigma={st.sigma:.2f} "
              f"|mean|+3sigma={three_sigma(st):.2f} mV worst={st.worst:.2f} (seed {st.worst_seed})")
    return cli_tail(out)


if __name__ == "__main__":
    sys.exit(main())
