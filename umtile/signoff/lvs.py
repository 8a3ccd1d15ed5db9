"""Layout versus schematic: Magic extraction + netgen with the kit's setup.

    from umtile.signoff.lvs import lvs
    r = lvs("build/x.gds", "mycell", "build/x.spice"); r.match, r.reason

Command line (exit 0 match, 1 mismatch, 2 could not run)::

    python -m umtile.signoff.lvs GDS CELL SCHEMATIC.spice [--sch-cell NAME] [--out DIR]

Pass only when netgen's final result says the circuits match uniquely, with
no property errors, and the top cell's pins match.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .common import SignoffError, netgen_setup, outdir_for, run, tool
from .extract import extract


@dataclass
class LvsResult:
    cell: str
    match: bool
    reason: str
    layout_netlist: Path
    schematic: Path
    report: Path             # netgen's comparison text
    log: Path                # netgen's console
    extract_log: Path
    seconds: float = 0.0
    details: dict = field(default_factory=dict)

    def summary(self) -> str:
        return (f"LVS {self.cell}: {'MATCH' if self.match else 'FAIL'} - {self.reason} "
                f"[{self.seconds:.1f} s, report {self.report}]")


def lvs(gds: str | Path, cell: str, schematic: str | Path, sch_cell: str | None = None,
        outdir: str | Path | None = None, timeout: float = 600, record: bool = False) -> LvsResult:
    """``record``: a sign-off of a real block, kept in the ledger
    (umtile.signoff.ledger) that writes the table's lvs row."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SignoffError(f"no schematic netlist {schematic}")
    sch_cell = sch_cell or cell
    if not re.search(r"^\.subckt\s+" + re.escape(sch_cell) + r"\b", schematic.read_text(),
                     re.M | re.I):
        raise SignoffError(f"schematic {schematic} has no .subckt {sch_cell}")
    d = outdir_for(cell, outdir)
    layout, xlog, xsecs = extract(gds, cell, d, "lvs", timeout)
    report = d / f"{cell}.lvs.txt"
    jreport = d / f"{cell}.lvs.json"
    log = d / f"{cell}.lvs.log"
    for f in (report, jreport):
        f.unlink(missing_ok=True)
    cmd = [tool("netgen"), "-batch", "lvs", f"{layout} {cell}", f"{schematic} {sch_cell}",
           str(netgen_setup()), str(report), "-json"]
    rc, secs = run(cmd, log, d, timeout)
    if not report.is_file():
        raise SignoffError(f"netgen wrote no report (rc {rc}); see {log}")
    match, reason, details = judge(report.read_text(), jreport if jreport.is_file() else None)
    if record:
        from .ledger import record as rec
        rec("lvs", cell, gds, match, reason)
    return LvsResult(cell, match, reason, layout, schematic, report, log, xlog, xsecs + secs, details)


def judge(text: str, jreport: Path | None) -> tuple[bool, str, dict]:
    """Read netgen's report: (match, reason, details)."""
    details: dict = {}
    final = text[text.rfind("Final result:"):] if "Final result:" in text else ""
    if not final:
        return False, "netgen report has no final result", details
    problems = []
    if "Circuits match uniquely." not in final:
        m = re.search(r"Final result:\s*(.*)", final)
        problems.append(f"netgen: {m.group(1).strip() if m else 'no unique match'}")
    if "Property errors were found" in final or "property errors" in final.lower():
        problems.append("property errors")
    if re.search(r"failed pin matching|pin lists? .*(do not|don't) match|Netlists do not match", text, re.I):
        problems.append("pin mismatch")
    if re.search(r"Netlists do not match", text):
        problems.append("netlists do not match")
    if jreport is not None:
        try:
            data = json.loads(jreport.read_text())
            top = data[-1] if isinstance(data, list) and data else {}
        except (ValueError, OSError):
            top = {}
        if top:
            details = {"devices": top.get("devices"), "nets": top.get("nets"),
                       "pins": top.get("pins"), "properties": top.get("properties"),
                       "badnets": top.get("badnets"), "badelements": top.get("badelements")}
            nets = top.get("nets") or []
            if len(nets) == 2 and nets[0] != nets[1]:
                problems.append(f"net count {nets[0]} (layout) vs {nets[1]} (schematic)")
            pins = top.get("pins") or []
            if len(pins) == 2:
                a, b = pins
                bad = [p for p in a + b if "no pin" in str(p) or "no matching pin" in str(p)]
                if bad or sorted(map(str, a)) != sorted(map(str, b)):
                    problems.append(f"pins differ: layout {a} vs schematic {b}")
            if top.get("properties"):
                if "property errors" not in problems:
                    problems.append("property errors")
            if top.get("badnets") or top.get("badelements"):
                if not any(p.startswith("netgen:") for p in problems):
                    problems.append("unmatched nets/devices")
    problems = list(dict.fromkeys(problems))
    if problems:
        return False, "; ".join(problems), details
    return True, "circuits match uniquely, no property errors, pins match", details


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Magic extraction + netgen LVS of one cell")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("schematic")
    ap.add_argument("--sch-cell", default=None, help="subckt name in the schematic (default CELL)")
    ap.add_argument("--out", default=None, help="output folder (default build/signoff/<cell>)")
    a = ap.parse_args(argv)
    try:
        r = lvs(a.gds, a.cell, a.schematic, a.sch_cell, a.out)
    except SignoffError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    print(r.summary())
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
