"""Design-rule checks: Magic (full DRC style) and the kit's KLayout deck.

    from umtile.signoff.drc import magic_drc, klayout_drc
    r = magic_drc("build/x.gds", "mycell"); r.count, r.clean, r.by_rule, r.log

Command line (exit 0 clean, 1 violations, 2 could not run)::

    python -m umtile.signoff.drc GDS CELL [--deck magic|klayout|both] [--out DIR]

Outputs go to ``build/signoff/<cell>/`` unless ``--out`` is given.  A run that
does not start, does not read the cell, or leaves no report raises
``SignoffError`` (the CLI prints it and exits 2): it is never reported as 0.
"""
from __future__ import annotations

import argparse
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .common import (SignoffError, check_gds, klayout_deck, klayout_density_deck, magicrc,
                     outdir_for, run, tcl_quote, tool)


@dataclass
class DrcResult:
    tool: str
    cell: str
    count: int                                   # number of error markers
    by_rule: dict[str, int] = field(default_factory=dict)
    log: Path | None = None
    report: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.by_rule.items()))
        return (f"{self.tool} DRC {self.cell}: {self.count} errors"
                f"{' (' + rules + ')' if rules else ''} [{self.seconds:.1f} s, log {self.log}]")


# ------------------------------------------------------------------ Magic

_MAGIC_DRC_TCL = """\
set out [open {report} w]
if {{[catch {{
    gds read {gds}
    if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
        error "cell {cell} not found after gds read"
    }}
    load {cell}
    select top cell
    set bb [box values]
    if {{[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]}} {{
        error "cell {cell} is empty (box $bb)"
    }}
    box grow c 2um
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {{why boxes}} [drc listall why] {{
        set k [llength $boxes]
        incr n $k
        regsub -all {{[\\r\\n]}} $why {{ }} why
        puts $out "RULE $k $why"
    }}
    puts $out "BOX $bb"
    puts $out "COUNT $n"
}} err]}} {{
    puts $out "ERROR $err"
}}
close $out
quit -noprompt
"""


def magic_drc(gds: str | Path, cell: str, outdir: str | Path | None = None,
              timeout: float = 600, record: bool = False) -> DrcResult:
    """Magic drc(full) on a box grown around the cell, counted from ``drc
    listall why``.  ``record``: a sign-off of a real block, kept in the
    ledger (umtile.signoff.ledger) that writes the table's drc_errors row."""
    gds = Path(gds).resolve()
    check_gds(gds, cell)
    d = outdir_for(cell, outdir)
    report = d / f"{cell}.magic_drc.txt"
    script = d / f"{cell}.magic_drc.tcl"
    log = d / f"{cell}.magic_drc.log"
    report.unlink(missing_ok=True)
    script.write_text(_MAGIC_DRC_TCL.format(report=tcl_quote(report), gds=tcl_quote(gds), cell=cell))
    rc, secs = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                   log, d, timeout)
    if not report.is_file():
        raise SignoffError(f"Magic DRC left no report (rc {rc}); see {log}")
    text = report.read_text()
    m_err = re.search(r"^ERROR (.*)$", text, re.M)
    if m_err:
        raise SignoffError(f"Magic DRC failed: {m_err.group(1)} (log {log})")
    m = re.search(r"^COUNT (\d+)$", text, re.M)
    if not m:
        raise SignoffError(f"Magic DRC report incomplete: {report} (log {log})")
    by_rule: dict[str, int] = {}
    for k, why in re.findall(r"^RULE (\d+) (.*)$", text, re.M):
        by_rule[why] = by_rule.get(why, 0) + int(k)
    res = DrcResult("magic", cell, int(m.group(1)), by_rule, log, report, secs)
    if record:
        from .ledger import record as rec
        rec("magic", cell, gds, res.count)
    return res


# ------------------------------------------------------------------ KLayout

def klayout_drc(gds: str | Path, cell: str, outdir: str | Path | None = None,
                feol: bool = True, beol: bool = True, offgrid: bool = True,
                threads: int | None = None, timeout: float = 1800, record: bool = False) -> DrcResult:
    """Run the kit's sky130A_mr.drc in batch mode; count the items of its report.
    ``record``: a sign-off of a real block, kept in the ledger (only with
    feol, beol and offgrid: the sign-off deck)."""
    if record and not (feol and beol and offgrid):
        raise SignoffError("a sign-off record needs the deck with feol, beol and offgrid")
    gds = Path(gds).resolve()
    check_gds(gds, cell)
    d = outdir_for(cell, outdir)
    report = d / f"{cell}.klayout_drc.lyrdb"
    log = d / f"{cell}.klayout_drc.log"
    rd = {"feol": int(feol), "beol": int(beol), "offgrid": int(offgrid)}
    if threads:
        rd["thr"] = threads
    count, by_rule, secs = _klayout_batch(klayout_deck(), "KLayout DRC", gds, cell, report, log,
                                          d, rd, timeout)
    res = DrcResult("klayout", cell, count, by_rule, log, report, secs)
    if record:
        from .ledger import record as rec
        rec("klayout", cell, gds, res.count)
    return res


def _klayout_batch(deck: Path, what: str, gds: Path, cell: str, report: Path, log: Path,
                   d: Path, rd: dict, timeout: float) -> tuple[int, dict[str, int], float]:
    """Run one of the kit's KLayout decks in batch mode; count its report's items."""
    report.unlink(missing_ok=True)
    cmd = [tool("klayout"), "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd", f"report={report}"]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    rc, secs = run(cmd, log, d, timeout)
    if rc != 0:
        raise SignoffError(f"{what} exited with {rc}; see {log}")
    if not report.is_file():
        raise SignoffError(f"{what} left no report {report}; see {log}")
    count, by_rule = _count_lyrdb(report, cell)
    return count, by_rule, secs


def _count_lyrdb(report: Path, cell: str) -> tuple[int, dict[str, int]]:
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"unreadable report {report}: {e}")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise SignoffError(f"report {report} is for top cell {top!r}, not {cell!r}")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"report {report} has no <items> section")
    by_rule: dict[str, int] = {}
    n = 0
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        by_rule[cat] = by_rule.get(cat, 0) + 1
        n += 1
    return n, by_rule


# ------------------------------------------------------------------ density (finished tile only)

BOUNDARY = (235, 4)          # the density deck's chip_boundary layer (prBoundary, boundary)


@dataclass
class DensityResult(DrcResult):
    density: dict[str, float] = field(default_factory=dict)   # metal density, per layer

    def summary(self) -> str:
        d = ", ".join(f"{k} {v:.3f}" for k, v in self.density.items())
        return super().summary() + f" densities: {d}"


def klayout_density(gds: str | Path, cell: str, outdir: str | Path | None = None,
                    timeout: float = 600) -> DensityResult:
    """Run the kit's met_min_ca_density.lydrc (li1 to met5: clear area >= 40 %,
    met5 >= 24 %) on a finished tile. The deck measures over the chip_boundary
    layer, so the check runs on a copy of the GDS whose only 235/4 shape is the top
    cell's bounding box; the original is not touched."""
    import klayout.db as kdb
    gds = Path(gds).resolve()
    check_gds(gds, cell)
    d = outdir_for(cell, outdir)
    lay = kdb.Layout()
    lay.read(str(gds))
    top = lay.cell(cell)
    if top is None:
        raise SignoffError(f"cell {cell} not in {gds}")
    li = lay.layer(*BOUNDARY)
    lay.clear_layer(li)              # the blocks' own boundaries: the tile's is its bbox
    top.shapes(li).insert(top.bbox())
    copy = d / f"{cell}.density.gds"
    lay.write(str(copy))
    report = d / f"{cell}.density.lyrdb"
    log = d / f"{cell}.density.log"
    count, by_rule, secs = _klayout_batch(klayout_density_deck(), "KLayout density deck", copy,
                                          cell, report, log, d, {}, timeout)
    dens = {m: 1.0 - float(v) for m, v in
            re.findall(r"(\w+)_ca_density is ([-+0-9.eE]+)", log.read_text())}
    if len(dens) != 6:
        raise SignoffError(f"density deck logged {len(dens)} of 6 layers; see {log}")
    return DensityResult("klayout-density", cell, count, by_rule, log, report, secs, dens)


def run_both(gds, cell, outdir=None) -> list[DrcResult]:
    return [magic_drc(gds, cell, outdir), klayout_drc(gds, cell, outdir)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Magic and KLayout DRC of one cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--deck", choices=["magic", "klayout", "both", "density"], default="both",
                    help="density: the kit's density deck, for a finished tile only")
    ap.add_argument("--out", default=None, help="output folder (default build/signoff/<cell>)")
    a = ap.parse_args(argv)
    status = 0
    try:
        if a.deck in ("magic", "both"):
            r = magic_drc(a.gds, a.cell, a.out)
            print(r.summary())
            status |= 0 if r.clean else 1
        if a.deck == "density":
            r = klayout_density(a.gds, a.cell, a.out)
            print(r.summary())
            status |= 0 if r.clean else 1
        if a.deck in ("klayout", "both"):
            r = klayout_drc(a.gds, a.cell, a.out)
            print(r.summary())
            status |= 0 if r.clean else 1
    except SignoffError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
