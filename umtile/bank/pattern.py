"""Transistor-level write-and-read pattern test of the 16x16 gc3t bank (issue 6).

The bench (benches/bank/pattern.sp) holds the whole bank as one subcircuit,
``bank16x16``, and drives it through a write / hold / read sequence at 85 C:

* the array: 256 gc3t cells (``umtile.cells.gc3t.GC3T``, the cell's own netlist);
* per row: a write word-line driver (``umtile.periph.wwl_driver``, two-step
  pull-down to VNEG) and a read word-line driver (``umtile.periph.rwl_driver``);
* two row decoders (``umtile.periph.row_decoder``) on the shared address: the
  write decoder (EN = WEN) drives the WWL drivers' SEL, the read decoder
  (EN = REN) the RWL drivers' IN through its active-low SELB outputs;
* per column: a write driver (``umtile.periph.write_driver``, WBL from the
  1.5 V rail, 0 V in standby), an RBL precharge/park and a sense amplifier
  (``umtile.periph.sense_amp``), one switched reference divider for the 16;
* bench side: the supplies, VNEG (and the isolated p-well) from a source at
  the hold level (the pump and its detector are benched on their own), the
  control sequence, and a met2 wire load CW on every bit line.

Forms: long (``make bank``) - tt/ss/ff, the five patterns below on every
address (all 16 rows, each a 16-bit word), with the decoders; short (the
tests) - tt/ff, ``checker_march`` on rows 0, 5, 10, 15 (every address bit at
0 and 1), row selects from the bench, the other rows starting at '1'.
Patterns:
all zeros, all ones, checkerboard and its inverse (write every row, hold,
read every row), and a march: w0 on every row, hold, ascending (r0, w1),
hold, descending (r1, w0), hold, ascending r0 - every cell is written,
read back, written with its complement and read again, each read a hold
after the write.  Every bit read is sampled at the sense strobe and judged
('1' above 0.8 VDD, '0' below 0.2 VDD; anything between is a wrong bit), and
the run prints a per-bit map for every read phase.

The hold (``HOLD_MS``) is the retention_hold row's 10 ms: longer than any
interval the refresh timer asks for at 85 C (docs/hand_analysis.md section 13:
0.31-0.53 of the retention, 5-7.5 ms) so a bank that passes here still reads
after one full refresh interval, and short enough to be below the leakiest
corner's measured retention (ff 12.2 ms).  docs/hand_analysis.md section 18.

Extracted view: ``--netlist F --view extracted`` runs the same bench with any
netlist that defines ``bank16x16`` with the same ports (``PORTS``), e.g. the
Magic-extracted bank of the layout assembly; CW is then 0 (the wires are in
the netlist) and the storage-node samples are dropped unless ``sn_probe``
names the extracted storage nodes.

    python -m umtile.bank.pattern [--form short|long] [--patterns a,b] [--corners tt,ff] [--rows 0,5]
                                  [--hold MS] [--vneg V] [--netlist F --view extracted]

(--vneg other than -0.3 is a fault run: its points are not saved.)
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from umtile import sim, tech
from umtile.cells.gc3t import GC3T
from umtile.periph.row_decoder import RowDecoder
from umtile.periph.rwl_driver import RWLDriver
from umtile.periph.sense_amp import SenseAmp
from umtile.periph.write_driver import WriteDriver
from umtile.periph.wwl_driver import HOLD_V, WWLDriver

ROWS = COLS = 16
TEMP = 85.0
HOLD_MS = 10.0           # = spec retention_hold limit (see the docstring)
BENCH = "bank/pattern.sp"
PATTERNS = ("zeros", "ones", "checker", "checker_inv", "march", "checker_march")
# short form: four rows whose addresses hold every address bit at 0 and at 1
# (0000, 0101, 1010, 1111); the long form runs every row
SHORT_ROWS = (0, 5, 10, 15)
CTRL = ("A0", "A1", "A2", "A3", "WEN", "REN", "WD", "WEB", "PREB", "PARK", "ENB", "SAE")
PORTS = (list(CTRL) + [f"DIN_c{c}" for c in range(COLS)] + [f"D_c{c}" for c in range(COLS)]
         + [f"WBL_c{c}" for c in range(COLS)] + [f"RBL_c{c}" for c in range(COLS)]
         + [f"WWL_r{r}" for r in range(ROWS)] + [f"RWL_r{r}" for r in range(ROWS)]
         + ["VDD", "VWBL", "VSS", "VNEG", "PWISO", "NWISO"])
# without the decoders (short form): the rows' selects are ports
PORTS_NODEC = ([p for p in PORTS if p not in ("A0", "A1", "A2", "A3", "WEN", "REN")]
               + [f"SELW_r{r}" for r in range(ROWS)] + [f"SELRB_r{r}" for r in range(ROWS)])
SN_PROBE = "xb.xc_r{r}_c{c}.sn"      # storage node of the schematic netlist
HI, LO = 0.8, 0.2
TIMEOUT_S = 4 * 3600
BG_ONE = 1.2                          # '1' level of the rows a short sequence leaves alone (written '1': 1.21 V at tt)                     # a '1' must read above HI * VDD, a '0' below LO * VDD


# ====================================================================== netlist

def merge_fingers(text: str) -> str:
    """The same netlist with the parallel fingers of a device (lines that differ
    only in the instance name: same terminals, model and sizes) written as one
    instance with m = the finger count.  Electrically the same circuit (the
    model's multiplier scales currents and charges); it cuts the device count
    ngspice evaluates at every time point."""
    out, groups, order = [], {}, []

    def flush():
        for key in order:
            name, n = groups[key]
            out.append(f"{name} {key}" + (f" m={n}" if n > 1 else ""))
        groups.clear()
        order.clear()

    for ln in text.splitlines():
        if ln[:1] in "Xx" and "sky130_fd_pr__" in ln and " m=" not in ln:
            name, key = ln.split(None, 1)
            if key in groups:
                groups[key][1] += 1
            else:
                groups[key] = [name, 1]
                order.append(key)
            continue
        flush()
        out.append(ln)
    flush()
    return "\n".join(out) + "\n"


def bank_spice(cell: GC3T | None = None, name: str = "bank16x16", decoder: bool = True,
               merge: bool = True) -> str:
    """Schematic netlist of the bank: every block's own subcircuit and the
    bank subcircuit joining them (ports ``PORTS``).  ``decoder=False``: no row
    decoders, the rows' SEL (WWL driver) and SELB (RWL driver) come out on
    ports instead (``PORTS_NODEC``: the short form drives them from the
    bench); ``merge``: parallel fingers as one instance with m (``merge_fingers``)."""
    cell = cell or GC3T()
    parts = [f"* {name}: 16x16 gc3t bank with its periphery (schematic), generated by umtile.bank.pattern",
             cell.spice("gc3t").rstrip(),
             WWLDriver().spice("wwl_driver").rstrip(),
             RWLDriver(cell=cell).spice("rwl_driver").rstrip(),
             WriteDriver().spice("write_driver").rstrip(),
             SenseAmp().spice().rstrip()]
    if decoder:
        parts.append(RowDecoder().spice("row_decoder").rstrip())
    L = [f".subckt {name} {' '.join(PORTS if decoder else PORTS_NODEC)}"]
    for r in range(ROWS):
        for c in range(COLS):
            L.append(f"xc_r{r}_c{c} WWL_r{r} WBL_c{c} RWL_r{r} RBL_c{c} VSS gc3t")
    sel = lambda p: " ".join(f"{p}_r{r}" for r in range(ROWS))
    if decoder:
        L.append(f"xdw A0 A1 A2 A3 WEN {sel('SELW')} {sel('SELWB')} VDD VSS row_decoder")
        L.append(f"xdr A0 A1 A2 A3 REN {sel('SELR')} {sel('SELRB')} VDD VSS row_decoder")
    for r in range(ROWS):
        L.append(f"xw{r} SELW_r{r} WD WWL_r{r} VDD VSS VNEG PWISO NWISO wwl_driver")
        L.append(f"xr{r} SELRB_r{r} RWL_r{r} VDD VSS rwl_driver")
    for c in range(COLS):
        L.append(f"xwd{c} DIN_c{c} WEB WBL_c{c} VDD VWBL VSS write_driver")
        L.append(f"xp{c} RBL_c{c} PREB PARK VDD VSS rbl_pre")
        L.append(f"xs{c} RBL_c{c} VREF SAE OUTP_c{c} OUTN_c{c} D_c{c} DB_c{c} VDD VSS sa")
    L.append("xref VREF ENB VDD VSS ref_div")
    L.append(f".ends {name}")
    text = "\n".join(parts + L) + "\n"
    return merge_fingers(text) if merge else text


def write_bank_netlist(path: Path | None = None, cell: GC3T | None = None,
                       decoder: bool = True) -> Path:
    path = Path(path or sim.BUILD / "bank" / f"bank16x16_schematic{'' if decoder else '_nodec'}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bank_spice(cell, decoder=decoder))
    return path


# ====================================================================== patterns

@dataclass(frozen=True)
class Op:
    kind: str                 # 'w' write a row, 'r' read a row, 'h' hold
    row: int = 0
    bits: tuple = ()          # written bits ('w') or expected bits ('r'), column 0..15
    hold_ms: float = 0.0
    phase: str = ""           # the read phase a read belongs to (for the maps)


def word(pattern: str, row: int) -> tuple:
    if pattern == "zeros":
        return (0,) * COLS
    if pattern == "ones":
        return (1,) * COLS
    if pattern in ("checker", "checker_inv"):
        inv = pattern == "checker_inv"
        return tuple(((row + c) % 2) ^ inv for c in range(COLS))
    raise ValueError(f"no word for pattern {pattern!r}")


def ops(pattern: str, hold_ms: float = HOLD_MS, rows=range(ROWS)) -> list[Op]:
    """The operations of one pattern on the given rows (every row by default)."""
    rows = list(rows)
    if pattern == "checker_march":
        # a march on the checkerboard background: w(checker), hold, up (r checker,
        # w inverse), hold, up r inverse - checkerboard, its inverse and a
        # complement write per cell in one sequence (the short form)
        seq = [Op("w", r, word("checker", r)) for r in rows] + [Op("h", hold_ms=hold_ms)]
        for r in rows:
            seq += [Op("r", r, word("checker", r), phase="up_r_checker"),
                    Op("w", r, word("checker_inv", r))]
        seq.append(Op("h", hold_ms=hold_ms))
        return seq + [Op("r", r, word("checker_inv", r), phase="up_r_inverse") for r in rows]
    if pattern != "march":
        w = [Op("w", r, word(pattern, r)) for r in rows]
        return w + [Op("h", hold_ms=hold_ms)] + [Op("r", r, word(pattern, r), phase="r")
                                                for r in rows]
    z, o = (0,) * COLS, (1,) * COLS
    seq = [Op("w", r, z) for r in rows] + [Op("h", hold_ms=hold_ms)]
    for r in rows:                                   # ascending: read 0, write 1
        seq += [Op("r", r, z, phase="up_r0"), Op("w", r, o)]
    seq.append(Op("h", hold_ms=hold_ms))
    for r in reversed(rows):                         # descending: read 1, write 0
        seq += [Op("r", r, o, phase="down_r1"), Op("w", r, z)]
    seq.append(Op("h", hold_ms=hold_ms))
    seq += [Op("r", r, z, phase="up_r0_final") for r in rows]
    return seq


# ====================================================================== sequence

@dataclass
class Timing:
    """Edge times inside one operation's slot, ps (integers: exact in the PWLs)."""
    tr: int = 100
    t_start: int = 1000        # first slot starts after the operating point has settled
    # write slot: address, data and WD at 0; WEB low; WEN (-> SEL -> WWL) high for tw;
    # WEB back high 1.5 ns after WEN falls (WWL pulled to 0 V by then); WD low 2 ns after
    w_web: int = 200
    w_en: int = 1000
    tw: int = 4000
    w_webr: int = 6500
    w_wdf: int = 7000
    w_slot: int = 9000
    # read slot: address at 0, RBL leaves park, precharge 1 ns, reference on; REN
    # (-> SELB -> RWL) high; SAE ts after RWL; data sampled just before SAE falls
    r_park: int = 200
    r_pre: int = 300
    r_pre_end: int = 1300
    r_en: int = 1400
    ts: int = 10000
    r_sample: int = 13400
    r_end_sae: int = 13600
    r_release: int = 14000
    r_slot: int = 16000


class Wave:
    """A piecewise-linear control signal, levels 0 / 1 (1 = VDD)."""

    def __init__(self, level: int, tr: int):
        self.pts = [(0, level)]
        self.level = level
        self.tr = tr

    def set(self, t: int, level: int):
        if level == self.level:
            return
        if t < self.pts[-1][0]:
            raise ValueError("edges out of order")
        self.pts += [(t, self.level), (t + self.tr, level)]
        self.level = level

    def pwl(self) -> str:
        return " ".join(f"{t}p {'{VDDV}' if v else 0}" for t, v in self.pts)


@dataclass
class Sequence:
    text: str                  # seq.inc: sources, transient, samples, nerr
    reads: list = field(default_factory=list)   # (k, Op, t_sample ps)
    tstop_ps: int = 0


def instance(decoder: bool = True) -> str:
    """The bank's instance line (node = port name in lower case, VSS = 0)."""
    ports = PORTS if decoder else PORTS_NODEC
    nodes = ["0" if p == "VSS" else p.lower() for p in ports]
    lines, line = [], "xb"
    for n in nodes:
        if len(line) + len(n) > 100:
            lines.append(line)
            line = "+"
        line += " " + n
    return "\n".join(lines + [line + " bank16x16"])


def sequence(seq: list[Op], tm: Timing | None = None, sn_probe: str | None = SN_PROBE,
             decoder: bool = True) -> Sequence:
    """seq.inc for a list of operations: the bank instance, one PWL source per
    control (with ``decoder``: the address, WEN and REN; without: every row's
    SELW / SELRB), the transient, the per-bit samples and the wrong-bit count."""
    tm = tm or Timing()
    idle = {"WD": 0, "WEB": 1, "PREB": 1, "PARK": 1, "ENB": 1, "SAE": 0}
    if decoder:
        idle.update({"A0": 0, "A1": 0, "A2": 0, "A3": 0, "WEN": 0, "REN": 0})
    else:
        idle.update({f"SELW_r{r}": 0 for r in range(ROWS)})
        idle.update({f"SELRB_r{r}": 1 for r in range(ROWS)})
    W = {k: Wave(v, tm.tr) for k, v in idle.items()}
    W.update({f"DIN_c{c}": Wave(0, tm.tr) for c in range(COLS)})
    wen = (lambda r: "WEN") if decoder else (lambda r: f"SELW_r{r}")
    ren = (lambda r: "REN") if decoder else (lambda r: f"SELRB_r{r}")
    on = 1 if decoder else 0            # level of an active read select
    t = tm.t_start
    reads = []
    for op in seq:
        if op.kind == "h":
            t += int(round(op.hold_ms * 1e9))
            continue
        if decoder:
            for b in range(4):
                W[f"A{b}"].set(t, (op.row >> b) & 1)
        if op.kind == "w":
            for c in range(COLS):
                W[f"DIN_c{c}"].set(t, op.bits[c])
            W["WD"].set(t, 1)
            W["WEB"].set(t + tm.w_web, 0)
            W[wen(op.row)].set(t + tm.w_en, 1)
            W[wen(op.row)].set(t + tm.w_en + tm.tw, 0)
            W["WEB"].set(t + tm.w_webr, 1)
            W["WD"].set(t + tm.w_wdf, 0)
            t += tm.w_slot
        elif op.kind == "r":
            W["PARK"].set(t + tm.r_park, 0)
            W["PREB"].set(t + tm.r_pre, 0)
            W["ENB"].set(t + tm.r_pre, 0)
            W["PREB"].set(t + tm.r_pre_end, 1)
            W[ren(op.row)].set(t + tm.r_en, on)
            W["SAE"].set(t + tm.r_en + 200 + tm.ts, 1)
            W["SAE"].set(t + tm.r_end_sae, 0)
            W[ren(op.row)].set(t + tm.r_end_sae, 1 - on)
            W["PARK"].set(t + tm.r_release, 1)
            W["ENB"].set(t + tm.r_release, 1)
            reads.append((len(reads), op, t + tm.r_sample, t))
            t += tm.r_slot
        else:
            raise ValueError(f"unknown op {op.kind!r}")
    tstop = t + 1000
    hold = max([op.hold_ms for op in seq if op.kind == "h"] + [0.0])
    L = ["* bank instance and control sequence, generated by umtile.bank.pattern", instance(decoder)]
    # rows the sequence never touches (short form) start with a full '1' in every
    # cell: the worst load for reading a '0' (their read stacks leak onto the RBL)
    idle_rows = sorted(set(range(ROWS)) - {op.row for op in seq if op.kind != "h"})
    if sn_probe and idle_rows:
        ic = [f"v({sn_probe.format(r=r, c=c)})={BG_ONE}" for r in idle_rows for c in range(COLS)]
        for i in range(0, len(ic), 6):
            L.append((".ic " if i == 0 else "+ ") + " ".join(ic[i:i + 6]))
    for k, w in W.items():
        L.append(f"v_{k.lower()} {k.lower()} 0 pwl({w.pwl()})")
    L.append(".option klu")
    L.append(".control")
    save = [f"v(d_c{c})" for c in range(COLS)]
    if sn_probe:
        save += [f"v({sn_probe.format(r=r, c=c)})" for r in range(ROWS) for c in range(COLS)]
    L.append("save " + " ".join(save))
    # the maximum step: a hundredth of the longest hold (the PWL breakpoints keep the
    # nanosecond edges resolved after every long step)
    tmax = max(int(hold * 1e9 / 100), 2000)
    L.append(f"tran 5p {tstop}p 0 {tmax}p")
    L.append("let nerr = 0")
    for k, op, ts, t0 in reads:
        for c in range(COLS):
            L.append(f"meas tran q{k}_{c} find v(d_c{c}) at={ts}p")
            if sn_probe:
                L.append(f"meas tran s{k}_{c} find v({sn_probe.format(r=op.row, c=c)}) at={t0}p")
            if op.bits[c]:
                L.append(f"let nerr = nerr + (q{k}_{c} lt {HI}*VDDV)")
            else:
                L.append(f"let nerr = nerr + (q{k}_{c} gt {LO}*VDDV)")
    L.append(f"let nread = {len(reads)}")
    L.append("print nread nerr")
    L.append(".endc")
    return Sequence("\n".join(L) + "\n", reads, tstop)


# ====================================================================== runs

def job(pattern: str, corner: str, form: str = "short", hold_ms: float = HOLD_MS,
        vneg: float = HOLD_V, netlist: Path | None = None, view: str = "schematic",
        rows=range(ROWS), sn_probe: str | None = SN_PROBE, tag: str = "",
        decoder: bool = True, seq: list | None = None) -> tuple[sim.Job, Sequence]:
    """The harness job of one pattern (or of the operations ``seq``) and its sequence."""
    net = Path(netlist) if netlist else write_bank_netlist(decoder=decoder)
    params = {"VNEGV": vneg}
    if view != "schematic":
        params["CW"] = 0
    rows = list(rows)
    rtag = "" if rows == list(range(ROWS)) else "_rows" + "-".join(map(str, rows))
    j = sim.Job(BENCH, corner, TEMP, form, params=params, includes=[str(net)],
                tag=f"{view}_{pattern}_h{hold_ms:g}ms{rtag}{'' if decoder else '_nodec'}{tag}")
    sq = sequence(seq or ops(pattern, hold_ms, rows), sn_probe=sn_probe if view == "schematic" else None,
                  decoder=decoder)
    d = sim.SIMDIR / j.name()
    d.mkdir(parents=True, exist_ok=True)
    (d / "seq.inc").write_text(sq.text)
    # HSPICE-compatible parsing: the same model library and the same numbers
    # (hand_analysis.md section 18), but the kit's subcircuits expand in seconds
    # instead of minutes for the bank's ~2000 device instances
    (d / ".spiceinit").write_text("set ngbehavior=hs\n")
    return j, sq


_Q = re.compile(r"^\s*([qs])(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)")


def judge(res: sim.Result, sq: Sequence) -> dict:
    """Per-bit verdicts of one run, read from its ngspice log."""
    out = {"ok": res.ok, "error": res.error, "seconds": res.seconds, "bits": [], "nerr": None}
    if not res.ok:
        return out
    log = (Path(res.deck).parent / "ngspice.log").read_text()
    vals = {}
    for line in log.splitlines():
        m = _Q.match(line)
        if m:
            vals[(m.group(1), int(m.group(2)), int(m.group(3)))] = float(m.group(4))
    vdd = tech.VDD
    for k, op, _ts, _t0 in sq.reads:
        for c in range(COLS):
            q = vals.get(("q", k, c))
            e = op.bits[c]
            ok = q is not None and (q > HI * vdd if e else q < LO * vdd)
            out["bits"].append({"read": k, "phase": op.phase, "row": op.row, "col": c, "expect": e,
                                "d": q, "sn": vals.get(("s", k, c)), "ok": ok})
    out["nerr"] = sum(not b["ok"] for b in out["bits"])
    out["nerr_ngspice"] = int(res.measures["nerr"])
    out["nread"] = int(res.measures["nread"])
    return out


def bit_maps(bits: list[dict]) -> dict:
    """{phase: 16 strings of 16 characters}: the bit read ('0'/'1'), 'X' where it
    is wrong (or unresolved), '.' for a row not read in that phase."""
    maps = {}
    for b in bits:
        m = maps.setdefault(b["phase"], [["."] * COLS for _ in range(ROWS)])
        if not b["ok"]:
            ch = "X"
        else:
            ch = str(b["expect"])
        m[b["row"]][b["col"]] = ch
    return {p: ["".join(r) for r in m] for p, m in maps.items()}


def corners(form: str) -> tuple:
    return ("tt", "ss", "ff") if form == "long" else ("tt", "ff")


def patterns(form: str) -> tuple:
    return PATTERNS[:5] if form == "long" else ("checker_march",)


def rows_of(form: str) -> tuple:
    return tuple(range(ROWS)) if form == "long" else SHORT_ROWS


def run(form: str = "short", corners_: tuple | None = None, patterns_: tuple | None = None,
        hold_ms: float = HOLD_MS, vneg: float = HOLD_V, netlist: Path | None = None,
        view: str = "schematic", rows=None, save: bool = True, tag: str = "",
        decoder: bool | None = None) -> dict:
    t0 = time.time()
    rows = tuple(rows_of(form) if rows is None else rows)
    cs = corners_ or corners(form)
    ps = patterns_ or patterns(form)
    dec = (form == "long") if decoder is None else decoder
    keys = [(c, p) for c in cs for p in ps]
    jobs = [job(p, c, form, hold_ms, vneg, netlist, view, rows, tag=tag, decoder=dec) for c, p in keys]
    # the long form's march (96 operations, three 10 ms holds, the decoders) runs
    # for longer than the harness' default 900 s limit
    with ThreadPoolExecutor(max_workers=sim.workers()) as ex:
        res = list(ex.map(lambda j: sim.run(j, timeout=TIMEOUT_S), [j for j, _ in jobs]))
    out = {"runs": {}, "failures": [], "elapsed": 0.0}
    pts = []
    for (_c, pat), (j, sq), r in zip(keys, jobs, res):
        v = judge(r, sq)
        out["runs"][(j.corner, pat)] = v
        if not r.ok:
            out["failures"].append(r.error)
            continue
        if v["nerr"] != v["nerr_ngspice"]:
            out["failures"].append(f"{r.deck}: {v['nerr']} wrong bits by the log, "
                                   f"{v['nerr_ngspice']} by ngspice")
        bad = [b for b in v["bits"] if not b["ok"]]
        pts.append({"corner": j.corner, "temp": TEMP, "view": view, "value": v["nerr"],
                    "pattern": pat, "bits_read": len(v["bits"]), "hold_ms": hold_ms, "vneg": vneg,
                    "rows": list(rows), "decoder": dec, "seconds": round(r.seconds, 1),
                    "maps": bit_maps(v["bits"]), "wrong_bits": bad[:64]})
    if save:
        save_points(pts)
    out["points"] = pts
    out["elapsed"] = time.time() - t0
    return out


RESULT = "bank/pattern_test"


def _key(pt: dict) -> tuple:
    return (pt.get("view"), pt.get("corner"), pt.get("pattern"), tuple(pt.get("rows") or ()))


def save_points(pts: list) -> Path:
    """Points into build/results/bank/pattern_test.json, replacing those of the
    same view, corner, pattern and rows (the short and the long form keep their
    own points side by side)."""
    old = sim.load(RESULT) or {}
    new = {_key(q) for q in pts}
    keep = [q for q in old.get("points", []) if _key(q) not in new]
    return sim.save(RESULT, {"points": keep + pts, "unit": "wrong bits",
                             "figure": "bits read back wrong, write / hold / read at 85 C",
                             "source": "umtile.bank.pattern"})


def report(out: dict) -> str:
    L = []
    for (c, p), v in sorted(out["runs"].items()):
        if not v["ok"]:
            L.append(f"{c} {p}: SIMULATION FAILED: {v['error']}")
            continue
        L.append(f"{c} {TEMP:g} C {p}: {len(v['bits'])} bits read, {v['nerr']} wrong "
                 f"({v['seconds']:.0f} s)  {'PASS' if v['nerr'] == 0 else 'FAIL'}")
        maps = bit_maps(v["bits"])
        for ph, m in maps.items():
            L.append(f"  read phase {ph!r} (rows 0..15, columns 0..15; X = wrong):")
            L += [f"    r{r:<2d} {m[r]}" for r in range(ROWS)]
        for b in [b for b in v["bits"] if not b["ok"]][:20]:
            sn = "—" if b["sn"] is None else f"{b['sn']:.3f} V"
            d = "none" if b["d"] is None else f"{b['d']:.3f} V"
            L.append(f"  wrong: phase {b['phase']} row {b['row']} col {b['col']} wrote {b['expect']} "
                     f"read D = {d}, storage node before the read {sn}")
        sns1 = [b["sn"] for b in v["bits"] if b["sn"] is not None and b["expect"] == 1]
        sns0 = [b["sn"] for b in v["bits"] if b["sn"] is not None and b["expect"] == 0]
        if sns1:
            L.append(f"  storage node at the read: '1' min {min(sns1):.3f} V, "
                     + (f"'0' max {max(sns0):.3f} V" if sns0 else "no '0'"))
        if sns0 and not sns1:
            L.append(f"  storage node at the read: '0' max {max(sns0):.3f} V")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--patterns", default=None, help=f"comma list from {','.join(PATTERNS)}")
    ap.add_argument("--corners", default=None)
    ap.add_argument("--hold", type=float, default=HOLD_MS, help="hold between write and read, ms")
    ap.add_argument("--vneg", type=float, default=HOLD_V, help="hold level (0 = the planted fault)")
    ap.add_argument("--netlist", type=Path, default=None, help="netlist defining bank16x16 (e.g. extracted)")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--rows", default=None, help="comma list of rows (default: 0,5,10,15 short, all long)")
    a = ap.parse_args(argv)
    fault = a.vneg != HOLD_V
    out = run(a.form, tuple(a.corners.split(",")) if a.corners else None,
              tuple(a.patterns.split(",")) if a.patterns else None, a.hold, a.vneg, a.netlist,
              a.view, rows=tuple(int(r) for r in a.rows.split(",")) if a.rows else None,
              save=not fault, tag="_fault" if fault else "")
    print(report(out))
    print(f"elapsed {out['elapsed']:.1f} s")
    for f in out["failures"]:
        print("FAILED:", f)
    nerr = sum(p["value"] for p in out["points"])
    print(f"pattern test: {nerr} wrong bits" + (" (planted fault run: VNEG = %g V)" % a.vneg if fault else ""))
    return 1 if out["failures"] or nerr else 0


if __name__ == "__main__":
    sys.exit(main())
