"""Write word-line driver of one row: WWL between VNEG (hold, -0.30 V) and VDD.

Schematic only. Layout is NOT done here: it follows once the gc3t cell pitch
has settled (the driver must fit the row pitch); the isolated p-wells
(PWISO, and the cascode's own well on net M) sit in one deep n-well, pin NWISO.

Topology (docs/hand_analysis.md section 1; the two-step pull-down of the
thesis' PDWD, docs/references/000_..., 4-2-4)::

    VDD -P1(gate PUB)- U -P2(gate VSS, body U)- WWL         pull-up, cascoded
    WWL -PD(gate PU, body U)- VSS                          step 1: to VSS
    WWL -N3(gate VSS, lvt, body M)- M -N4(gate G4, lvt, body PWISO)- VNEG
                                                           step 2: to VNEG
    G4 in {VNEG, 0}: VSS-to-VNEG level shifter
        NY: VSS -> G4, gate HOLDX (body G4, own well)
        NZ: G4 -> VNEG, gate SELX (long, weak; body PWISO)
        HOLDX / SELX: the logic HOLD / not-HOLD passed through nfets with
        gate VDD (high level VDD - Vth: keeps NY's and NZ's oxide under 1.98 V
        while their source is at VNEG)

Logic (VDD/VSS): PU = SEL and WD, HOLD = not WD (SEL must lie inside WD;
SEL without WD leaves WWL in its step-1 state, never pulls up).  Timing input WD
(word-line discharge phase, the thesis' WD_n): the bank raises WD before SEL
(releases the hold, G4 -> VNEG) and drops it a step-1 time after SEL falls
(WWL first to VSS through PD, then to VNEG through N3/N4).

Stress: every pair of terminals (gate, drain, source, body) stays within 1.98 V:
P2 and N3 are the cascodes, the bodies of P2/PD (U) and N3 (M) follow their
source nodes so no junction sees VDD - VNEG = 2.1 V.  A variant with
``no_cascode=True`` drops N3 (N4's drain on WWL): the planted fault.

Known limits: SELX's high level creeps from VDD - Vth towards VDD if WD/SEL
stay high for long (ms): NZ's gate-to-source would then reach 2.1 V; the bank
keeps WD/SEL high for ns.  The last 0.3 V of the pull-down runs through
devices at |Vgs| = 0.3 V (gates at 0 V): slow settling, reported.  The
DNW/p-well junction (NWISO-PWISO, 2.1 V) is not modelled and is a 5 V-rated
junction, not a 1.8 V device terminal pair.

    python -m umtile.periph.wwl_driver [--form short|long]
"""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

from umtile import sim, tech

PORTS = ("SEL", "WD", "WWL", "VDD", "VSS", "VNEG", "PWISO", "NWISO")
HOLD_V = -0.30


@dataclass(frozen=True)
class WWLDriver:
    # logic (standby powered pfets: L >= 0.25)
    wn_logic: float = 0.42
    ln_logic: float = 0.15
    wp_logic: float = 0.84
    lp_logic: float = 0.25
    # output stage
    w_p1: float = 3.0          # pull-up, VDD side
    l_p1: float = 0.25
    w_p2: float = 3.0          # pull-up cascode, gate VSS
    l_p2: float = 0.25
    w_pd: float = 2.0          # step 1, WWL -> VSS
    l_pd: float = 0.25
    w_n3: float = 4.0          # pull-down cascode, gate VSS (lvt)
    l_n3: float = 0.15
    w_n4: float = 4.0          # step 2, M -> VNEG (lvt)
    l_n4: float = 0.15
    # level shifter
    w_pass: float = 0.42
    l_pass: float = 0.15
    w_ny: float = 0.84
    l_ny: float = 0.15
    w_nz: float = 0.42
    l_nz: float = 1.0
    no_cascode: bool = False   # planted fault: N3 removed

    def devices(self) -> list[tuple[str, str, str, str, str, str, float, float]]:
        """(name, model, d, g, s, b, w, l) of every device."""
        n, p, nl = tech.NFET, tech.PFET, tech.NFET_LVT
        wl, ll, wpl, lpl = self.wn_logic, self.ln_logic, self.wp_logic, self.lp_logic
        d = [
            # NAND(SEL, WD) -> PUB ; INV -> PU
            ("mna1", n, "PUB", "SEL", "na", "VSS", wl, ll),
            ("mna2", n, "na", "WD", "VSS", "VSS", wl, ll),
            ("mpa1", p, "PUB", "SEL", "VDD", "VDD", wpl, lpl),
            ("mpa2", p, "PUB", "WD", "VDD", "VDD", wpl, lpl),
            ("mni1", n, "PU", "PUB", "VSS", "VSS", wl, ll),
            ("mpi1", p, "PU", "PUB", "VDD", "VDD", wpl, lpl),
            # HOLD = not WD (the bank keeps SEL inside WD, so not SEL and not WD = not WD)
            ("mno1", n, "HOLD", "WD", "VSS", "VSS", wl, ll),
            ("mpo1", p, "HOLD", "WD", "VDD", "VDD", wpl, lpl),
            ("mni2", n, "NHOLD", "HOLD", "VSS", "VSS", wl, ll),
            ("mpi2", p, "NHOLD", "HOLD", "VDD", "VDD", wpl, lpl),
            # level-limiting pass devices (gate VDD)
            ("mxh", n, "HOLD", "VDD", "HOLDX", "VSS", self.w_pass, self.l_pass),
            ("mxs", n, "NHOLD", "VDD", "SELX", "VSS", self.w_pass, self.l_pass),
            # VSS-to-VNEG level shifter: G4 in {VNEG, 0}
            ("mny", n, "VSS", "HOLDX", "G4", "G4", self.w_ny, self.l_ny),
            ("mnz", n, "G4", "SELX", "VNEG", "PWISO", self.w_nz, self.l_nz),
            # output stage
            ("mp1", p, "U", "PUB", "VDD", "VDD", self.w_p1, self.l_p1),
            ("mp2", p, "WWL", "VSS", "U", "U", self.w_p2, self.l_p2),
            ("mpd", p, "VSS", "PU", "WWL", "U", self.w_pd, self.l_pd),
        ]
        if self.no_cascode:
            d.append(("mn4", nl, "WWL", "G4", "VNEG", "PWISO", self.w_n4, self.l_n4))
        else:
            d += [("mn3", nl, "WWL", "HOLDX", "M", "M", self.w_n3, self.l_n3),
                  ("mn4", nl, "M", "HOLDX", "VNEG", "PWISO", self.w_n4, self.l_n4)]
        return d

    def spice(self, name: str = "wwl_driver") -> str:
        lines = [f"* {name}: write word-line driver, generated by umtile.periph.wwl_driver",
                 f"* {self}",
                 f".subckt {name} {' '.join(PORTS)}"]
        for nm, model, d, g, s, b, w, l in self.devices():
            a, pe = tech.diff_area_perim(w)
            lines.append(f"X{nm} {d} {g} {s} {b} {model} w={w:g} l={l:g} "
                         f"ad={a:.4g} pd={pe:.4g} as={a:.4g} ps={pe:.4g}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path: Path, name: str = "wwl_driver") -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice(name))
        return path

    def stress_control(self, inst: str = "xdrv") -> str:
        """A .control block (run after the bench's tran) printing, per device,
        the largest |V| across any two of its terminals, and the worst."""
        def vec(node):
            return f"v({node.lower()})" if node in PORTS else f"v({inst}.{node.lower()})"
        outer = {"VSS": "0"}
        lines = [".control", "let stress_v = 0", "let stress_idx = 0"]
        for k, (nm, _m, d, g, s, b, _w, _l) in enumerate(self.devices(), 1):
            nodes = list(dict.fromkeys([d, g, s, b]))
            lines.append(f"let st_{nm} = 0")
            for x, y in itertools.combinations(nodes, 2):
                vx = vec(x) if x not in outer else outer[x]
                vy = vec(y) if y not in outer else outer[y]
                lines.append(f"let st_pair = vecmax(abs({vx} - {vy}))")
                lines.append(f"if st_pair > st_{nm}")
                lines.append(f"let st_{nm} = st_pair")
                lines.append("end")
            lines.append(f"if st_{nm} > stress_v")
            lines.append(f"let stress_v = st_{nm}")
            lines.append(f"let stress_idx = {k}")
            lines.append("end")
            lines.append(f"print st_{nm}")
        lines += ["print stress_v stress_idx", ".endc"]
        return "\n".join(lines) + "\n"


def device_names(drv: WWLDriver) -> list[str]:
    return [d[0] for d in drv.devices()]


# ---------------------------------------------------------------- benches

def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


TEMPS = (27.0, 85.0)


def netlists(drv: WWLDriver, tag: str) -> list[str]:
    from umtile.cells.gc3t import GC3T
    d = sim.BUILD / "periph"
    cell = GC3T().write_spice(d / "gc3t_schematic.spice")
    return [str(cell), str(drv.write_spice(d / f"wwl_driver_{tag}.spice"))]


def tran_job(drv: WWLDriver, corner: str, temp: float, form: str, tag: str) -> sim.Job:
    job = sim.Job("wwl_driver/tran.sp", corner, temp, form, includes=netlists(drv, tag), tag=tag)
    # the stress block is included after the bench's tran (bench ends with
    # '.include probes.inc', relative to the deck's folder)
    deckdir = sim.SIMDIR / job.name()
    deckdir.mkdir(parents=True, exist_ok=True)
    (deckdir / "probes.inc").write_text(drv.stress_control())
    return job


def static_job(drv: WWLDriver, corner: str, temp: float, form: str, tag: str) -> sim.Job:
    return sim.Job("wwl_driver/static.sp", corner, temp, form, includes=netlists(drv, tag), tag=tag)


def run(form: str = "short", drv: WWLDriver | None = None, tag: str = "design",
        save: bool = True) -> dict:
    drv = drv or WWLDriver()
    t0 = time.time()
    jobs = []
    for c in corners(form):
        for t in TEMPS:
            jobs.append(tran_job(drv, c, t, form, tag))
            jobs.append(static_job(drv, c, t, form, tag))
    res = sim.run_many(jobs)
    names = device_names(drv)
    out = {"failures": [r.error for r in res if not r.ok], "points": {}, "seconds": {}}
    pts = {k: [] for k in ("delay", "rise", "fall", "settle", "ivdd", "ivneg", "stress")}
    for r in res:
        key = (r.job.corner, r.job.temp)
        out["seconds"][r.job.name()] = round(r.seconds, 1)
        if not r.ok:
            continue
        base = {"corner": r.job.corner, "temp": r.job.temp, "view": "schematic"}
        m = r.measures
        if r.job.bench.endswith("tran.sp"):
            worst = names[int(round(m["stress_idx"])) - 1]
            pts["delay"].append(dict(base, value=m["tpd_rise_ps"], fall_ps=m["tpd_fall_ps"]))
            pts["rise"].append(dict(base, value=m["trise_ps"]))
            pts["fall"].append(dict(base, value=m["tfall_ps"]))
            pts["settle"].append(dict(base, value=m["tsettle_ns"], wwl_end=m["wwl_end"]))
            pts["stress"].append(dict(base, value=m["stress_v"], device=worst))
        else:
            pts["ivdd"].append(dict(base, value=m["ivdd_na"]))
            pts["ivneg"].append(dict(base, value=m["ivneg_na"]))
        out["points"].setdefault(key, {}).update(m)
    if save:
        units = {"delay": "ps", "rise": "ps", "fall": "ps", "settle": "ns", "ivdd": "nA", "ivneg": "nA"}
        for k, u in units.items():
            sim.merge_points(f"periph/wwl_{k}", "schematic", pts[k], {"unit": u, "form": form})
        sim.merge_points("bank/device_stress", "schematic", pts["stress"],
                         {"source": "umtile.periph.wwl_driver"})
    out["stress"] = pts["stress"]
    out["elapsed"] = time.time() - t0
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    a = ap.parse_args(argv)
    out = run(a.form)
    print("corner temp  tpd_r  tpd_f  rise  fall (ps)  settle(ns)  Ivdd  Ivneg (nA)  stress(V) worst")
    for p in sorted(out["stress"], key=lambda p: (p["corner"], p["temp"])):
        m = out["points"][(p["corner"], p["temp"])]
        print(f"{p['corner']:>4} {p['temp']:4g}  {m['tpd_rise_ps']:6.0f} {m['tpd_fall_ps']:6.0f} "
              f"{m['trise_ps']:5.0f} {m['tfall_ps']:6.0f}  {m['tsettle_ns']:9.2f}  "
              f"{m.get('ivdd_na', float('nan')):7.3g} {m.get('ivneg_na', float('nan')):7.3g}  "
              f"{p['value']:.3f} {p['device']}")
    print(f"elapsed {out['elapsed']:.1f} s")
    for f in out["failures"]:
        print("FAILED:", f)
    return 1 if out["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
