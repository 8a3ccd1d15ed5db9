"""The bank's datasheet: docs/datasheet.md from the specification table and the
measured results.

    python -m umtile.bank.datasheet [--table spec/bank16x16.yaml] [--results build/results]
                                    [--out docs/datasheet.md] [--flow build/flow/bank]

Every row of spec/bank16x16.yaml is listed with the brief's wording, its limit,
the hand-analysis value and the measured value at each corner and temperature
it is held at, on the schematic and on the Magic-extracted netlist, each
judged pass / fail / not measured (or 'report' for a row without a limit).
The values and the verdicts come from ``umtile.spec`` (``load_table``,
``evaluate``): the same results and the same judgement as
``python -m umtile.spec check``.  A view a row is not held on is shown as
'—'.  The pattern test (umtile.bank.pattern, build/results/bank/pattern_test)
the parts of the standby current (umtile.bank.standby,
build/results/bank/standby_current) and links to the figures in docs/ follow.
With --flow (``make bank`` passes its flow folder), the datasheet opens with
the steps of the run that measured it (``umtile.flow``): a step that failed
is named with the lines that say why, since a check that is not a row of the
table (the control timer's read margin at SAE, a layout's DRC) shows there
and nowhere else.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from umtile import flow as flow_mod
from umtile import spec
from umtile.spec import VIEWS

ROOT = spec.ROOT
OUT = ROOT / "docs" / "datasheet.md"
FIGURES = (("gc3t_retention.png", "3-T cell retention at 85 °C, with and without the negative hold"),
           ("sram6t_butterfly.png", "logic-rule 6T cell butterfly curves"),
           ("refresh_interval.png", "refresh interval of the replica-cell timer against retention"),
           ("bank_layout.png", "the 16x16 bank layout"))
STATUS = {"pass": "pass", "FAIL": "fail", "not measured": "not measured", "report": "report",
          "partial": "partial", "FAIL (partial)": "fail (partial)"}
PATTERN_RESULT = "bank/pattern_test"
STANDBY_RESULT = "bank/standby_current"


def _val(p, unit: str) -> str:
    return "—" if p.value is None else f"{p.value:.4g} {unit}"


def row_status(points) -> str:
    """One word for a row: fail if any point fails, else not measured if any
    point is missing, else pass (report for a row without a limit)."""
    st = [p.status for p in points]
    if any(s.startswith("FAIL") for s in st):
        return "fail"
    if "partial" in st:
        return "partial"
    if "not measured" in st:
        return "not measured"
    if st and all(s == "report" for s in st):
        return "report"
    return "pass"


def limit_text(row: dict) -> str:
    """The limit as umtile.spec prints it, with the unit (none for a reported row)."""
    if row["direction"] == "report":
        return "reported, no limit"
    return f"{spec._lim_text(row)} {row['unit']}"


def _cell(text: str) -> str:
    return str(text).replace("|", "\\|").replace("\n", " ")


def spec_section(evaluated) -> list[str]:
    L = ["## Specification", "",
         "| row | brief | limit | hand analysis | schematic | extracted |",
         "|---|---|---|---|---|---|"]
    for row, pts in evaluated:
        hand = "—" if row["hand"] is None else f"{row['hand']:g} {row['unit']}"
        by_view = {}
        for v in VIEWS:
            vp = [p for p in pts if p.view == v]
            by_view[v] = row_status(vp) if vp else "—"
        L.append(f"| `{row['id']}` | {_cell(row['brief'])} | {_cell(limit_text(row))} "
                 f"| {hand} | {by_view['schematic']} | {by_view['extracted']} |")
    L.append("")
    for row, pts in evaluated:
        L += [f"### `{row['id']}`: {_cell(row['brief'])}", ""]
        if row.get("figure"):
            L += [f"Figure: {row['figure']}.", ""]
        hand = "—" if row["hand"] is None else f"{row['hand']:g} {row['unit']}"
        L += [f"Limit: {limit_text(row)}; hand analysis {hand}; "
              f"held on: {', '.join(row.get('views', ['schematic']))}.", ""]
        L += ["| corner | temp (°C) | schematic | extracted |", "|---|---|---|---|"]
        keys = []
        for p in pts:
            if (p.corner, p.temp) not in keys:
                keys.append((p.corner, p.temp))
        for c, t in keys:
            cells = []
            for v in VIEWS:
                p = next((p for p in pts if (p.corner, p.temp, p.view) == (c, t, v)), None)
                if p is None:
                    cells.append("— (not held)")
                elif p.value is None:
                    cells.append("not measured")
                else:
                    cells.append(f"{_val(p, row['unit'])}: {STATUS[p.status]}")
            L.append(f"| {c} | {t:g} | {cells[0]} | {cells[1]} |")
        L.append("")
    return L


def _points(results: Path, name: str) -> tuple[list, list[str]]:
    """(points of a result file, []) or ([], the 'not measured' lines)."""
    try:
        pts = spec.load_points(results, name)
    except spec.SpecError as e:
        return [], [f"not measured ({e})", ""]
    return pts, ([] if pts else ["not measured", ""])


def pattern_section(results: Path) -> list[str]:
    L = ["## Pattern test", "",
         "Write / hold / read of every bit of the 16x16 bank at 85 °C (`python -m umtile.bank.pattern`, "
         "docs/hand_analysis.md sections 18, 22 and 25) on the layout bank's own netlists: the LVS "
         "reference netlist (schematic) and its Magic extraction (extracted), driving the bank's own "
         "decoder with its write enable: bits read back wrong per run.", ""]
    pts, missing = _points(results, PATTERN_RESULT)
    if missing:
        return L + missing
    L += ["| view | corner | temp (°C) | pattern | rows | hold (ms) | bits read | wrong | verdict |",
          "|---|---|---|---|---|---|---|---|---|"]
    for p in sorted(pts, key=lambda p: (p.get("view", ""), p.get("corner", ""), p.get("pattern", ""))):
        v = p.get("value")
        ok = isinstance(v, (int, float)) and v == 0 and p.get("bits_read", 0) > 0
        rows = p.get("rows") or []
        rtxt = "all 16" if len(rows) == 16 else ",".join(map(str, rows))
        verdict = ("fail: invalid solution, not judged" if p.get("invalid") else
                   "fail: read path check failed" if p.get("read_path") else "pass" if ok else "fail")
        L.append(f"| {p.get('view', 'schematic')} | {p.get('corner')} | {p.get('temp', 0):g} | "
                 f"{p.get('pattern')} | {rtxt} | {p.get('hold_ms', 0):g} | {p.get('bits_read', 0)} | "
                 f"{'—' if v is None else v} | {verdict} |")
    return L + [""]


def standby_section(results: Path) -> list[str]:
    """The parts of the standby_current points (umtile.bank.standby)."""
    L = ["## Standby current, parts", "",
         "`standby_current` = the bank's own supply current at its hold operating point (layout bank "
         "netlist: array, WWL drivers in hold, decoder, write and read rows idle, sense amplifiers and "
         "reference off) + the hold loop's average current (pump, detector, oscillator; from the loop "
         "bench's result) + any excess of the bank's hold-level current over the loop bench's load "
         "(`python -m umtile.bank.standby`, docs/hand_analysis.md section 22).", ""]
    pts, missing = _points(results, STANDBY_RESULT)
    if missing:
        return L + missing
    L += ["A point is a figure only when the loop run whose current it adds holds the hold level "
          "(its VNEG maximum meets the hold_level row, pump enable duty strictly between 0 and 1); "
          "otherwise it is not measured, for the reason given.", "",
          "| view | corner | temp (°C) | bank (nA) | hold loop (nA) | loop VNEG max (V) | loop EN duty | "
          "bank's VNEG current (nA) | loop bench's VNEG load (nA) | excess (nA) | total (nA) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda v, d=3: "—" if v is None else f"{v:.{d}f}"
    why = []
    for p in sorted(pts, key=lambda p: (p.get("view", ""), p.get("corner", ""))):
        L.append(f"| {p.get('view')} | {p.get('corner')} | {p.get('temp', 0):g} | {f(p.get('bank_na'))} | "
                 f"{f(p.get('loop_na'), 1)} | {f(p.get('loop_hold_v'), 4)} | {f(p.get('loop_en_duty'), 2)} | "
                 f"{f(p.get('bank_vneg_na'))} | {f(p.get('loop_load_na'))} | "
                 f"{f(p.get('excess_na'))} | {f(p.get('value'), 1)} |")
        if p.get("not_measured"):
            nm = p["not_measured"]
            why.append(f"* {p.get('view')} {p.get('corner')} {p.get('temp', 0):g} °C, not measured: "
                       f"{_cell('; '.join(nm) if isinstance(nm, list) else nm)}")
    return L + [""] + (why + [""] if why else [])


def figures_section(docs: Path) -> list[str]:
    L = ["## Figures", ""]
    for name, what in FIGURES:
        if (docs / name).is_file():
            L.append(f"* [{what}]({name})")
        else:
            L.append(f"* {what}: `{name}` not generated yet")
    return L + [""]


def flow_section(flow: Path) -> list[str]:
    """The steps of the run (``make bank``) that measured the results."""
    L = ["## The run that measured it", ""]
    try:
        steps = flow_mod.read_steps(flow)
    except flow_mod.FlowError as e:
        return L + [f"No step recorded: {_cell(e)}.", ""]
    bad = [s for s in steps if not s.ok]
    L += [f"`make bank` ({flow}): {len(steps)} steps recorded when this datasheet was written, "
          f"{len(steps) - len(bad)} ok, "
          f"{len(bad)} failed ({sum(s.seconds for s in steps) / 60:.1f} min). A failed step is a check "
          "that failed or a bench that did not finish; the rows it measures may read 'not measured'.", "",
          "| step | command | exit | time (s) | verdict |", "|---|---|---|---|---|"]
    for s in steps:
        L.append(f"| {s.n} | `{_cell(flow_mod.short(s.command))}` | {s.rc} | {s.seconds} | "
                 f"{'ok' if s.ok else 'fail'} |")
    L.append("")
    fence = "`" * 3
    for s in bad:
        L += [f"Step {s.n} failed, `{_cell(flow_mod.short(s.command))}`:", "", fence]
        L += [w.replace(fence, "'" * 3) for w in s.why()]
        L += [fence, ""]
    return L


def render(table_path: Path = spec.TABLE, results: Path | None = None, docs: Path | None = None,
           flow: Path | None = None) -> str:
    from umtile.sim import RESULTS
    results = Path(results or RESULTS)
    table = spec.load_table(table_path)
    ev = spec.evaluate(table, results)
    n = {k: sum(p.status == k for _, pts in ev for p in pts) for k in ("pass", "not measured")}
    n["FAIL"] = sum(p.status.startswith("FAIL") for _, pts in ev for p in pts)
    L = [f"# Datasheet: {table.get('table', 'bank')}", "",
         "Generated by `python -m umtile.bank.datasheet` from `spec/bank16x16.yaml` and the results "
         "under `build/results` (the same values and verdicts as `python -m umtile.spec check`). "
         "Do not edit by hand.", "",
         f"Points: {n['pass']} pass, {n['FAIL']} fail, {n['not measured']} not measured.", ""]
    if flow is not None:
        L += flow_section(Path(flow))
    L += spec_section(ev)
    L += pattern_section(results)
    L += standby_section(results)
    L += figures_section(Path(docs) if docs else ROOT / "docs")
    return "\n".join(L)


def write(out: Path = OUT, table_path: Path = spec.TABLE, results: Path | None = None,
          docs: Path | None = None, flow: Path | None = None) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(table_path, results, docs if docs else out.parent, flow))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--table", type=Path, default=spec.TABLE)
    ap.add_argument("--results", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--flow", type=Path, default=None,
                    help="the flow folder of the run (make bank: build/flow/bank): list its steps")
    a = ap.parse_args(argv)
    try:
        p = write(a.out, a.table, a.results, flow=a.flow)
    except spec.SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
