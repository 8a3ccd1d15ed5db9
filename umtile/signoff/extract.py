"""Magic extraction of a GDS cell to a SPICE netlist (used by lvs.py and pex.py)."""
from __future__ import annotations

import re
from pathlib import Path

from .common import SignoffError, check_gds, magicrc, outdir_for, run, tcl_quote, tool

_TCL = """\
set out [open {status} w]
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
    cd {extdir}
{extract_opts}
    extract all
{ext2spice_opts}
    ext2spice -o {netlist}
    puts $out "DONE"
}} err]}} {{
    puts $out "ERROR $err"
}}
close $out
quit -noprompt
"""

LVS_OPTS = ("    ext2spice lvs\n")
# parasitic capacitance: every coupling/ground cap kept (cthresh 0), flat netlist
PEX_OPTS = ("    ext2spice format ngspice\n"
            "    ext2spice cthresh 0\n"
            "    ext2spice hierarchy off\n"
            "    ext2spice subcircuit top on\n")
# parasitic R and C: extresist on the extracted nets (see pex.py for its hazards)
PEXRC_OPTS = ("    ext2sim labels on\n"
              "    ext2sim\n"
              "    extresist tolerance 10\n"
              "    extresist all\n"
              "    ext2spice extresist on\n" + PEX_OPTS)
_OPTS = {"lvs": LVS_OPTS, "pex": PEX_OPTS, "pexrc": PEXRC_OPTS}


def extract(gds: str | Path, cell: str, outdir: str | Path | None, kind: str,
            timeout: float = 600) -> tuple[Path, Path, float]:
    """Extract ``cell`` from ``gds``; kind 'lvs', 'pex' or 'pexrc' (pex plus
    extresist). Returns (netlist, log, seconds). The .ext files stay in
    ``<outdir>/ext_<kind>/``."""
    if kind not in _OPTS:
        raise ValueError(kind)
    gds = Path(gds).resolve()
    check_gds(gds, cell)
    d = outdir_for(cell, outdir)
    extdir = d / f"ext_{kind}"
    extdir.mkdir(exist_ok=True)
    for f in extdir.glob("*.ext"):
        f.unlink()
    netlist = d / f"{cell}.{kind}.spice"
    status = d / f"{cell}.{kind}_extract.status"
    script = d / f"{cell}.{kind}_extract.tcl"
    log = d / f"{cell}.{kind}_extract.log"
    for f in (netlist, status):
        f.unlink(missing_ok=True)
    script.write_text(_TCL.format(
        status=tcl_quote(status), gds=tcl_quote(gds), cell=cell, extdir=tcl_quote(extdir),
        netlist=tcl_quote(netlist), extract_opts="",
        ext2spice_opts=_OPTS[kind]))
    rc, secs = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                   log, d, timeout)
    if not status.is_file():
        raise SignoffError(f"Magic extraction did not finish (rc {rc}); see {log}")
    st = status.read_text()
    if st.startswith("ERROR"):
        raise SignoffError(f"Magic extraction failed: {st.strip()[6:]} (log {log})")
    if not netlist.is_file() or not re.search(r"^\.subckt\s+" + re.escape(cell) + r"\b",
                                              netlist.read_text(), re.M | re.I):
        raise SignoffError(f"Magic wrote no subcircuit {cell} to {netlist}; see {log}")
    return netlist, log, secs
