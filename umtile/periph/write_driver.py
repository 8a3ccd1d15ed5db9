"""Write bit-line driver of one column: WBL between VSS (hold) and VWBL (1.5 V).

Netlist (``WriteDriver.spice``) and layout (``row``: one driver per column
at the gc3t column pitch, 16 side by side) come from the same device table
``WriteDriver.parts()``.

Logic: WBL = WE and DIN, with WE given active low (WEB)::

    DIN -[inv mni/mpi, VDD]- DB
    VWBL -mp1(gate WEB)- X -mp2(gate DB)- WBL          pull-up: series pfets from the 1.5 V rail
    WBL -mn1(gate WEB)- VSS,  WBL -mn2(gate DB)- VSS   pull-down: parallel nfets

i.e. a NOR2 of WEB and DB powered from VWBL.  Levels (docs/hand_analysis.md
section 1): the '1' is written with WBL at VWBL = 1.5 V (a port: the bank
must supply that level; the benches use a source); the pull-up pfets' gates
swing 0..VDD, so with WEB or DB at VDD their gate is 0.3 V above their
source: off with margin.  All pfet bodies are VDD (one nwell; VWBL's pfets
then have 0.3 V of reverse body bias).  Every pfet is L = 0.25 um (powered in
standby, hand_analysis.md section 0).

Standby level: WBL = 0 V (WEB high: mn1 on, whatever DIN).  Why 0 V:
 * the retention bench (benches/gc3t/retention.sp) holds a '1' with its WBL at
   0 V and a '0' with it at VWBL: those are the worst cases the retention
   rows are held at.  With WBL at 0 V in hold, every '1' sits in the bench's
   own worst case (so the retention_hold figure applies as measured) and every
   '0' is better than its worst case: the write device of a '0' has
   V_DS = 0, no channel current at all.  A high standby WBL would put every
   '0' in its worst case and leave the '1's no better off;
 * stress: WBL at 0 V against the held WWL (-0.30 V) is 0.3 V on the write
   devices; a WBL at 1.5 V in hold would put 1.8 V across every '0' cell's
   write device for the whole hold (the hand analysis' worst pair);
 * the driver draws nothing in hold: the pull-down is on with its gate at VDD
   and the pull-up pfets are off by 0.3 V of gate overdrive.
The bit line is high only while a '1' column is written (WEB low); the 15
unselected cells on it then see WBL - WWL(hold) = 1.8 V, within the rating.

Timing the bench assumes (benches/write_driver/write.sp): data and WEB set
TSU = 0.8 ns before the word line rises, as the bank's write sequence must
provide.  The write time is then the cell's own plus the droop of WBL when
the selected cell's storage node shares its charge: on the extracted view
at tt 85 C it sits just under the 1.0 ns limit (the bare extracted cell is
~0.98 ns there, hand_analysis.md section 10), so the pull-up is wide
(2 x 8 fingers of 0.5/0.25 in series) and the DB inverter has two fingers
(a stiffer DB keeps the Miller undershoot of a fast DIN edge within the
rating; with one finger and the 8-finger pull-up it reached 2.01 V at ss).

    python -m umtile.periph.write_driver [--form short|long] [--layout DIR] [--extracted]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from umtile import sim, tech
from umtile.periph._net import cli_tail, subckt, write_text

PORTS = ("DIN", "WEB", "WBL", "VDD", "VWBL", "VSS")
TEMPS = (27.0, 85.0)
# write_time row limits (spec/bank16x16.yaml) are read by the tests from the
# spec file; they are not repeated here.


@dataclass(frozen=True)
class WriteDriver:
    """Per-finger width ``w*``, length ``l*``, finger count ``nf*`` (the netlist
    has one line per finger, as the layout draws them)."""
    wn_inv: float = 0.42
    ln_inv: float = 0.15
    wp_inv: float = 0.42
    lp_inv: float = 0.25
    nf_inv: int = 2              # DB inverter fingers (a stiff DB: see the stress note)
    wp_out: float = 0.5          # series pull-up pfets mp1, mp2 (from VWBL), per finger
    lp_out: float = 0.25
    nfp_out: int = 8
    wn_out: float = 0.5          # parallel pull-down nfets mn1, mn2, per finger
    ln_out: float = 0.15
    nfn_out: int = 2

    def parts(self) -> list[tuple]:
        """(name, kind, d, g, s, b, w, l, nf) of every device."""
        return [
            ("mni", "n", "DB", "DIN", "VSS", "VSS", self.wn_inv, self.ln_inv, self.nf_inv),
            ("mpi", "p", "DB", "DIN", "VDD", "VDD", self.wp_inv, self.lp_inv, self.nf_inv),
            ("mp1", "p", "X", "WEB", "VWBL", "VDD", self.wp_out, self.lp_out, self.nfp_out),
            ("mp2", "p", "WBL", "DB", "X", "VDD", self.wp_out, self.lp_out, self.nfp_out),
            ("mn1", "n", "WBL", "WEB", "VSS", "VSS", self.wn_out, self.ln_out, self.nfn_out),
            ("mn2", "n", "WBL", "DB", "VSS", "VSS", self.wn_out, self.ln_out, self.nfn_out),
        ]

    def devices(self) -> list[tuple]:
        """(name, model, d, g, s, b, w, l) per finger (finger k > 0: <name>_<k>)."""
        out = []
        for nm, kind, d, g, s, b, w, l, nf in self.parts():
            model = tech.NFET if kind == "n" else tech.PFET
            for k in range(nf):
                out.append((nm if k == 0 else f"{nm}_{k}", model, d, g, s, b, w, l))
        return out

    def spice(self, name: str = "write_driver") -> str:
        return subckt(name, f"write bit-line driver, generated by umtile.periph.write_driver\n* {self}",
                      PORTS, self.devices())

    def write_spice(self, path: Path, name: str = "write_driver") -> Path:
        return write_text(path, self.spice(name))

    def stress_control(self, insts=("xd1", "xd0")) -> str:
        """Stress .control block over the driver devices of both bench columns."""
        from umtile.periph.wwl_driver import stress_control
        bench = {"VDD": "vdd", "VWBL": "vwbl", "WEB": "web"}
        devs = []
        for inst in insts:
            for nm, _k, d, g, s, b, _w, _l, _nf in self.parts():
                devs.append((f"{inst}_{nm}", *(f"{inst}:{n}" for n in (d, g, s, b))))

        def vec(node):
            inst, n = node.split(":")
            if n == "VSS":
                return "0"
            if n in bench:
                return f"v({bench[n]})"
            if n in ("DIN", "WBL"):
                return f"v({n.lower()}{inst[-1]})"
            return f"v({inst}.{n.lower()})"
        return stress_control(devs, vec)


# ---------------------------------------------------------------- layout
#
# One driver per column, drawn by the decoder's slot-row engine
# (``umtile.periph.row_decoder.SlotRow``) in a transposed frame (tile x ->
# layout y, tile y -> layout x): the tile's fixed height is the gc3t column
# pitch (read at run time), the devices stack up the column, the met2
# "tracks" are vertical column wires (four fit the pitch: RBL fed through and
# WBL at the x of the array's wires, two for DIN / DB / X), and every rail pin
# (VSS and VDD sources and taps, VWBL, the WEB gates) sits directly on a met1
# rail running across the row (a spine through the pin).  Rails of one net are
# joined by a met2 strap in an end cap left of column 0, which carries the
# net's pin.  Odd columns are mirrored in x as the array's are.

def _col_tracks(cell=None) -> tuple[float, dict]:
    """(column pitch, {net: x centre}) of the gc3t tile's WBL and RBL wires."""
    from umtile.cells.gc3t import GC3T
    from umtile.layout.gds import snap
    g = cell or GC3T()
    t = g.cell()
    cx = lambda n: snap((t.pins[n].box[0] + t.pins[n].box[2]) / 2)
    return g.pitch()[0], {"WBL": cx("WBL"), "RBL": cx("RBL")}


DEV_Y = 0.40     # diffusion bottom in the tile frame (S-bar stubs clear the mirrored column)

# device order along the column, and which pins sit on rails
_PLAN = (("mni", ("S",)), ("mn2", ("S",)), ("mn1", ("S", "G")),
         ("mpi", ("S",)), ("mp1", ("S", "G", "B")), ("mp2", ("B",)))


def driver_tile(drv: WriteDriver, cell=None):
    """The slot-row tile of one driver (tile frame, see above)."""
    from umtile.layout.gds import snap
    from umtile.periph.row_decoder import PITCH, STUB_END, SlotRow
    W, fix = _col_tracks(cell)
    lo, hi = snap(STUB_END + 0.07), snap(W - STUB_END - 0.07)
    chosen = sorted(fix.values())
    if chosen[0] < lo - 1e-9 or chosen[-1] > hi + 1e-9:
        raise ValueError(f"bit-line wires {fix} too close to the column edges")
    y = lo
    while y <= hi + 1e-9:
        if all(abs(y - f) >= PITCH - 1e-9 for f in chosen):
            chosen = sorted(chosen + [y])
        y = snap(y + 0.005)
    s = SlotRow("wd_tile", W, [], chosen, dev_y=DEV_Y)
    parts = {p[0]: p for p in drv.parts()}
    for nm, rail in _PLAN:
        _n, kind, d, g, so, b, w, l, nf = parts[nm]
        s.device(kind, w, l, {"D": d, "G": g, "S": so, "B": b}, nf=nf, on_spine=rail, strap=(b == so))
    s.finish(fixed={"WBL": chosen.index(fix["WBL"]), "RBL": chosen.index(fix["RBL"])},
             right=("WBL",), feed=("RBL",))
    s.c.params = {"H": W, "tile": s}
    return s


def paste_transposed(top, tile, x0: float, y0: float, mirror: bool) -> None:
    """Copy ``tile`` (tile frame) into ``top`` transposed: layout x = x0 + y
    (x0 + H - y when mirrored), layout y = y0 + x."""
    from umtile.layout.gds import _Shape, to_dbu
    from umtile.tech.layers import gds
    H = to_dbu(tile.params["H"])
    ix, iy = to_dbu(x0), to_dbu(y0)
    f = (lambda px, py: (ix + H - py, iy + px)) if mirror else (lambda px, py: (ix + py, iy + px))
    bnd = gds("prBoundary", "boundary")
    for s in tile.shapes:
        if s.ld == bnd:
            continue
        pts = [f(*p) for p in s.pts]
        if len(pts) == 2:
            (a, b), (c, d) = pts
            pts = [(min(a, c), min(b, d)), (max(a, c), max(b, d))]
        top.shapes.append(_Shape(s.ld, pts))


RAILS = ("VSS", "VDD", "VWBL", "WEB")


def row(drv: WriteDriver, lib, cols: int = 16, cell=None):
    """``cols`` drivers side by side at the gc3t column pitch (odd columns
    mirrored), WBL/RBL column wires ending on the top edge under the
    array's; an end cap on the left joins each rail net's rails.  Pins
    DIN_c<k>, WBL_c<k>, RBL_c<k> (met2), WEB, VDD, VSS, VWBL (met2 straps)."""
    from umtile.layout.gds import snap
    from umtile.periph.row_decoder import PITCH, STUB_END, STUB_W, TRK_W, VIA
    s = driver_tile(drv, cell)
    W, L = s.H, s.W
    top = lib.new_cell(f"write_driver_row{cols}")
    for c in range(cols):
        mir = c % 2 == 1
        x0 = snap(c * W)
        paste_transposed(top, s.c, x0, 0.0, mir)
        xof = lambda y: snap(x0 + (W - y if mir else y))
        for n in ("DIN", "WBL", "RBL"):
            ty = s.track_of[n]
            a, b = s.span[n]
            xx = xof(ty)
            ya = snap(b - 0.30) if n != "DIN" else a
            top.pin(f"{n}_c{c}", "met2", (snap(xx - TRK_W / 2), ya, snap(xx + TRK_W / 2), snap(ya + 0.30)),
                    draw=False)
        # internal nets named per column (net names in the extracted netlist; not ports)
        for n in ("DB", "X"):
            a, _b = s.span[n]
            top.label(f"{n}_c{c}", "met2", xof(s.track_of[n]), snap(a + 0.10))
    # end cap: one met2 strap per rail net, vias on its rails, rails extended to it
    rails: dict[str, list[float]] = {}
    for n, px, _py in s.pin_spines:
        rails.setdefault(n, []).append(px)
    for k, n in enumerate(RAILS):
        sx = snap(-0.40 - PITCH * k)
        ys = sorted(set(rails[n]))
        for y in ys:
            top.rect("met1", snap(sx - STUB_END), snap(y - STUB_W / 2), 0.0, snap(y + STUB_W / 2))
            top.rect("via", snap(sx - VIA / 2), snap(y - VIA / 2), snap(sx + VIA / 2), snap(y + VIA / 2))
        top.pin(n, "met2", (snap(sx - TRK_W / 2), snap(ys[0] - STUB_END), snap(sx + TRK_W / 2),
                            snap(ys[-1] + STUB_END)))
    x_cap = snap(-0.40 - PITCH * (len(RAILS) - 1) - STUB_END - 0.10)
    top.rect("prBoundary", x_cap, 0, snap(cols * W), L, purpose="boundary")
    top.params = {"W": W, "L": L, "tile": s}
    return top


def row_spice(drv: WriteDriver, cols: int, name: str) -> str:
    ports = [f"{n}_c{c}" for c in range(cols) for n in ("DIN", "WBL", "RBL")] + list(RAILS)
    lines = [drv.spice("write_driver").rstrip(), f".subckt {name} {' '.join(ports)}"]
    for c in range(cols):
        lines.append(f"X{c} DIN_c{c} WEB WBL_c{c} VDD VWBL VSS write_driver")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_row(drv: WriteDriver, out: Path, cols: int = 16):
    from umtile.layout.gds import Library
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lib = Library("write_driver")
    top = row(drv, lib, cols)
    g = lib.write(out / f"{top.name}.gds")
    sp = out / f"{top.name}.spice"
    sp.write_text(row_spice(drv, cols, top.name))
    return g, sp, top.name


# ---------------------------------------------------------------- extracted view

def extracted_driver(out: Path, drv: WriteDriver | None = None) -> dict:
    """Magic PEX (umtile.signoff.pex, capacitances) of a one-column row (same
    code and parameters as the 16-column one), wrapped as ``.subckt
    write_driver DIN WEB WBL VDD VWBL VSS`` for the bench, and the extracted
    gc3t cell.  Returns the paths and the extracted devices (name, d, g, s, b)."""
    import re
    from umtile.cells.gc3t import extracted_netlist
    from umtile.signoff.pex import pex
    drv = drv or WriteDriver()
    out = Path(out)
    g, _sp, cell = write_row(drv, out, cols=1)
    r = pex(g, cell, out, sub_port=None)
    text = r.netlist.read_text()
    joined = re.sub(r"\n\+", " ", text).splitlines()
    head = next(ln for ln in joined if re.match(r"\.subckt\s+" + re.escape(cell) + r"(\s|$)", ln))
    ports = head.split()[2:]
    # the RBL feed-through (coupling only) is held at 0 V, as the bench holds RBL
    pmap = {"DIN_c0": "DIN", "WBL_c0": "WBL", "RBL_c0": "VSS"}
    need = {"DIN_c0", "WBL_c0", *RAILS}
    if not need <= set(ports):
        raise ValueError(f"extracted {cell}: ports {ports}, missing {sorted(need - set(ports))}")
    devs = []
    inside = False
    for ln in joined:
        if ln.startswith(".subckt") and ln.split()[1] == cell:
            inside = True
            continue
        if inside and ln.lower().startswith(".ends"):
            break
        tk = ln.split()
        if inside and tk and tk[0][0] in "Xx" and len(tk) > 5 and "fet" in tk[5]:
            devs.append((tk[0].lower(), tk[1], tk[2], tk[3], tk[4]))
    wrap = out / "write_driver_extracted.spice"
    wrap.write_text(text + "\n" + "\n".join([
        f".subckt write_driver {' '.join(PORTS)}",
        f"X0 {' '.join(pmap.get(p, p) for p in ports)} {cell}",
        ".ends write_driver"]) + "\n")
    return {"driver": wrap, "devices": devs, "pex": r, "cell": cell,
            "gc3t": extracted_netlist(out / "gc3t")}


def _stress_extracted(devs: list) -> str:
    import re
    from umtile.periph.wwl_driver import stress_control
    bench = {"VDD": "vdd", "VWBL": "vwbl", "WEB": "web"}
    out = []
    for inst in ("xd1", "xd0"):
        for nm, *nodes in devs:
            out.append((f"{inst}_{nm}", *(f"{inst}:{n}" for n in nodes)))

    def vec(node):
        inst, n = node.split(":")
        if n == "VSS":
            return "0"
        if n in bench:
            return f"v({bench[n]})"
        if n in ("DIN_c0", "WBL_c0"):
            return f"v({n[:-3].lower()}{inst[-1]})"
        if not re.fullmatch(r"[A-Za-z_]\w*", n):
            raise ValueError(f"extracted node {n!r} has no usable name (label it in the layout)")
        return f"v({inst}.x0.{n.lower()})"
    return stress_control(out, vec)


def run_extracted(out: Path | None = None, corners_: tuple = ("tt", "ss", "ff"),
                  temps: tuple = TEMPS, form: str = "short", save: bool = True,
                  drv: WriteDriver | None = None) -> dict:
    """The write bench on the extracted driver and extracted gc3t cells;
    points saved with view 'extracted'."""
    t0 = time.time()
    drv = drv or WriteDriver()
    x = extracted_driver(Path(out or sim.BUILD / "periph" / "wd_extracted"), drv)
    jobs = []
    for c in corners_:
        for t in temps:
            # CW = 0: the extracted cells carry their own piece of the bit-line wire
            j = sim.Job("write_driver/write.sp", c, t, form, includes=[str(x["gc3t"]), str(x["driver"])],
                        tag="extracted", params={"CW": "0"})
            dd = sim.SIMDIR / j.name()
            dd.mkdir(parents=True, exist_ok=True)
            (dd / "probes.inc").write_text(_stress_extracted(x["devices"]))
            jobs.append(j)
    out_d = _collect(sim.run_many(jobs), "extracted")
    if save:
        _save(out_d, "extracted", form)
    out_d["devices"] = x["devices"]
    out_d["elapsed"] = time.time() - t0
    return out_d


# ---------------------------------------------------------------- benches

def corners(form: str) -> tuple:
    return ("tt", "ss", "ff", "sf", "fs") if form == "long" else ("tt", "ss", "ff")


def bl_wire_ff(cell=None) -> float:
    """The met2 write bit line over 16 cell rows at 0.1 fF/um (the figure
    hand_analysis.md section 6 uses for wires), in fF."""
    from umtile.cells.gc3t import GC3T
    return 16 * (cell or GC3T()).pitch()[1] * 0.1


def job(drv: WriteDriver, corner: str, temp: float, form: str = "short", tag: str = "design",
        includes: list | None = None) -> sim.Job:
    from umtile.cells.gc3t import GC3T
    d = sim.BUILD / "periph"
    if includes is None:
        includes = [str(GC3T().write_spice(d / "gc3t_schematic_wd.spice")),
                    str(drv.write_spice(d / f"write_driver_{tag}.spice"))]
    j = sim.Job("write_driver/write.sp", corner, temp, form, includes=includes, tag=tag,
                params={"CW": f"{bl_wire_ff():.4g}f"})
    dd = sim.SIMDIR / j.name()
    dd.mkdir(parents=True, exist_ok=True)
    (dd / "probes.inc").write_text(drv.stress_control())
    return j


def _collect(res, view: str) -> dict:
    out = {"failures": [r.error for r in res if not r.ok], "points": {}, "pts": {}}
    pts = {k: [] for k in ("write_time", "delay", "rise", "fall", "stress")}
    for r in res:
        if not r.ok:
            continue
        m = r.measures
        out["points"][(r.job.corner, r.job.temp)] = m
        base = {"corner": r.job.corner, "temp": r.job.temp, "view": view}
        pts["write_time"].append(dict(base, value=m["tw_ns"], tw1_ns=m["tw1_ns"], tw0_ns=m["tw0_ns"],
                                      through="umtile.periph.write_driver"))
        pts["delay"].append(dict(base, value=max(m["tpd_rise_ps"], m["tpd_fall_ps"]),
                                 rise_ps=m["tpd_rise_ps"], fall_ps=m["tpd_fall_ps"]))
        pts["rise"].append(dict(base, value=m["trise_ps"]))
        pts["fall"].append(dict(base, value=m["tfall_ps"]))
        pts["stress"].append(dict(base, value=m["stress_v"]))
    out["pts"] = pts
    return out


def _save(out: dict, view: str, form: str) -> None:
    pts = out["pts"]
    for k, u in (("write_time", "ns"), ("delay", "ps"), ("rise", "ps"), ("fall", "ps"), ("stress", "V")):
        sim.merge_points(f"periph/wd_{k}", view, pts[k],
                         {"unit": u, "form": form, "source": "umtile.periph.write_driver"})


def run(form: str = "short", drv: WriteDriver | None = None, tag: str = "design", save: bool = True,
        corners_: tuple | None = None, temps: tuple = TEMPS) -> dict:
    drv = drv or WriteDriver()
    t0 = time.time()
    res = sim.run_many([job(drv, c, t, form, tag) for c in (corners_ or corners(form)) for t in temps])
    out = _collect(res, "schematic")
    if save:
        _save(out, "schematic", form)
    out["elapsed"] = time.time() - t0
    return out


def _table(out: dict) -> None:
    print("corner temp  write1 write0 (ns)  tpd_r tpd_f rise fall (ps)  WBL hi (V)  I(VWBL) hold (nA)  stress (V)")
    for (c, t), m in sorted(out["points"].items()):
        print(f"{c:>4} {t:4g}  {m['tw1_ns']:6.3f} {m['tw0_ns']:6.3f}       {m['tpd_rise_ps']:5.0f} "
              f"{m['tpd_fall_ps']:5.0f} {m['trise_ps']:4.0f} {m['tfall_ps']:4.0f}        {m['wbl_hi']:.3f}"
              f"      {m['ivwbl_hold_na']:.3g}            {m['stress_v']:.3f}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--layout", metavar="DIR", help="write the 16-column row (GDS + netlist) into DIR and stop")
    ap.add_argument("--extracted", action="store_true",
                    help="the bench on the extracted driver and gc3t cells (tt/ss/ff, 27/85 C)")
    a = ap.parse_args(argv)
    if a.layout:
        print(*write_row(WriteDriver(), Path(a.layout)))
        return 0
    out = run_extracted() if a.extracted else run(a.form)
    _table(out)
    return cli_tail(out)


if __name__ == "__main__":
    sys.exit(main())
