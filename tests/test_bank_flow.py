"""`make bank` (issue 12): a step that fails never stops the flow before the
datasheet and the specification table; the command exits non-zero when a step
failed, a measured row among them, and names why; results of an earlier run
never stand in the table.

The real Makefile recipe runs with PY set to a stand-in interpreter that logs
each call and plays a planted fault (a failing check, a crash, a failing spec
row); the table, the datasheet and the flow summary run for real on a results
folder of the test's own (UMTILE_BUILD)."""
import json
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest
from helpers import fresh_dir

from umtile import flow, sim

ROOT = Path(__file__).resolve().parents[1]
OUT = sim.BUILD / "test_bank_flow"
TIMER_X = "umtile.periph.timing --extracted"

FAKE = r'''#!{python}
"""Stand-in for the venv's python in `make bank`: logs the call, plays FAKE_* faults."""
import json, os, sys
args = sys.argv[1:]
with open(os.environ["FAKE_LOG"], "a") as f:
    f.write(" ".join(args) + "\n")
call = " ".join(args[1:]) if args[:1] == ["-m"] else " ".join(args)
mod = args[1] if args[:1] == ["-m"] else ""
if mod in ("umtile.spec", "umtile.signoff.ledger", "umtile.bank.datasheet", "umtile.flow"):
    os.execv({python!r}, [{python!r}] + args)
if call.startswith(os.environ.get("FAKE_FAIL") or "\0"):
    print("corner temp | ...")
    print("FAILED: ('tt', 27.0): ['margin at SAE 40.1 mV < 75 mV']")
    sys.exit(1)
if call.startswith(os.environ.get("FAKE_CRASH") or "\0"):
    raise RuntimeError("planted crash in " + mod)
if call.startswith(os.environ.get("FAKE_AREA") or "\0"):
    d = os.path.join(os.environ["UMTILE_BUILD"], "results", "cells")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "cell_area_gc3t.json"), "w") as f:
        json.dump({{"points": [{{"corner": "tt", "temp": 27, "view": "schematic", "value": 6.504}}]}}, f)
print("ran", call)
'''


def _make_bank(d: Path, **faults) -> tuple[subprocess.CompletedProcess, list[str], Path]:
    """Run the Makefile's bank target with the stand-in interpreter; return the
    run, the calls it made and the datasheet path."""
    fake = d / "python"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    log = d / "calls.txt"
    ds = d / "datasheet.md"
    env = {**os.environ, "FAKE_LOG": str(log), "UMTILE_BUILD": str(d / "build"),
           **{f"FAKE_{k.upper()}": v for k, v in faults.items()}}
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    p = subprocess.run([shutil.which("make"), "-s", "bank", f"PY={fake}", f"DATASHEET={ds}"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    calls = log.read_text().splitlines() if log.is_file() else []
    return p, calls, ds


def _recipe_steps(d: Path) -> list[str]:
    """The calls the bank recipe makes, as `make -n` prints them (PY stripped)."""
    p = subprocess.run([shutil.which("make"), "-n", "bank", "PY=PYX", f"DATASHEET={d / 'datasheet.md'}"],
                       cwd=ROOT, env={**os.environ, "UMTILE_BUILD": str(d / "build")},
                       capture_output=True, text=True, check=True)
    return [ln.split("PYX ", 1)[1] for ln in p.stdout.splitlines() if "PYX " in ln]


def _n(calls: list[str], call: str) -> int:
    """1-based step number of a call."""
    return next(i for i, c in enumerate(calls, 1) if c.startswith(call))


def test_failing_timer_check_does_not_stop_the_table(tmp_path):
    """The issue's case: the extracted control timer fails its read margin at
    SAE; every later step still runs, the table is printed, the datasheet says
    which step failed and why, and make exits non-zero."""
    d = fresh_dir(OUT / "timer")
    p, calls, ds = _make_bank(d, fail=TIMER_X)
    expect = _recipe_steps(d)
    assert calls == expect, (calls, expect)
    assert len(calls) >= 25 and calls[-1].startswith("-m umtile.flow summary")
    out = p.stdout
    assert p.returncode != 0, out
    # every step after the timer ran: the bank, the pattern tests, standby, table, datasheet
    for later in ("-m umtile.bank --out", "-m umtile.bank.pattern --form long", "-m umtile.bank.standby",
                  "-m umtile.spec check", "-m umtile.bank.datasheet"):
        assert any(c.startswith(later) for c in calls[_n(calls, "-m " + TIMER_X):]), later
    # the table, then the summary naming the failed step and why
    assert "[retention_hold]" in out and re.search(r"spec: \d+ points pass, 0 fail, \d+ not measured", out)
    k = _n(calls, "-m " + TIMER_X)
    tail = out[out.rindex("spec: "):]
    assert f"step {k} failed: -m {TIMER_X}" in tail, tail
    assert "margin at SAE 40.1 mV < 75 mV" in tail
    assert re.search(r"\d+ steps, \d+ ok, 1 failed", tail), tail
    text = ds.read_text()
    assert f"Step {k} failed, `-m {TIMER_X}`" in text and "margin at SAE 40.1 mV < 75 mV" in text
    assert re.search(rf"\| {k} \| `-m {re.escape(TIMER_X)}` \| 1 \| \d+ \| fail \|", text)


@pytest.mark.parametrize("crash", ["umtile.devices --form long", "umtile.bank --out"])
def test_crash_of_any_step_is_reported_and_the_flow_goes_on(crash):
    """A step that raises (the first one, or the bank's layout) is a failed step
    with its exception quoted; the table and datasheet still come."""
    d = fresh_dir(OUT / ("crash_" + crash.split()[0].replace(".", "_")))
    p, calls, ds = _make_bank(d, crash=crash)
    assert calls == _recipe_steps(d)
    assert p.returncode != 0
    k = _n(calls, "-m " + crash)
    tail = p.stdout[p.stdout.rindex("spec: "):]
    assert f"step {k} failed: -m {crash}" in tail
    assert f"RuntimeError: planted crash in {crash.split()[0]}" in tail
    assert "RuntimeError: planted crash" in ds.read_text()


def test_failing_spec_row_fails_make_bank_after_the_table():
    """No step fails but a measured row does (the 3-T cell's area): the table
    marks it FAIL, the datasheet is written, and make exits non-zero naming the
    table's check as the failed step."""
    d = fresh_dir(OUT / "row")
    p, calls, ds = _make_bank(d, area="umtile.cells.areas")
    assert p.returncode != 0
    assert re.search(r"schematic\s+tt\s+27 C\s+6\.504 um2\s+FAIL", p.stdout), p.stdout
    k = _n(calls, "-m umtile.spec check")
    tail = p.stdout[p.stdout.index(f"step {k} failed: -m umtile.spec check"):]
    # why: the failing point under the row it belongs to, and the checker's count
    assert re.search(r"\[cell_area_gc3t\].*\n\s+schematic\s+tt\s+27 C\s+6\.504 um2\s+FAIL", tail), tail
    assert re.search(r"spec: 0 points pass, 1 fail, \d+ not measured", tail), tail
    assert "6.504 um2: fail" in ds.read_text()


def test_clean_run_exits_zero_and_old_results_are_cleared():
    """A result left by an earlier run (a failing bank area) is cleared before
    the flow: with no step failing and nothing measured, every row reads
    'not measured' and make exits 0, as the README says."""
    d = fresh_dir(OUT / "clean")
    old = d / "build" / "results" / "bank" / "bank_area.json"
    old.parent.mkdir(parents=True)
    old.write_text(json.dumps({"points": [{"corner": "tt", "temp": 27, "view": "schematic", "value": 47609}]}))
    p, calls, ds = _make_bank(d)
    assert p.returncode == 0, p.stdout + p.stderr
    assert not old.exists()
    assert re.search(r"spec: 0 points pass, 0 fail, \d+ not measured", p.stdout)
    assert re.search(r"\d+ steps, (\d+) ok, 0 failed", p.stdout)
    assert "## The run that measured it" in ds.read_text()


def test_step_records_exit_code_and_log(tmp_path):
    """scripts/step exits 0 whatever the command gave and records its exit code."""
    f = tmp_path / "flow"
    for cmd in (["true"], ["sh", "-c", "echo 'FAILED: x above 3'; echo last words; exit 3"],
                ["no-such-command-umtile"]):
        p = subprocess.run([str(ROOT / "scripts" / "step"), str(f), *cmd], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    steps = flow.read_steps(f)
    assert [s.rc for s in steps] == [0, 3, 127]
    assert steps[1].why() == ["FAILED: x above 3", "last words"]
    rc, text = flow.summary(f)
    assert rc == 1 and "3 steps, 1 ok, 2 failed" in text


def test_summary_without_steps_or_malformed(tmp_path):
    rc, text = flow.summary(tmp_path / "none")
    assert rc == 2 and "did not run" in text
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "steps.tsv").write_text("zero\t1\tlog\tcmd\n")
    with pytest.raises(flow.FlowError):
        flow.read_steps(tmp_path / "bad")
