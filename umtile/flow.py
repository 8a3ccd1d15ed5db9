"""The steps of a make flow (``make bank``) and their outcome.

``scripts/step FLOW COMMAND ...`` runs one step of the flow, keeps its output
in FLOW/NN.log and appends a line to FLOW/steps.tsv::

    <exit code> TAB <seconds> TAB <log> TAB <command>

and always exits 0, so a step that fails (a bench whose check fails, a layout
whose DRC is not clean, a crash) does not keep the later steps from running.

    python -m umtile.flow summary FLOW

prints every step with its exit code and time and, for each failed step, the
lines of its log that say why (lines with FAIL or ERROR in them, each indented
one after the line it stands under, such as the spec row of a failing point,
and the last line, which is the exception for a crash); exit status 1 when any step
failed, 2 when FLOW holds no step at all (the flow did not run), else 0.
The datasheet (``umtile.bank.datasheet --flow FLOW``) lists the same.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

STEPS = "steps.tsv"
WHY = re.compile(r"FAIL|ERROR|Error:|error:")
MAX_WHY = 40            # lines of a failed step's log that are quoted, besides its last


@dataclass
class Step:
    n: int
    rc: int
    seconds: int
    log: Path
    command: str

    @property
    def ok(self) -> bool:
        return self.rc == 0

    def why(self) -> list[str]:
        """The lines of the log that say why the step failed (none if it passed)."""
        if self.ok:
            return []
        try:
            lines = [ln.rstrip() for ln in self.log.read_text(errors="replace").splitlines()]
        except OSError:
            return [f"(no log at {self.log})"]
        lines = [ln for ln in lines if ln.strip()]
        if not lines:
            return [f"exit code {self.rc}, nothing printed"]
        out, head = [], None
        for ln in lines[:-1]:
            if not ln[:1].isspace():
                head = ln            # an indented line belongs to the last one that is not
            if WHY.search(ln):
                if ln[:1].isspace() and head is not None and head not in out:
                    out.append(head)     # e.g. the spec row a failing point is of
                out.append(ln)
        if len(out) > MAX_WHY:
            out = out[:MAX_WHY - 1] + [f"    ... ({len(out) - MAX_WHY + 1} more lines in {self.log})"]
        return out + [lines[-1]]     # the last line: the count, or the exception of a crash


class FlowError(ValueError):
    """FLOW/steps.tsv is missing or malformed."""


def read_steps(flow: Path) -> list[Step]:
    p = Path(flow) / STEPS
    if not p.is_file():
        raise FlowError(f"{p}: no step was recorded (the flow did not run)")
    steps = []
    for i, ln in enumerate(p.read_text().splitlines(), 1):
        if not ln.strip():
            continue
        f = ln.split("\t", 3)
        if len(f) != 4 or not re.fullmatch(r"-?\d+", f[0]) or not f[1].isdigit():
            raise FlowError(f"{p}:{i}: not '<exit code> TAB <seconds> TAB <log> TAB <command>': {ln!r}")
        steps.append(Step(len(steps) + 1, int(f[0]), int(f[1]), Path(f[2]), f[3]))
    if not steps:
        raise FlowError(f"{p}: no step was recorded (the flow did not run)")
    return steps


def short(cmd: str) -> str:
    """The command without the interpreter's path: '-m umtile.x --form long'."""
    f = cmd.split(" ", 1)
    return f[1] if len(f) == 2 and f[0].endswith(("python", "python3")) else cmd


def summary(flow: Path) -> tuple[int, str]:
    """(exit status, text): every step, and why each failed one failed."""
    try:
        steps = read_steps(flow)
    except FlowError as e:
        return 2, f"flow: {e}\n"
    bad = [s for s in steps if not s.ok]
    L = [f"flow {flow}: {len(steps)} steps, {len(steps) - len(bad)} ok, {len(bad)} failed, "
         f"{sum(s.seconds for s in steps) / 60:.1f} min"]
    for s in steps:
        L.append(f"  {s.n:2d} {'ok  ' if s.ok else 'FAIL'} exit {s.rc:3d} {s.seconds:6d} s  {short(s.command)}")
    for s in bad:
        L.append(f"step {s.n} failed: {short(s.command)} (log {s.log})")
        L += [f"    {w}" for w in s.why()]
    return (1 if bad else 0), "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m umtile.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["summary"])
    ap.add_argument("flow", type=Path)
    a = ap.parse_args(argv)
    rc, text = summary(a.flow)
    print(text, end="")
    return rc


if __name__ == "__main__":
    sys.exit(main())
