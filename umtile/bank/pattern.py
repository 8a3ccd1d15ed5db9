"""Transistor-level write-and-read pattern test of the 16x16 gc3t bank (issue 6).

The bench (benches/bank/pattern.sp) runs the layout bank's OWN netlists
(``umtile.bank.netlists``): the LVS reference netlist that netgen matches
against the bank's GDS (view 'schematic') and Magic's extraction of that GDS
with its parasitic capacitances (view 'extracted').  It drives the bank's
real ports: the row address A0..A3 and the decoder's EN and WE, the per-row WD_r<k>
of the WWL driver column, the write-driver row's DIN_c<k> and WEB, the read
row's PARK / PREB / SAE and the reference divider's ENB, and reads D_c<k> of
the read row's sense amplifiers.  Bench side: the supplies, VNEG (and the
isolated p-well) from a source at the hold level (the pump and its detector
are benched on their own), the control sequence, and (schematic only) a met2
wire load CW on every bit line.

The bank's row decoder gates SEL_r<k> (to the WWL driver) with its write
enable WE (hand_analysis.md section 25): a write raises EN with WE high
(SEL_r<k> and SELB_r<k> of the addressed row), a read raises EN with WE low
(SELB_r<k> alone: the RWL, never the row's write word line).  The bench
runs the bank's netlist as it is (``pattern_netlist`` only adds the bit
lines as ports of the schematic, for their wire load, and names the
storage nodes).  WD_r<k> rises only for the row written.

Forms: long (``make bank``) - tt/ss/ff, the five patterns below on every
address (all 16 rows, each a 16-bit word); short (the tests) -
``checker_march`` on rows 0, 5, 10, 15 (every address bit at 0 and 1; on
the extraction rows 0 and 15), the other rows starting at '1'; schematic at
tt/ff, extracted at tt.
Patterns:
all zeros, all ones, checkerboard and its inverse (write every row, hold,
read every row), and a march: w0 on every row, hold, ascending (r0, w1),
hold, descending (r1, w0), hold, ascending r0 - every cell is written,
read back, written with its complement and read again, each read a hold
after the write.  Every bit read is sampled at the sense strobe and judged on
both outputs of its sense amplifier (a '1': D above 0.8 VDD and DB below 0.2
VDD; a '0' the other way round; anything else, an unresolved latch among
them, is a wrong bit), and
the run prints a per-bit map for every read phase, with the storage node of
every read cell just before its read (the extracted storage nodes are found
from their write device and renamed SN_r<r>_c<c>) and its bit line against
the reference as SAE starts to rise (m<k>_<c>; results m0_min_mv / m1_max_mv).
The extracted view is Magic's extraction of the bank flattened first
(hand_analysis.md section 27).

Invalid solutions (issue 15): before any bit is judged, every sampled
quantity must be one the circuit can produce (``invalid_solution``): the
reference between VSS and VDD (a resistive divider between them) and the read
bit lines, the outputs and the storage nodes no more than ``JUNCTION_V``
beyond their supplies at every strobe.  A run that fails this is reported as
an INVALID SOLUTION, never judged, never a PASS, and the command exits 2.
The deck's initial solution comes from gmin stepping (benches/bank/pattern.sp:
the kit's res_xhigh_po model has an unphysical second root, VREF at -2714 V,
that Newton from the .ic-pinned guess landed in at ss in the hs parse mode).

The hold (``HOLD_MS``) is the retention_hold row's 10 ms: longer than any
interval the refresh timer asks for at 85 C (docs/hand_analysis.md section 13:
0.31-0.53 of the retention, 5-7.5 ms) so a bank that passes here still reads
after one full refresh interval, and short enough to be below the leakiest
corner's measured retention (ff 12.2 ms).  docs/hand_analysis.md sections 18, 22.

    python -m umtile.bank.pattern [--form short|long] [--view schematic|extracted]
                                  [--patterns a,b] [--corners tt,ff] [--rows 0,5]
                                  [--hold MS] [--vneg V] [--netlist F]

(--vneg other than -0.3 is a fault run: its points are not saved.)
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from umtile import sim, tech
from umtile.periph.wwl_driver import HOLD_V

ROWS = COLS = 16
TEMP = 85.0
HOLD_MS = 10.0           # = spec retention_hold limit (see the docstring)
BENCH = "bank/pattern.sp"
BANK = "bank16x16"       # the layout bank's subcircuit (umtile.bank)
VIEWS = ("schematic", "extracted")
PATTERNS = ("zeros", "ones", "checker", "checker_inv", "march", "checker_march")
# short form: four rows whose addresses hold every address bit at 0 and at 1
# (0000, 0101, 1010, 1111); the long form runs every row
SHORT_ROWS = (0, 5, 10, 15)
# the extracted short form (CI): rows 0000 and 1111, every address bit at 0 and at 1,
# an even and an odd (mirrored) row, at half the cost of the four rows
SHORT_ROWS_EXT = (0, 15)
HI, LO = 0.8, 0.2        # a '1' must read above HI * VDD, a '0' below LO * VDD
TIMEOUT_S = 6 * 3600
BG_ONE = 1.2             # '1' level of the rows a short sequence leaves alone (written '1': 1.21 V at tt)
# Validity of a solution (``invalid_solution``): every node of the bank is driven between its
# supplies (VSS, VDD; the storage node's write path also the hold level), and a diffusion pushed
# further than a junction's forward drop beyond the well or substrate it sits in (tied to those
# supplies) is clamped by that junction: a sampled node more than JUNCTION_V beyond its supplies
# is not a solution of the circuit.  The reference is a resistive divider between VSS and VDD
# and must lie between them.
JUNCTION_V = 0.5
EXIT_INVALID = 2         # the command's exit code when a run's solution is not valid
CHECK_PHASE = "read_path_check"   # the reads of ``read_path_check`` (judged apart from the pattern)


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


def subckt_header(lines: list[str], name: str = BANK) -> tuple[int, int, list[str]]:
    """(first line, line after the last continuation, ports) of ``.subckt name``."""
    i0 = next((i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{name}(\s|$)", ln, re.I)), None)
    if i0 is None:
        raise ValueError(f"no .subckt {name}")
    toks, i1 = lines[i0].split()[2:], i0 + 1
    while i1 < len(lines) and lines[i1].startswith("+"):
        toks += lines[i1][1:].split()
        i1 += 1
    return i0, i1, toks


def _fold(head: str, toks: list[str], width: int = 100) -> list[str]:
    out, line = [], head
    for t in toks:
        if len(line) + len(t) > width:
            out.append(line)
            line = "+"
        line += " " + t
    return out + [line]


@dataclass
class BenchNet:
    """The bank netlist the bench runs: the layout bank's netlist (``source``),
    the schematic's bit lines made ports (wire load), the extraction's storage
    nodes named."""
    path: Path
    view: str
    source: Path
    ports: list
    sn: dict                   # (row, col) -> storage node under the instance xb
    rbl: dict = field(default_factory=dict)   # col -> the read bit line's node (for the margins)
    vref: str = ""                            # the read reference's node


def _sn_schematic(lines: list[str]) -> tuple[list[str], dict]:
    """Schematic (hierarchical): storage nodes by the array's path."""
    arr = next(ln for ln in lines if ln.split()[:1] == ["Xarray"]).split()[-1]
    body = lines[subckt_header(lines, arr)[1]:]
    body = body[:next(i for i, ln in enumerate(body) if ln.startswith(".ends"))]
    core = next(ln.split() for ln in body if ln.startswith("X") and ln.split()[-1].endswith("_a16x16"))
    sn = {(r, c): f"xb.xarray.{core[0].lower()}.x_r{r}_c{c}.sn" for r in range(ROWS) for c in range(COLS)}
    return lines, sn


_DEV = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$")


def _sn_extracted(lines: list[str]) -> tuple[list[str], dict]:
    """Extracted (flat): the storage nodes (named by Magic after the cell
    instance) are renamed SN_r<r>_c<c> from their write device (gate
    WWL_r<r>, other terminal WBL_c<c>)."""
    rename = {}
    for ln in lines:
        m = _DEV.match(ln)
        if not m:
            continue
        _name, d, g, s, _b, model, _rest = m.groups()
        mw = re.search(r"(?:^|/)WWL_r(\d+)$", g)
        if mw and model.endswith("_lvt"):
            for sn, bl in ((s, d), (d, s)):
                mb = re.search(r"(?:^|/)WBL_c(\d+)$", bl)
                if sn.endswith("/SN") and mb:
                    rename[sn] = f"SN_r{mw.group(1)}_c{mb.group(1)}"
    if len(rename) != ROWS * COLS or len(set(rename.values())) != ROWS * COLS:
        raise ValueError(f"found {len(rename)} storage nodes in the extracted bank, not {ROWS * COLS}")
    out = [" ".join(rename.get(t, t) for t in ln.split()) if ("/SN" in ln and not ln.startswith("*")) else ln
           for ln in lines]
    sn = {(r, c): f"xb.sn_r{r}_c{c}" for r in range(ROWS) for c in range(COLS)}
    return out, sn


_RBL = re.compile(r"(?:^|/)RBL_c(\d+)$")


def _read_nodes(lines: list[str], view: str) -> tuple[dict, str]:
    """The nodes of the read bit lines and of the reference, as the deck names
    them: schematic - the bit lines are bank ports (``rbl_c<k>``), VREF the
    bank's net; extracted - the flat net names that end in RBL_c<k> / VREF (one
    each, or the read row's)."""
    if view == "schematic":
        return {c: f"rbl_c{c}" for c in range(COLS)}, "xb.vref"
    names = {t for ln in lines if ln[:1] in "XC" for t in ln.split()[1:5]}
    rbl: dict = {}
    for t in names:
        m = _RBL.search(t)
        if m:
            rbl.setdefault(int(m.group(1)), []).append(t)
    vref = [t for t in names if re.search(r"(?:^|/)VREF$", t)]

    def one(cands, what):
        cands = sorted(cands)
        pick = [t for t in cands if t.startswith("read_row")] if len(cands) > 1 else cands
        if len(pick) != 1:
            raise ValueError(f"no unique {what} node in the extracted bank: {cands}")
        return "xb." + pick[0].lower()
    return {c: one(rbl.get(c, []), f"RBL_c{c}") for c in range(COLS)}, one(vref, "VREF")


def pattern_netlist(source: Path, view: str, out: Path | None = None) -> BenchNet:
    """The bench's copy of the layout bank's netlist (see ``BenchNet``): the
    bank's circuit unchanged (its decoder's WE keeps SEL, and so the WWL
    driver, low in a read: hand_analysis.md section 25)."""
    source = Path(source)
    lines = source.read_text().splitlines()
    if view == "schematic":
        lines, sn = _sn_schematic(lines)
    else:
        lines, sn = _sn_extracted(lines)
    i0, i1, ports = subckt_header(lines, BANK)
    if "WE" not in ports:
        raise ValueError(f"{source}: the bank has no WE port (a decoder without the write enable)")
    extra = []
    if view == "schematic":
        # the bit lines, for the bench's wire load (the schematic has no wires)
        extra += [f"{b}_c{c}" for b in ("WBL", "RBL") for c in range(COLS)]
    ports = ports + extra
    lines[i0:i1] = _fold(f".subckt {BANK}", ports)
    text = "\n".join(lines) + "\n"
    if view == "schematic":
        text = merge_fingers(text)
    path = Path(out or sim.BUILD / "bank" / f"{BANK}_{view}_pattern.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    tmp.write_text(text)
    tmp.replace(path)                   # atomic: a concurrent run never reads half a file
    rbl, vref = _read_nodes(lines, view)
    return BenchNet(path, view, source, ports, sn, rbl, vref)


def bank_netlist(view: str = "schematic", out: Path | None = None) -> BenchNet:
    """``pattern_netlist`` of the layout bank's own netlist (``umtile.bank.netlists``:
    built and extracted into build/bank when missing)."""
    from umtile.bank import netlists
    src = netlists(pex=view == "extracted")[view]
    return pattern_netlist(src, view, out)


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
    # write slot: address, data, WD and WE at 0; WEB low; EN (-> SEL -> WWL) high for tw;
    # WEB (and WE) back high 4.5 ns after EN falls, WD low 0.5 ns after that.  The tail is
    # set by the extracted bank: its WWL is below 0.05 V 2.2 / 2.8 / 3.6 ns after EN falls
    # at ff / tt / ss 85 C (the schematic's 1.4 ns at tt), and WEB releasing the bit line
    # before that writes the idle bit line's 0 V into the row (the 1.5 ns tail of before lost
    # every '1' written on the extraction).  The control timer makes the tail with its tail
    # chain (umtile.periph.timing, WEN fall -> WEB rise on its extracted block at 85 C:
    # 2.5 / 2.9 / 3.4 ns with n_tail 1, 6.5 / 7.6 / 9.3 ns with n_tail 2); once the word line
    # is off a longer tail changes nothing in the cell (hand_analysis.md section 27)
    w_web: int = 200
    w_en: int = 1000
    tw: int = 4000
    w_webr: int = 9500
    w_wdf: int = 10000
    w_slot: int = 12000
    # read slot: address at 0, RBL leaves park, precharge 3 ns, reference on; EN
    # (-> SELB -> RWL) high; SAE ts after RWL, held 4 ns; data sampled 0.2 ns before SAE
    # falls (the amplifier resets its outputs when SAE falls).  Precharge 3 ns: the
    # extracted read bit line carries 20-27 fF and 1 ns left it at 1.5 V (section 22).
    # SAE held 4 ns: the control timer's SAE pulse on its extracted block is 4.0 / 4.7 /
    # 5.6 ns at ff / tt / ss 85 C and its read bench samples D at its end; the extracted
    # latch at ss has not resolved 1.8 ns after SAE (section 22, section 27)
    r_park: int = 200
    r_pre: int = 300
    r_pre_end: int = 3300
    r_en: int = 3400
    ts: int = 10000
    r_sample: int = 17400
    r_end_sae: int = 17600
    r_release: int = 18000
    r_slot: int = 20000

    @property
    def r_sae(self) -> int:
        """SAE's rising edge in the read slot (RWL is about 0.2 ns after EN)."""
        return self.r_en + 200 + self.ts

    def precharge(self, ps: int) -> "Timing":
        """The same read slot with a precharge of ``ps`` (the later edges moved with it)."""
        d = ps - (self.r_pre_end - self.r_pre)
        return replace(self, **{k: getattr(self, k) + d for k in
                                ("r_pre_end", "r_en", "r_sample", "r_end_sae", "r_release", "r_slot")})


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
    reads: list = field(default_factory=list)   # (k, Op, t_sample ps, t_slot ps, t_SAE ps)
    tstop_ps: int = 0
    vneg: float = HOLD_V       # the run's hold level (the storage node's lowest supply)


def instance(ports: list[str]) -> str:
    """The bank's instance line (node = port name in lower case, VSS = 0)."""
    nodes = ["0" if p in ("VSS", "VSUBS") else p.lower() for p in ports]
    return "\n".join(_fold("xb", nodes + [BANK]))


def sequence(seq: list[Op], net: BenchNet, tm: Timing | None = None, probe: bool = True,
             hold_steps: int = 100) -> Sequence:
    """seq.inc for a list of operations on the test netlist ``net``: the bank
    instance, one PWL source per control (address, the decoder's EN for
    writes and reads, its WE high through a write's EN pulse, low in a read, WD_r<k> of the written
    row, WEB, DIN_c<k>, the read row's PARK / PREB / SAE and the reference's
    ENB), the bit-line wire load (schematic only), the transient, the per-bit
    samples and the wrong-bit count; ``probe``: sample the storage nodes too."""
    tm = tm or Timing()
    idle = {"A0": 0, "A1": 0, "A2": 0, "A3": 0, "WE": 0, "EN": 0, "WEB": 1,
            "PREB": 1, "PARK": 1, "ENB": 1, "SAE": 0}
    idle.update({f"WD_r{r}": 0 for r in range(ROWS)})
    W = {k: Wave(v, tm.tr) for k, v in idle.items()}
    W.update({f"DIN_c{c}": Wave(0, tm.tr) for c in range(COLS)})
    t = tm.t_start
    reads = []
    for op in seq:
        if op.kind == "h":
            t += int(round(op.hold_ms * 1e9))
            continue
        for b in range(4):
            W[f"A{b}"].set(t, (op.row >> b) & 1)
        if op.kind == "w":
            # WD of the written row only leads and trails its select (the WWL
            # driver's rule); every other row stays in hold at VNEG
            wd = f"WD_r{op.row}"
            for c in range(COLS):
                W[f"DIN_c{c}"].set(t, op.bits[c])
            W[wd].set(t, 1)
            W["WEB"].set(t + tm.w_web, 0)
            W["WE"].set(t, 1)                        # WE leads and trails EN
            W["EN"].set(t + tm.w_en, 1)
            W["EN"].set(t + tm.w_en + tm.tw, 0)
            W["WEB"].set(t + tm.w_webr, 1)
            W["WE"].set(t + tm.w_webr, 0)
            W[wd].set(t + tm.w_wdf, 0)
            t += tm.w_slot
        elif op.kind == "r":
            W["PARK"].set(t + tm.r_park, 0)
            W["PREB"].set(t + tm.r_pre, 0)
            W["ENB"].set(t + tm.r_pre, 0)
            W["PREB"].set(t + tm.r_pre_end, 1)
            W["EN"].set(t + tm.r_en, 1)
            W["SAE"].set(t + tm.r_sae, 1)
            W["SAE"].set(t + tm.r_end_sae, 0)
            W["EN"].set(t + tm.r_end_sae, 0)
            W["PARK"].set(t + tm.r_release, 1)
            W["ENB"].set(t + tm.r_release, 1)
            reads.append((len(reads), op, t + tm.r_sample, t, t + tm.r_sae))
            t += tm.r_slot
        else:
            raise ValueError(f"unknown op {op.kind!r}")
    tstop = t + 1000
    hold = max([op.hold_ms for op in seq if op.kind == "h"] + [0.0])
    L = [f"* bank instance and control sequence ({net.view}: {net.source}), generated by umtile.bank.pattern",
         instance(net.ports)]
    if net.view == "schematic":
        L += [f"c{b.lower()}{c} {b.lower()}_c{c} 0 {{CW}}" for c in range(COLS) for b in ("WBL", "RBL")]
    # rows the sequence never touches (short form) start with a full '1' in every
    # cell: the worst load for reading a '0' (their read stacks leak onto the RBL)
    idle_rows = sorted(set(range(ROWS)) - {op.row for op in seq if op.kind != "h"})
    if idle_rows:
        ic = [f"v({net.sn[(r, c)]})={BG_ONE}" for r in idle_rows for c in range(COLS)]
        for i in range(0, len(ic), 4):
            L.append((".ic " if i == 0 else "+ ") + " ".join(ic[i:i + 4]))
    for k, w in W.items():
        L.append(f"v_{k.lower()} {k.lower()} 0 pwl({w.pwl()})")
    L.append(".option klu")
    L.append(".control")
    save = [f"v(d_c{c})" for c in range(COLS)] + [f"v(db_c{c})" for c in range(COLS)]
    if net.rbl:
        save += [f"v({net.rbl[c]})" for c in range(COLS)] + [f"v({net.vref})"]
    if probe:
        save += [f"v({net.sn[(r, c)]})" for r in range(ROWS) for c in range(COLS)]
    L.append("save " + " ".join(save))
    # the maximum step: 1/hold_steps of the longest hold (the PWL breakpoints keep the
    # nanosecond edges resolved after every long step)
    tmax = max(int(hold * 1e9 / hold_steps), 2000)
    L.append(f"tran 5p {tstop}p 0 {tmax}p")
    L.append("let nerr = 0")
    if net.rbl:
        # names in quotes: an extracted name holds a "/", which a let expression would divide by
        L += [f"let rb{c} = v(\"{net.rbl[c]}\")" for c in range(COLS)]
        L += [f"let vr = v(\"{net.vref}\")"]
        L += [f"let mb{c} = rb{c} - vr" for c in range(COLS)]
    for k, op, ts, t0, tsae in reads:
        if net.rbl:
            # the reference as SAE starts to rise (for the validity check, invalid_solution)
            L.append(f"meas tran v{k}_0 find vr at={tsae}p")
        for c in range(COLS):
            L.append(f"meas tran q{k}_{c} find v(d_c{c}) at={ts}p")
            L.append(f"meas tran b{k}_{c} find v(db_c{c}) at={ts}p")
            if net.rbl:
                # the bit line against the reference as SAE starts to rise (isolation still open)
                L.append(f"meas tran m{k}_{c} find mb{c} at={tsae}p")
                L.append(f"meas tran r{k}_{c} find rb{c} at={tsae}p")
            if probe:
                L.append(f"meas tran s{k}_{c} find v({net.sn[(op.row, c)]}) at={t0}p")
            # both outputs of the amplifier: the one of the bit read high, the other low
            # (an unresolved latch, D and DB both low, reads no bit); the read-path
            # check's reads are judged apart (judge_values), not counted here
            if op.phase == CHECK_PHASE:
                continue
            if op.bits[c]:
                L.append(f"let nerr = nerr + ((q{k}_{c} lt {HI}*VDDV) or (b{k}_{c} gt {LO}*VDDV))")
            else:
                L.append(f"let nerr = nerr + ((q{k}_{c} gt {LO}*VDDV) or (b{k}_{c} lt {HI}*VDDV))")
    L.append(f"let nread = {sum(op.phase != CHECK_PHASE for _k, op, *_t in reads)}")
    L.append("print nread nerr")
    L.append(".endc")
    return Sequence("\n".join(L) + "\n", reads, tstop)


# ====================================================================== runs

def read_path_check(seq: list[Op]) -> list[Op]:
    """The operations that show, in the run itself, that the read path works
    (issue 15: an all-zeros pattern reads right on a sense amplifier whose D
    never rises).  When the pattern's reads leave a column without a '0' or
    without a '1' to read (zeros, ones, the planted fault's '1's), the run
    starts with its first read row written with the missing value(s) as a
    solid word ('0' first, then '1') and read back at once, so that every
    column's amplifier must drive DB high and D high within the run, with its
    bit line above and below the reference (``check_read_path``).  Before the
    pattern, not after it: a '0' written over a '1' and read back in the very
    next slot read wrong at tt, ss and ff on the schematic (issue 15), a
    limit of the bank's read-after-write, not of the read path this checks."""
    reads = [op for op in seq if op.kind == "r"]
    r = reads[0].row if reads else next((op.row for op in seq if op.kind != "h"), 0)
    out = []
    for e in (0, 1):
        if any(all(op.bits[c] != e for op in reads) for c in range(COLS)):
            out += [Op("w", r, (e,) * COLS), Op("r", r, (e,) * COLS, phase=CHECK_PHASE)]
    return out


def check_read_path(bits: list[dict], checks: list[dict]) -> list[str]:
    """Why a run does not show a working read path (empty: it does): every
    column must read a '1' (D high, DB low) and a '0' (DB high, D low) right
    somewhere in the run, the pattern's reads or the check's; every read of
    the check (solid words, no neighbour of the other value) must read right
    with its bit line below the reference at SAE for a '1', above it for a '0'."""
    out = []
    for b in checks:
        where = f"read-path check, row {b['row']} col {b['col']} written {b['expect']}"
        if not b["ok"]:
            out.append(f"{where}: read D = {b['d']}, DB = {b['db']}")
        elif b.get("m") is None or (b["m"] >= 0 if b["expect"] else b["m"] <= 0):
            out.append(f"{where}: bit line - VREF at SAE {b.get('m')} V, on the wrong side")
    seen = {(b["col"], b["expect"]) for b in bits + checks if b["ok"]}
    out += [f"column {c} never read a '{e}' right in the run (its amplifier never drove "
            f"{'D' if e else 'DB'} high)" for c in range(COLS) for e in (0, 1) if (c, e) not in seen]
    return out


def job(pattern: str, corner: str, net: BenchNet, form: str = "short", hold_ms: float = HOLD_MS,
        vneg: float = HOLD_V, rows=range(ROWS), tag: str = "", seq: list | None = None,
        probe: bool = True, tm: Timing | None = None, hold_steps: int = 100,
        check: bool = True) -> tuple[sim.Job, Sequence]:
    """The harness job of one pattern (or of the operations ``seq``) on the test
    netlist ``net`` and its sequence; ``check``: the read-path check
    (``read_path_check``) comes first where the pattern needs it."""
    params = {"VNEGV": vneg}
    if net.view != "schematic":
        params["CW"] = 0
    rows = list(rows)
    rtag = "" if rows == list(range(ROWS)) else "_rows" + "-".join(map(str, rows))
    j = sim.Job(BENCH, corner, TEMP, form, params=params, includes=[str(net.path)],
                tag=f"{net.view}_{pattern}_h{hold_ms:g}ms{rtag}{tag}"
                + ("" if hold_steps == 100 else f"_s{hold_steps}"), timeout=TIMEOUT_S)
    seq = list(seq or ops(pattern, hold_ms, rows))
    if check:
        seq = read_path_check(seq) + seq
    sq = sequence(seq, net, tm, probe=probe, hold_steps=hold_steps)
    sq.vneg = vneg
    d = sim.SIMDIR / j.name()
    d.mkdir(parents=True, exist_ok=True)
    (d / "seq.inc").write_text(sq.text)
    # HSPICE-compatible parsing (hand_analysis.md section 18): the kit's subcircuits expand
    # in seconds instead of minutes for the bank's ~2000 device instances.  The same model
    # library; the same numbers at tt and for every device inside its model bin, while at ss
    # and ff a device whose L or W sits on an edge two bins share (0.25, 0.5, 1 um) is given
    # the other bin (its current up to 3 % off; tests/test_pattern.py): the case of issue 15
    # reads the same bits either way, its bit-line margins within 1.1 mV.  The initial
    # solution comes from gmin stepping in either mode (benches/bank/pattern.sp)
    (d / ".spiceinit").write_text("set ngbehavior=hs\n")
    return j, sq


_Q = re.compile(r"^\s*([qbsmrv])(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)")


def windows(vneg: float = HOLD_V, vdd: float | None = None) -> dict:
    """The range (V) each sampled quantity of a valid solution lies in (see
    ``JUNCTION_V``): the reference between VSS and VDD; the data outputs and
    the read bit lines (VSS .. VDD) and the storage nodes (hold level .. VDD)
    at most JUNCTION_V beyond their supplies."""
    vdd = tech.VDD if vdd is None else vdd
    lo, hi = -JUNCTION_V, vdd + JUNCTION_V
    return {"vref": (0.0, vdd), "rbl": (lo, hi), "d": (lo, hi), "db": (lo, hi),
            "sn": (min(0.0, vneg) - JUNCTION_V, hi)}


_WHAT = {"vref": "the reference VREF at SAE", "rbl": "read bit line", "d": "D at the strobe",
         "db": "DB at the strobe", "sn": "storage node before the read"}


def invalid_solution(bits: list[dict], vneg: float = HOLD_V, vdd: float | None = None,
                     need_ref: bool = True) -> list[str]:
    """Why the solution of a run is not one the circuit can produce (empty: it
    is valid).  Checked at every strobe, before any bit is judged: the
    reference (``vref``), each read bit line (``rbl``), D and DB (``d``,
    ``db``) and the storage node (``sn``) against ``windows``; with
    ``need_ref`` a strobe whose reference or bit line was not sampled cannot
    be checked and does not pass either."""
    win = windows(vneg, vdd)
    out, seen = [], set()
    for b in bits:
        where = f"read {b['read']} (row {b['row']}, phase {b['phase']})"
        for key, (lo, hi) in win.items():
            v = b.get(key)
            col = "" if key == "vref" else f" col {b['col']}"
            if v is None:
                if need_ref and key in ("vref", "rbl"):
                    msg = f"{where}{col}: {_WHAT[key]} not sampled"
                else:
                    continue
            elif lo <= v <= hi:
                continue
            else:
                msg = (f"{where}{col}: {_WHAT[key]} {v:.4g} V, outside {lo:g} .. {hi:g} V")
            if msg not in seen:
                seen.add(msg)
                out.append(msg)
    return out


def judge(res: sim.Result, sq: Sequence, vneg: float | None = None) -> dict:
    """Per-bit verdicts of one run, read from its ngspice log, after the
    validity check (``invalid_solution``): a run whose sampled quantities lie
    outside what the circuit can produce gets ``invalid`` (the reasons) and
    no verdict (``nerr`` None)."""
    out = {"ok": res.ok, "error": res.error, "seconds": res.seconds, "bits": [], "nerr": None,
           "invalid": [], "checks": [], "read_path": []}
    if not res.ok:
        return out
    log = (Path(res.deck).parent / "ngspice.log").read_text()
    return judge_values(log, sq, out, sq.vneg if vneg is None else vneg, res.measures)


def judge_values(log: str, sq: Sequence, out: dict, vneg: float = HOLD_V,
                 measures: dict | None = None) -> dict:
    """``judge`` on the text of an ngspice log (the q/b/s/m/r/v samples)."""
    vals = {}
    for line in log.splitlines():
        m = _Q.match(line)
        if m:
            vals[(m.group(1), int(m.group(2)), int(m.group(3)))] = float(m.group(4))
    vdd = tech.VDD
    out["checks"] = []
    for k, op, *_t in sq.reads:
        for c in range(COLS):
            q, qb = vals.get(("q", k, c)), vals.get(("b", k, c))
            e = op.bits[c]
            hi_, lo_ = (q, qb) if e else (qb, q)          # the output that must be high / low
            ok = hi_ is not None and lo_ is not None and hi_ > HI * vdd and lo_ < LO * vdd
            out["checks" if op.phase == CHECK_PHASE else "bits"].append(
                {"read": k, "phase": op.phase, "row": op.row, "col": c, "expect": e,
                 "d": q, "db": qb, "sn": vals.get(("s", k, c)),
                 "m": vals.get(("m", k, c)), "rbl": vals.get(("r", k, c)),
                 "vref": vals.get(("v", k, 0)), "ok": ok})
    out["invalid"] = invalid_solution(out["bits"] + out["checks"], vneg, vdd)
    out["read_path"] = check_read_path(out["bits"], out["checks"])
    measures = measures or {}
    out["nerr_ngspice"] = int(measures["nerr"]) if "nerr" in measures else None
    out["nread"] = int(measures["nread"]) if "nread" in measures else None
    # no verdict on an invalid solution: its bits are not what the circuit reads
    out["nerr"] = None if out["invalid"] else sum(not b["ok"] for b in out["bits"])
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


def corners(form: str, view: str = "schematic") -> tuple:
    if form == "long":
        return ("tt", "ss", "ff")
    return ("tt", "ff") if view == "schematic" else ("tt",)


def patterns(form: str) -> tuple:
    return PATTERNS[:5] if form == "long" else ("checker_march",)


def rows_of(form: str, view: str = "schematic") -> tuple:
    if form == "long":
        return tuple(range(ROWS))
    return SHORT_ROWS if view == "schematic" else SHORT_ROWS_EXT


def run(form: str = "short", corners_: tuple | None = None, patterns_: tuple | None = None,
        hold_ms: float = HOLD_MS, vneg: float = HOLD_V, view: str = "schematic",
        rows=None, save: bool = True, tag: str = "", net: BenchNet | None = None,
        hold_steps: int = 100) -> dict:
    t0 = time.time()
    rows = tuple(rows_of(form, view) if rows is None else rows)
    cs = corners_ or corners(form, view)
    ps = patterns_ or patterns(form)
    net = net or bank_netlist(view)
    keys = [(c, p) for c in cs for p in ps]
    jobs = [job(p, c, net, form, hold_ms, vneg, rows, tag=tag, hold_steps=hold_steps) for c, p in keys]
    with ThreadPoolExecutor(max_workers=sim.workers()) as ex:
        res = list(ex.map(lambda j: sim.run(j, timeout=TIMEOUT_S), [j for j, _ in jobs]))
    out = {"runs": {}, "failures": [], "points": [], "elapsed": 0.0, "netlist": str(net.source)}
    for (_c, pat), (j, sq), r in zip(keys, jobs, res):
        v = judge(r, sq)
        if not r.ok:
            out["runs"][(j.corner, pat)] = v
            out["failures"].append(r.error)
            continue
        account(out, j.corner, pat, v, r.deck,
                {"corner": j.corner, "temp": TEMP, "view": view, "pattern": pat,
                 "hold_ms": hold_ms, "vneg": vneg, "rows": list(rows),
                 "netlist": f"layout bank {net.source.name}", "seconds": round(r.seconds, 1),
                 "form": form, "hold_steps": hold_steps})
    pts = out["points"]
    if save:
        save_points(pts)
    out["elapsed"] = time.time() - t0
    return out


def account(out: dict, corner: str, pat: str, v: dict, deck: str, pt: dict) -> dict:
    """One judged run (``judge``) into ``out`` (its runs, failures and points;
    ``pt``: the point's fixed fields): an invalid solution is a failure and a
    point without a value; a run whose read path was not shown to work
    (``check_read_path``) a failure and a point without a value; otherwise its
    wrong bits are the point's value."""
    out["runs"][(corner, pat)] = v
    pt = dict(pt, value=v["nerr"], bits_read=len(v["bits"]))
    if v["invalid"]:
        # not a result: the point says so (and replaces any earlier point of its key)
        out["failures"].append(f"{deck}: INVALID SOLUTION ({corner} {pat}): "
                               f"{len(v['invalid'])} sampled values outside what the circuit "
                               f"can produce, first: {v['invalid'][0]}")
        out["points"].append(dict(pt, invalid=v["invalid"][:16]))
        return out
    if v["nerr"] != v["nerr_ngspice"]:
        out["failures"].append(f"{deck}: {v['nerr']} wrong bits by the log, "
                               f"{v['nerr_ngspice']} by ngspice")
    if v["read_path"]:
        # the read path did not show that it reads a '1' and a '0': no verdict on the pattern
        out["failures"].append(f"{deck}: READ PATH CHECK FAILED ({corner} {pat}): {v['read_path'][0]}")
        pt = dict(pt, value=None, read_path=v["read_path"][:16])
    bad = [b for b in v["bits"] if not b["ok"]]
    sns1 = [b["sn"] for b in v["bits"] if b["sn"] is not None and b["expect"] == 1]
    mg = margins(v["bits"])
    out["points"].append(dict(pt, sn_one_min=round(min(sns1), 4) if sns1 else None,
                              m0_min_mv=mg[0], m1_max_mv=mg[1], **spans(v["bits"] + v["checks"]),
                              maps=bit_maps(v["bits"]), wrong_bits=bad[:64]))
    return out


RESULT = "bank/pattern_test"
_SAVE_LOCK = threading.Lock()


def _key(pt: dict) -> tuple:
    return (pt.get("view"), pt.get("corner"), pt.get("pattern"), tuple(pt.get("rows") or ()))


def save_points(pts: list) -> Path:
    """Points into build/results/bank/pattern_test.json, replacing those of the
    same view, corner, pattern and rows (the short and the long form keep their
    own points side by side)."""
    with _SAVE_LOCK:                   # runs of two views may end together in one process
        old = sim.load(RESULT) or {}
        new = {_key(q) for q in pts}
        keep = [q for q in old.get("points", []) if _key(q) not in new]
        return sim.save(RESULT, {"points": keep + pts, "unit": "wrong bits",
                                 "figure": "bits read back wrong, write / hold / read at 85 C",
                                 "source": "umtile.bank.pattern"})


def spans(bits: list[dict]) -> dict:
    """The ranges of the reference and the read bit lines at SAE over a run's
    strobes (V) and the largest |bit line - VREF| (mV)."""
    def rng(key):
        vs = [b[key] for b in bits if b.get(key) is not None]
        return [round(min(vs), 4), round(max(vs), 4)] if vs else None
    ms = [abs(b["m"]) for b in bits if b.get("m") is not None]
    return {"vref_v": rng("vref"), "rbl_v": rng("rbl"),
            "max_abs_m_mv": round(1000 * max(ms), 1) if ms else None}


def margins(bits: list[dict]) -> tuple:
    """(smallest V(RBL) - VREF of a '0', largest of a '1'), mV, as SAE starts to
    rise: a '0' line must sit above the reference and a '1' line below it (the
    amplifier's offset is on top of that)."""
    m0 = [b["m"] for b in bits if b.get("m") is not None and b["expect"] == 0]
    m1 = [b["m"] for b in bits if b.get("m") is not None and b["expect"] == 1]
    return (round(1000 * min(m0), 1) if m0 else None, round(1000 * max(m1), 1) if m1 else None)


def report(out: dict) -> str:
    L = []
    for (c, p), v in sorted(out["runs"].items()):
        if not v["ok"]:
            L.append(f"{c} {p}: SIMULATION FAILED: {v['error']}")
            continue
        if v.get("invalid"):
            L.append(f"{c} {TEMP:g} C {p}: {len(v['bits'])} bits sampled: INVALID SOLUTION, not judged "
                     f"({len(v['invalid'])} sampled values outside what the circuit can produce)")
            L += [f"  invalid: {m}" for m in v["invalid"][:8]]
            continue
        passed = v["nerr"] == 0 and not v.get("read_path")
        L.append(f"{c} {TEMP:g} C {p}: {len(v['bits'])} bits read, {v['nerr']} wrong "
                 f"({v['seconds']:.0f} s)  {'PASS' if passed else 'FAIL'}")
        rp = v.get("read_path") or []
        ck = v.get("checks") or []
        how = (f"row {ck[0]['row']} written " + " then ".join(sorted({f"all '{b['expect']}'" for b in ck}))
               + " and read back at once before the pattern, and the pattern's reads") if ck else \
            "the pattern's reads"
        L.append(f"  read path ('1' and '0' read right on every column: {how}): "
                 + ("ok" if not rp else f"FAILED ({len(rp)}):"))
        L += [f"    {m}" for m in rp[:8]]
        maps = bit_maps(v["bits"])
        for ph, m in maps.items():
            L.append(f"  read phase {ph!r} (rows 0..15, columns 0..15; X = wrong):")
            L += [f"    r{r:<2d} {m[r]}" for r in range(ROWS)]
        for b in [b for b in v["bits"] if not b["ok"]][:20]:
            sn = "—" if b["sn"] is None else f"{b['sn']:.3f} V"
            d = "none" if b["d"] is None else f"{b['d']:.3f} V"
            db = "none" if b.get("db") is None else f"{b['db']:.3f} V"
            m = "" if b.get("m") is None else f", bit line - VREF at SAE {1000 * b['m']:.0f} mV"
            L.append(f"  wrong: phase {b['phase']} row {b['row']} col {b['col']} wrote {b['expect']} "
                     f"read D = {d} (DB = {db}), storage node before the read {sn}{m}")
        sns1 = [b["sn"] for b in v["bits"] if b["sn"] is not None and b["expect"] == 1]
        sns0 = [b["sn"] for b in v["bits"] if b["sn"] is not None and b["expect"] == 0]
        if sns1:
            L.append(f"  storage node at the read: '1' min {min(sns1):.3f} V, "
                     + (f"'0' max {max(sns0):.3f} V" if sns0 else "no '0'"))
        if sns0 and not sns1:
            L.append(f"  storage node at the read: '0' max {max(sns0):.3f} V")
        m0, m1 = margins(v["bits"])
        if m0 is not None or m1 is not None:
            L.append(f"  bit line - VREF at SAE: '0' min {m0} mV, '1' max {m1} mV")
        s = spans(v["bits"] + v.get("checks", []))
        if s["vref_v"] and s["rbl_v"]:
            L.append(f"  at SAE: VREF {s['vref_v'][0]:.4f} .. {s['vref_v'][1]:.4f} V, read bit lines "
                     f"{s['rbl_v'][0]:.4f} .. {s['rbl_v'][1]:.4f} V, "
                     f"max |bit line - VREF| {s['max_abs_m_mv']:.1f} mV")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--patterns", default=None, help=f"comma list from {','.join(PATTERNS)}")
    ap.add_argument("--corners", default=None)
    ap.add_argument("--hold", type=float, default=HOLD_MS, help="hold between write and read, ms")
    ap.add_argument("--vneg", type=float, default=HOLD_V, help="hold level (0 = the planted fault)")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="the bank's netlist (default: build/bank's, built and extracted if missing)")
    ap.add_argument("--view", choices=VIEWS, default="schematic")
    ap.add_argument("--rows", default=None, help="comma list of rows (default: short 0,5,10,15, extracted 0,15; long all)")
    a = ap.parse_args(argv)
    fault = a.vneg != HOLD_V
    net = pattern_netlist(a.netlist, a.view) if a.netlist else bank_netlist(a.view)
    out = run(a.form, tuple(a.corners.split(",")) if a.corners else None,
              tuple(a.patterns.split(",")) if a.patterns else None, a.hold, a.vneg, a.view,
              rows=tuple(int(r) for r in a.rows.split(",")) if a.rows else None,
              save=not fault, tag="_fault" if fault else "", net=net)
    print(report(out))
    print(f"elapsed {out['elapsed']:.1f} s")
    text, rc = verdict(out, fault_vneg=a.vneg if fault else None)
    print(text)
    return rc


def verdict(out: dict, fault_vneg: float | None = None) -> tuple[str, int]:
    """The command's closing lines and exit code: EXIT_INVALID when any run's
    solution is not valid (named, never counted as read), 1 when a bit is
    wrong or a run failed, 0 only when every run read every bit right."""
    L = [f"FAILED: {f}" for f in out["failures"]]
    bad = [(k, v) for k, v in sorted(out["runs"].items()) if v.get("invalid")]
    dead = [(k, v) for k, v in sorted(out["runs"].items()) if v.get("read_path") and not v.get("invalid")]
    nerr = sum(p["value"] for p in out["points"] if p.get("value") is not None)
    fault = " (planted fault run: VNEG = %g V)" % fault_vneg if fault_vneg is not None else ""
    if bad:
        L.append(f"pattern test: INVALID SOLUTION in {len(bad)} run(s) "
                 f"({', '.join(f'{c} {p}' for (c, p), _v in bad)}): not judged; "
                 f"{nerr} wrong bits in the valid runs{fault}")
        return "\n".join(L), EXIT_INVALID
    L.append(f"pattern test: {nerr} wrong bits{fault}" + (
        f"; READ PATH CHECK FAILED in {len(dead)} run(s) "
        f"({', '.join(f'{c} {p}' for (c, p), _v in dead)})" if dead else ""))
    return "\n".join(L), 1 if out["failures"] or nerr or dead else 0


if __name__ == "__main__":
    sys.exit(main())
